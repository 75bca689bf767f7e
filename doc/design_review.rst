Design review
=============

The plan was reviewed against the specification before any circuit was designed.
The reviewers worked concrete cases through it by hand and from the kit's model
files: headroom, range, stability and start-up at the worst corner, the search's
sequences, and the CPU time of the longest run. Nothing was simulated for the
review. Nine faults remained after merging duplicates, and each was fixed in the
plan. The table keeps the failing case, the fix, and the bench or test that covers
the fix in this design.

The first cut was then reviewed against the specification and the plan in the same
way, with three short decks run at tt, and its crossed corners were run on the
schematic. Five more faults were found (R10 to R14), and each was fixed in the
design or its benches. Their figures are from the schematic, with the array's
working netlist at the time of the run, and name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At tt with the target between codes 27 and 28, a copy below the pad current
       pulls the pad down and the tester's 50 pF stores the wrong decision; the next
       step above target recharges it with 0.13 uA, the bit reads low, and the search
       ends at code 31 (+4.4%).
     - A clamp holds the common-gate device in saturation whatever the decision, so
       the pad voltage never moves.
     - ``benches/comparator_step.sp`` steps the copy across the pad current in both
       directions with the DAC's half-unit leg (0.27 to 0.37% either side) and reports
       both decision times and the pad excursion (``make comparator``, see R13). The
       function and trim benches carry 50 pF and 10 MOhm on the pad. A target placed
       exactly between two codes is not forced in the whole-circuit benches, since the
       code is set by the core current.
   * - R2
     - high
     - At the fast corner near code 6 the step is 1.72%. A search that keeps a bit
       while the copy is below the pad current ends 0 to 1 step low, and the budget
       sums to 3.3% (3.5% near code 0).
     - A half-unit DAC leg, off during the search and on once it is done and in
       normal mode, centres the result within half a step.
     - The logic bench (``benches/logic/fq_trim_sar_tb.sv``) checks the rounded
       result for three thresholds inside each of the 64 steps, and the leg's state
       in every period of each search. The trim row at the fast corner. The yield
       model is not built yet.
   * - R3
     - medium
     - The kit's mismatch constants apply to each device, so a pair differs by
       sqrt(2) more than the plan assumed: 0.71% at 3 sigma for the units, 0.62 to
       0.99% for a pfet_01v8 copy of 400 um2.
     - Degenerated units (bottom device about 200 um2, source resistors about
       300 um2) and PMOS copy and diode of about 800 um2 each.
     - Trim row with 10 fixed-seed samples at each corner. The model's mismatch
       sigmas are not built yet.
   * - R4
     - high
     - At the slow corner a pfet_01v8 diode on the test unit leaves its drain at 0.39
       to 0.49 V, where the node balances while the inverter trips near 0.7 V; the
       threshold error reaches 0.9 to 2.5%.
     - The comparator's diode and copy are cascoded pfet_01v8_lvt, and the first
       inverter is sized to trip near the balance voltage.
     - ``benches/comparator_dc.sp`` gives the threshold error at each corner
       (``make comparator``). The function row at every corner.
   * - R5
     - medium
     - Uncascoded DAC legs see the supply on their drains; trimmed at 1.8 V and
       measured at 1.98 V they move 0.9% against a 0.3% share.
     - Every DAC leg is cascoded from the core's cascode line, and so is the core
       mirror.
     - Trim row, whose windows at 1.62 and 1.98 V follow the search at 1.8 V.
   * - R6
     - medium
     - The leakage budget read 1 mV as 0.1% of current, where it is 0.5 to 1%. At the
       fast corner 50 pA through 21.9 MOhm drops 1.1 mV with a time constant near
       0.9 ms, which a 150 us transient does not see.
     - Leakage into vgf stays under 5 pA at 85 C, the disable pull-down acts on vgm
       through the closed bypass, and the settle rows take their final values from
       the normal-mode operating point.
     - The settle bench reads its final values from the operating point. Every
       static bench prints ``filter_offset_mv``, the drop across R_f at its
       operating point, which is the leakage drop (the fast corner is the worst).
   * - R7
     - high
     - The kit's thermal noise model gives the undegenerated bottom device an excess
       factor near 2.3, so it alone makes 8.4 nA (9.2 nA at 85 C) and the total
       reaches 9.6 to 10.3 nA.
     - Source degeneration with res_high_po at gm Rs near 1. The noise bench runs at
       the code that the search finds at its corner.
     - Noise row at every corner (``benches/noise.py``: the search, then .noise of
       each output). The model's noise agreement is not built yet.
   * - R8
     - medium
     - At ss and -30 C the core's PMOS diode branch needs 1.45 to 1.6 V of 1.62 V, a
       self-biased PMOS cascode about 2.4 V, and a long pfet_01v8 channel load puts
       the outputs at 0.31 to 0.41 V.
     - Headroom summed for every branch at the slow corner, low-voltage cascodes or
       pfet_01v8_lvt in the core mirror, and a pfet_01v8_lvt diode as the bench's
       channel load.
     - Compliance row at the slow corner. The operating-point report of every
       device's margin above Vdsat at the slow corner is not built yet.
   * - R9
     - medium
     - Operating points taken after the search cannot rely on the logic's state, and
       the 25 MOhm node can converge to hundreds of volts, or a failed .op can fall
       back to a transient; a wrong code or gate voltage is then read silently.
     - The found code reaches the DAC through code_in with tmode low, and every bench
       that uses the filter fails when vgf is more than 1 mV from vgm in normal mode
       or a filter node leaves the rails.
     - The trim bench loads the found code into code_in through the configuration
       register model in one transient. The function, trim, noise, compliance,
       ripple, settle and gm benches withhold their figure when the filter check
       fails, and ``tests/test_fqbench.py`` covers the check in the command benches.
   * - R10
     - high
     - At tt, code 28, the tester drops tmode and settle together. The comparator
       powers down, tout falls from 1.12 V to 0 V, and the test unit's bottom device
       leaves saturation and pulls about 0.26 pC from vgf while the bypass is open.
       Every output reads -2.9% and recovers with R_f C_f near 1.1 ms. The function
       and trim benches hid it by holding settle 10 us past tmode.
     - Outside test mode the comparator steers tin to a diode of its own
       (pfet_01v8_lvt 30/1 behind a pfet_01v8 switch on tmode), so the test unit stays
       saturated at its own current in both modes. tin moves by +0.012, -0.011 and
       +0.029 V between the modes at tt, slow and fast, and the unit's current by
       under 0.001%. The normal-mode supply current grows by the test unit's 20 uA.
       The rounding leg now turns on once the search is done, while settle is still
       high, so leaving test mode does not move the master either.
     - The settle bench's exit case (``tmode_exit_us``, own row settle_tmode_exit,
       20 us): test mode at the trimmed code, tmode and settle falling together, final
       value from the normal-mode operating point. ``signoff sim`` gave 0 us at tt,
       slow and fast, with largest departures of 0.073, 0.060 and 0.064%. The same
       case on the first cut's comparator read 60 us, the whole window, with a
       largest departure of 2.3% at tt. The function and trim benches drop settle
       with tmode: function 0.244, 0.227 and 0.245% at tt, slow and fast (27 C), trim
       at worst 1.21, 0.98 and 0.93% over 10 samples. ``comparator_dc`` prints tin and
       the unit's current in both modes. supply_current at tt: 64.0 uA.
   * - R11
     - medium
     - At tt, target code 28, tmode drops after the first tclk edge of a search and
       returns 1 us before the next. The comparator needs 4.2 us to wake, cmp still
       reads low, bit 5 is kept and the search ends at code 32 (+5.0%) with done
       high.
     - A low tmode with done low clears the trial and the probe at once, without a
       clock edge, because no edge need fall while tmode is low. The first edge
       after any entry only loads bit 5, and the comparator has a whole period.
     - The logic bench drops tmode 1 us after edge 1, 3 or 6 of a search and raises
       it 1 us before the next, with a comparator model that reads low until 4.2 us
       after tmode rises, and checks that the search ends on 28 with done high
       (0 failures; the first cut's RTL ends on 32 and 29). The whole circuit at tt
       with the same pattern (the function deck with tmode low from 11 to 19 us, run
       once outside the benches) found code 28, error 0.244%.
   * - R12
     - low
     - The slow and fast benches searched or trimmed at the corner's temperature
       (noise found code 55 at slow and 6 at fast, against 40 and 14 at 27 C), so
       every figure was taken at 20.0 uA. A chip trimmed at 27 C carries 17.2 uA at
       -30 C and 22.7 uA at 85 C, which no document stated.
     - Every bench that needs a code finds it at 27 C and 1.8 V, as the tester does,
       and then simulates at its corner (``benches/dc_trim.script`` for compliance,
       ripple, settle, idd, gm and the comparator records, the search transient at
       27 C and 1.8 V for noise). Each prints the code and the corner's mean output
       current.
     - ``signoff sim`` of settle and noise: codes 28, 40 and 14, corner currents
       20.05, 17.22 and 22.74 uA (-13.8% at slow and +14.0% at fast against the
       current at 27 C). The datasheet that states the drift is not written yet.
   * - R13
     - low
     - comparator_dc, comparator_step, startup and loop loaded their block with
       stand-ins copied from an earlier array unit (cascode W 16 against 8, cascode
       reference 4/1 and 60 kOhm against 2/1 and 72 kOhm) and a single W 60 mirror
       device, which was 13 to 16% weaker than twenty 3/8 units. The threshold and
       decision-time records belonged to that older design.
     - The comparator decks run the real core, DAC and array at the code trimmed at
       27 C, sense the test current between the test unit and the comparator, and
       step it with the DAC's own half-unit leg, with the pad halfway between the two
       test currents. startup and loop load the DAC with the real array.
     - ``make comparator`` at tt, slow and fast: threshold error -0.009,
       +0.034 and -0.046%; decision time up and down 3.46 and 3.60, 4.46 and 3.37,
       2.88 and 3.66 us for steps of 0.30, 0.27 and 0.37%; pad movement 4.8, 4.2 and
       5.1 mV. The stand-in records were +0.014, +0.057 and -0.061%, and 2.08 and
       2.22, 1.89 and 1.81, 2.18 and 2.78 us for steps of 0.5%. startup settles in 4.47, 1.93
       and 5.39 us and the loop's peak gain is 0.518, 0.506 and 0.533.
   * - R14
     - medium
     - The kit's res_xhigh_po body is a behavioural resistor, which ngspice treats as
       noiseless, so the noise row left out R_f's thermal noise (about 0.24 nA at tt
       from a plain-resistor swap).
     - The noise bench measures R_f at its corner on a separate copy of its
       segments, read from the array's netlist, sets a plain resistor to that value,
       and shorts it by a 0 V source whose current a CCCS copies between vgm and vgf,
       with no DC effect. It prints the worst output with and without it, and the row
       takes the figure with it.
     - Noise row, ``signoff sim`` at tt, slow and fast: 5.052, 4.365 and 5.824 nA
       without R_f's noise, 5.058, 4.369 and 5.832 nA with it (R_f 25.8, 29.7 and
       21.9 MOhm). ``tests/test_fqbench.py`` covers the segment reader and the
       noise readings.

Review of the changed plan
--------------------------

The repairs above changed the plan in four places: the rounding leg turns on at done,
the search is cleared without a clock on any entry into test mode, the test unit has
a diode of its own in normal mode, and the array is drawn (one serpentine R_f, C_f in
four rows, three source-resistor strips a finger, one row of 22 columns with each
unit's two fingers mirrored about its centre). One reviewer who had no part in the
design read the specification, the plan and a description of these changes, and
worked cases by hand, from the kit's model files and with a small behavioural model
of the search. Nothing was simulated for the review. It reported six findings.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - high (reported)
     - Read as a pfet_01v8 switch between the diode and tin, the switch's source
       would sit one low-threshold diode drop below vdd, and at ss, -30 C and 1.62 V
       it would pass 40 to 170 nA instead of 20 uA. The test unit would leave
       saturation and the fault of R10 would return.
     - None needed. The switch (XPKS) already sits between vdd and the diode's
       source, with its gate driven from tmode, so its Vsg is the full supply. The
       description given for the review did not say which side it was on.
     - settle_tmode_exit at tt, slow and fast (0 us), and ``comparator_dc``, which
       prints tin and the unit's current in both modes.
   * - R16
     - medium
     - With settle low during the search, each trial reaches vgf through
       R_f C_f (about 1 ms), and the behavioural model ends at code 48 instead of 28
       (+25%). If settle falls on the edge that raises done, the half-unit step has
       not passed the bypass and every output is off by up to 0.81% for about 1.8 ms.
     - The tester holds settle high from the entry into test mode until it drops
       settle together with tmode, at least 5 us (half a tclk period) after done
       rises. The README's trim sequence states it.
     - The function and trim benches hold settle high through the search and drop it
       with tmode 10 us and 5 us after done.
   * - R17
     - low
     - Trim, leave test mode, then enter it again without a trst_n pulse. No search
       runs, because done is already high, and the DAC keeps the old code with the
       rounding leg on.
     - Kept as designed, because the result must survive the exit for the chip's
       configuration register. A new search starts with a trst_n pulse, which the
       trim sequence states.
     - The logic bench's case of a second entry without reset checks that the result
       and done are kept.
   * - R18
     - low
     - tmode rising, or trst_n released, within the flops' recovery time before a
       tclk edge (0.19 to 0.54 ns for the kit's dfrtp_1 at the fast corner) can
       resolve the trial and probe flops differently, and the result can be 32 codes
       low with done high. tmode falling within clock-to-output of the edge that sets
       done clears the trial.
     - The tester changes tmode and trst_n at least 100 ns away from a rising tclk
       edge, which the trim sequence states. The logic is not changed.
     - Not covered by a bench. The function bench changes tmode and trst_n 5 to 8 us
       away from a rising edge; its drop of tmode coincides with an edge after done,
       where the clear is held off by done.
   * - R19
     - low
     - The kit's res_high_po body mismatch is 3.55% um, not the plan's 2.06% um, so a
       unit pair comes to about 0.22 to 0.24% sigma against the 0.2% target, and the
       trim sum to about 2.8% of the 3% row.
     - None in the circuit. The trim row's fixed-seed samples carry the kit's own
       mismatch.
     - The trim row with 10 samples at each corner, and ``make mismatch`` with 50
       samples at the fast corner (doc/corners.rst).
   * - R20
     - low
     - The row of units cancels linear gradients only. The 200 uA of the ten units
       returns along the vss rail, whose drop curves the same way from either feed.
       With the 1.4 um met1 rail as first drawn, the middle sinks sat about 0.5 mV
       above the test unit, an offset near 0.2% that no bench sees, because the
       extraction is of capacitance only.
     - The rail is widened to 7.4 um of met1 and doubled by a 7.2 um met2 strap with
       via1 rows along its length, which brings the estimate below 0.05 mV (0.02%).
       The test unit stays at the ends of the row next to the master.
     - Hand estimate only. Magic's resistance extraction of the array crashed
       (``signoff sim`` with parasitics = "rc", exit -11), so no bench sees the rail's
       resistance.

Review of the whole specification
---------------------------------

With the model, the flow and the datasheet in place, one reviewer read every
netlist, the search's RTL, most benches, the model and its bench, the array's layout
script and the datasheet, by reading only. The function deck was run separately at tt
with tclk periods of 3, 2 and 1 us, and the settle deck at four crossings. Five
findings remained. Their fixes came with the drawing of the core, the DAC and the
comparator, so the figures below are from the extracted blocks unless a row says
otherwise, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - high
     - model_noise read 0.11% because about 98% of the model's noise power was
       copied from ngspice's per-device .noise of the same unit at the same output.
       An error in the unit's noise or bias would have moved model and circuit
       together, so the row could hardly fail.
     - The model builds each sink's noise from its equations. Each device's drain
       current density comes from a deck with that device alone at its operating
       point, and goes through the degeneration 1/|1 + gm'Z_s|^2. The source
       resistors' 4kT/R_s goes through (gm'R_s/(1 + gm'R_s))^2, and the cascode, the
       cascode bias line and the gate line (master, DAC, core and R_f through the
       one-pole filter) have their own terms. gm, gds, R_s and I_d come from operating
       points. No .noise of the unit, the array or the whole circuit is read.
     - model_noise at tt. The model bench at tt (``signoff sim`` with the DAC, the
       comparator and the array extracted) gave 4.98 nA against 5.05 nA, 1.49%.
       ``tests/test_model.py`` has the known answer for a degenerated source (gm 200 uS,
       R_s 5 kOhm, gamma 2.3) and a case at gm R_s = 2 that catches swapped factors.
       The planted fault settle_pin_on_en still fails the row (32%).
   * - R22
     - medium
     - Hot, low-supply crossings. At fs, 85 C and 1.62 V every output was still
       0.45% below its operating point when settle fell 10 us after enable (0.35% at
       ss and 0.15% at sf, both at 85 C and 1.62 V), and that error decays only with
       R_f C_f, near 1 ms. The last part of the approach was the core's own loop,
       near 1.5 us, with about 180 PMOS units' gate capacitance on vbp.
     - The core runs at 10 uA a branch with every device doubled and its resistors
       halved, so node voltages and the current of each mirror unit are unchanged,
       and the kick devices are doubled with it. The error at that crossing fell to
       0.007% (schematic core, ``signoff sim`` of the settle deck).
     - The settle deck prints each case's worst output error at the moment settle
       falls, and three own rows (settle_release_enable, settle_release_ramp_1us,
       settle_release_ramp_100us) hold it to 0.1% at every corner. The settle deck
       is in ``make crossed``: with every block extracted the error when settle falls
       is 0.047% at worst over the fourteen crossings (doc/corners.rst).
   * - R23
     - medium
     - tt, function deck with tclk at 500 kHz and at 1 MHz: the search ended at
       code 32 (+5.2%) with done high. The comparator's 2 x 8000 um2 diode and copy put
       about 130 pF on the mirror gate and decided in 2.9 to 4.5 us.
     - The diode and copy are two 80/10 pfet_01v8_lvt fingers a side on about
       7.9 kOhm of res_high_po, which takes a share of the matching and brings the
       mirror gate to about 15 pF. A cascode on the common-gate input keeps the
       tester's 50 pF off sense. The comparator alone now decides a half-step in 0.66
       to 0.96 us, extracted. The search is then limited by the gate line, which the
       master charges through the closed bypass with a time constant of 0.6 us at tt
       and 1.1 us at slow, so 1 MHz is not reached. The datasheet states 200 kHz.
     - ``make tclk`` (doc/corners.rst, Tester clock sweep): the code is right at
       every corner up to 200 kHz and wrong at slow from 500 kHz. The function rows ran
       at 200 kHz until the pad-current sweep of R28 lowered the rating to 125 kHz.
       The comparator's own configuration holds its threshold error within 0.5% at
       every corner with ten fixed-seed samples and reports its decision times.
   * - R24
     - low
     - The settle deck's exit cases ran without the logic and with code_in already at
       the found code, while the written procedure loaded the configuration register
       after leaving test mode, so on a chip the DAC would first return to the
       register's old value as the bypass opened.
     - The procedure loads the register with code_out before tmode falls, so the exit
       changes no code.
     - The function deck holds a register of kit flip-flops, reset to code 32 at
       power-up and loaded by a strobe 5 us after done, and gives no figure unless the
       register holds the found code at the exit.
   * - R25
     - low
     - The tester kept drawing 20 uA from the pad while tmode fell. The comparator
       powered down, the input device turned off and the pad was pulled below vss
       until its junctions conducted, near -0.53 V in the function deck at tt,
       injecting current into the substrate near the filter node.
     - A 4/0.5 nfet_01v8 holds the pad at vss while tmode is low. It leaks 10 pA in
       test mode at the fast corner, far below the threshold's resolution. The
       procedure also asks the tester to let go first.
     - The function deck's tester holds the pad current through the exit and lets go
       3 us later. It prints the pad's lowest voltage (function.pad_min_mv) and the
       largest output departure after the exit (function.exit_departure_pct). In the
       CI run of e019ffe they read -10.2, -12.0 and -9.0 mV and 0.098, 0.131 and
       0.078% at tt, slow and fast. A copy with the pad switch removed read -528 mV at
       tt (``signoff sim`` of the function deck).

Review of the drawn blocks
--------------------------

With the core, the DAC and the comparator drawn, one reviewer read every netlist, the
RTL, most benches, the model and the sign-off configurations, and ran two decks at tt
on the schematic. Separately, with every block extracted, the function deck ran at
200 kHz at the fourteen crossings, at the slow corner (27 C) with the pad current
swept across the bit-5 boundary at 100 and 200 kHz, and a deck shorted one output for
100 us at tt. Four findings remained. R27 belongs to the output clamps, which came
with the per-channel trim array. The other three were repaired with the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - high
     - tt, code 28, test mode left with settle falling after tmode. The comparator's
       bias legs were switched at their sources by tmode and released their gate
       charge into vbp and vbpc, which feed every DAC leg and the master. The first
       run of the new exit cases put every output 0.30 to 0.67% off 50 us after the
       exit, decaying with R_f C_f over about 1 ms. The exit rows judge a 1% band and
       read 0 us.
     - The legs draw their current in both modes and are steered at their drains: a
       low-threshold switch passes it to clampg or cgate in test mode, and a
       standard-threshold PMOS follower dumps it to vss outside it, holding the
       cascode's drain near its test-mode level. Each leg is four core units (about
       0.9 uA), because five units without the old source switch lifted clampg until
       the first cascode left saturation at slow. vbp and vbpc run between a vdd
       track and a vss shield in the drawn comparator. Supply current rises by about
       1.8 uA.
     - Row ``settle_exit_lag`` (settle deck): settle falls 0.2, 0.5, 1 and 2 us after
       tmode, and every output must be within 0.1% of its normal-mode operating point
       50 us after the exit, at tt, slow and fast. The CI run of 852a9e8 gave
       0.021, 0.025 and 0.0052%, against 0.67% at tt before the fix (``signoff sim``
       of the settle deck).
   * - R27
     - high
     - tt, trimmed, out3 shorted to vss for 100 us with settle low: every other
       output reads -2.13% while it is shorted and +0.12% 470 us after. The unit's
       bottom devices leave saturation and their gate charge moves vgf.
     - Repaired with the per-channel trim array: a switched clamp on each output
       (see R30 below).
     - Rows ``collapse_cut``, ``collapse_short`` and ``clamp_leak`` (collapse
       bench), below.
   * - R28
     - medium
     - slow corner, 27 C, 1.62 V, pad current 18.1 uA, just under code 32's current:
       the search found code 31 at 100 kHz and 32 at 200 kHz. The gate line's time
       constant at slow (about 1.1 to 1.4 us) left too little of a 5 us period for a
       trial near its boundary, and the 200 kHz rating had been checked with one pad
       current a corner.
     - tclk is rated from a sweep of the pad current across the bit-5 and bit-4
       boundaries at every corner. With the final comparator every code at 125 kHz
       equals the one at 100 kHz, and at 150 kHz slow ends one code high beside the
       code 48 boundary, so the datasheet rates tclk at 125 kHz, and the function,
       trim and noise searches run at 125 kHz. The trim budget gains a settling term.
     - ``make tclk``, recorded in doc/corners.rst (Tester clock sweep): eight pad
       currents a corner, 0.15 and 0.5% from the code 32 current and 0.15% from the
       code 16 and code 48 currents, at 100, 125, 150 and 200 kHz.
   * - R29
     - medium
     - No pad current (a broken probe) or en low during the search: every trial read
       the copy above the pad, the search ended at code 0 with done high, and the chip
       was set about 35% low with nothing flagged.
     - valid rises with done only when the comparator read both high and low during
       the search. Codes 0 and 63, which a working search never reaches, therefore
       come with valid low. The trim and noise benches refuse a search that ends with
       valid low.
     - ``logic_bench``: every search over the 64 steps checks valid, and cases with
       no pad current, cmp stuck high and cmp stuck low end with done high and valid
       low. Row ``function_valid`` at every corner (valid high after each function
       run) and row ``function_no_pad`` at tt (the function deck with no pad current
       ends at code 0 with valid low), both met in the CI run of 852a9e8. The flow
       times valid like done, with 0.69 and 0.27 ns of slack at slow and fast.

The lesser points were taken up as follows. The crossed record of every bench but
settle still predates the drawn core and comparator, and is to be run again with the
redrawn array. The first inverter's comment gives its
measured trip point, 0.77 V at slow to 0.9 V at fast. The settle-release rows print
vgf's offset from its final value when settle falls. The comparator's threshold
error and the DAC's DNL have 50-sample records at each corner with a seed other than
CI's (doc/corners.rst), and the datasheet states their sigma and the trim
temperature's tolerance.

Review of the per-channel trim and the second bank
--------------------------------------------------

The extension of the plan (per-channel trim, output clamps, and a PMOS-sourcing bank
fed by transfer units) was reviewed before design by one reviewer who read the
specification, the plan and the landed netlists, and ran small decks of the array
unit, a PMOS source unit and a trim segment at slow and fast. The first version put
sign-magnitude trim segments at the output pins. Five findings changed it, and R27
above was folded in. This design builds the sink side: trim fingers inside every
unit, two transfer units parked on a diode, and a clamp on each output. The PMOS bank
is later work, so R32 stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R30
     - high
     - A clamp at the pin cannot hold a shorted output: with out3 at 0 V the unit
       still draws 0.235 pC from vgf (slow, unit deck), and every other sink moves
       about -2.1%. A follower clamp within 150 mV of the range leaks more than 1% of
       the current, since a MOS device gives 80 to 96 mV a decade.
     - A switched clamp on each sink output. A small stack holds a reference near
       vgm/2, a detector with its gate on out trips 35 to 75 mV above it, and an
       NMOS from vdd then supplies out, which holds near 0.44 V with the unit
       saturated. Off, the output device's gate sits below out. A first detector
       gated by vcas leaked 9.3 nA at fast, and one referenced to the cascode bias
       replica's source moved with the DAC code and the resistor corner. The hard
       short is reported, not promised.
     - Row ``collapse_cut`` (max 0.1%): out3's load cut for 100 us and its channel
       supply rising 20 us after vdd, every other output from 5 us after each edge.
       Row ``clamp_leak`` (max 0.01%) at every corner. Row ``collapse_short``
       reports the short. Before the clamps the same bench read 2.13, 2.08 and
       2.17% for the cut at tt, slow and fast (new array, schematic).
   * - R31
     - high
     - Compliance at slow with a channel trimmed down: a PMOS subtracting segment on
       out had 0.32 V for its 0.47 V stack at 1.3 V and moved the output 1.24%.
     - Trim inside the units: every unit is a 16 uA base and fingers of 0.5, 1, 2 and
       4 uA, each two mirrored halves with its own cascode, switched at the cascode
       gate, n = tc XOR 1000. The fingers' widths are set by operating points at tt,
       because the kit's narrow-device bins left scaled fingers 4.5 to 10% short.
     - Rows ``compliance``, ``compliance_tc_low`` and ``compliance_tc_high``
       (tc = 0000, 1000, 0111) at slow, and rows ``chtrim_dnl`` and ``chtrim_inl``
       in the array's configuration. ``make sigma-fingers`` records their 3-sigma
       figures (doc/corners.rst).
   * - R32
     - high
     - Enable or a 1 us ramp at slow: vgp carries about 40 pF of gates before any
       C_fp, and one master's gm leaves the sources 9.6% off when settle falls.
     - Open: the PMOS bank is not built. Its two transfer units sit in the array's
       common centroid and drive a pfet_01v8_lvt diode in the top level, so vgf
       carries their gates and their current is in the supply current.
     - Not covered yet. The settle rows with the transfer units on vgf stand in for
       the NMOS side.
   * - R33
     - medium
     - CI time: the extension doubles every whole-circuit run, and a chtrim sweep on
       the whole circuit alone would add about 75 CPU-minutes.
     - chtrim runs on the drawn array alone, crosstalk and collapse on a static top
       level (core, DAC, array and drivers, no comparator and no logic). Compliance,
       idd and noise measure every trim word after one search, compliance sweeps
       the eight outputs together, and KLU solves every deck that runs no .noise.
       The 3-sigma finger record is a make target.
     - Not met. The README's per-bench times: the CI run of de6bb41 took 52.8 minutes
       and 253 CPU-minutes (its fraquil spec stage 27.4 minutes), against 30 and
       150. The trim bench alone is 71 minutes of it.
   * - R34
     - medium
     - Subtracting segments circulate their current through the supply: 157.5 uA
       against the 160 uA limit before any clamp.
     - Fingers switch off, so the supply current does not depend on tc.
     - Rows ``supply_current``, ``supply_current_tc_low`` and
       ``supply_current_tc_high`` at tt.
