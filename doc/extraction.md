# Extraction

The mixer's benches run on signoff's own Magic extraction of the drawn mixer, which
`kusp extract mixer` fetches (`signoff extract -D pex= signoff/mixer.toml mixer`, with the
parasitics that the configuration gives the mixer cell) and reduces into build/pex/mixer.spice,
the `extracted` netlist of the mixer cell. The reduction lives in kusp/extract and depends on the
parasitics: a capacitance-only ("c") extraction has its fingers combined, and an extraction with
wiring resistance ("rc") is reduced net by net first. `python3 -m kusp.extract IN OUT
--parasitics c|rc` runs the same reduction on a netlist at hand.

## Fingers

Magic writes every finger of a multi-finger transistor as a device of its own. The mixer
extracts as 459 MOS fingers where its schematic has 77 transistors, and ngspice's time grows
with the number of devices it evaluates.

- Fingers of one model and size whose gate, bulk and pair of channel nets are the same become one
  instance of the kit's model with m equal to their number. Each finger is turned so that its
  drain lies on the drain of the group's first finger (an extraction may swap drain and source
  finger by finger), and as, ad, ps and pd are the means of the fingers' own.
- The kit's model passes m to the device as its multiplier, so the instance carries the fingers'
  currents and capacitances exactly: junction capacitance is linear in area and perimeter, so
  the mean times m is the sum.
- We do not make the fingers one device of ng fingers, because the kit's model card scales a
  finger's outer fringe capacitance by 1/ng, which would drop part of what every extracted finger
  has (19 % of the drain capacitance in the three-finger test case).
- Over mismatch the kit's threshold and mobility terms scale with 1/sqrt(m*w*l), as for the
  fingers' mean; its absolute width and length terms are drawn once for the group.
- A shorted dummy is dropped: a transistor whose four terminals lie on one net carries nothing,
  and an rppd segment whose two ends lie on one floating net carries no current. That drops the
  segment's own body capacitance from its floating net, and LVS drops the same dummies.
- A capacitor under 0.1 fF is dropped, as an extractor's coupling threshold does: in the mixer,
  825 of 1,603 capacitors, 1 % of the capacitance.

Each of the last two took about 7 % off a twotone run at tt (291 against 272 and 270 CPU s, side
by side), and both together moved the mixer's figures by 0.04 dB of gain (up) and 0.05 dB of
IIP3 (down) at most (README, Times). This is the reduction of parallel devices that LVS makes
before it compares sizes.

## Wiring resistance

With parasitics "rc" Magic names every node of a net after the net (NET or NET__suffix), joins
them by resistors, and gives each finger terminal its own node behind its contacts. The mixer's
extraction holds about 2,900 wiring resistors on 1,300 nodes, most of them on VSS, VDDL and
VDD, and a mesh of resistors from 1 kohm up to 1e15 ohm beside the low paths. Each net is
reduced on its own:

- Fingers of one device are merged when their terminals lie within 2 ohm of one another on the
  drain, source and bulk and within 10 ohm on the gate, every pair of the group. The distance is
  the resistance between the two terminal nodes less each node's own contact resistance (the
  node's resistance to its neighbours tied together), so it measures the metal between the
  fingers. Merged terminals are shorted, and the fingers are then combined as above. The
  injection array's units lie up to 49 ohm apart along the IF trunk and stay separate devices,
  one for each group of nearby units.
- Every node that holds a drain, gate, source, resistor end, capacitor plate or pin is kept.
  Bulk terminals carry no current and follow their net. Every other node is eliminated exactly
  (star to mesh), the node whose elimination adds fewest resistors first, for as long as none
  adds any.
- Resistors over 1 kohm are dropped, weakest first, as far as every kept node's resistance to
  the net's reference stays within 1 % of what it was after the merge. The reference is the
  net's pin, or for an inner net its kept node nearest to all others. A node that loses its path
  to the reference is never accepted.
- The capacitors of a net are lumped on its reference node. The wiring's time constants are
  about a picosecond (some ohms against some 100 fF), far under the LO period, so the
  resistance matters through its static drop and its series part at the device terminals, and
  lumping the capacitance moves the gain by less than the other steps (below).

## Error and cost

We hold the reduction to the full "rc" netlist of the same layout (61b9e25, signoff's extraction
with 447 MOS fingers and 2,923 wiring resistors) by `signoff sim` of the supply, conv, twotone,
offset and cm_loop benches at tt, ss_hot and ff_cold on each, one ngspice a run, outside CI
(2026-12-25 and 26). The reduction gives 91 devices and 650 resistors.

| Figure | tt full / reduced | ss_hot full / reduced | ff_cold full / reduced |
|---|---|---|---|
| gain, dB (limit 6) | 6.752 / 6.783 | 6.099 / 6.128 | 7.523 / 7.557 |
| IIP3 upper level, dBm (limit -2) | +0.087 / +0.077 | -1.880 / -1.913 | -0.470 / -0.484 |
| IIP3 lower level, dBm | +0.205 / +0.199 | -1.661 / -1.692 | -0.438 / -0.451 |
| quad current, mA | 1.161 / 1.163 | 1.185 / 1.187 | 1.126 / 1.129 |
| quad share, % (limit 20) | 47.71 / 47.77 | 50.66 / 50.71 | 45.35 / 45.42 |
| VSS drop, mV | 10.06 / 10.13 | 9.69 / 9.76 | 10.36 / 10.44 |
| IF offset, 3 sigma of 40 samples, mV (limit 40) | 16.00 / 21.78 | 15.32 / 21.30 | 15.77 / 20.53 |
| CM loop margin, deg (limit 50) | 69.4 / 69.5 | 72.8 / 72.9 | 66.4 / 66.5 |

The gain reads 0.03 dB high and the IIP3 up to 0.03 dB low at every corner, the quad current
0.3 % high at most. The least margins on the full netlist are the gain's at ss_hot (0.10 dB)
and the IIP3's at ss_hot (0.12 dB), both over these errors.

The offset's 3 sigma misses the 10 % that the reduction is held to: it reads 30 to 39 % high.
A merged device draws its absolute width and length mismatch once for all its fingers, where
the full netlist draws it for each finger, so the merged devices carry more mismatch and the
fixed seeds fall on other devices. The capacitance-only netlist combines its fingers the same
way and read 22.0 mV at tt in the 2-core CI run at 2b58764. The reduced figure is the larger,
and its margin (18 mV) is over the error.

The supply bench probes the tail at the node that bears TP's own name. In the full netlist that
node is one bleed finger's drain behind its contacts, in the reduced one the merged bleed's, so
the printed tail error differs by about 20 mV (8.9 against 29.3 mV at tt) while the quad current
and share agree within 0.3 %.

The cost is the analysis time of the conv deck's 2.41 GHz transient with ngspice's rusage at
ss_hot, each netlist on a core of its own beside the capacitance-only netlist in the same run.

| Netlist | Devices | Resistors | Analysis time, s | Against "c" |
|---|---|---|---|---|
| "c", fingers combined | 77 | none | 41.4 | 1 |
| "rc", reduced | 91 | 634 (before the nodes with the nets' own names were kept) | 54.9 | 1.33 |
| "rc", full | 447 fingers | 2,923 | not timed this way | about 11 (README) |

Of the reduction's steps, lumping the capacitors on each net's reference moved the gain by -0.05
dB, closer to the full netlist, and folding the gate nodes as well (tried, not kept) moved it
by +0.09 dB, so the gates' series resistance stays. Merging at 4 and 60 ohm took 13 devices off
the merge at 2 and 10 ohm and moved the gain by less than 0.001 dB.

## Sign-off on the reduced netlist

We tried the mixer cell on the reduced "rc" netlist in a 2-core CI run of a clean clone
(a484c90, 2026-12-26, `taskset -c 2,3`, beside the capacitance-only run of a2e5cd6 on two other
cores). The unit tests and the checks before the benches passed, but the offset bench, 123
runs of a DC operating point and a transient each, ran at 2.9 times the capacitance-only pace
while both runs shared the machine and 1.5 times once the other had ended: 101 of its runs took
23 minutes where the capacitance-only run took 19 minutes for all 123. The other benches were not
timed one by one. After 50 minutes the run had not finished its spec group, and the faults that
followed took 6 minutes in the capacitance-only run, so it could not end within the hour on two
cores. The mixer cell stays on the capacitance-only extraction (signoff/pending, kusp:extract:rc)
until the reduction or the offset bench costs less.

