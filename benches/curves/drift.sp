* Fraquil trimmed output current against temperature, trimmed at 27 C and 1.8 V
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
set supply_sources = ( vsup vload ven )
source $ROOT/benches/dc_trim.script

* CURVE PLOT
setplot new
set curve_plot = $curplot
let temp_c = vector(7)
setscale temp_c
let mean_ua = vector(7)*0

* TEMPERATURE SWEEP
* The code stays at the one found at 27 C. Temperature is set as a shell variable, as in
* dc_trim.script.
set index = 0
foreach celsius -30 -10 10 27 45 65 85
  set temp = $celsius
  op
  source $ROOT/benches/filter_check.script
  let {$curve_plot}.temp_c[$index] = v(corner_temp)
  let {$curve_plot}.mean_ua[$index] = -(i(vs0)+i(vs1)+i(vs2)+i(vs3)+i(vs4)+i(vs5)+i(vs6)+i(vs7))/8*1e6
  let next = $index + 1
  set index = $&next
end

* RESULTS
setplot $curve_plot
let span = (vecmax(mean_ua) - vecmin(mean_ua))/mean_ua[3]*100
if $filter_ok = 1
  set wr_vecnames
  set wr_singlescale
  wrdata drift.data mean_ua
  echo "span_pct = $&span"
else
  echo "filter check failed: no curve written"
end
.endc
.end
