* Keyed LO injection for loopback test, one limited path landing on each channel
.subckt inject li_p li_n lq_p lq_n rf_p rf_n key_i key_q ib_inj vcm_rf vdd vss

* REFERENCE ENABLE
* Any key pulls en_n low and the leaker lets it rise again only a few us after the last key, so
* the reference runs through a whole test without settling again at each key edge, and receive
* mode draws no current.
xen_q en_n qd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_i en_n id vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak1 en_n vss leak vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak2 leak vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcen en_n vdd sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25

* REFERENCE MIRROR
* 10 uA from bias_gen's ib_inj, mirrored into a self-biased cascode string. gb is the limiter
* gate bias and the cascode gate (1.06 V at ff_hot to 1.15 V at ss_cold); nd is held where the
* tails' drains sit, so the 1:10 ratio does not follow vdd. The PMOS pair is long for the same
* reason: at L=0.5 and without the replica the tail read -17 % at ss_cold and +11 % at ff_hot.
xren ref_s en_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpd ib_inj ib_inj ref_s vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpo gb ib_inj ref_s vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrgb gb nc vss sky130_fd_pr__res_high_po W=0.35 L=22  $ 0.22 V over the diode; limiter gates peak at 1.90 V with the LO 1 dB high
xcgb gb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ small, so the first key after receive mode reaches full level within 30 ns at ss_cold
xrnc nc gb nd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrnd nd nc nbs vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a tenth of a key switch, so the diode's source sits where the tails' sources do
xrns nbs vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I LIMITER, FROM THE I GATES
* The gates are AC-coupled and biased at gb. Driven directly at vb_lo (0.76 to 0.92 V), the
* pair's common source left the tail no headroom at the LO crossings. Each output's
* fundamental is set by the tail current and R_L/(R_L + R_s + switch), so the resistor corner
* cancels. The cascode keeps the tail's drain still while the common source follows the higher
* gate; without it the level moved 0.14 dB per dB of LO.
xgi_p li_p hi_p sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5  $ 12.5 fF; about 4 fF on each gate node in receive mode
xgi_n li_n hi_n sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xbi_p hi_p gb vss sky130_fd_pr__res_high_po W=0.35 L=54
xbi_n hi_n gb vss sky130_fd_pr__res_high_po W=0.35 L=54
xpi_p oi_n hi_p ti vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ level moves 0.06 to 0.07 dB per dB of LO at every corner
xpi_n oi_p hi_n ti vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xai ti gb tci vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xti tci nc tsi vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ 104 to 112 uA over the corners; drain at least 0.26 V
* the tail is switched by its own key: the unkeyed path then carries no LO at all, which keeps
* the on/off ratio above 85 dB, and receive mode draws no current
xki tsi id vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.22 as=1.22 pd=8.98 ps=8.98
xli_p oi_p vdd vss sky130_fd_pr__res_high_po W=1 L=14.5  $ 5 kohm, 0.53 V drop with the tail on
xli_n oi_n vdd vss sky130_fd_pr__res_high_po W=1 L=14.5
xsi_p oi_p yi_p vss sky130_fd_pr__res_high_po W=1 L=7  $ 2.6 kohm: 2.07 to 2.26 mV equivalent source over the corners
xsi_n oi_n yi_n vss sky130_fd_pr__res_high_po W=1 L=7
xci_p yi_p sb_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xci_n yi_n sb_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Q LIMITER, FROM THE Q GATES
xgq_p lq_p hq_p sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xgq_n lq_n hq_n sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xbq_p hq_p gb vss sky130_fd_pr__res_high_po W=0.35 L=54
xbq_n hq_n gb vss sky130_fd_pr__res_high_po W=0.35 L=54
xpq_p oq_n hq_p tq vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpq_n oq_p hq_n tq vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xaq tq gb tcq vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtq tcq nc tsq vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48
xkq tsq qd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlq_p oq_p vdd vss sky130_fd_pr__res_high_po W=1 L=14.5
xlq_n oq_n vdd vss sky130_fd_pr__res_high_po W=1 L=14.5
xsq_p oq_p yq_p vss sky130_fd_pr__res_high_po W=1 L=7
xsq_n oq_n yq_n vss sky130_fd_pr__res_high_po W=1 L=7
xcq_p yq_p sa_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcq_n yq_n sa_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* SERIES AND SHUNT SWITCHES
* transmission gates, so the on-resistance holds where vcm_rf is high; the shunt returns each
* branch to the RF DC level while its path is unkeyed, so keying moves no DC charge. The series
* gates are three times the shunt's width: their 275 to 400 ohm over the corners is in series
* with the limiter's 7.6 kohm and would otherwise move the level.
xsa_pn sa_p qd rf_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsa_pp sa_p qb rf_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xha_pn sa_p qb vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xha_pp sa_p qd vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_nn sa_n qd rf_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsa_np sa_n qb rf_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xha_nn sa_n qb vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xha_np sa_n qd vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_pn sb_p id rf_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb_pp sb_p ib rf_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhb_pn sb_p ib vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb_pp sb_p id vcm_rf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_nn sb_n id rf_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb_np sb_n ib rf_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
