Baseband stage transfer, noise and operating point
.include cells/bb_ota.spice
.include cells/bb_fb.spice
.include cells/mixer_quad.spice

* SUPPLY
* the OTA takes its own supply through vota so that its current can be read
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0

* BIAS FROM THE BENCH
* current sinks stand for the bias tree's mirror outputs, and vocm comes from a vdd/3 divider of 100 kohm
iota ib_ota 0 20u
riota ib_ota 0 100meg
icmfb ib_cmfb 0 10u
ricmfb ib_cmfb 0 100meg
rvocm_top vdd vocm 300k
rvocm_bot vocm 0 150k

* CONTROLS
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 0
rrst rst_src rst 1k

* MIXER SOURCE
* 75 ohm per side stands for the switches and front end. It is kept noiseless, so
* bb_noise_nv is the noise of the baseband stage alone.
vmix_cm mix_cm 0 0.5
vmix_p src_p mix_cm dc 0 ac 0.5
vmix_n src_n mix_cm dc 0 ac 0.5 180
rmix_p src_p mix_p 75 noisy=0
rmix_n src_n mix_n 75 noisy=0

* DEVICE UNDER TEST
* sum_p returns to the inverting input in_n
xfb mix_p mix_n sum_p sum_n out_p out_n rst mix_cm vdd 0 bb_fb
xota sum_n sum_p out_p out_n vocm ib_ota ib_cmfb pd vdd_ota 0 bb_ota

* LOAD
cload_p out_p 0 1p
cload_n out_n 0 1p

* SWITCH PATH FOR THE NOISE ESTIMATE
* One quad with lo_p at the LO's high level and lo_n off, so that two switches in series join the
* baseband pins. The RF pins sit at the RF common mode and the baseband pins float on 1 Gohm.
vsw_cm sw_cm 0 dc 0.47 ac 1
vsw_on sw_on 0 1.55
vsw_off sw_off 0 0.55
xsw sw_cm sw_cm sw_on sw_off sw_p sw_n 0 mixer_quad
rsw_p sw_p sw_cm 1g noisy=0
rsw_n sw_n sw_cm 1g noisy=0

* KLU gives wrong .noise results, so the default solver is kept
.option sparse

.control
set num_threads=1

* OPERATING POINT
op
let ota_ma = i(vota) * 1e3
print ota_ma

* TRANSFER
ac dec 40 100 100meg
let gain = db(v(out_p, out_n) / v(mix_p, mix_n))
meas ac peak_db max gain
let edge = peak_db - 3
meas ac low_edge_hz when gain = edge rise = 1
meas ac high_edge_hz when gain = edge fall = last
meas ac bb_gain_2mhz_db find gain at = 2e6
let low_edge_khz = low_edge_hz / 1e3
let high_edge_mhz = high_edge_hz / 1e6
print peak_db low_edge_khz high_edge_mhz bb_gain_2mhz_db

* NOISE
* referred to vmix_p, whose unit AC drive is a unit differential input
noise v(out_p, out_n) vmix_p lin 2 2e6 2.1e6
setplot noise1
let bb_noise_nv = inoise_spectrum[0] * 1e9
print bb_noise_nv

* DSB NOISE FIGURE ESTIMATE
* Source noise of the 50 ohm port at 290 K in both sidebands, carried to the mix nodes by the
* conversion from the available source voltage, against the baseband's input noise and the
* switch path's own noise at the corner's temperature. The conversion, 3.2 dB, is a constant
* under the lowest over the four corners (tone gain less baseband gain, 3.29 dB at ss_cold in
* the tone and baseband benches); the model bench takes it from block runs at each corner for
* the noise_figure row.
let bb_nv = bb_noise_nv
noise v(sw_p, sw_n) vsw_cm lin 2 2e6 2.1e6
setplot noise3
let sw_noise_nv = onoise_spectrum[0] * 1e9
let conv_vav_db = 3.2
let conv_emf = 10 ^ ((conv_vav_db - 20 * log10(2)) / 20)
let source_nv2 = 2 * 4 * 1.380649e-23 * 290 * 50 * conv_emf * conv_emf * 1e18
let excess_nv2 = noise1.bb_nv * noise1.bb_nv + sw_noise_nv * sw_noise_nv
let nf_dsb_db = 10 * log10(1 + excess_nv2 / source_nv2)
print sw_noise_nv nf_dsb_db

* SATURATION MARGIN
* Vds - Vdsat of the signal-path, mirror-output and CMFB transistors
op
let margin = vector(21)
let margin[0] = abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[1] = abs(@m.xota.xmin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[2] = abs(@m.xota.xmin_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmin_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[3] = abs(@m.xota.xmsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat])
let margin[4] = abs(@m.xota.xmsink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat])
let margin[5] = abs(@m.xota.xmcmf_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmcmf_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[6] = abs(@m.xota.xmcmf_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmcmf_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[7] = abs(@m.xota.xmnc_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmnc_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[8] = abs(@m.xota.xmnc_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmnc_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[9] = abs(@m.xota.xmpc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[10] = abs(@m.xota.xmpc_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpc_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[11] = abs(@m.xota.xmtop_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmtop_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[12] = abs(@m.xota.xmtop_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmtop_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[13] = abs(@m.xota.xmctail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmctail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[14] = abs(@m.xota.xmcref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[15] = abs(@m.xota.xmcsen.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcsen.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[16] = abs(@m.xota.xmcd1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmcd1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[17] = abs(@m.xota.xmcd2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmcd2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[18] = abs(@m.xota.xmbm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmbm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[19] = abs(@m.xota.xmbm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmbm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[20] = abs(@m.xota.xmbm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmbm3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_margin_mv = vecmin(margin) * 1e3
print sat_margin_mv

* HEADROOM
* VDD - vocm - |Vgs| of the pair - Vdsat of its tail, for the OTA and the CMFB pairs
let head_ota = v(vdd) - v(vocm) - abs(@m.xota.xmin_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let head_cmfb = v(vdd) - v(vocm) - abs(@m.xota.xmcref.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xota.xmctail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_ota_mv = head_ota * 1e3
let headroom_cmfb_mv = head_cmfb * 1e3
let headroom_mv = min(headroom_ota_mv, headroom_cmfb_mv)
print headroom_ota_mv headroom_cmfb_mv headroom_mv
.endc
.end
