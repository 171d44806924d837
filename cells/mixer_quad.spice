* Double-balanced passive NMOS quad, no DC current
.subckt mixer_quad rf_p rf_n lo_p lo_n bb_p bb_n vss

* SWITCHES
* lvt keeps vb_lo and the gate peak low at ss_cold; W=20 in 3 fingers each, a lower on-resistance
* shrinks the carrier's swing at the RF pins, and the high-impedance RC-CR still swings the gates
xm1 rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=3 ad=3.48 as=4.64 pd=23.9 ps=31.8
xm2 rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=3 ad=3.48 as=4.64 pd=23.9 ps=31.8
xm3 rf_p lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=3 ad=3.48 as=4.64 pd=23.9 ps=31.8
xm4 rf_n lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=3 ad=3.48 as=4.64 pd=23.9 ps=31.8
.ends mixer_quad
