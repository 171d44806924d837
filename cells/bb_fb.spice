.subckt bb_fb mix_p mix_n sum_p sum_n out_p out_n rst vcm vdd vss

* RESET INPUT
xmrn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmrp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmrn2 rsti rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmrp2 rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter

* HOLD CAPACITORS
xchold mix_p mix_n sky130_fd_pr__cap_mim_m3_1 W=83.5 L=83.5  $ 14 pF for the 2 fLO ripple
* The mix nodes' common mode is held as well as their difference. Left free, it carries the
* carrier's 2 fLO into the OTA's input pair and drifts with the rectified switch current.
xccm_p mix_p vss sky130_fd_pr__cap_mim_m3_1 W=63 L=63  $ 8 pF, common-mode hold
xccm_n mix_n vss sky130_fd_pr__cap_mim_m3_1 W=63 L=63  $ 8 pF, common-mode hold

* MIX NODE DC
* 10 kohm to vcm_rf per side pins the mix nodes' DC, which the quads alone set only through
* switches that are barely on; 20 kohm across the pair costs 0.1 dB against the quad's source.
xrdc_p mix_p vcm vss sky130_fd_pr__res_high_po W=1 L=31.5
xrdc_n mix_n vcm vss sky130_fd_pr__res_high_po W=1 L=31.5

* INPUT AND FEEDBACK CAPACITORS
xcin_p mix_p sum_p sky130_fd_pr__cap_mim_m3_1 W=80.5 L=80.5  $ 13 pF, 13 Cf
xcin_n mix_n sum_n sky130_fd_pr__cap_mim_m3_1 W=80.5 L=80.5  $ 13 pF, 13 Cf
xcf_p sum_p out_p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ 1 pF
xcf_n sum_n out_n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ 1 pF

* DC FEEDBACK
xrf_p1 sum_p rfp1 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ 8 x 940 um, 7 Mohm in all
xrf_p2 rfp1 rfp2 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p3 rfp2 rfp3 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p4 rfp3 rfp4 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p5 rfp4 rfp5 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p6 rfp5 rfp6 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p7 rfp6 rfp7 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_p8 rfp7 out_p vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n1 sum_n rfn1 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ 8 x 940 um, 7 Mohm in all
xrf_n2 rfn1 rfn2 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n3 rfn2 rfn3 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n4 rfn3 rfn4 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n5 rfn4 rfn5 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n6 rfn5 rfn6 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n7 rfn6 rfn7 vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf
xrf_n8 rfn7 out_n vss sky130_fd_pr__res_high_po W=0.35 L=940  $ segment of Rf

* RESET SWITCHES
xmsw_p sum_p rsti out_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ under 1 kohm keeps the reset loop stable
xmsw_n sum_n rsti out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ under 1 kohm keeps the reset loop stable

* WIRE LOAD ESTIMATE
cw_mix_p mix_p vss 30f  $ wire load
cw_mix_n mix_n vss 30f  $ wire load
cw_sum_p sum_p vss 20f  $ wire load
cw_sum_n sum_n vss 20f  $ wire load
cw_out_p out_p vss 30f  $ wire load
cw_out_n out_n vss 30f  $ wire load
.ends bb_fb
