* UNIT CELL
* Master, test unit and sinks all use this cell. Each finger and each resistor strip is its own
* instance, as drawn, so that mismatch is drawn per device and the fingers can sit about the
* common centroid.
.subckt fq_array_unit d g cas vss
XMC d cas x vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 13 at 20 uA (table, L = 1), narrow for a small out capacitance at 40 MHz
XMB0 x g s0 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58 ; gm/ID 10 at 10 uA (table, between L = 4 and 8), 100 um2 a finger for matching
XMB1 x g s1 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58 ; second finger of the same
* Each finger's source resistor is three strips in series, joined by li at alternate ends.
* W = 2.3 (from 2.2) keeps the unit's resistor area above 300 um2 in three strips of equal
* length: 155 um2 a finger, 310 um2 a unit.
XRS0A s0 s0a vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; 3.35 kOhm a strip, 10.05 kOhm a finger, 0.1 V at 10 uA so gm Rs is near 1
XRS0B s0a s0b vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as XRS0A
XRS0C s0b vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as XRS0A
XRS1A s1 s1a vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; second finger, as XRS0A
XRS1B s1a s1b vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as XRS0A
XRS1C s1b vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as XRS0A
.ends fq_array_unit

* END DUMMY
* One bottom finger and its three resistor strips at each end of the finger row, all on vss.
.subckt fq_array_dummy vss
XMB vss vss vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58 ; as a unit finger
XRA vss ra vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as a unit strip
XRB ra rb vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as a unit strip
XRC rb vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5 ; as a unit strip
.ends fq_array_dummy

.subckt fq_array vdd vss en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout

* MASTER
RIN iin vgm sky130_fd_pr__res_generic_m1 w=0.5 l=3 ; the drawn met1 piece from the iin pin, marked as a resistor so that vgm keeps its own name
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
XDL vss fq_array_dummy
XDR vss fq_array_dummy

* GATE LINE FILTER
* R_f is drawn as one serpentine of 50 strips of 69.185 um joined by poly bends, so that Magic
* extracts one device. Every extra res_xhigh_po instance slows the whole-circuit transients,
* because the kit's model is behavioural. Magic extracts a 0.35 um strip as the fixed-width
* res_xhigh_po_0p35 and counts each bend as one strip pitch (0.83 um) of length. The device
* makes no noise in ngspice, and the noise benches add R_f's thermal noise themselves.
XRF vgm vgf vss sky130_fd_pr__res_xhigh_po_0p35 l=3499.92 ; Magic's l for the serpentine, 10,000 squares, 25.8 MOhm, corner 108 to 154 Hz with C_f
XCF0 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; MOS capacitor, 350 um2, a sixteenth of 41 pF at the operating point; W = 17.5 keeps every point within reach of a substrate tie
XCF1 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF2 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF3 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF4 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF5 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF6 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF7 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF8 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF9 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF10 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF11 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF12 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF13 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF14 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0
XCF15 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36 ; as XCF0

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
