* Model block: the front end seen from the RF pins, with the quads held off
* The run parameters v_rf f_rf v_car ph_car v_lo f_lo and the grid f_if f_usb_start f_usb_stop
* f_lsb_start f_lsb_stop harmonics come first.

.include benches/frontend.inc

* ON-CHIP LOADING OF THE RF PINS
* every block on the RF node of demod except the conducting switches, which the model adds
xbias iref pd rf_p rf_n vcm_rf vb_lo vocm ib_ota_i ib_ota_q ib_cmfb_i ib_cmfb_q ib_inj vdd vss bias_gen
xlo lo_p lo_n li_p li_n lq_p lq_n vb_lo vss lo_rccr
xinj li_p li_n lq_p lq_n rf_p rf_n key_i key_q ib_inj vcm_rf vdd vss inject
cw_rf_p rf_p vss 30f
cw_rf_n rf_n vss 30f
cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f

* QUADS, GATES OFF
* their junction and overlap capacitance stays on the RF pins; the mix nodes sit at an AC ground
xquad_i rf_p rf_n vss vss hold hold vss mixer_quad
xquad_q rf_p rf_n vss vss hold hold vss mixer_quad
rhold hold vcm_rf 1k
chold hold vss 1n

* BASEBAND BIAS LOADS AND CONTROLS
rload_oi vdd ib_ota_i 50k
rload_oq vdd ib_ota_q 50k
rload_ci vdd ib_cmfb_i 100k
rload_cq vdd ib_cmfb_q 100k
vpd pd 0 0
vkey_i key_i 0 0
vkey_q key_q 0 0

* TEST CURRENTS
* one ampere from rf_n into rf_p, so that v(rf_p, rf_n) reads the differential impedance, and
* one ampere into each pin, so that v(rf_p) reads the common-mode impedance of one pin
iz rf_n rf_p dc 0 ac 0
izcm_p 0 rf_p dc 0 ac 0
izcm_n 0 rf_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set appendwrite

* OPEN-CIRCUIT VOLTAGE PER VOLT OF PORT EMF
alter @vrf[acmag] = 1
ac lin 1 $f_if $f_if
wrdata frontend_voc.dat v(rf_p, rf_n)
ac lin $harmonics $f_usb_start $f_usb_stop
wrdata frontend_voc.dat v(rf_p, rf_n)
ac lin $harmonics $f_lsb_start $f_lsb_stop
wrdata frontend_voc.dat v(rf_p, rf_n)

* THEVENIN IMPEDANCE
alter @vrf[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 $f_if $f_if
wrdata frontend_zth.dat v(rf_p, rf_n)
ac lin $harmonics $f_usb_start $f_usb_stop
wrdata frontend_zth.dat v(rf_p, rf_n)
ac lin $harmonics $f_lsb_start $f_lsb_stop
wrdata frontend_zth.dat v(rf_p, rf_n)

* AT THE LO HARMONICS, FOR THE CARRIER RECORD
* the carrier's EMF at f_LO, then both impedances from near DC up, then the common mode on the
* IF grid
alter @iz[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 $f_lo $f_lo
wrdata frontend_voc_lo.dat v(rf_p, rf_n)
alter @vrf[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 1 1
wrdata frontend_zdm_lo.dat v(rf_p, rf_n)
ac lin $harmonics $f_lo $f_lo_stop
wrdata frontend_zdm_lo.dat v(rf_p, rf_n)
alter @iz[acmag] = 0
alter @izcm_p[acmag] = 1
alter @izcm_n[acmag] = 1
ac lin 1 1 1
wrdata frontend_zcm_lo.dat v(rf_p)
ac lin $harmonics $f_lo $f_lo_stop
wrdata frontend_zcm_lo.dat v(rf_p)
ac lin 1 $f_if $f_if
wrdata frontend_zcm.dat v(rf_p)
ac lin $harmonics $f_usb_start $f_usb_stop
wrdata frontend_zcm.dat v(rf_p)
ac lin $harmonics $f_lsb_start $f_lsb_stop
wrdata frontend_zcm.dat v(rf_p)
.endc
.end
