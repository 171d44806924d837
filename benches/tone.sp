* Conversion gain and I/Q phase with a -40 dBm tone 2 MHz above the LO

* STIMULUS
* -40 dBm available from 50 ohm is 6.325 mV of EMF, 3.162 mV of available source voltage
.param v_rf=6.325e-3 f_rf=917e6 v_car=0 ph_car=0 v_lo=1.0 f_lo=915e6
.param t_enable=0.1u t_test=100u

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(bb_rst) v(vdd) v(rf_p) v(rf_n)
+ v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n) v(xdut.mi_p) v(xdut.mi_n) v(xdut.mq_p) v(xdut.mq_n)
+ v(xdut.xbias.g) v(xdut.vcm_rf) v(xdut.vb_lo)
tran 60p 2.6u 0 60p

* WAVEFORMS FOR THE FIT
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
let rst = v(bb_rst)
set wr_singlescale
set wr_vecnames
wrdata tone.dat bbi bbq rst
meas tran vdd_level avg v(vdd) from=1.9u to=2.6u
echo "vav = 3.162e-3" > tone.par
echo "fif = 2e6" >> tone.par
echo "vdd = $&vdd_level" >> tone.par

* GATE PEAK
* against vss, and against the lower of the switch's source and drain
let low_ip = (v(rf_p) + v(xdut.mi_p) - abs(v(rf_p) - v(xdut.mi_p))) / 2
let low_in = (v(rf_n) + v(xdut.mi_n) - abs(v(rf_n) - v(xdut.mi_n))) / 2
let low_qp = (v(rf_p) + v(xdut.mq_p) - abs(v(rf_p) - v(xdut.mq_p))) / 2
let low_qn = (v(rf_n) + v(xdut.mq_n) - abs(v(rf_n) - v(xdut.mq_n))) / 2
let gs_i = v(xdut.li_p) - (low_ip + low_in - abs(low_ip - low_in)) / 2
let gs_q = v(xdut.lq_p) - (low_qp + low_qn - abs(low_qp - low_qn)) / 2
let gs_in = v(xdut.li_n) - (low_ip + low_in - abs(low_ip - low_in)) / 2
let gs_qn = v(xdut.lq_n) - (low_qp + low_qn - abs(low_qp - low_qn)) / 2
meas tran peak_ip max v(xdut.li_p) from=1u to=2.6u
meas tran peak_in max v(xdut.li_n) from=1u to=2.6u
meas tran peak_qp max v(xdut.lq_p) from=1u to=2.6u
meas tran peak_qn max v(xdut.lq_n) from=1u to=2.6u
meas tran peak_gs_ip max gs_i from=1u to=2.6u
meas tran peak_gs_in max gs_in from=1u to=2.6u
meas tran peak_gs_qp max gs_q from=1u to=2.6u
meas tran peak_gs_qn max gs_qn from=1u to=2.6u
let gate_peak_v = peak_ip
if peak_in > gate_peak_v
  let gate_peak_v = peak_in
end
if peak_qp > gate_peak_v
  let gate_peak_v = peak_qp
end
if peak_qn > gate_peak_v
  let gate_peak_v = peak_qn
end
let gate_source_peak_v = peak_gs_ip
if peak_gs_in > gate_source_peak_v
  let gate_source_peak_v = peak_gs_in
end
if peak_gs_qp > gate_source_peak_v
  let gate_source_peak_v = peak_gs_qp
end
if peak_gs_qn > gate_source_peak_v
  let gate_source_peak_v = peak_gs_qn
end
print gate_peak_v gate_source_peak_v
meas tran swing_i pp v(xdut.li_p) from=1.9u to=2.6u
meas tran swing_q pp v(xdut.lq_p) from=1.9u to=2.6u

* CONDUCTION ANGLE
* a switch counts as on while its gate is above the replica's gate, vcm_rf plus one Vgs
* overlap is the time that the 0 and 90 degree switches conduct together
let on_ip = v(xdut.li_p) gt v(xdut.xbias.g)
let on_in = v(xdut.li_n) gt v(xdut.xbias.g)
let on_qp = v(xdut.lq_p) gt v(xdut.xbias.g)
let on_qn = v(xdut.lq_n) gt v(xdut.xbias.g)
let both = on_ip and on_qp
meas tran on_share avg on_ip from=1.9u to=2.6u
meas tran overlap_share avg both from=1.9u to=2.6u
let conduction_deg = 360 * on_share
let overlap_deg = 360 * overlap_share
print conduction_deg overlap_deg
meas tran vb_lo_v avg v(xdut.vb_lo) from=1.9u to=2.6u
meas tran vcm_rf_v avg v(xdut.vcm_rf) from=1.9u to=2.6u
.endc
.end
