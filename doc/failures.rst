Design failures
===============

Each entry is a failure met while designing the first cut: what failed, the cause,
and the fix. All were seen on the schematic with the kit's models.

Core and DAC
------------

- **No model for long devices.** A pfet_01v8 of L = 30 um gave "could not find a
  valid modelname". The kit's bins stop at L = 20 um, so the weak start-up
  pull-up is two L = 20 um devices in series.
- **Wide devices did not copy the unit current.** One W = 60 um device (and a
  20-finger device) meant to equal twenty 3/8 units gave 13 to 16% less current,
  because the binned model differs with width. Every unit of the core mirror and of
  the DAC legs is now its own 3/8 instance.
- **Supply sensitivity of 0.31%.** One core branch's cascode drain followed the
  supply and the other's did not, and with the mirror units only 0.2 V above the
  rail the mirror ratio moved 0.15%. Longer cascodes (L = 4) and R_b raised from 44
  to 60 kOhm brought Im's change from 1.62 to 1.98 V to 0.08 to 0.10%.
- **Start-up overshoot.** A 1/0.5 kick device pulled vbp to 0.24 V and Im peaked at
  110 uA; vbpc, fed through R_b, fell too far and the core took 7 us to settle. A
  weak kick (0.42/10) on both vbp and vbpc keeps the peak near 21 uA and settles in
  4.4 us at tt.
- **Startup bench read zero at the operating point.** A PWL supply that starts at
  0 V gave a zero final value, and the operating point failed to converge at the
  slow corner. The supply is held flat for the operating point and altered into
  each ramp.
- **A voided run is not a caught fault.** The first startup bench voided its run
  when the current never settled, and the fault check counted that as no change
  of the row. The bench now prints the window length, a lower bound that fails the
  limit.

Array
-----

- **No model for C_f.** An nfet_01v8 MOS capacitor of L = 27 um had no model bin.
  C_f is eight 35/20 devices.
- **res_xhigh_po is silent in .noise.** Only its heads make noise in ngspice, while
  res_high_po makes full thermal noise. R_f's share was taken from a plain resistor
  of the same value (0.24 nA at the output at 27 C), which is small beside the 10 nA
  limit, so the noise bench keeps the kit's device and the figure is low by about
  that much.
- **Slow settling tail.** With a 0.5 MOhm filter on the cascode line, vcas crept for
  about 1 us and dragged vgm by 5 mV. A 150 kOhm res_high_po fixed it.
- **Bypass switch too weak at the slow corner.** The first switch measured 13.4 kOhm.
  Low-threshold devices of W = 3 um give 7.5 kOhm, with junction leakage into vgf
  near 1.2 pA at 85 C.
- **Bottom device out of saturation at the slow corner.** With R_b = 60 kOhm the
  cascode source sat at 0.25 V and compliance was 0.28% (0.63% with icas at x0.7).
  R_b = 72 kOhm balances slow and fast.
- **40 MHz ripple at the slow corner.** A W = 16 cascode gave 1.06%. W = 8 brings it
  to 0.65 to 0.80%, at the cost of a little more flicker noise from the smaller
  cascode reference.
- **gmin skews the leakage reading.** The default gmin gave a false -4.9 uV offset
  across R_f at the slow corner. The leakage operating point is taken with
  gmin = 1e-15.

Comparator
----------

- **Pad voltage followed the trim code.** A first bias taken from the test current
  moved the pad from 0.03 to 0.3 V over 10 to 40 uA, and below about 60% of the pad
  current the common-gate device left saturation, which is the fault of finding R1.
  The bias now comes from five core units on vbp/vbpc, and the pad stays within
  0.10 to 0.14 V from 4 to 40 uA.
- **Cascode out of saturation at the fast corner.** With W = 16 the diode's cascode
  had 0.27 V across it against a 0.24 V Vdsat, and the threshold error was -0.25%.
  Cascodes of W = 64 and a bias diode of L = 5 bring it to -0.05%.
- **Power-down leakage.** A 4/0.35 lvt switch leaked 8 nA into tin at tt, minimum
  inverters 120 nA at the fast corner, and an lvt bias switch 370 nA. A 2/2 switch,
  L = 0.5 inverters and a standard pfet at the top of the bias leg brought the
  power-down supply current to 17 nA at the fast corner.
- **No model for the copy.** pfet_01v8_lvt stops at L = 20 um, so the diode and copy
  are 400/20.
- **A coarse sweep hid the threshold.** Steps of 0.1% in the DC transfer missed the
  trip point. The bench sweeps coarse, then in 0.25 nA steps.

Benches
-------

- **Compliance sweep took minutes a point.** Every point of the .dc sweep of an output
  needed dynamic gmin stepping, most likely because R_f's body resistance depends on
  abs(v) of its own terminals, which have no voltage across them in DC. The sweep
  step is 50 mV, and the bench took 2.7 minutes at the slow corner in the CI run.
- **d_cosim does not survive a second analysis.** A second transient in the same
  ngspice run found no co-simulator inputs or outputs. The trim bench therefore runs
  the search, the code load and every supply window in one transient.
- **Icarus shim reported a time reversal.** With the RTL at a 1 ps time precision, a
  rejected ngspice step of 0.26 ns put the simulated Verilog ahead of the analog
  time, the shim printed an error, and one trim sample was voided. The RTL now has
  a 100 ns time unit and precision, which is no finer than the largest step that the
  function (50 ns) and trim (100 ns) transients can take back, and the tester's
  100 kHz clock loses nothing by it.
