trim register: serial loads of a list of codes into the Verilated trim_reg through d_cosim

* STIMULUS
* trim_vectors.txt holds a reset pulse, then one 200 ns frame a code from 100 ns on: seven
* SCLK edges, MSB first, then a LOAD pulse at 150 ns to 170 ns of the frame.
.model stimulus d_source input_file="trim_vectors.txt"
astimulus [sclk sdi load rstn] stimulus

* REGISTER
* The vlnggen model is ./trim_reg.so in the run folder, where kusp.trim.run_deck puts it.
* The pins follow the order of Verilator's Vlng.h (SCLK LOAD RSTN SDI), not that of
* trim_reg.v; kusp.trim checks it when it builds the model.
.model register d_cosim simulation="./trim_reg.so"
aregister [sclk load rstn sdi] [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0] register

* ANALOG OUTPUTS
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
abridge [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0]
+ [trim_bias3 trim_bias2 trim_bias1 trim_bias0 trim_bleed2 trim_bleed1 trim_bleed0] to_analog
rbias3 trim_bias3 0 1meg
rbias2 trim_bias2 0 1meg
rbias1 trim_bias1 0 1meg
rbias0 trim_bias0 0 1meg
rbleed2 trim_bleed2 0 1meg
rbleed1 trim_bleed1 0 1meg
rbleed0 trim_bleed0 0 1meg

.control
set num_threads=1
tran 1n 2100n

* codes from the bits
linearize
let bias = 8 * (v(trim_bias3) gt 0.6) + 4 * (v(trim_bias2) gt 0.6) + 2 * (v(trim_bias1) gt 0.6) + (v(trim_bias0) gt 0.6)
let bleed = 4 * (v(trim_bleed2) gt 0.6) + 2 * (v(trim_bleed1) gt 0.6) + (v(trim_bleed0) gt 0.6)

* After linearize there is one point a nanosecond, so an index is a time in ns.
let reset_bias = bias[70]
let reset_bleed = bleed[70]
echo reset_bias = $&reset_bias
echo reset_bleed = $&reset_bleed

* one readback a frame
let loads = 10
let frame = 0
while frame < loads
  let at = 100 + 200 * frame + 190
  let code_bias = bias[at]
  let code_bleed = bleed[at]
  set index = $&frame
  * Braces end the variable name before the underscore.
  echo {code$index}_bias = $&code_bias
  echo {code$index}_bleed = $&code_bleed
  let frame = frame + 1
end
.endc

.end
