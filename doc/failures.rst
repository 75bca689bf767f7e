Design failures
===============

Each entry is a failure met while designing: what failed, the cause, and the fix.
They were seen on the schematic with the kit's models, except those of the array
layout, which were seen in signoff's DRC, LVS and extracted runs.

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

Array layout
------------

These were met while drawing fq_array and bringing it through signoff's DRC, LVS and
extraction.

- **vgm lost its name.** With the estimated wire resistor gone, iin and vgm became
  one net named iin, and the benches could no longer probe vgm. The route from the
  iin pin is a drawn met1 piece with the metal-resistor marker (res_generic_m1,
  w 0.5, l 3).
- **Contact cuts off the grid.** Rows of licon and mcon started off the 5 nm grid and
  each edge was snapped on its own, which gave 0.165 um cuts and spacing errors on
  one tap row. Every row of cuts now starts on the grid.
- **Latch-up rule LU.2, 76 errors in Magic.** The fingers, the cascodes, the cascode
  reference and the 35 um rows of C_f lay more than 15 um from a substrate tie. Ties
  now run between the finger columns, over the cascodes and beside the reference,
  and C_f is sixteen 17.5/20 devices in four rows with ties between them.
- **R_f 29% high.** R_f was first sized with the kit's ngspice model set, where the
  fixed-width res_xhigh_po_0p35 gives 5.7 MOhm/mm. signoff simulates with the
  combined model set, where the same device gives 7.37 MOhm/mm. It was redrawn for
  10,000 squares.
- **Fifty resistors slowed every transient.** R_f drawn as 50 straight strips joined
  by li extracted as 50 res_xhigh_po devices, each a voltage-dependent behavioural
  resistor, and the function bench at tt took 4 min 15 s of CPU against 2 min 20 s on
  the schematic. A schematic split into the same 50 pieces took 3 min 40 s, so the
  pieces, not the wiring capacitance, were the cost. R_f is now one serpentine with
  poly bends, which Magic extracts as one device, and the extracted run takes 2 min 5 s.
- **Serpentine length.** Magic counts each bend of the serpentine as one strip pitch,
  so 50 strips of 70 um extracted as l = 3540.7, 1.2% long and outside LVS's size
  tolerance. The strips are 69.185 um, and the schematic carries Magic's l = 3499.92.
- **vgf coupled to vgm.** The bypass switch's vgm and vgf straps ran side by side for
  14 um and gave 4.0 fF between the two ends of R_f. Jogging them apart brought it to
  2.8 fF (3.05 fF with the final C_f), about 1e-4 of C_f.
- **Bench crash under a layout fault.** With LVS failing, only labelled nets keep their
  names, and v(xarray.vcas) no longer existed. vcas is labelled on metal too.
- **String compare in a bench loop.** ngspice's ``if $case = with`` compares vectors,
  not strings, so the array noise bench loops over numbered cases.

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

Test mode and trim benches
--------------------------

- **The test unit fell out of saturation on leaving test mode.** With the comparator
  powered down, tin floated to 0 V and the test unit pulled charge from vgf (finding
  R10). Outside test mode tin now runs into a pfet_01v8_lvt diode of its own. A first
  diode of W = 10 left tin 0.11 V below its test-mode level, and W = 30 brings it
  within 0.03 V at every corner.
- **Filter check failed after the exit.** Once the function and trim benches dropped
  settle together with tmode, the rounding leg's half-unit step reached vgf only
  through R_f C_f, and vgf sat 1.32 mV below vgm 50 us later. The same cause voided
  every sample of a 50-sample trim run at the fast corner (vgf 1.41 to 1.50 mV low).
  The rounding leg now turns on when the search is done, while settle is still high.
- **Temperature option ignored in a sourced script.** ``option temp`` inside a
  script sourced by the deck was silently not applied, and a substituted value came
  back as a string that stopped ``reset``. The trim script sets the temperature with
  ``set temp``.
- **Supply-current bench trimmed to code 63.** en had no dc value, so the core was off
  at the trim's operating points and every trial read below target. en and settle
  now have dc values.
- **Comparator transfer took over a second a point.** Every point of the fine sweep
  needed dynamic gmin stepping, most likely at the abs() kink of R_f's body at 0 V.
  The fine sweep spans 15 nA either side of the threshold.
- **Decks run outside signoff stopped at the slow corner.** The core's 0.42/20 pfet
  stopped ngspice on a fatal BSIM parameter check (Pclm) at ss and -30 C. signoff's
  own .spiceinit sets ng_nomodcheck, so design runs outside it must set the same.

Model, flow and datasheet
-------------------------

- **Model noise 0.54% low.** The first model left out the path by which the DAC's
  cascode bias leg and the core reach the sinks through icas and the cascode line.
  That path is now a source of its own (bias feed), and the model agrees with .noise of
  the whole circuit to 0.11% at tt.
- **Sweeps a second a point.** Under signoff's ``ngbehavior=hsa`` every ``.dc`` point
  is a full operating point of about 1.3 s. The model bench finds the comparator's
  threshold by a bisection of ten operating points, not by a sweep.
- **Process samples stopped outside signoff.** With the model check on, four of the
  first ten process samples stopped on a negative Pclm in the core's narrow
  pfet_01v8. signoff runs with ``ng_nomodcheck``, so every sample runs there.
- **Derate lost after synthesis.** The flow writes its own SDC after synthesis, and
  ``write_sdc`` drops ``set_timing_derate``, so every later repair ran without the 5%
  derate. ``flow/rc_derate.tcl``, sourced with the layer parasitics at every step,
  applies the derate lines of the source SDC again.
- **Stale violation count.** With the last iteration's count missing from the route
  log, the flow script read an earlier iteration's. It now fails unless the count
  follows the last iteration.
- **Figures dropped from the datasheet table.** The table generator silently left out
  a figure at a corner where its row is not held, and the cell read "not run". It now
  stops with an error naming the row and the corner.
- **Model that could hardly fail.** The first model summed the unit's noise from
  ngspice's per-device .noise of the same unit at the same output, so about 98% of its
  power was the circuit's own figure, and model_noise read 0.11%. The model now builds
  each sink's noise from its equations. Each device's density comes from that device
  alone at its operating point, and the degeneration, the source resistors and the
  gate line go through their formulas.
- **Device alone off its array current.** The first device-alone deck biased each
  device from the vgs, vds and vbs that ngspice reports, and its current came out
  0.26% off. The kit's devices have inner source and drain nodes, so the reported
  voltages miss the contact drop. The deck now takes the array's node voltages.
- **Flicker part not written.** ``wrdata`` cannot name noise vectors whose names hold
  dots, so the device deck writes a raw file and the bench reads that.
- **Includes in a nested file.** ``$ROOT`` is not expanded in a file that a deck
  includes, so the model's block fixture uses relative includes.

Settling before settle falls
----------------------------

- **0.45% left when the bypass opened.** At fs, 85 C and 1.62 V every output was still
  0.45% below its operating point when settle fell 10 us after enable (0.35% at ss,
  85 C, 1.62 V, and 0.15% at sf), and that error decays only with R_f C_f, near 1 ms.
  The last part of the approach was the core's own loop, with a time constant near
  1.5 us. vbp carries the gate capacitance of about 180 PMOS units (the DAC, the
  core's mirror and the comparator's bias) and is driven by the mirror's gm at 5 uA a
  branch, which the positive loop gain of 0.5 slows by half again. The core now runs
  at 10 uA a branch, with every device doubled and its resistors halved, so every
  node voltage and the current of each mirror unit stay as they were. The error fell
  to 0.034% at fs, 85 C, 1.62 V (``signoff sim`` of the settle deck, schematic core).
- **Slower start at the slow corner.** With the core doubled but the kick devices
  unchanged, the larger vbp capacitance took longer to pull down, and the error when
  settle fell rose from 0.048 to 0.071% at the slow corner. The kick devices were
  doubled with the core (0.84/10), and the error fell to 0.026%.
- **Ringing read as a settling error.** The first crossed run of the settle deck with
  every block extracted read 0.137% at sf, 1.98 V, -30 C when settle fell, against the
  0.1% target. The outputs' node voltages, vgf, vgm and vcas lay within 0.01 mV of the
  operating point at that moment, and the output current read 0.13% high at one time
  point and 0.14% low at another run's last point. A single time point of a source's
  current carries the integration's ringing. The deck now averages each output's
  current over the last 0.5 us before settle falls, which reads 0.0047% at that crossing.

Comparator for a faster search
------------------------------

These were met while resizing and drawing fq_comparator, on its own bench and in the
function deck.

- **Degenerated diode in triode.** With source resistors under the diode and copy, the
  old cascode bias left the diode 0.09 V of drain. The bias device was narrowed and
  lengthened (0.42/8), so casc sits low enough for both to stay saturated.
- **Slow sense node.** The common-gate input's own gain was low, so the tester's
  50 pF reached sense as about 220 fF and slowed every decision. A cascode (XMCK) on
  the input keeps it off.
- **Bias coupling returned sixteenfold.** The clamp and cascode gates shared cgate's
  diode, which the input device mirrors 16 to 1, so charge coupled from sense came back
  sixteen times over as pad current. Those gates now have a diode and a bias leg of
  their own.
- **Input device at the edge of saturation.** Under its new cascode the input device
  kept 0.11 V of drain. A longer XRK puts its drain 0.2 V above the pad.
- **Threshold -0.16% at the slow corner.** The mirror sat near triode. The longer
  cascode bias device brought it to -0.07%.
- **Longer input device was slower.** XMCG at L = 2 or 4 added more drain junction
  than it bought in gain, so it stays at L = 1.
- **Extracted comparator oscillated at the fast corner.** The inverter chain's tracks
  ran beside the sense and bias tracks. The tracks and their risers were reordered.
- **87 fF of wiring on sense.** sense now takes a short track in the middle channel,
  20 fF extracted.
- **Decision timed from the trip point.** The step bench's operating point took the
  dc value at the trip point, so the first decision read too fast. The dc value is
  now the low step.
- **Bisection lost its bounds.** Vectors made by ``let`` vanish at each ``op``, so the
  bounds are kept in ``set`` variables.
- **DRC.** An mcon without li under the tie contacts, tap rows too narrow for
  licon.7, and NMOS devices too far from a substrate tie (LU.2) were fixed with li
  under the contacts, 0.5 um tap rows and a tap row above the NMOS devices.
- **1 MHz not reached.** With the comparator deciding in under 1 us, the search was
  still wrong at 1 MHz at tt and from 500 kHz at slow. At the sampling edge vgf had
  not reached its value for the trial code, because the master charges C_f through the
  bypass with a time constant of 0.6 to 1.1 us. The datasheet states 200 kHz, the
  highest clock at which the code is right at every corner.

Drawn DAC and core
------------------

- **met1 and met2 spacing in the DAC.** The switch strips landed 0.11 um from the base
  cascode's drain strips on the iout track. The switch pitch is now the cascode finger
  pitch, offset by half.
- **mcon not covered by li (ct.4).** The li on the DAC's vdd spine was extended past
  the mcon.
- **met1 area in the core.** The strap on the shared middle strip of the 0.42/20
  pull-up pair was below the minimum area, and was lengthened.
- **Empty leg currents.** The DNL bench's first run printed no leg currents, because
  each operating point drops the vectors of the one before. The values are carried in
  string variables.
- **DNL row at tt only.** ``samples = 10`` alone ran at the typical corner. The row
  names its three corners, as the trim row does.

Test-mode exit, valid flag and clock rating
-------------------------------------------

- **Comparator legs moved the core's lines at the exit.** The comparator's two bias
  legs were switched at their sources by tmode, so leaving test mode released their
  gate charge into vbp and vbpc, which feed every DAC leg and the master. With settle
  falling 0.2 to 2 us after tmode, the new exit-lag cases of the settle deck read 0.30
  to 0.67% at tt, 50 us after the exit (schematic core and DAC, the other blocks
  extracted). The legs now draw their current in both modes and are steered at their
  drains, and the same cases read 0.012 to 0.021% at tt and 0.011 to 0.025% at slow.
- **Cascode in triode without the source switch.** With the source switch removed,
  legs of five core units carried 1.1 uA instead of about 0.9 uA, because the switch
  had dropped 17 to 20 mV across L = 8 devices in weak inversion. clampg rose to
  1.31 V at slow and the first leg's cascode left saturation (Vds 47 mV against a Vdsat
  of 146 mV), so its source moved 50 mV between the modes. The legs are now four
  units each, which restores the old currents and levels.
- **Wiring coupling to vbp and vbpc.** With the legs steered, the extracted
  comparator still moved vbp by 3 mV and vbpc by 4.7 mV at the exit. tmodeb coupled
  4.5 fF into vbp and the mirror gate 3.6 fF into vbpc on neighbouring tracks. vbp and
  vbpc now run between the vdd track and a vss shield, and both couplings are under
  0.4 fF.
- **Testbench did not compile with the new port.** The logic testbench connects the
  search with ``.*``, which found no valid. The testbench declares it.
- **Restart case blind to a miscounted edge.** The first restart case used a
  comparator stuck high, which overrides the sleeping comparator, so it could not
  catch a flag that counted the edge that only loads bit 5. The case now loses the
  pad current while the comparator is still asleep at that edge, and a copy of the
  RTL that counts that edge fails it.
- **200 kHz rated from one pad current a corner.** The first tclk sweep ran each
  corner at the one pad current of the function deck, whose trials all stood far from
  their boundaries. With pad currents 0.15% from the code 16, 32 and 48 currents, and
  the comparator's first mirror, the code differed from the one at 100 kHz from
  125 kHz at slow and from 150 kHz at tt, because the gate line had not settled to
  within 0.15% when the trial was read. With the final, larger mirror the sweep holds
  at 125 kHz at every corner and fails at 150 kHz at slow, so the rating is 125 kHz.
- **CI over its CPU aim.** With the searches at 125 kHz instead of 200 kHz and the
  four exit-lag cases, two CI runs took 151.8 and 160.7 CPU-minutes against an aim of
  150. The search deck now enters test mode 7 us earlier and limits its step to 250 ns
  instead of 100 ns (the trim figures at slow were unchanged to 0.001%), the exit-lag
  cases run at a 100 ns step (within 0.0003% of the 50 ns figures at tt), and the
  function deck reads its outputs 20 us after the exit instead of 50. The next run
  took 117.5 CPU-minutes. The same trim run measured 1 min 58 s and 2 min 38 s of CPU
  at two times on this machine, so part of the difference is the host's load.
- **Electrical table refused a repeated figure.** The settle deck prints
  settle.exit_lag_pct once for each lag, and signoff judges each, but the table
  generator treated a second figure of a row at one corner as a garbled table. It
  now keeps every figure and shows the worst.
- **Comparator threshold outside 0.5% at three sigma.** Fifty samples at slow gave a
  mean of -0.089% and a sigma of 0.159%, so mean minus three sigma reached -0.567%,
  while the ten CI samples stayed within 0.37%. The diode and copy pair (two 80/10
  fingers a side) and its source strips set the sigma. They are now four 56/14
  fingers a side (the same W/L, so tin keeps its level) on strips of four times the
  area, and the sigma is 0.067 to 0.073%.
- **Latch-up rule on the wider mirror row.** Magic's LU.3 flagged the first dummy of
  the resized mirror: a 14.6 um finger stood more than 15 um from the tap column on
  its far side, whose column after the cascode was only 16 um tall. Each tap column
  now reaches as high as the device after it.
- **Extracted comparator oscillated at fast after the resize.** The down decision read
  280 ns while sense swung 0.5 to 1.3 V every 0.75 us. The wider row had lengthened
  stage1's bottom-channel track beside clampg and raised their coupling from 2.4 to
  3.9 fF. vdd now runs between them, and the coupling is 0.37 fF.

Per-channel trim array
----------------------

- **Scaled fingers fell short of their share.** With the bottom halves scaled in width
  from a base half (3.1, 1.55 and 0.775 um against 12.4 um), the kit's narrow-device
  bins left the fingers 4.5 to 10% short, and chtrim's DNL was already 0.40 steps at tt
  with no mismatch. Each finger's width is now set by operating points at tt so that
  its source sits at the base's 0.1 V (3.44, 1.87, 1.0 and 0.945 um), and the DNL
  without mismatch is 0.08 to 0.19 steps over the three corners.
- **LVS: two extra resistors and a floating net.** The dummy columns first drew a
  finger strip that the schematic's dummy does not have. The dummies now draw only the
  base strip.
- **chtrim judged its samples at tt alone.** A row with samples and no corners list
  drew its mismatch at the typical corner only. Both chtrim rows now name tt, slow and
  fast.
- **chtrim deck errors.** ngspice's compose of a list variable failed, node names built
  from two variables were not parsed, and quotes in an echo ended up in the figure
  names. The deck reads lists back with foreach, names its nodes outright and puts the
  channel index at the end of each figure name.
- **A run folder rerun by hand disagreed with signoff.** ngspice run directly on a
  signoff deck gave a DNL of 0.2249 against 0.2298, because signoff's own start-up
  settings (ngbehavior=hsa) were missing. Figures and timings are taken through
  ``signoff sim`` only.
- **The crosstalk bench voided its first run.** Its stop time was a vector made
  before the transient, which stayed in the operating point's plot, so the measure at
  the end of the run found nothing. The stop time is now a control variable.
- **A trim search at the tested word picks the wrong code.** The operating-point
  search trims the mean of the eight outputs to 20 uA, so a deck that set every
  channel to 0111 before the search would have found a code about 15% low. The benches
  search at 0000, as the tester does, then apply the word and check that the mean
  output sits within half a step of its nominal ratio.
- **The model read the new array wrong.** Its map of the extracted array expected one
  cascode and two bottom fingers under each unit's drain, and failed on the master,
  whose base and 4 uA finger each have a cascode on vcas. A unit is now a set of legs,
  each a cascode with its bottom devices, and the legs that conduct at the operating
  point are summed: own noise in power, the gate and bias lines in amplitude. The
  operating-point deck also printed the transfer units' drain by its inner name,
  which is a port of the array. The model bench gives 1.75% against the circuit at
  tt.
- **The gate line settled too late at slow.** The two transfer units and the larger
  units put about 59 pF on vgf at tt against 47 pF before, and at slow every output
  was still 0.133% off (0.118% on the schematic) when settle fell 10 us after enable,
  against 0.1%. C_f's sixteen capacitors went from L = 20 to L = 14 um (41 to 29 pF),
  which brings the line back to about 47 pF and the filter's corner back near 130 Hz
  at tt. The same run then read 0.010% at slow.

Output clamps
-------------

- **A detector gated by vcas leaked.** A clamp whose detector had its gate on the
  cascode line and its source on out was already partly on at 0.5 V and pushed
  9.3 nA into the output at fast (W/L 0.42/8), against 2 nA allowed, and a
  pfet_01v8_lvt output device leaked 49 to 87 nA with its gate at vdd. The detector
  now senses out at its gate, and the output device is an NMOS from vdd whose gate sits
  below out while the clamp is off.
- **The cascode replica's source is no reference.** Referenced to it, the clamp
  switched on at 0.61 V at fast and 15 us late at slow, because that node sits at
  0.29 V at slow and 0.44 V at fast as icas follows the DAC code and R_b the resistor
  corner. A stack of two low-threshold devices now holds the reference near vgm/2,
  and vgm stays between 0.82 and 0.86 V at every corner.
- **Ringing in the collapse bench.** With the trapezoidal rule, successive points of a
  sense source's current alternated by up to 0.3% after the load was cut, more than
  the row allows. The deck integrates with Gear.
- **Overshoot against speed.** A capacitor on the detector node stopped 43 to 72 mV of
  overshoot at tt and fast on the schematic, but the extracted clamp then took 4 to
  7 us to engage at slow, and the cut read 0.96 to 1.5%. The capacitor was dropped,
  the detector node kept short, a level-shift diode added and the output device made
  the shortest gate.
- **Late channel supply at slow.** The mirror's gate biased about 10 us after
  power-up, so the clamp engaged only as settle fell, and vgf ended 1.4 mV off vgm.
  A shorter mirror (L = 0.5 um, four equal fingers) brought it to -0.02 mV.
- **Unequal mirror fingers.** Fingers of 0.42 and 1.26 um gave 1.15 : 1 instead of
  3 : 1 in weak inversion. The copies are equal fingers on one diffusion.
- **A parameter named ln** stopped the deck with an expression error, because ngspice
  reads it as the logarithm. It was renamed.

Benches and CPU time
--------------------

- **Compliance cost 27 CPU-minutes for three words.** Each word ran its own search and
  swept the eight outputs one after another (136 operating points). One run now
  searches once and, for each word, sweeps the eight outputs together, which in DC
  gives each output the current it has alone, since they share only gate lines. The
  figures agree with the one-output sweeps within 3 ppm, and the run at slow takes
  about 4 minutes instead of 8 to 14 per word.
- **A message read as a figure.** A word check's message held "tc = 8", and signoff
  recorded a figure tc. Messages now hold no "name = value".
- **A copied tree with capitals lost the logic.** ngspice lowercases the d_cosim model
  line, including its path to the compiled search, so a copy of the project under a
  folder with capital letters lost its path and the search never ran. The project's
  path must be in lower case.
- **The settle deck at slow took 14 minutes.** Its first five cases ran at a 50 ns
  step. At 100 ns, as the exit-lag cases already ran, the run at slow took 11.8
  minutes, every percentage moved by at most 0.003 points and every settling time by
  under 0.03 us (release after enable 0.1332 against 0.1319% on the array of that
  time).
- **The model bench failed in CI once the clamps were drawn.** Its map of the array
  took any transistor from an output to a node with other transistors on it for a
  leg, and the clamp's output device, from vdd to out, made vdd look like a cascode's
  source with the other clamps' output devices under it. The run stopped with "no
  source resistor", so model_noise was not measured and the settle_pin_on_en fault
  could catch nothing. A leg's bottom devices must now have their gates on vgf or
  vgm, and a flat test case holds two clamp output devices. The model then read
  1.99% from the circuit at tt.
- **The startup bench timed out in CI.** The core's 10 ms supply ramp simulates the
  whole array as the DAC's load, and with the trim fingers and clamps a run takes
  about 8 minutes of CPU. With a crossed run sharing the machine all three runs passed
  the bench's 10-minute time-out, so the startup row was not measured and fraquil
  ended in SIGNOFF FAIL. The time-out is now 30 minutes. ``signoff sim`` of the
  startup bench at tt, slow and fast then met the row (1.88, 4.02 and 3.51 us) in
  7 min 40 s.
- **KLU helps the search, not the settle deck.** ``.options klu`` halved the model's
  operating-point decks, took 13 s off each chtrim run and cut the compliance run at
  slow from 6.4 to 3.8 minutes, with the same figures. The function deck at tt took
  7.4 CPU-minutes with it against 12.7 without, and the trim search 2 min 46 s against
  3 min 38 s. The settle deck gained nothing (13.8 against 14.2 minutes at slow), so
  it keeps the default solver. Every deck that runs .noise keeps it too, because KLU
  breaks .noise.
- **The unit tests could not import gdstk on a fresh machine.** The array's floorplan
  test imports the array's layout script, which imports gdstk, but only the GDS rule
  installed gdstk, and the unit tests run before it. ``.ci/run`` on a fresh clone
  stopped at pytest's collection with "No module named gdstk". ``make deps`` now
  installs gdstk with pytest and matplotlib.
