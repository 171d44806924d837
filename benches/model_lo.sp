* Model block: the LO at the switch gates and the keyed injection current, on the real LO drive
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo key_i key_q t_stop t_step come first.

.include benches/frontend.inc

* LO PATH AND ITS LOADS
* as in demod; the quads' RF and mix terminals sit on the front end and an AC ground at vcm_rf
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
xlo lo_p lo_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
xquad_i rf_p rf_n li_p li_n hold hold vss mixer_quad
xquad_q rf_p rf_n lq_p lq_n hold hold vss mixer_quad
cw_rf_p rf_p vss 30f
cw_rf_n rf_n vss 30f
cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f
cw_li_p li_p vss 15f
cw_li_n li_n vss 15f
cw_lq_p lq_p vss 15f
cw_lq_n lq_n vss 15f
rhold hold vcm_rf 1k
chold hold vss 1n

* INJECTION, ONE PATH KEYED ON OR NONE
* its RF pins return to an AC ground through sense sources, which read the Norton current
xinj li_p li_n lq_p lq_n inj_p inj_n key_i key_q ib_inj vcm_rf vdd vss inject
vsense_p inj_p inj_hold 0
vsense_n inj_n inj_hold 0
rinj_hold inj_hold vcm_rf 1k
cinj_hold inj_hold vss 1n

* BASEBAND BIAS LOADS AND CONTROLS
rload_oi vdd ib_ota_i 50k
rload_oq vdd ib_ota_q 50k
rload_ci vdd ib_cmfb_i 100k
rload_cq vdd ib_cmfb_q 100k
vpd pd 0 0
vkey_i key_i 0 {key_i * vdd}
vkey_q key_q 0 {key_q * vdd}

.control
set num_threads=1
set wr_singlescale
save v(li_p) v(li_n) v(lq_p) v(lq_n) i(vsense_p) i(vsense_n) v(vcm_rf) v(vb_lo) v(rf_p) v(rf_n)
tran $t_step $t_stop 0 $t_step
wrdata $run_data v(li_p) v(li_n) v(lq_p) v(lq_n) i(vsense_p) i(vsense_n) v(rf_p) v(rf_n)
meas tran vcm_rf_v avg v(vcm_rf) from=$t_from to=$t_stop
meas tran vb_lo_v avg v(vb_lo) from=$t_from to=$t_stop
.endc
.end
