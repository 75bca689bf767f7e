* Fraquil array alone: sink current noise, 1 kHz to 10 MHz, with R_f's thermal noise added
.include $ROOT/benches/channel_loads.spice

* CHANNEL LOAD
* The same diode as the whole-circuit benches' fixture.
.subckt fq_channel out vload
Xload out out vload vload sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends fq_channel

* SUPPLIES AND PINS
* The ac value only names the noise input; the output noise does not depend on it.
Vsup vdd 0 dc {vdd} ac 1
Vload vload 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k

* MASTER AND CASCODE BIAS FEED
* A reference current into a PMOS diode, copied by cascoded PMOS pairs: 20 uA into iin,
* 5 uA into icas. The cascode gates sit on a long diode at 2 uA.
Iref pg 0 20u
Ibias pcas 0 2u
XMR pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF pm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMFC iin_feed pcas pm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMI pi pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIC icas_feed pcas pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

Viin iin_feed iin 0
Vicas icas_feed icas 0
Xarray vdd 0 en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout xfer
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_array

* TEST AND TRANSFER UNIT LOADS
Xtload tout vload fq_channel
Xxload xfer vdd fq_channel

* CHANNEL TRIM
* Every channel at tc = 0000, the same fingers as the master.
Vtc tc_src 0 0
Rtc0_0 tc_src tc0_0 1k
Rtc0_1 tc_src tc0_1 1k
Rtc0_2 tc_src tc0_2 1k
Rtc0_3 tc_src tc0_3 1k
Rtc1_0 tc_src tc1_0 1k
Rtc1_1 tc_src tc1_1 1k
Rtc1_2 tc_src tc1_2 1k
Rtc1_3 tc_src tc1_3 1k
Rtc2_0 tc_src tc2_0 1k
Rtc2_1 tc_src tc2_1 1k
Rtc2_2 tc_src tc2_2 1k
Rtc2_3 tc_src tc2_3 1k
Rtc3_0 tc_src tc3_0 1k
Rtc3_1 tc_src tc3_1 1k
Rtc3_2 tc_src tc3_2 1k
Rtc3_3 tc_src tc3_3 1k
Rtc4_0 tc_src tc4_0 1k
Rtc4_1 tc_src tc4_1 1k
Rtc4_2 tc_src tc4_2 1k
Rtc4_3 tc_src tc4_3 1k
Rtc5_0 tc_src tc5_0 1k
Rtc5_1 tc_src tc5_1 1k
Rtc5_2 tc_src tc5_2 1k
Rtc5_3 tc_src tc5_3 1k
Rtc6_0 tc_src tc6_0 1k
Rtc6_1 tc_src tc6_1 1k
Rtc6_2 tc_src tc6_2 1k
Rtc6_3 tc_src tc6_3 1k
Rtc7_0 tc_src tc7_0 1k
Rtc7_1 tc_src tc7_1 1k
Rtc7_2 tc_src tc7_2 1k
Rtc7_3 tc_src tc7_3 1k

* R_F NOISE
* A plain resistor of R_f's value, shorted by Vrfn, whose noise current Frfn copies across R_f.
* It carries no DC current. Its value is set below from a copy of R_f's own device.
Rrfn rfn 0 1e15
Vrfn rfn 0 0
Frfn xarray.vgm xarray.vgf Vrfn 1
Vrfcopy rfcopy 0 dc 10m
Xrfcopy rfcopy 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3499.92

* Each sense current becomes a voltage of 1 V per ampere for .noise.
Hsense0 sense0 0 vs0 1
Hsense1 sense1 0 vs1 1
Hsense2 sense2 0 vs2 1
Hsense3 sense3 0 vs3 1
Hsense4 sense4 0 vs4 1
Hsense5 sense5 0 vs5 1
Hsense6 sense6 0 vs6 1
Hsense7 sense7 0 vs7 1

.control
set num_threads=1
op

* OPERATING POINT
let rf_mohm = 0.01/i(vrfcopy)/(-1e6)
echo "rf_mohm = $&rf_mohm"
let iin_ua = i(viin)*1e6
echo "iin_ua = $&iin_ua"
let icas_ua = i(vicas)*1e6
echo "icas_ua = $&icas_ua"
let low_ua = 1e3
let high_ua = 0
foreach k 0 1 2 3 4 5 6 7
  let ua = -i(vs$k)*1e6
  if ua < low_ua
    let low_ua = ua
  end
  if ua > high_ua
    let high_ua = ua
  end
end
echo "sink_min_ua = $&low_ua"
echo "sink_max_ua = $&high_ua"

* FILTER CHECK
* vgf within 1 mV of vgm and every filter node inside the rails, or no noise figure.
let supply_now = v(vdd)
let offset_mv = (v(xarray.vgf) - v(xarray.vgm))*1000
echo "filter_offset_mv = $&offset_mv"
set filter_ok = 1
if abs(offset_mv) > 1
  set filter_ok = 0
end
foreach node vgm vgf vcas
  let level = v(xarray.$node)
  if level < 0 or level > supply_now
    set filter_ok = 0
    echo "filter node $node at $&level V"
  end
end

* NOISE
* Case 0 leaves out R_f's own noise (the plain resistor at 1e15 ohm), case 1 has it.
let rf_ohm = rf_mohm*1e6
set op_plot = $curplot
foreach case 0 1
  if $case = 1
    alter rrfn = $&rf_ohm
  end
  set worst = 0
  foreach k 0 1 2 3 4 5 6 7
    noise v(sense$k) vsup dec 20 1k 10meg
    let na = onoise_total*1e9
    echo "noise_{$case}_$k = $&na"
    if na > $worst
      set worst = $&na
    end
    setplot $op_plot
  end
  set worst_$case = $worst
end
if $filter_ok = 1
  echo "inoise_without_rf_na = $worst_0"
  echo "inoise_na = $worst_1"
end
.endc
.end
