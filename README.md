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

The array (fq_array) is drawn, and every bench simulates its Magic extraction
(capacitance only). The core, the DAC, the comparator and the logic's kit cells are
simulated from their schematics with estimated wire loads. signoff therefore labels
the rows of `signoff/fraquil.toml` "met on the schematic", since not every block has
a layout. The figures below come from one `bash .ci/run` on a clean clone of commit
a8e3b90 with a copy of the shared folder beside it, empty HOME and CI=true (tables
`build/signoff/fraquil/spec/table.md` and `build/signoff/fq_array/spec/table.md`).
The corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V,
-30 C) and fast (ff, resistors and capacitors low, 1.98 V, 85 C). The trim and
function rows run at 27 C at each corner, as the production trim does.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical: worst output error after the search, whole circuit | 3 % | 0.25 | | |
| function: the same at each process and supply, 27 C | 3 % | 0.25 | 0.23 | 0.24 |
| trim: worst output error at 1.62, 1.8 and 1.98 V after the search at 1.8 V, 10 mismatch samples | 3 % | 1.00 | 0.87 | 1.19 |
| untrimmed spread at mid code, 10 mismatch samples (reported) | | 7.2 | 9.8 | 29.1 |
| noise: worst sink, 1 kHz to 10 MHz, with R_f's own noise | 10 nA rms | 5.06 | 4.37 | 5.83 |
| array_noise: the extracted array alone (`signoff/fq_array.toml`) | 10 nA rms | 5.03 | 4.44 | 5.57 |
| compliance: output change from 0.5 to 1.3 V | 1 % | | 0.059 | |
| ripple_1mhz: output change for 20 mV on the supply | 0.2 % | 0.0089 | 0.016 | 0.0053 |
| settle_enable | 20 us | 5.5 | 6.6 | 6.1 |
| settle_ramp_1us | 20 us | 5.5 | 6.5 | 6.1 |
| settle_ramp_100us | 20 us | 0 | 0 | 0 |
| settle_tmode_exit (own row): tmode and settle falling together | 20 us | 0 | 0 | 0 |
| settle_tmode_reentry (own row): test mode entered again without trst_n, then left | 20 us | 0 | 0 | 0 |
| supply_current: normal mode, outputs and comparator excluded | 160 uA | 64.0 | | |
| startup: core after 1 us and 100 us ramps | 20 us | 4.4 | 1.9 | 5.3 |
| core_loop: peak loop gain | 1 | 0.52 | 0.51 | 0.53 |
| model_noise: the model's integrated sink noise against .noise of the whole circuit | 15 % | 0.11 | | |
| yield: chips of 10,000 within 3% after trim, predicted by the model (reported) | | 100 | | |
| logic_bench and logic_reset: failures and unknown outputs (Icarus) | 0 | 0 and 0 | | |
| flow_violations: left after routing in the stock OpenROAD flow, sky130hd | 0 | 0 | | |
| flow_slack_slow and flow_slack_fast: worst setup or hold slack with a 5% derate | 0 ns | | 0.53 | 0.24 |
| gm_temperature, stretch: replica gm from -30 to 85 C | 15 % | 7.4 | 8.3 | 6.1 |
| ripple_40mhz, stretch | 1 % | 0.24 | 0.36 | 0.17 |

The noise row adds R_f's thermal noise explicitly, because the kit's res_xhigh_po
makes none in ngspice. Without it the same runs read 5.06, 4.37 and 5.83 nA
(a difference under 0.01 nA at each corner). The settle_ramp_100us, settle_tmode_exit
and settle_tmode_reentry rows read 0 because every output is already within 1% when
the ramp ends or test mode is left. Leaving test mode moves the outputs by at most
0.070% (slow), after the first visit and after a second one alike.
Both configurations end in SIGNOFF PASS, and `signoff/pending` is empty.
`signoff run signoff/fq_array.toml` passes DRC (KLayout and Magic), LVS, extraction,
array_noise and its planted fault, and `signoff run signoff/fraquil.toml` passes its
20 spec items and its three planted faults. The whole run took 14 min 6 s and 86
CPU-minutes on 8 cores. The CI runs of commits ccf8e19 and 502e55c gave the same
figures, to four significant digits, for every row that they hold.

The model bench (`benches/model.py`, tt only) finds code 28 by operating points,
simulates the blocks at the corner with 20 fixed-seed samples of mismatch and process,
and sums the sink's noise source by source: 5.055 nA against 5.061 nA from .noise of
the whole circuit with the extracted array. The unit's bottom devices give 58% of the
noise power and its source resistors 40%. Its 10,000 chips (fixed seed) all trim to
within 3%: worst 1.43%, sigma 0.42%, and 1.5% sigma before trim at the reset code.
The flow times the search at a 100 ns tclk (the tester runs at 10 us); hold and
removal bind at both corners, on the path from done through the restart to the
search's clear pins.

The search finds code 28 at tt, 40 at slow and 14 at fast (27 C, 1.8 V). A chip
trimmed at 27 C then carries 20.05 uA at tt, 17.22 uA at -30 C (slow, -13.8%) and
22.74 uA at 85 C (fast, +14.0%), from the settle bench's operating points in the same
CI run. The constant-gm core holds gm, not current, over temperature (gm_temperature
above).

The comparator's records come from `make comparator` (tt, slow and fast, schematic
array): threshold error -0.009, +0.034 and -0.046%, decision times of 2.9 to 4.5 us
for half-unit steps of 0.27 to 0.37%, and pad movement under 5.1 mV. Every row held at
fourteen crossings of process, supply, temperature and passives (`make -j 4
crossed`), and the trim row held for all 50 samples of `make mismatch` at the fast
corner (worst 1.22%, mean 0.65%, sigma 0.25%). Both are kept in `doc/corners.rst`.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project
and rebuilds; the row named must then fail.

| Fault | Block | Row that catches it |
|---|---|---|
| `startup_pullup_on_en`: start-up pull-up gated by en instead of its complement, in the drawn core and its schematic | core (circuit and layout) | startup, and core_startup in `signoff/fq_core.toml` |
| `settle_pin_on_en`: the array's settle pin wired to en at the top level, so the filter is never in circuit | top level (circuit) | model_noise: the model's 5.06 nA against 8.32 nA from .noise of the whole circuit, 39% apart (the CI run above) |
| `bypass_drain_on_vss`: the bypass switch's drain via dropped on the vss shield | array (layout) | array_noise, through its filter check |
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
| fq_array | 44,963 | ten degenerated cascode units whose fingers are mirrored about the centre of one row of 22 columns, dummies at the ends; R_f one res_xhigh_po serpentine of 10,000 squares; C_f sixteen MOS capacitors in four rows |
| fq_comparator | 34,906 | diode and copy as two 80/10 fingers a side between dummies (X D C C D X), their source resistors as strips D D C C C C D D; sense kept on a short middle track |
| total of the analog blocks | 130,788 | the trim logic is placed and routed on its own by the flow (`flow/`) |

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
| Search | seven rising tclk edges at 100 kHz, or at up to 200 kHz; the first only loads bit 5 |
| Read the result | code_out[5:0] when done is high |
| Load the register | code_out written to the configuration register that drives code_in, while tmode is still high |
| Leave test mode | the pad current stopped, then tmode and settle low together, at least 5 us after done rises |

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
  Icarus Verilog 13.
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
three corners, `make tclk` runs the search at tclk from 100 kHz to 2 MHz at the three
corners, `make layout` draws the four blocks into `build/gds`, and `make layout-png`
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
| `corners/` | the crossed-corner configuration and the summaries of the crossed and mismatch runs |
| `tests/` | unit tests of the benches' measurements, the model, the flow script and the datasheet scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and table generator, design review, design failures, crossed corners and the tclk sweep, the layout pictures |
