* UNIT CELL
* Master, test unit, transfer units and sinks all use this cell. Every bottom half and every
* source resistor is its own instance, as drawn, so that mismatch is drawn per device. c3..c0
* are the trim fingers' cascode gates, on vcas for a finger that is on and on vss for one that
* is off.
* The finger resistors are strips of w = 0.5 and l = 73.7 (50 kOhm), one, two, four and eight
* of them, each finger half drawn as one serpentine. Their l is Magic's, which counts a bend as
* one strip pitch (0.98 um). A bend roughly makes up for the head that a longer serpentine
* lacks, so the halves come within 0.15% of 1 : 2 : 4 : 8 in the kit's model.
* The finger halves are wider than a quarter, eighth and sixteenth of a base half. The kit's
* narrow-device bins leave a scaled finger 4 to 10% short of its share, so every finger's width
* is set by operating points at tt to put its source at the base's 0.1 V. The remaining error
* between fingers is within 3% at slow and fast.
.subckt fq_array_unit d g vcas c3 c2 c1 c0 vss

* BASE
XMC d vcas xb vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 ; 16 uA at the density of the bias replica (0.4 um per uA), gm/ID near 13
XMB0 xb g sb0 vss sky130_fd_pr__nfet_01v8 w=12.4 l=6.5 ad=3.6 as=3.6 pd=25.38 ps=25.38 ; 8 uA, gm/ID near 10, 80 um2 a half for matching
XMB1 xb g sb1 vss sky130_fd_pr__nfet_01v8 w=12.4 l=6.5 ad=3.6 as=3.6 pd=25.38 ps=25.38 ; second half, in the mirrored column
XRB0 sb0 vss vss sky130_fd_pr__res_high_po w=1.95 l=73.7 ; 12.5 kOhm, 0.1 V at 8 uA, so gm Rs is near 1; as long as a finger strip, 144 um2
XRB1 sb1 vss vss sky130_fd_pr__res_high_po w=1.95 l=73.7 ; as XRB0

* FINGER 3, 4 UA
XMC3 d c3 x3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; a quarter of XMC
XM3A x3 g s3a vss sky130_fd_pr__nfet_01v8 w=3.44 l=6.5 ad=1.0 as=1.0 pd=7.46 ps=7.46 ; 2 uA, widened from a quarter of XMB0 to bring its source to the base's 0.1 V at tt
XM3B x3 g s3b vss sky130_fd_pr__nfet_01v8 w=3.44 l=6.5 ad=1.0 as=1.0 pd=7.46 ps=7.46 ; as XM3A
XR3A s3a vss vss sky130_fd_pr__res_high_po w=0.5 l=73.7 ; one strip, 50 kOhm
XR3B s3b vss vss sky130_fd_pr__res_high_po w=0.5 l=73.7 ; as XR3A

* FINGER 2, 2 UA
XMC2 d c2 x2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 ; an eighth of XMC
XM2A x2 g s2a vss sky130_fd_pr__nfet_01v8 w=1.87 l=6.5 ad=0.54 as=0.54 pd=4.32 ps=4.32 ; 1 uA, widened from 1.55 as XM3A
XM2B x2 g s2b vss sky130_fd_pr__nfet_01v8 w=1.87 l=6.5 ad=0.54 as=0.54 pd=4.32 ps=4.32 ; as XM2A
XR2A s2a vss vss sky130_fd_pr__res_high_po w=0.5 l=148.38 ; two strips, 100 kOhm
XR2B s2b vss vss sky130_fd_pr__res_high_po w=0.5 l=148.38 ; as XR2A

* FINGER 1, 1 UA
XMC1 d c1 x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, 5% denser than the base cascode
XM1A x1 g s1a vss sky130_fd_pr__nfet_01v8 w=1 l=6.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, widened from 0.775 as XM3A
XM1B x1 g s1b vss sky130_fd_pr__nfet_01v8 w=1 l=6.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XM1A
XR1A s1a vss vss sky130_fd_pr__res_high_po w=0.5 l=297.74 ; four strips, 200 kOhm
XR1B s1b vss vss sky130_fd_pr__res_high_po w=0.5 l=297.74 ; as XR1A

* FINGER 0, 0.5 UA
XMC0 d c0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, so twice the length
XM0A x0 g s0a vss sky130_fd_pr__nfet_01v8 w=0.945 l=13 ad=0.27 as=0.27 pd=2.47 ps=2.47 ; 0.25 uA, twice the length of bit 1 to stay above minimum width, widened from 0.775 as XM3A
XM0B x0 g s0b vss sky130_fd_pr__nfet_01v8 w=0.945 l=13 ad=0.27 as=0.27 pd=2.47 ps=2.47 ; as XM0A
XR0A s0a vss vss sky130_fd_pr__res_high_po w=0.5 l=596.46 ; eight strips, 400 kOhm
XR0B s0b vss vss sky130_fd_pr__res_high_po w=0.5 l=596.46 ; as XR0A
.ends fq_array_unit

* END DUMMY
* A base half and its strip at each end of the finger row, all on vss.
.subckt fq_array_dummy vss
XMB vss vss vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=6.5 ad=3.6 as=3.6 pd=25.38 ps=25.38 ; as a base half
XRB vss vss vss sky130_fd_pr__res_high_po w=1.95 l=73.7 ; as a base strip
.ends fq_array_dummy

* CHANNEL TRIM SWITCHES
* Channel fingers follow n = tc XOR 1000. A finger's off signal is tc3 for bit 3 and the
* inverse of tc for bits 0 to 2. Off, a finger's cascode gate is pulled to vss, on, it is
* passed vcas by a low-threshold PMOS, which keeps 0.3 V of overdrive at slow. No current flows
* in these but gate charge.
.subckt fq_array_switch vdd vss vcas t0 t1 t2 t3 c0 c1 c2 c3

* INVERTERS
XI0P o0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XI0N o0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XI1P o1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XI1N o1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XI2P o2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XI2N o2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* GATE SWITCHES
XP0 c0 o0 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum low-threshold device
XN0 c0 o0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XP1 c1 o1 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum low-threshold device
XN1 c1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XP2 c2 o2 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum low-threshold device
XN2 c2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XP3 c3 t3 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum low-threshold device
XN3 c3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
.ends fq_array_switch

* OUTPUT CLAMP
* Holds out near 0.44 V while its load is cut or its channel supply is late, so that the unit
* stays saturated and its bottom gates keep their charge on vgf. Off, it reaches out only
* through the gate of XMS and the source of XMN, whose gate then sits below out.
.subckt fq_array_clamp out vgm vdd vss
XMA pk vgm r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper half of a stack that holds r near vgm/2 whatever the threshold
XMB r r vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower half, XMS's size and beside it
XMP pk pk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror diode; short, so pk carries little gate and the mirror is biased within 5 us of power-up at slow
XMU det pk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 ad=0.06 as=0.09 pd=0.58 ps=0.87 ; four fingers on one diffusion, so XMS trips 35 to 75 mV above r; the clamp draws 0.23 uA at fast
XMS m out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.8 ad=0.06 as=0.12 pd=0.29 ps=1.42 ; weak inversion at the trip point at every corner
XMD det det m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.29 ; shares XMS's drain strip and holds det a diode drop above vss while off, so det has less to climb
XMN vdd det out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.29 as=0.29 pd=2.24 ps=2.24 ; shortest gate, so det carries little capacitance and swings little
.ends fq_array_clamp

.subckt fq_array vdd vss en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3

* MASTER
RIN iin vgm sky130_fd_pr__res_generic_m1 w=0.5 l=3 ; the drawn met1 piece from the iin pin, marked as a resistor so that vgm keeps its own name
* Wide-swing connection: the bottom gates sit on the cascode drain, node vgm. The master, test
* and transfer units hold their fingers at n = 8, the base and the 4 uA finger.
XUM vgm vgm vcas vcas vss vss vss vss fq_array_unit

* TEST AND TRANSFER UNITS
XUT tout vgf vcas vcas vss vss vss vss fq_array_unit
XUX0 xfer vgf vcas vcas vss vss vss vss fq_array_unit
XUX1 xfer vgf vcas vcas vss vss vss vss fq_array_unit

* SINKS
XU0 out0 vgf vcas g0_3 g0_2 g0_1 g0_0 vss fq_array_unit
XU1 out1 vgf vcas g1_3 g1_2 g1_1 g1_0 vss fq_array_unit
XU2 out2 vgf vcas g2_3 g2_2 g2_1 g2_0 vss fq_array_unit
XU3 out3 vgf vcas g3_3 g3_2 g3_1 g3_0 vss fq_array_unit
XU4 out4 vgf vcas g4_3 g4_2 g4_1 g4_0 vss fq_array_unit
XU5 out5 vgf vcas g5_3 g5_2 g5_1 g5_0 vss fq_array_unit
XU6 out6 vgf vcas g6_3 g6_2 g6_1 g6_0 vss fq_array_unit
XU7 out7 vgf vcas g7_3 g7_2 g7_1 g7_0 vss fq_array_unit

* CHANNEL TRIM SWITCHES
XT0 vdd vss vcas tc0_0 tc0_1 tc0_2 tc0_3 g0_0 g0_1 g0_2 g0_3 fq_array_switch
XT1 vdd vss vcas tc1_0 tc1_1 tc1_2 tc1_3 g1_0 g1_1 g1_2 g1_3 fq_array_switch
XT2 vdd vss vcas tc2_0 tc2_1 tc2_2 tc2_3 g2_0 g2_1 g2_2 g2_3 fq_array_switch
XT3 vdd vss vcas tc3_0 tc3_1 tc3_2 tc3_3 g3_0 g3_1 g3_2 g3_3 fq_array_switch
XT4 vdd vss vcas tc4_0 tc4_1 tc4_2 tc4_3 g4_0 g4_1 g4_2 g4_3 fq_array_switch
XT5 vdd vss vcas tc5_0 tc5_1 tc5_2 tc5_3 g5_0 g5_1 g5_2 g5_3 fq_array_switch
XT6 vdd vss vcas tc6_0 tc6_1 tc6_2 tc6_3 g6_0 g6_1 g6_2 g6_3 fq_array_switch
XT7 vdd vss vcas tc7_0 tc7_1 tc7_2 tc7_3 g7_0 g7_1 g7_2 g7_3 fq_array_switch

* OUTPUT CLAMPS
XK0 out0 vgm vdd vss fq_array_clamp
XK1 out1 vgm vdd vss fq_array_clamp
XK2 out2 vgm vdd vss fq_array_clamp
XK3 out3 vgm vdd vss fq_array_clamp
XK4 out4 vgm vdd vss fq_array_clamp
XK5 out5 vgm vdd vss fq_array_clamp
XK6 out6 vgm vdd vss fq_array_clamp
XK7 out7 vgm vdd vss fq_array_clamp

* DUMMIES
XDL vss fq_array_dummy
XDR vss fq_array_dummy

* GATE LINE FILTER
* R_f is drawn as one serpentine of 50 strips of 69.185 um joined by poly bends, so that Magic
* extracts one device. Every extra res_xhigh_po instance slows the whole-circuit transients,
* because the kit's model is behavioural. Magic extracts a 0.35 um strip as the fixed-width
* res_xhigh_po_0p35 and counts each bend as one strip pitch (0.83 um) of length. The device
* makes no noise in ngspice, and the noise benches add R_f's thermal noise themselves.
XRF vgm vgf vss sky130_fd_pr__res_xhigh_po_0p35 l=3499.92 ; Magic's l for the serpentine, 10,000 squares, 25.8 MOhm, corner 110 to 156 Hz with C_f and the unit gates
XCF0 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; MOS capacitor, 245 um2, a sixteenth of 29 pF at the operating point, so that with the eleven units' gates the line carries about 47 pF and settles by 10 us at slow; W = 17.5 keeps every point within reach of a substrate tie
XCF1 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF2 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF3 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF4 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF5 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF6 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF7 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF8 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF9 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF10 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF11 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF12 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF13 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF14 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF15 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=14 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0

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
XPD vgm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the line's 47 pF in well under 1 us, leaks 5 pA into vgm at 85 C

* CASCODE BIAS
* A replica of a base cascode at equal current density, with R_b in place of the bottom stack,
* so the cascode sources sit near icas x R_b. icas is lowest at slow, where the outputs also
* sit lowest, so the cascodes keep their headroom there.
XMCR icas icas ncs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 um per uA like XMC, same body bias as the cascodes
* R_b and R_c are drawn as straight strips in series.
XRB1 ncs nb1 vss sky130_fd_pr__res_high_po w=1 l=43 ; R_b, five strips of 14.3 kOhm for 72 kOhm, 0.36 V at 5 uA
XRB2 nb1 nb2 vss sky130_fd_pr__res_high_po w=1 l=43 ; as XRB1
XRB3 nb2 nb3 vss sky130_fd_pr__res_high_po w=1 l=43 ; as XRB1
XRB4 nb3 nb4 vss sky130_fd_pr__res_high_po w=1 l=43 ; as XRB1
XRB5 nb4 vss vss sky130_fd_pr__res_high_po w=1 l=43 ; as XRB1
XRC1 icas nc1 vss sky130_fd_pr__res_high_po w=0.5 l=55.2 ; R_c, four strips of 37.5 kOhm for 150 kOhm, corner near 0.5 MHz so the line settles with vgf
XRC2 nc1 nc2 vss sky130_fd_pr__res_high_po w=0.5 l=55.2 ; as XRC1
XRC3 nc2 nc3 vss sky130_fd_pr__res_high_po w=0.5 l=55.2 ; as XRC1
XRC4 nc3 vcas vss sky130_fd_pr__res_high_po w=0.5 l=55.2 ; as XRC1
XCC vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; MOS capacitor, about 1.5 pF, holds the cascode gates against drain coupling

.ends fq_array
