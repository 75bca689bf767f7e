* Fraquil output compliance: each output forced from 0.5 to 1.3 V at the trimmed code
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
op
source $ROOT/benches/filter_check.script

* OUTPUT SWEEPS
* The sense source in series with each load lifts its output from 0.5 to 1.3 V,
* while the load keeps supplying whatever the sink draws.
set worst = 0
set wr_vecnames
set wr_singlescale
foreach k 0 1 2 3 4 5 6 7
  op
  let low = 0.5 - v(l$k)
  let high = 1.3 - v(l$k)
  let nominal = -i(vs$k)
  set nominal = $&nominal
  dc vs$k $&low $&high 0.05
  let current = -i(vs$k)
  wrdata compliance_out{$k}.data v(out$k) current
  let change = (vecmax(current) - vecmin(current))/$nominal*100
  echo "change$k = $&change"
  if change > $worst
    set worst = $&change
  end
end
if $filter_ok = 1
  echo "change_pct = $worst"
end
.endc
.end
