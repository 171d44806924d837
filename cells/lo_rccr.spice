* Differential RC-CR quadrature network and LO gate bias
.subckt lo_rccr lo_p lo_n li_p li_n lq_p lq_n vb_lo vss

* I ARM, RC LOW-PASS
* R and C sized to the gate pairs' own capacitance: the arm's impedance is as high as the gates
* allow, so the LO power burned in the resistors buys the most swing
xri_p lo_p li_p vss sky130_fd_pr__res_high_po W=2 L=13.66
xri_n lo_n li_n vss sky130_fd_pr__res_high_po W=2 L=13.66
* 29 fF across the pair, 57 fF to the differential ground on each side: 8 % under the Q arm's
* C, which cancels the I/Q phase that the overlapping quads add (tone bench at tt, ss_cold and
* ss_hot on the schematic: 3.75, 4.61 and 2.85 degrees with a 4.1 um square, 0.32, 1.06 and
* -0.42 degrees with 3.78 um)
xci li_p li_n sky130_fd_pr__cap_mim_m3_1 W=3.78 L=3.78

* Q ARM, CR HIGH-PASS
* the same R and C as the I arm, so both arms carry the gates' load alike and stay in quadrature
* at every R and C corner; their amplitudes still part as 1/(wRC)
xcq_p lo_p lq_p sky130_fd_pr__cap_mim_m3_1 W=5.57 L=5.57
xcq_n lo_n lq_n sky130_fd_pr__cap_mim_m3_1 W=5.57 L=5.57
* the two shunt resistors meet at vb_lo, where their LO currents cancel
xrq_p lq_p vb_lo vss sky130_fd_pr__res_high_po W=2 L=13.66
xrq_n lq_n vb_lo vss sky130_fd_pr__res_high_po W=2 L=13.66

* LO PIN BIAS
* 50 kohm per pin: the pins swing about 2 V, where 20 kohm would burn a tenth of the LO power
xrb_p lo_p vb_lo vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xrb_n lo_n vb_lo vss sky130_fd_pr__res_high_po W=0.35 L=53.5
.ends lo_rccr
