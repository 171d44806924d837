* Keyed and unkeyed LO coupling of the injection paths into the RF pins at 915 MHz

* Three copies of the block with the RC-CR that feeds its I path: the Q path keyed, the I path
* keyed, and both idle. The LO comes from 50 ohm per side through DC blocks, vcm_rf and vb_lo
* from bias_gen at the corner, and the RF pins carry the next stage: the balun's 200 ohm, the
* pads and both mixer quads (schematic) with their hold capacitors.

.param f_lo=915e6

.include cells/mixer_quad.spice
.include cells/lo_rccr.spice
.include cells/bias_gen.spice

* BIAS
vdd vdd 0 {vdd}
iref_src 0 iref 10u
vpd pd 0 0
xbias iref pd vcm_rf vcm_rf vcm_rf vb_lo vocm ib_oi ib_oq ib_ci ib_cq vdd 0 bias_gen
rload_oi vdd ib_oi 50k
rload_oq vdd ib_oq 50k
rload_ci vdd ib_ci 100k
rload_cq vdd ib_cq 100k

.subckt side rf_p rf_n key_i key_q vdd cm vb
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rs_p src_p blk_p 50
rs_n src_n blk_n 50
cb_p blk_p lo_p 10p
cb_n blk_n lo_n 10p
xlo lo_p lo_n li_p li_n lq_p lq_n vb 0 lo_rccr
xdut lo_p lo_n li_p li_n lq_p lq_n rf_p rf_n key_i key_q cm vdd 0 inject
rbal rf_p rf_n 200
rrf_p rf_p cm 5k
rrf_n rf_n cm 5k
cpad_p rf_p 0 0.2p
cpad_n rf_n 0 0.2p
xquad_i rf_p rf_n li_p li_n mi_p mi_n 0 mixer_quad
xquad_q rf_p rf_n lq_p lq_n mq_p mq_n 0 mixer_quad
chold_i mi_p mi_n 14p
chold_q mq_p mq_n 14p
rmi_p mi_p cm 100k
rmi_n mi_n cm 100k
rmq_p mq_p cm 100k
rmq_n mq_n cm 100k
.ends side

xq rf_pq rf_nq 0 vdd vdd vcm_rf vb_lo side
xi rf_pi rf_ni vdd 0 vdd vcm_rf vb_lo side
xoff rf_p0 rf_n0 0 0 vdd vcm_rf vb_lo side

* SERIES SWITCH ON-RESISTANCE
* a copy of the cell's series transmission gate (nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt
* 2/0.35), keyed on, with both terminals at vcm_rf and 10 mV across
xron_n ron_a vdd ron_b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron_p ron_a 0 ron_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vron_a ron_a vcm_rf 10m
vron_b ron_b vcm_rf 0

.control
op
let ron_ohm = 10m / i(vron_b)
let vcm_rf_v = v(vcm_rf)
print ron_ohm vcm_rf_v
ac lin 1 915e6 915e6
let v_q = mag(v(rf_pq) - v(rf_nq))
let v_i = mag(v(rf_pi) - v(rf_ni))
let v_off = mag(v(rf_p0) - v(rf_n0))
let on_off_db = db(v_q / v_off)
if v_i < v_q
  let on_off_db = db(v_i / v_off)
end
let keyed_q_mv = 1000 * v_q
let keyed_i_mv = 1000 * v_i
print on_off_db keyed_q_mv keyed_i_mv
.endc
.end
