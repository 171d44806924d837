Design review table
===================

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification added two cases (R1 and R2). Each line gives the failing case, its severity, the
fix that is in the design, and the run or test that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - pfet_01v8 input pair and tail leave the tail out of saturation at ss_cold (1.62 V, -40 C)
     - serious
     - pfet_01v8_lvt pair and tail in the OTA and the CMFB amplifier, at least 0.1 V of tail
       headroom at ss_cold
     - baseband bench: saturation_margin and tail_headroom at every corner
   * - DR2
     - the carrier's 2 fLO ripple at the PMOS gates compresses the baseband
     - serious
     - hold capacitor across the mix nodes in bb_fb, sized for under 20 mV at the OTA gates
     - blocker bench: blocker_ripple and blocker_drop at every corner
   * - DR3
     - the two quads share charge on the RF node, so one quad alone mispredicts the gain
     - serious
     - vb_lo from a switch replica on vcm_rf less an offset chosen by a conduction-angle sweep at
       typical; the quads are measured as a pair
     - conv_gain at every corner, the recorded sweep (make sweep-angle)
   * - DR4
     - the noise figure fails at 85 C
     - serious
     - 0.4 of the 0.55 mA of each OTA in its input pair, front-end step-up, source at 290 K
     - baseband bench: input-referred noise at 2 MHz from .noise at every corner; model bench:
       noise_figure at every corner, and the model's test of the source temperature
   * - DR5
     - the loopback level follows the absolute MIM value, and a series switch on the LO pin has
       a dead band
     - serious
     - coupling MIM ahead of NMOS switches at the RF DC level, driven from an RC low-pass replica
       at wRC = 1; the datasheet states the nominal injection
     - loopback at every corner
   * - DR6
     - plain Fourier reads the reset-release step as quadrature error
     - moderate
     - DC, slope and the 2 MHz sine fitted by least squares from 0.3 us after release over whole
       periods
     - tests/test_measure.py, iq_phase rows
   * - DR7
     - bias drift under the carrier's DC reads as gain drop
     - moderate
     - the blocker window opens once vb_lo and vcm_rf are within 1 mV of final; the run fails
       above its stated slope bound
     - blocker bench, tests/test_measure.py
   * - DR8
     - toggling test_mode while ready puts an unsettled step on the outputs
     - moderate
     - every synchronised test_mode edge reruns the settle sequence; key is 0 outside test mode
     - sequence bench (make sequence: key rate, key level outside test mode, ready after each
       test_mode edge), a recorded run with no row; the self-checking sequencer bench
       (sequencer_bench) with test_mode edges both ways while ready
   * - DR9
     - the gate peak is highest at ss_cold, not at ff_hot
     - moderate
     - lvt switches and replica keep vb_lo low; the gate peak is held below 1.95 V at every corner
     - tone bench: gate_peak and gate_source_peak at every corner
   * - DR10
     - the CPU budget left out reruns, the run length and two cores
     - moderate
     - 60 ps maximum step justified once against 19.9 ps (ngspice stops at exactly 20 ps);
       faults aimed at short benches
     - recorded step-size run (make step-check), bench times in the README
   * - DR11
     - the wake-up line counted the bias twice
     - moderate
     - bias and reset run together; the bias settles inside the first half of the reset
     - wake_up at every corner; bias_settle (vb_lo and vcm_rf within 1 mV by 0.95 us after
       enable) at every corner, met since vcm_rf has its own buffer (see CR5)
   * - R1
     - the blocker bench aligned the carrier with I only, so the weaker Q switches never carried
       its DC
     - serious
     - each carrier level is run aligned with I and with Q at every corner; the drop is the worst
       channel over both alignments
     - blocker bench (drop_i5_db, drop_q5_db, drop_i0_db, drop_q0_db)
   * - R2
     - no bench held the 40 kHz to 3 MHz band, and the low edge moved above 40 kHz at the hot
       corners with the plan's Rf Cf
     - serious
     - Rf Cf placed for a low edge of at most 25 kHz at typical
     - baseband bench rows bb_low_edge_tt, bb_low_edge, bb_high_edge at every corner

Findings of the first cut's carrier runs
----------------------------------------

Runs of the first cut's blocker decks, made on copies of the project, gave these findings before
the baseband and bias were changed. Each keeps the tag of the line above that it bears on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR2-a
     - the drop is a compression of the wanted sideband plus a carrier-made image, not a bias
       drift: one channel drops by up to 5.8 dB while the other can rise
     - serious
     - the mix nodes' common mode is held and tied to vcm_rf, and vcm_rf is buffered; the
       history-dependent 6 to 8 dB state is gone, and the drop is 2.50 to 2.65 dB at every corner
       (`make check`), still over the 1 dB limit
     - blocker bench at every corner; blocker_drop pending with its attempts
   * - R1-a
     - the channel in quadrature with the carrier is the one that drops, even with the other
       quad removed
     - serious
     - the analysis gives the figures of both alignments at ss_cold; the bench runs both
       alignments at every corner
     - doc/carrier_analysis.md; blocker bench (drop_i5_db, drop_q5_db)
   * - DR2-b
     - the hold capacitor's loading of the mix node decides the drop, and its removal raised the
       2 fLO ripple far over the blocker_ripple row
     - serious
     - the common-mode hold is what matters: without it the quadrature channel loses 7 to 8.5 dB;
       with it the differential hold can be halved or removed for a few tenths of a dB
     - `make sweep-carrier`; blocker_ripple at every corner
   * - DR9-a
     - the weak RC-CR arm swings 0.56 V at ss_cold against 0.23 V of RF swing per side, and the
       carrier widens that quad's conduction
     - serious
     - not fixed. An LO 2 dB stronger takes the worst drop from 2.65 to 1.83 dB at a cost of
       1.1 dB of gain, so a larger weak-arm swing is the next lever
     - `make sweep-carrier` (LO rows); gate_peak at every corner
   * - DR3-a
     - the two quads on one RF node cost 4.8 dB of gain against one quad alone
     - moderate
     - not fixed in this version. conv_gain holds 26.7 dB at its worst corner against 18 dB, and
       the model is to carry the loss
     - conv_gain at every corner; model_gain at every corner (model bench)
   * - DR4-a
     - the OTA's input noise was 5.2 to 6.2 nV/rtHz against 3.0 to 3.55 in the plan
     - serious
     - folding sinks and top sources degenerated with kit resistors: 3.81, 2.90, 4.62 and
       4.75 nV/rtHz at tt, ss_cold, ss_hot and ff_hot (`make check`), with the supply at
       1.409 mA; the DSB estimate stays under 16 dB at every corner
     - baseband bench: nf_dsb_estimate at every corner; noise_figure at every corner (model bench)

Review of the changed baseband and bias
---------------------------------------

The mix nodes' common-mode hold and DC tie, the degenerated OTA, the vcm_rf buffer and the
noise-figure estimate were reviewed as a change of architecture, from the specification and the
changed plan alone, by hand analysis. Each line below gives the case as found, the fix or the
reason for none, and the run that covers it. Figures from runs name the command.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - the -5 dBm carrier still costs more than 1 dB on the changed circuit, and a load model of
       the mix node predicted more loss from the added capacitance and ties (7.4 dB at ss_cold)
     - serious
     - the proposed re-split was run at tt (`signoff sim signoff/demod.toml blocker --corner tt`
       on copies): half the differential hold 2.79 dB, no differential hold 2.47 dB, half the
       hold with 40 kohm ties 2.87 dB, half the common-mode hold 2.73 dB, against 2.58 dB as
       built, so the load model does not hold and the split is kept. The built circuit gives 2.50
       to 2.65 dB at the four corners, with no history-dependent state left. blocker_drop stays
       pending with three recorded attempts in the design failures. Runs from both histories
       (carrier before and after release) were not made.
     - blocker bench at every corner, `make sweep-carrier`
   * - CR2
     - the DSB noise-figure estimate carries the source with a fixed 4.4 dB conversion, higher
       than the plan's budget of 2 dB, and could hide a miss at the hot corners
     - serious
     - the constant comes from the circuit, not the budget: it sits under the lowest tone gain
       less baseband gain at 2 MHz over the corners (5.1 dB at ss_cold in `make check`). The
       baseband bench's input noise is referred to the mix-node source, so the Cin and Cf
       loading is already in it. The estimate gives 12.3, 10.3, 14.0 and 13.9 dB at tt,
       ss_cold, ss_hot and ff_hot (`make check`), and a project row holds it under 16 dB. Noise of the other channel through the shared RF
       node is not in the estimate and is left to the model.
     - baseband bench: nf_dsb_estimate at every corner; noise_figure at every corner (model bench)
   * - CR3
     - enable falls while the reader's LO and carrier run on; the output clamp drags the mix
       and RF nodes down through Cin while the gates still carry vb_lo plus the LO, which could
       put more than 1.95 V between a gate and the lower of its source and drain
     - moderate
     - none needed at ss_cold (res and cap high, the binding corner of the gate rows). The blocker
       deck of that corner was run once with the carrier on Q and enable dropped at 2.5 us while
       the LO and carrier ran on: the highest gate voltage over the lower of a switch's source and
       drain was 1.58 V after the drop (1.26 V before it), and the highest gate voltage 1.79 V,
       against 1.95 V. The other corners were not run
     - that one run, outside CI; the gate rows cover the enabled state only
   * - CR4
     - the degeneration resistors under the folding sinks leave the NMOS stack little room under
       vocm
     - moderate
     - the saturation margin row reads every OTA device, the NMOS stack included: 83.3, 60.4,
       47.8 and 68.0 mV at tt, ss_cold, ss_hot and ff_hot. The crossings at 1.62 V and 85 C are
       in the crossings table of the README
     - baseband bench: saturation_margin at every corner; `make crossings`
   * - CR5
     - the vcm_rf buffer is a new feedback loop with no stability figure
     - moderate
     - the stability bench measures its loop with the chain's load and with the RF pins open, the
       lighter load being the worse: 57.0, 56.5, 62.8 and 59.5 degrees at tt, ss_cold, ss_hot and
       ff_hot (`signoff sim signoff/demod.toml stability`)
     - stability bench: stability_vcm (at least 45 degrees) at every corner
   * - CR6
     - the ties and the common-mode hold cost gain and a little I/Q phase without a carrier, and
       pass about 11 uA of the carrier's rectified current through the I switches
     - minor
     - within the rows. The conversion gain and phase rows hold at every corner and in mismatch
     - tone bench at every corner and its mismatch run

Findings of the model, the sequencer and its flow
-------------------------------------------------

The model, the sequencer's bench and reset test and its trip through the OpenROAD flow found
these. None changed the architecture. Figures from runs name the command.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - over random tag phases the loopback error reached -1.11 dB at ss_cold, although the
       transistor loopback at its one injection phase read -0.63 dB: the I channel has 0.8 dB
       less gain than Q there, and the injection sat 0.67 dB under the nominal
     - serious
     - the coupling MIM retrimmed from 4.44 to 4.64 um squares, which centres the error over the
       corners and the phases (doc/failures.md)
     - model bench: loopback_phase at every corner; loopback bench: loopback at every corner
   * - MR2
     - the injection reaches the mixers 82 to 89 degrees from the I axis (loopback bench,
       inj_angle_deg, in make check), so the RSS of I and Q is carried almost wholly by Q, and
       a fault that costs the I channel alone its gain moves the loopback gain by a few
       hundredths of a dB
     - serious
     - fixed by the two-path injection: a second path, from the gates, lands on the I channel,
       rx_seq keys the paths in turn, and each channel's gain is judged on its own
     - loopback_channel at every corner; the planted fault ota_i_bias_open
   * - MR3
     - the model's injection path reads about 0.2 dB higher than the transistors at ss_hot: in
       make check the transistor loopback read -0.07 dB there, under the model's 0.17 to 0.39 dB
       over tag phase, and 0.43 dB at ff_hot, under 0.49 to 0.70 dB, while it lies inside the
       model's range at tt and ss_cold
     - minor
     - none. The model takes the injection as a Norton current into an AC ground, and the
       loopback row is held on transistors at every corner
     - loopback bench on transistors; the model bench prints its range
   * - MR4
     - a linear baseband in the model still gives the carrier's gain drop: 2.48 dB at -5 dBm and
       6.79 dB at 0 dBm at tt (make model-records), against 2.60 and 6.26 dB on transistors
       (make check), so the drop comes from the switches and mix nodes and not from the OTA
     - moderate
     - none; it confirms the carrier analysis, which points at the weak arm's gate swing
     - make model-records (carrier record); blocker bench at every corner
   * - MR5
     - the sequencer has no reset synchroniser, so rst_n may be released close to a clock edge
     - minor
     - none needed: while the enable synchroniser still holds 0, every flop but the
       synchronisers' first stages reloads its reset value at the next edge, so a late release
       only delays the sequence by a cycle. The SDC keeps rst_n's setup and recovery bound and
       drops its hold and removal
     - flow bench: setup and hold slack at the slow and fast views; sequencer bench with resets
       at random points

Review of the LO redesign
-------------------------

The LO path redesigned for gate overdrive (high-impedance RC-CR, 20 um switches, 1:4 LO balun,
two-path injection) was read by a fresh reviewer, who also measured the LO power and ran the
carrier runs on copies of the project. The tags follow the shared review of the plan. Figures of
this pass name their run; "make check" is the run on commit 16deb77.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - the gate swing is bounded by the LO power: 1.39 mW reached lo_rccr at tt with about 107 fF
       on each gate node, and the weak arm swung 0.57 V at ss_cold, where the carrier model puts
       1 dB at 1.4 to 1.5 times that swing
     - serious
     - the model carries the bound (model/lo_network.py: the path from the bench source to the
       gates, P = (x + 2 + 2/x) w C_g Vg^2 with a lossless path as its test) and the carrier
       study weighs candidates against it (doc/carrier_analysis.md). Built and run on transistors
       in three attempts, none of which lowered the worst corner; the circuit stays as it was and
       blocker_drop stays pending with the bound
     - carrier study (make carrier-study); blocker_drop at every corner
   * - DR13
     - most of the per-channel drop is a carrier-made I/Q split: the wanted component of I + jQ
       falls far less than the channel in quadrature with the carrier
     - serious
     - the blocker bench prints the wanted and image components of every run and the wanted
       component's worst drop; the carrier study prints them for each candidate
     - blocker bench (wanted_*, image_*, wanted_drop_db); tests/test_measure.py
   * - DR14
     - the worst carrier phase never ran on transistors: a 0.05 dB model gate skipped its run
     - serious
     - a third -5 dBm run is always made, at the model's worst phase off the two alignments, so
       the three runs hold the model's worst phase; drop_db, gate_over_channel_v and ripple_mv
       take all three
     - blocker bench (drop_w5_db, w5_offset_deg); tests of the phase choice in tests/test_model.py
   * - DR15
     - the LO pins swing beyond both rails with no protection, which no pad ring ships
     - serious
     - the bench's pads carry kit ESD diodes as a pad ring places them: one 50 um2 finger from vss
       and one to vdd on each RF pin, stacks of four to each rail on each LO pin; the L-match was
       tuned again for their 45 fF per LO pin. A row holds the peak conduction of any diode under
       1 uA once the bias has settled
     - esd_peak at every corner (blocker bench, all runs, the 0 dBm ones included); make pins at
       the corners and at ff, 1.62 V, 85 C, res and cap high with the LO 1 dB high (0.76 uA)
   * - DR15-a
     - with the LO running in power-down vb_lo sits at vss, so the LO pins swing about 1.8 V below
       it and the vss stacks conduct up to 9.8 uA (make pins, ff, 1.62 V, 85 C, res and cap high,
       LO 1 dB high, before enable)
     - moderate
     - not fixed. vb_lo must be held, or left to float so the pins centre between the stacks, in
       power-down; listed in signoff/pending
     - make pins; no row yet
   * - DR15-b
     - a stack of four diodes clamps an ESD zap on an LO pin at about 10 V at 1.33 A, and the LO
       pins reach the switch gates through MIM capacitors, so a zap couples onto thin gate oxide
     - moderate
     - not fixed: the pad protection of the LO pins needs a clamp that the bench's rail diodes do
       not give; the datasheet states it
     - none; stated in the datasheet
   * - DR16
     - the injection loads the LO in receive mode (0.7 dB of gate swing) and its result moves
       about 1 dB per dB of LO level
     - serious
     - not fixed in this pass. The carrier study puts the receive-mode load at 7 % of the weak
       arm's swing (no_injection_load) and 0.1 to 0.3 dB of blocker drop; the LO tolerance of the
       loopback is taken up with the loopback procedure
     - carrier study (no_injection_load); loopback at every corner
   * - DR17
     - the datasheet's loopback procedure no longer matches the circuit: one key and 6.37 mV
       read a good part at about 15.4 dB against 19 dB
     - serious
     - not fixed in this pass; taken up with the loopback procedure
     - none yet
   * - CS1
     - on transistors the hot corners do not follow the carrier model: with 15 um switches, a
       12 % larger swing and 70 mV more gate overdrive the model put ff_hot at 1.41 dB and the
       blocker bench gave 2.46 dB, and a stronger Q arm at the hot corners made ss_hot worse
       (1.93 to 2.55 dB) while the model made it better
     - serious
     - none found. The model's switch is a quasi-static table from DC sweeps, and the gates are
       taken from a run without carrier, so the carrier's pull on the gate nodes and the aligned
       quad's swing are outside it. Candidates are judged on transistors at every corner before
       they are kept
     - doc/failures.md (carrier, second pass); blocker bench at every corner
   * - CS2
     - the drawn RC-CR resistors are two bars in series, each with its own heads, so the drawing
       carries 8 to 13 % more resistance than one resistor of the summed length in the schematic
     - moderate
     - the arm resistors were entered as two bars in the attempt circuits; the committed lo_rccr
       keeps one resistor of the summed length, trimmed on the extracted chain, which its I/Q
       phase rows hold
     - rccr: iq_phase_difference on the drawing; iq_phase at every corner
   * - CS3
     - nf_dsb_estimate carried the source with 4.4 dB of conversion, above the lowest conversion
       of the redesigned circuit (3.29 dB at ss_cold), so it read low
     - moderate
     - the constant is 3.2 dB
     - baseband bench: nf_dsb_estimate at every corner
   * - DR18
     - the schematic quad (three 6.67 um fingers per switch) and the drawing (six 3.33 um fingers)
       disagree: the finger width sets the model bin, and the review's runs put about 1 dB of gain
       between them
     - moderate
     - mixer_quad is entered as drawn, six fingers of 3.33 um with the drawing's strip areas; the
       quad bench gives the drawing's on-resistance within 0.6 % at every corner on the schematic
       (three 6.67 um fingers read 2.6 % low at tt). The chain's gain with the schematic quad was
       not run, since the chain simulates the drawing
     - quad: switch_on_resistance on the drawing; LVS
   * - DR19
     - benches/chain.py and the model import each other through sys.path and a sys.modules patch
     - minor
     - benches/runner.py holds the ngspice runs, the parallel runner and the injection constants,
       and both sides import it
     - tests/test_model_bench.py (one runner on both sides, the script without a run folder)
   * - DR20
     - signoff/pending, the carrier analysis, the design failures, README and datasheet quoted the
       figures of the circuit before the LO redesign, and MR2 cited lines that the table lacks
     - minor
     - each now names the run and commit of its figures; MR2 names the two-path injection
     - this table; README and datasheet
   * - DR21
     - bias settling held only 0.09 us of margin, and 0.06 us once the pads carried protection
     - moderate
     - vb_lo's capacitor is 0.3 pF (doc/failures.md): 0.80 to 0.83 us at the corners
     - bias_settle at every corner; make crossings (1.011 us at ff, 1.62 V, 85 C, res and cap
       high, pending)
   * - DR22
     - the blocker figure scatters by a few tenths of a dB between runs of the same circuit: at tt
       a 0.35 degree move of the carrier phase that the model gives took the carrier at Q from
       1.99 to 2.21 dB and at I from 1.96 to 1.56 dB
     - moderate
     - none; the row is open by far more than the scatter, and the analysis states it. Whether the
       drop is that steep in phase or the runs depend on their numerical history was not
       separated
     - blocker bench at every corner (.ci/run on 4167501 against make check on 16deb77)
   * - DR23
     - the datasheet's loopback procedure gave one key, 6.37 mV and one window, while the circuit
       keys two paths in turn, so its formula read about 15.4 dB at tt against its 19 dB limit and
       a record longer than 1 us straddled the path change
     - serious
     - the procedure names every source, the order (test_mode before enable), the two 1 us
       windows from ready, the fit (DC, slope, 2 MHz and its harmonics to the 15th), both
       constants, the per-channel solve and the limits; benches/procedure.py applies it as written
     - tests/test_procedure.py: records of the loopback bench at tt in tests/cases pass a good
       part and fail the dead-I and dead-Q parts on their own channel
   * - DR24
     - the loopback followed the LO level: each channel's error reached -1.23, +1.32, -1.46 and
       -1.38 dB at the four corners with the LO 1 dB off (lo_tolerance bench on f5529d2's
       circuit), since both paths were linear in the LO and the chain's gain falls with it
     - serious
     - each path is driven by a key-gated limiter on its quad's gates whose level is set by a
       copy of the reference and a resistor (doc/failures.md); the constants are re-derived
     - loopback_lo_tolerance at every corner; inject: injection_lo_step at every corner
   * - DR25
     - the schematic inject gave 2.4 dB more I-path injection than its drawing, so the constants
       rested on one nominal extraction
     - moderate
     - the limiter's level is set by its load and series resistors and the reference, not by
       small MIM branches; the chain and the constants take the drawing
     - inject: injection_level_i and injection_level_q on the drawing at every corner, against
       the schematic's level at tt
   * - DR26
     - the worse channel's loopback read -1.09 dB at ff, 1.62 V, 85 C with res and cap high,
       where the RC-CR's I/Q split reaches -3.0 dB: the I path was taken from the gates and
       followed the split
     - moderate
     - the limiters switch fully on either gate pair, so the split should no longer reach the
       level; this was not run at the crossing
     - make crossings, not rerun on this circuit (signoff/pending)
   * - DR27
     - bias settling read 1.011 us at that crossing: vcm_rf sits at 0.51 V there (0.14 to 0.32 V
       at the corners) and its buffer rings (+13 and -13 mV at 0.5 and 0.6 us after enable) and
       then creeps with a tail of about 0.25 us, 1.1 mV off at 1.0 us (wakeup bench at the
       crossing, benches/records.toml)
     - moderate
     - none yet; signoff/pending holds it with this cause
     - make crossings
   * - DR28
     - `.ci/run` took 31.5 to 32.7 minutes, bound by the cores, against 30
     - minor
     - the tone, blocker and external-tone runs fit the first IF period after the release and end
       at 2.6 us (within 0.006 dB and 0.08 degree of the two-period fit at tt), and the planted
       loopback faults run rows that hold the same figures at typical; the drawn limiters then
       made every chain transient slower, and `.ci/run` on f4d743d took 4293 s and timed out on
       the tone bench, so the case stays open
     - .ci/run (README)

The changed plan for the limited injection was reviewed before it was built, by a reader given
only the specification and the plan. Each line gives the reviewer's case and what the built cell
does about it; the figures of the built cell come from its block bench on the schematic
(benches/inject.sp, signoff/inject.toml) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - a PMOS pair on gates at vb_lo leaves its tail no room at ss, -40 C, 1.62 V
     - high
     - NMOS pair with AC-coupled gates biased at 1.06 to 1.15 V, loads to vdd
     - inject: injection_lo_step and the level rows at every corner
   * - LR2
     - the tail node follows the lower gate, so its capacitance leaks an LO-linear current
     - moderate
     - cascoded tail; the level moves at most 0.07 dB for a 1 dB LO step
     - inject: injection_lo_step
   * - LR3
     - with a 10 fF coupling MIM the level follows the MIM corner
     - high
     - 0.2 pF DC block in series with 2.6 kohm, so the resistors set the current
     - inject: the level rows at every corner
   * - LR4
     - a long series resistor is a distributed line that the kit's model lumps
     - moderate
     - the series resistor is 7 um of 1 um res_high_po
     - the drawing's extraction in the chain
   * - LR5
     - load and series resistors of unlike shape do not cancel the resistor corner
     - moderate
     - not built from one unit; the level spreads -0.32 to +0.42 dB over the corners and the
       crossings with R and C apart
     - inject: the level rows; make crossings
   * - LR6
     - mismatch between the two paths moves each channel's solve
     - moderate
     - none
     - failing with mismatch
   * - LR7
     - each path lands tens of degrees off its axis, so a window read alone is no channel gain
     - moderate
     - the datasheet's per-channel solve from both windows
     - tests/test_procedure.py; loopback_channel
   * - LR8
     - the limiter's odd harmonics convert through the quads where an external tone has none
     - moderate
     - none apart; the chain's loopback carries them at every corner and LO level
     - loopback_channel, loopback_lo_tolerance
   * - LR9
     - the pair's gates load the quad gates in receive mode
     - low
     - 3.6 to 4.2 fF per gate node on the schematic, against 6.0 fF of the previous branches;
       the drawing reads 5.5 to 6.1 fF (injection_gate_load, signoff/pending)
     - inject: injection_gate_load; conv_gain and blocker_drop
   * - LR10
     - a key-gated tail recharges its gate at every key edge, and a resistive coupling puts DC
       into the quads
     - moderate
     - the key switches the tail at its source while the reference stays on through the test;
       the level is within 0.02 dB 10 ns after a key edge, and the DC block with the shunt gate
       to vcm_rf keeps DC out of the RF pins
     - inject bench; loopback rows
   * - LR11
     - a tail left biased in receive mode breaks the power-down row
     - low
     - the reference enable is off unless a key ran within the last few microseconds
     - pd_current and supply_current (wakeup bench)
   * - LR12
     - no budget held the new 1 dB row
     - high
     - the row is built and run at every corner, with the constants centred on the corners
     - loopback_lo_tolerance
