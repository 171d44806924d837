Baseband stage loop stability, differential and common-mode loops
.include cells/bb_ota.spice
.include cells/bb_fb.spice

* Eight copies of the stage share one AC run: voltage and current injection into the
* differential loop and two common-mode excitations, each in amplify and in reset.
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

let pm_diff_amp_deg = 180 + phu_diff_amp
let pm_diff_rst_deg = 180 + phu_diff_rst
let pm_cm_amp_deg = 180 + phu_cm_amp
let pm_cm_rst_deg = 180 + phu_cm_rst
let ugf_diff_amp_mhz = ugf_diff_amp / 1e6
let ugf_diff_rst_mhz = ugf_diff_rst / 1e6
let ugf_cm_amp_mhz = ugf_cm_amp / 1e6
let ugf_cm_rst_mhz = ugf_cm_rst / 1e6
let pm_diff_deg = min(pm_diff_amp_deg, pm_diff_rst_deg)
let pm_cm_deg = min(pm_cm_amp_deg, pm_cm_rst_deg)
print pm_diff_amp_deg ugf_diff_amp_mhz pm_diff_rst_deg ugf_diff_rst_mhz
print pm_cm_amp_deg ugf_cm_amp_mhz pm_cm_rst_deg ugf_cm_rst_mhz
print pm_diff_deg pm_cm_deg
.endc
.end
