* A small "rc" extraction in Magic's naming: two fingers of one device whose drains lie
* {apart} ohm apart past their contacts, a bulk tap, and coupling capacitors on inner nodes
.subckt cell D G S
XF0 D__t0 G S__t0 S__b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
XF1 D__t1 G S__t1 S__b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
Rw0 D__t0 D__n0 10
Rw1 D__t1 D__n1 10
Rw2 D__n0 D__n1 {apart}
Rw3 D D__n0 2
Rw4 D D__n2 1500
Rw5 D__n2 D__n1 1500
Rw6 S__t0 S__n0 10
Rw7 S__t1 S__n0 10
Rw8 S S__n0 1
Rw9 S__b S 3
C0 D__n1 G 1f
C1 D__n0 S 2f
.ends
