#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
HEADER = ["row", "where", "value", "unit", "netlist"]
DRIFT_FIGURES = ("code", "trim_current_ua", "corner_current_ua", "drift_pct")

# Table order and wording
PARAMETERS = {
    "function_typical": "Output error after trim, whole circuit, corner's temperature",
    "function": "Output error after trim, whole circuit, 27 C",
    "function_valid": "valid after the search, 1 when high, 27 C",
    "function_no_pad": "valid after a search with no pad current, 27 C",
    "trim": "Output error after trim, 1.62 to 1.98 V, mismatch samples",
    "untrimmed_spread": "Output error before trim, mid code, mismatch samples",
    "noise": "Output noise current, 1 kHz to 10 MHz, worst sink",
    "array_noise": "Output noise current of the array alone, worst sink",
    "model_noise": "Model against .noise, integrated sink noise",
    "compliance": "Output current change, output from 0.5 to 1.3 V",
    "ripple_1mhz": "Output change for 20 mV supply ripple at 1 MHz",
    "settle_enable": "Settling to 1% after enable",
    "settle_ramp_1us": "Settling to 1% after a 1 us supply ramp",
    "settle_ramp_100us": "Settling to 1% after a 100 us supply ramp",
    "settle_tmode_exit": "Settling to 1% after leaving test mode",
    "settle_tmode_reentry": "Settling to 1% after a second visit to test mode",
    "settle_release_enable": "Output error when settle falls, 10 us after enable",
    "settle_release_ramp_1us": "Output error when settle falls, after a 1 us supply ramp",
    "settle_release_ramp_100us": "Output error when settle falls, after a 100 us supply ramp",
    "settle_exit_lag": "Output error 50 us after leaving test mode, settle 0.2 to 2 us late",
    "supply_current": "Supply current, normal mode, outputs excluded",
    "startup": "Core start-up to 1% after 1 us and 100 us supply ramps",
    "core_loop": "Core positive-feedback loop gain, peak",
    "logic_bench": "Trim search bench failures",
    "logic_reset": "Unknown outputs after reset",
    "flow_violations": "Routing violations, OpenROAD flow",
    "flow_slack_slow": "Worst slack, slow corner, 5% derate",
    "flow_slack_fast": "Worst slack, fast corner, 5% derate",
    "yield": "Predicted post-trim yield",
    "gm_temperature": "Replica gm change, -30 to 85 C, fixed code",
    "ripple_40mhz": "Output change for 20 mV supply ripple at 40 MHz",
    "core_startup": "Core alone, start-up to 1% after 1 us and 100 us supply ramps",
    "dac_dnl": "DAC alone, worst DNL over 64 codes, mismatch samples",
    "comparator_threshold": "Comparator alone, threshold error, mismatch samples",
    "comparator_decision_up": "Comparator alone, decision for a 0.35% step up",
    "comparator_decision_down": "Comparator alone, decision for a 0.35% step down",
}

# Benches whose figures come from neither a schematic nor a layout
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}


class InputError(Exception):
    pass


# CONFIGURATION
def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from error


def load_config(path):
    data = read_toml(path)
    config = {"rows": [], "corners": {}, "layouts": set()}
    if "include" in data:
        included = load_config(ROOT / data["include"])
        config["rows"] += included["rows"]
        config["corners"].update(included["corners"])
        config["layouts"] |= included["layouts"]

    for corner in data.get("corner", []):
        config["corners"][corner["name"]] = corner
    for row in data.get("spec", []):
        config["rows"].append(row)
    library = data.get("library", {})
    if "layout" in library:
        config["layouts"] |= set(library.get("cells", []))
    for cell in data.get("cell", []):
        if "layout" in cell:
            config["layouts"].add(cell["name"])
    return config


# VALUES
def read_values(path):
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            records = list(reader)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    if header != HEADER:
        raise InputError(f"{path}: header {header}, expected {HEADER}")

    values = {}
    for number, record in enumerate(records, start=2):
        if len(record) != len(HEADER):
            raise InputError(f"{path}, line {number}: {len(record)} fields")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}, line {number}: value {text!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}, line {number}: value {text!r}")
        if where.split(" ")[0] not in CORNERS:
            raise InputError(f"{path}, line {number}: corner of {where!r}")
        # A bench may print a row's figure more than once in one run, and each is judged.
        values.setdefault((row, where), []).append({"value": value, "unit": unit,
                                                    "netlist": netlist})
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def worst(row, records):
    """The worst (value, where) of one row at one corner: the least for a row with only a
    lower limit, the greatest otherwise."""
    pick = min if "min" in row and "max" not in row else max
    return pick(records, key=lambda record: record[0])


# FORMATTING
def number(value):
    if value == 0:
        return "0"
    text = f"{value:#.3g}"
    if "e" in text:
        return f"{value:.2e}"
    return text.rstrip(".")


def conditions(where):
    """'fast temp=27 sample 9' gives '27 C, sample 9'."""
    words = []
    for part in re.findall(r"(\w+)=(\S+)|sample (\d+)", where):
        key, value, sample = part
        if sample:
            words.append(f"sample {sample}")
        elif key == "temp":
            words.append(f"{float(value):g} C")
        elif key == "vdd":
            words.append(f"{float(value):g} V")
        else:
            words.append(f"{key} {value}")
    return ", ".join(words)


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts) if parts else "reported"


def source(bench, netlists, config):
    if bench in SOURCES:
        return SOURCES[bench]
    labels = []
    for netlist in sorted(netlists):
        if netlist == "layout":
            labels.append("extracted layout")
        elif netlist == "schematic" and config["layouts"]:
            extracted = ", ".join(sorted(config["layouts"]))
            labels.append(f"schematic, {extracted} extracted")
        else:
            labels.append(netlist)
    return "; ".join(labels)


# TABLES
def row_lines(row, config, values, path):
    bench = row["figure"].split(".")[0]
    corners = row.get("corners", list(config["corners"]))
    unit = row.get("unit", "")
    cells = []
    netlists = set()
    for (name, where) in values:
        if name == row["name"] and where.split(" ")[0] not in corners:
            raise InputError(f"{path}: {name} has a figure at {where}, where the "
                             "configuration does not hold it")
    for corner in CORNERS:
        if corner not in corners:
            cells.append("not run")
            continue
        records = []
        for (name, where), found in values.items():
            if name != row["name"] or where.split(" ")[0] != corner:
                continue
            for record in found:
                if record["unit"] != unit:
                    raise InputError(f"{path}: {name} at {where} in {record['unit']!r}, "
                                     f"the configuration says {unit!r}")
                records.append((record["value"], where, record["netlist"]))
        if not records:
            cells.append("not measured")
            continue
        value, where, _ = worst(row, records)
        netlists |= {record[2] for record in records}
        detail = conditions(where)
        samples = row.get("samples")
        if samples and "sample" in detail:
            detail += f" of {len(records)}"
        cells.append(f"{number(value)} ({detail})" if detail else number(value))

    parameter = PARAMETERS.get(row["name"], row["name"])
    if row.get("stretch"):
        parameter += " (stretch)" if "max" in row or "min" in row else " (reported)"
    label = source(bench, netlists, config) if netlists or bench in SOURCES else "none"
    fields = [parameter, f"``{row['name']}``", limit(row), unit] + cells + [bench, label]
    lines = [f"   * - {fields[0]}"]
    lines += [f"     - {field}" for field in fields[1:]]
    return lines


def electrical_table(tables):
    lines = [".. list-table::",
             "   :header-rows: 1",
             "   :widths: 26 14 8 7 11 11 11 8 14",
             "",
             "   * - Parameter",
             "     - Row",
             "     - Limit",
             "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Bench", "     - Simulated from"]

    rows = []
    for config, values, path in tables:
        known = {row["name"] for row in config["rows"]}
        for name, where in values:
            if name not in known:
                raise InputError(f"{path}: row {name} at {where} is not in the configuration")
        rows += [(row, config, values, path) for row in config["rows"]]

    order = list(PARAMETERS)
    rows.sort(key=lambda entry: order.index(entry[0]["name"])
              if entry[0]["name"] in order else len(order))
    for row, config, values, path in rows:
        lines += row_lines(row, config, values, path)
    return lines


def read_drift(log_path):
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise InputError(f"{log_path}: {error.strerror}") from error
    figures = {}
    for name in DRIFT_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise InputError(f"{log_path}: {len(found)} lines of {name}, one expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise InputError(f"{log_path}: {name} = {found[0]!r}") from None
        if not math.isfinite(figures[name]):
            raise InputError(f"{log_path}: {name} = {found[0]!r}")
    return figures


def drift_table(config, folder):
    lines = [".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Process",
             "     - Supply (V)",
             "     - Temperature (C)",
             "     - Code found at 27 C, 1.8 V",
             "     - Current at 27 C, 1.8 V (uA)",
             "     - Current at the corner (uA)",
             "     - Drift (%)"]
    for corner in CORNERS:
        if corner not in config["corners"]:
            raise InputError(f"corner {corner} is not in the configuration")
        settings = config["corners"][corner]
        figures = read_drift(Path(folder) / "settle" / corner / "run.log")
        lines += [f"   * - {corner}",
                  f"     - {settings['process']}",
                  f"     - {settings['vdd']:g}",
                  f"     - {settings['temp']:g}",
                  f"     - {figures['code']:g}",
                  f"     - {figures['trim_current_ua']:.2f}",
                  f"     - {figures['corner_current_ua']:.2f}",
                  f"     - {figures['drift_pct']:+.1f}"]
    return lines


def render(run, tables, whole_values):
    whole_config = tables[0][0]
    lines = [".. Generated by doc/characteristics.py from signoff's spec/values.csv; do not edit.",
             "",
             f"Figures from {run}. Each corner's cell holds the worst figure of the row at that "
             "corner, and in parentheses the conditions and mismatch sample of the run that "
             "made it. A cell reads not run where the row is not held at that corner, and "
             "not measured where the run printed no figure for it.",
             ""]
    lines += electrical_table(tables)
    lines += ["", ".. drift table", ""]
    lines += drift_table(whole_config, Path(whole_values).parent)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="name of the run, as the datasheet cites it")
    parser.add_argument("--values", required=True, help="spec/values.csv of the whole circuit")
    parser.add_argument("--config", default=ROOT / "signoff/fraquil.toml")
    parser.add_argument("--block", nargs=2, action="append", default=[],
                        metavar=("CONFIG", "VALUES"),
                        help="a drawn block's configuration and the spec/values.csv of its run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    try:
        tables = [(load_config(arguments.config), read_values(arguments.values),
                   arguments.values)]
        tables += [(load_config(config), read_values(values), values)
                   for config, values in arguments.block]
        text = render(arguments.run, tables, arguments.values)
    except (InputError, KeyError, TypeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
