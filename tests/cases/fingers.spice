* Three fingers of one nmos as an extraction writes them (Magic's areas and perimeters, drain and
* source swapped on the middle finger), for tests/test_reduce.py. Written for this project.
.subckt fingers D G S B
X0 D G S B sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
.ends
