# The quad under the carrier

The reader's own carrier arrives at the LO frequency, so each quad turns it into DC plus
components at 2 fLO. The quad whose LO is in phase with the carrier (aligned) takes the DC, and
the one in quadrature sees the carrier peak at its commutation instants, where both of its
switch pairs conduct. The carrier's swing at the RF pins then moves those switches' conductance
as much as the LO does, and the channel in quadrature loses gain while the aligned one holds or
gains. This note gives the figures that set the drop on the present circuit, the bound on the
lever that matters, and the candidates and attempts of the second pass.

## What the drop is

The blocker bench (`.ci/run` on 4167501, the drawn core extracted) fits each run's I and Q as one
complex tone. Against the run without carrier the wanted component of I + jQ falls 0.96, 0.38,
1.02 and 1.14 dB at tt, ss_cold, ss_hot and ff_hot, while the worse channel falls 2.21, 1.55, 2.07
and 2.15 dB. The rest is an image that the carrier makes: at tt it rises from -12.3 dB of gain
without carrier to +5.4 to +9.5 dB under the -5 dBm carrier. The drop is thus mostly an I/Q split,
and it lands on the quad in quadrature with the carrier: at the hot corners, where the RC-CR's Q
arm is the weaker (res and cap low), the carrier aligned with I costs the most (2.07 and 2.15 dB
against 1.52 and 1.73 dB aligned with Q).

The figure scatters from run to run of the same circuit by a few tenths of a dB. The bench takes
the carrier's alignment with I from the carrier model; at tt the model's phase moved by 0.35
degrees when its LO runs went from a 10 ps to a 20 ps step, and the carrier aligned with Q went
from 1.99 to 2.21 dB and aligned with I from 1.96 to 1.56 dB. With the alignment from a
transistor run of its own (`make check` on 16deb77) the four corners gave 1.78, 2.15, 1.97 and
2.08 dB. Whether the drop is that steep in carrier phase or the runs depend on their numerical
history was not separated.

## The bound on the gate swing

The lever is the swing of the weaker arm. The RC-CR burns the LO power in its resistors, so the
swing is bounded by that power and by the capacitance C_g that each gate node carries. With the Q
arm's series capacitor C_s = C_g / x and R = 1 / (w C_s), the four arm halves burn

    P = (x + 2 + 2/x) w C_g Vg^2,

least at x = sqrt(2), and the LO pins swing Vg sqrt(1 + (1 + x)^2). `model/lo_network.py` carries
the whole path from the bench source (+4 dBm from 50 ohm, the 1:4 balun, the Q-30 L-match, the
Q-20 pads and the protection diodes) to the gates, and its test holds it to the bound with a
lossless path. On the present circuit at tt (`make lo-power`) the LO deck's quads load each gate
node with 70 fF, the injection's branch with 7.8 fF, and the estimated gate lines with 15 fF,
beside the RC-CR's own parasitics; of 2.46 mW that the source delivers, 1.37 mW reaches the RC-CR
and 0.12 mW the injection's pin branches, and the gates swing 0.65 V (I) and 0.67 V (Q) about
vb_lo. The carrier model puts 1 dB at about 1.4 to
1.5 times the weak arm's swing, so C_g/P would have to fall about twofold.

Two things cap the swing besides the power:

- **The gate peak at ss_cold.** vb_lo plus the strong arm's swing must stay under 1.95 V, with
  the LO 1 dB high. At ss_cold vb_lo is 0.917 V and the RC-CR's arms part by 2.4 dB (wRC moves
  with res and cap high), so the strong Q arm swings 0.75 V where the weak I arm swings 0.57 V.
  The strong arm can then grow by about 1.2 times before the gate peak reaches 1.95 V with the LO
  1 dB high, which caps the weak arm as well. Overdrive from a higher vb_lo takes from the same
  budget.
- **Wiring.** With narrower switches the gate node's wiring dominates. At 15 um the extracted
  quad carries about 20 fF on each gate net, the RC-CR about 12 fF, and the estimated lines 15 fF,
  beside about 36 fF of switch, so 25 % less switch bought only 10 to 13 % more swing.

## Candidates on the model

`model/carrier_study.py` scales the measured gates by the swing ratio that the LO network model
gives each candidate (each with its own best L-match), moves the RF common mode and the gate DC,
scales the switch table with the width, and runs the carrier model's harmonic balance over eight
carrier phases at -5 dBm. Figures from `make carrier-study` on commit ed8f6c1 (the block runs of
each corner on the present circuit; the figures were read from the command logs). Swing is the
weak arm's against the present circuit; the drop is the worst over the phases; gain is the lowest
channel over the corners; NF is the model's DSB estimate; the last two columns are the highest
gate over its lower terminal under the carrier and the gate peak with the LO 1 dB high.

| Candidate | Swing | Drop tt / ss_cold / ss_hot / ff_hot (dB) | Wanted drop (dB) | Gain (dB) | NF (dB) | Gate over channel (V) | Gate peak, LO +1 dB (V) |
|---|---|---|---|---|---|---|---|
| present | 1.00 | 1.83 / 1.92 / 1.68 / 2.34 | 1.43 | 25.1 | 13.8 | 1.58 | 1.75 |
| no standing load from the injection | 1.07 | 1.60 / 1.65 / 1.47 / 2.07 | 1.17 | 24.7 | 14.0 | 1.63 | 1.81 |
| LO balun 1:8 | 1.04 | 1.71 / 1.76 / 1.53 / 2.17 | 1.25 | 24.9 | 13.9 | 1.60 | 1.79 |
| 150 fF more protection per LO pin | 0.98 | 1.89 / 2.03 / 1.76 / 2.42 | 1.53 | 25.2 | 13.7 | 1.56 | 1.73 |
| 15 um switches, x = 1 | 1.14 | 1.51 / 1.65 / 1.42 / 1.94 | 1.20 | 25.6 | 13.4 | 1.69 | 1.87 |
| 12 um switches, x = 1 | 1.19 | 1.45 / 1.58 / 1.39 / 1.84 | 1.05 | 26.3 | 13.1 | 1.74 | 1.91 |
| 15 um switches, x = 0.7 | 1.15 | 1.48 / 1.63 / 1.40 / 1.90 | 1.17 | 25.6 | 13.4 | 1.70 | 1.88 |
| vcm_rf held at 0.15 V | 1.00 | 1.85 / 1.76 / 1.98 / 2.27 | 1.29 | 24.9 | 13.8 | 1.57 | 1.65 |
| gates 0.1 V higher | 1.00 | 1.28 / 1.27 / 1.27 / 1.84 | 1.08 | 22.8 | 15.5 | 1.65 | 1.85 |
| 15 um, x = 0.7, vcm_rf 0.15 V, gates 0.1 V higher | 1.13 | 1.12 / 0.96 / 1.25 / 1.44 | 0.79 | 23.5 | 14.7 | 1.75 | 1.86 |
| 12 um, x = 0.7, vcm_rf 0.15 V, gates 0.1 V higher | 1.18 | 1.12 / 0.97 / 1.26 / 1.41 | 0.74 | 24.4 | 14.2 | 1.80 | 1.90 |
| 15 um, x = 0.7, vcm_rf 0.15 V, gates 0.15 V higher | 1.13 | 1.02 / 0.79 / 1.18 / 1.30 | 0.75 | 22.6 | 15.4 | 1.79 | 1.91 |
| 15 um, x = 0.7, vcm_rf 0.15 V, gates 0.1 V higher, no injection load | 1.19 | 1.04 / 0.86 / 1.16 / 1.30 | 0.66 | 23.4 | 14.8 | 1.79 | 1.91 |

Holding vcm_rf low lowers vb_lo with it (the replica stacks on vcm_rf), which frees gate-peak room
at ss_cold for swing and offset. On the model no candidate meets 1 dB at every corner: the hot
corners stay at 1.2 to 1.4 dB with every lever combined, and each extra 0.05 V of gate offset
costs about 1.1 dB of gain and 0.8 dB of noise figure. The project's nf_dsb_estimate row, whose
conversion constant must sit under the lowest conversion of the run, fails first: gates 0.1 V
higher take the lowest conversion at ss_cold from 3.3 to about 1.9 dB.

## Attempts on transistors

The combined candidate was built (cells, layout and L-match) in three attempts and run on the
blocker bench; doc/failures.md gives the sizes. Worst channel over the carrier at I, at Q and at
the model's worst phase off them, from `signoff sim signoff/demod.toml blocker` on each attempt:

| Attempt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| redesign before this pass (make check on 429414d) | 1.86 | 1.88 | 1.97 | 2.09 |
| 1: 15 um, x about 0.6, vcm_rf 0.15 V, gates 70 mV higher | 1.33 | 1.16 | 1.93 | 2.46 |
| 2: as 1, wRC 1.1 to favour the hot corners' weak arm | 1.09 | 1.39 | 2.55 | 2.19 |
| 3: as 1, vcm_rf 0.25 V | | | 1.86 | 2.23 |
| present circuit with protected pads (make check on 16deb77) | 1.78 | 2.15 | 1.97 | 2.08 |
| the same, alignment from the carrier model (.ci/run on 4167501) | 2.21 | 1.55 | 2.07 | 2.15 |

The transistors followed the model at tt and ss_cold but not at the hot corners, where every
attempt left the drop near 2 dB and a stronger weak arm made ss_hot worse: the aligned quad's
swing fell with it. The carrier model takes its gates from a run without carrier and its switch
from DC sweeps, so the carrier's pull on the high-impedance gate nodes is outside it. No attempt
lowered the worst corner, and the cells stay as they were.

## Where that leaves the row

blocker_drop stays open at 2.15 dB (ff_hot). Meeting it needs about 1.4 times the weak arm's
swing with the gate peak held under 1.95 V at ss_cold, which the RC-CR's corner split does not
allow without a gate drive whose amplitude does not follow res and cap, or a LO path with about
half the gate-node capacitance per mW. Levers not built: no standing load from the injection
(about 7 % of swing, with the loopback procedure), a drawn core with shorter gate lines (about
half of C_g is wiring), and a gate bias that follows each arm's own amplitude.
