* Model device noise: the drain current of one array device at its operating point
.include $SIGNOFF_HEADER

* BIAS
* Every terminal sits on a source at the array's node voltages, so the drain current carries
* the device's own noise alone. The body is on vss, as in the array.
Vdrain drain 0 $DRAIN_V
Vgate gate 0 dc $GATE_V ac 1
Vsource source 0 $SOURCE_V
Vsense drain drain_in 0
Xdevice drain_in gate source 0 $DEVICE

* The drain current becomes a voltage of 1 V per ampere for .noise.
Hsense sense 0 vsense 1

.control
set num_threads=1
op
foreach quantity gm gmbs gds id
  let value = @m.xdevice.msky130_fd_pr__nfet_01v8[{$quantity}]
  echo "{$quantity} = $&value"
end
set sqrnoise
set filetype=binary
noise v(sense) vgate $SWEEP 1
setplot previous
write $OUTPUT all
.endc
.end
