* Fraquil top level: bias blocks and trim logic
.include fq_logic.spice

* BIAS BLOCKS
* The DAC switch inputs are pins here, so that static benches can drive them
* from kit cells without the search.
.subckt fraquil_bias vdd vss en settle tmode d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn
+ pad cmp out0 out1 out2 out3 out4 out5 out6 out7 xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
Xcore vdd vss en vbp vbpc fq_core
Xdac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn im icas fq_dac
Xarray vdd vss en settle im icas out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_array
Xcmp vdd vss tmode vbp vbpc tout pad cmp fq_comparator

* estimated wire loads
Cw_vbp vbp vss 60f        $ core to DAC and comparator, about 300 um
Cw_vbpc vbpc vss 60f
Cw_im im vss 40f          $ DAC to master unit
Cw_icas icas vss 40f
Cw_tout tout vss 50f      $ test unit to comparator
Cw_cmp cmp vss 20f
Cw_xfer xfer vss 50f      $ transfer units to the PMOS master's place
.ends fraquil_bias

* TOP
.subckt fraquil vdd vss en settle tmode tclk trst_n code_in0 code_in1 code_in2 code_in3 code_in4
+ code_in5 code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done valid pad out0 out1
+ out2 out3 out4 out5 out6 out7
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
Xbias vdd vss en settle tmode d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn pad cmp
+ out0 out1 out2 out3 out4 out5 out6 out7 xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fraquil_bias
Xlogic vdd vss tclk trst_n tmode cmp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn code_out0 code_out1 code_out2 code_out3
+ code_out4 code_out5 done valid fq_logic

* TRANSFER UNITS
* Parked on a diode until the PMOS bank is built, so that they stay saturated and load vgf
* as they will then.
Xpark xfer xfer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twice a channel load for the two units' 40 uA

* estimated wire loads, logic to DAC switches
Cw_d0 d0 vss 15f
Cw_d1 d1 vss 15f
Cw_d2 d2 vss 15f
Cw_d3 d3 vss 15f
Cw_d4 d4 vss 15f
Cw_d5 d5 vss 15f
Cw_dn0 dn0 vss 15f
Cw_dn1 dn1 vss 15f
Cw_dn2 dn2 vss 15f
Cw_dn3 dn3 vss 15f
Cw_dn4 dn4 vss 15f
Cw_dn5 dn5 vss 15f
Cw_rnd rnd vss 15f
Cw_rndn rndn vss 15f
.ends fraquil
