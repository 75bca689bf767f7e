* Trim search wrapper: compiled RTL in d_cosim, kit cells on every pin
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt fq_logic vdd vss tclk trst_n tmode cmp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn code_out0 code_out1 code_out2 code_out3
+ code_out4 code_out5 done valid

* INPUT CELLS
* Each pin passes a kit buffer first, so the bridge sees a restored level and
* the pins see a real gate load.
Xbi0 tclk vss vss vdd vdd b_tclk sky130_fd_sc_hd__buf_1
Xbi1 trst_n vss vss vdd vdd b_trst_n sky130_fd_sc_hd__buf_1
Xbi2 tmode vss vss vdd vdd b_tmode sky130_fd_sc_hd__buf_1
Xbi3 cmp vss vss vdd vdd b_cmp sky130_fd_sc_hd__buf_1
Xbi4 code_in0 vss vss vdd vdd b_code_in0 sky130_fd_sc_hd__buf_1
Xbi5 code_in1 vss vss vdd vdd b_code_in1 sky130_fd_sc_hd__buf_1
Xbi6 code_in2 vss vss vdd vdd b_code_in2 sky130_fd_sc_hd__buf_1
Xbi7 code_in3 vss vss vdd vdd b_code_in3 sky130_fd_sc_hd__buf_1
Xbi8 code_in4 vss vss vdd vdd b_code_in4 sky130_fd_sc_hd__buf_1
Xbi9 code_in5 vss vss vdd vdd b_code_in5 sky130_fd_sc_hd__buf_1

* BRIDGES
Ain [%vd(b_code_in5 vss) %vd(b_code_in4 vss) %vd(b_code_in3 vss) %vd(b_code_in2 vss)
+ %vd(b_code_in1 vss) %vd(b_code_in0 vss) %vd(b_cmp vss) %vd(b_tmode vss) %vd(b_trst_n vss)
+ %vd(b_tclk vss)] [g_code_in5 g_code_in4 g_code_in3 g_code_in2 g_code_in1 g_code_in0 g_cmp
+ g_tmode g_trst_n g_tclk] fq_logic_in
.model fq_logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}

Asearch [g_code_in5 g_code_in4 g_code_in3 g_code_in2 g_code_in1 g_code_in0 g_cmp g_tmode
+ g_trst_n g_tclk] [g_valid g_done g_code_out5 g_code_out4 g_code_out3 g_code_out2 g_code_out1
+ g_code_out0 g_round g_code5 g_code4 g_code3 g_code2 g_code1 g_code0] fq_logic_sar
.model fq_logic_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fq_trim_sar.vvp"]

* The bridge drives only the first kit cell of each output, whose own supply
* sets the swing that the DAC switches see.
Aout [g_valid g_done g_code_out5 g_code_out4 g_code_out3 g_code_out2 g_code_out1 g_code_out0
+ g_round g_code5 g_code4 g_code3 g_code2 g_code1 g_code0] [a_valid a_done a_code_out5
+ a_code_out4 a_code_out3 a_code_out2 a_code_out1 a_code_out0 a_round a_code5 a_code4 a_code3
+ a_code2 a_code1 a_code0] fq_logic_out
.model fq_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* DAC SWITCH DRIVERS
Xbd0 a_code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 a_code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 a_code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 a_code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 a_code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 a_code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbdr a_round vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2
Xid0 a_code0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_2
Xid1 a_code1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_2
Xid2 a_code2 vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_2
Xid3 a_code3 vss vss vdd vdd dn3 sky130_fd_sc_hd__inv_2
Xid4 a_code4 vss vss vdd vdd dn4 sky130_fd_sc_hd__inv_2
Xid5 a_code5 vss vss vdd vdd dn5 sky130_fd_sc_hd__inv_2
Xidr a_round vss vss vdd vdd rndn sky130_fd_sc_hd__inv_2

* RESULT DRIVERS
Xbo0 a_code_out0 vss vss vdd vdd code_out0 sky130_fd_sc_hd__buf_2
Xbo1 a_code_out1 vss vss vdd vdd code_out1 sky130_fd_sc_hd__buf_2
Xbo2 a_code_out2 vss vss vdd vdd code_out2 sky130_fd_sc_hd__buf_2
Xbo3 a_code_out3 vss vss vdd vdd code_out3 sky130_fd_sc_hd__buf_2
Xbo4 a_code_out4 vss vss vdd vdd code_out4 sky130_fd_sc_hd__buf_2
Xbo5 a_code_out5 vss vss vdd vdd code_out5 sky130_fd_sc_hd__buf_2
Xbod a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xbov a_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

.ends fq_logic
