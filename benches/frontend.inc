* Bench networks around the demodulator: RF port, LO drive, reference, supply, loads.
* The including deck sets v_rf f_rf v_car ph_car v_lo f_lo (EMF amplitudes in V, phase in degrees).

* SUPPLY
vdd_src vdd_b 0 {vdd}
rdd vdd_b vdd 0.2
vss_src vss 0 0

* RF PORT, 50 OHM
* tone and carrier in series behind the port resistance; both zero terminates the port
vrf port_a 0 sin(0 {v_rf} {f_rf})
vcar port_b port_a sin(0 {v_car} {f_lo} 0 0 {ph_car})
rport port_b bal_pri 50

* RF BALUN 1:4, Q 20
* loss as a shunt resistance of Q times the winding reactance; the secondary floats
lrf_pri bal_pri 0 80n
lrf_sec bal_sp bal_sn 320n
krf lrf_pri lrf_sec 0.99
rrf_pri bal_pri 0 9.2k
rrf_sec bal_sp bal_sn 36.8k

* BOND WIRE AND PAD, Q 20
lbw_p bal_sp bw_p 1n
rbw_p bw_p rf_p 0.29
lbw_n bal_sn bw_n 1n
rbw_n bw_n rf_n 0.29
cpad_p rf_p pad_p 0.2p
rpad_p pad_p 0 43
cpad_n rf_n pad_n 0.2p
rpad_n pad_n 0 43

* LO DRIVE, +4 DBM FROM 50 OHM
* the LO balun is 1:4 like the RF one: from 200 ohm the L-match steps up less, so its Q 30 parts
* lose less of the LO power
vlo lo_a 0 sin(0 {v_lo} {f_lo})
rlo lo_a lo_pri 50
llo_pri lo_pri 0 80n
llo_sec lo_sp lo_sn 320n
klo llo_pri llo_sec 0.99
rlo_pri lo_pri 0 9.2k
rlo_sec lo_sp lo_sn 36.8k
* the series capacitors leave the secondary floating; its board leakage, of the order of
* 1 Gohm, holds it at ground. (10 Mohm here gave a 16 us tail: the L-match capacitors drew
* 0.2 uA from vb_lo while that leakage discharged them.)
rlo_sp lo_sp 0 1g
rlo_sn lo_sn 0 1g

* LO L-MATCH, Q 30
* series 0.414 pF per side and 79.8 nH across the pins resonate the RC-CR input, the pads and
* the pad protection stacks
cls_p lo_sp lm_p 0.414p
rls_p lm_p lo_p 14.0
cls_n lo_sn lm_n 0.414p
rls_n lm_n lo_n 14.0
lsh lo_p lsh_m 79.8n
rsh lsh_m lo_n 15.3

* LO PADS, Q 20
cpad_lo_p lo_p padlo_p 0.2p
rpad_lo_p padlo_p 0 43
cpad_lo_n lo_n padlo_n 0.2p
rpad_lo_n padlo_n 0 43

* PAD PROTECTION
* Each rail diode is a kit ESD finger of 1 x 50 um (50 um2, 102 um), the finger size of the
* kit's analog pad cell. At the 1.33 A of 2 kV HBM the model's fixed 1.11 ohm drops 1.48 V
* whatever the size and the junction about 1 V, which a doubled area lowers by only 23 mV: one
* finger clamps at 2.46 V (pw2nd) and 2.56 V (pd2nw), and a larger one adds only capacitance.
* The pw2nd fingers carry their sidewall as area (64.4 um2, no perimeter): ngspice charges a
* forward-biased sidewall with the bottom junction's coefficients, a 1.2 fC step at 0.1 V that
* stalls the time step. The saturation current stays, and the capacitance grows by a quarter.
xesd_rf_p_vss vss rf_p sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
xesd_rf_p_vdd rf_p vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
xesd_rf_n_vss vss rf_n sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
xesd_rf_n_vdd rf_n vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102

* LO PAD STACKS
* The LO pins swing up to 1.52 V above vdd (3.14 V at ff, 1.62 V, 85 C with the LO 1 dB high),
* so each rail diode is a stack of esd_lo_stack fingers, six at most. At 85 C a finger conducts
* 1 uA at 0.39 V, and a stack of four 0.8 uA at 1.52 V.
.param esd_lo_stack=4
xesd_lo_p_vss vss lo_p esd_stack_vss depth={esd_lo_stack}
xesd_lo_p_vdd lo_p vdd esd_stack_vdd depth={esd_lo_stack}
xesd_lo_n_vss vss lo_n esd_stack_vss depth={esd_lo_stack}
xesd_lo_n_vdd lo_n vdd esd_stack_vdd depth={esd_lo_stack}

* Every member is an ESD finger, since each carries the whole zap. Members past the depth are
* shorted by 1 ohm, which keeps the diode names at any depth. Stacked pw2nd fingers above the
* first sit in isolated p-wells over deep n-well, whose junctions the bench leaves out.
.subckt esd_stack_vss vss pin depth=1
xd1 vss n1 sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
xd2 n1 n2 sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
rd2 n1 n2 {depth >= 2 ? 1e12 : 1}
xd3 n2 n3 sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
rd3 n2 n3 {depth >= 3 ? 1e12 : 1}
xd4 n3 n4 sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
rd4 n3 n4 {depth >= 4 ? 1e12 : 1}
xd5 n4 n5 sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
rd5 n4 n5 {depth >= 5 ? 1e12 : 1}
xd6 n5 pin sky130_fd_pr__diode_pw2nd_05v5_esd area=64.4 perim=0
rd6 n5 pin {depth >= 6 ? 1e12 : 1}
.ends esd_stack_vss

.subckt esd_stack_vdd pin vdd depth=1
xd1 n1 vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
xd2 n2 n1 sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
rd2 n2 n1 {depth >= 2 ? 1e12 : 1}
xd3 n3 n2 sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
rd3 n3 n2 {depth >= 3 ? 1e12 : 1}
xd4 n4 n3 sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
rd4 n4 n3 {depth >= 4 ? 1e12 : 1}
xd5 n5 n4 sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
rd5 n5 n4 {depth >= 5 ? 1e12 : 1}
xd6 pin n5 sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
rd6 pin n5 {depth >= 6 ? 1e12 : 1}
.ends esd_stack_vdd

* REFERENCE CURRENT
* 10 uA with 10 Mohm and 2 pF of source impedance
iref_src 0 iref 10u
riref iref 0 10meg
ciref iref 0 2p

* BASEBAND LOADS, NEXT STAGE
cl_ip bbi_p 0 1p
cl_in bbi_n 0 1p
cl_qp bbq_p 0 1p
cl_qn bbq_n 0 1p
