* I/Q phase difference and amplitude split of the RC-CR network at 915 MHz

* The LO comes from 50 ohm per side through DC blocks; vb_lo is held as bias_gen holds it.
* Each output pair drives the gates of one mixer quad (schematic), whose RF and baseband pins
* sit at their bias behind the balun and the hold capacitor.

.param f_lo=915e6 v_vb=1.07 v_cm=0.47

.include cells/mixer_quad.spice

* LO SOURCE
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rs_p src_p blk_p 50
rs_n src_n blk_n 50
cb_p blk_p lo_p 10p
cb_n blk_n lo_n 10p

* GATE BIAS, AS FROM BIAS_GEN
vvb vb_src 0 {v_vb}
rvb vb_src vb_lo 5k
cvb vb_lo 0 0.8p

xdut lo_p lo_n li_p li_n lq_p lq_n vb_lo 0 lo_rccr

* NEXT STAGE, BOTH QUADS
vcm cm 0 {v_cm}
rrf_p cm rf_p 100
rrf_n cm rf_n 100
xquad_i rf_p rf_n li_p li_n mi_p mi_n 0 mixer_quad
xquad_q rf_p rf_n lq_p lq_n mq_p mq_n 0 mixer_quad
chold_i mi_p mi_n 14p
chold_q mq_p mq_n 14p
rmi_p mi_p cm 100k
rmi_n mi_n cm 100k
rmq_p mq_p cm 100k
rmq_n mq_n cm 100k

.control
ac lin 1 915e6 915e6
let vi = v(li_p) - v(li_n)
let vq = v(lq_p) - v(lq_n)
let iq_phase_deg = 180 / pi * cph(vq / vi)
let split_db = db(vi / vq)
let gate_swing_v = mag(vi) / 2
print iq_phase_deg split_db gate_swing_v
.endc
.end
