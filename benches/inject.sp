* Keyed and unkeyed LO coupling of the injection pair into the RF pins at 915 MHz

* Two copies of the block, one keyed (key at vdd) and one idle (key low). The LO comes from
* 50 ohm per side through DC blocks, and the RF pins carry the next stage: the balun's 200 ohm,
* the pads and both mixer quads (schematic) with their hold capacitors.

.param f_lo=915e6 v_cm=0.47 v_vb=1.07

.include cells/mixer_quad.spice

vdd vdd 0 {vdd}
vvb vb 0 {v_vb}
vcm cm_src 0 {v_cm}
rcm cm_src cm 2.5k
ccm cm 0 3.2p

.subckt side lo_p lo_n rf_p rf_n key vdd cm vb
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rs_p src_p blk_p 50
rs_n src_n blk_n 50
cb_p blk_p lo_p 10p
cb_n blk_n lo_n 10p
rb_p lo_p vb 20k
rb_n lo_n vb 20k
xdut lo_p lo_n rf_p rf_n key cm vdd 0 inject
rbal rf_p rf_n 200
rrf_p rf_p cm 5k
rrf_n rf_n cm 5k
cpad_p rf_p 0 0.2p
cpad_n rf_n 0 0.2p
xquad_i rf_p rf_n vb vb mi_p mi_n 0 mixer_quad
xquad_q rf_p rf_n vb vb mq_p mq_n 0 mixer_quad
chold_i mi_p mi_n 14p
chold_q mq_p mq_n 14p
.ends side

xon lo_p1 lo_n1 rf_p1 rf_n1 vdd vdd cm vb side
xoff lo_p0 lo_n0 rf_p0 rf_n0 0 vdd cm vb side

.control
ac lin 1 915e6 915e6
let v_on = mag(v(rf_p1) - v(rf_n1))
let v_off = mag(v(rf_p0) - v(rf_n0))
let on_off_db = db(v_on / v_off)
let keyed_mv = 1000 * v_on
print on_off_db keyed_mv
.endc
.end
