* Fraquil collapse of one output: out3's load cut, its channel supply late, out3 shorted
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Gear integration, because the trapezoidal rule leaves a ringing of up to 0.3% between
* successive points of a sense source's current after the load is cut, larger than the row.
.option method=gear

* STIMULUS
* The dc values give the normal-mode operating point that dc_trim.script starts from. The
* cut and short cases start from that point with settle low. In the late case every supply
* starts at 0 V and ramps, settle falls 10 us after the ramp and the enable, and out3's
* channel supply rises 20 us after vdd.
.param tramp = 1u
.param late = 0
.param tlate = 20u
.param tsettle = {tramp + 10u}
.param cut = 0
.param short = 0
.param tcut = 5u
.param trestore = 105u
Vsup vdd 0 dc {(1 - late)*vdd} pwl(0 {(1 - late)*vdd} {tramp} {vdd})
Vload vload 0 dc {(1 - late)*vdd} pwl(0 {(1 - late)*vdd} {tramp} {vdd})
Vload3 vload3 0 dc {(1 - late)*vdd} pwl(0 {(1 - late)*vdd} {tlate} {(1 - late)*vdd} {tlate + tramp} {vdd})
Ven en_src 0 dc {(1 - late)*vdd} pwl(0 {(1 - late)*vdd} {tramp} {vdd})
Ren en_src en 1k
Vsettle settle_src 0 dc 0 pwl(0 0 {tramp} {late*vdd} {tsettle} {late*vdd} {tsettle + 2n} 0)
Rsettle settle_src settle 1k

Xdut vdd 0 en settle c0 c1 c2 c3 c4 c5 crnd out0 out1 out2 out3 out4 out5 out6 out7
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_static_top
Xword vdd 0
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_tc_word

* CHANNEL LOADS
Vs0 out0 l0 0
Vs1 out1 l1 0
Vs2 out2 l2 0
Vs3 out3 l3 0
Vs4 out4 l4 0
Vs5 out5 l5 0
Vs6 out6 l6 0
Vs7 out7 l7 0
Xl0 l0 vload fq_channel
Xl1 l1 vload fq_channel
Xl2 l2 vload fq_channel
Xl3 load3 vload3 fq_channel
Xl4 l4 vload fq_channel
Xl5 l5 vload fq_channel
Xl6 l6 vload fq_channel
Xl7 l7 vload fq_channel

* OUT3 SWITCHES
* The channel's switch to its load, and a short to vss, with 10 ns edges on their controls.
.model channel_switch sw vt=0.5 vh=0 ron=100 roff=1e12
.model short_switch sw vt=0.5 vh=0 ron=10 roff=1e12
Vconnect connect 0 dc 1 pwl(0 1 {tcut} 1 {tcut + 10n} {1 - cut} {trestore} {1 - cut} {trestore + 10n} 1)
Vshort shorted 0 dc 0 pwl(0 0 {tcut} 0 {tcut + 10n} {short} {trestore} {short} {trestore + 10n} 0)
Sload l3 load3 connect 0 channel_switch
Sshort l3 0 shorted 0 short_switch

.control
set num_threads=1
set array = xdut.xarray
set supply_sources = ( vsup vload vload3 ven )
source $ROOT/benches/dc_trim.script
op
source $ROOT/benches/filter_check.script
set measures_ok = 1

* CLAMP CURRENT AT 0.5 V
* Every output is lifted to 0.7 V by its sense source, then each in turn is brought to 0.5 V.
* A clamp feeds its output from vdd alone, so the change of the supply current holds all that
* the clamp adds at 0.5 V. It also holds the small change of the clamp's own bias current, so
* the figure errs high.
let levels = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let levels[$k] = v(l$k)
end
set level_plot = $curplot
foreach k 0 1 2 3 4 5 6 7
  let lift = 0.7 - {$level_plot}.levels[$k]
  alter vs$k dc = $&lift
end
op
let supply_high = -i(vsup)
set supply_high = $&supply_high
set leak_worst = 0
foreach k 0 1 2 3 4 5 6 7
  let lift = 0.5 - {$level_plot}.levels[$k]
  alter vs$k dc = $&lift
  op
  let clamp_current = abs(-i(vsup) - $supply_high)
  let output_current = abs(i(vs$k))
  let level = v(out$k)
  let leak = clamp_current/output_current*100
  echo "clamp$k at $&level V: $&clamp_current A of $&output_current A"
  if leak > $leak_worst
    set leak_worst = $&leak
  end
  let lift = 0.7 - {$level_plot}.levels[$k]
  alter vs$k dc = $&lift
end
foreach k 0 1 2 3 4 5 6 7
  alter vs$k dc = 0
end

* TRANSIENTS
set cut_worst = 0
foreach case 1 2 3
  if $case = 1
    alterparam late = 0
    alterparam cut = 1
    alterparam short = 0
    set windows = ( 1 2 )
    set stop = 145u
    set name = load_cut
  end
  if $case = 2
    alterparam late = 1
    alterparam cut = 0
    alterparam short = 0
    set windows = ( 3 )
    set stop = 65u
    set name = late_supply
  end
  if $case = 3
    alterparam late = 0
    alterparam cut = 0
    alterparam short = 1
    set windows = ( 1 2 )
    set stop = 145u
    set name = short
  end
  reset
  tran 50n $stop 0 100n

  * WORST OTHER OUTPUT
  * Each output is judged from 5 us after an edge to the end of its window, against its own
  * average over the 0.5 us before the edge. A measure that fails keeps the zero set before
  * it, which clears measures_ok.
  let worst = 0
  foreach window $windows
    if $window = 1
      set edge = 5u
      set window_end = 105u
    end
    if $window = 2
      set edge = 105u
      set window_end = 145u
    end
    if $window = 3
      set edge = 20u
      set window_end = 65u
    end
    let before_from = $edge - 0.5u
    let after_from = $edge + 5u
    foreach k 0 1 2 4 5 6 7
      let reference = 0
      let highest = 0
      let lowest = 0
      meas tran reference avg i(vs$k) from=$&before_from to=$edge
      meas tran highest max i(vs$k) from=$&after_from to=$window_end
      meas tran lowest min i(vs$k) from=$&after_from to=$window_end
      if reference = 0 or highest = 0 or lowest = 0
        set measures_ok = 0
      else
        let change = abs(highest/reference - 1)*100
        if change > worst
          let worst = change
        end
        let change = abs(lowest/reference - 1)*100
        if change > worst
          let worst = change
        end
      end
    end
  end

  * CLAMP LEVEL
  * Reported only: out3 over the last 5 us of the cut and its highest point from 0.5 us after
  * the cut, which shows any overshoot as the clamp takes over.
  if $case = 1
    let held = 0
    let peak = 0
    meas tran held avg v(out3) from=100u to=105u
    meas tran peak max v(out3) from=5.5u to=105u
    if held = 0 or peak = 0
      set measures_ok = 0
    end
    echo "load_cut: out3 held at $&held V, highest $&peak V"
  end

  * FILTER AT THE END
  let last = length(time) - 1
  let offset_mv = (v(xdut.xarray.vgf)[last] - v(xdut.xarray.vgm)[last])*1000
  echo "{$name}_vgf_mv = $&offset_mv"
  echo "{$name}: worst other output $&worst %"
  if $case < 3
    if worst > $cut_worst
      set cut_worst = $&worst
    end
  else
    set short_worst = $&worst
  end
end

if $filter_ok = 1 and $measures_ok = 1
  echo "cut_pct = $cut_worst"
  echo "short_pct = $short_worst"
  echo "clamp_leak_pct = $leak_worst"
end
.endc
.end
