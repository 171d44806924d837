# UHF RFID receive demodulator: datasheet

The IP is the quadrature receive demodulator of a single-chip UHF RFID reader on SKY130 (sky130A).
The reader's own carrier and the tag's reply arrive together at a 50 ohm antenna port. A 1:4 balun
and the bond wires bring them to two passive NMOS switching quads, I and Q, which carry no DC
current. A differential +4 dBm LO at the carrier frequency reaches the quads' gates through an
off-chip L-match and an on-chip RC-CR network, which gives the four phases. Each quad drives an
AC-coupled, capacitive-feedback baseband stage with a fast-settle reset, so the reply appears at
the differential I and Q outputs and the carrier's own downconverted DC is blocked. In test mode a
keyed copy of the LO is injected at the mixer input, so that a tester with only an LO and the
digital pins can measure the receive gain. A small sequencer, rx_seq, times the wake-up and keys
the injection.

## Block diagram

```
 50 ohm   balun 1:4    bond wire+pad            +--------+   Cin  +-----------+
 port ---- (board) ---- (package) -- rf_p/n --+--| quad I |--||----| bb_ota I  |--- bbi_p/n
                                      ^      |  +--------+        | + bb_fb   |
                                      |      |      ^ lo_i        +-----------+
                               inject-+      |  +--------+   Cin  +-----------+
                             (MIM div)|      +--| quad Q |--||----| bb_ota Q  |--- bbq_p/n
                                      |         +--------+        | + bb_fb   |
 LO +4 dBm -- balun -- L-match -- lo_p/n --+--> lo_rccr ---> lo_i, lo_q (to quads)
                        (Q 30)             +--> inject (keyed tap)
 iref (10 uA) --> bias_gen --> ib_ota, ib_cmfb, vcm_rf, vb_lo, vocm     rx_seq --> pd, bb_rst, key
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_p, rf_n | in | RF input from the bond wires, biased on chip at vcm_rf (0.14 to 0.32 V over the corners) |
| lo_p, lo_n | in | LO from the off-chip L-match, biased on chip at vb_lo (0.76 to 0.92 V); swings beyond both rails |
| bbi_p, bbi_n, bbq_p, bbq_n | out | differential I and Q baseband, common mode at vdd/3, each pin loaded by at most 1 pF |
| iref | in | 10 uA reference current into the bias tree |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | rx_seq: 16 MHz clock |
| rst_n | in | rx_seq: asynchronous reset, active low |
| enable | in | rx_seq: receive enable, synchronised inside |
| test_mode | in | rx_seq: loopback test mode, synchronised inside |
| ready | out | rx_seq: the outputs have settled |

pd, bb_rst and key run from rx_seq to the demodulator on chip. After reset rx_seq holds pd = 1,
bb_rst = 1 and key = 0. Three clock cycles after enable rises (two for the synchroniser), pd falls
and the baseband reset is held for 24 cycles (1.5 us), and ready rises 16 cycles later, so the
whole wake-up takes 43 cycles (2.7 us). Each change of test_mode while enabled drops ready and
runs the same settle again. In test mode key is a 2 MHz square wave (4 cycles high, 4 low) that
starts high with the settle, and outside test mode key is 0. Dropping enable returns every output
to its reset state 3 cycles later.

## Electrical characteristics

Every figure below comes from one run of the whole sign-off, `.ci/run` on commit 4167501, at
four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high),
ss_hot (ss, 1.62 V, 85 C, low) and ff_hot (ff, 1.98 V, 85 C, low). The worst figure is the one
nearest its limit. "Extracted" means the whole chain with the drawn quads, RC-CR and injection
taken from their layout (capacitance only) and the bias, baseband and OTA as schematics with
junction areas and wire loads. "Schematic" means a bench with no drawn block, and "model" the
Python model with its parameters from block runs at the corner. Gains are the differential
baseband amplitude at 2 MHz over the available source voltage of the 50 ohm port, with a -40 dBm
tone 2 MHz above a 915 MHz LO of +4 dBm. The RF and LO pads carry the protection below.

| Parameter | Limit | Worst | At | Range over corners | Source |
|---|---|---|---|---|---|
| Conversion gain, each channel | at least 18 dB | 24.90 dB | ss_cold | 24.90 to 27.34 dB | extracted |
| I/Q phase error | within 5 deg | 0.95 deg | ss_cold | 0.70 to 0.95 deg | extracted |
| I/Q phase error, mean +/- 3 sigma of 10 mismatch samples | within 5 deg | 3.51 deg | ss_cold | -1.42 to 3.51 deg (tt and ss_cold) | extracted |
| Gain drop with a -5 dBm carrier at the LO frequency | at most 1 dB | **2.15 dB, not met** | ff_hot | 1.55 to 2.15 dB | extracted |
| Gain drop with a 0 dBm carrier (goal) | at most 1 dB | **4.21 dB, not met** | ff_hot | 3.71 to 4.21 dB | extracted |
| Loopback gain less external-tone gain | within 1 dB | -0.29 dB | ff_hot | -0.29 to 0.15 dB | extracted |
| Loopback error, worst over 1000 tag phases | at most 1 dB | 0.58 dB | ss_cold | 0.17 to 0.58 dB | model |
| Model gain less transistor gain, worse channel | within 0.5 dB | 0.10 dB | ss_cold | 0.02 to 0.10 dB | model and extracted |
| DSB noise figure at 2 MHz, estimate from .noise | at most 16 dB | 13.79 dB | ss_hot | 11.51 to 13.79 dB | model |
| Wake-up, enable to output common mode within 10 mV, no LO | at most 5 us | 0.88 us | ss_cold | 0.66 to 0.88 us | schematic |
| Bias settling, vb_lo and vcm_rf within 1 mV of final | at most 0.95 us | 0.83 us | ff_hot | 0.80 to 0.83 us | schematic |
| Supply current in receive mode | at most 1.5 mA at tt | 1.41 mA | tt | | schematic |
| Power-down current at 85 C (goal) | at most 1 uA | 0.51 uA | ff_hot | 0.012 to 0.51 uA | schematic |
| Baseband -3 dB band, low edge | at most 40 kHz (25 kHz at tt) | 27.7 kHz | ss_hot | 17.4 to 27.7 kHz | schematic |
| Baseband -3 dB band, high edge | at least 3 MHz | 7.55 MHz | ff_hot | 7.55 to 9.13 MHz | schematic |
| Phase margin, baseband differential loop | at least 60 deg | 68.3 deg | ss_hot | 68.3 to 79.0 deg | schematic |
| Phase margin, baseband common-mode loop | at least 45 deg | 74.4 deg | ff_hot | 74.4 to 75.7 deg | schematic |
| Phase margin, vcm_rf buffer | at least 45 deg | 47.3 deg | ss_cold | 47.3 to 65.0 deg | extracted |
| Switch gate peak against vss | at most 1.95 V | 1.66 V | ss_cold | 1.47 to 1.66 V | extracted |
| Switch gate peak against its source or drain | at most 1.95 V | 1.42 V | ss_cold | 1.22 to 1.42 V | extracted |
| The same under the -5 dBm carrier | at most 1.95 V | 1.58 V | ss_cold | 1.41 to 1.58 V | extracted |
| Peak conduction of any pad protection diode, LO and carriers up to 0 dBm | at most 1 uA | 0.042 uA | ss_hot | under 0.001 to 0.042 uA | extracted |
| 2 fLO ripple at the OTA gates, -5 dBm carrier | at most 20 mV | 6.5 mV | ss_cold | 6.0 to 6.5 mV | extracted |
| OTA tail headroom | at least 100 mV | 230 mV | ss_cold | 230 to 752 mV | schematic |
| Least saturation margin of the OTA and CMFB | at least 0 mV | 47.8 mV | ss_hot | 47.8 to 83.3 mV | schematic |
| Switch on-resistance (quad alone) | at most 180 ohm | 79.1 ohm | ss_hot | 50.1 to 79.1 ohm | extracted quad |
| RC-CR I/Q phase difference (RC-CR alone) | 87 to 93 deg | 89.00 deg | ff_hot | 89.00 to 90.13 deg | extracted RC-CR |
| Injection keyed over idle (injection pair alone) | at least 38 dB | 41.7 dB | ss_hot | 41.7 to 45.6 dB | extracted injection |
| Sequencer bench failures | 0 | 0 | RTL | | Icarus |
| Sequencer unknown outputs after reset | 0 | 0 | RTL | | Icarus |
| Sequencer setup slack, 5% derate | at least 0 ns | 47.40 ns | ss_n40C_1v60 | | OpenROAD flow, OpenSTA |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.20 ns | ff_n40C_1v95 | | OpenROAD flow, OpenSTA |
| Sequencer routing and DRC violations | 0 | 0 | | | OpenROAD flow, KLayout |

The last three lines of the analog part come from the drawn blocks' own sign-off configurations
(quad, rccr and inject), run in the same `make check`.

## Pad protection

The RF and LO pins need the protection that a pad ring places, and the benches carry it as kit
ESD diodes (benches/frontend.inc). Each diode is one 50 um2 finger of
sky130_fd_pr__diode_pw2nd_05v5_esd (from vss) or pd2nw_05v5_esd (to vdd), which clamps 1.33 A
(2 kV HBM) at about 2.5 V.

| Pin | Protection | Capacitance at the pin's DC, tt |
|---|---|---|
| rf_p, rf_n | one finger from vss and one to vdd | 160 fF |
| lo_p, lo_n | a stack of four fingers from vss and a stack of four to vdd | 45 fF |

The LO pins swing about 1 V beyond both rails (-1.15 to +2.94 V at tt with the LO 1 dB high, up
to +3.13 V at ff, 1.62 V, 85 C with resistors and capacitors high), so single rail diodes would
clip the LO every cycle; the stacks conduct at most 0.76 uA there (`make pins`). The LO L-match was tuned for
the stacks' capacitance (0.414 pF in series per side, 79.8 nH across the pins). Two limits of
this protection stand open: with the LO running while the receiver is powered down, vb_lo sits
at vss and the LO pins' vss stacks conduct up to 9.8 uA, and a stack of four clamps a 1.33 A zap
at about 10 V, which reaches the switch gates through the RC-CR's capacitors.

## Typical curves

The curves below were drawn on the circuit before the LO redesign (`make model-records` on
commit d2a7290, `make check` on 004bfb6), and have not been drawn again on this circuit; the
table above gives the present figures.

Gain of the worse channel against the carrier at the LO frequency, from the model's carrier record
at the four corners (`make model-records`). The crosses are the transistor drops of the blocker
bench at -5 and 0 dBm (`make check`), taken from the model's gain without carrier:

![Gain against carrier level](gain_carrier.png)

Gain of I (thin), Q (dashed) and their RSS (thick) for a tag reply at random carrier phase, from
the model at the four corners, from `make model-records`. Over 1000 random phases the RSS moves
by 0.21 to 0.88 dB, the most at ss_cold, where the two channels differ by 0.8 dB:

![Gain over tag phase](gain_tag_phase.png)

DSB noise figure of the worse channel against temperature at tt, from the model (`make
model-records`), an estimate from `.noise` with the port at 290 K:

| Temperature (C) | -40 | 0 | 27 | 50 | 85 |
|---|---|---|---|---|---|
| Noise figure (dB) | 9.92 | 10.67 | 11.15 | 11.56 | 12.18 |

Wake-up at tt on transistors (the wakeup bench, `make plots`): enable rises at 1 us, and the bias
nodes and the output common mode settle within the next microsecond (0.82 us to within 10 mV of
final in `make check`):

![Wake-up](wakeup.png)

The drawn core, with the two quads, the RC-CR network and the injection pair:

![Drawn core](core.png)

## Loopback test

The loopback test measures the receive gain with no RF source. The injection is a copy of the LO,
keyed on and off at 2 MHz by rx_seq, coupled through a small MIM divider into the mixer input. Its
current into the port's Thevenin impedance is equivalent to a tone of 6.37 mV of available source
voltage at the 50 ohm port (-33.9 dBm). This nominal injection is a constant of the design and is
never adjusted per part or per corner.

### Set-up

- The RF port is terminated in 50 ohm through the board's balun, with nothing else on it.
- The LO is a 915 MHz tone of +4 dBm from 50 ohm through the board's LO balun and L-match, as in
  receive mode.
- vdd is 1.8 V, iref is 10 uA and clk is 16 MHz.
- The tester reads ready and the four baseband pins, each loaded by at most 1 pF.

### Sequence

1. Hold rst_n low for at least one clock cycle, then release it.
2. Raise test_mode, then raise enable (or raise test_mode while enabled, which restarts the settle).
3. Wait for ready, 43 clock cycles (2.7 us) after enable.
4. From ready on, record the differential I and Q outputs for at least two periods of 2 MHz
   (1 us).
5. Fit a DC term, a slope, and the 2 MHz tone with its harmonics to each output, by least
   squares, and take the 2 MHz amplitudes A_I and A_Q (volts, differential).

The loopback gain is

    G_loop = 20 log10( sqrt(A_I^2 + A_Q^2) / 6.37 mV )

The injection's carrier phase lands at 82 to 89 degrees from the I axis (loopback bench), so A_Q
carries almost all of it. Because I and Q are in quadrature with nearly equal gains, the RSS does
not depend on that phase: over 1000 random phases the model keeps the loopback within
0.71 dB of the external-tone gain at every corner.

### Limits

The loopback gain tracks the gain for an external tone, taken as the power mean of the two
channels, within -0.29 to +0.43 dB on transistors at the four corners. The conversion gain must
be at least 18 dB, so a part passes when G_loop is at least 19 dB. Its upper limit is 31 dB, which is
2.4 dB above the highest gain met at any corner.

The I channel adds almost nothing to the RSS, so the loopback does not test it: an I channel
that is dead moves G_loop by about 0.01 dB. A_I alone is no test either, since the injection's
angle is within a few degrees of 90 and mismatch moves it by about as much.

### What a failure points to

| Result | Likely cause |
|---|---|
| no 2 MHz tone on either output | no LO, key not running (rx_seq, test_mode, clk), or pd stuck high |
| G_loop low, I and Q low together | LO level or L-match, bias (iref, vdd), or both basebands |
| G_loop high | the baseband feedback capacitors (a gain set by Cin/Cf) or the injection's coupling MIM |
| large DC or a drifting output | the baseband reset or its timing (bb_rst, ready) |

## Not run or not met

- **The -5 dBm carrier costs 1.55 to 2.15 dB** against the 1 dB limit, and a 0 dBm carrier 3.7 to
  4.2 dB against the 1 dB goal; runs of the same circuit scatter by a few tenths of a dB. The row stays open with its best figure, three recorded attempts
  of the second pass and the bound on the gate swing (doc/carrier_analysis.md, doc/failures.md).
  Most of the drop is an I/Q split that the carrier makes: the wanted component of I + jQ falls
  0.4 to 1.1 dB.
- **The loopback procedure above describes the single-key injection of an earlier circuit.** The
  circuit now keys two injection paths in turn (the Q path from ready, then the I path), so the
  procedure's single window and 6.37 mV constant do not apply; the benches judge each channel
  with the constants 1.77 mV (Q path) and 1.13 mV (I path). The loopback was not run with the LO
  away from +4 dBm, so no LO tolerance is given for the test.
- **Pad protection:** with the LO running in power-down the LO pins' vss stacks conduct up to
  9.8 uA, and the LO stacks clamp a zap at about 10 V (section Pad protection).
- **Crossings of process, supply, temperature and R and C that the four corners leave out** were
  run outside CI (`make crossings` on 1c6a2ea, README). These miss: the loopback where resistors
  and capacitors move apart (-1.10 and +1.02 dB at tt, each channel -2.16 to +1.58 dB), which the
  injection's RC replica cannot cancel; the worse channel's loopback at ff, 1.62 V, 85 C with both
  high (-1.09 dB); and the bias settling at that crossing (1.011 us against 0.95 us).
- **Not run:** mismatch of the loopback and of the model; a layout of the bias, baseband and OTA
  blocks (they are simulated as schematics with estimated wire loads); the flow's LVS, which fails
  as installed; a periodic noise analysis, which ngspice lacks, so every noise figure is an
  estimate from `.noise`.
- Every open item stands in the project's pending list, which CI prints.
