* Differential RC-CR quadrature network and LO gate bias
.subckt lo_rccr lo_p lo_n li_p li_n lq_p lq_n vb_lo vss

* I ARM, RC LOW-PASS
* 1.6 kohm with C = 0.11 pF puts wRC = 1 at 915 MHz; the high impedance raises the gate swing
* from a fixed LO power, since the resistors dissipate it
xri_p lo_p li_p vss sky130_fd_pr__res_high_po W=4 L=18.42
xri_n lo_n li_n vss sky130_fd_pr__res_high_po W=4 L=18.42
* one 54 fF across the pair acts as 0.11 pF to the differential ground on each side
xci li_p li_n sky130_fd_pr__cap_mim_m3_1 W=5.07 L=5.07

* Q ARM, CR HIGH-PASS
* series C equal to the I shunt C, so both arms share the pole that the gate load adds
xcq_p lo_p lq_p sky130_fd_pr__cap_mim_m3_1 W=7.22 L=7.22
xcq_n lo_n lq_n sky130_fd_pr__cap_mim_m3_1 W=7.22 L=7.22
* the two shunt resistors meet at vb_lo, where their LO currents cancel
xrq_p lq_p vb_lo vss sky130_fd_pr__res_high_po W=4 L=18.42
xrq_n lq_n vb_lo vss sky130_fd_pr__res_high_po W=4 L=18.42

* LO PIN BIAS
* 20 kohm, about ten times the arm impedance, so it barely loads the LO
xrb_p lo_p vb_lo vss sky130_fd_pr__res_high_po W=0.35 L=21.5
xrb_n lo_n vb_lo vss sky130_fd_pr__res_high_po W=0.35 L=21.5
.ends lo_rccr
