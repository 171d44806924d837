* I/Q phase difference and amplitude split of the RC-CR network at 915 MHz

* The LO comes from 50 ohm per side through DC blocks; vb_lo and vcm_rf come from bias_gen at
* the corner. Each output pair drives the gates of one mixer quad (schematic), whose RF and
* baseband pins sit at vcm_rf behind the balun and the hold capacitor, and the injection's
* limiter inputs (schematic), unkeyed.

.param f_lo=915e6

.include cells/mixer_quad.spice
.include cells/inject.spice
.include cells/bias_gen.spice

* BIAS
vdd vdd 0 {vdd}
iref_src 0 iref 10u
vpd pd 0 0
xbias iref pd vcm_rf vcm_rf vcm_rf vb_lo vocm ib_oi ib_oq ib_ci ib_cq ib_inj vdd 0 bias_gen
rload_oi vdd ib_oi 50k
rload_oq vdd ib_oq 50k
rload_ci vdd ib_ci 100k
rload_cq vdd ib_cq 100k

* LO SOURCE
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rs_p src_p blk_p 50
rs_n src_n blk_n 50
cb_p blk_p lo_p 10p
cb_n blk_n lo_n 10p

xdut lo_p lo_n li_p li_n lq_p lq_n vb_lo 0 lo_rccr

* NEXT STAGE, BOTH QUADS AND THE INJECTION
rrf_p vcm_rf rf_p 100
rrf_n vcm_rf rf_n 100
xquad_i rf_p rf_n li_p li_n mi_p mi_n 0 mixer_quad
xquad_q rf_p rf_n lq_p lq_n mq_p mq_n 0 mixer_quad
xinj li_p li_n lq_p lq_n rf_p rf_n 0 0 ib_inj vcm_rf vdd 0 inject
chold_i mi_p mi_n 14p
chold_q mq_p mq_n 14p
rmi_p mi_p vcm_rf 100k
rmi_n mi_n vcm_rf 100k
rmq_p mq_p vcm_rf 100k
rmq_n mq_n vcm_rf 100k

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
