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

All figures are from the schematic with estimated wire loads; no block is drawn
yet. They come from `signoff run signoff/fraquil.toml` in CI on a clean clone
(its table is `build/signoff/fraquil/spec/table.md`), and each was also made alone
by `signoff sim signoff/fraquil.toml BENCH --corner C` with the same result. The
corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V,
-30 C) and fast (ff, resistors and capacitors low, 1.98 V, 85 C). The trim and
function rows run at 27 C at each corner, as the production trim does.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical: worst output error after the search, whole circuit | 3 % | 0.24 | | |
| function: the same at each process and supply, 27 C | 3 % | 0.24 | 0.23 | 0.25 |
| trim: worst output error at 1.62, 1.8 and 1.98 V after the search at 1.8 V, 10 mismatch samples | 3 % | 0.99 | 0.66 | 1.22 |
| untrimmed spread at mid code, 10 mismatch samples (reported) | | 7.1 | 9.9 | 29.0 |
| noise: worst sink, 1 kHz to 10 MHz, at the searched code | 10 nA rms | 5.06 | 4.48 | 5.79 |
| compliance: output change from 0.5 to 1.3 V | 1 % | | 0.12 | |
| ripple_1mhz: output change for 20 mV on the supply | 0.2 % | 0.017 | 0.026 | 0.016 |
| settle_enable | 20 us | 5.5 | 6.7 | 6.2 |
| settle_ramp_1us | 20 us | 5.5 | 6.6 | 6.1 |
| settle_ramp_100us | 20 us | 0 | 0 | 0 |
| supply_current: normal mode, outputs and comparator excluded | 160 uA | 44.0 | | |
| startup: core after 1 us and 100 us ramps | 20 us | 4.4 | 2.0 | 5.3 |
| core_loop: peak loop gain | 1 | 0.52 | 0.51 | 0.53 |
| logic_bench and logic_reset: failures and unknown outputs (Icarus) | 0 | 0 and 0 | | |
| gm_temperature, stretch: replica gm from -30 to 85 C | 15 % | 7.4 | 8.3 | 6.1 |
| ripple_40mhz, stretch | 1 % | 0.68 | 0.79 | 0.64 |

The noise figures leave out R_f's own thermal noise, because the kit's res_xhigh_po
makes none in ngspice. A plain resistor of the same value in its place gave about
0.24 nA at an output (a design run of the array alone at tt, schematic, not kept as a
bench). The settle_ramp_100us row reads 0 because every output is already within 1% when
the ramp ends. The search finds code 28 at tt, 40 at slow and 14 at fast (27 C). Not built yet,
and listed in `signoff/pending`: the Python model and its noise agreement row, the
array's layout (the noise and ripple rows are meant for the extracted array), the
logic's flow through OpenROAD, the remaining planted faults and the datasheet.

## Tools

The project needs these tools, which the `chip` machine provides:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything failing is listed in
  `signoff/pending`.
- ngspice 45 with XSPICE's d_cosim and the Icarus Verilog shim (`ivlng`), and
  Icarus Verilog 13.
- The SKY130 kit in `$PDK_ROOT` (`sky130A`, with `sky130_fd_sc_hd`).
- Python 3 with pytest, which `make test` installs from PyPI.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make main` | builds the search from source and runs the whole circuit at tt: search, then normal mode; prints the eight output currents (`i0` to `i7`, uA) and the trim code |
| `make test` | unit tests, then `signoff run signoff/fraquil.toml` over every row, corner and planted fault, then prints `signoff/pending` |

`bash .ci/run` installs the system packages and runs `make test`, as CI does.
`make gmid` sweeps the gm/ID tables that the devices were sized from, and
`make comparator` records the comparator's decision time and threshold at the
three corners.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `fq_core`, `fq_dac`, `fq_array`, `fq_comparator`; the logic wrapper `fq_logic`; the top level `fraquil` |
| `rtl/` | the trim search `fq_trim_sar.sv` and its d_cosim pin wrapper |
| `benches/` | ngspice decks, the trim and noise command benches, the logic testbench, the gm/ID sweep |
| `signoff/` | the configuration, the locked limits' copy, `pending` |
| `tests/` | unit tests of the command benches' measurements, planted faults in `tests/faults/` |
| `doc/` | design review, design failures |
