* Quadrature receive demodulator, level above the leaf cells
.subckt demod rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss

* BIAS AND LO
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
xlo lo_p lo_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
xinj li_p li_n lq_p lq_n rf_p rf_n key_i key_q ib_inj vcm_rf vdd vss inject

* MIXER QUADS
xquad_i rf_p rf_n li_p li_n mi_p mi_n vss mixer_quad
xquad_q rf_p rf_n lq_p lq_n mq_p mq_n vss mixer_quad

* BASEBAND, I
* sum_p feeds the inverting input so that Cf closes negative feedback
xfb_i mi_p mi_n si_p si_n bbi_p bbi_n bb_rst vcm_rf vdd vss bb_fb
xota_i si_n si_p bbi_p bbi_n vocm ib_ota_i ib_cmfb_i pd vdd vss bb_ota

* BASEBAND, Q
xfb_q mq_p mq_n sq_p sq_n bbq_p bbq_n bb_rst vcm_rf vdd vss bb_fb
xota_q sq_n sq_p bbq_p bbq_n vocm ib_ota_q ib_cmfb_q pd vdd vss bb_ota

* WIRE LOAD ESTIMATE
cw_rf_p rf_p vss 30f
cw_rf_n rf_n vss 30f
cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f
* gate lines from the RC-CR to both quads and the injection, mix lines to the basebands
cw_li_p li_p vss 15f
cw_li_n li_n vss 15f
cw_lq_p lq_p vss 15f
cw_lq_n lq_n vss 15f
cw_mi_p mi_p vss 20f
cw_mi_n mi_n vss 20f
cw_mq_p mq_p vss 20f
cw_mq_n mq_n vss 20f
.ends demod
