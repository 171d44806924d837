* Bias tree with power-down, RF input bias and switch gate bias
.subckt bias_gen iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss

* POWER-DOWN INPUT
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE
* the reference diode keeps its bench current in power-down; only the mirror gate line is cut
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gate pass passes about 0.8 V, mid-rail at 1.62 V, where standard devices are barely on at
* ss and -40 C; lvt devices keep the mirror line's charging time short there
xmtn iref pdb ng vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp iref pd ng vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff ng pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcng ng vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* NMOS MIRROR OUTPUTS, 10 UA PER DEVICE
* L=1 for matching and output resistance; copies repeated rather than multiplied
xmoi1 ib_ota_i ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoi2 ib_ota_i ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoq1 ib_ota_q ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoq2 ib_ota_q ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmci ib_cmfb_i ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcq ib_cmfb_q ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj ib_inj ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 pg ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 pg ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS MIRROR INTO THE GATE BIAS STRING
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmps g pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpoff pg pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE BIAS STRING
* g = vcm_rf + Vgs of the replica; the 20 uA drop across roff (22 mV) is the conduction-angle
* offset, near zero because the carrier needs the overdrive of wide windows (see the sweep)
xroff g vb_lo vss sky130_fd_pr__res_high_po W=1 L=2.2
xrlow vb_lo vss vss sky130_fd_pr__res_high_po W=1 L=142.5
xcvb vb_lo vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12  $ 0.3 pF; the LO pins and their pads already hang on vb_lo through the bias resistors, and 0.8 pF left 0.04 us of bias settling margin at ss_cold

* SWITCH REPLICA FOLLOWER
* same device and length as the quad switches, at the same source level and body; it drives
* only the buffer's reference input, so that the RF load cannot pull it
xmrep vdd g vrep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmf1 vrep ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror unit, 10 uA of the replica bias
xmf2 vrep ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror unit, 10 uA of the replica bias

* RF COMMON-MODE BUFFER
* vcm_rf follows vrep. A copy of the replica sources the charging current and an NMOS sink
* under feedback takes the overshoot, so the RF and mix capacitance cannot hold vcm_rf away.
xmbt bt pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail, half of the pg diode
xmba ba vcm_rf bt bt sky130_fd_pr__pfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt keeps the tail saturated at 0.3 V inputs
xmbb by vrep bt bt sky130_fd_pr__pfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt keeps the tail saturated at 0.3 V inputs
xmla ba ba vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, 5 uA
xmlb by ba vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, 5 uA
xmsnk vcm_rf by vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt, since vcm_rf sits near 0.1 V at ss_hot and leaves it under 0.2 V of drain
xmsrc vdd g vcm_rf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ copy of the replica, 20 uA at the same Vgs
xcby by vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10  $ 0.2 pF dominant pole, about 60 degrees of margin even with the RF pins unloaded
xmbyoff by pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sink held off in power-down
xcvcm vcm_rf vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* RF INPUT BIAS
* 5 kohm per side, 25 times the port's 100 ohm half-impedance, costs 0.2 dB
xrrf_p rf_p vcm_rf vss sky130_fd_pr__res_high_po W=1 L=14.2
xrrf_n rf_n vcm_rf vss sky130_fd_pr__res_high_po W=1 L=14.2

* OTA COMMON-MODE REFERENCE
* vdd/3 from a 300 kohm divider, switched off in power-down
xmvs vtop pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv1 vtop vocm vss sky130_fd_pr__res_high_po W=0.5 L=300
xrv2 vocm vss vss sky130_fd_pr__res_high_po W=0.5 L=150
xcvo vocm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends bias_gen
