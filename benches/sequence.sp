Sequencer co-simulation into inverter loads
.param t_enable=0.2u
.param t_test=5u
.include sequencer.inc
.param t_test_end=9u

* SUPPLY
Vsupply vdd 0 {vdd}

* INPUT INVERTERS
.subckt control_inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum input
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice for mobility
.ends

Xpd pd pd_b vdd 0 control_inverter
Xbb_rst bb_rst bb_rst_b vdd 0 control_inverter
Xkey_i key_i key_i_b vdd 0 control_inverter
Xkey_q key_q key_q_b vdd 0 control_inverter

* WAKE-UP
.tran 1n 12u
.meas tran t_pd trig v(enable) val={0.5*vdd} rise=1 targ v(pd) val={0.5*vdd} fall=1
.meas tran t_bb_rst trig v(enable) val={0.5*vdd} rise=1 targ v(bb_rst) val={0.5*vdd} fall=1
.meas tran t_ready trig v(enable) val={0.5*vdd} rise=1 targ v(ready) val={0.5*vdd} rise=1
.meas tran enable_to_pd_us param='t_pd*1e6'
.meas tran enable_to_bb_rst_us param='t_bb_rst*1e6'
.meas tran enable_to_ready_us param='t_ready*1e6'

* TEST MODE
.meas tran key_period trig v(key_q) val={0.5*vdd} rise=1 targ v(key_q) val={0.5*vdd} rise=2
.meas tran key_mhz param='1/key_period*1e-6'
.meas tran path_change trig v(key_q) val={0.5*vdd} rise=1 targ v(key_i) val={0.5*vdd} rise=1
.meas tran path_change_us param='path_change*1e6'
.meas tran key_lead trig v(key_q) val={0.5*vdd} rise=1 targ v(bb_rst) val={0.5*vdd} fall=2
.meas tran key_lead_us param='key_lead*1e6'
.meas tran t_test_ready trig v(test_mode) val={0.5*vdd} rise=1 targ v(ready) val={0.5*vdd} rise=2
.meas tran test_to_ready_us param='t_test_ready*1e6'
.meas tran t_normal_ready trig v(test_mode) val={0.5*vdd} fall=1 targ v(ready) val={0.5*vdd} rise=3
.meas tran normal_to_ready_us param='t_normal_ready*1e6'
.meas tran key_i_before max v(key_i) from=0.1u to=4.9u
.meas tran key_q_before max v(key_q) from=0.1u to=4.9u
.meas tran key_i_after max v(key_i) from=9.5u to=12u
.meas tran key_q_after max v(key_q) from=9.5u to=12u
.meas tran key_idle_v param='max(max(key_i_before, key_q_before), max(key_i_after, key_q_after))'
.end
