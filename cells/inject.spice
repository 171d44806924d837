* Keyed LO injection for loopback test
.subckt inject lo_p lo_n rf_p rf_n key vcm_rf vdd vss

* RC LOW-PASS REPLICA
* same R as the I arm and wRC = 1 with the coupling MIM included, so the coupled current
* goes as C/sqrt(1+(wRC)^2)
xrr_p lo_p x_p vss sky130_fd_pr__res_high_po W=4 L=18.42
xrr_n lo_n x_n vss sky130_fd_pr__res_high_po W=4 L=18.42
xcr x_p x_n sky130_fd_pr__cap_mim_m3_1 W=3.79 L=3.79

* COUPLING MIM
* about 45 fF gives the nominal injection, 6.37 mV of equivalent source voltage. Trimmed to centre the
* loopback error over the corners and over the tag phase (the model's loopback_phase), which read
* -1.11 to +0.18 dB with 4.44 um squares and -0.95 to +0.39 dB with 4.52 um
* (4.65 um gave -0.69 to +0.72 dB; 4.64 um keeps the via straps on the 5 nm grid)
xcc_p x_p s_p sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64
xcc_n x_n s_n sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64

* SERIES AND SHUNT SWITCHES
* about 250 ohm on, under 0.15/(wCc) = 620 ohm, so the switch sets no level
xms_p s_p keyd rf_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms_n s_n keyd rf_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt returns the coupled node to the RF DC level while unkeyed
xmh_p s_p keyb vcm_rf vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh_n s_n keyb vcm_rf vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEY INPUT INVERTERS
xmi1n keyb key vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p keyb key vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n keyd keyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p keyd keyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends inject
