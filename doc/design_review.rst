Design review
=============

The plan was reviewed against the specification before any circuit was designed.
The reviewers worked concrete cases through it by hand and from the kit's model
files: headroom, range, stability and start-up at the worst corner, the search's
sequences, and the CPU time of the longest run. Nothing was simulated for the
review. Nine faults remained after merging duplicates, and each was fixed in the
plan. The table keeps the failing case, the fix, and the bench or test that covers
the fix in this design.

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
     - ``benches/comparator_step.sp`` steps the copy 0.5% across the pad current in
       both directions and reports both decision times and the pad excursion
       (``make comparator``). The function and trim benches carry 50 pF and 10 MOhm
       on the pad. A target placed exactly between two codes is not forced in the
       whole-circuit benches, since the code is set by the core current.
   * - R2
     - high
     - At the fast corner near code 6 the step is 1.72%. A search that keeps a bit
       while the copy is below the pad current ends 0 to 1 step low, and the budget
       sums to 3.3% (3.5% near code 0).
     - A half-unit DAC leg, off in test mode and on in normal mode, centres the
       result within half a step.
     - The logic bench (``benches/logic/fq_trim_sar_tb.sv``) checks the rounded
       result for three thresholds inside each of the 64 steps. The trim row at the
       fast corner. The yield model is not built yet.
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
