two_pole_loop_lc: an inductor breaks the two-pole negative-feedback loop for AC
.param rout=1e3 rin=4e3 gain=1250 r1=1e3 c1=159.155e-9 r2=1e3 c2=15.9155e-12

* LOAD SIDE OF THE BREAK
RIN y 0 {rin}
EBUF1 a 0 y 0 1
R1 a p1 {r1}
C1 p1 0 {c1}
EBUF2 b 0 p1 0 1
R2 b p2 {r2}
C2 p2 0 {c2}

* DRIVER SIDE OF THE BREAK
EDRV d 0 p2 0 {-gain}
ROUT d x {rout}

* BREAK AND INJECTION
* A 1e9 F coupling capacitor leaves ngspice's AC solution off by orders of magnitude at some
* frequencies; 1 F is already a short at the lowest frequency of the sweep.
LBREAK x y 1e9
CINJECT s y 1
VINJECT s 0 DC 0 AC 1

* The inductor is open at AC and leaves x unloaded; a copy of the load of y, coupled
* through a large capacitor so the operating point is unchanged, restores it.
CCOPY x c 1
RCOPY c 0 {rin}

.control
set num_threads=1
ac dec 20 1 1e9
wrdata loop.ac v(x) v(y)
.endc
.end
