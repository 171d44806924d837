* LO and RF pins: levels, switch gate swings and pad protection conduction
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo t_enable t_test t_stop t_from come first.

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
set num_threads=1
set xtrtol=7
save v(lo_p) v(lo_n) v(rf_p) v(rf_n) v(vdd) v(lm_p) v(lm_n) i(lsh)
+ v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n) v(xdut.vb_lo) v(xdut.vcm_rf)
+ v(xdut.mi_p) v(xdut.mi_n) v(xdut.mq_p) v(xdut.mq_n)

* PROTECTION DIODES
* id carries the junction's charging current as well, so conduction is id less capcur
set pw2nd = dsky130_fd_pr__diode_pw2nd_05v5
set pd2nw = dsky130_fd_pr__diode_pd2nw_05v5
set rf_diodes = ( )
foreach pin rf_p rf_n
  set rf_diodes = ( $rf_diodes xesd_{$pin}_vss.xd1.$pw2nd xesd_{$pin}_vdd.xd1.$pd2nw )
end
set lo_diodes = ( )
foreach pin lo_p lo_n
  foreach member 1 2 3 4 5 6
    set lo_diodes = ( $lo_diodes xesd_{$pin}_vss.xd{$member}.xd1.$pw2nd )
    set lo_diodes = ( $lo_diodes xesd_{$pin}_vdd.xd{$member}.xd1.$pd2nw )
  end
end
foreach diode $rf_diodes $lo_diodes
  save @d.{$diode}[id] @d.{$diode}[capcur]
end
tran 25p $t_stop 0 25p

* PIN LEVELS
meas tran lo_p_max max v(lo_p) from=$t_from to=$t_stop
meas tran lo_p_min min v(lo_p) from=$t_from to=$t_stop
meas tran lo_n_max max v(lo_n) from=$t_from to=$t_stop
meas tran lo_n_min min v(lo_n) from=$t_from to=$t_stop
meas tran rf_p_max max v(rf_p) from=$t_from to=$t_stop
meas tran rf_p_min min v(rf_p) from=$t_from to=$t_stop
meas tran rf_n_max max v(rf_n) from=$t_from to=$t_stop
meas tran rf_n_min min v(rf_n) from=$t_from to=$t_stop
meas tran vdd_v avg v(vdd) from=$t_from to=$t_stop
meas tran vb_lo_v avg v(xdut.vb_lo) from=$t_from to=$t_stop
meas tran vcm_rf_v avg v(xdut.vcm_rf) from=$t_from to=$t_stop

* GATE PEAKS
* against vss, and against the lower of each switch's two terminals
let low_i = (v(rf_p) + v(rf_n) - abs(v(rf_p) - v(rf_n))) / 2
let low_mi = (v(xdut.mi_p) + v(xdut.mi_n) - abs(v(xdut.mi_p) - v(xdut.mi_n))) / 2
let low_mq = (v(xdut.mq_p) + v(xdut.mq_n) - abs(v(xdut.mq_p) - v(xdut.mq_n))) / 2
let low_ti = (low_i + low_mi - abs(low_i - low_mi)) / 2
let low_tq = (low_i + low_mq - abs(low_i - low_mq)) / 2
let top_i = (v(xdut.li_p) + v(xdut.li_n) + abs(v(xdut.li_p) - v(xdut.li_n))) / 2
let top_q = (v(xdut.lq_p) + v(xdut.lq_n) + abs(v(xdut.lq_p) - v(xdut.lq_n))) / 2
let top = (top_i + top_q + abs(top_i - top_q)) / 2
let over_i = top_i - low_ti
let over_q = top_q - low_tq
let over = (over_i + over_q + abs(over_i - over_q)) / 2
meas tran gate_peak_v max top from=$t_from to=$t_stop
meas tran gate_over_channel_v max over from=$t_from to=$t_stop

* GATE SWINGS
meas tran swing_i pp v(xdut.li_p) from=$t_from to=$t_stop
meas tran swing_q pp v(xdut.lq_p) from=$t_from to=$t_stop
meas tran swing_in pp v(xdut.li_n) from=$t_from to=$t_stop
meas tran swing_qn pp v(xdut.lq_n) from=$t_from to=$t_stop

* DIODE CONDUCTION
* the largest conduction current of each pin group at each point, then its peak
let rf_current = 0 * time
foreach diode $rf_diodes
  let conduction = @d.{$diode}[id] - @d.{$diode}[capcur]
  let rf_current = (rf_current + conduction + abs(rf_current - conduction)) / 2
end
let lo_current = 0 * time
foreach diode $lo_diodes
  let conduction = @d.{$diode}[id] - @d.{$diode}[capcur]
  let lo_current = (lo_current + conduction + abs(lo_current - conduction)) / 2
end
meas tran rf_peak max rf_current from=$t_from to=$t_stop
meas tran lo_peak max lo_current from=$t_from to=$t_stop
* power-down, before pd falls about 0.28 us after enable: vb_lo sits at vss
meas tran lo_peak_pd max lo_current from=50n to=250n
let rf_peak_ua = rf_peak * 1e6
let lo_peak_ua = lo_peak * 1e6
let lo_peak_pd_ua = lo_peak_pd * 1e6
print rf_peak_ua lo_peak_ua lo_peak_pd_ua

* L-MATCH LOAD
* pin voltages and the shunt inductor's current give the load that the L-match resonates
set wr_singlescale
set wr_vecnames
wrdata $run_data v(lo_p) v(lo_n) v(lm_p) v(lm_n) i(lsh)
.endc
.end
