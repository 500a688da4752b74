### The DS study

The stretch row ds_iip3_gain asks IIP3 at the default MW code to exceed IIP3 with MW off by
3 dB. The transconductor alone reaches it, and the mixer does not:

| Where | MW at the default code dBm | MW off dBm | DS gain dB | Run |
|---|---|---|---|---|
| gm_ds alone, drains held at 0.4 V, the model's coupling | +14.04 | +9.55 | +4.49 | `python3 -m kusp.iip3check` (gm_twotone bench at tt, worse level), 2026-12-24 |
| the mixer, landed design | +1.09 | +1.30 | -0.21 | `kusp sim mixer --bench iip3 --corners mos_tt`, lower level, 2026-12-24, tolerance reltol 1e-6 |

The same transconductor fitted from its DC transfer gives +14.41 and +9.59 dBm (the IIP3
crosscheck), so the transconductor's 4.5 dB is its own DC g3 balance. In the mixer the quad
and the output set the IIP3 at tt: the IM3 split put the mixer's IIP3 with an ideal quad at
+0.87 dBm and with an ideal tail at -2.33 dBm on B1, and the whole at -0.33 dBm. The tail inside
the mixer is itself 13 dB worse than the cell alone: its coupling is 300 fF (a divider of 0.93
where the cell has 0.75, so 1.9 dB more swing at the gates), and its drain is the tail node,
which moves at the LO rate and at RF, where the cell's drains are held.

The 4.5 dB would reach the mixer only if both were mended: the quad and output IM3 has to
fall some 10 dB under the tail's, and the tail node has to be held as the cell's drains are.
The lever for the first is a smaller modulation of the quad (more quad current per RF current,
attempt 2's direction), which at 1.14 V ran the quad and the injection out of room; the lever
for the second is a low-impedance tail node (a common-gate stage between MS and the quad, or a
larger quad conductance against the tail capacitance), which costs the same headroom. Neither
fits the 1.14 V stack of the landed design, so the row stays a missed stretch row.
