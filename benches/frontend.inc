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
* series 0.41 pF per side and 86.75 nH across the pins resonate the RC-CR input and the pads
cls_p lo_sp lm_p 0.41p
rls_p lm_p lo_p 14.1
cls_n lo_sn lm_n 0.41p
rls_n lm_n lo_n 14.1
lsh lo_p lsh_m 86.75n
rsh lsh_m lo_n 16.6

* LO PADS, Q 20
* the pins swing about 2 V beyond both rails, so the pad cells must carry no rail diodes
cpad_lo_p lo_p padlo_p 0.2p
rpad_lo_p padlo_p 0 43
cpad_lo_n lo_n padlo_n 0.2p
rpad_lo_n padlo_n 0 43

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
