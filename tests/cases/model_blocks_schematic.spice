* DAC legs of one unit each and the comparator's sense node, as written by hand
.subckt fq_dac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn iout icas
XMB_0 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8
XMB_1 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8
XMBC iout vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ; one wide cascode
XMD0_0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8
XMD0C q0 vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XMD0ON iout dn0 q0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMD0OFF vss d0 q0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMD1C q1 vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMD2C q2 vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XMD3C q3 vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4
XMD4C q4 vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4
XMD5C q5 vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt
+ w=64 l=4
XMR_0 pr0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8
XMR_1 pr vbp pr0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8
XMRC qr vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMKC icas vbpc pk vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4
.ends fq_dac

.subckt fq_comparator vdd vss tmode vbp vbpc tin pad cmp
XMC0 cmid mirror csrc vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=10
XMDC tin casc dmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XMCC sense casc cmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ; the copy
XMCU vss ckg sense vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ; upper clamp
XMCL vdd clampg sense vss sky130_fd_pr__nfet_01v8 w=14 l=1
XI1P stage1 sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
.ends fq_comparator
