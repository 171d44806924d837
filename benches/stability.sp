Loop stability of the baseband stage and the vcm_rf buffer
.include cells/bb_ota.spice
.include cells/bb_fb.spice
.include cells/bias_gen.spice
.include cells/demod.spice

* front end at rest, with no tone, carrier or LO
.param v_rf=0 f_rf=917e6 v_car=0 ph_car=0 v_lo=0 f_lo=915e6

* Eight copies of the stage and two of the vcm_rf buffer share one AC run. The stage copies take
* voltage and current injection into the differential loop and two common-mode excitations,
* each in amplify and in reset.
*
* The differential loop is opened between the OTA outputs and bb_fb by a series voltage
* probe and a shunt current probe on each side, driven in antiphase (Middlebrook's double
* injection). With Tv = -v(ota side)/v(network side) from the voltage probe and
* Ti = i(into the OTA side)/i(into the network side) from the current probe,
* T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact for a loop closed through one node.
*
* The CMFB loop is closed inside bb_ota, and its amplifier acts on the outputs only through
* the sink gate line vcmfb (u), while it sees them only through their common mode (y).
* So y = P u + Z i and u = -A y + B vocm, with i a common-mode current into the outputs.
* A vocm run (y1, u1) gives P = y1/u1, a current run (y2, u2) gives A = -u2/y2, and the loop
* gain opened at vcmfb is T = A P = -(u2/y2)(y1/u1). Unlike H/(1 - H), this stays exact when
* the CMFB pair answers vocm and the sensed outputs unequally (its tail pole).
*
* The vcm_rf buffer loop is closed inside bias_gen with no node to break, so it is read from
* the follower's closed-loop response. A current into the reference vrep, reached by its
* hierarchical name, gives H = vcm_rf/vrep, and with unity feedback T = H/(1 - H). This
* assumes that the PMOS pair answers vrep and vcm_rf equally and that vrep reaches vcm_rf only
* through the pair. The loop opened at the sink gate (node by), as for the CMFB, agrees within
* 1 degree at the four corners.

* STAGE WITH BENCH BIAS AND PROBES
.subckt stage vdd rst_on=0 vinj=0 iinj=0 vcm=0 icm=0

* bias sinks and the vdd/3 divider of 100 kohm, as from the bias tree
iota ib_ota 0 20u
riota ib_ota 0 100meg
icmfb ib_cmfb 0 10u
ricmfb ib_cmfb 0 100meg
rvocm_top vdd vocm_div 300k
rvocm_bot vocm_div 0 150k
vvocm vocm_div vocm dc 0 ac {vcm}

* controls
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 {vdd * rst_on}
rrst rst_src rst 1k

* mixer nodes at 0.5 V behind 75 ohm per side
vmix_cm mix_cm 0 0.5
rmix_p mix_cm mix_p 75
rmix_n mix_cm mix_n 75

xfb mix_p mix_n sum_p sum_n net_p net_n rst mix_cm vdd 0 bb_fb
xota sum_n sum_p out_p out_n vocm ib_ota ib_cmfb pd vdd 0 bb_ota

* loop probes
vprobe_p net_p out_p dc 0 ac {vinj / 2}
vprobe_n net_n out_n dc 0 ac {vinj / 2} 180
iprobe_p 0 net_p dc 0 ac {iinj}
iprobe_n 0 net_n dc 0 ac {iinj} 180

icm_p 0 out_p dc 0 ac {icm}
icm_n 0 out_n dc 0 ac {icm}

* next-stage load
cload_p out_p 0 1p
cload_n out_n 0 1p
.ends stage

* WHOLE CHAIN ON VCM_RF
* The chain with the bench front end, no LO, in receive and amplify. vcm_rf carries the RF
* bias resistors into the pins with the quads, pads and injection switches, and the mix-node
* ties of both bb_fb with their hold capacitors and Cin.
.subckt chain
.include benches/frontend.inc
vpd pd 0 0
vrst bb_rst 0 0
vkey_i key_i 0 0
vkey_q key_q 0 0
xdut rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref pd bb_rst key_i key_q vdd vss demod
.ends chain

* BIAS TREE ALONE
* vcm_rf has only the buffer's own capacitor and the RF pins are open, the lightest load
.subckt light
vsupply vdd 0 {vdd}
iref_src 0 iref 10u
riref iref 0 10meg
vpd pd 0 0
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd 0 bias_gen
.ends light

* SUPPLY
vsupply vdd 0 {vdd}

* COPIES
xdv_amp vdd stage rst_on=0 vinj=1
xdi_amp vdd stage rst_on=0 iinj=1
xcm_amp vdd stage rst_on=0 vcm=1
xci_amp vdd stage rst_on=0 icm=1
xdv_rst vdd stage rst_on=1 vinj=1
xdi_rst vdd stage rst_on=1 iinj=1
xcm_rst vdd stage rst_on=1 vcm=1
xci_rst vdd stage rst_on=1 icm=1
xvcm_chain chain
xvcm_light light
ivcm_chain 0 xvcm_chain.xdut.xbias.vrep dc 0 ac 1u
ivcm_light 0 xvcm_light.xbias.vrep dc 0 ac 1u

.control
set num_threads=1
ac dec 40 1e3 3e9

* DIFFERENTIAL LOOP
let tv_amp = -v(xdv_amp.out_p, xdv_amp.out_n) / v(xdv_amp.net_p, xdv_amp.net_n)
let iy_amp = (i(v.xdi_amp.vprobe_p) - i(v.xdi_amp.vprobe_n)) / 2
let ti_amp = iy_amp / (1 - iy_amp)
let t_diff_amp = (tv_amp * ti_amp - 1) / (tv_amp + ti_amp + 2)
let tv_rst = -v(xdv_rst.out_p, xdv_rst.out_n) / v(xdv_rst.net_p, xdv_rst.net_n)
let iy_rst = (i(v.xdi_rst.vprobe_p) - i(v.xdi_rst.vprobe_n)) / 2
let ti_rst = iy_rst / (1 - iy_rst)
let t_diff_rst = (tv_rst * ti_rst - 1) / (tv_rst + ti_rst + 2)

* COMMON-MODE LOOP
let y1_amp = (v(xcm_amp.out_p) + v(xcm_amp.out_n)) / 2
let u1_amp = v(xcm_amp.xota.vcmfb)
let y2_amp = (v(xci_amp.out_p) + v(xci_amp.out_n)) / 2
let u2_amp = v(xci_amp.xota.vcmfb)
let t_cm_amp = -(u2_amp / y2_amp) * (y1_amp / u1_amp)
let y1_rst = (v(xcm_rst.out_p) + v(xcm_rst.out_n)) / 2
let u1_rst = v(xcm_rst.xota.vcmfb)
let y2_rst = (v(xci_rst.out_p) + v(xci_rst.out_n)) / 2
let u2_rst = v(xci_rst.xota.vcmfb)
let t_cm_rst = -(u2_rst / y2_rst) * (y1_rst / u1_rst)

* VCM_RF BUFFER LOOP
let h_vcm_chain = v(xvcm_chain.xdut.vcm_rf) / v(xvcm_chain.xdut.xbias.vrep)
let t_vcm_chain = h_vcm_chain / (1 - h_vcm_chain)
let h_vcm_light = v(xvcm_light.vcm_rf) / v(xvcm_light.xbias.vrep)
let t_vcm_light = h_vcm_light / (1 - h_vcm_light)

* MARGINS
* phase margin is 180 degrees plus the unwrapped phase of T at the last unity crossing
let mag_diff_amp = mag(t_diff_amp)
let ph_diff_amp = cph(t_diff_amp) * 180 / pi
meas ac ugf_diff_amp when mag_diff_amp = 1 fall = last
meas ac phu_diff_amp find ph_diff_amp at = ugf_diff_amp
let mag_diff_rst = mag(t_diff_rst)
let ph_diff_rst = cph(t_diff_rst) * 180 / pi
meas ac ugf_diff_rst when mag_diff_rst = 1 fall = last
meas ac phu_diff_rst find ph_diff_rst at = ugf_diff_rst
let mag_cm_amp = mag(t_cm_amp)
let ph_cm_amp = cph(t_cm_amp) * 180 / pi
meas ac ugf_cm_amp when mag_cm_amp = 1 fall = last
meas ac phu_cm_amp find ph_cm_amp at = ugf_cm_amp
let mag_cm_rst = mag(t_cm_rst)
let ph_cm_rst = cph(t_cm_rst) * 180 / pi
meas ac ugf_cm_rst when mag_cm_rst = 1 fall = last
meas ac phu_cm_rst find ph_cm_rst at = ugf_cm_rst
let mag_vcm_chain = mag(t_vcm_chain)
let ph_vcm_chain = cph(t_vcm_chain) * 180 / pi
meas ac ugf_vcm_chain when mag_vcm_chain = 1 fall = last
meas ac phu_vcm_chain find ph_vcm_chain at = ugf_vcm_chain
let mag_vcm_light = mag(t_vcm_light)
let ph_vcm_light = cph(t_vcm_light) * 180 / pi
meas ac ugf_vcm_light when mag_vcm_light = 1 fall = last
meas ac phu_vcm_light find ph_vcm_light at = ugf_vcm_light

let pm_diff_amp_deg = 180 + phu_diff_amp
let pm_diff_rst_deg = 180 + phu_diff_rst
let pm_cm_amp_deg = 180 + phu_cm_amp
let pm_cm_rst_deg = 180 + phu_cm_rst
let pm_vcm_chain_deg = 180 + phu_vcm_chain
let pm_vcm_light_deg = 180 + phu_vcm_light
let ugf_diff_amp_mhz = ugf_diff_amp / 1e6
let ugf_diff_rst_mhz = ugf_diff_rst / 1e6
let ugf_cm_amp_mhz = ugf_cm_amp / 1e6
let ugf_cm_rst_mhz = ugf_cm_rst / 1e6
let ugf_vcm_chain_mhz = ugf_vcm_chain / 1e6
let ugf_vcm_light_mhz = ugf_vcm_light / 1e6
let t_vcm_chain_dc = mag_vcm_chain[0]
let t_vcm_light_dc = mag_vcm_light[0]
let pm_diff_deg = min(pm_diff_amp_deg, pm_diff_rst_deg)
let pm_cm_deg = min(pm_cm_amp_deg, pm_cm_rst_deg)
let pm_vcm_deg = min(pm_vcm_chain_deg, pm_vcm_light_deg)
print pm_diff_amp_deg ugf_diff_amp_mhz pm_diff_rst_deg ugf_diff_rst_mhz
print pm_cm_amp_deg ugf_cm_amp_mhz pm_cm_rst_deg ugf_cm_rst_mhz
print pm_vcm_chain_deg ugf_vcm_chain_mhz t_vcm_chain_dc pm_vcm_light_deg ugf_vcm_light_mhz t_vcm_light_dc
print pm_diff_deg pm_cm_deg pm_vcm_deg
.endc
.end
