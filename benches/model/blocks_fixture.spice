* Bias blocks with their pins, the tester on the pad and the channel loads, for the blocks decks
.include blocks.spice
.include ../code_sources.spice
.param round = 0

* SUPPLIES
* The channel loads sit on the chip's supply.
Vsup vdd 0 {vdd}
Vload vload vdd 0

* PINS
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 {vdd}
Rsettle settle_src settle 1k
Vtmode tmode_src 0 {vdd}
Rtmode tmode_src tmode 1k

* TESTER ON THE PAD
* The pad current follows the test current by the share pad_offset, so that the threshold
* search works on a share in every run.
Vpad_on pad_on 0 0
Vpad_offset pad_offset 0 0
Bpad pad 0 i = v(pad_on)*i(vtest)*(1 + v(pad_offset))
Cpad pad 0 50p
Rpad pad 0 10Meg

Xblocks vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im_dac im_array icas_dac
+ icas_array tout tin out0 out1 out2 out3 out4 out5 out6 out7 fq_model_blocks
Vim im_dac im_array 0
Vicas icas_dac icas_array 0
Vtest tin tout 0
.include ../channel_loads.spice
