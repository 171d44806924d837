# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that gave them.

## LO swing at the gates too low with a 400 ohm RC-CR

- **What failed:** an AC run of the LO network at typical (lo_rccr, both quads, the injection
  replica and bias_gen) gave 133 - j127 ohm across the LO pins. With +4 dBm through a lossless
  match that is only 0.36 V peak at each gate, against 0.5 V in the budget.
- **Cause:** the RC-CR dissipates the LO power in its resistors, so the gate swing goes as the
  square root of the network's parallel resistance. The injection replica, a third arm on the
  pins, lowered it further.
- **Fix:** the RC-CR resistors were raised to 1.6 kohm (C scaled to keep wRC = 1), the switches
  narrowed to 15 um and the replica kept at the same impedance as one arm. The L-match was
  designed again for the new input impedance.

## The sequencer's co-simulation does not survive a second transient

- **What failed:** a blocker deck that ran its transients one after another in one ngspice
  process, with alterparam and reset between them, lost the d_cosim instance after the first
  run ("mismatched XSPICE/co-simulator input counts: 4/0") and kept pd high.
- **Cause:** the Icarus co-simulation is set up once per ngspice process.
- **Fix:** the blocker and loopback benches are command benches (benches/chain.py) that run each
  transient as its own ngspice process on the header and netlist that signoff gives.

## Quoted paths are lowercased in code-model arguments

- **What failed:** a run folder whose path held capitals could not find the compiled sequencer.
- **Cause:** ngspice lowercases the quoted sim_args path of d_cosim.
- **Fix:** benches/chain.py links the compiled model into the run folder and passes a relative,
  lowercase name, as signoff does for plain decks.

## The blocker run failed its slope bound at typical

- **What failed:** `signoff sim signoff/demod.toml blocker --corner tt` stopped with "blk_i5.dat
  bbi: fitted slope 3.348e+04 V/s exceeds slope_max 3e+04 V/s". With the carrier on I the output
  left reset 0.26 V off (0.05 V without it) and decayed with Rf Cf from there.
- **Cause:** the bias was still moving when bb_rst fell. vcm_rf was 22 mV short of final at
  release, and the carrier turns an error of vcm_rf into about 0.8 times as much differential DC
  on the mix nodes, which the stage amplifies 13 times once released. Two slow parts: the 4 pF on
  vb_lo with the 53 kohm string (0.22 us), and a 16 us tail that the bench made: the L-match
  capacitors drew current from vb_lo while 10 Mohm of assumed board leakage discharged them.
- **Fix:** vb_lo's capacitor cut to 0.8 pF (55 ns), and the LO secondary's leakage in the bench
  set to 1 Gohm, the order of a real board's. The run then met its slope bound at typical. The
  RF common mode itself still settles late: see the next entry.

## Bias settling inside the first half of the reset (DR11), three attempts

The bound: vb_lo and vcm_rf within 1 mV of final 0.95 us after the enable edge (0.2 us of
synchronisation, then 0.75 us). Figures from `signoff sim signoff/demod.toml wakeup --corner tt`
on copies of the project.

- **Cause:** the RF and mix nodes carry about 80 pF of common-mode load (the input capacitors of
  both stages), fed from the replica follower through 2.5 kohm (the two 5 kohm RF bias resistors).
  While they settle, the OTA outputs slew from their power-down level at vdd to vocm and drag the
  mix nodes down through the same capacitors; the follower sources only about 0.1 mA at that
  overdrive, and sinks no more than its 20 uA bias.
- **Attempt 1:** vb_lo capacitor from 4 pF to 0.8 pF (kept). 1.79 us to 1.72 us.
- **Attempt 2:** NMOS switches across the RF bias resistors for 0.5 us after pd falls, timed by
  an RC one-shot in bias_gen. 1.70 us: the follower, not the resistors, limits. Removed.
- **Attempt 3:** on top of attempt 2, OTA outputs clamped to vss in power-down and the follower
  made four times as wide at four times the current. 1.39 us (0.81 us at 85 C); the outputs now overshoot when the
  CMFB starts and push the RF common mode up, which the follower pulls down only with its bias
  current. Not kept: 60 uA more supply for a bound still missed.
- **Also tried:** RF bias resistors of 2.5 kohm per side settle faster, but the -5 dBm carrier
  then cost 7.4 dB at typical on the channel in quadrature with it, against 0.97 dB with 5 kohm.
- **State then:** unmet. It was met later by the fix in the next entry.

## Bias settling met with a vcm_rf buffer

- **What failed:** with 8 pF common-mode hold capacitors on the mix nodes (see the carrier entries
  below) the RF common mode had even more load, and `signoff sim signoff/demod.toml wakeup
  --corner tt` gave bias_us 1.94 us.
- **Cause:** as above. The replica follower drove the whole RF and mix capacitance through its
  own 1/gm (about 1.6 kohm) and sank only its bias current, while the OTA outputs, released from
  vdd, dragged the mix nodes down through Cin.
- **Fix:** the replica now sets only a reference node, vrep. A copy of the replica sources into
  vcm_rf and an NMOS sink under a PMOS-pair loop takes the rest, so vcm_rf follows vrep closely.
  The OTA outputs are held at vss in power-down, so their rise to vocm lifts the mix nodes the way
  the RF bias moves them. bias_us fell to 0.76 to 0.84 us at the four corners (0.763 us at tt,
  0.973 us at tt and 85 C), and the supply at typical rose by 31 uA to 1.409 mA. The new loop
  has its own row, stability_vcm, in the stability bench.

## Gain drop under the carrier, before the real baseband existed

Three recorded attempts on the chain with a stand-in baseband (an ideal amplifier in place of
bb_ota, so no figure here is a signed-off one), at typical:

- **Attempt 1, conduction-angle offset** (R 800 ohm, 30 um switches): 0.3 V offset, drop 8.0 dB
  (9.5 dB at 0 dBm); 0.15 V, 3.4 dB; 0 V, 2.3 dB. 60 um switches were worse (2.2 and 4.0 dB).
- **Attempt 2, higher-impedance RC-CR** (1.6 kohm, 15 um switches): offset 0, 0.075 and 0.15 V
  gave 2.07, 2.6 and 2.7 dB.
- **Attempt 3, hold capacitor:** 0.5, 2 and 20 pF gave 1.95, 1.95 and 2.65 dB.
- **Cause then seen:** the carrier leaves about 0.58 V of differential swing at the RF pins and
  shifts each mix node's DC by about 0.22 V, which takes overdrive from the switches.
- **Since:** with the real baseband the drop at typical is about 1 dB (0.96 dB, then 1.06 dB
  after the pass-gate fix below), and 4.6 to 5.8 dB at the other corners. It lands on the channel
  in quadrature with the carrier, which also carries 4 and 6 MHz products, and fits over
  successive 0.5 us windows of that channel swing by about 3 dB.
- **RF bias resistance:** it moves the drop most of all. 2.5 kohm per side gave 7.4 dB at
  typical. 10 kohm per side gave 0.65 dB at ss_cold but 4.6 dB at ss_hot, where the run also
  broke its slope bound, since the RF common mode then settles even later. 5 kohm is kept.
- **State:** unmet at every corner, typical included, and listed in signoff/pending.

## The mirror line charged for microseconds at ss_cold

- **What failed:** the blocker bench at ss_cold gave no figure, because vb_lo and vcm_rf were
  still moving at the end of the run (vb_lo 1.04 V at 3.7 us, rising 50 mV/us). The wake-up bench
  there read 2.52 us of wake-up and 6.57 us of bias settling.
- **Cause:** the pass gate between the reference diode and the mirror gate line passes about
  0.82 V, mid-rail at 1.62 V. At ss and -40 C its minimum-size standard devices were barely on,
  so the 0.4 pF line charged through megohms.
- **Fix:** lvt devices in that pass gate (2 um NMOS, 4 um PMOS). At ss_cold the wake-up fell to
  0.88 us and the bias settling to 1.66 us.

## OTA noise above the plan

- **What failed:** the baseband bench's `.noise` gave 5.2 to 6.2 nV/rtHz at 2 MHz against the
  plan's 3.0 nV/rtHz at 27 C.
- **Cause:** a `.noise` breakdown at tt ranked the folding sinks first, then the input pair, the
  CMFB sinks, the top PMOS sources and the NMOS cascodes. The kit's NMOS show about twice the
  long-channel thermal noise (gamma near 2).
- **Fix:** the folding sinks and the top sources were degenerated with kit resistors (800 ohm and
  0.2 V under each sink, 6.3 kohm and 0.25 V over each top source). The bench then gave 3.75,
  2.85, 4.55 and 4.68 nV/rtHz at tt, ss_cold, ss_hot and ff_hot (`signoff sim
  signoff/demod.toml baseband` at each corner). Five failures were met on the way:
  - The baseband bench reads each device's Vds and Vdsat by a path that holds its model name,
    so a device moved to another model dropped out and the margin figure could not be formed.
    The paths were changed with the models.
  - The cascode level transistor xmbm3 sat in triode at ss_cold. A new line, vbl from its own
    wide diode, fixed it.
  - With wide sinks the differential phase margin fell to 65 degrees. The sinks were narrowed
    (W/L 4.7, moderate inversion over the resistor).
  - The CMFB sinks entered triode at the hot corners. They were given light degeneration
    (2.5 kohm).
  - `m=` on res_high_po places the resistor's parasitic capacitance differently in plain ngspice
    than in signoff's hsa mode. Resistor units are repeated instead.
  - The outputs sat 36 to 53 mV above vocm. The CMFB sinks were made 9:8 to the CMFB diodes,
    which centres them within 30 mV.

## Layout of the switching core

Each was met in the checks of the drawn blocks (quad.toml, rccr.toml, inject.toml) and fixed in
layout/core.py, except the last:

- **psdm.1 at the corners of the tap rings:** the select layers of the ring's strips met at the
  corners. The side strips now stop short of the top and bottom strips, under one select box per
  side.
- **Magic LU.2 in inject:** the NMOS switches had no substrate tap near enough. A tap strip was
  placed beside them.
- **Unequal LO and RF track coupling:** the p and n tracks saw different neighbours. The track
  order is now mirrored about the centre of each block.
- **Injection isolation 37.5 dB:** the keyed-over-idle coupling row of inject asks for 38 dB. The
  tracks of the switched nodes ran beside the RF pins. With vss shields between the LO side and
  the RF pins it gave 48.9 dB at tt.
- **RC-CR I/Q amplitude split, not fixed:** the drawn lo_rccr gives an I/Q amplitude split of
  -1.28 dB at tt (split_db, printed by its own bench, with no row), from the wire capacitance of
  the gate tracks, which loads the arms unequally. Its I/Q phase difference stays within its row
  (89.99 degrees at tt).

## Gain drop under the carrier, this pass

Figures are the worst channel from `signoff sim signoff/demod.toml blocker --corner C` on copies
of the project. The limit is 1 dB.

- **What failed:** the first cut lost 1.06 dB at tt, 5.82 dB at ss_cold, 5.37 dB at ss_hot and
  4.59 dB at ff_hot. Runs were history-dependent: the channel in quadrature with the carrier fell
  either into a state with strong 4 and 6 MHz products and a 6 to 8 dB drop, or into one of 1.2 to
  2.3 dB.
- **Cause found:** doc/carrier_analysis.md gives the figures. In the quad whose LO is in
  quadrature with the carrier, the carrier peaks at commutation. The RF pins swing about 0.2 V
  peak per side against gate swings of 0.56 V (I arm) and 0.71 V (Q arm) at ss_cold, so the
  complementary switches overlap far longer and the carrier's current through them rises from
  almost none to a large part of a milliampere. Rectification pulls the mix-node common mode down
  by about 45 mV. That common mode was held by nothing, at RF or at DC, and it carried the 2 fLO
  common-mode ripple into the OTA's input pair.
- **Attempt 1, the lower-noise OTA alone:** ss_cold 1.24 dB, tt 7.88 dB, ss_hot 4.32 dB, and the
  tt and ss_hot runs broke the slope bound. Not a fix on its own.
- **Attempt 2, the mix node's common mode held and tied:** 8 pF from each mix node to vss gave
  2.00 dB at tt and 2.06 dB at ss_hot, but slowed the bias so that the slope bound broke. 10 kohm
  from each mix node to vcm_rf alone gave 1.38 dB at tt, 2.63 dB at ss_cold and 6.47 dB at
  ss_hot. Both together gave 1.67 dB at tt and 2.26 dB at ss_hot. A 20 kohm resistor across the
  mix nodes instead gave 7.08 dB at tt. Both parts are kept.
- **Attempt 3, vcm_rf buffered, and the hold split:** with the vcm_rf buffer of the bias entry
  above, the four corners give 2.58 dB (tt), 2.65 dB (ss_cold), 2.50 dB (ss_hot) and 2.59 dB
  (ff_hot). No corner is history-dependent any more, and every run meets its slope bound. Moving
  the hold capacitance did not help at tt: half the differential hold 2.79 dB, no differential
  hold 2.47 dB (ripple 18.8 mV), half the hold with 40 kohm ties 2.87 dB, half the common-mode
  hold 2.73 dB.
- **State:** unmet. The best figure over the four corners is 2.65 dB (ss_cold), against 5.82 dB
  for the first cut. blocker_drop stays in signoff/pending with this figure, and the wider sweep
  of levers is `make sweep-carrier` (README). An LO 2 dB stronger helps most of what is left
  (see that table), so a larger gate swing at the weak RC-CR arm is the next lever.

## CMFB reference out of saturation at ff, 1.62 V and 85 C

- **What failed:** `make crossings` gave a saturation margin of -4.7 mV at ff, 1.62 V, 85 C with
  res and cap low, and -21.4 mV with res and cap high. The device was xmcref, the CMFB pair's
  reference side.
- **Cause:** at 1.62 V vocm is only 0.54 V, so the CMFB tail sits low, while the 2.8 kohm under
  each CMFB diode lifts vcmfb by 56 mV (more with res high) into cref's drain.
- **Fix:** the degeneration of the CMFB diodes and sinks was halved (1.4 and 1.25 kohm, the 9:8
  ratio kept). The baseband deck at those two crossings then gave +22.4 and +7.1 mV, the four
  corners were unchanged (83.3, 61.4, 47.8 and 68.0 mV), and the input noise rose by under 1%.
  Removing the degeneration altogether gave +59 and +2.0 mV, since the NMOS cascodes then limit
  with res high.

## The carrier sweep's LO rows varied the wrong bench

- **What failed:** in the first whole `make sweep-carrier`, the rows with the LO 2 dB stronger
  and 2 dB weaker gave exactly the figures of the design as it is.
- **Cause:** chain.py holds one parameter set for the blocker and one for the loopback, and the
  sweep's edit matched the loopback's LO amplitude.
- **Fix:** the edit now matches the blocker's parameter set, and `benches/sweep.py carrier` takes
  lever numbers, so the two rows were run again beside the design as it is (README).

## The model's switch sweep read a negative conductance at ss_cold

- **What failed:** the model bench stopped at ss_cold with "switch.g: a conductance must not be
  negative". The sweep of one switch at 1 mV of drain-source voltage gave -3.9 uS with the gate
  at 0 V and values that jumped sign up to 1 V of gate.
- **Cause:** the switch's current at 1 mV is a few nA where it is off, far below the bias tree's
  currents, and the solver's default tolerances leave that much error in a branch current. An
  operating point added first then failed outright, because the bench's baseband load
  capacitors had no DC path.
- **Fix:** the switch deck sets reltol = 1e-6 and abstol = 1e-15 and ties the load capacitors to
  ground through 1 Gohm. Every corner then reads 5 to 12 nS below threshold and a rising
  conductance above it.

## The baseband deck lost its noise plot

- **What failed:** the model's baseband deck printed no input noise ("no such plot named
  noise1").
- **Cause:** ngspice numbers its plots across analyses, so after four AC runs the noise plot
  was noise5.
- **Fix:** the noise analysis runs first.

## The model's tests took four minutes beside the corner runs

- **What failed:** `python3 -m unittest tests.test_model` took 225 s while the model bench ran
  at three corners, against 0.3 s alone.
- **Cause:** numpy's BLAS started a thread per core for each small solve and fought the
  simulations for the cores.
- **Fix:** the model's scripts and tests set OPENBLAS_NUM_THREADS to 1 before numpy is loaded.

## The carrier record's Newton steps left the switch table

- **What failed:** the harmonic balance under a -5 dBm carrier stopped with a terminal voltage
  outside the switch table, and +5 dBm left the table's first range of -0.5 to 1.3 V.
- **Cause:** full Newton steps overshoot while the switches change state, and at +5 dBm the RF
  pins really swing further: 0.03 to 1.64 V at tt, the upper side lifted by the rectified switch
  current, which left the next table (-0.8 to 1.7 V) at tt and ff_hot.
- **Fix:** no node moves more than 0.1 V in one step, the table returns its edge values outside
  its grid, a converged state must lie inside it, and the table spans -0.6 to 2.0 V.

## The loopback depended on the tag phase by more than 1 dB at ss_cold

- **What failed:** the model's loopback_phase row read 1.11 dB at ss_cold: over 1000 random
  carrier phases the loopback error ran from -1.11 to -0.23 dB (`signoff sim signoff/demod.toml
  model`), while the transistor loopback at its one injection phase read -0.63 dB.
- **Cause:** at ss_cold the I channel has 0.8 dB less gain than Q, so the RSS of I and Q moves
  by that much with the phase, and the injection was 0.67 dB under the nominal there. The 42 fF
  trim of the coupling MIM had centred the transistor loopback of an earlier circuit.
- **Fix:** the coupling MIM was retrimmed from 4.44 um squares to 4.52 um (model -0.95 to +0.39
  dB over the corners), then to 4.65 um (-0.69 to +0.72 dB; transistor loopback -0.28 to +0.45
  dB). 4.65 um put the via straps of the drawn MIM off the 5 nm grid and failed DRC (via2 and
  via3 width), so the cell uses 4.64 um.

## Sequencer bench and reset test

- **What failed:** the reset test did not compile, then counted unknown outputs where there were
  none, then read X on the copy with a stopped clock.
- **Cause:** `design` and `instance` are SystemVerilog keywords; in Icarus, `$isunknown` on a
  concatenation of bits chosen by a loop variable returns 1; and a declaration that sets rst_n
  low makes no edge at time 0, so the asynchronous reset waits for the first clock.
- **Fix:** the loop variable is `index`, the outputs are copied into one vector before the test,
  and rst_n is driven low from an initial block (an X-to-0 edge).
- `signoff run --only faults` needs `make layout` first, since a missing GDS fails the clean copy
  of bb_fb_cf_width, and it reruns the whole clean specification before the faults.

## Sequencer flow

- **What failed:** in turn, ABC ran with no delay target, KLayout's DRC took four threads, the
  bench's figures were mixed with the flow's output, and the router's empty reports could not be
  counted.
- **Cause:** the flow reads the ABC period from a literal in the SDC, which a Tcl variable
  defeats; the stock sky130hd DRC deck sets threads(4); signoff reads every line that the command
  prints; 5_route_drc.rpt and the antenna log are empty when clean.
- **Fix:** ABC_CLOCK_PERIOD_IN_PS in config.mk, a run-time copy of the DRC deck with threads(1),
  the flow's output in make.log, and the router's counts read from 5_2_route.json. The flow's
  final step also writes Qt files under /tmp unless XDG_RUNTIME_DIR points into the run folder,
  and MAKEFLAGS of an outer make is removed from its environment.

## Gain drop under the carrier, second pass

The redesigned LO path (high-impedance RC-CR, 20 um switches) left the worst channel's drop at
1.86, 1.88, 1.97 and 2.09 dB at tt, ss_cold, ss_hot and ff_hot (`make check` on 429414d). The LO
network model (model/lo_network.py) and the carrier study (model/carrier_study.py) chose the
attempts below; each was built in the cells and the layout and run with `signoff sim
signoff/demod.toml blocker` at the corners named, every run holding the carrier at I, at Q and
at the model's worst phase off them.

- **Attempt 1, narrower switches, lower RF common mode, more overdrive:** switches of 15 um in
  six 2.5 um fingers; RC-CR re-sized to x = C_g/C_s of about 0.6 (7.53 um series MIM, 1.47 kohm
  arms, 5.12 um shunt MIM); bias_gen turned over so that a 7.5 kohm resistor holds the replica's
  source, and vcm_rf, at 0.15 V and the replica diode and a 3.5 kohm offset stack vb_lo 70 mV
  above its gate; L-match tuned again. The model put the worst drop at 1.26, 1.04, 1.36 and
  1.61 dB. The blocker bench gave 1.33 (tt), 1.16 (ss_cold), 1.93 (ss_hot) and 2.46 dB (ff_hot),
  gains 23.6 to 26.2 dB.
- **Attempt 2, RC-CR centred on the hot corners:** attempt 1 with wRC of 1.1 at tt, so that the
  Q arm, the weak one at the hot corners, swings 4 % more there. 1.09, 1.39, 2.55 and 2.19 dB: the
  hot corners got no better, and ss_hot got worse as the I arm, the aligned quad's, swung less.
- **Attempt 3, RF common mode 0.25 V:** attempt 1 with the reference resistor at 12.5 kohm.
  ss_hot 1.86 dB and ff_hot 2.23 dB; tt and ss_cold were not run, since vb_lo rises with vcm_rf
  and the gate peak at ss_cold with the LO 1 dB high then passes 1.95 V by the model.
- **Cause:** the gate swing that +4 dBm buys is bounded by the gate-node capacitance (DR12), and
  the drawn gate wiring is about half of it at 15 um (20 fF in the quad's tracks, 12 fF in the
  RC-CR's, 15 fF of estimated lines beside 36 fF of switch), so 25 % less switch bought only 10
  to 13 % more swing. The gate peak at ss_cold (vb_lo plus the strong arm, whose RC-CR split is
  2.4 dB there) caps the swing and the DC overdrive together. At the hot corners the drop on
  transistors stayed near 2 dB whatever the lever, while the carrier model, which takes its gates
  from a run without carrier and its switch from DC sweeps, predicted 1.2 to 1.4 dB.
- **Met on the way:** with the RF common mode at 0.15 V the vcm_rf buffer's lvt input pair had no
  drain room over its NMOS loads and the loop stood 80 mV off; a standard-Vt pair fixed it. The
  follower, whose drain sits at vdd, carried six times the replica diode's current through DIBL,
  so it was narrowed to 3 um, and then the loop's margin fell to 16 degrees with the RF pins
  unloaded until the dominant pole went to 0.65 pF (55 degrees or more). The drawn RC-CR arm
  resistors are two bars in series whose heads add 13 % to one resistor of the summed length.
- **State:** no attempt lowered the worst corner below the 2.09 dB of the redesign, so the cells
  stay as they were, with the quad entered as drawn. blocker_drop stays in signoff/pending with
  the figures of `.ci/run` on 4167501 (2.21, 1.55, 2.07 and 2.15 dB) and these three attempts.

## Bias settling margin

- **What failed:** with the pads protected, `signoff sim signoff/demod.toml wakeup` gave bias
  settling of 0.823, 0.891, 0.836 and 0.855 us at tt, ss_cold, ss_hot and ff_hot, against 0.95 us
  and the 0.1 us of margin asked of it.
- **Cause:** vb_lo and vcm_rf crept to final with a tail of about 0.12 us at ss_cold: vb_lo's
  0.8 pF, with the LO pins' pads and protection hung on it through the 50 kohm bias resistors,
  charged through the bias string.
- **Fix:** vb_lo's capacitor cut to 0.3 pF. The same runs gave 0.797, 0.811, 0.803 and 0.833 us,
  the supply unchanged, and the tone, blocker and stability benches of `make check` on 16deb77
  kept every row that the capacitor bears on (vcm_rf loop margin 47.3 degrees or more).

## The noise estimate's conversion

- **What failed:** nf_dsb_estimate carried the source with 4.4 dB of conversion, set on an
  earlier circuit, while the redesigned LO path converts only 3.29 dB at ss_cold (tone gain
  24.90 dB less baseband gain 21.62 dB in `make check`), so the estimate read low.
- **Fix:** the constant is 3.2 dB; the row reads 11.2 to 14.9 dB.

## The loopback follows the LO level

- **What failed:** the lo_tolerance bench (the loopback with the LO 1 dB below and then 1 dB
  above +4 dBm) on the circuit of f5529d2 gave each channel's loopback error as -1.23 dB at tt,
  +1.32 dB at ss_cold, -1.46 dB at ss_hot and -1.38 dB at ff_hot, against 1 dB.
- **Cause:** both injection paths were RC and MIM branches driven by the LO pins and the quad
  gates, so their current was linear in the LO, while the chain's gain falls about 0.6 dB per dB
  of LO as the quads conduct wider. The error moved about 1 dB per dB of LO level.
- **Fix:** each path is driven by a key-gated NMOS limiter on its quad's gates, whose output is
  set by a 10 uA copy of the reference and its load resistor (below).

## A PMOS limiter on the quad gates has no headroom

- **What failed:** the changed plan drove a PMOS pair straight from the quad gates. The gates sit
  at vb_lo, 0.76 to 0.92 V, and an lvt PMOS needs 0.95 to 1.27 V of source-gate voltage at
  ss_cold, which leaves the tail no room at 1.62 V (block bench of the limiter).
- **Fix:** an NMOS pair with its loads to vdd.

## A DC-coupled NMOS limiter starves at the LO crossings

- **What failed:** an NMOS pair on the gates' DC level moved its output 0.16 dB per dB of LO.
- **Cause:** the common source followed the lower gate down to about 0.2 V at each LO crossing,
  and the tail left saturation there.
- **Fix:** the pair's gates are coupled in through 12.5 fF MIMs and biased at 1.06 to 1.15 V from
  the reference string, so the tail keeps its room. The level then moves at most 0.07 dB for a
  1 dB step of the LO (block bench, every corner).

## One 0 dBm blocker run at the model's worst phase

- **What failed:** to shorten CI, the two 0 dBm runs of the blocker bench were replaced by one at
  the carrier model's worst 0 dBm phase. At tt the model put its worst phase on the I alignment
  (4.16 dB in the model), where the transistors gave 3.09 dB, while the Q alignment gives 3.83 dB
  (`make check` on 4167501).
- **Cause:** at 0 dBm the drop moves steeply with the carrier's phase and the model's choice of
  phase missed the transistors' worst one.
- **Fix:** the bench keeps both 0 dBm alignments.

## The loopback constants set at typical leave the hot corner at the edge

- **What failed:** with the constants taken so that both channels read no error at tt (1.39 mV
  for the I path, 1.40 mV for the Q path), the lo_tolerance row read 0.975 dB at ss_hot with the
  limiter's schematic in the chain (signoff sim of the loopback and lo_tolerance benches).
- **Cause:** the I path reads 0.4 dB high at ss_hot in the block bench, and the chain adds its
  own tracking error there.
- **Fix:** one constant for both paths, 1.42 mV, centred on the four corners' spread of the same
  runs (worst error 0.75 dB there), fitted neither per corner nor per part.

## An early drawing of the limiter injected 0.9 dB too little

- **What failed:** the chain with the first DRC- and LVS-clean drawing of the limiter read every
  channel's loopback about 0.9 dB below the schematic's, and the constants centred on those runs
  came to 1.25 and 1.26 mV.
- **Cause:** that drawing was revised before it was taken into the product; the drawing that was
  taken gives each path's level within 0.1 dB of the schematic's in the cell's own bench (2.15
  and 2.16 mV against 2.14 and 2.15 mV at tt), and the tester records of `make loopback-cases` on
  it read the good part's channels at 26.0 and 26.3 dB with 1.42 mV, against 26.1 and 26.3 dB of
  external-tone gain at tt.
- **Fix:** the constants stay at the schematic's centred 1.42 mV; `make check` judges them on the
  drawing at every corner.

## The limiter slows the test-mode transients

- **What failed:** with the limiters drawn, a loopback injection run took about 2.7 times its
  former time, and a receive-mode transient about 1.2 times (lb_ext and lb_inj decks of the same
  length run side by side).
- **Cause:** 56 more transistors in the extracted cell, and in test mode the limiters' fast
  edges at every LO half period hold the time step down.
- **Fix:** none in this circuit; `.ci/run` grows with it (README).
## The case recorder stopped at the dead channels

- **What failed:** `make loopback-cases` stopped after the good part.
- **Cause:** signoff sim exits with 1 when a row misses, and a dead channel misses the loopback
  rows by design.
- **Fix:** the recorder takes the run's waveform and ignores the exit status; a missing waveform
  still stops it.

## The tone bench timed out in CI

- **What failed:** `.ci/run` on f4d743d ended demod's spec group in ERROR: the tone bench's four
  runs at the nominal corners passed signoff's 20-minute time-out and gave no value for
  function_tt, conv_gain, iq_phase, gate_peak and gate_source_peak, while its twenty mismatch
  samples, started later, finished.
- **Cause:** they ran beside the blocker's 24 transients and `make crossings` at low priority, on
  a chain that the drawn limiters make about 1.2 times slower in receive mode.
- **Fix:** the tone, loopback and lo_tolerance benches have 45 minutes, as the blocker has.
  `.ci/run` was not run again with it.
