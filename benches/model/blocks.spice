* Bias blocks for the model's block simulations, with the DAC's outputs and the test current on pins
.subckt fq_model_blocks vdd vss en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im_dac im_array
+ icas_dac icas_array tout tin out0 out1 out2 out3 out4 out5 out6 out7
Xcore vdd vss en vbp vbpc fq_core
Xdac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn im_dac icas_dac fq_dac
Xarray vdd vss en settle im_array icas_array out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_array
Xword vdd vss
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_tc_word
Xpark xfer vdd fq_park
Xcmp vdd vss tmode vbp vbpc tin pad cmp fq_comparator

* ESTIMATED WIRE LOADS
* As in fraquil_bias, with the wires from the DAC on the array side of the sense pins.
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_im im_array vss 40f
Cw_icas icas_array vss 40f
Cw_tout tout vss 50f
Cw_cmp cmp vss 20f

* SWITCH DRIVERS
Xbd0 c0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 c1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 c4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 c5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbdr crnd vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2
Xid0 c0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_2
Xid1 c1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_2
Xid2 c2 vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_2
Xid3 c3 vss vss vdd vdd dn3 sky130_fd_sc_hd__inv_2
Xid4 c4 vss vss vdd vdd dn4 sky130_fd_sc_hd__inv_2
Xid5 c5 vss vss vdd vdd dn5 sky130_fd_sc_hd__inv_2
Xidr crnd vss vss vdd vdd rndn sky130_fd_sc_hd__inv_2
.ends fq_model_blocks

* Core, DAC and comparator without the array, with the DAC's outputs and the test current on pins
.subckt fq_model_feed vdd vss en tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im icas tin
Xcore vdd vss en vbp vbpc fq_core
Xdac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn im icas fq_dac
Xcmp vdd vss tmode vbp vbpc tin pad cmp fq_comparator

* ESTIMATED WIRE LOADS
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_im im vss 40f
Cw_icas icas vss 40f
Cw_cmp cmp vss 20f

* SWITCH DRIVERS
Xbd0 c0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 c1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 c4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 c5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbdr crnd vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2
Xid0 c0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_2
Xid1 c1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_2
Xid2 c2 vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_2
Xid3 c3 vss vss vdd vdd dn3 sky130_fd_sc_hd__inv_2
Xid4 c4 vss vss vdd vdd dn4 sky130_fd_sc_hd__inv_2
Xid5 c5 vss vss vdd vdd dn5 sky130_fd_sc_hd__inv_2
Xidr crnd vss vss vdd vdd rndn sky130_fd_sc_hd__inv_2
.ends fq_model_feed
