* Fraquil settling after an enable, after supply ramps of 1 us and 100 us, and after test mode
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* STIMULUS
* The dc values give the normal-mode operating point that sets the final values.
* settle follows the chip's rule: high from power-up until 10 us after the
* later of the ramp's end and the enable. In the exit case the tester holds test
* mode at the trimmed code after a finished search, where the logic has already turned
* the rounding leg on, lets go of the pad, and drops tmode and settle together. In the
* re-entry case a trimmed chip in normal mode enters test mode again without trst_n, so the
* logic keeps its code and rounding leg, and leaves it as in the exit case. The late-settle
* cases leave test mode as the exit case does, with settle falling settle_lag after tmode. The
* second pulses on settle, tmode and the pad come from sources of their own, which stay at 0
* in the other cases.
.param tramp = 1u
.param ten = 20u
.param en_follow = 0
.param exit_case = 0
.param texit = 40u
.param settle_lag = 0
.param tsettle = {exit_case ? texit + settle_lag : max(tramp, ten) + 10u}
.param reentry = 0
.param tenter = 30u
.param treexit = 70u
Vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vload vload 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven en_src 0 dc {vdd} pwl(0 0 {tramp} {en_follow*vdd} {ten} {en_follow*vdd} {ten + 2n} {vdd})
Ren en_src en 1k
Vsettle settle_src settle_again dc 0 pwl(0 0 {tramp} {vdd} {tsettle} {vdd} {tsettle + 2n} 0)
Vsettle_again settle_again 0 dc 0 pwl(0 0 {tenter} 0 {tenter + 2n} {reentry*vdd} {treexit} {reentry*vdd}
+ {treexit + 2n} 0)
Rsettle settle_src settle 1k
Vtmode tmode_src tmode_again dc 0 pwl(0 0 2u 0 2.002u {exit_case*vdd} {texit} {exit_case*vdd}
+ {texit + 2n} 0)
Vtmode_again tmode_again 0 dc 0 pwl(0 0 {tenter} 0 {tenter + 2n} {reentry*vdd} {treexit} {reentry*vdd}
+ {treexit + 2n} 0)
Rtmode tmode_src tmode 1k

* TESTER ON THE PAD
Ipad pad 0 dc 0 pwl(0 0 3u 0 4u {exit_case*20u} {texit - 3u} {exit_case*20u} {texit - 2u} 0)
Ipad_again pad 0 dc 0 pwl(0 0 {tenter + 1u} 0 {tenter + 2u} {reentry*20u} {treexit - 3u} {reentry*20u}
+ {treexit - 2u} 0)
Cpad pad 0 50p
Rpad pad 0 10Meg

Xdut vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4 out5 out6 out7
+ fq_static
.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
set array = xdut.xbias.xarray
set supply_sources = ( vsup vload ven )
source $ROOT/benches/dc_trim.script

* FINAL VALUES
op
source $ROOT/benches/filter_check.script
set final_plot = $curplot
let final_vgf = v(xdut.xbias.xarray.vgf)
let finals = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let finals[$k] = -i(vs$k)
end

* WAVEFORMS
* Written into the run's folder for the datasheet's curves. No figure is read from them.
set wr_vecnames
set wr_singlescale
let output = vector(8)
setscale output
wrdata settle_finals.data finals

* TRANSIENTS
foreach case 1 2 3 4 5 6 7 8 9
  if $case = 1
    alterparam tramp = 1u
    alterparam ten = 20u
    alterparam en_follow = 0
    set start = 20u
    set stop = 80u
    set release = 30u
    set name = enable
  end
  if $case = 2
    alterparam tramp = 1u
    alterparam ten = 1.001u
    alterparam en_follow = 1
    set start = 1u
    set stop = 60u
    set release = 11.001u
    set name = ramp_1us
  end
  if $case = 3
    alterparam tramp = 100u
    alterparam ten = 100.001u
    alterparam en_follow = 1
    set start = 100u
    set stop = 160u
    set release = 110.001u
    set name = ramp_100us
  end
  if $case = 4
    alterparam tramp = 1u
    alterparam ten = 1.001u
    alterparam en_follow = 1
    alterparam exit_case = 1
    set start = 40u
    set stop = 100u
    set name = tmode_exit
  end
  if $case = 5
    alterparam tramp = 1u
    alterparam ten = 1.001u
    alterparam en_follow = 1
    alterparam exit_case = 0
    alterparam reentry = 1
    set start = 70u
    set stop = 130u
    set name = tmode_reentry
  end
  if $case > 5
    alterparam tramp = 1u
    alterparam ten = 1.001u
    alterparam en_follow = 1
    alterparam exit_case = 1
    alterparam reentry = 0
    alterparam texit = 25u
    set start = 25u
    set stop = 75.5u
    set name = exit_lag
  end
  if $case = 6
    alterparam settle_lag = 0.2u
    set lag = 0.2
  end
  if $case = 7
    alterparam settle_lag = 0.5u
    set lag = 0.5
  end
  if $case = 8
    alterparam settle_lag = 1u
    set lag = 1
  end
  if $case = 9
    alterparam settle_lag = 2u
    set lag = 2
  end
  reset
  tran 50n $stop 0 100n
  wrdata settle_{$name}.data v(en) v(settle) v(tmode) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
  let worst = 0
  let peak = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = -i(vs$k)
    let final = {$final_plot}.finals[$k]
    let excess = abs(current - final) - 0.01*abs(final)
    let outside = (excess + abs(excess))/(2*abs(excess) + 1e-30)
    let last_out = vecmax(outside*time) - $start
    if last_out > worst
      let worst = last_out
    end
    let deviation = vecmax(abs(current - final)/abs(final)*(time ge $start))*100
    if deviation > peak
      let peak = deviation
    end
  end
  let settle_us = worst*1e6
  if $filter_ok = 1 and $case < 6
    echo "{$name}_us = $&settle_us"
  end

  * ERROR WHEN SETTLE FALLS
  * Whatever error is left when the bypass opens decays with R_f C_f, near 1 ms. The current
  * is averaged over the last 0.5 us before the edge, because a single time point of a
  * source current carries the integration's ringing, up to 0.14% at sf, 1.98 V, -30 C.
  if $case < 4
    let release_worst = 0
    let window_start = $release - 0.5e-6
    foreach k 0 1 2 3 4 5 6 7
      meas tran at_release avg i(vs$k) from=$&window_start to=$release
      let final = {$final_plot}.finals[$k]
      let release_error = abs(-at_release - final)/abs(final)*100
      if release_error > release_worst
        let release_worst = release_error
      end
    end
    echo "{$name}_release_pct = $&release_worst"
    meas tran vgf_at_release avg v(xdut.xbias.xarray.vgf) from=$&window_start to=$release
    let vgf_offset_mv = (vgf_at_release - {$final_plot}.final_vgf)*1000
    echo "{$name}_release_vgf_mv = $&vgf_offset_mv"
  end

  * The exit cases also give their largest departure from the final value.
  if $case = 4 or $case = 5
    echo "{$name}_peak_pct = $&peak"
  end

  * ERROR 50 US AFTER A LATE SETTLE
  * The exit is tmode falling at texit. Each output is averaged over 0.5 us from 50 us after
  * it, and judged against its normal-mode operating point.
  if $case > 5
    let lag_worst = 0
    let lag_from = $start + 50e-6
    let lag_to = lag_from + 0.5e-6
    foreach k 0 1 2 3 4 5 6 7
      meas tran after_exit avg i(vs$k) from=$&lag_from to=$&lag_to
      let final = {$final_plot}.finals[$k]
      let lag_error = abs(-after_exit - final)/abs(final)*100
      if lag_error > lag_worst
        let lag_worst = lag_error
      end
    end
    echo "settle falling $lag us after tmode"
    echo "{$name}_pct = $&lag_worst"
  end
end
.endc
.end
