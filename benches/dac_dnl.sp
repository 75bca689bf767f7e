* Trim DAC alone: leg currents by operating point, for the DNL over the 64 codes
.param rin = 1k

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* A diode-connected copy of the core's output branch sets vbp and vbpc: forty 3/8 mirror
* units, their cascode and the two 60 kOhm res_high_po strips between vbp and vbpc, at the
* core's typical branch current of 10 uA. The DNL is a ratio of leg currents, so the bias
* current's own spread over the corners hardly moves it.
xmb0 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the core's mirror unit
xmb1 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb2 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb4 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb5 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb6 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb7 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb8 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb9 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb10 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb11 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb12 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb13 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb14 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb15 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb16 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb17 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb18 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb19 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb20 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb21 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb22 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb23 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb24 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb25 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb26 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb27 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb28 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb29 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb30 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb31 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb32 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb33 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb34 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb35 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb36 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb37 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb38 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb39 pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbc vbp vbpc pm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; as the core's cascode
xrb0 vbp vbpc 0 sky130_fd_pr__res_high_po w=0.69 l=126.27 ; as the core's XRB_0
xrb1 vbp vbpc 0 sky130_fd_pr__res_high_po w=0.69 l=126.27 ; as the core's XRB_1
ibias vbpc 0 10u

* SWITCH INPUTS
* Each input is a DC level through rin, changed by alter between operating points.
* Code 0 with the rounding leg off, as in test mode.
vd0 sd0 0 0
vd1 sd1 0 0
vd2 sd2 0 0
vd3 sd3 0 0
vd4 sd4 0 0
vd5 sd5 0 0
vdn0 sdn0 0 {vdd}
vdn1 sdn1 0 {vdd}
vdn2 sdn2 0 {vdd}
vdn3 sdn3 0 {vdd}
vdn4 sdn4 0 {vdd}
vdn5 sdn5 0 {vdd}
vrnd srnd 0 0
vrndn srndn 0 {vdd}
rd0 sd0 d0 {rin}
rd1 sd1 d1 {rin}
rd2 sd2 d2 {rin}
rd3 sd3 d3 {rin}
rd4 sd4 d4 {rin}
rd5 sd5 d5 {rin}
rdn0 sdn0 dn0 {rin}
rdn1 sdn1 dn1 {rin}
rdn2 sdn2 dn2 {rin}
rdn3 sdn3 dn3 {rin}
rdn4 sdn4 dn4 {rin}
rdn5 sdn5 dn5 {rin}
rrnd srnd rnd {rin}
rrndn srndn rndn {rin}

* DAC
xdac vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn iout icas fq_dac

* LOADS
* Diode-connected NMOS near the voltages of the array's master (iout near 0.9 V) and of its
* cascode reference (icas near 1 V).
viout iout iload 0
xlm iload iload 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vicas icas cload 0
xlc cload cload 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save viout#branch vicas#branch vdd iout icas vbp vbpc

* CODE 0
op
let supply = v(vdd)
set vhigh = "$&supply"
let base_ua = i(viout) * 1e6
set base = "$&base_ua"
echo "base_ua = $&base_ua"
let icas_ua = i(vicas) * 1e6
echo "icas_ua = $&icas_ua"
let iout_v = v(iout)
echo "iout_v = $&iout_v"
let vbp_v = v(vbp)
echo "vbp_v = $&vbp_v"

* ONE LEG AT A TIME
* Each leg's current is the rise of iout when its bit alone is set.
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = $vhigh
  alter vdn$bit dc = 0
  op
  let leg_ua = i(viout) * 1e6 - $base
  echo "leg{$bit}_ua = $&leg_ua"
  alter vd$bit dc = 0
  alter vdn$bit dc = $vhigh
end

* ROUNDING LEG
alter vrnd dc = $vhigh
alter vrndn dc = 0
op
let round_ua = i(viout) * 1e6 - $base
echo "round_ua = $&round_ua"
.endc
.end
