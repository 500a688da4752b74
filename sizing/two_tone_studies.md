### Two-tone studies at ss_hot

The first two-tone runs on the schematic missed the IIP3 row at ss_hot at the lower level
(-2.70 dBm) and the IM3 slope there (2.49). Each study below is
`kusp sim mixer --bench iip3 --corners mos_ss` on a copy of the design with one change.

| Study | Change | IIP3 upper / lower dBm | IM3 slope | Quad / injection room V |
|---|---|---|---|---|
| first run | none, window 0.2 to 1.2 us | -0.15 / -2.70 | 2.49 | 0.062 / 0.061 |
| 1 | LO series MIM 390 to 470 fF | -1.42 / -3.09 | 2.66 | 0.046 / 0.059 |
| 2 | IF common-mode reference 3/4 to 7/9 of VDD | -2.41 / -3.89 | 2.70 | 0.097 / 0.025 |
| 3 | two-tone levels -35 and -45 dBm | -0.89 / -5.91 | 2.00 | 0.099 / 0.086 |
| 4 | reltol 1e-7, vntol 1e-10 | -0.16 / -2.72 | 2.49 | 0.062 / 0.061 |
| 5 | window 0.5 to 1.5 us | +0.22 / +0.27 | 3.01 | 0.064 / 0.061 |

More LO drive took room from the quad, and a higher common mode took it from the injection,
so both lowered IIP3. Lower levels and tighter tolerances left the lower level's IIP3 where it
was, or worse, so the miss was not third-order distortion and not the simulator's floor. A
later window met both rows: at ss_hot the bias and the common-mode loop were still settling
at 0.2 us, and the drift of the gain during the window leaked into the IM3 bins. The twotone
bench now starts its window at 0.5 us. The rooms at the upper level (-30 dBm) stay under
0.1 V for the quad and the injection at ss_hot, which the re-sizing has to answer.

The rooms of this table took each device's VDSAT at the run's last time point only: ngspice
keeps a device parameter over time only when it is saved before the run, and these runs did
not save it. The twotone and supply benches now save it and take the least room over the
window and over every device of a kind. With the LO alone (the supply bench at ss_hot), the
quad's room read 0.145 V the old way and reads 0.088 V now, since the quad's VDSAT is largest
at the LO peak; the room columns above are kept as they were run, and are too high for the quad.
