* An extraction with resistance in small: MS, a replica, a bleed and an injection device on
* pieces of their supply nets.
.subckt mixer VDD VSS VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0
X0 tp__a_1_1t0 gsp__a_2_2t0 VSS__label0xt1 VSS__label0xt9 sg13_lv_nmos w=1.5u l=0.13u
X1 VSS__label0xt2 gsn tn VSS sg13_lv_nmos w=1.5u l=0.13u
X2 xs vbs__a_3_3t1 VSS__label0xt3 VSS sg13_lv_nmos w=1.5u l=0.13u
X3 VDD__label1xt4 vbb tp VDD sg13_lv_pmos w=4u l=0.5u
X4 IFP vginj VDDL__label2xt5 VDDL sg13_lv_pmos w=10u l=1u
X5 VDDL vginj IFN VDDL sg13_lv_pmos w=10u l=1u
X6 vbn vbn VSS VSS sg13_lv_nmos w=8u l=1u
R0 VSS VSS__label0xt1 5.4
R1 VDD VDD__label1xt4 20
.ends mixer
