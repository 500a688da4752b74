### The floor of the twotone bench

The twotone bench holds its step at 10 ps with trtol=1e9. Until the commit that set xtrtol,
ngspice set trtol back to 1 for the trim register's XSPICE devices, so the step followed the
signal. With `set xtrtol=1e9` in the control block the step is held, and each run costs about
a third of the CPU:

| Corner | IIP3 at -30 / -40 dBm, step free | IIP3, step held | IM3 slope, free / held | CPU a run, free / held |
|---|---|---|---|---|
| tt | +0.983 / +1.083 dBm | +1.013 / +1.158 dBm | 3.018 / 3.027 | 613 to 626 s / 188 s |
| ss_hot | -0.423 / -0.184 dBm | -0.428 / -0.198 dBm | 3.045 / 3.043 | 603 to 618 s / 188 s |
| ff_cold | -1.530 / -1.434 dBm | -1.530 / -1.459 dBm | 3.016 / 3.011 | 614 to 639 s / 187 s |

Step free: `kusp sim mixer --bench iip3 --corners mos_tt,mos_ss,mos_ff` at the commit before
xtrtol, 2026-12-24, seven runs. Step held: the mixer's signoff run of a clean clone at the
commit of the mirror halves, 2026-12-24, twotone bench at reltol 1e-6. CPU is user and system
time of each ngspice run; both were taken with other runs on the machine.

The floor bench is the twotone deck itself, register, bridges, tolerances, xtrtol, step and
window, around the ideal mixer of the tests' cases, whose IM3 is nil. Its IM3 bins must lie
20 dB under the smallest IM3 of the twotone bench, 2 (P - IIP3) with the largest IIP3 (tt):
-62.0 dBc at -30 dBm and -82.3 dBc at -40 dBm. At the bench's reltol of 1e-6 the floor was
-86.6 dBc at -40 dBm, 4.3 dB under where 20 dB is asked. Newton's error is relative to the IF
nodes' 0.9 V, so the attempts tightened reltol with the step held:

| reltol | Floor at -30 dBm | Floor at -40 dBm | Margin at -30 / -40 dBm | Mixer IIP3 -30 / -40 dBm, tt; ss_hot; ff_cold | CPU a mixer run |
|---|---|---|---|---|---|
| 1e-6 (step held, before) | -93.3 dBc | -86.6 dBc | 31.3 / 4.3 dB | +1.013 / +1.158; -0.428 / -0.198; -1.530 / -1.459 | 187 to 188 s |
| 5e-8 | -115.0 dBc | -106.9 dBc | 53.0 / 24.6 dB | +1.013 / +1.158; -0.428 / -0.198; -1.530 / -1.459 | 193 to 196 s |
| 2e-8 (the bench) | -121.9 dBc | -113.1 dBc | 59.9 / 30.7 dB | +1.013 / +1.158; -0.428 / -0.198; -1.530 / -1.459 | 195 to 198 s |
| 1e-8 | -126.1 dBc | -117.6 dBc | 64.1 / 35.3 dB | +1.013 / +1.158; -0.428 / -0.198; -1.530 / -1.459 | 196 to 198 s |

Floors: the floor bench with .options reltol replaced, one run a cell, 2026-12-24 (about 1.5 s
of CPU each). Mixer: the twotone deck on the mixer's schematic with the corner's header, one
run a level and corner with the reltol replaced, 2026-12-24, under load. No run stalled: an
earlier trial of reltol 1e-8 and 2e-8 stalled at the first step at ff_cold or ss_hot, but that
was with the step free. With the step held every run takes the same number of steps, and the
Newton iterations a step barely change, so the tighter tolerance costs 5 % at most. The bench
takes 2e-8: 30.7 dB of margin at the lower level, and a factor of two from the tightest
tolerance tried. No mixer figure moved by more than 0.001 dB from 1e-6 to 1e-8, so the IM3
that the bench reports is the circuit's.
