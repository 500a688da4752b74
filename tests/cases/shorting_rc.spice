* A small "rc" netlist in the form of signoff's Magic extraction, for the shorting study's tests
.subckt mixer VDD VSS TP IFP
X0 TP__a1 G VSS__b1 VSS__b0 sg13_lv_nmos w=1u l=0.13u
X1 IFP__c1 LO TP__a2 VSS__b0 sg13_lv_nmos w=1u l=0.13u
R0 VSS VSS__b1 12.5
R1 VSS__b1 VSS__b0 999.999999999G
R2 TP__a1 TP__a2 3.2
R3 IFP IFP__c1 40m
R4 TP__a2 IFP__c1 1e12
R5 VDD VDD__d1 2.5k
C0 TP__a1 VSS 1f
.ends mixer
