.subckt fq_core vdd vss en vbp vbpc

* ENABLE COMPLEMENT
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS MIRROR
* Both branches are built from the same 3/8 unit as the DAC legs, one instance per
* unit, so that Iu is a fortieth of the branch current. The core runs at 10 uA a branch,
* because the loop's slowest pole is the gate capacitance of vbp (the DAC's units and its own)
* over the mirror's gm, and 5 uA left 0.45% of error when settle fell at fs, 85 C, 1.62 V.
XMPL0 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for headroom at ss and -30 C, gm/ID near 10 at 0.25 uA (table, L = 8), 24 um2 for DAC matching
XMPL1 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL2 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL3 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL4 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL5 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL6 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL7 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL8 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL9 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL10 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL11 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL12 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL13 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL14 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL15 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL16 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL17 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL18 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL19 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL20 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL21 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL22 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL23 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL24 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL25 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL26 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL27 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL28 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL29 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL30 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL31 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL32 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL33 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL34 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL35 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL36 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL37 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL38 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL39 pl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR0 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR1 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR2 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR3 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR4 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR5 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR6 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR7 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR8 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR9 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR10 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR11 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR12 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR13 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR14 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR15 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR16 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR17 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR18 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR19 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR20 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR21 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR22 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR23 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR24 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR25 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR26 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR27 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR28 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR29 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR30 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR31 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR32 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR33 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR34 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR35 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR36 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR37 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR38 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR39 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPLC vbnc vbpc pl vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; gm/ID near 11 (table, L = 4), long for a high output resistance, since vbnc stays while the supply moves
XMPRC vbp vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; as XMPLC

* Self-biased low-voltage cascode. The branch current through XRB sets vbpc near
* 0.3 V below vbp, which leaves the mirror units 0.22 V at ss and the cascodes 0.18 V at ff.
* Each 60 kOhm is drawn as two strips of half the length in series, folded so that both ends
* sit next to the buses. The second head adds about 1%.
XRB_0A vbp rb0 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; two 60 kOhm in parallel, 30 kOhm for 0.3 V at 10 uA
XRB_0B rb0 vbpc vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRB_1A vbp rb1 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRB_1B rb1 vbpc vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A

* NMOS PAIR, K = 4
* MN1 is two devices and MN2 eight, all equal, so that the pair can sit about a common centroid.
XRN_0A vbnc rn0 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A, NMOS cascode bias 0.3 V above vgn
XRN_0B rn0 vgn vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRN_1A vbnc rn1 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRN_1B rn1 vgn vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XMN1C vgn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; gm/ID near 20 (table, L = 1), keeps n1 near 0.22 V at ss
XMN1_0 n1 vgn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID near 15 at 5 uA a device (table, L = 4)
XMN1_1 n1 vgn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as XMN1_0
XMN2C vbpc vbnc n2 vss sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; shields MN2 from vbpc, which follows the supply
XMN2_0 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; eight copies of the MN1 device for K = 4
XMN2_1 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_2 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_3 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_4 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_5 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_6 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2_7 n2 vgn ns vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRS_0 ns vss vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; two 12.4 kOhm strips in parallel set 10 uA a branch at tt, loop gain near 0.5
XRS_1 ns vss vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; as XRS_0

* RESISTOR DUMMIES
* A folded pair of strips on vss at each end of both resistor groups.
XRD0A vss rd0 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRD0B rd0 vss vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRD1A vss rd1 vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRD1B rd1 vss vss sky130_fd_pr__res_high_po w=0.69 l=63.135 ; as XRB_0A
XRD2A vss rd2 vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; as XRS_0
XRD2B rd2 vss vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; as XRS_0
XRD3A vss rd3 vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; as XRS_0
XRD3B rd3 vss vss sky130_fd_pr__res_high_po w=0.69 l=25.21 ; as XRS_0

* START-UP
* The pull-up leaves 0.16 to 0.42 uA in MSS once the core runs. The kick devices are long
* so that they sink a few uA only, which keeps the overshoot under 10% at code 32.
XMSP1 kp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two longest devices in series for a weak pull-up
XMSP2 kick enb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSS kick vgn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; copy of one MN1 device, 5 uA against the pull-up
XMSK vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 6 uA at full gate drive (table, L = 8 to 16), scaled with the core current
XMSKC vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* POWER-DOWN
XMOFFK kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFN vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 0.5 keeps its leakage on vgn near 4 pA at ff
XMOFFC vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFPC vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fq_core
