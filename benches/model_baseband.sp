* Model block: baseband transfer, mix-node admittance and input noise of one channel
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo f_if f_usb_start f_usb_stop f_lsb_start
* f_lsb_stop harmonics come first.

.include benches/frontend.inc

* BIAS AND BOTH CHANNELS
* wired as in demod, with the quads held off on the front end; the I mix nodes take the drive
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
xlo lo_p lo_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
xquad_i rf_p rf_n vss vss mi_p mi_n vss mixer_quad
xquad_q rf_p rf_n vss vss mq_p mq_n vss mixer_quad
xfb_i mi_p mi_n si_p si_n bbi_p bbi_n bb_rst vcm_rf vdd vss bb_fb
xota_i si_n si_p bbi_p bbi_n vocm ib_ota_i ib_cmfb_i pd vdd vss bb_ota
xfb_q mq_p mq_n sq_p sq_n bbq_p bbq_n bb_rst vcm_rf vdd vss bb_fb
xota_q sq_n sq_p bbq_p bbq_n vocm ib_ota_q ib_cmfb_q pd vdd vss bb_ota
vmq_p mq_p vcm_rf 0
vmq_n mq_n vcm_rf 0
vpd pd 0 0
vrst bb_rst 0 0

* DIFFERENTIAL DRIVE
* a unit difference on the I mix nodes about vcm_rf
vmix_p mi_p vcm_rf dc 0 ac 0.5
vmix_n mi_n vcm_rf dc 0 ac 0.5 180

* KLU gives wrong .noise results, so the default solver is kept
.option sparse

.control
set num_threads=1
set wr_singlescale
set appendwrite

* INPUT NOISE
* referred to the unit differential drive; run first, so that its plot is noise1
noise v(bbi_p, bbi_n) vmix_p lin 2 $f_if $f_if_noise
setplot noise1
let bb_noise_nv = inoise_spectrum[0] * 1e9
print bb_noise_nv

* TRANSFER AT THE IF
ac lin 1 $f_if $f_if
wrdata baseband_h.dat v(bbi_p, bbi_n)

* MIX-NODE ADMITTANCE
* the current that the drive sends into mi_p
ac lin 1 $f_if $f_if
wrdata baseband_y.dat -i(vmix_p)
ac lin $harmonics $f_usb_start $f_usb_stop
wrdata baseband_y.dat -i(vmix_p)
ac lin $harmonics $f_lsb_start $f_lsb_stop
wrdata baseband_y.dat -i(vmix_p)

* AT THE LO HARMONICS AND IN COMMON MODE, FOR THE CARRIER RECORD
ac lin 1 1 1
wrdata baseband_ydm_lo.dat -i(vmix_p)
ac lin $harmonics $f_lo $f_lo_stop
wrdata baseband_ydm_lo.dat -i(vmix_p)
alter @vmix_n[acphase] = 0
ac lin 1 1 1
wrdata baseband_ycm_lo.dat -i(vmix_p)
ac lin $harmonics $f_lo $f_lo_stop
wrdata baseband_ycm_lo.dat -i(vmix_p)
ac lin 1 $f_if $f_if
wrdata baseband_ycm.dat -i(vmix_p)
ac lin $harmonics $f_usb_start $f_usb_stop
wrdata baseband_ycm.dat -i(vmix_p)
ac lin $harmonics $f_lsb_start $f_lsb_stop
wrdata baseband_ycm.dat -i(vmix_p)

.endc
.end
