* Model block: channel current of one quad switch over its gate and both terminal voltages
* The run parameters vg_stop vg_step v_start v_stop v_step come first.

* ONE QUAD
* lo_p gates the switch from rf_p (va) to bb_p (vb); m2 sees no voltage, and lo_n at -1 V holds
* the other two off with either terminal below ground
vsupply vdd 0 {vdd}
xsw rf_p rest gate off bb_p rest 0 mixer_quad
voff off 0 -1
va rf_p 0 0
vb bb_p 0 0
vrest rest 0 0.5
vgate gate 0 0

* the channel current is tiny beside the junction leakage only where it does not matter
.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set appendwrite
let va_now = $v_start
while va_now < $v_stop + $v_step / 2
  alter va dc = va_now
  dc vb $v_start $v_stop $v_step vgate 0 $vg_stop $vg_step
  * current from rf_p into the switch, and out of it into bb_p
  let from_a = -i(va)
  let into_b = i(vb)
  wrdata table.dat from_a into_b
  let va_now = va_now + $v_step
end
.endc
.end
