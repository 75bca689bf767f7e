* Bench fixtures: the bias blocks as the logic drives them in normal mode, and the channel load
.include $ROOT/spice/fraquil.spice

.subckt fq_static vdd vss en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4
+ out5 out6 out7
Xbias vdd vss en settle tmode d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn pad cmp
+ out0 out1 out2 out3 out4 out5 out6 out7 fraquil_bias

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
Xarray vdd vss en settle im icas out0 out1 out2 out3 out4 out5 out6 out7 tout fq_array
Xcmp vcmp vss tmode vbp vbpc tin pad cmp fq_comparator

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
