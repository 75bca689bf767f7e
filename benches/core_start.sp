* Core alone: start-up after a supply ramp, into a DAC-like load

* SUPPLY AND ENABLE
* The source is flat for the operating point and altered into each ramp. en rises
* with the supply through its pull-up.
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
ren vdd en 10k

* CORE
xcore vdd 0 en vbp vbpc fq_core

* DAC-LIKE LOAD
* Kit devices in the DAC's arrangement at code 28 with the rounding leg on: 80 units and
* their cascode into iout, the 35 units of the legs that are off and their cascode to
* vss, the half-unit leg into iout and the 20-unit cascode bias leg into icas. Only the
* gate area and the currents matter here, so units of one leg share an instance.
xlon pon vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 m=80 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; DAC unit
xlonc iout vbpc pon vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; 2 um a unit, as the DAC's
xloff poff vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 m=35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloffc 0 vbpc poff vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=4 ad=20.3 as=20.3 pd=140.58 ps=140.58
xlr0 pr0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two units in series, as the DAC's rounding leg
xlr1 pr vbp pr0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlrc iout vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlk pk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 m=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlkc icas vbpc pk vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUT LOADS
* Diode-connected NMOS near the voltages of the array's master and cascode reference. The
* figure is the current into the iout diode.
vim iout iload 0
xlm iload iload 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc icas icas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save vim#branch vdd vbp vbpc

* FINAL VALUE
* The operating point at full supply, taken before the source is turned into a ramp.
op
let vsup = v(vdd)
set vhigh = "$&vsup"
let ifinal = i(vim)
set ifin = "$&ifinal"
let final_ua = ifinal * 1e6
echo "final_ua = $&final_ua"

* Each ramp gives the last time that i(vim) is outside 1% of the final value,
* interpolated between samples, from the end of the ramp; 0 when the core is already
* there. A run still outside 1% at its end reads the length of its window after the
* ramp (40 us), a lower bound that fails the limit.

* RAMP OF 1 US
alter @vdd[pwl] = [ 0 0 1u $vhigh ]
tran 20n 41u 0 20n uic
let err = abs(i(vim) / $ifin - 1)
let last = length(err) - 1
if err[last] > 0.01
  let settle_1us_us = (time[last] - 1u) * 1e6
else
  let index = vecmax((err gt 0.01) * vector(length(err)))
  let e0 = err[index]
  let e1 = err[index + 1]
  let t0 = time[index]
  let t1 = time[index + 1]
  let tcross = t0 + (e0 - 0.01) / (e0 - e1) * (t1 - t0)
  let settle_1us_us = (tcross - 1u) * 1e6
  if settle_1us_us < 0
    let settle_1us_us = 0
  end
end
echo "settle_1us_us = $&settle_1us_us"
set settle_1us = "$&settle_1us_us"

* RAMP OF 100 US
alter @vdd[pwl] = [ 0 0 100u $vhigh ]
tran 50n 140u 0 50n uic
let err = abs(i(vim) / $ifin - 1)
let last = length(err) - 1
if err[last] > 0.01
  let settle_100us_us = (time[last] - 100u) * 1e6
else
  let index = vecmax((err gt 0.01) * vector(length(err)))
  let e0 = err[index]
  let e1 = err[index + 1]
  let t0 = time[index]
  let t1 = time[index + 1]
  let tcross = t0 + (e0 - 0.01) / (e0 - e1) * (t1 - t0)
  let settle_100us_us = (tcross - 100u) * 1e6
  if settle_100us_us < 0
    let settle_100us_us = 0
  end
end
echo "settle_100us_us = $&settle_100us_us"
set settle_100us = "$&settle_100us_us"

* WORSE OF THE TWO
let settle_us = ($settle_1us + $settle_100us + abs($settle_1us - $settle_100us)) / 2
echo "settle_us = $&settle_us"
.endc
.end
