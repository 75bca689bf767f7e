* Bench fixtures: the bias blocks as the logic drives them in normal mode, and the channel load
.include $ROOT/spice/fraquil.spice

* TRIM WORD
* Every channel set alike: bit b of tc on each channel's pin b, through 1 kOhm from a level
* that follows the supply.
.subckt fq_tc_word vdd vss
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ params: tc=0
Elevel0 level0 vss vdd vss {tc - 2*floor(tc/2)}
Elevel1 level1 vss vdd vss {floor(tc/2) - 2*floor(tc/4)}
Elevel2 level2 vss vdd vss {floor(tc/4) - 2*floor(tc/8)}
Elevel3 level3 vss vdd vss {floor(tc/8) - 2*floor(tc/16)}
Rtc0_0 level0 tc0_0 1k
Rtc0_1 level1 tc0_1 1k
Rtc0_2 level2 tc0_2 1k
Rtc0_3 level3 tc0_3 1k
Rtc1_0 level0 tc1_0 1k
Rtc1_1 level1 tc1_1 1k
Rtc1_2 level2 tc1_2 1k
Rtc1_3 level3 tc1_3 1k
Rtc2_0 level0 tc2_0 1k
Rtc2_1 level1 tc2_1 1k
Rtc2_2 level2 tc2_2 1k
Rtc2_3 level3 tc2_3 1k
Rtc3_0 level0 tc3_0 1k
Rtc3_1 level1 tc3_1 1k
Rtc3_2 level2 tc3_2 1k
Rtc3_3 level3 tc3_3 1k
Rtc4_0 level0 tc4_0 1k
Rtc4_1 level1 tc4_1 1k
Rtc4_2 level2 tc4_2 1k
Rtc4_3 level3 tc4_3 1k
Rtc5_0 level0 tc5_0 1k
Rtc5_1 level1 tc5_1 1k
Rtc5_2 level2 tc5_2 1k
Rtc5_3 level3 tc5_3 1k
Rtc6_0 level0 tc6_0 1k
Rtc6_1 level1 tc6_1 1k
Rtc6_2 level2 tc6_2 1k
Rtc6_3 level3 tc6_3 1k
Rtc7_0 level0 tc7_0 1k
Rtc7_1 level1 tc7_1 1k
Rtc7_2 level2 tc7_2 1k
Rtc7_3 level3 tc7_3 1k
.ends fq_tc_word

* PARKED TRANSFER UNITS
* As in the top level.
.subckt fq_park xfer vdd
Xpark xfer xfer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_xfer xfer 0 50f
.ends fq_park

.subckt fq_static vdd vss en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4
+ out5 out6 out7 params: tc=0
Xbias vdd vss en settle tmode d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn pad cmp
+ out0 out1 out2 out3 out4 out5 out6 out7 xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fraquil_bias
Xword vdd vss
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_tc_word tc={tc}
Xpark xfer vdd fq_park

* switch drivers, the same kit cells as in the logic wrapper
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
.ends fq_static

* TEST PATH
* The bias blocks wired as in fraquil_bias, with the test unit's drain (tout) and the
* comparator's input (tin) on separate pins, so that a bench can sense the test current between
* them, and the comparator on its own supply (vcmp).
.subckt fq_test_path vdd vcmp vss en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp tout tin out0
+ out1 out2 out3 out4 out5 out6 out7
Xcore vdd vss en vbp vbpc fq_core
Xdac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn im icas fq_dac
Xarray vdd vss en settle im icas out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_array
Xcmp vcmp vss tmode vbp vbpc tin pad cmp fq_comparator
Xword vdd vss
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_tc_word
Xpark xfer vdd fq_park

* estimated wire loads, as in fraquil_bias
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_im im vss 40f
Cw_icas icas vss 40f
Cw_tout tout vss 50f
Cw_cmp cmp vss 20f

* switch drivers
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
.ends fq_test_path

* CHANNEL LOAD
* Diode-connected pfet_01v8_lvt, W/L 5/1: out sits near 0.95 V at tt, 0.64 V at slow
* and 1.27 V at fast with 20 uA.
.subckt fq_channel out vload
Xload out out vload vload sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends fq_channel

* STATIC TOP LEVEL
* The core, the DAC and the array with the DAC's switch drivers, without the comparator and
* the logic. The test unit's drain sits on the diode that the comparator steers it to in
* normal mode, and the trim pins are the deck's.
.subckt fq_static_top vdd vss en settle c0 c1 c2 c3 c4 c5 crnd out0 out1 out2 out3 out4 out5
+ out6 out7
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
Xcore vdd vss en vbp vbpc fq_core
Xdac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn im icas fq_dac
Xarray vdd vss en settle im icas out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_array
Xpark xfer vdd fq_park
Xtest tout tout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* estimated wire loads, as in fraquil_bias
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_im im vss 40f
Cw_icas icas vss 40f
Cw_tout tout vss 50f

* switch drivers, the same kit cells as in the logic wrapper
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
.ends fq_static_top
