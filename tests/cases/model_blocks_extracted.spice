* The same blocks flat as Magic extracts them: renumbered, wide cascodes in fingers of 8 um,
* some fingers written source first, dummies and wire capacitances
.subckt fq_dac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn iout icas
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0 ps=0 w=3 l=8
X1 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=8
X2 iout vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=4
X3 q5 vbpc p5 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X4 pb vbpc iout vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X5 q0 vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X6 p1 vbpc q1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X7 q2 vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X8 p3 vbpc q3 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X9 q3 vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=4
X10 iout vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X11 p4 vbpc q4 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X12 p5 vbpc q5 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X13 qr vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X14 pr vbp pr0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=8
X15 icas vbpc pk vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X16 iout dn0 q0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
C0 pb vbpc 3.1f
C1 iout vss 12.4f
.ends fq_dac

.subckt fq_comparator vdd vss tmode vbp vbpc tin pad cmp
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.58 as=23.2 ps=160.58 w=80 l=10
X1 cmid casc sense vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 vss ckg sense vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 sense casc cmid vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 tin casc dmid vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X5 vdd clampg sense vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X6 stage1 sense vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
Cw0 casc sense 1.74f
.ends fq_comparator
