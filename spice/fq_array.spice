* UNIT CELL
* Master, test unit, sinks and dummies all use this cell. Each finger is its own instance so that
* mismatch is drawn per finger and the layout can split them about the common centroid.
.subckt fq_array_unit d g cas vss
XMC d cas x vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 13 at 20 uA (table, L = 1), narrow for a small out capacitance at 40 MHz
XMB0 x g s0 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58 ; gm/ID 10 at 10 uA (table, between L = 4 and 8), 100 um2 a finger for matching
XMB1 x g s1 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58 ; second finger of the same
XRS0 s0 vss vss sky130_fd_pr__res_high_po w=2.2 l=66.5 ; 10 kOhm, 0.1 V at 10 uA so gm Rs is near 1, 146 um2 for matching
XRS1 s1 vss vss sky130_fd_pr__res_high_po w=2.2 l=66.5 ; second finger of the same
.ends fq_array_unit

.subckt fq_array vdd vss en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout

* MASTER
* Wide-swing connection: the bottom gates sit on the cascode drain, node vgm.
XUM vgm vgm vcas vss fq_array_unit

* SINKS AND TEST UNIT
XU0 out0 vgf vcas vss fq_array_unit
XU1 out1 vgf vcas vss fq_array_unit
XU2 out2 vgf vcas vss fq_array_unit
XU3 out3 vgf vcas vss fq_array_unit
XU4 out4 vgf vcas vss fq_array_unit
XU5 out5 vgf vcas vss fq_array_unit
XU6 out6 vgf vcas vss fq_array_unit
XU7 out7 vgf vcas vss fq_array_unit
XUT tout vgf vcas vss fq_array_unit

* DUMMIES
XDL vss vss vss vss fq_array_unit
XDR vss vss vss vss fq_array_unit

* GATE LINE FILTER
* res_xhigh_po has no noise and no temperature coefficient in ngspice. Its noise was checked with
* a plain resistor of equal value in its place (0.2 nA at the output, 27 C).
XRF vgm vgf vss sky130_fd_pr__res_xhigh_po w=0.35 l=3500 ; 10,000 squares, 25.8 MOhm, corner 108 to 154 Hz with C_f
XCF0 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; MOS capacitor, 700 um2, an eighth of 41 pF at the operating point
XCF1 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF2 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF3 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF4 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF5 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF6 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0
XCF7 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; as XCF0

* BYPASS SWITCH
* Low-threshold devices, because at ss, -30 C and 1.62 V a standard nfet_01v8 would be near
* cut-off with vgm at 0.89 V. Both sides sit at the same voltage when open, so only junction
* leakage reaches vgf.
XSN vgm bypass vgf vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 7.5 kOhm with XSP at slow, junction leakage near 1 pA at 85 C
XSP vgm bypassb vgf vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; carries the switch at fast, where vgm is lowest

* BYPASS CONTROL
* bypass = settle | !en
XLENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XLENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XLNP1 nor settle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, twice the inverter width
XLNP2 bypassb enb nor vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, twice the inverter width
XLNN1 bypassb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XLNN2 bypassb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XLBP bypass bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XLBN bypass bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* DISABLE PULL-DOWN
* It acts on vgm only, and vgf follows through the closed bypass.
XPD vgm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 41 pF in well under 1 us, leaks 5 pA into vgm at 85 C

* CASCODE BIAS
* A quarter-scale replica of a cascode at equal current density, with R_b in place of the bottom
* stack, so the cascode sources sit near icas x R_b. icas is lowest at slow, where the outputs
* also sit lowest, so the cascodes keep their headroom there.
XMCR icas icas ncs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W/4 of XMC at 5 uA, same body bias as the cascodes
XRB ncs vss vss sky130_fd_pr__res_high_po w=1 l=220 ; 72 kOhm, 0.36 V at 5 uA
XRC icas vcas vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, corner near 0.5 MHz so the line settles with vgf
XCC vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; MOS capacitor, about 1.5 pF, holds the cascode gates against drain coupling

* ESTIMATED WIRE LOADS
RWIN iin vgm sky130_fd_pr__res_generic_m1 w=1 l=50 ; route from the iin pin to the master
CWGF vgf vss 50f
CWCAS vcas vss 40f
CWO0 out0 vss 20f
CWO1 out1 vss 20f
CWO2 out2 vss 20f
CWO3 out3 vss 20f
CWO4 out4 vss 20f
CWO5 out5 vss 20f
CWO6 out6 vss 20f
CWO7 out7 vss 20f
CWOT tout vss 20f

.ends fq_array
