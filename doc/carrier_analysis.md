# The quad under the carrier

The reader's own carrier arrives at the LO frequency, so each quad turns it into DC plus
components at 2 fLO. The quad whose LO is in phase with the carrier (aligned) takes the DC, and
the one in quadrature sees the carrier peak at its commutation instants. This note gives the
figures that set the gain drop on the present circuit and the order in which they act.

## Figures at ss_cold

ss_cold (ss, 1.62 V, -40 C, res and cap high) is the corner where the weak RC-CR arm swings
least. The figures come from the blocker bench's own decks at ss_cold (header, netlist and
sources as `signoff sim signoff/demod.toml blocker --corner ss_cold` writes them), run again with
probes on the RF pins, gates and mix nodes, over the last 0.3 us of the run. They were run
before the CMFB degeneration of bb_ota was halved; `make check` on the committed circuit gives
the same drops at ss_cold (1.76 and 2.65 dB). "Carrier on Q"
is the run that aligns the carrier with the Q phase, so the I quad is in quadrature with it.

| Figure | No carrier | Carrier on I | Carrier on Q |
|---|---|---|---|
| RF pin about vcm_rf, highest and lowest (V) | +0.005, -0.005 | +0.36, -0.18 | +0.32, -0.18 |
| RF differential peak (V) | 0.009 | 0.53 | 0.50 |
| I gate swing about vb_lo, + and - (V) | 0.47, 0.49 | 0.49, 0.47 | 0.46, 0.50 |
| Q gate swing about vb_lo, + and - (V) | 0.69, 0.71 | 0.68, 0.71 | 0.70, 0.70 |
| I mix-node common mode less vcm_rf (mV) | -0.1 | +29.8 | -51.7 |
| Q mix-node common mode less vcm_rf (mV) | 0.0 | -41.1 | +36.0 |
| I, Q mix-node difference, peak to peak (mV) | 8.1, 13.0 | 10.2, 21.7 | 15.6, 17.9 |
| I, Q OTA input difference, peak to peak (mV) | 2.4, 2.2 | 4.9, 11.8 | 10.0, 6.2 |
| Gain drop, worst channel (dB) | | 1.76 | 2.65 |

vb_lo sits at 1.094 V and vcm_rf at 0.398 V in all three runs, so the switches rest 0.70 V above
their sources, the Vgs of the replica at 20 uA less 22 mV.

## What sets the drop

- **The mix node is a short at 2 fLO.** Across each quad's outputs sit the 14 pF differential
  hold, the two 8 pF common-mode holds (4 pF differential) and the input capacitors into the OTA.
  From the capacitor values (not simulated) that is about 19 pF, or 4.5 ohm at 1.83 GHz.
- **So the carrier's current flows through the switches.** The RF bias resistors (5 kohm per
  side) are far above the switch path, so the RF pins carry the carrier at the level that the
  switches' resistance, in series with a near short, gives it: 0.50 V differential peak at
  ss_cold, where the quad's on-resistance row reads 108 ohm per switch.
- **The carrier's RF swing is of the order of the weak gate swing.** Each RF pin moves 0.18 V
  below and 0.32 to 0.36 V above vcm_rf, against 0.46 to 0.50 V of swing on the I gates. The
  switches' conductance is then set by the carrier as much as by the LO, and the wanted sideband
  is compressed and partly folded into its image, which is what the fits of the first cut showed.
- **The quad in quadrature loses its common mode.** Rectification pulls its mix nodes 41 to 52 mV
  below vcm_rf and pushes the aligned quad's 30 to 36 mV above. The first cut held that common
  mode by nothing, and it decided between a 1 to 2 dB state and a 6 to 8 dB state of the channel.
  The common-mode holds, the 10 kohm ties to vcm_rf and the vcm_rf buffer removed the second
  state: the four corners now give 2.50 to 2.65 dB.
- **The OTA is not the limit.** The 2 fLO ripple at its inputs is 5 to 12 mV peak to peak here,
  and at tt a copy with no differential hold (18.8 mV of ripple) lost 2.47 dB against 2.58 dB as
  built.

## Levers

The drop follows the carrier's RF swing against the gate overdrive. The RF swing is the carrier
current times the switch resistance, and it can only fall with wider switches, which load the
RC-CR and cut the gate swing, or with a lower RF impedance, which costs gain about one for one.
The gate swing at the weak arm is set by the LO power that the RC-CR dissipates. The recorded
sweep (`make sweep-carrier`, README) runs the levers at ss_cold and ff_hot, with the carrier
aligned with I and with Q.
