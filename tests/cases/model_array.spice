* Two units and a cascode bias line, flat as Magic extracts the array. out0 has a base leg
* and a trim finger whose cascode Magic wrote with source and drain swapped; vgm has a base leg
* and a finger held off. A clamp's detector and output devices on out0 and out1 and the bypass
* switch on vgm are no legs.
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
X17 xu0_f3 xt0_c3 out0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=1
X18 s3a vgf xu0_f3 vss sky130_fd_pr__nfet_01v8 w=3.44 l=6.5
X19 s3a vss vss sky130_fd_pr__res_high_po w=0.5 l=73.7
X20 vgm vss xum_f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
X21 xum_f0 vgm sm0 vss sky130_fd_pr__nfet_01v8 w=0.945 l=13
X22 sm0 vss vss sky130_fd_pr__res_high_po w=0.5 l=596.46
X23 det vcas out0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
X24 vgm bypass vgf vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X25 vdd det out0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X26 vdd det out1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C1 out0 vss 1f
.ends fq_array
