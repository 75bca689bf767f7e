* Fraquil supply ripple: output current moved by 20 mV on vdd at 1 MHz and 40 MHz
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU speeds up the trim's operating points and gives the same .ac result. The deck runs no
* .noise, which KLU breaks.
.options klu

* The channel loads share the rippling supply, so each out node moves with it
* and its own capacitance adds to what the bias generator passes.
Vsup vdd 0 dc {vdd} ac 0.02
Vload vload 0 dc {vdd} ac 0.02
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
set base_plot = $curplot
let nominals = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let nominals[$k] = -i(vs$k)
end

* RIPPLE
foreach frequency 1 40
  ac lin 1 {$frequency}meg {$frequency}meg
  set worst = 0
  foreach k 0 1 2 3 4 5 6 7
    let moved = mag(i(vs$k))/{$base_plot}.nominals[$k]*100
    if moved > $worst
      set worst = $&moved
    end
  end
  if $filter_ok = 1
    echo "out_{$frequency}mhz_pct = $worst"
  end
end
.endc
.end
