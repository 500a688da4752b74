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
