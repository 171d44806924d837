* Where the LO power goes: the source and the RC-CR, and each gate node's load
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo t_stop t_step come first.

.include benches/frontend.inc

* LO PATH AND ITS LOADS
* as in demod, with zero-volt sources that read the currents into lo_rccr, into the quads' gates
* and into the injection's gates; the mix nodes sit at an AC ground at vcm_rf
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
vrc_p lo_p rc_p 0
vrc_n lo_n rc_n 0
xlo rc_p rc_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
vqi_p li_p qi_p 0
vqi_n li_n qi_n 0
vqq_p lq_p qq_p 0
vqq_n lq_n qq_n 0
xquad_i rf_p rf_n qi_p qi_n hold hold vss mixer_quad
xquad_q rf_p rf_n qq_p qq_n hold hold vss mixer_quad
vji_p li_p ji_p 0
vjq_p lq_p jq_p 0
xinj ji_p li_n jq_p lq_n rf_p rf_n key_i key_q ib_inj vcm_rf vdd vss inject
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

* BASEBAND BIAS LOADS AND CONTROLS
rload_oi vdd ib_ota_i 50k
rload_oq vdd ib_ota_q 50k
rload_ci vdd ib_cmfb_i 100k
rload_cq vdd ib_cmfb_q 100k
vpd pd 0 0
vkey_i key_i 0 0
vkey_q key_q 0 0

.control
set num_threads=1
tran $t_step $t_stop 0 $t_step
let t_from = $t_stop - 20 / $f_lo

* POWER, AVERAGED OVER 20 LO PERIODS
let p_source = -v(lo_a) * i(vlo)
let p_lost = i(vlo) * i(vlo) * 50
let p_rccr = v(lo_p) * i(vrc_p) + v(lo_n) * i(vrc_n)
meas tran source_w avg p_source from=$&t_from to=$t_stop
meas tran port_w avg p_lost from=$&t_from to=$t_stop
meas tran rccr_w avg p_rccr from=$&t_from to=$t_stop

* GATE NODE LOADS
set wr_singlescale
wrdata $run_data v(li_p) i(vqi_p) i(vji_p) v(lq_p) i(vqq_p) i(vjq_p)
.endc
.end
