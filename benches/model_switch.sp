* Model block: conductance of one quad switch against its gate voltage, terminals at vcm_rf
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo come first.

.include benches/frontend.inc

* BIAS
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
rload_oi vdd ib_ota_i 50k
rload_oq vdd ib_ota_q 50k
rload_ci vdd ib_cmfb_i 100k
rload_cq vdd ib_cmfb_q 100k
vpd pd 0 0

* ONE QUAD
* lo_p gates the switch from rf_p to bb_p, which sits 1 mV above vcm_rf; lo_n holds the rest off
xsw vcm_rf vcm_rf gate vss sw_p vcm_rf vss mixer_quad
vdelta sw_p vcm_rf 1m
vgate gate 0 0

* the baseband load capacitors of the bench have no DC path here
rtie_ip bbi_p 0 1g
rtie_in bbi_n 0 1g
rtie_qp bbq_p 0 1g
rtie_qn bbq_n 0 1g

* The switch's current at 1 mV is far below the bias tree's; at the default tolerances it is
* lost in the solver's current error and reads negative at ss and -40 C
.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
dc vgate 0 2.2 0.01
let g_s = -i(vdelta) / 1m
wrdata switch_g.dat g_s
.endc
.end
