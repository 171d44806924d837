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
| rf_p, rf_n | in | RF input from the bond wires, biased on chip at vcm_rf (about 0.3 to 0.5 V) |
| lo_p, lo_n | in | LO from the off-chip L-match, biased on chip at vb_lo (about 0.9 to 1.1 V) |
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

ELECTRICAL_TABLE

## Typical curves

Gain of the worse channel against the carrier at the LO frequency, from the model's carrier record
at the four corners, with the transistor figures of the blocker bench at -5 and 0 dBm:

![Gain against carrier level](gain_carrier.png)

Gain of I (thin), Q (dashed) and their RSS (thick) for a tag reply at random carrier phase, from
the model at the four corners. The RSS stays within RSS_SPREAD of the single-sideband gain:

![Gain over tag phase](gain_tag_phase.png)

Wake-up at tt on transistors (wakeup bench): enable at 0.1 us, the bias nodes settled by about
0.9 us, and the output common mode within 10 mV of final by WAKE_TT:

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
5. Fit a DC term, a slope, and the 2 MHz tone with its odd harmonics to each output, by least
   squares, and take the 2 MHz amplitudes A_I and A_Q (volts, differential).

The loopback gain is

    G_loop = 20 log10( sqrt(A_I^2 + A_Q^2) / 6.37 mV )

The injection's carrier phase lands at 81 to 88 degrees from the I axis (loopback bench), so A_Q
carries almost all of it. Because I and Q are in quadrature with nearly equal gains, the RSS does
not depend on that phase: over 1000 random phases the model keeps the loopback within
LOOP_MODEL of the external-tone gain at every corner.

### Limits

The loopback gain tracks the gain for an external tone, taken as the power mean of the two
channels, within LOOP_TRAN on transistors at the four corners. The conversion gain must be at
least 18 dB, so a part passes when G_loop is at least 19 dB. Its upper limit is 31 dB, which is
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

NOT_MET
