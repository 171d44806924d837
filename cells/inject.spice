* Keyed LO injection for loopback test, one path landing on each channel
.subckt inject lo_p lo_n li_p li_n lq_p lq_n rf_p rf_n key_i key_q vcm_rf vdd vss

* Q PATH, FROM THE LO PINS
* a series RC branch per pin; its current leads the I gates by about 90 degrees, which lands on
* the Q channel, and goes as C/sqrt(1 + (wRC)^2), so R and C moving together cancel
xra_p lo_p ya_p vss sky130_fd_pr__res_high_po W=0.35 L=23.2
xca_p ya_p sa_p sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24
xra_n lo_n ya_n vss sky130_fd_pr__res_high_po W=0.35 L=23.2
xca_n ya_n sa_n sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24

* I PATH, FROM THE GATES
* li_p and lq_n summed into one node: li - lq is an all-pass of the LO pin, 90 degrees behind
* the Q path, so it lands on the I channel
xrb_p1 li_p yb_p1 vss sky130_fd_pr__res_high_po W=0.35 L=13.36
xcb_p1 yb_p1 sb_p sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24
xrb_p2 lq_n yb_p2 vss sky130_fd_pr__res_high_po W=0.35 L=13.36
xcb_p2 yb_p2 sb_p sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24
xrb_n1 li_n yb_n1 vss sky130_fd_pr__res_high_po W=0.35 L=13.36
xcb_n1 yb_n1 sb_n sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24
xrb_n2 lq_p yb_n2 vss sky130_fd_pr__res_high_po W=0.35 L=13.36
xcb_n2 yb_n2 sb_n sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24

* SERIES AND SHUNT SWITCHES
* transmission gates, so the on-resistance holds where vcm_rf is high; the shunt returns each
* branch to the RF DC level while its path is unkeyed, so keying moves no DC charge
xsa_pn sa_p qd rf_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_pp sa_p qb rf_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha_pn sa_p qb vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xha_pp sa_p qd vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_nn sa_n qd rf_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_np sa_n qb rf_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha_nn sa_n qb vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xha_np sa_n qd vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_pn sb_p id rf_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_pp sb_p ib rf_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb_pn sb_p ib vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb_pp sb_p id vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_nn sb_n id rf_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_np sb_n ib rf_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb_nn sb_n ib vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb_np sb_n id vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEY INPUT INVERTERS
xqi1n qb key_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqi1p qb key_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqi2n qd qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqi2p qd qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
xii1n ib key_i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xii1p ib key_i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xii2n id ib vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xii2p id ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends inject
