* Keyed injection at the RF pins at 915 MHz, with the LO 1 dB low, nominal and 1 dB high

* The LO comes from the bench balun and L-match, through lo_rccr into both quads (schematic),
* and the RF pins carry the balun, bond wires, pads and protection with the port terminated.
* bias_gen gives vb_lo, vcm_rf and the limiter reference at the corner. Each run leaves the cell
* in receive mode to 60 ns, keys the Q path to 210 ns, then the I path from 220 to 370 ns, and
* leaves both unkeyed to 460 ns. A path's level is its Norton current into the RF pins, given as
* 50 ohm times that current: the available source voltage of a port tone that the 200 ohm
* secondary would turn into the same current. The pins' own level follows the quads' load,
* which moves with the LO, so one more run puts a 1 mV available tone on the port for scale.

.param f_lo=915e6 v_lo=1.0 v_rf=0 f_rf=915e6 v_car=0 ph_car=0

.include benches/frontend.inc
.include cells/mixer_quad.spice
.include cells/lo_rccr.spice
.include cells/bias_gen.spice

* BIAS AND LO
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
xlo lo_p lo_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
rload_oi vdd ib_ota_i 50k
rload_oq vdd ib_ota_q 50k
rload_ci vdd ib_cmfb_i 100k
rload_cq vdd ib_cmfb_q 100k
vpd pd 0 0

* MIXER QUADS AND THEIR HOLD
xquad_i rf_p rf_n li_p li_n mi_p mi_n vss mixer_quad
xquad_q rf_p rf_n lq_p lq_n mq_p mq_n vss mixer_quad
chold_i mi_p mi_n 14p
chold_q mq_p mq_n 14p
rmi_p mi_p vcm_rf 100k
rmi_n mi_n vcm_rf 100k
rmq_p mq_p vcm_rf 100k
rmq_n mq_n vcm_rf 100k

* the bench's baseband load capacitors sit on open nodes here, with no baseband
rtie_ip bbi_p 0 1g
rtie_in bbi_n 0 1g
rtie_qp bbq_p 0 1g
rtie_qn bbq_n 0 1g

* WIRE LOAD ESTIMATE
cw_rf_p rf_p vss 30f
cw_rf_n rf_n vss 30f
cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f
cw_li_p li_p vss 15f
cw_li_n li_n vss 15f
cw_lq_p lq_p vss 15f
cw_lq_n lq_n vss 15f

* INJECTION
* zero-volt sources read the cell's gate currents, its supply and the currents into the RF pins
vg_li_p li_p gi_p 0
vg_li_n li_n gi_n 0
vg_lq_p lq_p gq_p 0
vg_lq_n lq_n gq_n 0
vsup vdd vdd_inj 0
vr_p rf_p jr_p 0
vr_n rf_n jr_n 0
xdut gi_p gi_n gq_p gq_n jr_p jr_n key_i key_q ib_inj vcm_rf vdd_inj vss inject
vkey_q key_q 0 pwl(0 0 60n 0 60.2n {vdd} 210n {vdd} 210.2n 0)
vkey_i key_i 0 pwl(0 0 220n 0 220.2n {vdd} 370n {vdd} 370.2n 0)

* SERIES SWITCH ON-RESISTANCE
* a copy of the cell's series transmission gate, keyed on, both terminals at vcm_rf, 10 mV across
xron_n ron_a vdd ron_b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xron_p ron_a vss ron_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
vron_a ron_a vcm_rf 10m
vron_b ron_b vcm_rf 0

.control
set num_threads=1

* OPERATING POINT, RECEIVE MODE
op
let ron_ohm = 10m / i(vron_b)
let vcm_rf_v = v(vcm_rf)
let vb_lo_v = v(vb_lo)
print ron_ohm vcm_rf_v vb_lo_v

* LO 1 DB LOW
* each fundamental over 36 whole LO periods, as a phasor against the LO source
alterparam v_lo = 0.8913
reset
tran 5p 460n 0 19.9p
let w = 2 * pi * 915e6
let qn_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let qn_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran qn_c integ qn_x from=170n to=209.3443n
meas tran qn_s integ qn_y from=170n to=209.3443n
let qn_ph = (qn_c - j(qn_s)) / 19.6721e-9
let qv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let qv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran qv_c integ qv_x from=170n to=209.3443n
meas tran qv_s integ qv_y from=170n to=209.3443n
let qv_ph = (qv_c - j(qv_s)) / 19.6721e-9
let q_low = mag(qn_ph)
let q_deg_low = 180 / pi * ph(qn_ph)
let q_pins_low = mag(qv_ph)
let in_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let in_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran in_c integ in_x from=330n to=369.3443n
meas tran in_s integ in_y from=330n to=369.3443n
let in_ph = (in_c - j(in_s)) / 19.6721e-9
let iv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let iv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran iv_c integ iv_x from=330n to=369.3443n
meas tran iv_s integ iv_y from=330n to=369.3443n
let iv_ph = (iv_c - j(iv_s)) / 19.6721e-9
let i_low = mag(in_ph)
let i_deg_low = 180 / pi * ph(in_ph)
let i_pins_low = mag(iv_ph)
set q_low = "$&q_low"
set i_low = "$&i_low"
set q_deg_low = "$&q_deg_low"
set i_deg_low = "$&i_deg_low"
set q_pins_low = "$&q_pins_low"
set i_pins_low = "$&i_pins_low"

* LO 1 DB HIGH
alterparam v_lo = 1.1220
reset
tran 5p 460n 0 19.9p
let w = 2 * pi * 915e6
let qn_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let qn_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran qn_c integ qn_x from=170n to=209.3443n
meas tran qn_s integ qn_y from=170n to=209.3443n
let qn_ph = (qn_c - j(qn_s)) / 19.6721e-9
let qv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let qv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran qv_c integ qv_x from=170n to=209.3443n
meas tran qv_s integ qv_y from=170n to=209.3443n
let qv_ph = (qv_c - j(qv_s)) / 19.6721e-9
let q_high = mag(qn_ph)
let q_deg_high = 180 / pi * ph(qn_ph)
let q_pins_high = mag(qv_ph)
let in_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let in_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran in_c integ in_x from=330n to=369.3443n
meas tran in_s integ in_y from=330n to=369.3443n
let in_ph = (in_c - j(in_s)) / 19.6721e-9
let iv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let iv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran iv_c integ iv_x from=330n to=369.3443n
meas tran iv_s integ iv_y from=330n to=369.3443n
let iv_ph = (iv_c - j(iv_s)) / 19.6721e-9
let i_high = mag(in_ph)
let i_deg_high = 180 / pi * ph(in_ph)
let i_pins_high = mag(iv_ph)
set q_high = "$&q_high"
set i_high = "$&i_high"
set q_deg_high = "$&q_deg_high"
set i_deg_high = "$&i_deg_high"
set q_pins_high = "$&q_pins_high"
set i_pins_high = "$&i_pins_high"

* PORT TONE OF 1 MV AVAILABLE AT F_LO, BOTH PATHS UNKEYED
alterparam v_lo = 1.0
alterparam v_rf = 2m
reset
tran 5p 460n 0 19.9p
let w = 2 * pi * 915e6
let p_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let p_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran p_c integ p_x from=420n to=459.3443n
meas tran p_s integ p_y from=420n to=459.3443n
let p_ph = (p_c - j(p_s)) / 19.6721e-9
let port_v = mag(p_ph)
set port_v = "$&port_v"
alterparam v_rf = 0

* LO NOMINAL
alterparam v_lo = 1.0
reset
tran 5p 460n 0 19.9p
let w = 2 * pi * 915e6
let qn_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let qn_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran qn_c integ qn_x from=170n to=209.3443n
meas tran qn_s integ qn_y from=170n to=209.3443n
let qn_ph = (qn_c - j(qn_s)) / 19.6721e-9
let qv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let qv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran qv_c integ qv_x from=170n to=209.3443n
meas tran qv_s integ qv_y from=170n to=209.3443n
let qv_ph = (qv_c - j(qv_s)) / 19.6721e-9
let q_nom = mag(qn_ph)
let q_deg_nom = 180 / pi * ph(qn_ph)
let q_pins_nom = mag(qv_ph)
let in_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let in_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran in_c integ in_x from=330n to=369.3443n
meas tran in_s integ in_y from=330n to=369.3443n
let in_ph = (in_c - j(in_s)) / 19.6721e-9
let iv_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let iv_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran iv_c integ iv_x from=330n to=369.3443n
meas tran iv_s integ iv_y from=330n to=369.3443n
let iv_ph = (iv_c - j(iv_s)) / 19.6721e-9
let i_nom = mag(in_ph)
let i_deg_nom = 180 / pi * ph(in_ph)
let i_pins_nom = mag(iv_ph)

* UNKEYED LEVEL AND THE I PATH 10 NS AFTER ITS KEY
let o_x = (v(rf_p) - v(rf_n)) * cos(w * time)
let o_y = (v(rf_p) - v(rf_n)) * sin(w * time)
meas tran o_c integ o_x from=420n to=459.3443n
meas tran o_s integ o_y from=420n to=459.3443n
let o_ph = (o_c - j(o_s)) / 19.6721e-9
let e_x = ((i(vr_n) - i(vr_p)) / 2) * cos(w * time)
let e_y = ((i(vr_n) - i(vr_p)) / 2) * sin(w * time)
meas tran e_c integ e_x from=230n to=269.3443n
meas tran e_s integ e_y from=230n to=269.3443n
let e_ph = (e_c - j(e_s)) / 19.6721e-9

* GATE-NODE LOAD IN RECEIVE MODE, BEFORE THE FIRST KEY, AS A CAPACITANCE AT F_LO
let gate_ff = 0
foreach node li_p li_n lq_p lq_n
  let gv_x = (v($node)) * cos(w * time)
  let gv_y = (v($node)) * sin(w * time)
  meas tran gv_c integ gv_x from=26n to=58.7869n
  meas tran gv_s integ gv_y from=26n to=58.7869n
  let gv_ph = (gv_c - j(gv_s)) / 19.6721e-9
  let gc_x = (i(vg_$node)) * cos(w * time)
  let gc_y = (i(vg_$node)) * sin(w * time)
  meas tran gc_c integ gc_x from=26n to=58.7869n
  meas tran gc_s integ gc_y from=26n to=58.7869n
  let gc_ph = (gc_c - j(gc_s)) / 19.6721e-9
  let gate_node_ff = 1e15 * imag(gc_ph / gv_ph) / w
  echo gate_ff_$node = $&gate_node_ff
  if gate_node_ff > gate_ff
    let gate_ff = gate_node_ff
  end
end

* SUPPLY OF THE CELL IN RECEIVE MODE, IN EACH KEYED WINDOW AND AFTER THE KEYS
meas tran rx_a avg i(vsup) from=26n to=58.7869n
let rx_ua = 1e6 * rx_a
meas tran test_q_a avg i(vsup) from=170n to=209.3443n
meas tran test_i_a avg i(vsup) from=330n to=369.3443n
meas tran after_a avg i(vsup) from=420n to=459.3443n
let after_ua = 1e6 * after_a
let test_ua = 1e6 * test_q_a
if test_i_a > test_q_a
  let test_ua = 1e6 * test_i_a
end

* FIGURES
* equivalent available source voltage of each path, 50 ohm times its Norton current
let vinj_q_mv = 50e3 * q_nom
let vinj_i_mv = 50e3 * i_nom
let q_deg = q_deg_nom
let i_deg = i_deg_nom
let path_angle_deg = q_deg - i_deg
if path_angle_deg < 0
  let path_angle_deg = path_angle_deg + 360
end
let q_low_db = db($q_low / q_nom)
let q_low_deg = $q_deg_low
let q_pins_low_db = db($q_pins_low / q_pins_nom)
let i_low_db = db($i_low / i_nom)
let i_low_deg = $i_deg_low
let i_pins_low_db = db($i_pins_low / i_pins_nom)
let q_high_db = db($q_high / q_nom)
let q_high_deg = $q_deg_high
let q_pins_high_db = db($q_pins_high / q_pins_nom)
let i_high_db = db($i_high / i_nom)
let i_high_deg = $i_deg_high
let i_pins_high_db = db($i_pins_high / i_pins_nom)
let lo_step_db = abs(q_low_db)
foreach step q_high_db i_low_db i_high_db
  if abs($step) > lo_step_db
    let lo_step_db = abs($step)
  end
end
* the pins' own level, and each path's level over that of the port tone
let q_pins_mv = 1000 * q_pins_nom
let i_pins_mv = 1000 * i_pins_nom
let vport_q_mv = q_pins_nom / $port_v
let vport_i_mv = i_pins_nom / $port_v
let on_off_db = db(i_pins_nom / mag(o_ph))
if q_pins_nom < i_pins_nom
  let on_off_db = db(q_pins_nom / mag(o_ph))
end
let settle_db = db(mag(e_ph) / i_nom)
print vinj_q_mv vinj_i_mv q_deg i_deg path_angle_deg
print q_low_db q_high_db i_low_db i_high_db lo_step_db
print q_low_deg q_high_deg i_low_deg i_high_deg
print q_pins_mv i_pins_mv q_pins_low_db q_pins_high_db i_pins_low_db i_pins_high_db vport_q_mv vport_i_mv
print on_off_db settle_db gate_ff rx_ua test_ua after_ua
.endc
.end
