Crossed corners and mismatch
============================

The sign-off configuration holds every row at three corners: tt (1.8 V, 27 C), slow
(ss, resistors and capacitors high, 1.62 V, -30 C) and fast (ff, resistors and
capacitors low, 1.98 V, 85 C). These tie process, supply, temperature and passives
together, so they never show a skewed process, a slow process hot, a fast process
cold, or the passives moving against the transistors. We run those crossings outside
CI, together with a 50-sample mismatch run of the trim row at the fast corner, and
keep their results here. Both are make targets, and both take longer than CI allows.

Crossings
---------

The crossings are the extra ``[[corner]]`` entries of ``corners/crossed.toml``. That
configuration includes ``signoff/fraquil.toml`` and so carries every row, bench and
limit of the sign-off configuration unchanged. Its name is ``fraquil-crossed``, so
its runs never share a build folder with CI's. The kit moves resistors and
capacitors together, so every crossing sets both or neither.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - ``sf_1v62_cold``, ``sf_1v62_hot``
     - sf
     - typical
     - 1.62
     - -30, 85
   * - ``sf_1v98_cold``, ``sf_1v98_hot``
     - sf
     - typical
     - 1.98
     - -30, 85
   * - ``fs_1v62_cold``, ``fs_1v62_hot``
     - fs
     - typical
     - 1.62
     - -30, 85
   * - ``fs_1v98_cold``, ``fs_1v98_hot``
     - fs
     - typical
     - 1.98
     - -30, 85
   * - ``ss_1v62_hot``
     - ss
     - typical
     - 1.62
     - 85
   * - ``ff_1v62_cold``
     - ff
     - typical
     - 1.62
     - -30
   * - ``ff_rchigh_1v62``, ``ff_rchigh_1v98``
     - ff
     - high
     - 1.62, 1.98
     - 85
   * - ``ss_rclow_1v62``, ``ss_rclow_1v98``
     - ss
     - low
     - 1.62, 1.98
     - -30

Each block is run with its shortest bench, and the whole circuit with the function
bench:

- core: ``startup`` (row startup) and ``loop`` (row core_loop);
- comparator: ``comparator_dc``, whose threshold error has no row of the
  specification. The crossed configuration adds a reported row
  (``comparator_threshold``) with no limit, only so that the figure lands in the
  table;
- array and DAC: ``compliance`` (row compliance, which the specification sets at the
  slow corner alone and which we also hold at every crossing);
- whole circuit: ``function``, the trim search with the logic acting, then normal
  mode;
- noise: ``noise``.

The function bench feeds two rows. The function row carries ``at = {temp = 27}``,
which signoff keeps at a crossing, so that row runs at the crossing's process,
passives and supply but at 27 C, the production trim temperature. Crossings that
differ only in temperature therefore repeat the same run under two names. The
function_typical row has no ``at``, and ``--corner`` moves it off tt, so it runs the
whole circuit at the crossing's own temperature, search included. That is not the
production sequence, but it shows the search and the comparator working at the ends
of the temperature range, and it is held to the same 3% limit.

Running
-------

``make crossed`` runs ``signoff sim corners/crossed.toml startup loop comparator_dc
compliance function noise --corner CROSSING -j 2 --out build/crossed/CROSSING`` once
for each crossing. Each crossing has its own run, because signoff drops a row's
figures at every corner as soon as one of its runs fails. The target writes the
commit and ``git status --short`` to ``build/crossed/tree.txt`` before the first
run, keeps each crossing's output in ``build/crossed/CROSSING.log`` and its tables in
``build/crossed/CROSSING/spec/``, and gathers every row into
``build/crossed/summary.csv``. A missed row is kept as a result. A row that signoff
could not measure (a crash, a time-out, or a bench that printed no figure) fails the
target.

``make mismatch`` runs ``signoff sim signoff/fraquil.toml trim --corner fast
--samples 50 -j 2 --out build/mismatch``. Seeds are fixed by signoff, so a rerun
draws the same 50 samples. ``corners/mismatch_summary.py`` then reads
``build/mismatch/spec/values.csv`` and writes the mean, sigma (sample standard
deviation) and worst of trim.error_pct and trim.untrimmed_pct to
``build/mismatch.summary``. It fails unless exactly 50 finite figures of each are
there. A sample whose trimmed error misses 3% stays in the table and the summary
and does not stop the target. signoff's own row line reports it.

Results
-------

We made three runs on 2026-12-20. The working tree was being edited while they
went, so the first two were run in a copy of it taken at 14:36 UTC, with the
search's Icarus build made from the copy's own RTL. That copy was commit 00c5147
with uncommitted changes, which ``git status --short`` listed as modified:
``Makefile``, ``benches/code_sources.spice``, ``benches/compliance.sp``,
``benches/dc_trim.script``, ``benches/filter_check.script``, ``benches/fqbench.py``,
``benches/gm.sp``, ``benches/idd.sp``, ``benches/logic/fq_trim_sar_tb.sv``,
``benches/noise.py``, ``benches/ripple.sp``, ``benches/settle.sp``,
``rtl/fq_trim_sar.sv``, ``spice/fq_comparator.spice`` and
``tests/faults/round_polarity.patch``, and new: ``corners/``. The third run is of
commit 837edc9, in a clean export of that commit with ``corners/`` added. An
earlier mismatch run in the live tree was stopped after about 16 samples, because
the trim bench's deck, the search and the comparator changed under it, and its
figures are not used.

.. list-table::
   :header-rows: 1

   * - Run
     - Tree
     - Array
     - Wall time
     - CPU time
     - Outcome
   * - ``make crossed``
     - copy of the 00c5147 working tree
     - schematic
     - 41.9 min
     - 80 min
     - exit 0, every row measured, none missed
   * - ``make mismatch``
     - copy of the 00c5147 working tree
     - schematic
     - 35.5 min
     - 70 min
     - exit 2, every sample voided by the trim bench's filter check
   * - ``make mismatch``
     - commit 837edc9
     - extracted
     - 54.7 min
     - 107 min
     - exit 0, trim row met by every sample

No block had a layout in the configuration of the copy, so the crossed run is on
the schematic with estimated wire loads throughout. At 837edc9 the array is
simulated from its extraction and the other blocks from their schematics, as the
closing line of that run states.

Crossed corners
~~~~~~~~~~~~~~~

Every row was measured at every crossing, and none was missed. The figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup (us)
     - core_loop
     - comparator threshold (%)
     - compliance (%)
     - function at 27 C (%)
     - function at the crossing (%)
     - noise (nA rms)
     - code at 27 C / at the crossing
   * - Limit
     - 20
     - 1
     - reported
     - 1
     - 3
     - 3
     - 10
     -
   * - ``sf_1v62_cold``
     - 1.98
     - 0.513
     - +0.043
     - 0.077
     - 0.053
     - 0.082
     - 4.58
     - 28 / 41
   * - ``sf_1v62_hot``
     - 6.62
     - 0.519
     - +0.020
     - 0.161
     - 0.053
     - 0.548
     - 5.50
     - 28 / 18
   * - ``sf_1v98_cold``
     - 4.38
     - 0.513
     - +0.006
     - 0.077
     - 0.134
     - 0.195
     - 4.58
     - 28 / 41
   * - ``sf_1v98_hot``
     - 4.76
     - 0.519
     - -0.000
     - 0.162
     - 0.134
     - 0.482
     - 5.51
     - 28 / 18
   * - ``fs_1v62_cold``
     - 4.05
     - 0.513
     - +0.035
     - 0.070
     - 0.460
     - 0.457
     - 4.58
     - 28 / 41
   * - ``fs_1v62_hot``
     - 7.52
     - 0.520
     - -0.114
     - 0.167
     - 0.460
     - 0.546
     - 5.50
     - 28 / 17
   * - ``fs_1v98_cold``
     - 4.76
     - 0.513
     - +0.010
     - 0.070
     - 0.560
     - 0.498
     - 4.58
     - 28 / 40
   * - ``fs_1v98_hot``
     - 5.95
     - 0.521
     - -0.136
     - 0.170
     - 0.560
     - 0.447
     - 5.52
     - 28 / 17
   * - ``ss_1v62_hot``
     - 7.30
     - 0.522
     - +0.028
     - 0.175
     - 0.044
     - 0.413
     - 5.51
     - 26 / 17
   * - ``ff_1v62_cold``
     - 3.65
     - 0.511
     - +0.027
     - 0.085
     - 0.403
     - 0.114
     - 4.57
     - 30 / 43
   * - ``ff_rchigh_1v62``
     - 6.70
     - 0.507
     - -0.026
     - 0.191
     - 0.341
     - 0.716
     - 5.23
     - 44 / 32
   * - ``ff_rchigh_1v98``
     - 3.64
     - 0.507
     - -0.045
     - 0.191
     - 0.238
     - 0.640
     - 5.23
     - 44 / 32
   * - ``ss_rclow_1v62``
     - 5.01
     - 0.528
     - +0.043
     - 0.036
     - 0.170
     - 0.603
     - 4.85
     - 11 / 22
   * - ``ss_rclow_1v98``
     - 3.09
     - 0.528
     - +0.010
     - 0.036
     - 0.091
     - 0.698
     - 4.86
     - 11 / 22

The worst figures over the fourteen crossings are:

- startup 7.52 us (fs, 1.62 V, 85 C);
- core loop gain 0.528 (ss with resistors low);
- comparator threshold error -0.136% (fs, 1.98 V, 85 C);
- compliance 0.191% (ff with resistors high);
- function 0.560% at 27 C (fs, 1.98 V) and 0.716% at the crossing's own temperature
  (ff with resistors high, 1.62 V);
- noise 5.52 nA rms (fs, 1.98 V, 85 C).

The code columns come from the function bench. The search lands between 11 (ss with
resistors low) and 44 (ff with resistors high) at 27 C, and between 17 and 43 at the
crossings' own temperatures, so the DAC's range is not reached at any crossing.

A few things must be kept in mind when reading the table:

- The noise bench searches at 27 C and 1.8 V and then runs .noise at the crossing, so
  its outputs carry the trimmed current's drift (17.2 to 17.3 uA at -30 C and 22.7
  to 23.0 uA at 85 C). Its figure includes R_f's thermal noise, added by the bench. R_f reads
  25.8 MOhm at typical passives, 29.7 MOhm high and 21.9 MOhm low, the same at
  -30 and 85 C, because the kit's res_xhigh_po loses its temperature coefficient in
  ngspice.
- The compliance bench's trim by operating points is meant to search at 27 C and
  1.8 V, but in this run it landed on the crossing's own code (41 at -30 C and 17 to
  18 at 85 C on the sf and fs crossings, against 28 from the 27 C searches of the
  function and noise benches), and its drift between trim and crossing reads under
  0.1%. Every analysis in its log ran at the crossing's temperature, because
  ``option temp`` is not applied from a sourced script. Its outputs therefore sit
  near 20 uA, and the hot crossings were not tried at the 22.7 uA that a 27 C trim
  gives there. Commit 74c0655 sets the temperature with ``set temp`` instead.
- In the copy, the comparator_dc bench drove the comparator from stand-ins of an earlier
  array unit (cascode W = 16 um, against 8 um in fq_array) and of the core mirror (one
  W = 60 um device), so its threshold figures belong to that loading. Commit 74c0655
  drives it from the real bias blocks and test unit instead.
- In the copy, the function bench held settle high for 10 us after tmode fell, so
  its figures do not show the exit from test mode that voided the mismatch run
  below.

Mismatch at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim row carries ``at = {temp = 27}``, so every sample runs at ff with resistors
and capacitors low and 27 C. The bench searches at 1.8 V and reads the outputs at
1.8, 1.62 and 1.98 V. The untrimmed spread is read at the search register's reset
code (32) before the search.

In the copy of the 00c5147 working tree, every one of the 50 samples was voided.
The bench's filter check found vgf 1.41 to 1.50 mV below vgm in the trimmed window
(20 us after the exit from test mode), against its 1 mV bound, so it printed no
figure. The copy turned the half-unit rounding leg on when tmode fell (round =
!tmode), at the same moment that settle fell and opened the filter bypass. vgm took
the rounded current's level, while vgf kept the unrounded one and could only follow
through R_f and C_f, near 1 ms. A rerun of the first sample's deck with probes on
both nodes (ngspice alone, outside signoff and without its seed, so a different
draw) showed vgm rising by 1.47 mV across the exit while vgf moved by 0.03 mV. So
the test unit itself no longer disturbed vgf, and the whole offset was the rounding
step (half a unit at code 15, about 0.75% of the current). Commit 74c0655 turns the
rounding leg on as soon as the search is done (round = !tmode || done), while
settle is still high.

At commit 837edc9, with the array extracted, all 50 samples were measured and
every one met the trim row's 3%. The search found codes 12 to 16. The statistics are over the 50 samples, with sigma as the sample standard
deviation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean (%)
     - Sigma (%)
     - Worst (%)
     - Worst sample
   * - trim.error_pct, after the search, worst output at 1.62, 1.8 and 1.98 V
     - 3%
     - 0.652
     - 0.247
     - 1.218
     - 27
   * - trim.untrimmed_pct, before the search, at code 32
     - reported
     - 26.58
     - 1.69
     - 30.65
     - 37

The worst trimmed error uses 41% of the 3% limit, and mean plus three sigma is
1.39%. The spread before trim is mostly the fast corner's own offset (its codes sit
near 14 against 28 at tt), with a sigma of 1.7% from mismatch.
