* Fraquil comparator: threshold of the test-mode comparator by a .dc transfer

* SUPPLIES
* Stand-in sources and the load cell run from their own supplies, so i(vsup) is the comparator's alone.
Vsup vdd 0 {vdd}
Vaux aux 0 {vdd}
Vlogic vlogic 0 {vdd}
Vtmode tmode_src 0 {vdd}
Rtmode tmode_src tmode 1k

* TEST UNIT STAND-IN
* A wide-swing master fed by an ideal current sets the gate of an array unit whose drain is tin.
* Both copy the units of fq_array, and the cascode bias copies its reference.
Iref aux gate 20u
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
Ipad pad 0 20u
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
save v(vdd) v(cmp) v(tin) v(pad) v(xdut.sense) i(vmeas) i(vsup)

* OPERATING POINT
op
let tin_v = v(tin)
let pad_v = v(pad)
let idd_test_ua = -i(vsup) * 1e6
print tin_v pad_v idd_test_ua

* COARSE TRANSFER
dc iref 19.6u 20.4u 10n
let half = v(vdd)[0] / 2
meas dc icoarse when v(cmp) = $&half
let low = icoarse - 30n
let high = icoarse + 30n

* FINE TRANSFER
dc iref $&low $&high 0.25n
let half = v(vdd)[0] / 2
meas dc itrip find i(vmeas) when v(cmp) = $&half
meas dc sense_trip_v find v(xdut.sense) when v(cmp) = $&half
let threshold_error_pct = (itrip - 20u) / 20u * 100
print threshold_error_pct sense_trip_v

* POWER-DOWN
alter vtmode dc = 0
alter ipad dc = 0
op
let idd_off_na = -i(vsup) * 1e9
let tin_off_na = i(vmeas) * 1e9
let cmp_off_v = v(cmp)
print idd_off_na tin_off_na cmp_off_v
.endc
.end
