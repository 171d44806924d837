* Double-balanced passive NMOS quad, no DC current
.subckt mixer_quad rf_p rf_n lo_p lo_n bb_p bb_n vss

* SWITCHES
* lvt keeps vb_lo and the gate peak low at ss_cold; a lower on-resistance shrinks the carrier's
* swing at the RF pins, and the high-impedance RC-CR still swings the gates. Six fingers of
* 3.33 um, two rows of three as drawn, with the drawing's strip areas: the finger width sets the
* model bin, and three 6.67 um fingers read 2.6 % under the drawing's on-resistance at tt
xm1 rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.98 nf=6 ad=3.863 as=3.863 pd=28.96 ps=28.96
xm2 rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.98 nf=6 ad=3.863 as=3.863 pd=28.96 ps=28.96
xm3 rf_p lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.98 nf=6 ad=3.863 as=3.863 pd=28.96 ps=28.96
xm4 rf_n lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.98 nf=6 ad=3.863 as=3.863 pd=28.96 ps=28.96
.ends mixer_quad
