pair offset: the example nmos pair in its ptap ring, input-referred offset at 100 uA tail
.param vdd=1.2 vcm=0.75
Xdut DA DB GA GB S B prim_n_abba_nf4_user
VB B 0 0
Itail S 0 100u
VGA GA 0 {vcm}
VGB GB 0 {vcm}
VDA DA 0 {vdd/2}
VDB DB 0 {vdd/2}

.control
op
let split0 = i(VDB) - i(VDA)
set split0 = $&split0
alter VGA dc = 0.7505
alter VGB dc = 0.7495
op
let gm_diff = (i(VDB) - i(VDA) - $split0) / 1m
let vos = $split0 / gm_diff
let vos_mv = 1000 * vos
let gm_ms = 1000 * gm_diff
echo "vos_mv = $&vos_mv"
echo "gm_ms = $&gm_ms"
.endc
.end
