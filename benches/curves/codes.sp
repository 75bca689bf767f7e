* Fraquil output current against trim code, rounding leg on, by operating points
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* NORMAL MODE
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Vtmode tmode_src 0 0
Rtmode tmode_src tmode 1k
Rpad pad 0 10Meg

Xdut vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4 out5 out6 out7
+ fq_static
.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
set array = xdut.xbias.xarray
set filter_ok = 1
op
let supply = v(vdd)
set logic_high = $&supply

* CURVE PLOT
* Every op starts a new plot, so the results are gathered in a plot of their own whose
* scale is the code.
setplot new
set curve_plot = $curplot
let code = vector(64)
setscale code
foreach k 0 1 2 3 4 5 6 7
  let out{$k}_ua = vector(64)*0
end

* CODE SWEEP
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach k 0 1 2 3 4 5
    let level = (floor($point/2^$k) - 2*floor($point/2^($k+1)))*$logic_high
    alter vc$k dc = $&level
  end
  op
  source $ROOT/benches/filter_check.script
  foreach k 0 1 2 3 4 5 6 7
    let {$curve_plot}.out{$k}_ua[$point] = -i(vs$k)*1e6
  end
end

* RESULTS
setplot $curve_plot
let mean_ua = (out0_ua + out1_ua + out2_ua + out3_ua + out4_ua + out5_ua + out6_ua + out7_ua)/8
let steps = (mean_ua[1,63] - mean_ua[0,62])/mean_ua[0,62]*100
let lowest_ua = vecmin(mean_ua)
let highest_ua = vecmax(mean_ua)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
if $filter_ok = 1
  set wr_vecnames
  set wr_singlescale
  wrdata codes.data mean_ua out0_ua out1_ua out2_ua out3_ua out4_ua out5_ua out6_ua out7_ua
  echo "lowest_ua = $&lowest_ua"
  echo "highest_ua = $&highest_ua"
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
else
  echo "filter check failed: no curve written"
end
.endc
.end
