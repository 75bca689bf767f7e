* Fraquil comparator: decision time for a 1% step of the test current across the pad current

* SUPPLIES
* Stand-in sources and the load cell run from their own supplies, so i(vsup) is the comparator's alone.
Vsup vdd 0 {vdd}
Vaux aux 0 {vdd}
Vlogic vlogic 0 {vdd}

* TEST MODE, 2 us to 80 us
Vtmode tmode_src 0 pwl(0 0 2u 0 2.002u {vdd} 80u {vdd} 80.002u 0)
Vforce tmode_pin tmode_src 0 ; raised for the calibration point only
Rtmode tmode_pin tmode 1k

* TEST UNIT STAND-IN
* A wide-swing master fed by an ideal current sets the gate of an array unit whose drain is tin.
* The current steps from 0.5% below 20 uA to 0.5% above at 30 us and back at 55 us. The scale
* is set from an operating point in test mode, so the steps hold at tin and not only at the master.
.param scale=1
Iref aux gate pwl(0 {19.9u*scale} 30u {19.9u*scale} 30.01u {20.1u*scale} 55u {20.1u*scale} 55.01u {19.9u*scale})
XMMC gate cas mx 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMMB0 mx gate ms0 0 sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XMMB1 mx gate ms1 0 sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XRMS0 ms0 0 0 sky130_fd_pr__res_high_po w=2.2 l=66.5
XRMS1 ms1 0 0 sky130_fd_pr__res_high_po w=2.2 l=66.5
Icas aux cas 5u
XMCR cas cas ncs 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB ncs 0 0 sky130_fd_pr__res_high_po w=1 l=183
Vmeas tin unit 0
XUC unit cas ux 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUB0 ux gate us0 0 sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XUB1 ux gate us1 0 sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XURS0 us0 0 0 sky130_fd_pr__res_high_po w=2.2 l=66.5
XURS1 us1 0 0 sky130_fd_pr__res_high_po w=2.2 l=66.5
Ctin tin 0 50f

* TESTER ON THE PAD
Ipad pad 0 pwl(0 0 2u 0 3u 20u 77u 20u 78u 0)
Cpad pad 0 50p
Rpad pad 0 10Meg

* CORE MIRROR STAND-IN
* The right branch of fq_core: twenty units, their cascode and the cascode resistor, fed by an ideal 20 Iu.
XCP pr vbp aux aux sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCPC vbp vbpc pr aux sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR vbp vbpc 0 sky130_fd_pr__res_high_po w=0.69 l=126.27
Icore vbpc 0 5u

* DUT
Xdut vdd 0 tmode vbp vbpc tin pad cmp fq_comparator

* LOAD
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Xload cmp 0 0 vlogic vlogic cmpb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(cmp) v(tin) v(pad) v(xdut.sense) v(xdut.mirror) i(vmeas) i(vsup)

* CALIBRATION
let supply = @vsup[dc]
alter vforce dc = $&supply
op
let newscale = 19.9u / i(vmeas)
alterparam scale = $&newscale
reset
alter vforce dc = 0

tran 20n 100u

let half = v(vdd)[0] / 2
meas tran up_at when v(cmp) = $&half rise=1 td=30u
meas tran down_at when v(cmp) = $&half fall=1 td=55u
let decision_up_us = (up_at - 30u) * 1e6
let decision_down_us = (down_at - 55u) * 1e6
print decision_up_us decision_down_us

* PAD AND TEST CURRENT
* The pad is judged once the tester and the mirror gate have settled after test mode is entered.
meas tran pad_high max v(pad) from=20u to=77u
meas tran pad_low min v(pad) from=20u to=77u
let pad_move_mv = (pad_high - pad_low) * 1e3
meas tran tin_low avg i(vmeas) from=25u to=30u
meas tran tin_high avg i(vmeas) from=50u to=55u
let step_low_pct = (tin_low - 20u) / 20u * 100
let step_high_pct = (tin_high - 20u) / 20u * 100
meas tran tin_v avg v(tin) from=25u to=30u
meas tran pad_v avg v(pad) from=25u to=30u
print pad_move_mv step_low_pct step_high_pct tin_v pad_v

* SUPPLY CURRENT
meas tran idd_test avg i(vsup) from=25u to=30u
meas tran idd_off avg i(vsup) from=95u to=100u
let idd_test_ua = -idd_test * 1e6
let idd_off_na = -idd_off * 1e9
meas tran tin_off avg i(vmeas) from=95u to=100u
let tin_off_na = tin_off * 1e9
print idd_test_ua idd_off_na tin_off_na
.endc
.end
