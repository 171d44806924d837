* One transient of the loopback bench: external tone, or keyed injection with the port terminated
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo t_enable t_test t_stop come first.

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
set num_threads=1
set xtrtol=7
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(bb_rst) v(key_i) v(key_q) v(ready)
tran 60p $t_stop 0 60p
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
let rst = v(bb_rst)
let keyi = v(key_i)
let keyq = v(key_q)
let rdy = v(ready)
set wr_singlescale
set wr_vecnames
wrdata $run_data bbi bbq rst keyi keyq rdy
.endc
.end
