conv: the mixer's conversion gain at three RF bands, one tone at -40 dBm, trim held at the reset code
.param vdd=1.2
.param trim_bias=8 trim_bleed=4
Xdut VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0 mixer

* SUPPLIES, REFERENCE AND LOADS
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF IREF 0 20u
CIFP IFP 0 2p
CIFN IFN 0 2p

* RF SOURCE, 100 OHM DIFFERENTIAL, -40 DBM AVAILABLE
VRFP rfp 0 SIN(0 4.4721m 2.41G)
VRFN rfn 0 SIN(0 -4.4721m 2.41G)
RRFP rfp RFP 50
RRFN rfn RFN 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lop 0 SIN(0 0.4472 2.4G)
VLON lon 0 SIN(0 -0.4472 2.4G)
RLOP lop LOP 50
RLON lon LON 50

* TRIM HELD AT THE REGISTER'S RESET CODE
* The deck runs at the sizing's default code (trim_bias and trim_bleed above, which a test holds
* to the register's reset code). The register puts that code on the pins from the start and a
* LOAD of it changes no pin, so DC sources hold the pins and the run has no XSPICE device (a
* fifth less CPU; gain within 0.001 dB of the serial load at tt, 2026-12-25); the supply bench
* loads the code serially.
VHOLD_TRIM_BIAS3 TRIM_BIAS3 0 {vdd*(floor(trim_bias/8)-2*floor(trim_bias/16))}
VHOLD_TRIM_BIAS2 TRIM_BIAS2 0 {vdd*(floor(trim_bias/4)-2*floor(trim_bias/8))}
VHOLD_TRIM_BIAS1 TRIM_BIAS1 0 {vdd*(floor(trim_bias/2)-2*floor(trim_bias/4))}
VHOLD_TRIM_BIAS0 TRIM_BIAS0 0 {vdd*(trim_bias-2*floor(trim_bias/2))}
VHOLD_TRIM_BLEED2 TRIM_BLEED2 0 {vdd*(floor(trim_bleed/4)-2*floor(trim_bleed/8))}
VHOLD_TRIM_BLEED1 TRIM_BLEED1 0 {vdd*(floor(trim_bleed/2)-2*floor(trim_bleed/4))}
VHOLD_TRIM_BLEED0 TRIM_BLEED0 0 {vdd*(trim_bleed-2*floor(trim_bleed/2))}

* Each band settles for 150 ns from the LO's start, then a 0.1 us window holds whole periods of the
* RF, LO and 10 MHz IF tones. The step is at most 10 ps, as in the supply bench: against 4 ps
* the gain at tt moved from 7.724 to 7.715 dB and the band deltas by under 0.01 dB, and a
* corner's run took 2.3 minutes for 4.0 (kusp sim mixer --bench conv at tt, 2026-12-24).
.options reltol=1e-4
.control
set num_threads=1
tran 10p 260n 150n 10p
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let vlo = v(LOP) - v(LON)
wrdata if_2g4.wave vif
wrdata rf_2g4.wave vrf
wrdata lo_2g4.wave vlo
alter @VRFP[sin] = [ 0 4.4721m 1.41G ]
alter @VRFN[sin] = [ 0 -4.4721m 1.41G ]
alter @VLOP[sin] = [ 0 0.4472 1.4G ]
alter @VLON[sin] = [ 0 -0.4472 1.4G ]
tran 10p 260n 150n 10p
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata if_1g4.wave vif
wrdata rf_1g4.wave vrf
alter @VRFP[sin] = [ 0 4.4721m 3.61G ]
alter @VRFN[sin] = [ 0 -4.4721m 3.61G ]
alter @VLOP[sin] = [ 0 0.4472 3.6G ]
alter @VLON[sin] = [ 0 -0.4472 3.6G ]
tran 10p 260n 150n 10p
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata if_3g6.wave vif
wrdata rf_3g6.wave vrf
.endc
.end
