* One transient of the LO tolerance bench: the loopback bench's run with the LO stepped once
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo t_enable t_test t_stop v_lo_step t_lo_step come first.

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
set num_threads=1
set xtrtol=7
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(bb_rst) v(key_i) v(key_q)

* LO STEP
* the run pauses at the first time point past t_lo_step, an LO zero crossing, and goes on with
* the LO source's new amplitude
stop when time > $t_lo_step
tran 60p $t_stop 0 60p
alter @vlo[sin] = [ 0 $v_lo_step $f_lo ]
delete all
resume

let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
let rst = v(bb_rst)
let keyi = v(key_i)
let keyq = v(key_q)
set wr_singlescale
set wr_vecnames
wrdata $run_data bbi bbq rst keyi keyq
.endc
.end
