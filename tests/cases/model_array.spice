* Two units and a cascode bias line, flat as Magic extracts the array
.subckt fq_array vdd vss en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout
X1 out0 vcas xu0_x vss sky130_fd_pr__nfet_01v8 w=8 l=1
X2 xu0_x vgf s0a vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5
X3 xu0_x vgf s0b vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5
X4 s0a n0a vss sky130_fd_pr__res_high_po w=2.3 l=22.5
X5 n0a vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5
X6 s0b vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5
X7 vgm vcas xum_x vss sky130_fd_pr__nfet_01v8 w=8 l=1
X8 xum_x vgm sma vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5
X9 sma vss vss sky130_fd_pr__res_high_po w=2.3 l=22.5
X10 icas icas ncs vss sky130_fd_pr__nfet_01v8 w=2 l=1
X11 ncs vss vss sky130_fd_pr__res_high_po w=1 l=43
X12 icas nc1 vss sky130_fd_pr__res_high_po w=0.5 l=55.2
X13 nc1 vcas vss sky130_fd_pr__res_high_po w=0.5 l=55.2
X14 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=20
X15 vgm vgf vss sky130_fd_pr__res_xhigh_po_0p35 l=3499.92
X16 vss vgf vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20
C1 out0 vss 1f
.ends fq_array
