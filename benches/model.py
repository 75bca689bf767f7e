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
# The blocks decks are written for these.
SEARCH_VDD = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
DRIFT_TEMPS = {"cold": -30, "hot": 85}
PAD_UA = 20.0
OFFSET_SPAN = 0.01  # tester's share of the test current, either side of it
NOISE_SWEEP = "dec 20 1k 10meg"

# NAMES IN THE DECKS
SWITCHES = {".param MC_MM_SWITCH=0": ".param MC_MM_SWITCH=1",
            ".param MC_PR_SWITCH=0": ".param MC_PR_SWITCH=1"}
OPTION_SEED = re.compile(r"(?i)^(\.option\b.*\bseed=)(\d+)\b")
ARRAY_PORTS = {"iin": "im_array", "icas": "icas_array", "tout": "tout", "xfer": "xblocks.xfer",
               **{f"out{k}": f"out{k}" for k in range(8)}}  # array pin: node of the decks
UNIT_DRAINS = tuple(f"out{k}" for k in range(8)) + ("vgm",)
GATE_LINES = ("vgf", "vgm")  # the bottom devices' gates
LEG_NETS = {"base": "pb", **{f"bit{bit}": f"p{bit}" for bit in range(6)},
            "round": "pr"}  # leg: its units' drain, the cascode's source
DAC_PATH = "xblocks.xdac"
COMPARATOR_PATH = "xblocks.xcmp"
DECKS = fqbench.ROOT / "benches" / "model"
PLACEHOLDER = re.compile(r"\$([A-Z][A-Z_]*)\b")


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


def other_terminal(nodes, node):
    """The source or drain of a transistor that is not node. Magic writes a device's source
    and drain in either order."""
    return nodes[2] if nodes[0] == node else nodes[0]


def unit_legs(devices, drain):
    """The legs of the unit whose drain is drain: each a cascode into drain, the bottom
    devices under it and their source resistors. The base and every trim finger is a leg of
    its own, and a finger's cascode gate is on vcas, on vss or on its switch.

    The array must be flat, as Magic extracts it. A transistor on drain whose other side
    holds no device gated by a gate line (the bypass switch, a pull-down, a clamp's
    output device from vdd) is no leg.
    """
    legs = []
    for name, (model, nodes) in sorted(devices.items()):
        if "nfet" not in model or drain not in (nodes[0], nodes[2]):
            continue
        inner = other_terminal(nodes, drain)
        if inner in ("vss", "vdd", drain):
            continue
        bottom = sorted(other for other, (kind, terminals) in devices.items()
                        if "nfet" in kind and other != name and inner in (terminals[0], terminals[2])
                        and terminals[1] in GATE_LINES)
        if not bottom:
            continue
        reached = {other_terminal(devices[other][1], inner) for other in bottom} - {"vss"}
        resistors = set()
        while True:
            found = {other for other, (kind, terminals) in devices.items()
                     if "res_high_po" in kind and other not in resistors
                     and reached & set(terminals[:2])}
            if not found:
                break
            resistors |= found
            reached |= {node for other in found for node in devices[other][1][:2]} - {"vss"}
        if not resistors:
            raise fqbench.BenchError(f"no source resistor under {name}, a leg of {drain}")
        legs.append({"cascode": name, "inner": inner, "bottom": bottom,
                     "resistors": sorted(resistors)})
    if not legs:
        raise fqbench.BenchError(f"no cascode with bottom devices drains into {drain}; a flat "
                                 "extracted array is needed")
    return legs


def resistor_chain(devices, start, end):
    """The res_high_po strips of a series chain from node start to node end, in order."""
    chain = []
    node = start
    while node != end:
        touching = [name for name, (model, nodes) in devices.items()
                    if "res_high_po" in model and node in nodes[:2] and name not in chain]
        if len(touching) != 1:
            raise fqbench.BenchError(f"{len(touching)} res_high_po strips at node {node}")
        chain.append(touching[0])
        first, second = devices[touching[0]][1][:2]
        node = second if first == node else first
    return chain


def gates_on(devices, node):
    """Transistors with their gate on node."""
    found = sorted(name for name, (model, nodes) in devices.items()
                   if "fet" in model and nodes[1] == node)
    if not found:
        raise fqbench.BenchError(f"no gate on {node}")
    return found


def array_map(devices, drains=UNIT_DRAINS):
    """The array's devices that the noise model reads: every unit's legs (cascode, bottom
    fingers and each finger's strips), the cascode bias line and its gates, and the gates on vgf."""
    units = {}
    for drain in drains:
        units[drain] = []
        for leg in unit_legs(devices, drain):
            fingers = [(finger, resistor_chain(devices,
                                               other_terminal(devices[finger][1], leg["inner"]),
                                               "vss"))
                       for finger in leg["bottom"]]
            units[drain].append({"cascode": leg["cascode"], "fingers": fingers})
    replicas = [name for name, (model, nodes) in devices.items()
                if "nfet" in model and nodes[0] == nodes[1] == "icas"]
    if len(replicas) != 1:
        raise fqbench.BenchError(f"{len(replicas)} diodes on icas")
    replica = replicas[0]
    return {
        "nodes": {name: nodes for name, (model, nodes) in devices.items() if "fet" in model},
        "units": units,
        "replica": replica,
        "bias_resistors": resistor_chain(devices, devices[replica][1][2], "vss"),
        "line_resistors": resistor_chain(devices, "icas", "vcas"),
        "line_gates": gates_on(devices, "vcas"),
        "filter_gates": gates_on(devices, "vgf"),
    }


def device_lines(text, cell):
    """Model and parameters of each kit device of a subcircuit, as written."""
    lines = {}
    inside = False
    for line in fqbench.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            models = [index for index, word in enumerate(words)
                      if word.startswith("sky130_fd_pr__")]
            if models:
                lines[words[0].lower()] = " ".join(words[models[0]:])
    return lines


# DAC AND COMPARATOR PROBES
def cascode_fingers(devices, gate, node):
    """pfets with their gate on gate and a source or drain on node.

    Magic writes a finger's source and drain in either order, so both are searched.
    """
    return sorted((name for name, (model, nodes) in devices.items()
                   if "pfet" in model and nodes[1] == gate and node in (nodes[0], nodes[2])),
                  key=lambda name: (len(name), name))


def block_probes(netlist):
    """Instance paths whose drain currents add up to each DAC leg and to the comparator's
    copy, by figure name. A wide cascode may be drawn as fingers, and every finger counts.

    The comparator's upper clamp also has a diffusion on sense, so the copy's cascode is
    told from it by its gate on casc.
    """
    groups = [(f"leg_{leg}_ua", "fq_dac", DAC_PATH, "vbpc", net) for leg, net in LEG_NETS.items()]
    groups.append(("copy_ua", "fq_comparator", COMPARATOR_PATH, "casc", "sense"))
    cells = {}
    probes = {}
    for figure, cell, path, gate, node in groups:
        if cell not in cells:
            cells[cell] = subckt_devices(netlist, cell)
        devices = cells[cell]
        fingers = cascode_fingers(devices, gate, node)
        if not fingers:
            raise fqbench.BenchError(f"{figure}: no pfet of {cell} has its gate on {gate} and "
                                     f"a diffusion on {node}")
        probes[figure] = [f"@m.{path}.{name}.m{devices[name][0]}[id]" for name in fingers]
    return probes


def current_lines(probes):
    """Control lines that print each finger's drain current in uA."""
    lines = []
    for figure, paths in probes.items():
        for index, path in enumerate(paths):
            lines += [f"let value = {path}*1e6", f'echo "{figure}_finger{index} = $&value"']
    return "\n".join(lines)


def summed_currents(figures, probes):
    """Each leg's and the copy's current in uA, its fingers added.

    ngspice gives a BSIM4 device's id in the channel's own direction, whichever terminal is
    written first, so every finger of a conducting cascode reads positive.
    """
    currents = {}
    for figure, paths in probes.items():
        fingers = [fqbench.need(figures, f"{figure}_finger{index}") for index in range(len(paths))]
        if not all(finger > 0 for finger in fingers):
            raise fqbench.BenchError(f"{figure}: fingers read {fingers} uA, not all positive")
        currents[figure] = float(sum(fingers))
    return currents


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
def fill(name, values):
    """A deck of benches/model with its $NAMES filled in. A name left without a value fails."""
    text = (DECKS / name).read_text()

    def value(match):
        key = match.group(1)
        if key in ("ROOT", "PDK_ROOT"):
            return match.group(0)
        if key not in values:
            raise fqbench.BenchError(f"{name}: no value for ${key}")
        return str(values[key])

    return fqbench.expand(PLACEHOLDER.sub(value, text))


def supply_tag(supply):
    return f"v{round(supply * 100)}"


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


def block_readings(figures, probes):
    """Legs, ratios and the comparator's copy error of one blocks run, its filter checked."""
    figures = {**figures, **summed_currents(figures, probes)}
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
def run_blocks(env, fixture, folder, probes):
    """Nominal blocks: the code, legs, ratios, threshold, supplies and drift."""
    deck = fill("blocks_nominal.sp", {
        "SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
        "FIXTURE": fixture, "CODE": trim_yield.RESET_CODE, "CURRENTS": current_lines(probes)})
    figures = fqbench.run(folder, "blocks", deck)
    if fqbench.need(figures, "filter_ok") != 1:
        raise fqbench.BenchError("blocks: the filter check failed in the search")
    code = int(fqbench.need(figures, "code"))
    nominal = block_readings(figures, probes)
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

    return nominal


def run_samples(env, fixture, folder, code, probes):
    """One blocks run a seed, mismatch and process variation on, at the nominal run's code."""
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    samples = []
    for seed in SAMPLE_SEEDS:
        header = folder / f"header_sample{seed}.spice"
        header.write_text(sample_header(header_text, seed))
        deck = fill("blocks_sample.sp", {"SIGNOFF_HEADER": header,
                                         "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                                         "FIXTURE": fixture, "CODE": code,
                                         "CURRENTS": current_lines(probes)})
        samples.append(block_readings(fqbench.run(folder, f"sample{seed}", deck), probes))
    return samples


def op_device(figures, name):
    """A transistor of the operating point as the noise model's Device."""
    def read(quantity):
        return fqbench.need(figures, f"{quantity}_{name}")
    return noise.Device(gm=read("gm"), gmb=read("gmbs"), gds=read("gds"), current=read("id"),
                        source_capacitance=read("css") + read("capbs"),
                        drain_capacitance=read("cdd") + read("capbd"))


def terminal_voltages(figures, nodes):
    """Drain, gate and source voltages of a transistor at the operating point. The kit's
    devices have inner source and drain nodes, so their own vgs and vds miss the contacts'
    drop."""
    def level(node):
        return 0.0 if node == "vss" else fqbench.need(figures, f"v_{ARRAY_PORTS.get(node, node)}")
    if nodes[3] != "vss":
        raise fqbench.BenchError(f"a body on {nodes[3]}, not vss")
    return tuple(level(node) for node in nodes[:3])


def run_operating_point(env, fixture, segments, folder, code, layout):
    """The bias blocks in normal mode at the code: every device that the noise model reads."""
    legs = [leg for unit in layout["units"].values() for leg in unit]
    fingers = [finger for leg in legs for finger, _ in leg["fingers"]]
    cascodes = [leg["cascode"] for leg in legs]
    transistors = sorted({layout["replica"], *fingers, *cascodes, *layout["line_gates"],
                          *layout["filter_gates"]})
    resistors = sorted({strip for leg in legs for _, strips in leg["fingers"] for strip in strips}
                       | set(layout["bias_resistors"]) | set(layout["line_resistors"]))
    nodes = {node for name in transistors for node in layout["nodes"][name]} - {"vss"}
    deck = fill("operating_point.sp", {
        "SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
        "FIXTURE": fixture, "CODE": code, "RF_COPY": fqbench.filter_resistor_copy(segments),
        "TRANSISTORS": " ".join(transistors), "RESISTORS": " ".join(resistors),
        "NODES": " ".join(sorted(nodes - set(ARRAY_PORTS))),
        "PORTS": " ".join(sorted(ARRAY_PORTS[node] for node in nodes & set(ARRAY_PORTS)))})
    figures = fqbench.run(folder, "operating_point", deck)
    fqbench.check_filter(figures, "normal", float(env["SIGNOFF_VDD"]))
    if not 1e3 < fqbench.need(figures, "rf_ohm") < 1e9:
        raise fqbench.BenchError(f"R_f read as {figures['rf_ohm']} Ohm")
    return figures


def conducting_legs(layout, point, share=0.01):
    """The layout with each unit's legs cut to those that conduct at the operating point,
    largest first. A trim finger that is off carries only leakage and makes no noise."""
    units = {}
    for drain, legs in layout["units"].items():
        currents = {leg["cascode"]: abs(fqbench.need(point, f"id_{leg['cascode']}"))
                    for leg in legs}
        total = sum(currents.values())
        if not total > 0:
            raise fqbench.BenchError(f"the unit of {drain} carries no current")
        units[drain] = sorted((leg for leg in legs if currents[leg["cascode"]] > share * total),
                              key=lambda leg: -currents[leg["cascode"]])
    return {**layout, "units": units}


def run_device_noise(env, folder, name, model_line, voltages):
    """One array device alone at its terminal voltages: its small-signal figures, and its
    drain-current density split into thermal (everything white) and flicker."""
    drain, gate, source = voltages
    output = folder / f"device_{name}.raw"
    deck = fill("device_noise.sp", {
        "SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "DEVICE": model_line, "DRAIN_V": f"{drain:.6g}",
        "GATE_V": f"{gate:.6g}", "SOURCE_V": f"{source:.6g}", "SWEEP": NOISE_SWEEP,
        "OUTPUT": output})
    figures = fqbench.run(folder, f"device_{name}", deck)
    names, values = read_raw(output)
    os.remove(output)
    return (figures, *device_densities(names, values))


def device_densities(names, values):
    """Frequencies, and a device's drain-current density split into thermal (everything
    white) and flicker, from its noise plot."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise fqbench.BenchError("the device's noise has no frequency or onoise_spectrum")
    flicker = [index for index, vector in enumerate(names) if vector.endswith(".1overf")]
    if len(flicker) != 1:
        raise fqbench.BenchError(f"{len(flicker)} flicker spectra in the device's noise")
    total = values[:, names.index("onoise_spectrum")]
    flicker = values[:, flicker[0]]
    if np.any(flicker > total * (1 + 1e-9)):
        raise fqbench.BenchError("the device's flicker noise lies above its total")
    return values[:, 0], total - flicker, flicker


def run_feed_noise(env, fixture, folder, code, point):
    """Core and DAC with their outputs held at the array's voltages: the master current's
    density by block (core, DAC, the rest) and the cascode bias current's."""
    deck = fill("feed_noise.sp", {
        "SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
        "FIXTURE": fixture, "CODE": code, "SWEEP": NOISE_SWEEP,
        "IM_V": f"{fqbench.need(point, 'im_v'):.6g}",
        "ICAS_V": f"{fqbench.need(point, 'icas_v'):.6g}",
        "TIN_V": f"{fqbench.need(point, 'tin_v'):.6g}",
        "OUTPUT_IM": folder / "feed_im.raw", "OUTPUT_ICAS": folder / "feed_icas.raw"})
    figures = fqbench.run(folder, "feed_noise", deck)
    for name in ("im", "icas"):
        held = fqbench.need(figures, f"{name}_a")
        carried = fqbench.need(point, f"{name}_a")
        if abs(held / carried - 1) > 0.005:
            raise fqbench.BenchError(f"the held {name} carries {held:.4g} A against "
                                     f"{carried:.4g} A")
    frequency, spectra = take_spectra(folder / "feed_im.raw")
    master = {"dac": group_spectrum(spectra, "xfeed.xdac"),
              "core": group_spectrum(spectra, "xfeed.xcore")}
    master["feed_other"] = np.clip(sum(spectra.values()) - master["dac"] - master["core"], 0, None)
    bias_frequency, bias_spectra = take_spectra(folder / "feed_icas.raw")
    same_points(bias_frequency, frequency, "the cascode bias current's noise")
    return frequency, master, np.sum(list(bias_spectra.values()), axis=0)


def run_devices(env, folder, layout, lines, point):
    """Every unit's fingers and cascode, and the bias replica, each alone at its operating
    point. Returns the frequencies and, by name, (Device, thermal, flicker)."""
    names = [layout["replica"]] + [name for unit in layout["units"].values() for leg in unit
                                   for name in [leg["cascode"]]
                                   + [finger for finger, _ in leg["fingers"]]]
    devices = {}
    frequency = None
    for name in names:
        voltages = terminal_voltages(point, layout["nodes"][name])
        figures, points, thermal, flicker = run_device_noise(env, folder, name, lines[name],
                                                             voltages)
        if frequency is None:
            frequency = points
        same_points(points, frequency, f"device {name}'s noise")
        device = op_device(point, name)
        alone = fqbench.need(figures, "id")
        if abs(alone / device.current - 1) > 1e-3:
            raise fqbench.BenchError(f"device {name} alone carries {alone:.5g} A against "
                                     f"{device.current:.5g} A in the array")
        devices[name] = (device, thermal, flicker)
    return frequency, devices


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


def strip_resistance(point, strips):
    return sum(fqbench.need(point, f"r_{strip}") for strip in strips)


def build_unit(frequency, layout, point, devices, drain, temperature):
    legs = []
    for leg in layout["units"][drain]:
        fingers = [noise.Finger(devices[finger][0], strip_resistance(point, strips),
                                devices[finger][1], devices[finger][2])
                   for finger, strips in leg["fingers"]]
        cascode, cascode_thermal, cascode_flicker = devices[leg["cascode"]]
        legs.append(noise.Unit(frequency, fingers, cascode, cascode_thermal + cascode_flicker,
                               temperature))
    return noise.Legs(legs)


def filter_capacitance(point, layout):
    """C_f: every gate capacitance on vgf, the MOS capacitors' and the units' bottom fingers'."""
    return sum(fqbench.need(point, f"cgg_{name}") for name in layout["filter_gates"])


def sink_noises(frequency, layout, point, devices, feed, temperature):
    """The model's noise of each output, built source by source from the block runs."""
    feed_frequency, master_feed, bias_feed = feed
    same_points(feed_frequency, frequency, "the feed noise")
    master = build_unit(frequency, layout, point, devices, "vgm", temperature)

    # gate line ahead of the filter: the feed and the master's own noise across 1 / G_m
    master_gm = master.transconductance
    gate = {name: density / master_gm ** 2 for name, density in master_feed.items()}
    gate["master"] = master.density / master_gm ** 2

    replica = devices[layout["replica"]]
    line_capacitance = sum(fqbench.need(point, f"cgg_{name}") for name in layout["line_gates"])
    bias_line = noise.bias_line_density(
        frequency, replica[0], replica[1] + replica[2], bias_feed,
        strip_resistance(point, layout["bias_resistors"]),
        strip_resistance(point, layout["line_resistors"]), line_capacitance, temperature)

    filter_ohm = fqbench.need(point, "rf_ohm")
    corner_hz = 1 / (2 * np.pi * filter_ohm * filter_capacitance(point, layout))
    sinks = []
    for k in fqbench.OUTPUTS:
        unit = build_unit(frequency, layout, point, devices, f"out{k}", temperature)
        direct = dict(unit.spectra)
        direct["bias_line"] = unit.gate_to_drain() * bias_line
        sinks.append((unit, noise.SinkNoise(frequency, direct, gate, unit.transconductance,
                                            corner_hz, filter_ohm, temperature)))
    return master, sinks, corner_hz, filter_ohm


def noise_figures(model, circuit, temperature):
    """The model's noise source by source against the circuit's total, as printed figures."""
    master, sinks, corner_hz, filter_ohm = model
    frequency = sinks[0][1].frequency
    same_points(circuit["frequency"], frequency, "the circuit's noise")
    output0_na = np.sqrt(noise.integrate(circuit["frequency"], circuit["density"])) * 1e9
    if abs(output0_na / circuit["output0_na"] - 1) > 0.01:
        raise fqbench.BenchError(f"output 0's density integrates to {output0_na:.4f} nA "
                                 f"against ngspice's {circuit['output0_na']:.4f} nA")
    worst = max(fqbench.OUTPUTS, key=lambda k: sinks[k][1].rms_a)
    unit, sink = sinks[worst]
    model_na = sink.rms_a * 1e9
    figures = {
        "noise_error_pct": abs(model_na - circuit["total_na"]) / circuit["total_na"] * 100,
        "model_noise_na": model_na,
        "circuit_noise_na": circuit["total_na"],
        "worst_output": worst,
        "model_output0_na": sinks[0][1].rms_a * 1e9,
        "circuit_output0_na": circuit["output0_na"],
        "circuit_output0_integrated_na": output0_na,
    }
    for name, power in sink.power.items():
        figures[f"model_{name}_na"] = np.sqrt(power) * 1e9
        figures[f"noise_share_{name}_pct"] = power / sink.total_a2 * 100

    # operating point of the worst sink
    top = int(np.argmin(np.abs(frequency - 1e6)))
    finger = unit.fingers[0]
    impedance = noise.source_impedance(0.0, finger.resistance, 0.0)
    figures["bottom_gm_us"] = finger.device.gm * 1e6
    figures["bottom_gmb_us"] = finger.device.gmb * 1e6
    figures["bottom_id_ua"] = finger.device.current * 1e6
    figures["source_kohm"] = finger.resistance / 1e3
    figures["gm_rs"] = finger.device.source_gm * finger.resistance
    figures["degeneration"] = float(noise.channel_to_drain(finger.device, impedance))
    figures["bottom_gamma"] = noise.excess_factor(finger.device, finger.thermal[top], temperature)
    figures["cascode_gm_us"] = unit.cascode.gm * 1e6
    figures["unit_gm_us"] = unit.transconductance * 1e6
    figures["master_gm_us"] = master.transconductance * 1e6
    figures["filter_corner_hz"] = corner_hz
    figures["rf_mohm"] = filter_ohm / 1e6
    figures["cf_pf"] = 1 / (2 * np.pi * filter_ohm * corner_hz) * 1e12
    return figures, sinks[0][1]


def model_figures(nominal, samples):
    """The model's yield, as printed figures, and its chips for the datasheet."""
    figures = {"code": nominal["code"]}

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
    return figures, estimate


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
        temperature = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(env["SIGNOFF_DIR"])
        fixture = fqbench.netlist_files(folder)
        segments = fqbench.filter_resistor((fqbench.ROOT / "spice/fq_array.spice").read_text())
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        layout = array_map(subckt_devices(netlist, "fq_array"))
        lines = device_lines(netlist, "fq_array")
        probes = block_probes(netlist)

        nominal = run_blocks(env, fixture, folder, probes)
        samples = run_samples(env, fixture, folder, nominal["code"], probes)
        code = nominal["code"]
        point = run_operating_point(env, fixture, segments, folder, code, layout)
        layout = conducting_legs(layout, point)
        frequency, devices = run_devices(env, folder, layout, lines, point)
        feed = run_feed_noise(env, fixture, folder, code, point)
        circuit = run_circuit(env, fixture, segments, folder, code)

        model = sink_noises(frequency, layout, point, devices, feed, temperature)
        figures, output0 = noise_figures(model, circuit, temperature)
        yield_figures, estimate = model_figures(nominal, samples)
        figures = {**yield_figures, **figures}
        write_tables(folder, estimate, output0, circuit)
    except (fqbench.BenchError, noise.SpectrumError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
