.subckt fq_comparator vdd vss tmode vbp vbpc tin pad cmp

* MODE CONTROL
XTIP tmodeb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XTIN tmodeb tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* MIRROR GATE SWITCH
* The diode connection runs through a transmission gate, so tin is released in power-down while the
* mirror gate is held at vdd. The gate carries no DC current.
XGSN tin tmode mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at the slow corner, tin near 0.55 V
XGSP tin tmodeb mirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at the fast corner, long for low leakage at 85 C
XGPU mirror tmode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off-state leakage well under 1 nA

* NORMAL-MODE LOAD OF THE TEST UNIT
* Outside test mode tin is steered to a diode of its own, so the test unit stays saturated at
* its own current in both modes and leaving test mode puts no charge on vgf. tin sits 0.2 to
* 0.25 V above its test-mode level, which moves the test unit's current by under 0.02%.
XPKS park tmode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on when tmode is low, standard device for low leakage into tin in test mode
XPKD tin tin park vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; carries the test unit's 20 uA in normal mode

* DIODE AND COPY
* Each side is a degenerated group: four fingers on a source resistor of four strips. The
* fingers sit D C C D D C C D between dummies and the strips D D C C C C D D. The strips take
* more of the matching area than gm Rs alone would give them, because area on the strips adds
* no capacitance to the mirror gate, which carries about 14 pF.
XRD0 vdd rd1 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; 160 mV in all at 20 uA, gm Rs near 1.4, 1900 um2 a side for 0.04% a pair
XRD1 rd1 rd2 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRD2 rd2 rd3 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRD3 rd3 dsrc vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRC0 vdd rc1 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRC1 rc1 rc2 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRC2 rc2 rc3 vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XRC3 rc3 csrc vss sky130_fd_pr__res_high_po w=9 l=53.2 ; as XRD0
XMD0 dmid mirror dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; W/L of 16 a side keeps Vsg near 0.9 V at slow and tin near 0.55 V, 3100 um2 a side for 0.08% a pair
XMD1 dmid mirror dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMD2 dmid mirror dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMD3 dmid mirror dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMC0 cmid mirror csrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMC1 cmid mirror csrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMC2 cmid mirror csrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMC3 cmid mirror csrc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMD0
XMX0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; dummy finger
XMX1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; dummy finger
XMDC tin casc dmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm/ID near 11, a quarter of the first cut's width for less capacitance on sense
XMCC sense casc cmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; equal to the diode cascode

* BIAS FROM THE CORE
* Two legs of four core units give about 0.9 uA each that does not follow the trim code, so the
* pad voltage stays put while the search moves the test current. The clamp and cascode gates have
* a diode of their own, because sense couples into their gates, and through the input's own diode
* that charge would come back sixteen times over as pad current.
* Each leg draws its current in both modes and is steered at its drain, to its node in test mode
* and to vss outside it. Switching the legs off would move the charge of their gates into vbp and
* vbpc, which feed every DAC leg and the master.
XBP bias1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; four units of the core mirror, 0.87 to 0.9 uA, because five would lift clampg to 1.31 V at slow and leave the cascode in triode
XBPC steer1 vbpc bias1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units of the core cascode
XBON clampg tmodeb steer1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops 8 mV, because clampg at slow leaves the cascode only about 30 mV above its Vdsat
XBOFF vss tmode steer1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard threshold holds the drain at 0.7 to 1 V, near its test-mode level
XBP2 bias2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as XBP
XBPC2 steer2 vbpc bias2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XBPC
XBON2 cgate tmodeb steer2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XBON, low threshold to pass 0.9 uA into cgate near 0.84 V at slow
XBOFF2 vss tmode steer2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XBOFF
XRS clampg ckg vss sky130_fd_pr__res_high_po_0p35 l=99.69 ; Magic's l for the drawn serpentine of four strips, about 0.09 V of clamp gate above the input cascode's gate, which puts the clamp level 0.28 to 0.46 V under the trip point
XRK ckg gref vss sky130_fd_pr__res_high_po_0p35 l=250.47 ; ten strips, about 0.22 V, leaves the common-gate device 0.2 V of drain under its cascode, so it keeps its gain
XMN1 cgate cgate ref1 vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.26 as=0.26 pd=2.34 ps=2.34 ; 1/16 of the common-gate device, so ref1 copies the pad
XRR1 ref1 vss vss sky130_fd_pr__res_high_po_0p35 l=99.69 ; four strips, pad near 0.07 V, 7 nA into the tester's 10 MOhm
XMN3 gref gref ref3 vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.26 as=0.26 pd=2.34 ps=2.34 ; equal to XMN1, so ckg sits XRK's 0.22 V above cgate
XRR3 ref3 vss vss sky130_fd_pr__res_high_po_0p35 l=99.69 ; as XRR1
XMN2 casc cgate ref2 vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.26 as=0.26 pd=2.34 ps=2.34 ; equal to XMN1
XRR2 ref2 vss vss sky130_fd_pr__res_high_po_0p35 l=99.69 ; as XRR1
XMB casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow, so casc sits low enough to leave the diode and copy saturated under their resistors

* INPUT AND CLAMP
* The clamp supplies the shortfall when the copy is below the pad current and holds sense 0.28 to
* 0.46 V under the trip point (copy 5% low), so the input stays saturated and the tester never
* discharges the pad.
* The upper clamp keeps sense within about 0.6 V of the trip point when the copy is far above.
XMCG cgd cgate pad vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; gm/ID 15 at 20 uA (table, L = 1), Vdsat 0.11 V, short for a small drain on the sense side
XMCK sense ckg cgd vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; cascode, without which the tester's 50 pF reaches sense divided by one device's gain, about 220 fF
XMCU vss ckg sense vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; upper clamp at ckg + |Vt|, 1.2 to 1.5 V, so a decision down never starts from the supply
XMCL vdd clampg sense vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; moderate inversion at 16 uA, off at the trip point

* INVERTER CHAIN
* A low-threshold PMOS puts the first trip point at 0.77 V (slow) to 0.9 V (fast), between the clamp
* level and the copy's saturation limit at every corner.
XI1P stage1 sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.25 um2 of gate, so it adds little capacitance to sense
XI1N stage1 sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the PMOS width, sets the trip point with XI1P
XI2P stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; L = 0.5 for low leakage at 85 C
XI2N stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P cmp stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the search logic
XI4N cmp stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN
XPDC clampg tmodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage in test mode
XPDS sense tmodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds cmp low, a few pA off at 85 C

* PAD HOLD
* Outside test mode the pad is held at vss, so a tester that still draws its current after
* tmode falls cannot pull the pad below vss.
XPDP pad tmodeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.5 kOhm at slow, so 20 uA pulls the pad 10 mV below vss

.ends fq_comparator
