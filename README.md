# UHF RFID receive demodulator

This is the receive demodulator of a single-chip UHF RFID reader on SKY130 (sky130A). The 50 ohm
antenna port drives two passive NMOS switching quads, I and Q, which carry no DC current. A
differential +4 dBm LO reaches their gates through an off-chip L-match and an on-chip RC-CR network.
Each quad feeds an AC-coupled, capacitive-feedback baseband stage on a folded-cascode OTA with
continuous-time CMFB and a fast-settle reset. A mirror bias tree with power-down takes a 10 uA
reference. In test mode two limiters on the quads' gates, whose level a copy of the reference
sets, are keyed in turn into the mixer input through MIM couplings and switch pairs, so that a
tester with only an LO and a few digital pins can measure each channel's receive gain. A
small SystemVerilog sequencer times the wake-up and keys the injection.

The passive mixer with a balun at its input and the RC-CR quadrature LO follow "Design of a
Modulator and Demodulator for UHF RFID Readers", section 4.3 (demodulator implementation).

```
 50 ohm   balun 1:4    bond wire+pad            +--------+   Cin  +-----------+
 port ---- (bench) ---- (bench) --- rf_p/n --+--| quad I |--||----| bb_ota I  |--- bbi_p/n
                                      ^      |  +--------+        | + bb_fb   |
                                      |      |      ^ lo_i        +-----------+
                               inject-+      |  +--------+   Cin  +-----------+
                             (MIM div)|      +--| quad Q |--||----| bb_ota Q  |--- bbq_p/n
                                      |         +--------+        | + bb_fb   |
 LO +4 dBm -- balun -- L-match -- lo_p/n --+--> lo_rccr ---> lo_i, lo_q (to quads)
                        (Q 30)             +--> inject (keyed tap)
 iref (10 uA) --> bias_gen --> ib_ota, ib_cmfb, vcm_rf, vb_lo, vocm     rx_seq --> pd, bb_rst, key
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_p, rf_n | in | RF input from the bond wires, biased on chip at vcm_rf |
| lo_p, lo_n | in | LO from the off-chip L-match, biased on chip at vb_lo |
| bbi_p, bbi_n, bbq_p, bbq_n | out | differential I and Q baseband, common mode at vdd/3 |
| iref | in | 10 uA reference current into the bias tree |
| pd | in | power-down, from rx_seq |
| bb_rst | in | fast-settle reset of both baseband stages, from rx_seq |
| key | in | loopback key, 2 MHz in test mode and low outside it, from rx_seq |
| vdd, vss | supply | 1.62 to 1.98 V |

rx_seq takes a 16 MHz clock, rst_n, enable and test_mode, and drives pd, bb_rst, key and ready.
On enable, pd falls after the synchroniser (0.18 us in `make sequence` at typical), bb_rst is
held for a further 1.5 us, and ready rises 1 us after that. Every change of test_mode while
enabled reruns the settle sequence.

## Results

The main table is the whole sign-off, `make check` (`signoff run` on each configuration in
`signoff/`), as `.ci/run` ran it on a clean clone of commit 1f895e1 with an empty HOME; it exited
0 with SIGNOFF OPEN for demod and inject. 1f895e1 has the circuit of f4d743d, and every figure
that this table took from `.ci/run` on f4d743d came out the same in this run, to the digits shown. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and
cap high), ss_hot (ss, 1.62 V, 85 C, res and cap low), ff_hot (ff, 1.98 V, 85 C, res and cap low).

The source column says what was simulated. "Extracted core" means the whole chain with the drawn
mixer_quad, lo_rccr and inject taken from their Magic extraction (capacitance only) and bias_gen,
bb_fb and bb_ota as schematics with junction areas and estimated wire loads; signoff's report
calls these figures "on the schematic" because three blocks have no layout. "Schematic" means
benches that contain no drawn block. "Model" means the Python model with its parameters from
block runs at the corner, the drawn blocks extracted. "RTL" and "flow" are the sequencer's. Every
bench with the RF or LO pads carries the kit's ESD diodes on them, as a pad ring would.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | State |
|---|---|---|---|---|---|---|---|
| conv_gain, function_tt (dB, worse channel) | at least 18 | 26.18 | 24.60 | 26.07 | 26.53 | extracted core | met |
| iq_phase (deg) | within 5 | 0.03 | 0.56 | -0.44 | -0.27 | extracted core | met |
| iq_phase_mismatch, mean +/- 3 sigma of 10 samples, the end farther from 0 (deg) | within 5 | 1.12 | 1.76 | | | extracted core | met |
| blocker_drop, -5 dBm carrier (dB) | at most 1 | 2.04 | 1.32 | 1.69 | 1.92 | extracted core | open |
| blocker_drop_0dbm, stretch (dB) | at most 1 | 3.44 | 3.55 | 3.66 | 3.84 | extracted core | missed |
| loopback error (dB) | within 1 | -0.03 | 0.28 | -0.56 | -0.43 | extracted core | met |
| wake_up (us) | at most 5 | 0.64 | 0.95 | 0.67 | 0.72 | schematic | met |
| supply_current (mA) | at most 1.5 at tt | 1.410 | | | | schematic | met |
| pd_current at 85 C, stretch, vdd alone (uA) | at most 1 | 0.066 | 0.012 | 0.012 | 0.51 | schematic | met |
| stability_diff (deg) | at least 60 | 76.7 | 71.7 | 68.3 | 79.0 | schematic | met |
| stability_cm (deg) | at least 45 | 74.7 | 75.7 | 74.8 | 74.4 | schematic | met |
| model_gain, model less transistors, worse channel (dB) | within 0.5 | 0.05 | 0.09 | 0.04 | 0.01 | model and extracted core | met |
| noise_figure, DSB at 2 MHz, estimate (dB) | at most 16 | 12.29 | 11.75 | 14.00 | 13.69 | model | met |
| loopback_phase, loopback_phase_tt, worst over 1000 tag phases (dB) | at most 1 | 0.14 | 0.50 | 0.42 | 0.40 | model | met |
| sequencer_bench, failures | 0 | 0 | | | | RTL | met |
| sequencer_reset, unknown outputs | 0 | 0 | | | | RTL | met |
| sequencer_setup, worst of slow and fast with 5% derate (ns) | at least 0 | 47.40 | | | | flow | met |
| sequencer_hold, worst of slow and fast with 5% derate (ns) | at least 0 | 0.20 | | | | flow | met |
| sequencer_drc, violations | 0 | 0 | | | | flow | met |
| gate_peak (V) | at most 1.95 | 1.60 | 1.70 | 1.52 | 1.58 | extracted core | met |
| gate_source_peak (V) | at most 1.95 | 1.29 | 1.46 | 1.38 | 1.26 | extracted core | met |
| gate_over_channel, under the -5 dBm carrier (V) | at most 1.95 | 1.47 | 1.62 | 1.56 | 1.45 | extracted core | met |
| esd_peak, protection diode conduction (uA) | at most 1 | 0.0003 | 0.0000005 | 0.054 | 0.024 | extracted core | met |
| blocker_ripple (mV) | at most 20 | 6.2 | 6.6 | 6.6 | 6.7 | extracted core | met |
| loopback_channel, worse channel (dB) | within 1 | -0.19 | -0.50 | -0.37 | -0.24 | extracted core | met |
| loopback_lo_tolerance, worse channel, LO 1 dB low or high (dB) | within 1 | -0.27 | -0.57 | -0.47 | 0.33 | extracted core | met |
| loopback_channel_gain, loopback_tt, weaker channel (dB) | at least 19 | 25.99 | 24.10 | 25.70 | 26.29 | extracted core | met |
| tail_headroom (mV) | at least 100 | 497 | 230 | 345 | 752 | schematic | met |
| saturation_margin (mV) | at least 0 | 83.3 | 61.4 | 47.8 | 68.0 | schematic | met |
| bb_low_edge, bb_low_edge_tt (kHz) | at most 40, at most 25 at tt | 21.1 | 17.4 | 27.7 | 26.0 | schematic | met |
| bb_high_edge (MHz) | at least 3 | 8.2 | 9.1 | 8.0 | 7.5 | schematic | met |
| bias_settle (us) | at most 0.95 | 0.82 | 0.85 | 0.80 | 0.83 | schematic | met |
| stability_vcm (deg) | at least 45 | 47.5 | 47.3 | 65.0 | 50.2 | extracted core | met |
| nf_dsb_estimate (dB) | at most 16 | 13.2 | 11.2 | 14.9 | 14.9 | schematic | met |
| quad: switch_on_resistance (ohm) | at most 180 | 63.6 | 50.1 | 79.1 | 73.4 | extracted quad | met |
| rccr: iq_phase_difference (deg) | 87 to 93 | 89.31 | 89.81 | 88.79 | 88.79 | extracted RC-CR | met |
| inject: on_off_ratio (dB) | at least 38 | 60.8 | 60.4 | 58.2 | 61.0 | extracted inject | met |
| inject: injection_lo_step, level rows, angle, gate load | see signoff/inject.toml | 0.075 to 0.091 dB; 2.10 to 2.17 mV (Q), 2.09 to 2.22 mV (I); 85 to 92 deg; 5.5 to 6.1 fF | | | | extracted inject | gate load pending |

The sequencer's rows are RTL or flow figures that no transistor corner bears on, so they stand
at tt. The flow's slow and fast views are sky130_fd_sc_hd ss_n40C_1v60 and ff_n40C_1v95. The rows
from gate_peak down to nf_dsb_estimate are the project's own, from the design reviews
(doc/design_review.rst), and the last three belong to the drawn blocks' own configurations. Every
open row stands in `signoff/pending` with its reason, and `doc/failures.md` keeps each failure
met on the way. The four planted faults of demod and the quad's layout fault were caught in the
run on 4167501: bb_fb's feedback capacitors at a tenth of their width miss bb_high_edge (0.96 MHz),
the RC-CR's Q-arm resistors at half length miss loopback_phase in the model (2.22 dB at ss_cold),
the I channel's OTA bias left open misses loopback_channel_gain (-9.56 dB at ss_cold), the rising
edge of test_mode alone rerunning the settle fails sequencer_bench (4498 failures), and the quad's
m3 drains on the wrong track fail LVS. The two loopback faults now name the typical rows
loopback_tt and loopback_phase_tt, which hold the same figures at tt. In the run on f4d743d the
feedback capacitors missed bb_high_edge (0.96 MHz), the short Q-arm resistors loopback_phase_tt
(1.95 dB), test_mode's rising edge sequencer_bench (4498 failures), and the I channel's open OTA bias
loopback_tt (-9.22 dB).

blocker_drop is unmet at every corner. Its analysis, the bound on the gate swing and the candidate
table are in doc/carrier_analysis.md, and this pass's three recorded attempts in doc/failures.md.
Most of the drop is an I/Q split that the carrier makes, not a loss of the wanted sideband: of the
complex output I + jQ (`.ci/run` on 4167501), the wanted component falls 0.96, 0.38, 1.02 and 1.14 dB at tt, ss_cold,
ss_hot and ff_hot (wanted_drop_db), while the image rises from -12.3 to +9.5 dB of gain at tt.
The figure scatters by a few tenths of a dB from run to run of the same circuit: the `make check`
on 16deb77, whose blocker bench took the carrier's alignment from a transistor run of its own,
gave 1.78, 2.15, 1.97 and 2.08 dB, and the run of 1c6a2ea's blocker deck at tt, with the phase
from the model on the LO runs of a 10 ps step, 1.99 dB.
The figures printed beside the rows, from `.ci/run` on 4167501, before the limiters:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| carrier phase of the alignment with I, from the carrier model (deg) | 19.1 | 14.6 | 23.6 | 25.3 |
| baseband input noise at 2 MHz, .noise (nV/rtHz) | 3.81 | 2.90 | 4.62 | 4.75 |
| noise of the switch path, two switches in series (nV/rtHz) | 1.50 | 1.31 | 1.94 | 1.63 |
| vb_lo, vcm_rf (V) | 0.894, 0.311 | 0.917, 0.244 | 0.763, 0.140 | 0.827, 0.322 |
| LO swing at the I and Q gates, peak to peak (V) | 1.29, 1.35 | 1.14, 1.50 | 1.46, 1.16 | 1.47, 1.18 |
| switch conduction angle, I/Q overlap (deg) | 181, 91 | 181, 91 | 182, 90 | 182, 91 |
| model gain I, Q (dB) | 26.54, 26.67 | 25.00, 25.78 | 26.86, 26.33 | 27.36, 26.83 |
| transistor gain I, Q (dB) | 26.50, 26.66 | 24.90, 25.76 | 26.82, 26.33 | 27.34, 26.83 |
| blocker drop, carrier at I, at Q, at the model's worst phase off them (dB) | 1.56, 2.21, 1.65 | 1.54, 1.47, 1.55 | 2.07, 1.52, 1.75 | 2.15, 1.73, 1.94 |
| model loopback error over tag phase (dB) | -0.17 to 0.02 | -0.58 to 0.25 | -0.03 to 0.49 | -0.28 to 0.24 |
| injection angles from the I axis, Q path and I path (deg) | 80.0, 17.5 | 78.2, 33.9 | 80.2, 3.7 | 83.3, 0.2 |

The project row nf_dsb_estimate carries the 50 ohm source at 290 K in both sidebands to the mix
nodes with a fixed 3.2 dB, under the lowest conversion of the run (tone gain less baseband gain,
3.29 dB at ss_cold), and adds the baseband's input noise and the noise of two switches in series
at the corner's temperature. The model's noise_figure row takes the conversion from block runs at
each corner and reads 0.3 to 1.5 dB lower. Both are estimates from `.noise`, since ngspice has no
periodic noise analysis.

The drawn core (`make picture`): one quad, the RC-CR network and the injection cell with its two
limiters under the switch pairs and its reference at the bottom:

![Drawn core](doc/core.png)

## Loopback

The datasheet gives the tester's procedure: test_mode before enable, the Q-path window for the
16 clock cycles from ready and the I-path window for the next 16, a least-squares fit of DC,
slope and the 2 MHz tone with its harmonics to the 15th over each window, and each channel's gain
solved from both windows over the constant of 1.42 mV, between 19 and 31 dB.
`benches/procedure.py judge` applies it to a record, and `make loopback-cases` records three
parts from the loopback bench at tt (100 MS/s, 12 bits), which tests/test_procedure.py judges:

| Record (make loopback-cases on f4d743d's circuit) | G_I (dB) | G_Q (dB) | Verdict |
|---|---|---|---|
| good part | 26.00 | 26.25 | pass |
| I channel's OTA bias open | -11.70 | 26.21 | fails on I |
| Q channel's OTA bias open | 26.01 | -9.46 | fails on Q |

The procedure's windows from ready and the bench's windows from key_i agree: on the circuit of
f5529d2 the procedure gave 26.21 and 26.54 dB where the loopback bench gave 26.22 and 26.54 dB.

The lo_tolerance bench runs the loopback with the LO 1 dB low and, after a step of the LO source
at an LO zero crossing, 1 dB high, in one external-tone run (3.6 us) and one injection run
(6.8 us), each fit taking one IF period at least 0.45 us after the step. On the circuit of
f5529d2 at tt its stepped figures for the LO 1 dB high (I +0.78, Q +0.95 dB) stand within 0.07 dB
of a separate loopback run with the LO 1 dB high from the start (+0.73 and +0.88 dB).

| Loopback error with the LO 1 dB off (dB), worst channel | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| RC and MIM branches from the LO pins and the gates (before) | -1.23 | +1.32 | -1.46 | -1.38 | signoff sim on f5529d2's circuit |
| limiters, schematic in the chain, constants 1.42 mV | -0.24 | +0.56 | +0.77 | -0.76 | signoff sim on the limiter's schematic (44a4772 with the chain of 40fda89) |
| limiters, drawn (the circuit) | -0.27 | -0.57 | -0.47 | +0.33 | .ci/run on f4d743d |

## Model

`model/` holds a model of the chain that reads like its equations (`model/demod_model.py`). The
chain is taken in its differential half circuit: the front end is a Norton source into the RF node,
and each quad joins the RF node to its mix node through the two conductances that its gates set,
so both quads load the same RF node and share its charge. Every node is a sum of components at
f_IF + k f_LO (k from -20 to 20), each switch conductance couples them through its Fourier
coefficients, and the baseband carries the mix-node difference to the output. The noise figure
takes the port at 290 K in both sidebands, the switches' thermal noise modulated by their
conductance at the corner's temperature, and the baseband's input noise from `.noise`. It is an
estimate, since ngspice has no periodic noise analysis. The loopback keys the injection's Norton
current at 2 MHz, which splits it into two sidebands of 1/pi each, and turns its carrier phase
over 1000 seeded random tag phases.

The model bench (`model/bench.py`, bench `model`) takes every parameter from block runs at the
corner, through the header and netlist that signoff gives it:

| Deck | Gives |
|---|---|
| benches/model_frontend.sp | the front end's open-circuit voltage and impedance at the RF pins, with the quads held off, on the grid |
| benches/model_lo.sp | the gate voltages of both quads (DC and seven harmonics) and the injection's Norton current, on the real LO drive |
| benches/model_switch.sp | one switch's conductance against its gate voltage, its terminals at vcm_rf |
| benches/model_baseband.sp | the baseband's transfer at 2 MHz, its mix-node admittance on the grid and its input noise |
| benches/tone.sp | one transistor run of the whole chain, for model.gain_error_db |

No curve is fitted to the chain's output. The bench took about 2.5 minutes per corner.

### Records on the model

`make model-records` runs the model bench at the four corners and at tt from -40 to 85 C, runs
the carrier record (`benches/records.toml`, bench `carrier`), and writes the tables below from
their parameter files (`model/records.py`).

Tag replies at 1000 seeded random carrier phases, from `make model-records` on commit 843f93c
(the model bench's parameter files at each corner). The gain is the output over the available
source voltage of the reply's envelope, so an ideal quadrature receiver gives an RSS equal to its
single-sideband gain at every phase:

| Corner | SSB gain I, Q (dB) | I/Q phase error (deg) | RSS gain over tag phase (dB) | RSS spread (dB) | spread of the I/Q angle less the tag phase (deg) |
|---|---|---|---|---|---|
| tt | 27.89, 28.19 | 0.09 | 27.83 to 28.16 | 0.33 | 2.18 |
| ss_cold | 26.87, 27.68 | 0.26 | 26.79 to 27.67 | 0.88 | 5.77 |
| ss_hot | 28.33, 28.14 | 0.04 | 28.08 to 28.30 | 0.22 | 1.43 |
| ff_hot | 28.64, 28.45 | 0.30 | 28.40 to 28.60 | 0.21 | 1.36 |

The RSS moves with the phase only by the two channels' gain difference, which is largest at
ss_cold (0.8 dB).

The noise figure from the same run, at the four corners and at tt from -40 to 85 C (`signoff sim
... model --at temp=...`):

| Run | Temperature (C) | NF I (dB) | NF Q (dB) | switch share | baseband share |
|---|---|---|---|---|---|
| tt | 27 | 11.15 | 10.72 | 0.26 | 0.66 |
| ss_cold | -40 | 10.24 | 9.13 | 0.30 | 0.61 |
| ss_hot | 85 | 12.10 | 12.40 | 0.23 | 0.71 |
| ff_hot | 85 | 11.88 | 12.19 | 0.22 | 0.71 |
| tt | -40 | 9.92 | 9.56 | 0.26 | 0.64 |
| tt | 0 | 10.67 | 10.27 | 0.26 | 0.65 |
| tt | 50 | 11.56 | 11.10 | 0.27 | 0.66 |
| tt | 85 | 12.18 | 11.67 | 0.27 | 0.67 |

The shares are of the I channel's output noise; the rest is the port's noise in the other
harmonic bands and in the two main sidebands.

The carrier record (`model/carrier.py`, `model/carrier_record.py`) keeps every node of the RF
side, since the carrier is too large for the half circuit. The front end and each baseband are
linear two-ports from AC runs in differential and common mode, each switch is a table of its
channel current against its gate and both terminals (a DC sweep of the drawn quad, -0.6 to 2.0 V
in 20 mV steps), and Newton's method finds the periodic state under the carrier at f_LO by
harmonic balance. The tone's gain is then taken about that state, with the carrier aligned with
I and then with Q, as in the blocker bench. The baseband stays linear in this model. Worst
channel's drop in dB, from the carrier run of `make model-records` on commit d2a7290:

| Corner | gain I, Q (dB) | -20 dBm | -15 dBm | -10 dBm | -5 dBm | 0 dBm | +5 dBm |
|---|---|---|---|---|---|---|---|
| tt | 27.84, 28.14 | 0.11 | 0.34 | 1.18 | 2.48 | 6.79 | 12.85 |
| ss_cold | 26.58, 27.41 | 0.21 | 0.34 | 0.90 | 2.44 | 6.07 | 11.12 |
| ss_hot | 28.07, 27.87 | 0.23 | 0.37 | 0.77 | 2.19 | 7.47 | 17.13 |
| ff_hot | 28.53, 28.33 | 0.16 | 0.35 | 1.24 | 2.49 | 7.44 | 15.54 |

Against the blocker bench on transistors (2.60, 2.65, 2.51 and 2.59 dB at -5 dBm, 6.26, 6.54,
6.74 and 6.13 dB at 0 dBm), the model is within 0.3 dB at -5 dBm and within 1.3 dB at 0 dBm.
Since its baseband is linear, the drop comes from the switches and the mix nodes and not from the
OTA. At +5 dBm the RF pins swing from about 0 to 1.6 V at tt; the switches' junctions are in the
table only as far as they carry the channel's current, so the +5 dBm figures are the least sure.
The model runs the loopback and the tag phase small-signal only.

## Sequencer

rx_seq is verified in Icarus by two benches, both run by `logic/bench.py` (bench `logic`,
`make logic-bench`, about 1 s). `logic/tb_rx_seq.sv` compares every output on every cycle with a
cycle-counting model of the sequence written in the bench: wake-up, the reset length, ready, key
at 2 MHz only in test mode, two rising and two falling test_mode edges with ready high, edges
during the settle, enable dropped at 11 points of the sequence, and 20,000 cycles of random
enable and test_mode activity with 124 resets at random points (seed 1867). It printed
failures = 0. `logic/tb_rx_seq_reset.sv` starts three copies (clock running, held low, unknown)
with their inputs unknown and rst_n low, and samples every output for X or Z 651 times through
release, wake-up and both test_mode edges. It printed reset_unknowns = 0.

`logic/flow.py` (bench `flow`, `make flow`, about 1.5 minutes with two threads) takes rx_seq
through the stock OpenROAD flow on sky130hd (`logic/flow/config.mk`, `constraint.sdc`): 16 MHz,
port delays of 20% of the period, and a 5% derate. It then times the routed design with the
flow's SPEF in OpenSTA, one Liberty view at a time (ss_n40C_1v60 and ff_n40C_1v95), and counts
the router's violations, the antenna violations and KLayout's DRC markers. The slow view at
-40 C is the slower at 1.60 V on this layout (47.17 against 47.55 ns of setup slack at
ss_100C_1v60). The flow's `make lvs` is not run, as it fails as installed.

## Recorded runs on transistors

The tone bench's deck from `make check` on 16deb77 at tt, run again with the maximum step changed
(a copy of signoff's run deck for each step, with its start-up file; a step of exactly 20 ps
stops ngspice with "timestep too small" at the clock's fall at 93.75 ns, so 19.9 ps stands for it):

| Figure | 19.9 ps | 60 ps | 80 ps | 100 ps |
|---|---|---|---|---|
| gain I (dB) | 26.488 | 26.496 | 26.511 | 26.567 |
| gain Q (dB) | 26.631 | 26.664 | 26.699 | 26.781 |
| phase error (deg) | 0.707 | 0.700 | 0.723 | 0.670 |
| gate peak (V) | 1.563 | 1.563 | 1.560 | 1.556 |
| run time alone on the machine (s) | 356 | 121 | 105 | 90 |

60 ps stays within 0.05 dB and 0.2 degrees of 19.9 ps, and 80 ps does not (0.068 dB on Q), so the
benches keep the 60 ps step. `make step-check` runs the same comparison of 60 and 19.9 ps.

The sweep below was run on the first cut, before the later baseband, bias and LO changes.

The conduction-angle sweep at typical (`make sweep-angle`), which sets the offset resistor roff
between the replica's gate and vb_lo. The string's total length is held, so vcm_rf stays put:

| roff (squares) | vb_lo (V) | conduction (deg) | I/Q overlap (deg) | gain (dB) | phase error (deg) | drop, -5 dBm (dB) |
|---|---|---|---|---|---|---|
| 2.2 | 1.070 | 180 | 89 | 27.51 | 0.39 | 1.06 |
| 11.3 | 1.014 | 171 | 79 | 28.54 | 0.46 | 1.13 |
| 22.6 | 0.944 | 158 | 67 | 29.75 | 0.49 | 3.28 |
| 45.2 | 0.804 | 130 | 40 | 31.68 | 0.20 | 7.99 |

Narrower windows raise the gain, but the carrier then takes the overdrive, so the design keeps the
smallest offset, 2.2 squares (about 22 mV).

### Carrier sweep

This sweep was run before the LO redesign (20 um switches with the high-impedance RC-CR); the
present circuit's levers are the carrier study of doc/carrier_analysis.md. The blocker bench at
its two worst corners over the levers of the carrier analysis
(doc/carrier_analysis.md), each on an edited copy of the project (`make sweep-carrier`). Each cell
gives the worst channel with the carrier aligned with I, then with Q. The reference gain is the
run without carrier at ss_cold. The first nine rows come from the whole sweep on the circuit before
the CMFB degeneration was halved. The LO rows were then run again with the blocker's LO edited as
meant (`python3 benches/sweep.py carrier 0 9 10 3`, on the circuit before the coupling MIM was
retrimmed, which is unkeyed in the blocker bench), since the whole sweep had
varied the loopback's LO by mistake, and gave the same "as designed" figures to the last digit.
The last three rows came from a third run (`python3 benches/sweep.py carrier 11 12 13`), in which
the switch width was changed in the drawn quad (its GDS drawn again) and in its schematic alike.
Two levers of the analysis were not run: a gate bias that follows each quad's own mix-node common
mode, which needs a new bias circuit, and a higher-impedance RC-CR, which needs the bench's LO
L-match designed again for each case.

| Lever | ss_cold, carrier on I / Q (dB) | ff_hot, carrier on I / Q (dB) | Worst (dB) | Reference gain I / Q (dB) |
|---|---|---|---|---|
| as designed | 1.76 / 2.65 | 2.59 / 2.14 | 2.65 | 26.73 / 27.60 |
| no common-mode hold capacitors | 1.85 / 8.33 | 5.27 / 6.98 | 8.33 | 26.73 / 27.60 |
| no mix-node DC resistors | 1.94 / 2.86 | 2.78 / 2.33 | 2.86 | 26.88 / 27.72 |
| neither (the first cut's mix node) | failed (whole sweep); 1.91 / 8.51 (second run) | 5.45 / 7.25; 5.73 / 7.25 | 8.51 | 26.89 / 27.73 |
| differential hold halved, 7 pF | 1.83 / 2.24 | 2.67 / 2.62 | 2.67 | 26.75 / 27.62 |
| no differential hold (common-mode hold only) | 1.82 / 2.70 | 2.40 / 2.17 | 2.70 | 26.78 / 27.65 |
| vcm_rf from the replica follower, no buffer | 1.73 / 2.63 | 2.44 / 2.14 | 2.63 | 26.73 / 27.60 |
| OTA of the first cut | 1.67 / 2.70 | 2.35 / 2.14 | 2.70 | 26.93 / 27.78 |
| narrower conduction, roff 11.3 squares | 3.50 / 3.12 | 2.74 / 2.44 | 3.50 | 27.95 / 28.73 |
| LO 2 dB stronger (gate swing) | 0.94 / 1.57 | 1.83 / 1.82 | 1.83 | 25.64 / 26.56 |
| LO 2 dB weaker (gate swing) | failed | 3.15 / 3.72 | 3.72 | 29.33 / 29.17 |
| wider conduction, roff 0.5 squares | 1.64 / 2.56 | 2.58 / 2.08 | 2.58 | 26.50 / 27.39 |
| narrower switches, 10 um | 1.92 / 2.62 | 2.31 / 1.97 | 2.62 | 27.91 / 28.61 |
| wider switches, 22.5 um | 1.60 / 2.35 | 2.51 / 2.14 | 2.51 | 25.14 / 26.23 |

"failed" means that the bench gave no figure: the run at ss_cold stopped in its measurement
(measure.py), and the whole sweep's reason for the other was not kept. The common-mode hold is the
part that matters: without it the channel in quadrature loses 7 to 8.5 dB. Once it is there, moving
the differential hold, the ties, the vcm_rf buffer or the OTA changes the drop by a few tenths of a
dB, as do wider conduction and the switch width in either direction, while narrower conduction
makes it worse (3.50 dB). Only the gate swing moves it far: 2 dB more LO takes the worst case from
2.65 to 1.83 dB, at a cost of 1.1 dB of gain.

### Crossings

Each block's shortest bench at the crossings that the four corners leave out (`make crossings`,
1355 s beside other runs, on commit 1c6a2ea, whose circuits are those of `make check` on 16deb77
with the pads protected). Res and cap are set apart from a header of the project's own, since
signoff's corners move them together.

| Crossing | Process | vdd (V) | Temperature (C) | Res | Cap |
|---|---|---|---|---|---|
| ss_cold_rlow_clow | ss | 1.62 | -40 | low | low |
| ff_hot_1v62_rlow_clow | ff | 1.62 | 85 | low | low |
| ff_hot_1v62_rhigh_chigh | ff | 1.62 | 85 | high | high |
| tt_rhigh_clow | tt | 1.8 | 27 | high | low |
| tt_rlow_chigh | tt | 1.8 | 27 | low | high |
| ss_cold_rhigh_clow | ss | 1.62 | -40 | high | low |
| ff_hot_rlow_chigh | ff | 1.98 | 85 | low | high |

| Figure | Limit | ss_cold_rlow_clow | ff_hot_1v62_rlow_clow | ff_hot_1v62_rhigh_chigh | tt_rhigh_clow | tt_rlow_chigh | ss_cold_rhigh_clow | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|---|
| baseband.headroom_mv | at least 100 | 228.8 | 491 | 491.2 | 497.9 | 496.2 | 230.3 | 751.7 |
| baseband.sat_margin_mv | at least 0 | 78.59 | 22.35 | 7.584 | 82.97 | 71.75 | 61.44 | 68.04 |
| baseband.low_edge_khz | at most 40 | 30.05 | 25.26 | 12.09 | 20.69 | 22.11 | 22.11 | 20.52 |
| baseband.high_edge_mhz | at least 3 | 10.7 | 7.152 | 6.983 | 8.803 | 7.625 | 10.66 | 6.482 |
| baseband.bb_noise_nv |  | 3.105 | 4.878 | 4.708 | 3.789 | 3.867 | 2.959 | 4.653 |
| stability.pm_diff_deg | at least 60 | 67.98 | 76.02 | 81.42 | 75.98 | 77.24 | 69.14 | 81 |
| stability.pm_cm_deg | at least 45 | 72.72 | 77.26 | 85.88 | 74.86 | 74.83 | 74.61 | 75.5 |
| stability.pm_vcm_deg | at least 45 | 60.46 | 72.47 | 47.18 | 46.84 | 50.86 | 47.12 | 50.33 |
| wakeup.wake_us | at most 5 | 0.8005 | 0.721 | 1.145 | 0.7734 | 0.9489 | 0.6384 | 0.6681 |
| wakeup.bias_us | at most 0.95 | 0.7869 | 0.882 | **1.011** (missed) | 0.7662 | 0.8382 | 0.7737 | 0.8298 |
| wakeup.ipd_ua |  | 0.000187 | 0.2908 | 0.2904 | 0.003124 | 0.003124 | 0.0001869 | 0.5092 |
| quad.ron_ohm | at most 180 | 51.03 | 67.89 | 72.15 | 63.39 | 62.51 | 50.08 | 73.41 |
| rccr.iq_phase_deg | 87 to 93 | 88.87 | 89.06 | 90.31 | 89.45 | 89.74 | 89.38 | 89.78 |
| rccr.split_db |  | 2.374 | 1.829 | -3.001 | -0.3033 | -0.2497 | -0.04079 | -0.5466 |
| inject.on_off_db | at least 38 | 45.54 | 43.79 | 42.7 | 43.6 | 45.84 | 44.22 | 46.41 |
| inject.ron_ohm |  | 808.2 | 1050 | 1437 | 1084 | 867.9 | 1000 | 867.4 |
| inject.vcm_rf_v |  | 0.06035 | 0.2453 | 0.5164 | 0.4247 | 0.1889 | 0.2488 | 0.328 |
| loopback.error_db | -1 to 1 | 0.1918 | -0.3193 | -0.6851 | **-1.101** (missed) | **1.023** (missed) | -0.7769 | 0.7074 |
| loopback.channel_error_db | -1 to 1 | 0.5865 | -0.5811 | **-1.091** (missed) | **-2.156** (missed) | **1.578** (missed) | **-1.698** (missed) | **1.225** (missed) |
| loopback.channel_gain_min_db | at least 19 | 26.16 | 25.49 | 22.91 | 24.35 | 27.26 | 23.79 | 27.53 |

Each bench ran once per crossing with the drawn cells extracted (capacitance only), no mismatch
and seed 1, and ipd_ua is taken at the crossing's own temperature. The misses stand in
`signoff/pending`. The loopback where res and cap move apart reads -1.10 dB at tt with res high
and cap low and +1.02 dB with res low and cap high, which the RC replica of DR5 cannot cancel, and
each channel's error spreads further there (-2.16 to +1.58 dB), since the I path is taken from the
gates and follows the RC-CR's split. At ff, 1.62 V and 85 C with res and cap high the loopback
now reads -0.69 dB (-5.16 dB on the circuit before the LO redesign), while its worse channel
reads -1.09 dB where the RC-CR's I/Q split reaches -3.0 dB; the bias settles there in 1.011 us.

The pins record (`make pins`, with the deck and circuits of commit e04ba4e) runs the
chain with the LO 1 dB high and the 0 dBm carrier at the four corners and at that crossing:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff, 1.62 V, 85 C, res and cap high |
|---|---|---|---|---|---|
| lo_p, lowest and highest (V) | -1.15, 2.94 | -1.14, 2.99 | -1.23, 2.77 | -1.18, 2.85 | -1.08, 3.13 |
| rf_p, lowest and highest (V) | 0.05, 0.79 | 0.01, 0.71 | -0.13, 0.61 | 0.05, 0.78 | 0.23, 1.03 |
| gate peak against vss (V) | 1.64 | 1.74 | 1.59 | 1.65 | 1.88 |
| gate over the lower terminal (V) | 1.57 | 1.66 | 1.72 | 1.60 | 1.55 |
| peak diode conduction, RF pins (uA) | 0 | 0 | 0.0011 | 0 | 0 |
| peak diode conduction, LO pins (uA) | 0.0011 | 0.0000013 | 0.10 | 0.069 | 0.76 |
| LO pins' conduction in power-down, before enable (uA) | 0.69 | 0.0056 | 6.5 | 7.2 | 9.8 |

Every gate stays under 1.95 V and every diode under 1 uA once the chain is enabled; in
power-down, with vb_lo at vss, the LO pins' vss stacks conduct up to 9.8 uA (signoff/pending).

### Blocker in mismatch

Run before the LO redesign and not run again. The blocker bench over ten mismatch samples at ss_cold, its worst corner (`make
blocker-mismatch`, 46 min 41 s beside other runs; the target exits non-zero because the rows
miss). The nominal run gave 2.65 dB.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| drop, worst channel (dB) | 2.25 | 2.75 | 0.14 |
| drop, carrier on I (dB) | 1.59 | 1.81 | 0.08 |
| drop, carrier on Q (dB) | 2.25 | 2.75 | 0.14 |
| reference gain I (dB) | 23.51 | 26.97 | 1.04 |
| reference gain Q (dB) | 26.66 | 27.74 | 0.37 |
| 2 fLO ripple at the OTA gates (mV) | 5.12 | 5.33 | 0.08 |

Mismatch moves the drop by a few tenths of a dB, so it does not change the picture. The spread of
the I channel's gain without carrier (one sample at 23.5 dB) is wider than the tone bench's
mismatch run suggests, and is still 5.5 dB above the 18 dB row.

## Building and checking

The project needs `signoff`, this machine's sign-off command, as well as ngspice 45, Icarus
Verilog 13, GNU make, Python 3 with NumPy, and for the sequencer's flow Yosys 0.69, OpenROAD and
the stock OpenROAD flow under `$FLOW_HOME`, and KLayout 0.30. The sky130A kit is found under
`$PDK_ROOT`. The datasheet's plots (`make plots`) also need Matplotlib, which CI does not use.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

```
make check     # builds the sequencer and the drawn core, then runs signoff run whole on each configuration in signoff/
make test      # tests of the measurement scripts, the model, the sequencer bench and the flow script
```

`make` alone builds the co-simulated sequencer and the GDS of the drawn core (`make layout`,
from layout/core.py), `make sim` runs the tone bench at typical and prints its figures, and
`.ci/run` does all of it from a clean clone. `make logic-bench` and `make flow` run the
sequencer's bench and flow alone. The recorded runs outside CI are `make model-records`,
`make carrier-study`, `make lo-power`, `make pins`, `make sequence`, `make step-check`,
`make sweep-angle`, `make sweep-carrier`, `make crossings`, `make blocker-mismatch` and
`make loopback-cases` (the procedure's test records, which are committed). `make plots` draws the datasheet's plots from `make model-records`
and `make check`, and `make picture` renders doc/core.png.

`.ci/run` on a clean clone of f4d743d with an empty HOME ran with `make crossings` beside it
at low priority (stopped unfinished after 50 minutes). It took 4293 s in all and ended with
exit status 1 at demod, whose spec group took 3720 s: the
drawn limiters slow every chain transient (receive mode about 1.2 times and test mode about 2.7
times, doc/failures.md), the new lo_tolerance bench adds a 3.6 us and a 6.8 us transient at each
corner, and the tone bench's runs at the four corners timed out at 20 minutes among the blocker's
24 transients. Against that, the tone, blocker and external-tone runs now end at 2.6 us and fit
one IF period after the release (at tt within 0.006 dB and 0.08 degree of the two-period fit on
the same waveform), and the planted loopback faults run the typical rows loopback_tt and
loopback_phase_tt instead of every corner. The runs before the limiters took 31 min 31 s
(4167501) and 32 min 40 s (f5529d2). `.ci/run` on a clean clone of 1f895e1 with an empty HOME,
with the tone bench's time-out at 45 minutes and no other simulation beside it, took 2708 s in all
(demod's spec group 2277 s, its planted faults 280 s) and exited 0, so the 30 minutes aimed at
are still missed.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block: mixer_quad, lo_rccr, inject, bb_fb, bb_ota, bias_gen, and demod above them |
| `layout/` | core.py, the klayout.db script that draws mixer_quad, lo_rccr and inject |
| `logic/` | rx_seq.sv, the co-simulation wrapper, the self-checking bench and the reset test with bench.py that runs them, and the OpenROAD flow (flow/ and flow.py) |
| `model/` | the chain's model (demod_model.py), its bench (bench.py), the carrier model and its record bench, the LO network from the bench source to the gates (lo_network.py), the carrier study of candidate LO paths and biases (carrier_study.py), and records.py |
| `benches/` | ngspice decks, the model's block decks (model_*.sp), the shared bench networks, chain.py (benches of several transients), runner.py (the ngspice runs that chain.py and the model share), measure.py (the fits), sweep.py and crossings.py (recorded runs), mismatch.toml (the blocker mismatch run), lo_power.sp and pins.sp (where the LO power goes, and the pins' levels and protection), and records.toml (the carrier record, the carrier study, the LO power and the pins) |
| `signoff/` | demod.toml, quad.toml, rccr.toml, inject.toml, the locked demod.limits.toml and the pending list |
| `tests/` | tests of measure.py, the model and its bench, the sequencer bench and the flow script; `tests/cases/` holds the decks that they run, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review table, design failures, the carrier analysis, plots.py and the plots it draws, and the drawn core's picture |
