* Model feed noise: the master and cascode bias currents of the core and the DAC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $FIXTURE
.include $ROOT/benches/model/blocks.spice
.include $ROOT/benches/code_sources.spice
.param code = $CODE
.param round = 1

* SUPPLIES AND PINS
* The ac value only names the noise input.
Vsup vdd 0 dc {vdd} ac 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtmode tmode_src 0 0
Rtmode tmode_src tmode 1k
Rpad pad 0 10Meg

* BLOCKS
Xfeed vdd 0 en tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im icas tin fq_model_feed

* ARRAY SIDE
* The master unit and the cascode reference take these currents at low impedance, so each
* output is held at its operating-point voltage and its current is read.
Vim im 0 $IM_V
Vicas icas 0 $ICAS_V
Vtin tin 0 $TIN_V
Him im_sense 0 vim 1
Hicas icas_sense 0 vicas 1

.control
set num_threads=1
op
let value = i(vim)
echo "im_a = $&value"
let value = i(vicas)
echo "icas_a = $&value"
set sqrnoise
set filetype=binary
noise v(im_sense) vsup $SWEEP 1
setplot previous
write $OUTPUT_IM all
noise v(icas_sense) vsup $SWEEP 1
setplot previous
write $OUTPUT_ICAS all
.endc
.end
