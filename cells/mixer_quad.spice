* Double-balanced passive NMOS quad, no DC current
.subckt mixer_quad rf_p rf_n lo_p lo_n bb_p bb_n vss

* SWITCHES
* lvt keeps vb_lo and the gate peak low at ss_cold; W=15 in 3 fingers of 5 um halves the gate
* load on the RC-CR, which buys more LO swing than the wider switch buys conductance
xm1 rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=3 ad=2.61 as=3.48 pd=18.3 ps=24.2
xm2 rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=3 ad=2.61 as=3.48 pd=18.3 ps=24.2
xm3 rf_p lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=3 ad=2.61 as=3.48 pd=18.3 ps=24.2
xm4 rf_n lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=3 ad=2.61 as=3.48 pd=18.3 ps=24.2
.ends mixer_quad
