* Positive-feedback loop gain of the core at its operating point

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ren vdd en 10k

* CORE AND DAC AT CODE 32
xcore vdd 0 en vbp vbpc fq_core
xdac vdd 0 vbp vbpc 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 iout icas fq_dac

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

* LOOP PROBE
* The loop is measured by its effect on the impedance of the NMOS gate node vgn,
* which the bench reaches as the flattened inner node xcore.vgn. A unit AC current
* into vgn gives the closed-loop impedance Zc. With vbp and vbpc held at AC ground
* by the two large capacitors, the only path back to vgn is cut and the same
* injection gives the open-loop impedance Zo. For a loop gain T the closed loop
* reads Zc = Zo / (1 - T), so T = 1 - Zo / Zc. The capacitors are open at DC, so
* both runs share the core's own operating point.
iinj 0 xcore.vgn dc 0 ac 1
ckill_vbp vbp 0 1e-18
ckill_vbpc vbpc 0 1e-18

.control
set num_threads=1
op
* A probe that missed the inner node would leave it near 0 V.
let vgn_op = v(xcore.vgn)
print vgn_op
if vgn_op < 0.3
  let peak_gain = probe_not_connected
else
  ac dec 20 1 1g
  let zc = v(xcore.vgn)
  alter ckill_vbp = 1
  alter ckill_vbpc = 1
  ac dec 20 1 1g
  let zo = v(xcore.vgn)
  let t = 1 - zo / ac1.zc
  let tmag = mag(t)
  let dc_gain = tmag[0]
  print dc_gain
  let peak_gain = vecmax(tmag)
  print peak_gain
end
.endc
.end
