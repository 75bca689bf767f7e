.subckt fq_comparator vdd vss tmode vbp vbpc tin pad cmp

* MODE CONTROL
XTIP tmodeb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XTIN tmodeb tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter

* MIRROR GATE SWITCH
* The diode connection runs through a transmission gate, so tin is released in power-down while the
* mirror gate is held at vdd. The gate carries no DC current.
XGSN tin tmode mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at the slow corner, tin near 0.8 V
XGSP tin tmodeb mirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at the fast corner, long for low leakage at 85 C
XGPU mirror tmode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off-state leakage well under 1 nA

* NORMAL-MODE LOAD OF THE TEST UNIT
* Outside test mode tin is steered to a diode of its own, so the test unit stays saturated at
* its own current in both modes and leaving test mode puts no charge on vgf. tin sits within
* about 0.1 V of its test-mode level, which keeps the switch-over quiet.
XPKS park tmode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on when tmode is low, standard device for low leakage into tin in test mode
XPKD tin tin park vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; carries the test unit's 20 uA in normal mode

* DIODE AND COPY
XMD dmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 ; gm/ID 8.6 (table, L = 8 scaled), 8000 um2 for 0.15% a pair
XMDC tin casc dmid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; gm/ID 14 (table, L = 1), Vdsat 0.14 V leaves room at the fast corner
XMC cmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=20 ad=116 as=116 pd=800.58 ps=800.58 ; equal to the diode
XMCC sense casc cmid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; equal to the diode cascode

* BIAS FROM THE CORE
* Five core units give about 1.1 uA that does not follow the trim code, so the pad voltage stays put
* while the search moves the test current.
XBSW bias0 tmodeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full gate drive, drops about 10 mV
XBP bias1 vbp bias0 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; five units of the core mirror
XBPC clampg vbpc bias1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; five units of the core cascode
XRS clampg cgate vss sky130_fd_pr__res_high_po w=0.35 l=100 ; about 0.1 V of clamp gate above the common-gate bias
XMN1 cgate cgate ref1 vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.26 as=0.26 pd=2.34 ps=2.34 ; 1/16 of the common-gate device, so ref1 copies the pad
XRR1 ref1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; pad near 0.11 V, 11 nA into the tester's 10 MOhm
XMN2 casc cgate ref2 vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.26 as=0.26 pd=2.34 ps=2.34 ; equal to XMN1
XRR2 ref2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMB casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/ID 4.5, leaves 100 mV above Vdsat on the diode and copy

* INPUT AND CLAMP
* The clamp supplies the shortfall when the copy is below the pad current and holds sense at 0.2 to
* 0.45 V, so the common-gate device stays saturated and the tester never discharges the pad.
XMCG sense cgate pad vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; gm/ID 15 at 20 uA (table, L = 1), Vdsat 0.11 V
XMCL vdd clampg sense vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; moderate inversion at 16 uA, under 0.1 pA at the trip point

* INVERTER CHAIN
* A low-threshold PMOS puts the first trip point at 0.76 to 0.93 V, between the clamp level and the
* copy's saturation limit at every corner.
XI1P stage1 sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, limits the crowbar current near the trip point
XI1N stage1 sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the trip point with XI1P
XI2P stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; L = 0.5 for low leakage at 85 C
XI2N stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P cmp stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the search logic
XI4N cmp stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN
XPDC clampg tmodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage in test mode
XPDS sense tmodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds cmp low, a few pA off at 85 C

* ESTIMATED WIRE LOADS
CWM mirror vss 50f
CWS sense vss 20f
CWT tin vss 20f

.ends fq_comparator
