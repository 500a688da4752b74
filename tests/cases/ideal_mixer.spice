* Written for the mixer's floor bench (tests/test_mixer_floor.py), a test input only: an ideal
* mixer with the ports of the mixer's schematic, so that the twotone bench's own deck (sources,
* trim register and its XSPICE bridges, tolerances, xtrtol, step and window) runs around a
* circuit whose IM3 is nil. MS and MW are a linear VCCS, the quad an ideal multiplier steered by
* tanh of the LO difference, and the loads linear resistors from VDDL. gm_lin and rl are near
* the mixer's at tt. IREF and the trim pins get resistive loads, so that their sources and the
* register's bridges see a DC path.
.param gm_lin=5.5m rl=850
.subckt mixer VDD VSS VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0
BIFP IFP VSS I=300u+gm_lin*(v(RFP)-v(RFN))/2*tanh((v(LOP)-v(LON))/0.1)
BIFN IFN VSS I=300u-gm_lin*(v(RFP)-v(RFN))/2*tanh((v(LOP)-v(LON))/0.1)
RLP VDDL IFP {rl}
RLN VDDL IFN {rl}
RINP RFP VSS 1G
RINN RFN VSS 1G
RLOP LOP VSS 1G
RLON LON VSS 1G
RIREF IREF VSS 10k
RVDD VDD VSS 10k
RB3 TRIM_BIAS3 VSS 1Meg
RB2 TRIM_BIAS2 VSS 1Meg
RB1 TRIM_BIAS1 VSS 1Meg
RB0 TRIM_BIAS0 VSS 1Meg
RL2 TRIM_BLEED2 VSS 1Meg
RL1 TRIM_BLEED1 VSS 1Meg
RL0 TRIM_BLEED0 VSS 1Meg
.ends mixer
