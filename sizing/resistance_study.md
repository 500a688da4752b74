### Wiring resistance of the drawn mixer

The mixer was signed off on signoff's capacitance-only extraction. These runs hold it on
signoff's Magic extraction with wiring resistance (parasitics "rc", every finger a device, the
kit's nominal style), outside CI, by `signoff sim` of copies of signoff/mixer.toml that give
the mixer cell that netlist, one ngspice a run, 2026-12-25. Before is the layout as it stood
before the mend (commit 12884d6, 2,955 resistors), after is the mended layout (commit 8b531fb,
3,199 resistors), and the control is the mended layout's netlist with every resistance under
1e12 ohm set to 1 milliohm. Every run is at the corner's own supply (1.14 V at ss_hot, 1.26 V at
ff_cold).

The loss with resistance was a shift of the bias. The supply bench's bias point gives each
supply's drop from its pin to the farthest device terminal on it, and the MS sources against
the replicas that set their gate:

| Figure | tt before / after / control | ss_hot before / after / control | ff_cold before / after / control |
|---|---|---|---|
| VSS drop, mV | 54.2 / 11.7 / 0.0 | 54.3 / 11.3 / 0.0 | 53.8 / 12.0 / 0.0 |
| VDD drop, mV | 17.8 / 10.3 / 0.0 | 17.0 / 10.0 / 0.0 | 18.9 / 10.7 / 0.0 |
| VDDL drop, mV | 32.5 / 7.1 / 0.0 | 46.4 / 7.9 / 0.0 | 15.4 / 5.9 / 0.0 |
| MS sources, mean, mV | 53.5 / 9.6 | 53.5 / 9.4 | 53.1 / 9.7 |
| replica sources, mV | 16.8 / 11.2 | 16.2 / 10.9 | 17.2 / 11.5 |
| quad current with the LO running, mA | 0.704 / 1.110 / 1.204 | 0.785 / 1.138 / 1.216 | 0.641 / 1.070 / 1.170 |
| quad share, % | 36.9 / 46.4 / 48.2 | 42.0 / 49.5 / 50.5 | 33.4 / 43.9 / 45.9 |
| tail error against its reference, mV | 59.0 / 10.4 / 5.4 | 68.0 / 31.8 / 28.7 | 59.4 / 6.7 / 2.8 |
| quad room, V | 0.088 / 0.100 / 0.157 | 0.046 / 0.044 / 0.099 | 0.128 / 0.136 / 0.191 |
| injection room, V | 0.143 / 0.116 / 0.156 | 0.068 / 0.066 / 0.115 | 0.215 / 0.169 / 0.200 |

Before the mend the VSS current left the RF path through single cuts and 0.3 um trunks 210 um
long, so the MS sources sat 37 mV above the replica that sets their gate, and the quad lost a
third of its current. The mend, in the generators:

- The supply trunks are 0.9 um wide, the tracks beside them kept free, and every line and jumper
  lands on them through two cuts (and on a ring bar tall enough for two). Each supply's pin is
  its trunk in the row that draws most of its current: row A for VSS and VDD, row B for VDDL.
- rf_core's MS and MW currents leave on a 3.1 um Metal4 strap between the tails, with via arrays
  down to the MS and MW source tracks, carried up to the VSS trunk and landed through a via array.
- The injection's sources leave its first row's source track on six lines, each bleed's on three.
- The tails are 2 um straps on Metal4 and Metal5 with via arrays at both ends.

The Via2, Via3 and Via4 cuts went from 268, 409 and 177 to 338, 534 and 265, and the area from
28,945 to 29,488 um2 (the wide trunks' tracks). The replicas' sources were left where they were:
with the strap the MS sources and the replicas lie within 1.8 mV of each other at every corner,
while a sense line from the strap would carry the replicas' own current. VSS and VDD still drop
slightly more than 10 mV.

What is left of the shift is on the IF nets. Their DC current flows from the injection to the
quad, so with resistance the quad's drains sit lower than the IF pins that the common-mode loop
holds, by 16 mV on IFP and 39 mV on IFN at the bias point at ss_hot, and the quad room at
ss_hot is 0.044 V against the control's 0.099 V. The same asymmetry gives a systematic IF
offset (below).

The benches on the same netlists, at three corners:

| Figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| gain, dB (limit 6) | 5.34 / 6.61 | 4.96 / 5.89 | 5.63 / 7.42 |
| band at 1.41 GHz, dB | +0.89 / +0.84 | +1.03 / +0.79 | +0.97 / +0.98 |
| band at 3.61 GHz, dB | -0.98 / -0.93 | -1.10 / -1.02 | -1.06 / -1.01 |
| LO to IF, dB | 79.2 / 71.4 | 79.5 / 77.7 | 76.9 / 69.3 |
| IIP3 upper / lower level, after, dBm (limit -2) | -0.78 / -0.60 | -3.54 / -3.23 | -0.99 / -0.94 |
| IM3 and fundamental slopes, after | 3.034, 0.997 | 3.058, 0.995 | 3.006, 0.997 |
| CM loop margin, deg (limit 50) | 78.1 / 72.3 | 79.3 / 75.5 | 89.1 / 69.5 |
| CM loop gain at DC, dB | 28.3 / 39.0 | 28.4 / 37.4 | 18.2 / 39.9 |
| systematic IF offset, after, mV (stretch limit 10) | -16.1 | -17.9 | -13.7 |
| rooms of MS / quad / injection at the upper level, after, V | 0.123 / 0.037 / 0.053 | 0.122 / -0.011 / 0.010 | 0.147 / 0.066 / 0.101 |

On the capacitance-only extraction of the mended layout, the netlist that CI signs off, the
conv bench gives 6.96 / 6.20 / 7.65 dB (signoff sim, 2026-12-25), against 7.04 / 6.29 / 7.73 dB
for the layout before the mend in the 2-core CI run at 76e23fd: the wider tails and trunks cost
about 0.09 dB in capacitance. With resistance the mend recovers 0.93 dB of gain at ss_hot, 1.27
dB at tt and 1.79 dB at ff_cold, and the gain row still misses at ss_hot by 0.11 dB. That is
the first attempt on the "rc" figures. IIP3 misses at ss_hot by 1.5 dB at both levels, where
the quad runs into triode at the upper level (room -0.011 V) and the injection keeps 0.010 V:
with the quad current restored, the IF nets' DC drop between the injection and the quad takes
the headroom that the capacitance-only netlist leaves (IIP3 -0.61 dBm there). The next levers
are the IF nets' resistance, two cuts at the device pins on the supply and tail paths, and the
re-sizing loop.

The layout that the repository now draws differs from the one measured above in two ways. The
IFN pin went back onto its row A trunk: the mended router had chosen a net's longest trunk for
its pin, which moved IFN's pin, alone, onto row B, where the IFP pin stayed on row A, and so
gave the pins unequal wiring (now only a supply's pin is chosen by its row). Each injection drain
track leaves on two more lines. The area is 29,353 um2 and the Via2, Via3 and Via4 cuts 342, 538
and 269. At the bias point on its "rc" extraction at ss_hot (an operating point of the supply
bench's circuit without the LO, ngspice, 2026-12-25) the IF pins sit at 853.6 and 859.4 mV where
the measured layout had 856.5 and 876.4 mV, the quad's drains 16 and 25 mV under them (16 and
39 mV before), and the supply drops and the MS sources are unchanged to 0.2 mV. The conv and
twotone benches were not run on it with resistance.

The twotone rows are the decks that the bench writes, run by ngspice without the bench's limit
of an hour a run, which a full "rc" run exceeds with other runs on the machine, their figures
taken with the bench's own functions; the MW-off run was not made, and neither was the twotone
bench before the mend. The offset bench ran without mismatch; over mismatch it was not run.
The cm_loop bench needed its input device's fingers matched by the nets of their pieces, which
the commit after the mend gave it.

#### Two cuts on the supply and tail paths

The layout at 51381d3 lands every piece of VSS, VDD, VDDL, TP and TN on the next metal through
two cuts or more, which the own cuts check in `kusp check mixer` now holds: the source and drain
tracks of those nets are 0.7 um wide so that every finger on them lands through two Via1 cuts,
the resistors' end pads reach out to the same height, a jog along such a pin is as tall, the tail
risers land through two Via3 cuts and the capacitors' bottom plates take a second Via4 on a
Metal5 stub. Small via arrays now stand at the kit's small array space. Single-cut landings on
the supplies went from 399 to none in the mixer cell and on the tails from 42 to none in
rf_core; the Via1 to Via4 cuts went from 807, 342, 538 and 269 to 1178, 443, 641 and 288, and
the area from 29,353 to 29,723 um2.

The runs are as above, by `signoff sim` on copies of signoff/mixer.toml with the mixer cell at
parasitics "rc" (2026-12-25, outside CI, the twotone bench with its limit raised in the copy).
Before is the layout at 0095a56 (the IF pin and injection drain lines of the first attempt's
follow-up; its conv and twotone ran at ss_hot only), after is 51381d3. The supply bench's lines
of the after runs were the record in sizing/rc_supply.txt until the layout of the last section
below; the stated bound on the MS sources against the replicas is 3 mV at every corner (3 mV of
VGS is about 3 % of the MS current), and the drops' limit 10 mV at ss_hot.

| Figure | tt after | ss_hot before / after | ff_cold after |
|---|---|---|---|
| VSS / VDD / VDDL drop, mV | 10.0 / 9.2 / 5.2 | 11.3 / 10.0 / 7.9 (at 8b531fb) / 9.7 / 8.8 / 5.7 | 10.3 / 9.7 / 4.5 |
| MS sources / replica sources, mV | 7.5 / 9.6 | 9.4 / 10.9 (at 8b531fb) / 7.3 / 9.3 | 7.5 / 9.9 |
| quad current with the LO running, mA | 1.155 | 1.138 (at 8b531fb) / 1.178 | 1.120 |
| quad share, % | 47.5 | 49.5 (at 8b531fb) / 50.5 | 45.2 |
| gain, dB (limit 6) | 6.70 | 5.96 / 6.01 | 7.51 |
| band at 1.41 / 3.61 GHz, dB | +0.85 / -0.94 | +0.79 / -1.02, +0.81 / -1.05 | +0.97 / -1.02 |
| LO to IF, dB | 65.4 | 80.8 / 83.4 | 73.9 |
| IIP3 upper / lower level, dBm (limit -2) | -0.28 / -0.14 | -2.35 / -2.11, -2.47 / -2.23 | -0.71 / -0.67 |
| IM3 and fundamental slopes | 3.026, 0.998 | 3.043, 0.996 / 3.045, 0.996 | 3.006, 0.997 |
| rooms of MS / quad / injection at the upper level, V | 0.134 / 0.044 / 0.070 | 0.122 / -0.004 / 0.031, 0.133 / -0.005 / 0.029 | 0.158 / 0.074 / 0.113 |
| DS gain at tt, dB (stretch 3) | -0.41 | | |

The cm_loop bench on the same netlist gives a margin of 71.9 / 74.9 / 69.0 deg at tt / ss_hot /
ff_cold (limit 50), where the layout at 8b531fb gave 72.3 / 75.5 / 69.5 deg. The offset bench
over its 40 mismatch samples gives a 3 sigma IF offset of 11.26 mV at tt and 10.74 mV at ss_hot
(limit 40 mV) and a systematic offset of -2.09 and -2.43 mV (stretch limit 10 mV), where the
layout at 8b531fb had -16.1 and -17.9 mV without mismatch; it was not run at ff_cold.

The group shorting study below (`make shorting`, on the extraction of the same layout) puts what
is left: with every resistance shorted the gain rises by 0.14 dB at tt and 0.08 dB at ss_hot,
the tails alone give 0.25 and 0.07 dB of it, the supplies nothing any more, and shorting the IF
nets lowers the gain by 0.24 and 0.10 dB, as the wide IF trunks of attempt 4 did; its "rc" case
(6.71 / 6.01 dB) agrees with the signoff sim runs above within 0.01 dB.

The supply drops at ss_hot now meet the 10 mV of kusp architecture (Layout, wiring resistance of the drawn mixer) (VSS, VDD and VDDL 9.7, 8.8 and
5.7 mV; at tt and ff_cold VSS drops 10.0 and 10.3 mV at 1.2 and 1.26 V), and the MS sources lie
2.0 to 2.4 mV under their replicas'. The gain row holds on "rc" at every corner, at ss_hot by
0.006 dB. The IIP3 row still misses at ss_hot, by 0.47 dB at the upper level: the second cuts
gave 0.05 dB of gain and took 0.12 dB of IIP3, the trade that every lever along the gain moves.

What holds the IIP3 at ss_hot is the quad's room, and what takes it is the IF wiring. At the
bias point on the "rc" netlist at ss_hot (the supply bench's circuit at its operating point
without the LO, ngspice on the extracted netlist of the after run, 2026-12-25) the quad's
drains sit at 837 and 834 mV and its sources at 462 mV, where the same netlist with every
resistance shorted gives 863 and 460 mV: the IF wiring takes 26 to 30 mV of the quad's VDS and
the tails 2 mV. The IF pins sit at 853 and 859 mV, so the quad's drains lie 16 and 25 mV under
them; by nodal analysis of the extracted IF networks the pins are 30.9 and 47.5 ohm from the
quad's drains (tied) and 56.9 and 62.9 ohm from the injection's drains, and the trunks in the
channel, 0.3 um wide and up to 100 um long, and the single cuts of the IF lines and of the
jumper between the rows carry most of it. IFN's row A trunk lies on track 16 of 17 where IFP's
is on track 2, which is the asymmetry of the IF nets and of the systematic offset. The tail's
operating point sits 48 mV over its reference at ss_hot (28 mV at tt, 26 mV at ff_cold), which
leaves the quad less room than the reference intends.

The attempts on the "rc" figures, each at ss_hot with the twotone bench at both levels:

| Attempt | Change | Area um2 | Gain ss_hot dB | IIP3 ss_hot upper / lower dBm | Quad / injection room, upper level, V |
|---|---|---|---|---|---|
| 1 (8b531fb) | supply trunks, VSS strap, tails (above) | 29,488 | 5.89 | -3.54 / -3.23 | -0.011 / 0.010 |
| 2 (0095a56) | IF pin back on its row A trunk, two more lines on each injection drain track | 29,353 | 5.96 | -2.35 / -2.11 | -0.004 / 0.031 |
| 3 (51381d3) | two cuts on every supply and tail landing | 29,723 | 6.01 | -2.47 / -2.23 | -0.005 / 0.029 |
| 4 (not landed) | attempt 3 with IFP and IFN drawn as wide nets: 0.9 um trunks with the tracks beside them free, lines and jumpers through two cuts | 30,402 | 5.94 | -1.71 / -1.50 | 0.015 / 0.041 |
| 5 (not drawn) | attempt 3 with the tail reference lowered (tail ratio 5/14 or 4/11 for 3/8, 20 and 13 mV lower at 1.14 V) | 31,247 and 31,383 | not run | not run | |
| 6 (not landed) | attempt 4 with the cells of one column 2.5 um apart unless one is a capacitor, the rest packed in the shallowest of three orders, and each side's IF load in a bank of its own behind that side's resistors, so that the row A IF trunks share one track | 29,660 | 5.98 | -1.72 / -1.51 | 0.016 / 0.041 |
| 7 (61b9e25, landed) | attempt 6 with the IF load at 1125 ohm for 1100 | 29,704 | 6.10 | -1.88 / -1.66 | 0.016 / 0.040 |

Attempt 4 met the IIP3 row at ss_hot on "rc": wide IF trunks gave the quad 20 mV and the
injection 12 mV of room, and gain plus IIP3 rose to 4.23 dB at ss_hot, over the 4 dB that the
two rows need, though the gain itself fell to 5.94 dB there. It cost five tracks in the channel
(3.0 um of height) and put the mixer 402 um2 over the specification's 30,000 um2. Attempt 5, a
re-sizing of the tail reference that would lower the tail by the 20 mV that the quad lacks,
redraws the reference bank with 14 or 11 units where it had 8, and the packing then puts the
mixer over 31,000 um2; its benches were not run. The levers along the gain (the load, the quad's
width, the bleed code) trade 0.8 to 1.2 dB of IIP3 for each dB of gain, so with narrow IF
trunks, where gain and IIP3 add up to 3.54 dB at ss_hot, none of them meets both rows.

Attempts 6 and 7 pay for the wide IF trunks with area from the floorplan and then spend IIP3 on
gain through the load. Cells of one column had stood 4 um apart, the space a capacitor's landing
needs; two rings now stand at the column gap of 2.5 um, which brings row A back to rf_core's
depth (49.0 um, where a ring behind the gate resistors had made it 50.7) and row B 1.5 um
nearer. The plan's rest is packed in three orders and the shallowest packing stands. Each
side's IF load, which had shared one ring on the right with the other side's, stands in a bank
of its own behind that side's resistors, so that the IF lines in row A are mirror images and
IFP's and IFN's row A trunks share a track (they were on tracks 2 and 16 of 17). With the wide
trunks the area is 29,660 um2, the gain 5.98 dB at ss_hot and the IIP3 -1.72 dBm (attempt 6),
and the load at 1125 ohm (attempt 7) gives 6.10 dB and -1.88 dBm at 29,704 um2, both rows met at
ss_hot on "rc" with 0.10 and 0.12 dB to spare. The next section gives attempt 7 at the three
corners.

#### Wide IF nets drawn alike, and the load at 1125 ohm

The layout at 61b9e25 (attempt 7 above) against the two-cut layout at 51381d3, on signoff's
"rc" extraction of each (3,075 resistors and 4,425 capacitors at 61b9e25), with the runs as
above: `signoff sim` of copies of signoff/mixer.toml with the mixer cell at parasitics "rc",
2026-12-25, outside CI. The supply bench's lines of the after runs are now the record in
sizing/rc_supply.txt.

| Figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| VSS / VDD / VDDL drop, mV | 10.0 / 9.2 / 5.2, 10.1 / 9.1 / 4.5 | 9.7 / 8.8 / 5.7, 9.7 / 8.6 / 4.9 | 10.3 / 9.7 / 4.5, 10.4 / 9.7 / 3.7 |
| MS sources / replica sources, mV | 7.5 / 9.6, 7.3 / 9.7 | 7.3 / 9.3, 7.2 / 9.3 | 7.5 / 9.9, 7.4 / 9.9 |
| quad current with the LO running, mA | 1.155 / 1.161 | 1.178 / 1.185 | 1.120 / 1.126 |
| quad share, % | 47.5 / 47.7 | 50.5 / 50.7 | 45.2 / 45.3 |
| tail error against its reference, mV | 28.0 / 8.9 | 48.2 / 29.9 | 25.9 / 5.0 |
| quad / injection room at the bias point, V | 0.105 / 0.134, 0.122 / 0.142 | 0.050 / 0.087, 0.066 / 0.096 | 0.142 / 0.183, 0.157 / 0.190 |
| gain, dB (limit 6) | 6.70 / 6.75 | 6.01 / 6.10 | 7.51 / 7.52 |
| band at 1.41 / 3.61 GHz, dB | +0.85 / -0.94, +0.83 / -0.93 | +0.81 / -1.05, +0.80 / -1.03 | +0.97 / -1.02, +0.97 / -1.01 |
| LO to IF, dB | 65.4 / 72.5 | 83.4 / 75.0 | 73.9 / 71.1 |
| IIP3 upper / lower level, dBm (limit -2) | -0.28 / -0.14, +0.09 / +0.21 | -2.47 / -2.23, -1.88 / -1.66 | -0.71 / -0.67, -0.47 / -0.44 |
| IM3 and fundamental slopes | 3.026, 0.998 / 3.022, 0.998 | 3.045, 0.996 / 3.040, 0.996 | 3.006, 0.997 / 3.004, 0.997 |
| rooms of MS / quad / injection at the upper level, V | 0.134 / 0.044 / 0.070, 0.136 / 0.064 / 0.081 | 0.133 / -0.005 / 0.029, 0.135 / 0.016 / 0.040 | 0.158 / 0.074 / 0.113, 0.160 / 0.094 / 0.124 |
| DS gain at tt, dB (stretch 3) | -0.41 / -0.32 | | |
| CM loop margin, deg (limit 50) | 71.9 / 69.4 | 74.9 / 72.8 | 69.0 / 66.4 |
| IF offset, 3 sigma over 40 mismatch samples, mV (limit 40) | 11.26 / 16.00 | 10.74 / 15.32 | not run / 15.77 |
| systematic IF offset, mV (stretch limit 10) | -2.09 / +3.24 | -2.43 / +2.79 | not run / +3.61 |

By nodal analysis of the extracted IF networks (the study's own script on the after netlist,
as for the 51381d3 figures above) the IF pins are 25.9 and 26.3 ohm from the quad's drains
(tied), where they were 30.9 and 47.5 ohm, and 25.9 and 34.4 ohm from the injection's drains
(56.9 and 62.9 before). The quad's drains and the loads are now wired alike on the two sides;
the injection array is not: it stands off the axis in row B's first shelf (its centre at
-38.8 um), and IFN's row B trunk reaches its units from a jumper at the array's right end. An
array centred on the axis, the tallest open cell on its left and the others on its right, took
three more tracks in the channel and put the mixer at 30,066 um2, so it was not landed. That
difference is now the systematic IF offset, +2.8 to +3.6 mV where the two-cut layout had -2.1 to
-2.4 mV. The 3 sigma row rose with it: its figure at tt, 16.0 mV, is the samples' mean plus
3 sigma (2.6 + 13.4 mV; the run printed a sample sigma of 4.46 mV), so the mean adds to it.

Every binding row that these benches print holds on "rc" at the three corners; the gain at
ss_hot by 0.10 dB and the IIP3 at ss_hot by 0.12 dB are the least margins.
