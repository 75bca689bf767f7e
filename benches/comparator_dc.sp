* Fraquil comparator: threshold of the test-mode comparator by a .dc transfer
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The comparator has its own source, so i(vcmp) is its current alone.
Vsup vdd 0 {vdd}
Vcmp vcmp 0 {vdd}
Vload vload 0 {vdd}
Vlogic vlogic 0 {vdd}

* PINS
* Test mode with settle held high, as during the search.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 {vdd}
Rsettle settle_src settle 1k
Vtmode tmode_src 0 {vdd}
Rtmode tmode_src tmode 1k

* TESTER ON THE PAD
Ipad pad 0 20u
Cpad pad 0 50p
Rpad pad 0 10Meg

* BIAS BLOCKS AND COMPARATOR
* The test current is sensed between the test unit's drain and the comparator's input.
Xpath vdd vcmp 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp tout tin out0 out1 out2 out3
+ out4 out5 out6 out7 fq_test_path
Vmeas tin tout 0
.include $ROOT/benches/channel_loads.spice

* LOAD
Xload cmp 0 0 vlogic vlogic cmpb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set array = xpath.xarray
set supply_sources = ( vsup vcmp vload vlogic ven vsettle vtmode )
source $ROOT/benches/dc_trim.script

* OPERATING POINT, TEST MODE
* The rounding leg is off in test mode.
alter vcrnd dc = 0
op
source $ROOT/benches/filter_check.script
let tin_v = v(tin)
let pad_v = v(pad)
let idd_test_ua = -i(vcmp) * 1e6
let itest_ua = i(vmeas) * 1e6
set itest = $&itest_ua
print tin_v pad_v idd_test_ua itest_ua

* COARSE TRANSFER
* The pad current is swept across the test current. cmp falls as the pad passes the copy.
let low = ($itest - 0.3) * 1e-6
let high = ($itest + 0.3) * 1e-6
dc ipad $&low $&high 10n
let half = v(vcmp)[0] / 2
meas dc pcoarse when v(cmp) = $&half
let low = pcoarse - 15n
let high = pcoarse + 15n

* FINE TRANSFER
dc ipad $&low $&high 0.25n
let half = v(vcmp)[0] / 2
meas dc ptrip when v(cmp) = $&half
meas dc ttrip find i(vmeas) when v(cmp) = $&half
meas dc sense_trip_v find v(xpath.xcmp.sense) when v(cmp) = $&half
let threshold_error_pct = (ttrip - ptrip) / ptrip * 100
if $filter_ok = 1
  print threshold_error_pct sense_trip_v
else
  echo "comparator_dc: filter check failed, no threshold"
end

* NORMAL MODE
* The test unit moves to its own diode and keeps its current.
alter vtmode dc = 0
alter ipad dc = 0
op
let idd_normal_ua = -i(vcmp) * 1e6
let tin_normal_v = v(tin)
let unit_shift_pct = (i(vmeas) * 1e6 / $itest - 1) * 100
let cmp_off_v = v(cmp)
print idd_normal_ua tin_normal_v unit_shift_pct cmp_off_v
.endc
.end
