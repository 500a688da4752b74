### Re-sizing attempts

The re-sizing starts from the landed circuit B1 (quad 24u) and aims at the gain and IIP3 rows
with the layout's margins: gain at least 7.5 dB and IIP3 at least -1 dBm at tt, ss_hot and
ff_cold on the schematic. Each attempt is a copy of the design with the change named, run with
`kusp sim mixer --bench conv` and `kusp sim mixer --bench iip3` at mos_tt, mos_ss and mos_ff
(2026-12-24). IIP3 is given at the upper and the lower level (-30 and -40 dBm a tone); rooms
are the least VDS above VDSAT over the window at the upper level, read over time and over every
device of a kind (MS / quad / injection). Cells left empty were not run.

| Attempt | Change | Supply mA | Gain dB | IIP3 upper / lower dBm | Rooms at ss_hot V |
|---|---|---|---|---|---|
| B1, landed | none | 2.50 / 2.41 / 2.56 | 7.59 / 6.37 / 8.40 | -0.33 / -0.33, +0.22 / +0.27, -1.82 / -1.66 | not read over time |
| 1 | quad 24u to 32u | 2.41 at ss_hot | 7.68 / 6.67 / 8.49 | +0.53 / +0.72, -0.14 / +0.14, -1.65 / -1.53 | 0.135 / 0.035 / 0.058 |
| 2 | attempt 1 with MS 15.2u at 1200 uA (same density), MW 9.28u at 6.25 uA a step, coupling 380 / 125 fF, injection 1280u (nf 128) | 3.06 / 2.96 / 3.13 | 9.24 / 7.97 / 9.97 | -2.19 / -2.04, -2.33 / -1.95, -1.91 / -1.67 | 0.121 / 0.026 / 0.043 |
| 3, landed | quad 24u to 48u | 2.50 / 2.41 / 2.56 | 7.72 / 6.90 / 8.51 | +0.98 / +1.09, -0.42 / -0.18, -1.53 / -1.44 | 0.149 / 0.035 / 0.055 |

Figures are at tt / ss_hot / ff_cold. B1's figures are those of the CI run of 2026-12-24 on
commit 6047171; its rooms were then read with each device's VDSAT at the run's last point only
and are left out. Before the attempts, single conv runs at ss_hot screened one lever each:
quad 32u gave 6.67 dB, quad 48u 6.90 dB, bleed base 200 uA (more quad current) 6.20 dB, bleed
base 400 uA 6.51 dB and coupling 400 / 133 fF 6.51 dB, against 6.37 dB for B1.

Attempt 1 followed the IM3 split: at tt and ff_cold the quad and the output make more IM3 than
the tail, and a wider quad steers more sharply with the same LO and has less VDSAT at the LO
peak. It raised IIP3 at tt by 0.9 dB and at ff_cold by 0.2 dB, and gain by 0.1 to 0.3 dB.
Attempt 2 spent the supply margin where the architecture's study found gain without a larger
modulation index: 27% more MS at the same density, with the bleed held, so that the quad
current grew faster than the RF current. It gave the gain at every corner, but the larger IF
swing took the quad and the injection to within 0.026 and 0.043 V of VDSAT at ss_hot, and IIP3
fell 2.5 dB at tt and ss_hot, under the specification's -2 dBm. Attempt 3 carried attempt 1
further; it is the landed design.

#### Re-sizing on the drawn mixer's extraction

The drawn mixer (mixer_sym at 09db674) lost 1.2 to 1.4 dB of gain on signoff's "c"
extraction and missed the gain row at ss_hot by 0.30 dB, while its IIP3 rose by 0.2 to 1.5 dB
(README, Times). The attempts below start from that design (attempt 3 with the layout) and
spend the IIP3 that the extraction gave on gain, through the IF load alone, which moves the
gain at every corner and nothing at DC (the common-mode loop holds the IF common mode, so the
quad keeps its room and current). Each attempt is a copy of the project with the change named,
its layout redrawn by `kusp build mixer`, and runs of `signoff sim` at tt, ss_hot and ff_cold
on the schematic (`--schematic`) and on the extraction of its mixer_sym ("c", KLU, rshunt
1e12), 2026-12-25. Gains are tt / ss_hot / ff_cold; IIP3 is upper / lower level; rooms are
the quad's and the injection's least VDS above VDSAT at ss_hot in the twotone run.

| Attempt | Change | Gain, schematic dB | Gain, extracted dB | IIP3, schematic dBm | IIP3, extracted dBm | Rooms at ss_hot, schematic V |
|---|---|---|---|---|---|---|
| 3 with layout | none | 7.72 / 6.89 / 8.50 | 6.43 / 5.70 / 7.08 | +1.01 / +1.16, -0.43 / -0.20, -1.53 / -1.46 | +1.25 / +1.32, +0.04 / +0.20, -0.03 / -0.03 | 0.035 / 0.055 |
| 4 | load 999 to 1050 ohm | 8.03 / 7.19 / 8.83 | 6.73 / 5.99 / 7.40 | +0.73 / +0.90, -0.84 / -0.58, -1.66 / -1.58 | not run (stopped for attempt 5) | 0.033 / 0.052 |
| 5, landed | load 999 to 1100 ohm | 8.32 / 7.46 / 9.12 | 7.01 / 6.26 / 7.69 | +0.45 / +0.65, -1.22 / -0.93, -1.78 / -1.70 | +0.75 / +0.85, -0.59 / -0.40, -0.32 / -0.31 | 0.031 / 0.050 |

Attempt 4 missed the gain row on the extraction by 0.01 dB at ss_hot. Attempt 5 meets it with
0.26 dB to spare there and keeps IIP3 above the row at every corner on both netlists; on the
schematic its IIP3 at ff_cold has 0.22 dB to spare, where attempt 3 had 0.47 dB, since the
gain that the schematic keeps costs IIP3 there. The supply bench on attempt 5's extraction
gives 2.50 / 2.41 / 2.55 mA (at 1.2 / 1.14 / 1.26 V) and a quad share of 48.2 / 50.4 / 45.9 %,
as attempt 3's did. The gain and IIP3 margins of the layout (1.5 dB and 1 dB, which the
attempts above sought on the schematic) are not both reached: on the extraction the gain has
0.26 dB and the IIP3 1.41 dB (at ss_hot), and on the schematic 1.46 and 0.22 dB.

#### What the attempts show

The gain's spread over the corners is the gm of MS: the ideal-quad runs of the IM3 split
averaged 5.72, 4.96 and 6.33 mS at tt, ss_hot and ff_cold at a nearly fixed current (0.99,
0.96 and 1.00 mA), 2.1 dB from ss_hot to ff_cold, and the conv bench's gain rose by 2.0 dB
from ss_hot to ff_cold on B1 and by 1.6 dB on the landed design. The
density bias law holds the MS current, not its gm, and the load's spread (rppd wcs at ss_hot,
bcs at ff_cold) cancels little of it. IIP3 falls the other way (by 2.0 dB from ss_hot to
ff_cold on B1, 1.1 dB on the landed design), because at ff_cold the quad and the output set it
and their IM3 grows with the IF swing. Gain plus IIP3 is
8.70, 6.48 and 6.98 dB at tt, ss_hot and ff_cold for the landed design; the margins need 6.5 dB at every
corner, and with ff_cold's sum of 6.98 dB a gain of 7.5 dB at ss_hot leaves -1 dBm at
ff_cold only if the gain rises by under 0.5 dB from ss_hot to ff_cold, where it rises by 1.6 dB.
The levers tried move the gain at all corners together. Attempt 2's 1.6 dB of gain left the
IIP3 at ff_cold where it was (-1.91 against -1.82 dBm) but cost 2.5 dB of it at tt and ss_hot,
where the larger IF swing took the quad and the injection to within a few tens of millivolts
of VDSAT at 1.14 V; the quad width moves gain and IIP3 by a few tenths of a dB. So the rows
cannot both keep the layout's margins with this bias at the supply's low end: the landed
design keeps 0.9 dB of gain at ss_hot (1.5 dB wanted) and 0.47 dB of IIP3 at ff_cold (1 dB
wanted), and meets both rows of the specification at every CI corner on the schematic. The lever that would move the
spread itself is a bias that holds gm rather than current over temperature (the model's
resistor law, with VGS following an rppd reference); it is not built.

The landed design keeps every device above VDSAT at the upper level at the default codes, but
the quad and the injection have under 0.1 V at ss_hot (0.035 and 0.055 V) and at tt (0.085 and
0.091 V), against the 0.1 V that the sizing model keeps. The twotone bench at ss_hot at the
DAC codes' ends (`kusp sim mixer --bench iip3 --corners mos_ss --param trim_bias=B --param
trim_bleed=L`, 2026-12-24) keeps every device above VDSAT at the upper level there too:

| MW code | bleed code | MS / quad / injection room V | IIP3 upper / lower dBm |
|---|---|---|---|
| 0 | 0 | 0.142 / 0.032 / 0.054 | -0.87 / -0.61 |
| 0 | 7 | 0.157 / 0.048 / 0.069 | +0.50 / +0.56 |
| 15 | 0 | 0.138 / 0.025 / 0.044 | -1.77 / -1.42 |
| 15 | 7 | 0.153 / 0.041 / 0.059 | -0.06 / +0.13 |

ss_hot is the corner with the least room at the default codes; the codes' ends were not run
with two tones at tt and ff_cold, nor at the crossings of the codes' ends table, whose rooms
are with the LO alone.

#### The model beside the benches

| Corner | Model gain dB | conv gain dB | Model transconductor IIP3 dBm | Tail alone (ideal quad) IIP3 dBm | twotone IIP3 dBm, worse level |
|---|---|---|---|---|---|
| tt | 9.00 | 7.72 | +42.27 | +0.87 | +0.98 |
| ss_hot | 8.84 | 6.90 | +15.96 | -1.98 | -0.42 |
| ff_cold | 8.81 | 8.51 | +13.70 | +3.05 | -1.53 |

The model's figures are those of its own design table (its coupling, load and bias), and its
transconductor intercept comes from DC g1 and g3; the tail alone is the ideal-quad run of the
IM3 split on B1, whose tail is the landed design's. The model's intercept is far above the
tail's at every corner: the tail at 2.41 GHz brings more than the DC polynomial (the gate
capacitance in the divider, MS's output conductance with the tail swinging at the LO rate),
and the model cancels g3 exactly at tt by construction.

#### The IM3 split

The split table above ran on B1. At tt and ff_cold the quad and the output make more IM3 than
the tail (-2.33 and -3.62 dBm with an ideal tail, +0.87 and +3.05 dBm with an ideal quad); at
ss_hot the tail does (-1.98 against +2.56 dBm). At every corner the whole circuit lies above
the worse of its two parts, so the two partly cancel. The quad therefore sets the IIP3 where
the row binds (ff_cold), which is why the attempts widened it; its share there fell as the
width grew (-1.82, -1.65, -1.53 dBm at 24, 32 and 48 um).

#### The bleed fault

The bleed_doubled fault draws the base bleed device of each side at twice its width (600 uA
of bleed). On a copy of the landed design with that change, the supply bench reads a quad
share of 22.0, 26.5 and 18.4% at tt, ss_hot and ff_cold, and the conv bench a gain of 7.22,
6.82 and 7.93 dB. The fault therefore breaks the quad_share row at ff_cold only, and not the
gain row that the hand count of the architecture expected: the common-mode loop turns the
injection up to hold the IF common mode, so the quad keeps its room and the gain falls by
0.1 to 0.6 dB. VDDL carries the quad's current alone, so the share falls with the quad
current; it falls furthest at ff_cold, under 20%, and the bleed currents per corner were not
read. The fault entry is held against quad_share.
