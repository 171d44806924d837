* Wake-up from the enable edge, receive and power-down supply current, no LO

* STIMULUS
.param v_rf=0 f_rf=917e6 v_car=0 ph_car=0 v_lo=0 f_lo=915e6
.param t_enable=1u t_test=100u

.include benches/frontend.inc
.include benches/sequencer.inc
.include cells/demod.spice

xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod

.control
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(enable) v(vdd) i(vdd_src) v(xdut.vb_lo) v(xdut.vcm_rf)
tran 2n 8u 0 2n
let cmi = (v(bbi_p) + v(bbi_n)) / 2
let cmq = (v(bbq_p) + v(bbq_n)) / 2
let idd = -i(vdd_src)
let en = v(enable)
let vblo = v(xdut.vb_lo)
let vcm = v(xdut.vcm_rf)
set wr_singlescale
set wr_vecnames
wrdata wake.dat cmi cmq idd en vblo vcm
meas tran vdd_level avg v(vdd) from=7u to=8u
echo "vdd = $&vdd_level" > wakeup.par
.endc
.end
