#!/usr/bin/env python3
"""Block simulations at the corner, the model of errors and noise, and one .noise of the whole circuit."""

import csv
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fqbench  # noqa: E402

sys.path.insert(0, str(fqbench.ROOT / "model"))
from fraquil_model import mismatch, noise, trim_yield  # noqa: E402

# SAMPLES AND CHIPS
# Each sample draws device mismatch and the kit's process variation. At tt the kit's process
# draw moves only the poly and active dimensions and the junction capacitances, and keeps its
# sheet resistances and thresholds at their typical values. With process alone, seeds 1 to 10
# moved the test current at code 28 by 0.5% rms. With ngspice's model check on, seeds 1, 3, 4
# and 7 stop on a negative Pclm in the core's narrow pfet_01v8, but signoff runs with the
# check off.
SAMPLE_SEEDS = range(1, 21)
CHIPS = 10000
CHIP_SEED = 1

# CONDITIONS
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SUPPLIES = (1.62, 1.8, 1.98)
DRIFT_TEMPS = {"cold": -30, "hot": 85}
PAD_UA = 20.0
OFFSET_SPAN = 0.01  # tester's share of the test current, either side of it
THRESHOLD_STEPS = 10
NOISE_SWEEP = "dec 20 1k 10meg"

# NAMES IN THE DECKS
BLOCKS = "xblocks"
LEG_CASCODES = ("xmbc", "xmd0c", "xmd1c", "xmd2c", "xmd3c", "xmd4c", "xmd5c", "xmrc")
LEG_MODEL = "msky130_fd_pr__pfet_01v8_lvt"
COPY_CASCODE = "xmcc"
SWITCHES = {".param MC_MM_SWITCH=0": ".param MC_MM_SWITCH=1",
            ".param MC_PR_SWITCH=0": ".param MC_PR_SWITCH=1"}
OPTION_SEED = re.compile(r"(?i)^(\.option\b.*\bseed=)(\d+)\b")
SINK_GROUPS = ("bottom", "resistors", "cascode")


# SAMPLE HEADER
def sample_header(text, seed):
    """signoff's header with mismatch and process variation switched on and its own seed."""
    lines = text.splitlines()
    for off, on in SWITCHES.items():
        if lines.count(off) != 1:
            raise fqbench.BenchError(f"the header has no single line '{off}'")
        lines[lines.index(off)] = on
    seeded = [index for index, line in enumerate(lines) if OPTION_SEED.match(line)]
    if len(seeded) != 1:
        raise fqbench.BenchError("the header has no single .option line with a seed")
    lines[seeded[0]] = OPTION_SEED.sub(lambda match: f"{match.group(1)}{seed}", lines[seeded[0]])
    return "\n".join(lines) + "\n"


# ARRAY TOPOLOGY
def subckt_devices(text, cell):
    """Kit devices of a subcircuit as name: (model, nodes), in lower case."""
    devices = {}
    inside = False
    for line in fqbench.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0] == ".ends" and inside:
            break
        elif inside:
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                devices[words[0]] = (words[models[0]], words[1:models[0]])
    if not devices:
        raise fqbench.BenchError(f"no kit devices in subcircuit {cell}")
    return devices


def _channel(model, nodes):
    return [nodes[0], nodes[2]] if "fet" in model else nodes[:2]


def unit_devices(devices, drain):
    """The cascode, bottom fingers and source resistors of the unit whose drain is drain.

    The array must be flat, as Magic extracts it: the cascode has its gate on vcas, the
    bottom fingers drain into its source, and res_high_po strips run from their sources
    to vss.
    """
    cascodes = [name for name, (model, nodes) in devices.items()
                if "nfet" in model and nodes[0] == drain and nodes[1] == "vcas"]
    if len(cascodes) != 1:
        raise fqbench.BenchError(f"{len(cascodes)} cascodes drain into {drain}; a flat "
                                 "extracted array is needed")
    inner = devices[cascodes[0]][1][2]
    bottom = [name for name, (model, nodes) in devices.items()
              if "nfet" in model and nodes[0] == inner and name != cascodes[0]]
    if not bottom:
        raise fqbench.BenchError(f"no bottom device under the cascode of {drain}")
    reached = {devices[name][1][2] for name in bottom}
    resistors = set()
    while True:
        found = {name for name, (model, nodes) in devices.items()
                 if "res_high_po" in model and name not in resistors
                 and reached & set(nodes[:2])}
        if not found:
            break
        resistors |= found
        reached |= {node for name in found for node in devices[name][1][:2]} - {"vss"}
    if not resistors:
        raise fqbench.BenchError(f"no source resistor in the unit of {drain}")
    return {"bottom": bottom, "resistors": sorted(resistors), "cascode": cascodes}


def bias_line_devices(devices, cascodes):
    """Devices of the cascode bias line: everything reached from icas and vcas through
    channels and resistors, and gates on those nodes, but not the unit cascodes."""
    nodes = {"icas", "vcas"}
    members = set()
    while True:
        found = set()
        for name, (model, terminals) in devices.items():
            if name in members or name in cascodes:
                continue
            channel = _channel(model, terminals)
            if nodes & set(channel) or ("fet" in model and terminals[1] in nodes):
                found.add(name)
        if not found:
            break
        members |= found
        nodes |= {node for name in found for node in _channel(*devices[name])} - {"vss", "vdd"}
    return sorted(members)


# NOISE RESULTS
def read_raw(path):
    """Names and values (points x variables) of an ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise fqbench.BenchError(f"{path}: no binary section")
    lines = data[:split].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if "real" not in fields.get("Flags", ""):
        raise fqbench.BenchError(f"{path}: not a real plot")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    values = np.frombuffer(data[split + len(marker):], dtype="<f8")
    if values.size != count * points or len(names) != count:
        raise fqbench.BenchError(f"{path}: {values.size} values for {count} x {points}")
    return names, values.reshape(points, count)


def device_spectra(names, values):
    """Each device's output noise density, keyed by its instance path, and the frequencies.

    ngspice names a device's total onoise.m.PATH.ELEMENT or onoise_r.PATH.ELEMENT, and its
    parts by one more suffix, so a vector whose name extends another one is a part. The
    totals must add up to onoise_spectrum.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise fqbench.BenchError("the noise plot has no frequency or onoise_spectrum")
    entries = {name: index for index, name in enumerate(names)
               if name.startswith("onoise") and name != "onoise_spectrum"}
    spectra = {}
    for name, index in entries.items():
        cuts = [position for position in range(7, len(name)) if name[position] in "._"]
        if any(name[:position] in entries for position in cuts):
            continue
        parts = name[7:].split(".")
        path = ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]
        spectra[path] = spectra.get(path, 0) + values[:, index]
    total = values[:, names.index("onoise_spectrum")]
    summed = np.sum(list(spectra.values()), axis=0)
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise fqbench.BenchError("the devices' noise does not add up to onoise_spectrum")
    return values[:, 0], spectra


def group_spectrum(spectra, block, devices=None):
    """Sum of the densities of the named devices inside block, or of every device there."""
    prefix = block + "."
    selected = [density for path, density in spectra.items() if path.startswith(prefix)
                and (devices is None or path[len(prefix):].split(".")[0] in devices)]
    if not selected:
        raise fqbench.BenchError(f"no noise from {block} {sorted(devices) if devices else ''}")
    return np.sum(selected, axis=0)


def read_density(path):
    """Two columns of an ngspice wrdata file: frequency and density."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise fqbench.BenchError(f"{path}: {error}") from error
    if table.shape[1] != 2:
        raise fqbench.BenchError(f"{path}: {table.shape[1]} columns")
    return table[:, 0], table[:, 1]


# DECKS
def state_lines(code, round_on, test_mode, supply):
    """Control lines that set the supply, the pins and the tester for one state.

    code may be a number or a shell variable of the deck.
    """
    high = f"{supply:g}"
    test_level = high if test_mode else "0"
    return [
        f"alter vsup dc = {high}",
        f"alter ven dc = {high}",
        f"alter vtmode dc = {test_level}",
        f"alter vsettle dc = {test_level}",
        f"alter vcrnd dc = {high if round_on else '0'}",
        f"alter vpad_on dc = {1 if test_mode else 0}",
        "foreach k 0 1 2 3 4 5",
        f"  let level = (floor({code}/2^$k) - 2*floor({code}/2^($k+1)))*{high}",
        "  alter vc$k dc = $&level",
        "end",
    ]


def supply_tag(supply):
    return f"v{round(supply * 100)}"


def echo(name, expression):
    return [f"let value = {expression}", f'echo "{name} = $&value"']


def leg_vector(cascode):
    return f"@m.{BLOCKS}.xdac.{cascode}.{LEG_MODEL}[id]"


def copy_vector():
    return f"@m.{BLOCKS}.xcmp.{COPY_CASCODE}.{LEG_MODEL}[id]"


def blocks_deck(env, fixture, header, code, nominal, folder):
    """Test mode and normal mode of the bias blocks at one code, 27 C and 1.8 V.

    Every deck reads the legs, the test current, the outputs and the comparator's copy in
    one test-mode operating point, with the pad 1% above the test current so that the clamp
    holds the sense node. The nominal deck first finds the code by dc_trim.script's
    operating-point search, and adds the comparator's threshold by bisection, the outputs
    at every supply and drift temperature, and the noise on vgm at the corner.
    """
    array = f"{BLOCKS}.xarray"
    lines = [
        f"* model block simulations, {'nominal' if nominal else 'mismatch sample'}",
        f".include {header}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {fixture}",
        f".include {fqbench.expand('$ROOT/benches/model/blocks.spice')}",
        f".include {fqbench.expand('$ROOT/benches/code_sources.spice')}",
        f".param code = {code}",
        ".param round = 0",
        "",
        "* SUPPLIES",
        "* The channel loads sit on the chip's supply. The ac value only names the noise input.",
        "Vsup vdd 0 dc {vdd} ac 1",
        "Vload vload vdd 0",
        "",
        "* PINS",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "Vsettle settle_src 0 {vdd}",
        "Rsettle settle_src settle 1k",
        "Vtmode tmode_src 0 {vdd}",
        "Rtmode tmode_src tmode 1k",
        "",
        "* TESTER ON THE PAD",
        "* The pad current follows the test current by the share pad_offset, so that the",
        "* threshold search works on a share in every run.",
        "Vpad_on pad_on 0 0",
        "Vpad_offset pad_offset 0 0",
        "Bpad pad 0 i = v(pad_on)*i(vtest)*(1 + v(pad_offset))",
        "Cpad pad 0 50p",
        "Rpad pad 0 10Meg",
        "",
        "Xblocks vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im_dac im_array icas_dac",
        "+ icas_array tout tin out0 out1 out2 out3 out4 out5 out6 out7 fq_model_blocks",
        "Vim im_dac im_array 0",
        "Vicas icas_dac icas_array 0",
        "Vtest tin tout 0",
        "* The cascode bias current becomes a voltage of 1 V per ampere for .noise.",
        "Hicas icas_sense 0 vicas 1",
        f".include {fqbench.expand('$ROOT/benches/channel_loads.spice')}",
        "",
        ".control",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {fqbench.ROOT} )",
    ]
    if nominal:
        code = "$trim_code"
        lines += [
            "",
            "* SEARCH",
            f"set array = {array}",
            "set supply_sources = ( vsup ven vsettle vtmode )",
            f"source {fqbench.ROOT}/benches/dc_trim.script",
            'echo "filter_ok = $filter_ok"',
        ]

    lines += ["", "* TEST MODE, ROUNDING LEG OFF", f"option temp={SEARCH_TEMP}"]
    lines += state_lines(code, round_on=False, test_mode=True, supply=SEARCH_VDD)
    lines += [f"alter vpad_offset dc = {OFFSET_SPAN}", "op"]
    lines += echo("test_ua", "i(vtest)*1e6")
    lines += echo("dac_test_ua", "i(vim)*1e6")
    lines += echo("copy_ua", f"{copy_vector()}*1e6")
    lines += echo("cmp_above", "v(cmp)")
    for name, cascode in zip(trim_yield.LEGS, LEG_CASCODES):
        lines += echo(f"leg_{name}_ua", f"{leg_vector(cascode)}*1e6")
    for k in fqbench.OUTPUTS:
        lines += echo(f"i_test_{k}", f"-i(vs{k})*1e6")

    if nominal:
        # Shell variables carry the bracket, because every op starts a new plot.
        lines += [
            "",
            "* THRESHOLD",
            f"set low = {-OFFSET_SPAN}",
            f"set high = {OFFSET_SPAN}",
            f"repeat {THRESHOLD_STEPS}",
            "  let middle = ($low + $high)/2",
            "  set middle = $&middle",
            "  alter vpad_offset dc = $middle",
            "  op",
            "  let level = v(cmp)",
            f"  if level > {SEARCH_VDD / 2}",
            "    set low = $middle",
            "  else",
            "    set high = $middle",
            "  end",
            "end",
        ]
        lines += echo("trip_offset", "($low + $high)/2")

    lines += ["", "* NORMAL MODE, ROUNDING LEG ON"]
    lines += state_lines(code, round_on=True, test_mode=False, supply=SEARCH_VDD)
    supplies = SUPPLIES if nominal else (SEARCH_VDD,)
    step = (SUPPLIES[-1] - SUPPLIES[0]) / (len(SUPPLIES) - 1)
    lines.append(f"dc vsup {supplies[0]} {supplies[-1]} {step:g}" if nominal else "op")
    for index, supply in enumerate(supplies):
        point = f"[{index}]" if nominal else ""
        tag = supply_tag(supply)
        for k in fqbench.OUTPUTS:
            lines += echo(f"i_{tag}_{k}", f"-i(vs{k}){point}*1e6")
        lines += echo(f"vgm_{tag}", f"v({array}.vgm){point}")
        lines += echo(f"vgf_{tag}", f"v({array}.vgf){point}")

    if nominal:
        lines += ["", "* DRIFT AT THE TRIMMED CODE"]
        lines += state_lines(code, round_on=True, test_mode=False, supply=SEARCH_VDD)
        for tag, temp in DRIFT_TEMPS.items():
            lines += [f"option temp={temp}", "op"]
            for k in fqbench.OUTPUTS:
                lines += echo(f"i_{tag}_{k}", f"-i(vs{k})*1e6")
            lines += echo(f"vgm_{tag}", f"v({array}.vgm)")
            lines += echo(f"vgf_{tag}", f"v({array}.vgf)")

        lines += ["", "* NOISE ON THE GATE LINE AHEAD OF THE FILTER AND IN THE CASCODE BIAS CURRENT",
                  f"option temp={float(env['SIGNOFF_TEMP']):g}"]
        lines += state_lines(code, round_on=True, test_mode=False,
                             supply=float(env["SIGNOFF_VDD"]))
        lines += [
            "set sqrnoise",
            "set filetype=binary",
            f"noise v({array}.vgm) vsup {NOISE_SWEEP} 1",
            "setplot previous",
            f"write {folder}/gate_noise.raw all",
            f"noise v(icas_sense) vsup {NOISE_SWEEP} 1",
            "setplot previous",
            f"write {folder}/bias_noise.raw all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_deck(env, fixture, segments, folder):
    """The array alone at the corner: R_f, each sink's transconductance, the filter's
    corner and each sink's noise with every device's share."""
    lines = [
        "* array block for the model",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {fixture}",
        f".include {fqbench.expand('$ROOT/benches/model/array_block.spice')}",
        f".include {fqbench.expand('$ROOT/benches/channel_loads.spice')}",
        "",
        "* R_F VALUE",
        "* A copy of R_f's segments between two sources near vgm gives its value at the corner.",
        fqbench.filter_resistor_copy(segments),
        "Xrf_copy rf_a rf_b 0 fq_rf_copy",
        "Vrf_a rf_a 0 0.9",
        "Vrf_b rf_b 0 0.89",
        "",
        "* CASCODE BIAS PROBE",
        "* An ac current into icas, switched on after the noise runs, gives the transfer from",
        "* the cascode bias current to each sink.",
        "Iprobe icas 0 dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let level = v(xarray.vgm)",
        f"let high = level + {fqbench.RF_PROBE_MV / 2000}",
        f"let low = level - {fqbench.RF_PROBE_MV / 2000}",
        "alter vrf_a dc = $&high",
        "alter vrf_b dc = $&low",
        "op",
    ]
    lines += echo("rf_ohm", "(v(rf_a) - v(rf_b))/i(vrf_b)")
    lines += echo("vgm_normal", "v(xarray.vgm)")
    lines += echo("vgf_normal", "v(xarray.vgf)")
    for k in fqbench.OUTPUTS:
        lines += echo(f"i_normal_{k}", f"-i(vs{k})*1e6")

    lines += ["", "* TRANSCONDUCTANCE, vgf TO EACH SINK", "dc iref 19.8u 20.2u 0.2u"]
    for k in fqbench.OUTPUTS:
        lines += echo(f"gm_{k}", f"(i(vs{k})[0] - i(vs{k})[2])/(v(xarray.vgf)[2] - v(xarray.vgf)[0])")

    lines += [
        "", "* GATE FILTER",
        "ac dec 20 1 100k",
        "let ratio = mag(v(xarray.vgf)/v(xarray.vgm))",
        "meas ac corner_hz when ratio = 0.70710678",
    ]
    lines += echo("filter_low_ratio", "ratio[0]")

    lines += ["", "* SINK NOISE", "set sqrnoise", "set filetype=binary"]
    for k in fqbench.OUTPUTS:
        lines += [f"noise v(sense{k}) iref {NOISE_SWEEP} 1", "setplot previous",
                  f"write {folder}/sink_noise_{k}.raw all"]

    lines += ["", "* CASCODE BIAS CURRENT TO EACH SINK",
              "alter @iref[acmag] = 0", "alter @iprobe[acmag] = 1", f"ac {NOISE_SWEEP}"]
    for k in fqbench.OUTPUTS:
        lines.append(f"let transfer{k} = mag(i(vs{k}))*mag(i(vs{k}))")
    lines.append(f"wrdata {folder}/bias_transfer.txt "
                 + " ".join(f"transfer{k}" for k in fqbench.OUTPUTS))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def circuit_noise_deck(env, fixture, code, segments, folder):
    """fqbench's noise deck of the whole circuit, and then the density of output 0 with R_f."""
    deck = fqbench.noise_deck(env, fixture, code, segments)
    end = deck.rindex(".endc")
    spectrum = [
        "* DENSITY OF OUTPUT 0 FOR THE MODEL",
        "set sqrnoise",
        f"noise v(sense0) vsup {NOISE_SWEEP}",
        "setplot previous",
        f"wrdata {folder}/circuit_density.txt onoise_spectrum",
    ]
    return deck[:end] + "\n".join(spectrum) + "\n" + deck[end:]


# READINGS
def legs(figures):
    return np.array([fqbench.need(figures, f"leg_{name}_ua") for name in trim_yield.LEGS])


def block_readings(figures):
    """Legs, ratios and the comparator's copy error of one blocks run, its filter checked."""
    if fqbench.need(figures, "cmp_above") > SEARCH_VDD / 2:
        raise fqbench.BenchError("the comparator does not see the pad above the test current")
    tag = supply_tag(SEARCH_VDD)
    fqbench.check_filter(figures, tag, SEARCH_VDD)
    leg_ua = legs(figures)
    dac_ua = fqbench.need(figures, "dac_test_ua")
    test_ua = fqbench.need(figures, "test_ua")
    sinks = np.array(fqbench.output_currents(figures, tag))
    return {
        "legs": leg_ua,
        "dac_ua": dac_ua,
        "test_ua": test_ua,
        "sinks": sinks,
        "test_ratio": test_ua / dac_ua,
        "test_sink_ratio": np.array(fqbench.output_currents(figures, "test")) / dac_ua,
        "sink_ratio": sinks / (dac_ua + leg_ua[-1]),
        "copy_error_ua": fqbench.need(figures, "copy_ua") - test_ua,
    }


def take_spectra(path):
    """Device spectra of a raw file, which is removed once read."""
    spectra = device_spectra(*read_raw(path))
    os.remove(path)
    return spectra


def same_points(frequency, reference, what):
    if frequency.shape != reference.shape or not np.allclose(frequency, reference, rtol=1e-9):
        raise fqbench.BenchError(f"{what} has other frequency points")


# RUNS
def run_blocks(env, fixture, folder):
    """Nominal blocks: the code, legs, ratios, threshold, supplies, drift and noise sources."""
    figures = fqbench.run(folder, "blocks", blocks_deck(env, fixture, env["SIGNOFF_HEADER"],
                                                        trim_yield.RESET_CODE, True, folder))
    if fqbench.need(figures, "filter_ok") != 1:
        raise fqbench.BenchError("blocks: the filter check failed in the search")
    code = int(fqbench.need(figures, "code"))
    nominal = block_readings(figures)
    nominal["code"] = code

    trip_offset = fqbench.need(figures, "trip_offset")
    if abs(trip_offset) > 0.99 * OFFSET_SPAN:
        raise fqbench.BenchError(f"the comparator's threshold lies outside {OFFSET_SPAN:g} "
                                 "of the test current")
    nominal["offset_ua"] = -trip_offset * nominal["test_ua"]

    dac_ua = nominal["legs"][0] + sum(nominal["legs"][1 + bit]
                                      for bit in range(trim_yield.BITS) if (code >> bit) & 1)
    nominal["dac_sum_error_pct"] = abs(dac_ua / nominal["dac_ua"] - 1) * 100
    if nominal["dac_sum_error_pct"] > 0.1:
        raise fqbench.BenchError(f"the legs add up to {dac_ua:.4f} uA against "
                                 f"{nominal['dac_ua']:.4f} uA at the DAC output")

    nominal["supply_change"] = {}
    for level in SUPPLIES:
        fqbench.check_filter(figures, supply_tag(level), level)
        currents = np.array(fqbench.output_currents(figures, supply_tag(level)))
        nominal["supply_change"][level] = currents / nominal["sinks"] - 1
    nominal["drift_pct"] = {}
    for tag in DRIFT_TEMPS:
        fqbench.check_filter(figures, tag, SEARCH_VDD)
        currents = np.array(fqbench.output_currents(figures, tag))
        nominal["drift_pct"][tag] = (currents.mean() / nominal["sinks"].mean() - 1) * 100

    nominal["gate_noise"] = take_spectra(folder / "gate_noise.raw")
    nominal["bias_noise"] = take_spectra(folder / "bias_noise.raw")
    return nominal


def run_samples(env, fixture, folder, code):
    """One blocks run a seed, mismatch and process variation on, at the nominal run's code."""
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    samples = []
    for seed in SAMPLE_SEEDS:
        header = folder / f"header_sample{seed}.spice"
        header.write_text(sample_header(header_text, seed))
        deck = blocks_deck(env, fixture, header, code, False, folder)
        samples.append(block_readings(fqbench.run(folder, f"sample{seed}", deck)))
    return samples


def run_array(env, fixture, segments, folder):
    """The array block: R_f, the filter's corner, each sink's transconductance and noise,
    and the transfer from the cascode bias current to each sink."""
    figures = fqbench.run(folder, "array", array_deck(env, fixture, segments, folder))
    fqbench.check_filter(figures, "normal", float(env["SIGNOFF_VDD"]))
    array = {
        "filter_ohm": fqbench.need(figures, "rf_ohm"),
        "corner_hz": fqbench.need(figures, "corner_hz"),
        "transconductance": [fqbench.need(figures, f"gm_{k}") for k in fqbench.OUTPUTS],
        "sink_noise": [take_spectra(folder / f"sink_noise_{k}.raw") for k in fqbench.OUTPUTS],
    }
    if not 1e3 < array["filter_ohm"] < 1e9:
        raise fqbench.BenchError(f"R_f read as {array['filter_ohm']} Ohm")
    if not 0.99 < fqbench.need(figures, "filter_low_ratio") <= 1.001:
        raise fqbench.BenchError("the gate filter does not pass its low end")
    try:
        table = np.loadtxt(folder / "bias_transfer.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise fqbench.BenchError(f"bias_transfer.txt: {error}") from error
    if table.shape[1] != 2 * len(fqbench.OUTPUTS):
        raise fqbench.BenchError(f"bias_transfer.txt: {table.shape[1]} columns")
    array["bias_frequency"] = table[:, 0]
    array["bias_transfer"] = [table[:, 2 * k + 1] for k in fqbench.OUTPUTS]
    return array


def run_circuit(env, fixture, segments, folder, code):
    """fqbench's noise of the whole circuit at the code, and output 0's density."""
    figures = fqbench.run(folder, "noise", circuit_noise_deck(env, fixture, code, segments, folder))
    circuit = fqbench.noise_figures(figures, float(env["SIGNOFF_VDD"]))
    circuit["output0_na"] = fqbench.need(figures, "noise_0")
    circuit["frequency"], circuit["density"] = read_density(folder / "circuit_density.txt")
    return circuit


# MODEL
def trim_parameters(nominal, samples):
    """The yield estimator's parameters from the nominal run and the samples."""
    unit_sigma, leg_sigma = mismatch.leg_mismatch(nominal["legs"],
                                                  [sample["legs"] for sample in samples])
    sink_sigma, master_sigma, test_sigma = mismatch.unit_mismatch(
        nominal["test_sink_ratio"], nominal["test_ratio"],
        [sample["test_sink_ratio"] for sample in samples],
        [sample["test_ratio"] for sample in samples])

    # A sample's threshold is the nominal one moved by its copy error, because the diode and
    # copy are the comparator's matched pair and the sense node's gain leaves every other
    # share small. At tt, seeds 1 to 4, this lay within 2 nA of the threshold by bisection.
    offsets = [nominal["offset_ua"] - (sample["copy_error_ua"] - nominal["copy_error_ua"])
               for sample in samples]
    return trim_yield.TrimParameters(
        legs_ua=nominal["legs"], leg_sigma=leg_sigma, unit_sigma=unit_sigma,
        sink_ratio=nominal["sink_ratio"], test_ratio=nominal["test_ratio"],
        sink_sigma=sink_sigma, master_sigma=master_sigma, test_sigma=test_sigma,
        offset_mean_ua=nominal["offset_ua"],
        offset_sigma_ua=mismatch.spread("comparator offset", offsets),
        supply_change=nominal["supply_change"], pad_ua=PAD_UA, target_ua=fqbench.TARGET_UA)


def typical_parameters(parameters):
    """The same chip with every sigma at zero."""
    return dataclasses.replace(parameters, leg_sigma=np.zeros(len(trim_yield.LEGS)),
                               unit_sigma=0, sink_sigma=0, master_sigma=0, test_sigma=0,
                               offset_sigma_ua=0)


def sink_noises(nominal, array, array_devices, temperature):
    """The model's noise of each output, from the block runs."""
    gate_frequency, gate_spectra = nominal["gate_noise"]
    bias_frequency, bias_spectra = nominal["bias_noise"]
    same_points(bias_frequency, gate_frequency, "the cascode bias current's noise")
    same_points(array["bias_frequency"], gate_frequency, "the cascode bias transfer")

    master = unit_devices(array_devices, "vgm")
    gate = {
        "master": group_spectrum(gate_spectra, f"{BLOCKS}.xarray",
                                 {name for group in master.values() for name in group}),
        "dac": group_spectrum(gate_spectra, f"{BLOCKS}.xdac"),
        "core": group_spectrum(gate_spectra, f"{BLOCKS}.xcore"),
    }
    bias_current = (group_spectrum(bias_spectra, f"{BLOCKS}.xdac")
                    + group_spectrum(bias_spectra, f"{BLOCKS}.xcore"))
    cascodes = {unit_devices(array_devices, drain)["cascode"][0]
                for drain in [f"out{k}" for k in fqbench.OUTPUTS] + ["tout", "vgm"]}
    bias_line = set(bias_line_devices(array_devices, cascodes))

    sinks = []
    for k, (frequency, spectra) in enumerate(array["sink_noise"]):
        same_points(frequency, gate_frequency, f"output {k}'s noise")
        unit = unit_devices(array_devices, f"out{k}")
        direct = {group: group_spectrum(spectra, "xarray", set(unit[group]))
                  for group in SINK_GROUPS}
        direct["bias_line"] = group_spectrum(spectra, "xarray", bias_line)
        direct["bias_feed"] = array["bias_transfer"][k] * bias_current
        sinks.append(noise.SinkNoise(frequency, direct, gate, array["transconductance"][k],
                                     array["corner_hz"], array["filter_ohm"], temperature))
    return sinks


def model_figures(nominal, samples, array, circuit, array_devices, temperature):
    """The model's noise and yield against the circuit, as printed figures, and the
    model's chips and output 0's densities for the datasheet."""
    figures = {"code": nominal["code"]}

    # noise
    sinks = sink_noises(nominal, array, array_devices, temperature)
    same_points(circuit["frequency"], sinks[0].frequency, "the circuit's noise")
    output0_na = np.sqrt(noise.integrate(circuit["frequency"], circuit["density"])) * 1e9
    if abs(output0_na / circuit["output0_na"] - 1) > 0.01:
        raise fqbench.BenchError(f"output 0's density integrates to {output0_na:.4f} nA "
                                 f"against ngspice's {circuit['output0_na']:.4f} nA")
    worst = max(range(len(sinks)), key=lambda k: sinks[k].rms_a)
    model_na = sinks[worst].rms_a * 1e9
    figures["noise_error_pct"] = abs(model_na - circuit["total_na"]) / circuit["total_na"] * 100
    figures["model_noise_na"] = model_na
    figures["circuit_noise_na"] = circuit["total_na"]
    figures["model_output0_na"] = sinks[0].rms_a * 1e9
    figures["circuit_output0_na"] = circuit["output0_na"]
    figures["circuit_output0_integrated_na"] = output0_na
    for name, share in sinks[worst].shares.items():
        figures[f"noise_share_{name}_pct"] = share * 100
    figures["filter_corner_hz"] = array["corner_hz"]
    figures["rf_mohm"] = array["filter_ohm"] / 1e6
    figures["cf_pf"] = 1 / (2 * np.pi * array["filter_ohm"] * array["corner_hz"]) * 1e12
    figures["gm_us"] = array["transconductance"][worst] * 1e6

    # yield
    parameters = trim_parameters(nominal, samples)
    estimate = trim_yield.estimate(parameters, CHIPS, CHIP_SEED)
    typical = trim_yield.estimate(typical_parameters(parameters), 1, CHIP_SEED)
    trimmed = estimate.trimmed_ua
    untrimmed = estimate.untrimmed_ua
    figures["yield_pct"] = estimate.yield_pct
    figures["chips"] = CHIPS
    figures["samples"] = len(samples)
    figures["model_code"] = int(typical.code[0])
    figures["model_typical_error_pct"] = float(typical.worst_error_pct[0])
    figures["untrimmed_mean_ua"] = untrimmed.mean()
    figures["untrimmed_sigma_pct"] = untrimmed.std() / untrimmed.mean() * 100
    figures["untrimmed_worst_pct"] = estimate.untrimmed_error_pct.max()
    figures["trimmed_mean_ua"] = trimmed.mean()
    figures["trimmed_sigma_pct"] = trimmed.std() / trimmed.mean() * 100
    figures["trimmed_worst_pct"] = estimate.worst_error_pct.max()
    figures["drift_cold_pct"] = nominal["drift_pct"]["cold"]
    figures["drift_hot_pct"] = nominal["drift_pct"]["hot"]
    figures["supply_low_pct"] = parameters.supply_change[SUPPLIES[0]].mean() * 100
    figures["supply_high_pct"] = parameters.supply_change[SUPPLIES[-1]].mean() * 100
    figures["comparator_offset_mean_na"] = parameters.offset_mean_ua * 1e3
    figures["comparator_offset_sigma_na"] = parameters.offset_sigma_ua * 1e3
    figures["unit_mismatch_pct"] = parameters.sink_sigma * 100
    figures["master_mismatch_pct"] = parameters.master_sigma * 100
    figures["copy_mismatch_pct"] = parameters.test_sigma * 100
    figures["unit_current_sigma_pct"] = parameters.unit_sigma * 100
    figures["dac_sum_error_pct"] = nominal["dac_sum_error_pct"]
    figures["step_pct"] = parameters.legs_ua[1] / nominal["sinks"].mean() * 100
    for name, current, sigma in zip(trim_yield.LEGS, parameters.legs_ua, parameters.leg_sigma):
        figures[f"leg_{name}_ua"] = current
        figures[f"leg_{name}_sigma_pct"] = sigma * 100
    return figures, estimate, sinks[0]


def write_tables(folder, estimate, output0, circuit):
    """The chips after the trim, and output 0's densities, for the datasheet."""
    with open(folder / "post_trim.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["chip", "code", "worst_error_pct", "untrimmed_error_pct"])
        for chip, row in enumerate(zip(estimate.code, estimate.worst_error_pct,
                                       estimate.untrimmed_error_pct)):
            writer.writerow([chip, int(row[0]), f"{row[1]:.5f}", f"{row[2]:.5f}"])
    with open(folder / "noise_density.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "model_a2_hz", "circuit_a2_hz"])
        for row in zip(output0.frequency, output0.density, circuit["density"]):
            writer.writerow([f"{value:.6e}" for value in row])


# MAIN
def main():
    try:
        env = fqbench.environment()
        if not os.environ.get("SIGNOFF_TEMP"):
            raise fqbench.BenchError("not run by signoff: SIGNOFF_TEMP unset")
        env["SIGNOFF_TEMP"] = os.environ["SIGNOFF_TEMP"]
        folder = Path(env["SIGNOFF_DIR"])
        fixture = fqbench.netlist_files(folder)
        segments = fqbench.filter_resistor((fqbench.ROOT / "spice/fq_array.spice").read_text())
        array_devices = subckt_devices(Path(env["SIGNOFF_NETLIST"]).read_text(), "fq_array")

        nominal = run_blocks(env, fixture, folder)
        samples = run_samples(env, fixture, folder, nominal["code"])
        array = run_array(env, fixture, segments, folder)
        circuit = run_circuit(env, fixture, segments, folder, nominal["code"])

        figures, estimate, output0 = model_figures(nominal, samples, array, circuit,
                                                   array_devices, float(env["SIGNOFF_TEMP"]))
        write_tables(folder, estimate, output0, circuit)
    except (fqbench.BenchError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
