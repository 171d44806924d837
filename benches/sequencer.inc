* CLOCK AND CONTROL SOURCES
* test_mode stays high unless a deck sets t_test_end after this include (the last .param wins).
.param t_test_end={t_test + 1}
Vseq_clk clk_source 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rseq_clk clk_source clk 1k
Cseq_clk clk 0 20f
Vseq_rst rst_source 0 PWL(0 0 20n 0 21n {vdd})
Rseq_rst rst_source rst_n 1k
Cseq_rst rst_n 0 20f
Vseq_enable enable_source 0 PWL(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Rseq_enable enable_source enable 1k
Cseq_enable enable 0 20f
Vseq_test test_source 0 PWL(0 0 {t_test} 0 {t_test + 1n} {vdd} {t_test_end} {vdd} {t_test_end + 1n} 0)
Rseq_test test_source test_mode 1k
Cseq_test test_mode 0 20f

* SEQUENCER
* One threshold for both levels, because an X between them is a second clock edge in Verilog.
Aseq_in [clk rst_n enable test_mode] [seq_clk seq_rst_n seq_enable seq_test] seq_adc
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n)
* pd and bb_rst leave the wrapper inverted, so the ~ restores them.
Aseq [seq_clk seq_rst_n seq_enable seq_test] [~seq_pd ~seq_bb_rst seq_key_i seq_key_q seq_ready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rx_seq.vvp"] delay=0.4n
Aseq_out [seq_pd seq_bb_rst seq_key_i seq_key_q seq_ready] [pd_drive bb_rst_drive key_i_drive key_q_drive ready_drive] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)

* LOGIC CELL OUTPUTS
Rseq_pd pd_drive pd 1k
Rseq_bb_rst bb_rst_drive bb_rst 1k
Rseq_key_i key_i_drive key_i 1k
Rseq_key_q key_q_drive key_q 1k
Rseq_ready ready_drive ready 1k
Cseq_ready ready 0 10f   $ reader logic input
