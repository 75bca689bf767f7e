* Fraquil comparator: decision time for a half-unit step of the test current across the pad current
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
* Test mode from 2 us to 80 us with settle held high, as during the search. The dc values put
* the trim's operating points in test mode.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 {vdd}
Rsettle settle_src settle 1k
Vtmode tmode_src 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd} 80u {vdd} 80.002u 0)
Rtmode tmode_src tmode 1k

* TEST CURRENT STEP
* The DAC's half-unit leg steps the test current up at 30 us and down at 55 us. The kit gate
* lets the trim set the leg before the step takes it over.
Vstep step_src 0 dc {vdd} pwl(0 0 30u 0 30.002u {vdd} 55u {vdd} 55.002u 0)
Rstep step_src step 1k
Xround crnd step 0 0 vdd vdd rnd_in sky130_fd_sc_hd__and2_1

* TESTER ON THE PAD
* The level is set between the two test currents once they are known.
Ipad pad 0 dc 20u pwl(0 0 2u 0 3u 20u 77u 20u 78u 0)
Cpad pad 0 50p
Rpad pad 0 10Meg

* BIAS BLOCKS AND COMPARATOR
* The test current is sensed between the test unit's drain and the comparator's input.
Xpath vdd vcmp 0 en settle tmode c0 c1 c2 c3 c4 c5 rnd_in pad cmp tout tin out0 out1 out2 out3
+ out4 out5 out6 out7 fq_test_path
Vmeas tin tout 0
.include $ROOT/benches/channel_loads.spice

* LOAD
Xload cmp 0 0 vlogic vlogic cmpb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set array = xpath.xarray
set supply_sources = ( vsup vcmp vload vlogic ven vsettle vtmode vstep )
source $ROOT/benches/dc_trim.script

* TEST CURRENTS AND PAD LEVEL
alter vstep dc = 0
op
source $ROOT/benches/filter_check.script
let below = i(vmeas)
set current_below = $&below
alter vstep dc = $corner_supply
op
source $ROOT/benches/filter_check.script
let above = i(vmeas)
set current_above = $&above
let level = ($current_below + $current_above) / 2
set pad_level = $&level
alter @ipad[pwl] = [ 0 0 2u 0 3u $pad_level 77u $pad_level 78u 0 ]

save v(vcmp) v(cmp) v(tin) v(pad) i(vmeas) i(vcmp)
tran 20n 100u

let half = v(vcmp)[0] / 2
meas tran up_at when v(cmp) = $&half rise=1 td=30u
meas tran down_at when v(cmp) = $&half fall=1 td=55u
let decision_up_us = (up_at - 30u) * 1e6
let decision_down_us = (down_at - 55u) * 1e6
if $filter_ok = 1
  print decision_up_us decision_down_us
else
  echo "comparator_step: filter check failed, no decision times"
end

* PAD AND TEST CURRENT
* The pad is judged once the tester and the mirror gate have settled after test mode is entered.
meas tran pad_high max v(pad) from=20u to=77u
meas tran pad_low min v(pad) from=20u to=77u
let pad_move_mv = (pad_high - pad_low) * 1e3
meas tran tin_low avg i(vmeas) from=25u to=30u
meas tran tin_high avg i(vmeas) from=50u to=55u
let step_low_pct = (tin_low - $pad_level) / $pad_level * 100
let step_high_pct = (tin_high - $pad_level) / $pad_level * 100
meas tran tin_v avg v(tin) from=25u to=30u
meas tran pad_v avg v(pad) from=25u to=30u
print pad_move_mv step_low_pct step_high_pct tin_v pad_v

* SUPPLY CURRENT
* After test mode the comparator's supply carries the test unit's current through its diode.
meas tran idd_test avg i(vcmp) from=25u to=30u
meas tran idd_normal avg i(vcmp) from=95u to=100u
let idd_test_ua = -idd_test * 1e6
let idd_normal_ua = -idd_normal * 1e6
meas tran tin_normal_v avg v(tin) from=95u to=100u
print idd_test_ua idd_normal_ua tin_normal_v
.endc
.end
