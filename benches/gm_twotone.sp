gm_twotone: the derivative-superposition transconductor alone, two tones at two levels, drains held at the tail voltage
.include $ROOT/benches/sizing_params.spice
.param vdd=1.2
.param mw_on=1
Xdut TP TN GSP GSN GWP GWN 0 gm_ds

* DRAINS AT THE TAIL VOLTAGE
VTP TP 0 {v_tail}
VTN TN 0 {v_tail}

* RF SOURCE, 100 OHM DIFFERENTIAL, TWO TONES
VP1 sp1 0 SIN(0 {amp_upper} 2.410G)
VP2 sp sp1 SIN(0 {amp_upper} 2.411G)
RSP sp rfp 50
VN1 sn1 0 SIN(0 {-amp_upper} 2.410G)
VN2 sn sn1 SIN(0 {-amp_upper} 2.411G)
RSN sn rfn 50

* COUPLING AND BIAS
CSP rfp GSP {c_strong}
CSN rfn GSN {c_strong}
CWP rfp GWP {c_weak}
CWN rfn GWN {c_weak}
RBSP GSP vbs {r_bias}
RBSN GSN vbs {r_bias}
RBWP GWP vbw {r_bias}
RBWN GWN vbw {r_bias}

* BIAS REPLICAS AT THE TAIL VOLTAGE
* A servo holds each replica's drain at the tail voltage in the first operating point; its
* value is then copied into a fixed source, because the stiff loop stalls the transient.
VTREF tref 0 {v_tail}
XRS rs vbsr 0 0 sg13_lv_nmos w={w_unit_strong} l=0.13u ng=1
IRS 0 rs {i_unit_strong}
CRS rs 0 1n
BS vbsr 0 V={vdd}*0.5*(1+tanh(50*(v(rs)-v(tref))))
XRW rw vbwr 0 0 sg13_lv_nmos w={w_unit_weak} l=0.13u ng=1
IRW 0 rw {i_unit_weak}
CRW rw 0 1n
BWR vbwr 0 V={vdd}*0.5*(1+tanh(50*(v(rw)-v(tref))))
VBS vbs 0 0.75
VBWX vbwx 0 0.45
BW vbw 0 V={mw_on}*v(vbwx)

* The step is held at 10 ps: a step that follows the signal makes the discretisation
* time-varying and leaves IM3 near -105 dBc even on a linear circuit.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 trtol=1e9
.control
set num_threads=1
op
let bias_strong = v(vbsr)
let bias_weak = v(vbwr)
echo "gate_bias_v = $&bias_strong"
echo "weak_bias_v = $&bias_weak"
alter VBS dc = $&bias_strong
alter VBWX dc = $&bias_weak
op
let tail_ma = -1000 * i(VTP)
echo "tail_ma = $&tail_ma"

* UPPER LEVEL
tran 10p 1.1u 0 10p
let idiff = i(VTP) - i(VTN)
wrdata upper.wave idiff

* LOWER LEVEL, 10 DB DOWN
let lower = amp_lower_v
alter @VP1[sin] = [ 0 $&lower 2.410e9 ]
alter @VP2[sin] = [ 0 $&lower 2.411e9 ]
let lower_n = -amp_lower_v
alter @VN1[sin] = [ 0 $&lower_n 2.410e9 ]
alter @VN2[sin] = [ 0 $&lower_n 2.411e9 ]
tran 10p 1.1u 0 10p
let idiff = i(VTP) - i(VTN)
wrdata lower.wave idiff
.endc
.end
