.subckt fq_dac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn iout icas

* Every leg is made of the core mirror unit (pfet_01v8_lvt, 3/8), one instance per unit,
* and has its own cascode on vbpc at the density of the core cascodes (2 um a unit, L = 4).
* An off leg is steered to vss rather than switched off, so the load on vbp and vbpc is the
* same for every code.
* The wide cascodes are drawn as fingers of 8 um, which LVS merges back into these devices.

* BASE LEG, 52 UNITS
XMB_0 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gm/ID near 10 at 0.25 uA (table, L = 8), 24 um2 gives 2.2% a unit and 0.4% for the 32-unit leg (1 sigma, kit constant)
XMB_1 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_2 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_3 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_4 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_5 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_6 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_7 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_8 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_9 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_10 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_11 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_12 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_13 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_14 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_15 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_16 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_17 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_18 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_19 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_20 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_21 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_22 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_23 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_24 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_25 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_26 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_27 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_28 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_29 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_30 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_31 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_32 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_33 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_34 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_35 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_36 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_37 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_38 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_39 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_40 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_41 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_42 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_43 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_44 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_45 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_46 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_47 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_48 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_49 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_50 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB_51 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBC iout vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=4 ad=30.16 as=30.16 pd=208.58 ps=208.58 ; Vsd 0.5 V against a Vdsat of 0.1 V at ss, iout at 0.9 V

* BIT 0, 1 UNIT
XMD0_0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD0C q0 vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD0ON iout dn0 q0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt, so a grounded gate still turns it on with the source near 1 V at ss
XMD0OFF vss d0 q0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1, 2 UNITS
XMD1_0 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1_1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1C q1 vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1ON iout dn1 q1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1OFF vss d1 q1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2, 4 UNITS
XMD2_0 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2_1 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2_2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2_3 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2C q2 vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2ON iout dn2 q2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2OFF vss d2 q2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT 3, 8 UNITS
XMD3_0 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_1 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_2 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_4 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_5 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_6 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3_7 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3C q3 vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD3ON iout dn3 q3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD3OFF vss d3 q3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BIT 4, 16 UNITS
XMD4_0 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_1 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_2 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_3 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_5 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_6 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_7 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_8 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_9 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_10 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_11 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_12 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_13 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_14 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4_15 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4C q4 vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMD4ON iout dn4 q4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMD4OFF vss d4 q4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* BIT 5, 32 UNITS
XMD5_0 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_1 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_2 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_3 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_4 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_6 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_7 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_8 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_9 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_10 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_11 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_12 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_13 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_14 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_15 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_16 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_17 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_18 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_19 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_20 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_21 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_22 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_23 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_24 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_25 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_26 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_27 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_28 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_29 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_30 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5_31 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5C q5 vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMD5ON iout dn5 q5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 ; below 20 mV drop at 11 uA (ff, code 63)
XMD5OFF vss d5 q5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* ROUNDING LEG, HALF UNIT
XMR_0 pr0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two units in series give half a unit
XMR_1 pr vbp pr0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRC qr vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRON iout rndn qr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMROFF vss rnd qr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIAS LEG, 20 UNITS
XMK_0 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_1 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_2 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_3 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_4 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_5 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_6 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_7 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_8 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_9 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_10 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_11 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_12 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_13 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_14 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_15 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_16 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_17 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_18 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK_19 pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKC icas vbpc pk vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; Vsd 0.4 V against a Vdsat of 0.1 V at ss, icas at 1.0 V
.ends fq_dac
