supply: the mixer's supply current and quad share with the LO running, trim loaded serially
.param vdd=1.2
.param trim_bias=8 trim_bleed=4
Xdut VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0 mixer

* SUPPLIES, REFERENCE AND LOADS
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF IREF 0 20u
CIFP IFP 0 2p
CIFN IFN 0 2p

* RF SOURCE AT REST, 100 OHM DIFFERENTIAL
RRFP RFP 0 50
RRFN RFN 0 50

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

* The window is the last 20 ns (48 LO periods), after 70 ns of settling past LOAD, five
* time constants of the LO gate bias.
.options reltol=1e-4
.control
set num_threads=1

* BIAS WITHOUT LO
* The sources start at zero, so the operating point is the bias at the register's reset code.
op
let tail_op = v(xdut.TP)
let tail_error_mv = 1000 * (v(xdut.TP) - v(xdut.VTREF))
echo "tail_op_v = $&tail_op"
echo "tail_error_mv = $&tail_error_mv"

* LO RUNNING
* A device's VDSAT is a vector over time only when it is saved before the run.
save all @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmsn.nsg13_lv_nmos[vdss] @n.xdut.xqpp.nsg13_lv_nmos[vdss] @n.xdut.xqpn.nsg13_lv_nmos[vdss] @n.xdut.xqnp.nsg13_lv_nmos[vdss] @n.xdut.xqnn.nsg13_lv_nmos[vdss] @n.xdut.xpip.nsg13_lv_pmos[vdss] @n.xdut.xpin.nsg13_lv_pmos[vdss]
tran 5p 180n 0 10p
let idd = -i(VDD) - i(VDDL)
meas tran idd_a avg idd from=160n to=180n
meas tran iddl_a avg i(VDDL) from=160n to=180n
meas tran ifcm avg v(IFP) from=160n to=180n
meas tran ifcm_n avg v(IFN) from=160n to=180n
meas tran tail avg v(xdut.TP) from=160n to=180n
meas tran cm_ref avg v(xdut.VCMREF) from=160n to=180n
* Rooms: VDS less VDSAT of each device of MS, the quad and the injection, least of each kind.
let r_xmsp = v(xdut.TP) - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let r_xmsn = v(xdut.TN) - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let r_xqpp = v(IFP) - v(xdut.TP) - @n.xdut.xqpp.nsg13_lv_nmos[vdss]
let r_xqpn = v(IFN) - v(xdut.TP) - @n.xdut.xqpn.nsg13_lv_nmos[vdss]
let r_xqnp = v(IFP) - v(xdut.TN) - @n.xdut.xqnp.nsg13_lv_nmos[vdss]
let r_xqnn = v(IFN) - v(xdut.TN) - @n.xdut.xqnn.nsg13_lv_nmos[vdss]
let r_xpip = v(VDDL) - v(IFP) - @n.xdut.xpip.nsg13_lv_pmos[vdss]
let r_xpin = v(VDDL) - v(IFN) - @n.xdut.xpin.nsg13_lv_pmos[vdss]
meas tran room_xmsp min r_xmsp from=160n to=180n
meas tran room_xmsn min r_xmsn from=160n to=180n
meas tran room_xqpp min r_xqpp from=160n to=180n
meas tran room_xqpn min r_xqpn from=160n to=180n
meas tran room_xqnp min r_xqnp from=160n to=180n
meas tran room_xqnn min r_xqnn from=160n to=180n
meas tran room_xpip min r_xpip from=160n to=180n
meas tran room_xpin min r_xpin from=160n to=180n
let ms_room = (room_xmsp - (room_xmsp - room_xmsn) * (room_xmsn lt room_xmsp))
let quad_pair_p = (room_xqpp - (room_xqpp - room_xqpn) * (room_xqpn lt room_xqpp))
let quad_pair_n = (room_xqnp - (room_xqnp - room_xqnn) * (room_xqnn lt room_xqnp))
let quad_room = (quad_pair_p - (quad_pair_p - quad_pair_n) * (quad_pair_n lt quad_pair_p))
let inj_room = (room_xpip - (room_xpip - room_xpin) * (room_xpin lt room_xpip))
let idd_ma = 1000 * idd_a
let quad_share_pct = -100 * iddl_a / idd_a
let if_cm_v = (ifcm + ifcm_n) / 2
let if_cm_error_mv = 1000 * (if_cm_v - cm_ref)
echo "idd_ma = $&idd_ma"
echo "quad_share_pct = $&quad_share_pct"
echo "if_cm_v = $&if_cm_v"
echo "tail_v = $&tail"
echo "if_cm_error_mv = $&if_cm_error_mv"
let code_bias = 8 * (v(TRIM_BIAS3) gt 0.6) + 4 * (v(TRIM_BIAS2) gt 0.6) + 2 * (v(TRIM_BIAS1) gt 0.6) + (v(TRIM_BIAS0) gt 0.6)
let code_bleed = 4 * (v(TRIM_BLEED2) gt 0.6) + 2 * (v(TRIM_BLEED1) gt 0.6) + (v(TRIM_BLEED0) gt 0.6)
let loaded_bias = code_bias[length(code_bias) - 1]
let loaded_bleed = code_bleed[length(code_bleed) - 1]
echo "trim_bias_loaded = $&loaded_bias"
echo "trim_bleed_loaded = $&loaded_bleed"
echo "ms_room_v = $&ms_room"
echo "quad_room_v = $&quad_room"
echo "inj_room_v = $&inj_room"
.endc
.end
