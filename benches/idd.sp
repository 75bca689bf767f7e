* Fraquil supply current in normal mode, outputs on their own supply, comparator off
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The dc values put the trim's operating points in normal mode with the core enabled.
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
Ren en_src en 1k
Vsettle settle_src 0 dc 0 pwl(0 {vdd} 11u {vdd} 11.002u 0)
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

* An operating point could settle the start-up latch either way, so the idle
* current is read from a transient after power-up.
tran 20n 60u 0 100n
meas tran supply avg i(vsup) from=40u to=60u
meas tran vgm avg v(xdut.xbias.xarray.vgm) from=40u to=60u
meas tran vgf avg v(xdut.xbias.xarray.vgf) from=40u to=60u
meas tran rail avg v(vdd) from=40u to=60u
let normal_ua = -supply*1e6
let offset_mv = (vgf - vgm)*1000
echo "filter_offset_mv = $&offset_mv"
if abs(offset_mv) > 1 or vgf < 0 or vgf > rail or vgm < 0 or vgm > rail
  echo "idd: filter node outside its range, no figure"
  set filter_ok = 0
end
if $filter_ok = 1
  echo "normal_ua = $&normal_ua"
end
.endc
.end
