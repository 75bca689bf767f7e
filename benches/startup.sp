* Core start-up after a supply ramp, loaded with the DAC at a fixed mid code
.param rin = 1k

* SUPPLY AND ENABLE
* The source is flat for the operating point and altered into each ramp. en rises
* with the supply through its pull-up.
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
ren vdd en 10k

* CORE AND DAC
xcore vdd 0 en vbp vbpc fq_core
xdac vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 rnd rndn iout icas fq_dac

* CODE 32, ROUNDING LEG ON
* Resistors to the rails stand in for the logic cells, whose outputs rise with the supply.
rd0 d0 0 {rin}
rd1 d1 0 {rin}
rd2 d2 0 {rin}
rd3 d3 0 {rin}
rd4 d4 0 {rin}
rd5 d5 vdd {rin}
rdn0 dn0 vdd {rin}
rdn1 dn1 vdd {rin}
rdn2 dn2 vdd {rin}
rdn3 dn3 vdd {rin}
rdn4 dn4 vdd {rin}
rdn5 dn5 0 {rin}
rrnd rnd vdd {rin}
rrndn rndn 0 {rin}

* LOADS
* The array takes the master current and the cascode reference current, as on the chip. settle
* is held high, so the gate line follows the master, and the sinks drain from the supply. The
* trim pins sit at tc = 0000.
vim iout im 0
xarray vdd 0 en vdd im icas vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fq_array

* ESTIMATED WIRE LOADS
cw_vbp vbp 0 60f
cw_vbpc vbpc 0 60f
cw_iout iout 0 40f
cw_icas icas 0 40f

.control
set num_threads=1

* FINAL VALUE
* The final value is the operating point at full supply, taken before the source
* is turned into a ramp.
op
let vsup = v(vdd)
set vhigh = "$&vsup"
let ifinal = i(vim)
set ifin = "$&ifinal"

* Each ramp gives the last time that i(vim) is outside 1% of the final value,
* interpolated between samples, and the last time that the kick node is above 0.3 V.
* Both count from the end of the ramp and read 0 when the core is already there.
* A run that is still outside 1% at its end reads the length of its window, 40 us,
* a lower bound that fails the limit. A failed division or index voids the run.

* RAMP OF 1 US
alter @vdd[pwl] = [ 0 0 1u $vhigh ]
tran 20n 41u 0 20n uic
let err = abs(i(vim) / $ifin - 1)
let last = length(err) - 1
if err[last] > 0.01
  echo still outside 1% at the end of the 1us run
  let settle_1us_us = (time[last] - 1u) * 1e6
  print settle_1us_us
  set settle_1us = "$&settle_1us_us"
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
  print settle_1us_us
  set settle_1us = "$&settle_1us_us"
  let release_1us_us = (vecmax(time * (v(xcore.kick) gt 0.3)) - 1u) * 1e6
  if release_1us_us < 0
    let release_1us_us = 0
  end
  print release_1us_us
end

* RAMP OF 100 US
alter @vdd[pwl] = [ 0 0 100u $vhigh ]
tran 50n 140u 0 50n uic
let err = abs(i(vim) / $ifin - 1)
let last = length(err) - 1
if err[last] > 0.01
  echo still outside 1% at the end of the 100us run
  let settle_100us_us = (time[last] - 100u) * 1e6
  print settle_100us_us
  set settle_100us = "$&settle_100us_us"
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
  print settle_100us_us
  set settle_100us = "$&settle_100us_us"
  let release_100us_us = (vecmax(time * (v(xcore.kick) gt 0.3)) - 100u) * 1e6
  if release_100us_us < 0
    let release_100us_us = 0
  end
  print release_100us_us
end

* RAMP OF 10 MS
alter @vdd[pwl] = [ 0 0 10m $vhigh ]
tran 1u 10.04m 0 1u uic
let err = abs(i(vim) / $ifin - 1)
let last = length(err) - 1
if err[last] > 0.01
  echo still outside 1% at the end of the 10ms run
  let settle_10ms_us = (time[last] - 10m) * 1e6
  print settle_10ms_us
  set settle_10ms = "$&settle_10ms_us"
else
  let index = vecmax((err gt 0.01) * vector(length(err)))
  let e0 = err[index]
  let e1 = err[index + 1]
  let t0 = time[index]
  let t1 = time[index + 1]
  let tcross = t0 + (e0 - 0.01) / (e0 - e1) * (t1 - t0)
  let settle_10ms_us = (tcross - 10m) * 1e6
  if settle_10ms_us < 0
    let settle_10ms_us = 0
  end
  print settle_10ms_us
  set settle_10ms = "$&settle_10ms_us"
  let release_10ms_us = (vecmax(time * (v(xcore.kick) gt 0.3)) - 10m) * 1e6
  if release_10ms_us < 0
    let release_10ms_us = 0
  end
  print release_10ms_us
end

* WORST OF THE THREE
let worst = ($settle_1us + $settle_100us + abs($settle_1us - $settle_100us)) / 2
let settle_us = (worst + $settle_10ms + abs(worst - $settle_10ms)) / 2
print settle_us
.endc
.end
