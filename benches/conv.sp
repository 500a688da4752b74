conv: the mixer's conversion gain at three RF bands, one tone at -40 dBm, trim loaded serially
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

* TRIM REGISTER, LOADED SERIALLY
* Reset ends at 3 ns, seven SCLK rising edges at 15 to 75 ns shift the frame in MSB
* first, and LOAD rises at 82 ns.
.param trim_frame={8*trim_bias+trim_bleed}
VRSTN rstn_a 0 PWL(0 0 2.9n 0 3n 1.2)
VSCLK sclk_a 0 PULSE(0 1.2 15n 0.1n 0.1n 4.9n 10n 7)
VSDI sdi_a 0 PWL(0 {1.2*(floor(trim_frame/64)-2*floor(trim_frame/128))} 19.9n {1.2*(floor(trim_frame/64)-2*floor(trim_frame/128))}
+ 20n {1.2*(floor(trim_frame/32)-2*floor(trim_frame/64))} 29.9n {1.2*(floor(trim_frame/32)-2*floor(trim_frame/64))}
+ 30n {1.2*(floor(trim_frame/16)-2*floor(trim_frame/32))} 39.9n {1.2*(floor(trim_frame/16)-2*floor(trim_frame/32))}
+ 40n {1.2*(floor(trim_frame/8)-2*floor(trim_frame/16))} 49.9n {1.2*(floor(trim_frame/8)-2*floor(trim_frame/16))}
+ 50n {1.2*(floor(trim_frame/4)-2*floor(trim_frame/8))} 59.9n {1.2*(floor(trim_frame/4)-2*floor(trim_frame/8))}
+ 60n {1.2*(floor(trim_frame/2)-2*floor(trim_frame/4))} 69.9n {1.2*(floor(trim_frame/2)-2*floor(trim_frame/4))}
+ 70n {1.2*(trim_frame-2*floor(trim_frame/2))} 79.9n {1.2*(trim_frame-2*floor(trim_frame/2))} 80n 0)
VLOAD load_a 0 PWL(0 0 82n 0 82.1n 1.2 87n 1.2 87.1n 0)
.model to_digital adc_bridge in_low=0.5 in_high=0.7
atodigital [sclk_a sdi_a load_a rstn_a] [sclk sdi load rstn] to_digital
.model register d_cosim simulation="$ROOT/build/rtl/model/trim_reg.so"
aregister [sclk load rstn sdi] [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0] register
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
atoanalog [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0]
+ [TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0] to_analog

* Each band settles for 70 ns past LOAD, then a 0.1 us window holds whole periods of the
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
