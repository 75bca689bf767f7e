* Fraquil comparator alone: threshold by bisection and decision time for a half-step
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param half_step = 0.0035
.param iref = 20u
.csparam half_step = {half_step}
.csparam iref = {iref}

* SUPPLY AND MODE
* tmode falls at 12 us while the tester still draws its current, as a tester that lets go late.
Vsup vdd 0 {vdd}
Vtmode tmode_src 0 dc {vdd} pwl(0 {vdd} 12u {vdd} 12.002u 0)
Rtmode tmode_src tmode 1k

* MIRROR BIAS
* Diode-connected copy of half the core's right branch: twenty 3/8 units under half its
* cascode and one of its two bias strips, at 5 uA, so each unit carries the core's 0.25 uA.
Xbu0 pr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20
Xbuc vbp vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xbur vbp vbpc 0 sky130_fd_pr__res_high_po w=0.69 l=126.27
Ibias vbpc 0 5u

* TEST CURRENT
* A unit-like reference takes iref by the wide-swing connection, and a unit-like sink copies it
* into tin. The step moves iref, so it reaches tin through the sink's own gate.
Iref vdd vgm dc {iref} pwl(0 {iref} 1 {iref})
Xmaster vgm vgm vcas 0 cmp_sink_unit
Xsink tsink vgm vcas 0 cmp_sink_unit
Vtest tin tsink 0
Icas vdd vcas 2u
Xcas vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TESTER ON THE PAD
Ipad pad 0 dc {iref}
Cpad pad 0 50p
Rpad pad 0 10Meg

* COMPARATOR AND LOAD
Xcmp vdd 0 tmode vbp vbpc tin pad cmp fq_comparator
Xload cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1

.subckt cmp_sink_unit d g cas vss
XMC d cas x vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB0 x g s0 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XMB1 x g s1 vss sky130_fd_pr__nfet_01v8 w=15.5 l=6.5 ad=4.5 as=4.5 pd=31.58 ps=31.58
XRS0 s0 vss vss sky130_fd_pr__res_high_po w=2.3 l=67.5
XRS1 s1 vss vss sky130_fd_pr__res_high_po w=2.3 l=67.5
.ends cmp_sink_unit

.control
set num_threads=1

* OPERATING POINT
op
let itest = i(vtest)
let tin_v = v(tin)
let sense_v = v(xcmp.sense)
let pad_v = v(pad)
let mirror_v = v(xcmp.mirror)
let dmid_v = v(xcmp.dmid)
let dsrc_v = v(xcmp.dsrc)
let casc_v = v(xcmp.casc)
print tin_v sense_v pad_v mirror_v dmid_v dsrc_v casc_v
let supply = v(vdd)

* THRESHOLD BY BISECTION
* cmp is high while the pad draws less than the copy. Every op starts a new plot, so the
* search keeps its bounds in variables.
let bound = itest * 0.98
set low = $&bound
let bound = itest * 1.02
set high = $&bound
set supply = $&supply
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter ipad dc = $middle
  op
  if v(cmp) > $supply / 2
    set low = $middle
  else
    set high = $middle
  end
end
let trip = ($low + $high) / 2
set trip = $&trip
alter ipad dc = $trip
op
let itest = i(vtest)
let threshold_error_pct = ($trip - itest) / itest * 100
let sense_trip_v = v(xcmp.sense)
print threshold_error_pct sense_trip_v

* HALF-STEP
* The pad stays at the trip current while the reference steps by half_step across it. The run
* starts from the operating point below the trip and stays 4 us in each state, so each
* decision starts from where the other one has left sense.
let ilow = iref * (1 - half_step / 2)
let ihigh = iref * (1 + half_step / 2)
set ilow = $&ilow
set ihigh = $&ihigh
alter iref dc = $ilow
alter @iref[pwl] = [ 0 $ilow 4u $ilow 4.002u $ihigh 8u $ihigh 8.002u $ilow ]
save v(cmp) v(tin) v(xcmp.sense) v(xcmp.mirror) v(pad) i(vtest)
tran 2n 16u
let half = $supply / 2
meas tran up_at when v(cmp) = $&half rise=1 td=4u
meas tran down_at when v(cmp) = $&half fall=1 td=8u
let decision_up_ns = (up_at - 4u) * 1e9
let decision_down_ns = (down_at - 8u) * 1e9
print decision_up_ns decision_down_ns

* LATE RELEASE
* The pad hold switch takes the tester's current once the comparator is off.
meas tran pad_low min v(pad) from=12u to=16u
meas tran pad_end find v(pad) at=16u
let pad_low_mv = pad_low * 1e3
let pad_end_mv = pad_end * 1e3
print pad_low_mv pad_end_mv
.endc
.end
