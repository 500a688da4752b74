.subckt mixer VDD VSS VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0
X0 IFP vginj VDDL VDDL sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X1 VDDL vginj IFN VDDL sg13_lv_pmos
+ ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 VSS gsp tp VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X3 tn gsn VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X4 tp gwp VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.86u l=0.13u pre_layout=0
X5 IFP glp tp VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X6 tp gln IFN VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X7 tn gln
+ IFP VSS sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X8 IFN glp tn__a_12_34n3 VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X9 tp vbb VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X10 dbp2 TRIM_BLEED2 tp VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X11 dr vginj VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X12 net_175_45_42_21 net_175_45_42_21 VSS rppd l=7.415u w=2u b=0
X13 RFP gsp cap_cmim l=14.14u w=14.14u
X14 VDDL vginj ifp VDDL sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X15 xs vbs VSS__a_5_6t1 VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X16 VDD__a_7_8t2 vbb tn VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
Cw0 GSN GSP 2.2e-15
Cw1 IFN IFP 8.29216e-15
Rfloat0 net_100_65_n21_335 0 1e15
.ends mixer
