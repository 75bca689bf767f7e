* Fraquil array alone: sink currents over the sixteen channel trim settings
.include $ROOT/benches/channel_loads.spice

* CHANNEL LOAD
* The same diode as the whole-circuit benches' fixture.
.subckt fq_channel out vload
Xload out out vload vload sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends fq_channel

* SUPPLIES AND PINS
Vsup vdd 0 {vdd}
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
Vst tout tl 0
Xtload tl vload fq_channel
Xxload xfer vdd fq_channel

* CHANNEL TRIM
* One source a bit, shared by all channels, set for each setting in the loop below.
Vtb0 tb0 0 0
Vtb1 tb1 0 0
Vtb2 tb2 0 0
Vtb3 tb3 0 0
Rtc0_0 tb0 tc0_0 1k
Rtc0_1 tb1 tc0_1 1k
Rtc0_2 tb2 tc0_2 1k
Rtc0_3 tb3 tc0_3 1k
Rtc1_0 tb0 tc1_0 1k
Rtc1_1 tb1 tc1_1 1k
Rtc1_2 tb2 tc1_2 1k
Rtc1_3 tb3 tc1_3 1k
Rtc2_0 tb0 tc2_0 1k
Rtc2_1 tb1 tc2_1 1k
Rtc2_2 tb2 tc2_2 1k
Rtc2_3 tb3 tc2_3 1k
Rtc3_0 tb0 tc3_0 1k
Rtc3_1 tb1 tc3_1 1k
Rtc3_2 tb2 tc3_2 1k
Rtc3_3 tb3 tc3_3 1k
Rtc4_0 tb0 tc4_0 1k
Rtc4_1 tb1 tc4_1 1k
Rtc4_2 tb2 tc4_2 1k
Rtc4_3 tb3 tc4_3 1k
Rtc5_0 tb0 tc5_0 1k
Rtc5_1 tb1 tc5_1 1k
Rtc5_2 tb2 tc5_2 1k
Rtc5_3 tb3 tc5_3 1k
Rtc6_0 tb0 tc6_0 1k
Rtc6_1 tb1 tc6_1 1k
Rtc6_2 tb2 tc6_2 1k
Rtc6_3 tb3 tc6_3 1k
Rtc7_0 tb0 tc7_0 1k
Rtc7_1 tb1 tc7_1 1k
Rtc7_2 tb2 tc7_2 1k
Rtc7_3 tb3 tc7_3 1k

* KLU solves each operating point here about five times faster than the default solver. The
* deck runs no .noise, which KLU breaks.
.options klu

.control
set num_threads=1

* SETTINGS
* Setting n carries tc = n XOR 1000, so bit 3 of tc is the inverse of bit 3 of n. The first
* point is n = 8, with every tc source at 0 V as written above.
op
set base = $curplot
let supply = v(vdd)
let test_ua = -i(vst)*1e6
let current = vector(128)*0
foreach k 0 1 2 3 4 5 6 7
  let current[64 + $k] = -i(vs$k)*1e6
end
let n = 0
while n < 16
  if n = 8
    let n = n + 1
  end
  let level3 = (1 - floor(n/8))*supply
  let level2 = (floor(n/4) - 2*floor(n/8))*supply
  let level1 = (floor(n/2) - 2*floor(n/4))*supply
  let level0 = (n - 2*floor(n/2))*supply
  alter vtb3 = $&level3
  alter vtb2 = $&level2
  alter vtb1 = $&level1
  alter vtb0 = $&level0
  op
  set values = ( )
  foreach k 0 1 2 3 4 5 6 7
    let sink_ua = -i(vs$k)*1e6
    set values = ( $values "$&sink_ua" )
  end
  setplot $base
  let index = 0
  foreach value $values
    let current[8*n + index] = $value
    let index = index + 1
  end
  let n = n + 1
end

* LINEARITY
* The step is the endpoint line's slope, and INL is taken against that line.
let dnl_worst = 0
let inl_worst = 0
let step_sum = 0
foreach k 0 1 2 3 4 5 6 7
  let first = current[$k]
  let last = current[120 + $k]
  let step = (last - first)/15
  let step_sum = step_sum + step
  let n = 1
  while n < 16
    let dnl = (current[8*n + $k] - current[8*(n - 1) + $k])/step - 1
    let inl = (current[8*n + $k] - first - n*step)/step
    if abs(dnl) > dnl_worst
      let dnl_worst = abs(dnl)
    end
    if abs(inl) > inl_worst
      let inl_worst = abs(inl)
    end
    let n = n + 1
  end
  let at8 = current[64 + $k]
  let versus_test = (at8/test_ua - 1)*100
  echo "sink_n0_ua_$k = $&first"
  echo "sink_n8_ua_$k = $&at8"
  echo "sink_n15_ua_$k = $&last"
  echo "sink_vs_test_pct_$k = $&versus_test"
end
let step_pct = step_sum/8/(current[64] + current[65] + current[66] + current[67] + current[68] + current[69] + current[70] + current[71])*8*100
echo "test_ua = $&test_ua"
echo "dnl_steps = $&dnl_worst"
echo "inl_steps = $&inl_worst"
echo "step_pct = $&step_pct"
.endc
.end
