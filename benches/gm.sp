* Fraquil replica channel device: gm over temperature at a code trimmed at 27 C
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU speeds up the trim and temperature operating points. The deck runs no .noise, which KLU
* breaks.
.options klu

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

* The channel load on out0 stands for the channel's input device. Device
* parameters are read from the circuit, so they land in the first plot.
option temp=27
op
source $ROOT/benches/filter_check.script
set base_plot = $curplot
let gms = vector(3)
set index = 0
foreach temperature -30 27 85
  option temp=$temperature
  op
  setplot $base_plot
  let gms[$index] = @m.xl0.xload.msky130_fd_pr__pfet_01v8_lvt[gm]
  let next = $index + 1
  set index = $&next
end
print gms
let variation_pct = (vecmax(gms) - vecmin(gms))/gms[1]*100
if $filter_ok = 1
  echo "variation_pct = $&variation_pct"
end
.endc
.end
