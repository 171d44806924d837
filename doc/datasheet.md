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
| iref | in | 10 uA reference current into the bias tree, also drawn in power-down |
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

Every figure below comes from one run of the whole sign-off, `.ci/run` on commit 1f895e1, at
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
| Conversion gain, each channel | at least 18 dB | 24.60 dB | ss_cold | 24.60 to 26.53 dB | extracted |
| I/Q phase error | within 5 deg | 0.56 deg | ss_cold | -0.44 to 0.56 deg | extracted |
| I/Q phase error, mean +/- 3 sigma of 10 mismatch samples | within 5 deg | 1.76 deg | ss_cold | -1.02 to 1.76 deg (tt and ss_cold) | extracted |
| Gain drop with a -5 dBm carrier at the LO frequency | at most 1 dB | **2.04 dB, not met** | tt | 1.32 to 2.04 dB | extracted |
| Gain drop with a 0 dBm carrier (goal) | at most 1 dB | **3.84 dB, not met** | ff_hot | 3.44 to 3.84 dB | extracted |
| Loopback gain less external-tone gain | within 1 dB | -0.56 dB | ss_hot | -0.56 to 0.28 dB | extracted |
| Each channel's loopback less its own gain, nominal devices | within 1 dB | -0.50 dB | ss_cold | -0.50 to -0.19 dB | extracted |
| The same with the LO 1 dB low or high, nominal devices | within 1 dB | -0.57 dB | ss_cold | -0.57 to 0.33 dB | extracted |
| Loopback error, worst over 1000 tag phases | at most 1 dB | 0.50 dB | ss_cold | 0.14 to 0.50 dB | model |
| Model gain less transistor gain, worse channel | within 0.5 dB | 0.09 dB | ss_cold | 0.01 to 0.09 dB | model and extracted |
| DSB noise figure at 2 MHz, estimate from .noise | at most 16 dB | 14.00 dB | ss_hot | 11.75 to 14.00 dB | model |
| Wake-up, enable to output common mode within 10 mV, no LO | at most 5 us | 0.95 us | ss_cold | 0.64 to 0.95 us | schematic |
| Bias settling, vb_lo and vcm_rf within 1 mV of final | at most 0.95 us | 0.85 us | ss_cold | 0.80 to 0.85 us | schematic |
| Supply current in receive mode | at most 1.5 mA at tt | 1.41 mA | tt | | schematic |
| Power-down current at 85 C, vdd alone (goal) | at most 1 uA | 0.51 uA | ff_hot | 0.012 to 0.51 uA | schematic |
| Baseband -3 dB band, low edge | at most 40 kHz (25 kHz at tt) | 27.7 kHz | ss_hot | 17.4 to 27.7 kHz | schematic |
| Baseband -3 dB band, high edge | at least 3 MHz | 7.55 MHz | ff_hot | 7.55 to 9.13 MHz | schematic |
| Phase margin, baseband differential loop | at least 60 deg | 68.3 deg | ss_hot | 68.3 to 79.0 deg | schematic |
| Phase margin, baseband common-mode loop | at least 45 deg | 74.4 deg | ff_hot | 74.4 to 75.7 deg | schematic |
| Phase margin, vcm_rf buffer | at least 45 deg | 47.3 deg | ss_cold | 47.3 to 65.0 deg | extracted |
| Switch gate peak against vss | at most 1.95 V | 1.70 V | ss_cold | 1.52 to 1.70 V | extracted |
| Switch gate peak against its source or drain | at most 1.95 V | 1.46 V | ss_cold | 1.26 to 1.46 V | extracted |
| The same under the -5 dBm carrier | at most 1.95 V | 1.62 V | ss_cold | 1.45 to 1.62 V | extracted |
| Peak conduction of any pad protection diode, LO and carriers up to 0 dBm | at most 1 uA | 0.054 uA | ss_hot | under 0.001 to 0.054 uA | extracted |
| 2 fLO ripple at the OTA gates, -5 dBm carrier | at most 20 mV | 6.7 mV | ff_hot | 6.2 to 6.7 mV | extracted |
| OTA tail headroom | at least 100 mV | 230 mV | ss_cold | 230 to 752 mV | schematic |
| Least saturation margin of the OTA and CMFB | at least 0 mV | 47.8 mV | ss_hot | 47.8 to 83.3 mV | schematic |
| Switch on-resistance (quad alone) | at most 180 ohm | 79.1 ohm | ss_hot | 50.1 to 79.1 ohm | extracted quad |
| RC-CR I/Q phase difference (RC-CR alone) | 87 to 93 deg | 88.79 deg | ff_hot | 88.79 to 89.81 deg | extracted RC-CR |
| Injection keyed over idle (injection cell alone) | at least 38 dB | 58.2 dB | ss_hot | 58.2 to 61.0 dB | extracted injection |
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
nodes and the output common mode settle within the next microsecond (0.64 us to within 10 mV of
final in `.ci/run` on 1f895e1):

![Wake-up](wakeup.png)

The drawn cells: one quad, the RC-CR network and the injection cell with its two limiters:

![Drawn core](core.png)

## Loopback test

The loopback test measures each channel's receive gain with no RF source. In test mode rx_seq keys
two injection paths in turn. Each path is an NMOS limiter driven through small MIMs by one quad's
gate pair, with a copy of the 10 uA reference as its tail and resistor loads, coupled through a
series resistor, a DC block and a transmission gate into the RF pins. The limiter switches fully,
so a path's current is set by the reference and its resistors and not by the LO level. The I path
(from the I gates) lands mostly on the I channel and the Q path mostly on the Q channel. Each
path's key is the 2 MHz square wave, so each channel carries a 2 MHz tone while its path is
keyed. The paths are each equivalent to a tone of 1.42 mV of available
source voltage at the 50 ohm port. These nominal injections are constants of the design, centred
on the spread of the four corners, and are never adjusted per part or per corner.

### Set-up

| Source or load | Setting |
|---|---|
| RF port | terminated in 50 ohm through the board's 1:4 balun, nothing else on it |
| LO | 915 MHz, +4 dBm within 0.5 dB from 50 ohm, through the LO balun and L-match of receive mode |
| vdd | 1.62 to 1.98 V |
| iref | 10 uA into iref |
| clk | 16 MHz, which sets every window below |
| rst_n, enable, test_mode | digital inputs at vdd levels |
| ready | digital output, read by the tester |
| bbi_p - bbi_n, bbq_p - bbq_n | digitised differentially, each pin loaded by at most 1 pF |

The digitiser needs at least 100 MS/s, 12 bits over +-1 V differential and 30 MHz of bandwidth,
since the fit below takes the key's harmonics up to the 15th (30 MHz). At the 19 dB pass limit the
2 MHz amplitude is about 12.7 mV on the keyed path's own channel, and a typical part gives about
29 mV there.

### Sequence

1. Hold rst_n low for at least one clock cycle, then release it.
2. Start the LO, then raise test_mode, then raise enable. A change of test_mode while enabled
   restarts the settle, so test_mode must not move during the test.
3. Wait for ready, 43 clock cycles (2.7 us) after enable.
4. From the rise of ready, record both outputs for 32 clock cycles (2 us). The first 16 cycles
   (1 us) are the Q-path window and the next 16 cycles the I-path window.
5. In each window and on each output, fit by least squares a DC term, a slope, and the 2 MHz
   tone with its harmonics 2 to 15 (a cosine and a sine each), over exactly the 1 us window.
   Take the 2 MHz amplitudes: x_Q and y_Q (I and Q outputs) in the Q-path window, x_I and y_I in
   the I-path window.

Each channel's loopback gain follows from both windows, whatever angle each path lands at. With
u = 1/G_I^2 and v = 1/G_Q^2,

    (x_Q / 1.42 mV)^2 u + (y_Q / 1.42 mV)^2 v = 1
    (x_I / 1.42 mV)^2 u + (y_I / 1.42 mV)^2 v = 1

are solved for u and v. Where the two rows are nearly parallel (a condition number over 100) or a
solution is not positive, as with a dead channel, each gain is taken instead as the root-sum-
square of its two amplitudes over the nominals: G_I^2 = (x_Q / 1.42 mV)^2 + (x_I / 1.42 mV)^2, and
likewise for G_Q with y. The paths land 0 to 7 degrees (I path) and 83 to 88 degrees (Q path)
from the I axis over the corners (`make check`). The tester records G_I and G_Q in dB.

`benches/procedure.py judge` applies this procedure to a record, and the project's tests apply it
to records of the loopback bench at tt kept in tests/cases/ (`make loopback-cases`): a good part
passes, and parts with the I or the Q channel's OTA bias left open fail on that channel alone.

### Limits

A part passes when G_I and G_Q each lie between 19 and 31 dB. The lower limit is the 18 dB
conversion gain limit plus 1 dB for the tracking of each channel's loopback against its own
external-tone gain. At the nominal LO `make check` shows -0.50 to -0.19 dB of tracking error over the four
corners (loopback_channel), and with the LO 1 dB low or high -0.57 to +0.33 dB (loopback_lo_tolerance, `.ci/run` on f4d743d), so
the test holds with the LO within 1 dB of +4 dBm. These figures are for nominal devices. With
mismatch a channel's loopback has been seen more than 1 dB from its own gain, so the 19 dB limit
does not show 18 dB on every part. The upper limit is 31 dB, about 4 dB above the
highest conversion gain met at any corner.

### What a failure points to

| Result | Likely cause |
|---|---|
| no 2 MHz tone on either output | no LO, keys not running (rx_seq, test_mode, clk), or pd stuck high |
| one channel low, the other good | that channel's quad, baseband or OTA bias |
| both channels low together | LO level or L-match, bias (iref, vdd), or both basebands |
| a channel high | its baseband feedback capacitors (a gain set by Cin/Cf), or the limiter's reference (ib_inj) |
| large DC or a drifting output | the baseband reset or its timing (bb_rst, ready) |

## Not run or not met

- **The -5 dBm carrier costs 1.32 to 2.04 dB** against the 1 dB limit, and a 0 dBm carrier 3.4 to
  3.8 dB against the 1 dB goal (`.ci/run` on f4d743d); runs of the same circuit scatter by a few tenths of a dB. The row stays open with its best figure, three recorded attempts
  of the second pass and the bound on the gate swing (doc/carrier_analysis.md, doc/failures.md).
  Most of the drop is an I/Q split that the carrier makes: the wanted component of I + jQ falls
  0.4 to 1.1 dB.
- **Pad protection:** with the LO running in power-down the LO pins' vss stacks conduct up to
  9.8 uA, and the LO stacks clamp a zap at about 10 V (section Pad protection).
- **Crossings of process, supply, temperature and R and C that the four corners leave out** were
  last run on the circuit before the limiters (`make crossings` on 1c6a2ea, README) and not on
  this one. There the loopback missed where resistors and capacitors move apart, which the
  limiters' resistor-set level is meant to remove, and the bias settled in 1.011 us at ff,
  1.62 V, 85 C with res and cap high (vcm_rf's buffer, signoff/pending).
- **With mismatch,** a channel's loopback can lie more than 1 dB from its own external-tone gain
  (seen failing at typical).
- **Not run:** mismatch of the model; a layout of the bias, baseband and OTA
  blocks (they are simulated as schematics with estimated wire loads); the flow's LVS, which fails
  as installed; a periodic noise analysis, which ngspice lacks, so every noise figure is an
  estimate from `.noise`.
- Every open item stands in the project's pending list, which CI prints.
