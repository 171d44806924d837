* Switch on-resistance of the mixer quad, gates held at the LO's high and low levels

* Two copies of the quad, one with lo_p high (m1, m2 on) and one with lo_n high (m3, m4 on).
* The gates sit 0.6 V above and below vb_lo, a weak arm's LO peak, and the RF pins return to
* vcm_rf through the balun's 100 ohm per side; vb_lo and vcm_rf come from bias_gen at the corner.
* A differential test current of 20 uA enters the baseband pins, which carry the next stage's
* hold and input capacitors.

.param v_peak=0.6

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
vhigh g_hi vb_lo {v_peak}
vlow vb_lo g_lo {v_peak}

* LO_P HIGH
rsp_a vcm_rf rfp_a 100
rsn_a vcm_rf rfn_a 100
xquad_a rfp_a rfn_a g_hi g_lo bbp_a bbn_a 0 mixer_quad
chold_a bbp_a bbn_a 14p
cinp_a bbp_a 0 13p
cinn_a bbn_a 0 13p
itp_a 0 bbp_a 20u
itn_a bbn_a 0 20u

* LO_N HIGH
rsp_b vcm_rf rfp_b 100
rsn_b vcm_rf rfn_b 100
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
let vcm_rf_v = v(vcm_rf)
let vb_lo_v = v(vb_lo)
print ron_ohm ron_spread_pct vcm_rf_v vb_lo_v
.endc
.end
