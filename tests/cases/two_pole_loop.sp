two_pole_loop: the loop probe at the break of a two-pole negative-feedback loop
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

* PROBE
VPROBE y x DC 0 AC 1
IPROBE 0 x DC 0 AC 0

.control
set num_threads=1

* VOLTAGE RUN
ac dec 20 1 1e9
wrdata voltage.ac v(x) v(y)

* CURRENT RUN
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 20 1 1e9
wrdata current.ac i(VPROBE)
.endc
.end
