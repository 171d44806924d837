* One transient of the blocker bench: tone with a carrier at the LO frequency
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo t_enable t_test t_stop come first.

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
set num_threads=1
set xtrtol=7
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(bb_rst) v(xdut.vb_lo) v(xdut.vcm_rf)
+ v(xdut.si_p) v(xdut.si_n) v(xdut.sq_p) v(xdut.sq_n) v(xdut.mi_p) v(xdut.mi_n) v(xdut.mq_p) v(xdut.mq_n)
+ v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n) v(rf_p) v(rf_n)

* PROTECTION DIODES
* id carries the junction's charging current as well, so conduction is id less capcur
set pw2nd = dsky130_fd_pr__diode_pw2nd_05v5
set pd2nw = dsky130_fd_pr__diode_pd2nw_05v5
set esd_diodes = ( )
foreach pin rf_p rf_n
  set esd_diodes = ( $esd_diodes xesd_{$pin}_vss.xd1.$pw2nd xesd_{$pin}_vdd.xd1.$pd2nw )
end
foreach pin lo_p lo_n
  foreach member 1 2 3 4 5 6
    set esd_diodes = ( $esd_diodes xesd_{$pin}_vss.xd{$member}.xd1.$pw2nd )
    set esd_diodes = ( $esd_diodes xesd_{$pin}_vdd.xd{$member}.xd1.$pd2nw )
  end
end
foreach diode $esd_diodes
  save @d.{$diode}[id] @d.{$diode}[capcur]
end
tran 60p $t_stop 0 60p

* CARRIER DC ON THE MIX NODES
let mix_i = v(xdut.mi_p) - v(xdut.mi_n)
let mix_q = v(xdut.mq_p) - v(xdut.mq_n)
let t_from = $t_stop - 0.3u
meas tran dc_i avg mix_i from=$&t_from to=$t_stop
meas tran dc_q avg mix_q from=$&t_from to=$t_stop

* PROTECTION DIODE PEAK
* the largest conduction current of any diode at each point, then its peak once the bias has
* settled; in power-down vb_lo is at vss and the LO pins swing below it
let esd_current = 0 * time
foreach diode $esd_diodes
  let conduction = @d.{$diode}[id] - @d.{$diode}[capcur]
  let esd_current = (esd_current + conduction + abs(esd_current - conduction)) / 2
end
meas tran esd_peak max esd_current from=1u to=$t_stop
let esd_peak_ua = esd_peak * 1e6
print esd_peak_ua

* WAVEFORMS
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
let rst = v(bb_rst)
let vblo = v(xdut.vb_lo)
let vcm = v(xdut.vcm_rf)
let sumi = v(xdut.si_p) - v(xdut.si_n)
let sumq = v(xdut.sq_p) - v(xdut.sq_n)

* SWITCH GATES AND TERMINALS
let lip = v(xdut.li_p)
let lin = v(xdut.li_n)
let lqp = v(xdut.lq_p)
let lqn = v(xdut.lq_n)
let rfp = v(rf_p)
let rfn = v(rf_n)
let mip = v(xdut.mi_p)
let min = v(xdut.mi_n)
let mqp = v(xdut.mq_p)
let mqn = v(xdut.mq_n)
set wr_singlescale
set wr_vecnames
wrdata $run_data bbi bbq rst vblo vcm sumi sumq lip lin lqp lqn rfp rfn mip min mqp mqn
.endc
.end
