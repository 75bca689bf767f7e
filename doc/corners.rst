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
  mode, and ``settle``, which gives the settling rows and each output's error at the
  moment settle falls (rows settle_release_enable, settle_release_ramp_1us and
  settle_release_ramp_100us, held to 0.1%);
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

Every crossing is a make target of its own, so ``make -j 4 crossed`` runs four
crossings at once. Each runs ``signoff sim corners/crossed.toml startup loop
comparator_dc compliance function noise settle crosstalk collapse --corner CROSSING
-j 2 --out build/crossed/CROSSING``. ``CROSSED_BENCHES`` on the make command line runs a subset. Each crossing has its own run, because signoff drops a
row's figures at every corner as soon as one of its runs fails. The target writes
the commit and ``git status --short`` to ``build/crossed/tree.txt`` before the first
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

Crossed run with the trim array
-------------------------------

``make -j 3 crossed`` was started on 2026-12-21 on commit d9ddccc (``tree.txt``
shows a clean tree), with every block simulated from its extraction and the
redrawn array with its trim fingers and clamps. It ran at the lowest priority beside a
CI run, and was stopped after 62 minutes, when one crossing (sf, 1.62 V, 85 C) had
finished and three more were still running. Four more crossings (sf at 1.62 V and
-30 C, sf at 1.98 V at both temperatures, fs at 1.62 V and -30 C) were then run again
on commit 3b27451 with the startup time-out at 30 minutes, and stopped after 20
minutes, before any of them had finished. The other thirteen crossings have no record
of this array yet.

At sf, 1.62 V, 85 C every row that was measured was met: noise 5.52 nA rms (6.05 at
tc = 0111), compliance 0.263% (0.256 and 0.267% at tc = 1000 and 0111), settle_enable
6.4 us, settle_ramp_1us 6.0 us, function 0.047% at 27 C and 0.556% at the crossing's
own temperature, core loop gain 0.519, the settle-release rows at most 0.012%,
settle_exit_lag 0.006%, crosstalk_settle 0.012%, collapse_cut 0.061%, clamp_leak
0.0060%, and the comparator's threshold error +0.0095%. The startup row was not
measured, because its runs passed the bench's 10-minute time-out on the shared
machine. crosstalk_bare read 1.40% and collapse_short 2.69% (reported).

The records below are of the earlier array.

Results
-------

The crossed run is ``make -j 4 crossed`` in a clean clone of commit c157712 on
2026-12-20 (``build/crossed/tree.txt`` shows a clean tree). It took 30.7 minutes on
8 cores and 175 CPU-minutes. The mismatch run is ``make mismatch`` on a clean
export of commit 837edc9, whose circuits, layout and benches are those of c157712.
It took 54.7 minutes and 107 CPU-minutes while a CI run shared the machine. In both,
the array is simulated from its extraction and the other blocks from their
schematics, as signoff's closing lines state.

Crossed corners
~~~~~~~~~~~~~~~

Every row was measured at every crossing, and none was missed.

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
     - 1.87
     - 0.513
     - +0.031
     - 0.043
     - 0.054
     - 0.082
     - 4.57
     - 28 / 41
   * - ``sf_1v62_hot``
     - 6.68
     - 0.519
     - +0.013
     - 0.262
     - 0.054
     - 0.547
     - 5.49
     - 28 / 18
   * - ``sf_1v98_cold``
     - 4.39
     - 0.513
     - -0.020
     - 0.043
     - 0.137
     - 0.198
     - 4.57
     - 28 / 41
   * - ``sf_1v98_hot``
     - 4.78
     - 0.519
     - -0.010
     - 0.262
     - 0.137
     - 0.480
     - 5.50
     - 28 / 18
   * - ``fs_1v62_cold``
     - 4.11
     - 0.513
     - +0.003
     - 0.040
     - 0.460
     - 0.458
     - 4.57
     - 28 / 41
   * - ``fs_1v62_hot``
     - 7.73
     - 0.520
     - -0.125
     - 0.282
     - 0.460
     - 0.548
     - 5.49
     - 28 / 17
   * - ``fs_1v98_cold``
     - 4.76
     - 0.513
     - -0.040
     - 0.040
     - 0.564
     - 0.493
     - 4.57
     - 28 / 40
   * - ``fs_1v98_hot``
     - 5.96
     - 0.521
     - -0.151
     - 0.281
     - 0.564
     - 0.445
     - 5.51
     - 28 / 17
   * - ``ss_1v62_hot``
     - 7.46
     - 0.522
     - +0.024
     - 0.266
     - 0.043
     - 0.413
     - 5.50
     - 26 / 17
   * - ``ff_1v62_cold``
     - 3.61
     - 0.511
     - -0.013
     - 0.047
     - 0.405
     - 0.115
     - 4.56
     - 30 / 43
   * - ``ff_rchigh_1v62``
     - 6.74
     - 0.507
     - -0.107
     - 0.366
     - 0.341
     - 0.717
     - 5.22
     - 44 / 32
   * - ``ff_rchigh_1v98``
     - 3.70
     - 0.507
     - -0.152
     - 0.365
     - 0.235
     - 0.639
     - 5.23
     - 44 / 32
   * - ``ss_rclow_1v62``
     - 5.03
     - 0.528
     - +0.053
     - 0.027
     - 0.169
     - 0.604
     - 4.84
     - 11 / 22
   * - ``ss_rclow_1v98``
     - 3.05
     - 0.528
     - +0.029
     - 0.027
     - 0.087
     - 0.701
     - 4.85
     - 11 / 22

The worst figures over the fourteen crossings are:

- startup 7.73 us (fs, 1.62 V, 85 C);
- core loop gain 0.528 (ss with resistors low);
- comparator threshold error -0.152% (ff with resistors high, 1.98 V);
- compliance 0.366% (ff with resistors high, 1.62 V, 85 C);
- function 0.564% at 27 C (fs, 1.98 V) and 0.717% at the crossing's own temperature
  (ff with resistors high, 1.62 V);
- noise 5.51 nA rms (fs, 1.98 V, 85 C).

The code columns come from the function bench. The search lands between 11 (ss with
resistors low) and 44 (ff with resistors high) at 27 C, and between 17 and 43 at the
crossings' own temperatures, so the DAC's range is not reached at any crossing.

The noise and compliance benches trim at 27 C and 1.8 V and then simulate at the
crossing, so their outputs carry the trimmed current's drift: 17.15 to 17.32 uA at
-30 C (-13.8 to -14.1%) and 22.67 to 23.06 uA at 85 C (+13.4 to +14.7%). The noise
figure includes R_f's thermal noise, added by the bench. R_f reads the same at -30
and 85 C, because the kit's res_xhigh_po loses its temperature coefficient in
ngspice. Compliance is worst at the hot crossings with resistors high, where the
trimmed current is highest and the cascode reference's drop is largest.

Settling with the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench joined the crossings after the core moved to 10 uA a branch. Its
record is ``make -j 4 crossed CROSSED_BENCHES=settle`` on a clean tree of commit
e019ffe, with the core, the DAC, the array and the comparator simulated from their
extractions. It took 16.5 minutes while a CI run shared the machine. Every settle
row held at every crossing. The error when settle falls is each output's current
averaged over the last 0.5 us before the edge, against its normal-mode operating
point, and the worst is 0.047% (ss, 85 C, 1.62 V) against the 0.1% of the own
settle_release rows.

.. list-table:: Settling and the error when settle falls
   :header-rows: 1

   * - Crossing
     - enable (us)
     - 1 us ramp (us)
     - at release after enable (%)
     - after the 1 us ramp (%)
     - after the 100 us ramp (%)
   * - ``sf_1v62_cold``
     - 5.5
     - 5.1
     - 0.001
     - 0.001
     - 0.000
   * - ``sf_1v62_hot``
     - 6.7
     - 6.3
     - 0.002
     - 0.005
     - 0.012
   * - ``sf_1v98_cold``
     - 4.1
     - 2.9
     - 0.005
     - 0.005
     - 0.005
   * - ``sf_1v98_hot``
     - 4.9
     - 4.6
     - 0.011
     - 0.011
     - 0.009
   * - ``fs_1v62_cold``
     - 5.7
     - 5.4
     - 0.001
     - 0.001
     - 0.001
   * - ``fs_1v62_hot``
     - 7.0
     - 6.7
     - 0.039
     - 0.024
     - 0.013
   * - ``fs_1v98_cold``
     - 4.6
     - 4.1
     - 0.002
     - 0.002
     - 0.004
   * - ``fs_1v98_hot``
     - 5.1
     - 5.0
     - 0.010
     - 0.010
     - 0.010
   * - ``ss_1v62_hot``
     - 7.4
     - 7.0
     - 0.047
     - 0.021
     - 0.013
   * - ``ff_1v62_cold``
     - 4.7
     - 4.5
     - 0.003
     - 0.002
     - 0.000
   * - ``ff_rchigh_1v62``
     - 6.4
     - 6.1
     - 0.004
     - 0.001
     - 0.014
   * - ``ff_rchigh_1v98``
     - 4.3
     - 4.3
     - 0.015
     - 0.013
     - 0.010
   * - ``ss_rclow_1v62``
     - 6.6
     - 6.1
     - 0.014
     - 0.007
     - 0.000
   * - ``ss_rclow_1v98``
     - 3.9
     - 3.7
     - 0.004
     - 0.004
     - 0.004

The 100 us ramp reads 0 us at every crossing, because the outputs are already
within 1% when the ramp ends. The first crossed run of this bench read each current at
one time point and gave 0.137% at ``sf_1v98_cold``, which was the integration's
ringing on the source current, not an error of the gate line (doc/failures.rst).

Mismatch at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim row carries ``at = {temp = 27}``, so every sample runs at ff with resistors
and capacitors low and 27 C. The bench searches at 1.8 V and reads the outputs at
1.8, 1.62 and 1.98 V. The untrimmed spread is read at the search register's reset
code (32) before the search.

A first run, on a working tree that turned the rounding leg on when tmode fell, had
every sample voided by the bench's filter check (vgf 1.41 to 1.50 mV below vgm in
the trimmed window). That failure and its fix are in the failure notes.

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

Three-sigma records of the DAC and the comparator
-------------------------------------------------

CI holds the DAC's DNL and the comparator's threshold error on ten fixed-seed
samples at each corner, which cannot show a 3-sigma figure. ``make sigma`` runs each
block's own configuration on its extraction with 50 samples at tt, slow and fast,
drawn with seed 7 (CI draws with signoff's default seed)::

    signoff sim signoff/fq_dac.toml dac --corner tt,slow,fast --seed 7 --samples 50 -j 3
    signoff sim signoff/fq_comparator.toml comparator --corner tt,slow,fast --seed 7 \
        --samples 50 -j 3

``corners/mismatch_summary.py`` gives the mean, the sigma (sample standard
deviation), mean minus and plus three sigma and the largest magnitude at each corner,
and fails unless every corner has exactly 50 finite figures. Both rows are held to
their limits at mean plus and minus three sigma.

The DAC's record is from ``make sigma`` on a working tree between commits 399ff97 and
d128588, before the comparator's mirror was enlarged. The DAC is the same in both. The comparator's
record is the same ``signoff sim`` command on the final comparator (four 56/14
fingers a side on four 9/53.2 strips). Both blocks are simulated from their Magic
extractions (capacitance only).

.. list-table:: 50 samples at each corner, seed 7
   :header-rows: 1

   * - Row, limit
     - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Largest magnitude
   * - dac_dnl, 0.5 LSB
     - tt
     - 0.138
     - 0.075
     -
     - 0.363
     - 0.331
   * -
     - slow
     - 0.171
     - 0.095
     -
     - 0.455
     - 0.418
   * -
     - fast
     - 0.115
     - 0.061
     -
     - 0.298
     - 0.258
   * - comparator_threshold, +-0.5%
     - tt
     - -0.019
     - 0.069
     - -0.228
     - 0.189
     - -0.210
   * -
     - slow
     - -0.061
     - 0.073
     - -0.280
     - 0.159
     - -0.260
   * -
     - fast
     - 0.059
     - 0.067
     - -0.144
     - 0.261
     - 0.214

The DAC's worst |DNL| per sample is a magnitude, so only mean plus three sigma
applies. It stays under 0.5 LSB at every corner (0.455 LSB at slow), so the DAC keeps
its size. Its worst samples sit at the code 32 and code 16 transitions. Note that a
worst-of-64 figure is not normally distributed. The design review's 30-sample run of
another seed found one sample in 90 at 0.568 LSB at slow.

The comparator first gave mean minus three sigma of -0.567% at slow (mean -0.089%,
sigma 0.159%) with two 80/10 fingers a side on four 4.5/26 strips. Its diode and copy
are now four 56/14 pfet_01v8_lvt fingers a side (twice the gate area at the same
W/L, so tin keeps its level at slow) on strips of four times the area at the same
resistance, and the sigma fell to 0.067 to 0.073%. A 150-sample run of the
final comparator with another seed, made while sizing it and not kept, gave a sigma of
0.089% at slow, still within the limit at three sigma.
About two thirds of the mean offset at slow (-0.049 of -0.068% at the nominal
point) is the tester's 10 MOhm at the pad's 0.098 V.

Three-sigma record of the trim fingers
--------------------------------------

The chtrim rows hold every sink's DNL and INL over the sixteen tc settings on ten
fixed-seed samples at each corner. ``make sigma-fingers`` runs the array's own
configuration on its extraction with 50 samples at tt, slow and fast, seed 7::

    signoff sim signoff/fq_array.toml chtrim --corner tt,slow,fast --seed 7 --samples 50 -j 3

The recorded run was made on 2026-12-21 on commit 9323009 (the working tree differed
only in benches that chtrim does not use), before the output clamps were added, and
took 12 min 52 s on three cores (36.7 CPU-minutes). The figures are the worst over the
eight sinks of each sample, in steps of each sink's own endpoint slope.

.. list-table:: 50 samples at each corner, seed 7, extracted array
   :header-rows: 1

   * - Row, limit
     - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Largest
   * - chtrim_dnl, 0.5 step
     - tt
     - 0.110
     - 0.009
     - 0.137
     - 0.128
   * -
     - slow
     - 0.227
     - 0.017
     - 0.276
     - 0.269
   * -
     - fast
     - 0.154
     - 0.018
     - 0.209
     - 0.204
   * - chtrim_inl, 1 step
     - tt
     - 0.069
     - 0.006
     - 0.087
     - 0.083
   * -
     - slow
     - 0.128
     - 0.006
     - 0.147
     - 0.142
   * -
     - fast
     - 0.084
     - 0.009
     - 0.112
     - 0.105

Most of the DNL is systematic. Without mismatch the worst DNL is 0.083, 0.187 and
0.111 steps at tt, slow and fast on the schematic, because the fingers' widths were
set by operating points at tt and the kit's narrow-device bins move differently at
the other corners. Mismatch spreads the worst DNL with a sigma of 0.009 to 0.018
steps.

Tester clock sweep
------------------

The search takes one tclk period per trial, and each period must cover the DAC, the
gate line through the closed bypass, the test unit, the comparator's mirror and its
decision. A trial is hardest when the pad current lies just beside the current of
the trial code, so the sweep places the pad there. ``make tclk`` first runs the codes
curve deck at 27 C with the rounding leg off at tt, slow and fast (the currents that
the search compares), and ``corners/tclk.py points`` takes from it eight pad currents
a corner: 0.5% and 0.15% below and above the code 32 current, which decides bit 5,
and 0.15% below and above the code 16 and code 48 currents, which decide bit 4. The
function bench then runs at each corner at 27 C, as the tester trims, at each pad
current and at tclk periods of 10, 8, 6.667 and 5 us (100 to 200 kHz)::

    signoff sim signoff/fraquil.toml function --corner CORNER --at temp=27 \
        --at ipad=CURRENTS --at tclk_period=10u,8u,6.667u,5u -j 3 --out build/tclk/CORNER

``corners/tclk.py summary`` reads the code and valid that every run printed, fails
when a run printed neither, and gives the highest clock at which every code equals
the one found at 100 kHz. A run that missed a function row is kept as a result.

The recorded run was made on 2026-12-21 on the working tree committed as d128588,
with every analog block extracted (capacitance only) and the logic's kit cells from
the kit's netlists. It took 35 minutes and 246 CPU-minutes, three corners at a time
with three runs each. The pad currents are, at each corner, 0.5 and 0.15% below and
above the code 32 current and 0.15% below and above the code 16 and code 48
currents, as the summary lists them from lowest to highest.

.. list-table:: Found code by pad current and tclk, 27 C, valid high in every run
   :header-rows: 1

   * - Corner
     - Pad (uA)
     - 100 kHz
     - 125 kHz
     - 150 kHz
     - 200 kHz
   * - tt
     - 16.9122
     - 15
     - 15
     - 15
     - 15
   * - tt
     - 16.9630
     - 16
     - 16
     - 16
     - 16
   * - tt
     - 20.8174
     - 31
     - 31
     - 31
     - 31
   * - tt
     - 20.8907
     - 31
     - 31
     - 31
     - 31
   * - tt
     - 20.9534
     - 32
     - 32
     - 32
     - 32
   * - tt
     - 21.0267
     - 32
     - 32
     - 32
     - 32
   * - tt
     - 24.8684
     - 47
     - 47
     - 47
     - 47
   * - tt
     - 24.9431
     - 48
     - 48
     - 48
     - 48
   * - slow
     - 14.6497
     - 15
     - 15
     - 15
     - 15
   * - slow
     - 14.6937
     - 16
     - 16
     - 16
     - 15 (differs)
   * - slow
     - 18.0315
     - 31
     - 31
     - 31
     - 31
   * - slow
     - 18.0949
     - 31
     - 31
     - 31
     - 32 (differs)
   * - slow
     - 18.1493
     - 32
     - 32
     - 32
     - 32
   * - slow
     - 18.2127
     - 32
     - 32
     - 32
     - 32
   * - slow
     - 21.5366
     - 47
     - 47
     - 48 (differs)
     - 48 (differs)
   * - slow
     - 21.6013
     - 48
     - 48
     - 48
     - 48
   * - fast
     - 20.3724
     - 15
     - 15
     - 15
     - 15
   * - fast
     - 20.4336
     - 16
     - 16
     - 16
     - 16
   * - fast
     - 25.0781
     - 31
     - 31
     - 31
     - 31
   * - fast
     - 25.1663
     - 31
     - 31
     - 31
     - 31
   * - fast
     - 25.2419
     - 32
     - 32
     - 32
     - 32
   * - fast
     - 25.3302
     - 32
     - 32
     - 32
     - 32
   * - fast
     - 29.9633
     - 47
     - 47
     - 47
     - 47
   * - fast
     - 30.0533
     - 48
     - 48
     - 48
     - 48

Every run ended with valid high. At 100 kHz every code is the one of a static search
(the largest code whose current lies below the pad). At 125 kHz every code equals the
one at 100 kHz, at every corner. At 150 kHz the slow corner ends one code high 0.15%
below the code 48 current, and at 200 kHz also 0.15% below the code 32 current and one
code low 0.15% above the code 16 current. tt and fast hold to 200 kHz. The datasheet
therefore rates tclk at 125 kHz, and the function rows and the trim and noise
searches run at that clock.

The same sweep with the comparator's first mirror (two 80/10 fingers a side, made
earlier on a working tree between 399ff97 and d128588, not kept) differed from
100 kHz already at 125 kHz at slow (one code low 0.15% above the code 16 current) and
at 150 kHz at tt.
The rating therefore depends on the comparator's mirror as well as on the gate line,
and the sweep must be run again whenever either changes.

Earlier sweep at one pad current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweep, at the function deck's one pad current a corner and at 100 kHz to
2 MHz, found the search right at every corner up to 200 kHz, one code high at slow
from 500 kHz and wrong at tt at 1 MHz. Two failing cases were rerun with the gate
line, the mirror gate, sense and cmp saved:

- tt at 1 MHz: the first trial moves the code from 0 to 32. At the next edge vgf had
  reached 0.829 V against 0.850 V settled at code 32, so the test current was still
  below the pad current, cmp read low and bit 5 was kept. vgm stays within a few mV
  of vgf through the bypass, so the master and C_f settle together, with a time
  constant near 0.6 us.
- slow at 500 kHz: the trial at code 56 was read with vgf at 0.8872 V, below even its
  settled value at code 55 (0.8892 V, against 0.8913 V at code 56), so bit 3 was
  kept. The time constant there is near 1.1 us.

In both cases sense was still clamped low at the sampling edge and cmp was right for
the test current that had arrived, so the late node is the gate line, not the
comparator. That sweep rated tclk at 200 kHz, and the sweep above, with pad currents
beside the boundaries, lowered the rating to 125 kHz.
