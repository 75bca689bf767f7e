# Fraquil

Fraquil is the bias generator of a multi-channel SiPM readout chip on SKY130. A
constant-gm core sets one current, a 6-bit trim DAC scales it into a 20 uA master
current, and a filtered common-centroid array copies the master into eight NMOS
sinks, one for each channel preamplifier. The shared gate line of the sinks passes
through a low-pass filter near 130 Hz, so the core, the DAC and the master add almost
nothing to the channel's noise band (1 kHz to 10 MHz). The production tester trims
the master once in test mode: it pulls 20 uA out of a pad, a current comparator
meets it with a copy of the test unit's current, and a successive-approximation
search clocked by the tester sets the DAC code.

Each sink also has a 4-bit trim word of its own, tc0[3:0] to tc7[3:0], from -20% to
+17.5% in 2.5% steps. Every unit of the array is a 16 uA base and trim fingers of 0.5,
1, 2 and 4 uA inside its own footprint, so the common centroid holds at every setting,
and the fingers switch at their cascode gates, so the supply current does not depend
on the words. A switched clamp on each output holds it near 0.44 V when the channel's
load is cut or its supply comes up late, so the other channels stay put. Two transfer
units in the array will feed a PMOS-sourcing bank; until it is built they run into a
diode in the top level.

```
               vbp, vbpc              im (20 uA)          vgm  R_f   vgf
  en -> fq_core ---------> fq_dac -----------> master --+--/\/\--+--> 8 sinks --> out[7:0]
          |                  ^                  unit    |  bypass |
          |                  | code[5:0], round         |   C_f  +--> test unit --+
          |             fq_trim_sar (d_cosim)                                    | tout
          |                  ^ cmp                                               v
          +----------> fq_comparator <---------------------------------- PMOS diode and copy
             vbp, vbpc       ^ pad (tester, 20 uA with 50 pF and 10 MOhm)
```

## Results

All four analog blocks are drawn. Every bench of `signoff/fraquil.toml` simulates
the Magic extractions (capacitance only) of the core, the DAC, the array and the
comparator, and the logic's kit cells from the kit's netlists. The wires between
blocks keep estimated loads, because the blocks are not yet placed together. signoff
labels these rows "met on the schematic", because the kit cells have no extraction
of their own. Each drawn block also has its own configuration of kind analog, which
simulates its extraction alone. The figures below come from `bash .ci/run` on a
clean clone of commit d9ddccc with a copy of the shared folder beside it, an empty
HOME and CI=true (tables `build/signoff/NAME/spec/table.md`), except the startup row,
which comes from the run of de6bb41 (the same circuits and benches) because its runs
timed out in the later one. The corners are tt
(1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V, -30 C) and fast (ff,
resistors and capacitors low, 1.98 V, 85 C). The trim and function rows run at 27 C
at each corner, as the production trim does. Every channel's trim word is 0000
unless a row says otherwise.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical: worst output error after the search at 125 kHz, whole circuit | 3 % | 0.23 | | |
| function: the same at each process and supply, 27 C | 3 % | 0.23 | 0.24 | 0.25 |
| function_valid (own row): valid high after the search, 27 C | 1 | 1 | 1 | 1 |
| function_no_pad (own row): valid after a search with no pad current | 0 | 0 (code 0) | | |
| trim: worst output error at 1.62, 1.8 and 1.98 V after the search at 1.8 V, 10 mismatch samples | 3 % | 0.90 | 0.78 | 1.04 |
| untrimmed spread at mid code, 10 mismatch samples (reported) | | 7.5 | 10.1 | 29.3 |
| noise: worst sink, 1 kHz to 10 MHz, with R_f's own noise | 10 nA rms | 5.09 | 4.41 | 5.86 |
| noise_tc_high (own row): the same with every channel at tc = 0111 (23.5 uA) | 10 nA rms | 5.58 | 4.86 | 6.41 |
| compliance: output change from 0.5 to 1.3 V | 1 % | | 0.068 | |
| compliance_tc_low and compliance_tc_high (own rows): the same at tc = 1000 and 0111 | 1 % | | 0.062 and 0.075 | |
| ripple_1mhz: output change for 20 mV on the supply | 0.2 % | 0.035 | 0.056 | 0.023 |
| settle_enable | 20 us | 4.5 | 6.1 | 4.6 |
| settle_ramp_1us | 20 us | 4.4 | 5.8 | 4.5 |
| settle_ramp_100us | 20 us | 0 | 0 | 0 |
| settle_tmode_exit (own row): tmode and settle falling together | 20 us | 0 | 0 | 0 |
| settle_tmode_reentry (own row): test mode entered again without trst_n, then left | 20 us | 0 | 0 | 0 |
| settle_exit_lag (own row): output error 50 us after the exit, settle falling 0.2 to 2 us after tmode | 0.1 % | 0.025 | 0.029 | 0.0043 |
| settle_release_enable (own row): output error when settle falls 10 us after enable | 0.1 % | 0.0011 | 0.010 | 0.0069 |
| settle_release_ramp_1us and settle_release_ramp_100us (own rows): the same after the supply ramps | 0.1 % | 0.0014 | 0.0065 | 0.0080 |
| crosstalk_settle (own row): channel 3's word stepped 0000, 0111, 1000, 0000 with settle raised 10 us; other outputs when settle falls | 0.1 % | 0.0049 | 0.010 | 0.0080 |
| crosstalk_bare (own row, reported): the same steps without settle, 10 us after each | | 1.39 | 1.33 | 1.44 |
| collapse_cut (own row): out3's load cut for 100 us and its channel supply 20 us late; other outputs from 5 us after each edge | 0.1 % | 0.028 | 0.0090 | 0.063 |
| collapse_short (own row, reported): out3 shorted to vss for 100 us | | 2.68 | 2.63 | 2.73 |
| clamp_leak (own row): every clamp's current at an output of 0.5 V | 0.01 % | 0.0024 | 0.00001 | 0.0024 |
| supply_current: normal mode, outputs excluded, comparator's bias legs steered to vss | 160 uA | 116.2 | | |
| supply_current_tc_low and supply_current_tc_high (own rows): at tc = 1000 and 0111 | 160 uA | 116.2 and 116.2 | | |
| startup: core after 1 us and 100 us ramps | 20 us | 1.9 | 4.0 | 3.5 |
| core_loop: peak loop gain | 1 | 0.52 | 0.51 | 0.53 |
| model_noise: the model's integrated sink noise against .noise of the whole circuit | 15 % | 1.99 | | |
| yield: chips of 10,000 within 3% after trim, predicted by the model (reported) | | 100 | | |
| logic_bench and logic_reset: failures and unknown outputs (Icarus) | 0 | 0 and 0 | | |
| flow_violations: left after routing in the stock OpenROAD flow, sky130hd | 0 | 0 | | |
| flow_slack_slow and flow_slack_fast: worst setup or hold slack with a 5% derate | 0 ns | | 0.69 | 0.27 |
| gm_temperature, stretch: replica gm from -30 to 85 C | 15 % | 7.4 | 8.3 | 6.1 |
| ripple_40mhz, stretch (missed at slow) | 1 % | 0.86 | 1.15 | 0.68 |

The drawn blocks' own configurations, each on its extraction alone:

| Row | Configuration | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| array_noise: the array alone, fed 20 uA through a cascoded PMOS source | `fq_array.toml` | 10 nA rms | 5.07 | 4.48 | 5.60 |
| chtrim_dnl and chtrim_inl (own rows): every sink over the sixteen trim settings, 10 mismatch samples | `fq_array.toml` | 0.5 and 1 step | 0.11 and 0.083 | 0.24 and 0.14 | 0.18 and 0.097 |
| core_startup: the core alone into a DAC-like load, after 1 us and 100 us ramps | `fq_core.toml` | 20 us | 2.3 | 4.0 | 3.4 |
| dac_dnl (own row): worst DNL over 64 codes from each leg's current, 10 mismatch samples | `fq_dac.toml` | 0.5 LSB | 0.32 | 0.40 | 0.28 |
| comparator_threshold (own row): trip point against the current in tin, 10 mismatch samples | `fq_comparator.toml` | 0.5 % | 0.11 | 0.15 | 0.14 |
| comparator decision for a half-step (0.35%), up and down (reported) | `fq_comparator.toml` | | 856 and 1278 ns | 792 and 1200 ns | 998 and 939 ns |

The noise rows add R_f's thermal noise explicitly, because the kit's res_xhigh_po
makes none in ngspice. The settle_ramp_100us, settle_tmode_exit and
settle_tmode_reentry rows read 0 because every output is already within 1% when the
ramp ends or test mode is left. The settle_release rows average each output's current
over the last 0.5 us before settle falls, and settle_exit_lag over 0.5 us from 50 us
after tmode falls, judging all four lags. The benches of the trim words search at
0000, as the tester does, then apply the word and check that the mean output sits
within half a step of its nominal ratio. crosstalk and collapse run on a static top
level (core, DAC, array and drivers, no comparator and no logic). The stretch row
ripple_40mhz reads 1.15% at slow, against 0.36% before the trim array: the smaller
C_f and the transfer units' and clamps' wiring pass more of the supply to the
outputs at 40 MHz. It gates nothing.

**The last CI run is not green.** fq_array, fq_dac, fq_core and fq_comparator end in
SIGNOFF PASS, and `signoff/fraquil.toml` passes 33 of its 34 spec items, but all
three startup runs stopped at the bench's 10-minute time-out, so fraquil ends in
SIGNOFF FAIL. The 10 ms ramp simulates the whole array as the DAC's load and took
about 8 minutes a run in the run before, and a crossed run at the lowest priority
shared the machine this time. The time-out is now 30 minutes (commit 1006ce1), and
`signoff sim` of the startup bench then met the row at all three corners (1.88, 4.02
and 3.51 us), but a full CI run on that commit has not been made. The run of de6bb41 before it
failed on the model bench (fixed in d9ddccc, see doc/failures.rst), took 52.8
minutes and 253 CPU-minutes, and its fraquil spec stage alone took 27.4 minutes of
wall time. CI is therefore well over its aims of 30 minutes on 8 cores and 150
CPU-minutes. The trim bench (30 whole-circuit searches), the settle bench and the
startup bench with its fault's rerun take most of it.

Each bench's run time, summed over its runs from the file times of its run folders
(`doc/bench_times.py`), in the run of de6bb41, whose model bench stopped early. Every simulator runs on one thread, so these
are close to CPU time where no core ran two. The faults' reruns, DRC, LVS,
extraction and the unit tests make up the rest.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| fq_array | array_noise | 3 | 1.5 |
| fq_array | chtrim | 30 | 12.2 |
| fq_dac | dac | 30 | 1.3 |
| fq_core | core_start | 3 | 0.5 |
| fq_comparator | comparator | 33 | 4.3 |
| fraquil | collapse | 3 | 13.5 |
| fraquil | compliance | 1 | 4.7 |
| fraquil | crosstalk | 3 | 7.5 |
| fraquil | flow | 1 | 2.4 |
| fraquil | function | 5 | 12.2 |
| fraquil | gm | 3 | 2.9 |
| fraquil | idd | 1 | 1.9 |
| fraquil | logic | 1 | 0.0 |
| fraquil | loop | 3 | 1.1 |
| fraquil | model | 1 | 0.0 |
| fraquil | noise | 3 | 19.0 |
| fraquil | ripple | 3 | 2.8 |
| fraquil | settle | 3 | 31.8 |
| fraquil | startup | 3 | 23.9 |
| fraquil | trim | 30 | 71.0 |
| all | | | 214.4 |

The model bench (`benches/model.py`, tt only) builds each sink's noise from its
equations, with each device's density from that device alone at its operating point
and gm, gds, R_s and I_d from operating points of the blocks. A unit is the sum of its
conducting legs, the base and the 4 uA finger at tc = 0000. It reads 4.99 nA against 5.09 nA from .noise of the whole circuit, 1.99% apart. The bottom devices give 57% of the model's noise power (2.7% of it flicker) and the source resistors 42%. Its
10,000 chips (fixed seed) all trim to within 3%. The flow times the search at a
100 ns tclk; hold and removal bind at both corners.

The search finds code 28 at tt, 40 at slow and 14 at fast (27 C, 1.8 V). A chip
trimmed at 27 C then carries about 14% less current at -30 C and 14% more at 85 C
(the datasheet's drift table). The constant-gm core holds gm, not current, over
temperature (gm_temperature above).

The datasheet rates tclk at 125 kHz from `make tclk`, which runs the search at each
corner with pad currents 0.15% and 0.5% from the currents that decide bits 5 and 4
(doc/corners.rst). That sweep was made before the trim array. C_f was cut so that
the gate line carries about the capacitance it carried then, but the sweep was not
run again on the new array. valid goes high with done only when the comparator read
both ways during the search, so a search with no pad current ends at code 0 with
valid low (function_no_pad). `make crossed` was started on d9ddccc with every block
extracted, the trim array included, and was stopped after one of its fourteen
crossings had finished, to leave the machine to CI (doc/corners.rst). The full crossed
record of this array is still to be made.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project
and rebuilds; the row named must then fail.

| Fault | Block | Row that catches it |
|---|---|---|
| `startup_pullup_on_en`: start-up pull-up gated by en instead of its complement, in the drawn core and its schematic | core (circuit and layout) | startup, and core_startup in `signoff/fq_core.toml` |
| `settle_pin_on_en`: the array's settle pin wired to en at the top level, so the filter is never in circuit | top level (circuit) | model_noise: the model and .noise of the whole circuit 32.4% apart (the CI run of d9ddccc) |
| `bypass_drain_on_vss`: the bypass switch's drain via dropped on the vss shield | array (layout) | array_noise, through its filter check |
| `trim_gates_swapped`: the cascode-gate wires of channel 3's 1 uA and 2 uA fingers swapped | array (layout) | chtrim_dnl in `signoff/fq_array.toml` |
| `round_polarity`: the rounding leg follows tmode instead of its complement | search (logic) | logic_bench |

## Layout

Each analog block is drawn by its own gdstk script in `layout/`, from the device
primitives in `layout/devices.py`, and `make layout-png` draws the pictures below from
the GDS with KLayout. Areas are signoff's CELL.area_um2 from the CI run named under
Results.

| Block | Area (um2) | Drawing |
|---|---|---|
| fq_core | 20,262 | 80 mirror units in eight rows, the two branches alternating along a row and swapping from row to row; MN1 (two devices) and MN2 (eight) in one row as D A A B A A A A B A A D; resistors as matched strips with dummies; the start-up apart |
| fq_dac | 30,657 | 11 x 13 grid of 3/8 units inside a ring of dummies, every leg point-symmetric about the centre, where bit 0's unit sits; cascodes as 8 um fingers below, switches under them |
| fq_array | 143,232 | twelve degenerated cascode units (master, test, two transfer, eight sinks), each a base and four trim fingers split into two halves mirrored about the centre of one row of 26 columns, dummies at the ends; each finger's cascode above, the channels' trim switches and clamps along the top; R_f one res_xhigh_po serpentine of 10,000 squares; C_f sixteen MOS capacitors in four rows |
| fq_comparator | 54,223 | diode and copy as four 56/14 fingers a side between dummies (X D C C D D C C D X), their source resistors as 9/53.2 strips D D C C C C D D; sense kept on a short middle track; vbp and vbpc between a vdd track and a vss shield |
| total of the analog blocks | 248,374 | the trim logic is placed and routed on its own by the flow (`flow/`) |

![fq_core](doc/layout/fq_core.png)
![fq_dac](doc/layout/fq_dac.png)
![fq_array](doc/layout/fq_array.png)
![fq_comparator](doc/layout/fq_comparator.png)

## Trim sequence

The tester trims each chip once, at 27 C and 1.8 V:

| Step | Pins |
|---|---|
| Enable and wait for settling | en high, settle high for 10 us after enable or the end of power-up |
| Enter test mode | trst_n pulsed low, tmode and settle high, 20 uA drawn out of pad |
| Search | seven rising tclk edges at 100 kHz, or at up to 125 kHz; the first only loads bit 5 |
| Read the result | code_out[5:0] when done is high; valid low rejects the chip |
| Load the register | code_out written to the configuration register that drives code_in, while tmode is still high |
| Leave test mode | the pad current stopped, then tmode and settle low together (settle up to 2 us late), at least 5 us after done rises |

settle must stay high for the whole search, because each trial reaches the gate line
only through the bypass. tmode and trst_n must change at least 100 ns away from a
rising tclk edge. The pad is held at vss while tmode is low, so a tester that lets go
of the pad late does no harm. A second entry into test mode keeps the result, and a
new search needs a trst_n pulse.

## Tools

The project needs these tools, which the `chip` machine provides:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything failing is listed in
  `signoff/pending`.
- ngspice 45 with XSPICE's d_cosim and the Icarus Verilog shim (`ivlng`), and
  Icarus Verilog 13. The search's d_cosim view must be compiled as `make logic`
  compiles it (`iverilog -g2012 -s fq_trim_sar_cosim`), at the RTL's own 100 ns
  precision. Compiled under a module of finer precision, a tclk edge that ngspice
  samples inside the input bridge's band of 0.45 to 0.55 vdd reaches the search as
  two rising edges, and the search ends on a wrong code.
- The SKY130 kit in `$PDK_ROOT` (`sky130A`, with `sky130_fd_sc_hd`).
- Magic, Netgen and KLayout, which signoff runs for each drawn block's DRC, LVS and
  extraction. KLayout also draws the layout pictures.
- OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys and OpenSTA, which take
  the trim search through the sky130hd flow.
- Python 3 with NumPy, and pytest, matplotlib and gdstk, which `make test` installs
  from PyPI.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make main` | builds the search and the four blocks' layouts from source and runs the whole circuit at tt: search, then normal mode; prints the eight output currents (`i0` to `i7`, uA) and the trim code |
| `make test` | unit tests, then `signoff run` on the configuration of each drawn block (`signoff/fq_array.toml`, `fq_dac.toml`, `fq_core.toml`, `fq_comparator.toml`) and on `signoff/fraquil.toml` over every row, corner and planted fault, then prints `signoff/pending` |

`bash .ci/run` installs the system packages and runs `make test`, as CI does.
`make gmid` sweeps the gm/ID tables that the devices were sized from,
`make comparator` records the comparator's decision time and threshold at the
three corners, `make tclk` runs the search at 100 to 200 kHz at the three corners with
pad currents just below and above the currents that decide bits 5 and 4, `make sigma`
records the DAC's DNL and the comparator's threshold over 50 mismatch samples at each
corner, `make layout` draws the four blocks into `build/gds`, and `make layout-png`
remakes their pictures. `make flow` takes the trim search through the
OpenROAD flow into `build/flow`. `make curves` runs the datasheet's curve benches and
the model bench into `build/curves`, `make datasheet-plots` draws the datasheet's
plots from them, and `make characteristics RUN_NAME=... SIGNOFF_RUNS=...` makes its
electrical table from a whole sign-off run. `make crossed` and `make mismatch` run
the crossed corners and the 50-sample trim run, which take longer than CI allows.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `fq_core`, `fq_dac`, `fq_array`, `fq_comparator`; the logic wrapper `fq_logic`; the top level `fraquil` |
| `rtl/` | the trim search `fq_trim_sar.sv` and its d_cosim pin wrapper |
| `layout/` | one gdstk script a drawn block (`fq_core`, `fq_dac`, `fq_array`, `fq_comparator`), their device primitives (`devices.py`) and the script of the pictures |
| `benches/` | ngspice decks, the trim, noise and model command benches, the array's noise deck, the logic testbench, the gm/ID sweep, the datasheet's curve decks |
| `model/` | the Python model of errors and noise: noise integrator, mismatch estimates, trim yield over many chips |
| `flow/` | the OpenROAD flow of the trim search on sky130hd: script, design configuration, SDC |
| `signoff/` | the configurations of the whole circuit and of each drawn block, the locked limits' copies, `pending` |
| `corners/` | the crossed-corner configuration, the summaries of the crossed and mismatch runs, the tclk sweep's pad currents and summary |
| `tests/` | unit tests of the benches' measurements, the model, the flow script and the datasheet scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and table generator, design review, design failures, crossed corners, the tclk sweep and the 3-sigma records, the bench-time script, the layout pictures |
