"""Decks and readings shared by the command benches (trim, noise)."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_UA = 20.0
OUTPUTS = range(8)
ARRAY = "xtop.xbias.xarray"
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A run that gave no trustworthy figure."""


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def trim_word():
    """The channels' trim word tc (0 to 15) from SIGNOFF_TC, 0000 when the row sets none."""
    text = os.environ.get("SIGNOFF_TC", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TC is {text!r}, not a number") from None
    if value != int(value) or not 0 <= value <= 15:
        raise BenchError(f"SIGNOFF_TC is {text}, not a word of 0 to 15")
    return int(value)


def word_target_ua(tc, target_ua=TARGET_UA):
    """A channel's nominal current at word tc, in two's complement: 16 uA at 1000, 23.5 uA at 0111."""
    signed = tc - 16 if tc >= 8 else tc
    return target_ua * (1 + 0.025 * signed)


def expand(text):
    """Put the project's and the kit's paths into a netlist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is unset")
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root)


def netlist_files(folder):
    """Copies of the bench fixture and the top level with their paths filled in."""
    folder = Path(folder)
    for name in ("spice/fq_logic.spice", "spice/fraquil.spice", "benches/fixture.spice"):
        source = ROOT / name
        text = expand(source.read_text())
        text = text.replace(".include fq_logic.spice", f".include {folder / 'fq_logic.spice'}")
        text = text.replace(f".include {ROOT}/spice/fraquil.spice", f".include {folder / 'fraquil.spice'}")
        (folder / source.name).write_text(text)
    return folder / "fixture.spice"


# READING
def read_figures(log):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, name):
    if name not in figures:
        raise BenchError(f"the run printed no {name}")
    return figures[name]


def worst_error_pct(currents_ua, target_ua=TARGET_UA):
    """Largest |I - target| / target over the outputs, in percent."""
    currents = list(currents_ua)
    if not currents:
        raise BenchError("no output currents")
    return max(abs(current - target_ua) / target_ua * 100 for current in currents)


def output_currents(figures, phase):
    return [need(figures, f"i_{phase}_{k}") for k in OUTPUTS]


def check_filter(figures, phase, supply):
    """The filter nodes of a normal-mode window: vgf within 1 mV of vgm, both inside the rails."""
    vgm = need(figures, f"vgm_{phase}")
    vgf = need(figures, f"vgf_{phase}")
    if abs(vgf - vgm) > 1e-3:
        raise BenchError(f"{phase}: vgf is {(vgf - vgm) * 1e3:.3f} mV from vgm")
    for name, level in (("vgm", vgm), ("vgf", vgf)):
        if not 0 <= level <= supply:
            raise BenchError(f"{phase}: {name} at {level} V, outside 0 to {supply} V")


# RUNNING
def run(folder, name, deck):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path}: " + "; ".join(errors[:3]))
    return read_figures(log)


def window_measures(phase, start_us, stop_us):
    """Control lines that print the outputs and the filter nodes averaged over a window."""
    lines = []
    for k in OUTPUTS:
        lines += [f"meas tran current avg i(vs{k}) from={start_us}u to={stop_us}u",
                  f"let ua = -current*1e6",
                  f'echo "i_{phase}_{k} = $&ua"']
    for node in ("vgm", "vgf"):
        lines += [f"meas tran level avg v({ARRAY}.{node}) from={start_us}u to={stop_us}u",
                  f'echo "{node}_{phase} = $&level"']
    return "\n".join(lines)


# SEARCH DECK
# The tester's clock runs at 125 kHz, the highest rate that the datasheet states. Test mode is
# entered at 18 us, and seven rising edges from 23 us end the search at 71 us. The result is
# read and test mode is left half a period away from an edge, as the tester's rules ask.
TCLK_US = 8
TMODE_US = 18
FIRST_EDGE_US = TMODE_US + 5
SEARCH_DONE_US = FIRST_EDGE_US + 6.5 * TCLK_US
EXIT_US = SEARCH_DONE_US + TCLK_US
MID_CODE = 32


def search_deck(env, fixture, search_vdd, supplies=(), stop_us=None, temp=None):
    """The tester's trim sequence on the whole circuit in one transient.

    Untrimmed window at the register's reset value (mid code), search at search_vdd,
    the found code loaded into code_in while tmode is still high, tmode and settle
    dropped together, then one window at each of the further supplies, each after
    settle has been held high again for 10 us. With temp, the run is at that
    temperature instead of the corner's.
    """
    supply_points = [(0, 0), (1, search_vdd)]
    windows = [("untrimmed", TMODE_US - 3, TMODE_US), ("trimmed", EXIT_US + 12, EXIT_US + 15)]
    settle_points = [(0, 1), (12, 1), (12.002, 0), (TMODE_US, 0), (TMODE_US + 0.002, 1),
                     (EXIT_US, 1), (EXIT_US + 0.002, 0)]
    time = EXIT_US + 15
    for index, supply in enumerate(supplies):
        supply_points += [(time, supply_points[-1][1]), (time + 1, supply)]
        settle_points += [(time + 1, 0), (time + 1.002, 1), (time + 11, 1), (time + 11.002, 0)]
        windows.append((f"supply{index}", time + 13, time + 16))
        time += 16
    stop = stop_us or time

    def pwl(points):
        return "pwl(" + " ".join(f"{t}u {v:g}" for t, v in points) + ")"

    high = search_vdd
    settle_pwl = pwl([(t, v * high) for t, v in settle_points])
    lines = [
        f"* trim sequence, search at {search_vdd} V",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {fixture}",
        "",
        "* KLU shortens the search's transient by about a quarter. The deck runs no .noise,",
        "* which KLU breaks.",
        ".options klu",
        "",
        "* SUPPLIES",
        f"Vsup vdd 0 {pwl(supply_points)}",
        f"Vload vload 0 {pwl(supply_points)}",
        "",
        "* PIN DRIVERS",
        "* The pins swing to the search supply and keep that level through the later supply steps.",
        f"Ven en_src 0 pwl(0 0 2u 0 2.002u {high})",
        f"Vsettle settle_src 0 {settle_pwl}",
        f"Vtmode tmode_src 0 pwl(0 0 {TMODE_US}u 0 {TMODE_US + 0.002}u {high} {EXIT_US}u {high} "
        f"{EXIT_US + 0.002}u 0)",
        f"Vtrst trst_src 0 pwl(0 0 {TMODE_US + 3}u 0 {TMODE_US + 3.002}u {high})",
        f"Vtclk tclk_src 0 pulse(0 {high} {FIRST_EDGE_US}u 2n 2n {TCLK_US / 2}u {TCLK_US}u)",
        f"Vload_code load_src 0 pwl(0 0 {EXIT_US - 1}u 0 {EXIT_US - 0.998}u {high})",
        "Ren en_src en 1k",
        "Rsettle settle_src settle 1k",
        "Rtmode tmode_src tmode 1k",
        "Rtrst trst_src trst_n 1k",
        "Rtclk tclk_src tclk 1k",
        "Rload_code load_src load 1k",
        "",
        "* TESTER ON THE PAD",
        "* The tester lets go of the pad before tmode falls.",
        f"Ipad pad 0 pwl(0 0 {TMODE_US + 1}u 0 {TMODE_US + 2}u 20u {EXIT_US - 3}u 20u "
        f"{EXIT_US - 2}u 0)",
        "Cpad pad 0 50p",
        "Rpad pad 0 10Meg",
        "",
        "* CONFIGURATION REGISTER",
        "* mid code until the found code is loaded",
    ]
    for bit in range(6):
        reset_level = "vdd" if (MID_CODE >> bit) & 1 else "0"
        lines.append(f"Xreg{bit} {reset_level} code_out{bit} load 0 0 vdd vdd code_in{bit} "
                     "sky130_fd_sc_hd__mux2_1")
    lines += [
        "",
        "Xtop vdd 0 en settle tmode tclk trst_n code_in0 code_in1 code_in2 code_in3 code_in4 code_in5",
        "+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done valid pad",
        "+ out0 out1 out2 out3 out4 out5 out6 out7",
        "+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3",
        "+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3",
        "+ fraquil",
        "* every channel at tc = 0000, the master's own fingers",
        "Xword vdd 0",
        "+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3",
        "+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3",
        "+ fq_tc_word",
        "Xdone_load done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1",
        "Xvalid_load valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1",
        f".include {expand('$ROOT/benches/channel_loads.spice')}",
        "",
        ".control",
        "set num_threads=1",
        "* The search needs no tighter tolerance than the simulator's default, and the",
        "* project-wide 1e-4 doubles its CPU time.",
        "option reltol=1e-3",
    ]
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines += [
        f"tran 50n {stop}u 0 250n",
        f"meas tran done_level find v(done) at={SEARCH_DONE_US + 2}u",
        'echo "done_level = $&done_level"',
        f"meas tran valid_level find v(valid) at={SEARCH_DONE_US + 2}u",
        'echo "valid_level = $&valid_level"',
    ]
    for bit in range(6):
        lines += [f"meas tran level find v(code_out{bit}) at={SEARCH_DONE_US + 2}u",
                  f'echo "code_out{bit} = $&level"']
    for phase, start, end in windows:
        if end <= stop:
            lines.append(window_measures(phase, start, end))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), windows


def found_code(figures, supply):
    if need(figures, "done_level") < supply / 2:
        raise BenchError("the search did not finish")
    if need(figures, "valid_level") < supply / 2:
        raise BenchError("the search ended with valid low: the comparator never read both ways")
    return sum(1 << bit for bit in range(6) if need(figures, f"code_out{bit}") > supply / 2)


# FILTER RESISTOR
def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def filter_resistor(text, cell="fq_array", start="vgm", end="vgf"):
    """The res_xhigh_po instances of R_f: a series chain from start to end inside cell.

    Returns (name, node, node, substrate, model and parameters) for each segment, from
    start to end. A chain that branches, or no chain at all, fails.
    """
    body = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise BenchError(f"no subcircuit {cell}")
    segments = [words for words in body
                if words[0][0] in "xX" and len(words) >= 5 and "res_xhigh_po" in words[4]]
    chain = []
    node = start
    while node != end:
        touching = [words for words in segments
                    if node in words[1:3] and words not in chain]
        if len(touching) != 1:
            raise BenchError(f"R_f: {len(touching)} res_xhigh_po segments at node {node} of {cell}")
        segment = touching[0]
        chain.append(segment)
        node = segment[2] if segment[1] == node else segment[1]
    return [(words[0], words[1], words[2], words[3], " ".join(words[4:])) for words in chain]


def filter_resistor_copy(segments, start="vgm", end="vgf"):
    """A subcircuit of the same segments between ports a and b, substrate on port sub."""
    ports = {start: "a", end: "b"}
    lines = [".subckt fq_rf_copy a b sub"]
    for name, first, second, _, rest in segments:
        lines.append(f"{name} {ports.get(first, first)} {ports.get(second, second)} sub {rest}")
    lines.append(".ends fq_rf_copy")
    return "\n".join(lines)


# NOISE DECK
RF_PROBE_MV = 100  # across the copy; R_f's voltage coefficient moves it by under 1e-4


def noise_deck(env, fixture, code, filter_segments, tc=0):
    """Normal mode at a fixed code and every channel at word tc, then .noise of each output
    current into its load.

    Each output is run without and then with R_f's thermal noise. The kit's res_xhigh_po
    body makes no noise in ngspice, so a plain resistor of R_f's value, measured on a
    separate copy of its segments at the operating point, is shorted by a 0 V source
    whose current a CCCS copies across R_f. The plain resistor carries no DC current.
    With tc other than 0000, a first operating point at 0000 gives each output's default
    current, so that the word can be checked.
    """
    array = "xdut.xbias.xarray"
    lines = [
        f"* output current noise at code {code}, tc = {tc}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {fixture}",
        f".include {expand('$ROOT/benches/code_sources.spice')}",
        f".param code = {code}",
        ".param tc_applied = 0",
        "",
        "* The ac value only names the noise input; the output noise does not depend on it.",
        "Vsup vdd 0 dc {vdd} ac 1",
        "Vload vload 0 {vdd}",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "Vsettle settle_src 0 0",
        "Rsettle settle_src settle 1k",
        "Vtmode tmode_src 0 0",
        "Rtmode tmode_src tmode 1k",
        "Rpad pad 0 10Meg",
        "Xdut vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4 out5 out6 out7",
        "+ fq_static tc={tc_applied}",
        f".include {expand('$ROOT/benches/channel_loads.spice')}",
        "",
        "* Each sense current becomes a voltage of 1 V per ampere for .noise.",
    ]
    lines += [f"Hsense{k} sense{k} 0 vs{k} 1" for k in OUTPUTS]
    lines += [
        "",
        "* R_F THERMAL NOISE",
        "* A copy of R_f's segments between two sources near vgm gives its value at the corner.",
        filter_resistor_copy(filter_segments),
        "Xrf_copy rf_a rf_b 0 fq_rf_copy",
        "Vrf_a rf_a 0 0.9",
        "Vrf_b rf_b 0 0.89",
        "Rrf_noise rf_noise 0 1G",
        "Vrf_noise rf_noise 0 0",
        f"Frf_noise {array}.vgm {array}.vgf Vrf_noise 0",
        "",
        ".control",
        "set num_threads=1",
    ]
    if tc:
        lines.append("op")
        for k in OUTPUTS:
            lines += [f"let ua = -i(vs{k})*1e6", f'echo "i_default_{k} = $&ua"']
        lines += [f"alterparam tc_applied = {tc}", "reset"]
    lines += [
        "op",
        f"let level = v({array}.vgm)",
        f"let high = level + {RF_PROBE_MV / 2000}",
        f"let low = level - {RF_PROBE_MV / 2000}",
        "alter vrf_a dc = $&high",
        "alter vrf_b dc = $&low",
        "op",
        f'let level = v({array}.vgm)',
        'echo "vgm_normal = $&level"',
        f'let level = v({array}.vgf)',
        'echo "vgf_normal = $&level"',
    ]
    for k in OUTPUTS:
        lines += [f"let ua = -i(vs{k})*1e6", f'echo "i_normal_{k} = $&ua"']
    lines += [
        "let rf = (v(rf_a) - v(rf_b))/i(vrf_b)",
        "set rf_value = $&rf",
        'echo "rf_ohm = $rf_value"',
    ]
    for k in OUTPUTS:
        lines += [f"noise v(sense{k}) vsup dec 20 1k 10meg",
                  "let na = onoise_total*1e9",
                  f'echo "noise_kit_{k} = $&na"']
    lines += [
        "alter rrf_noise = $rf_value",
        "alter frf_noise gain = 1",
    ]
    for k in OUTPUTS:
        lines += [f"noise v(sense{k}) vsup dec 20 1k 10meg",
                  "let na = onoise_total*1e9",
                  f'echo "noise_{k} = $&na"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_word(figures, tc, tolerance=0.0125):
    """The mean output at word tc against the mean at 0000, within half a step of its nominal ratio."""
    if not tc:
        return
    ratio = sum(output_currents(figures, "normal")) / sum(output_currents(figures, "default"))
    nominal = word_target_ua(tc) / TARGET_UA
    if abs(ratio - nominal) > tolerance:
        raise BenchError(f"tc = {tc} gives {ratio:.4f} of the default current, not {nominal:.4f}")


def noise_figures(figures, supply):
    """Readings of a noise run: worst output noise without and with R_f, R_f, the output currents."""
    check_filter(figures, "normal", supply)
    currents = output_currents(figures, "normal")
    filter_ohm = need(figures, "rf_ohm")
    if not 1e3 < filter_ohm < 1e9:
        raise BenchError(f"R_f read as {filter_ohm} Ohm")
    kit_only = [need(figures, f"noise_kit_{k}") for k in OUTPUTS]
    with_filter = [need(figures, f"noise_{k}") for k in OUTPUTS]
    for k, (total, kit) in enumerate(zip(with_filter, kit_only)):
        if not 0 < kit <= total:
            raise BenchError(f"output {k}: {total} nA with R_f against {kit} nA without")
    return {"currents": currents, "filter_ohm": filter_ohm,
            "kit_na": max(kit_only), "total_na": max(with_filter)}
