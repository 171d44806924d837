* Switch on-resistance of the mixer quad, gates held at the LO's high and low levels

* Two copies of the quad, one with lo_p high (m1, m2 on) and one with lo_n high (m3, m4 on).
* A differential test current of 20 uA enters the baseband pins; the RF pins return it to the
* common mode through the balun's 100 ohm per side. The baseband pins carry the next stage's
* hold and input capacitors, which take no current at DC.

.param v_on=1.55 v_off=0.55 v_cm=0.47

vcm cm 0 {v_cm}
vhigh g_hi 0 {v_on}
vlow g_lo 0 {v_off}

* LO_P HIGH
rsp_a cm rfp_a 100
rsn_a cm rfn_a 100
xquad_a rfp_a rfn_a g_hi g_lo bbp_a bbn_a 0 mixer_quad
chold_a bbp_a bbn_a 14p
cinp_a bbp_a 0 13p
cinn_a bbn_a 0 13p
itp_a 0 bbp_a 20u
itn_a bbn_a 0 20u

* LO_N HIGH
rsp_b cm rfp_b 100
rsn_b cm rfn_b 100
xquad_b rfp_b rfn_b g_lo g_hi bbp_b bbn_b 0 mixer_quad
chold_b bbp_b bbn_b 14p
cinp_b bbp_b 0 13p
cinn_b bbn_b 0 13p
itp_b 0 bbp_b 20u
itn_b bbn_b 0 20u

.control
op
* m1 rf_p-bb_p, m2 rf_n-bb_n, m4 rf_n-bb_p, m3 rf_p-bb_n
let r1 = (v(bbp_a) - v(rfp_a)) / 20u
let r2 = (v(rfn_a) - v(bbn_a)) / 20u
let r4 = (v(bbp_b) - v(rfn_b)) / 20u
let r3 = (v(rfp_b) - v(bbn_b)) / 20u
let ron_ohm = r1
if r2 > ron_ohm
  let ron_ohm = r2
end
if r3 > ron_ohm
  let ron_ohm = r3
end
if r4 > ron_ohm
  let ron_ohm = r4
end
let ron_min = r1
if r2 < ron_min
  let ron_min = r2
end
if r3 < ron_min
  let ron_min = r3
end
if r4 < ron_min
  let ron_min = r4
end
let ron_spread_pct = 100 * (ron_ohm - ron_min) / ron_min
print ron_ohm ron_spread_pct
.endc
.end
