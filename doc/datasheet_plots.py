#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_UA = 20.0
OUTPUTS = range(8)
SIZE = (6, 4)  # inches at 100 dpi
DPI = 100
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


class InputError(Exception):
    pass


# READERS
def read_columns(path, columns):
    """Columns of a whitespace table with a header line, as ngspice's wrdata writes it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")

    data = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise InputError(f"{path}, line {number}: {len(fields)} fields, {len(header)} expected")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}, line {number}: {field!r}") from None
            if not math.isfinite(value):
                raise InputError(f"{path}, line {number}: {field!r}")
            data[name].append(value)
    if not data[header[0]]:
        raise InputError(f"{path}: no data")
    return data


def read_csv(path, columns):
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
            header = reader.fieldnames or []
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")

    data = {name: [] for name in columns}
    for number, record in enumerate(records, start=2):
        if None in record or None in record.values():
            raise InputError(f"{path}, line {number}: not {len(header)} fields")
        for name in columns:
            try:
                value = float(record[name])
            except (TypeError, ValueError):
                raise InputError(f"{path}, line {number}: {name} {record[name]!r}") from None
            if not math.isfinite(value):
                raise InputError(f"{path}, line {number}: {name} {record[name]!r}")
            data[name].append(value)
    if not records:
        raise InputError(f"{path}: no data")
    return data


def run_folder(curves, bench, corner):
    # Runs with --at get the conditions in their folder's name (tt_temp_27.0_vdd_1.8).
    base = Path(curves) / bench / "spec" / bench
    found = [path for path in [base / corner, *base.glob(f"{corner}_*")] if path.is_dir()]
    if len(found) != 1:
        raise InputError(f"{base}: {len(found)} run folders for {corner}, one expected")
    return found[0]


def limits():
    path = ROOT / "signoff/fraquil.limits.toml"
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from error


def trim_limit():
    try:
        return next(row["max"] for row in limits()["spec"] if row["name"] == "trim")
    except (KeyError, StopIteration) as error:
        raise InputError(f"no limit of the trim row ({error!r})") from error


def corner_label(name):
    try:
        corner = next(corner for corner in limits()["corner"] if corner["name"] == name)
        return f"{name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    except (KeyError, StopIteration) as error:
        raise InputError(f"no corner {name} ({error!r})") from error


def crossing(times, levels, rising, name):
    """First time a control waveform passes half its swing in the given direction."""
    middle = (max(levels) + min(levels))/2
    for index in range(1, len(levels)):
        before, after = levels[index - 1], levels[index]
        if (before < middle <= after) if rising else (before > middle >= after):
            share = (middle - before)/(after - before)
            return times[index - 1] + share*(times[index] - times[index - 1])
    raise InputError(f"no {'rising' if rising else 'falling'} edge of {name}")


def figure(panels=1):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, dpi=DPI)
    return fig, axes


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(Path(out) / f"{name}.png", dpi=DPI)
    plt.close(fig)


# PLOTS
def plot_codes(curves, out):
    fig, axes = figure()
    for corner in ("tt", "slow", "fast"):
        data = read_columns(run_folder(curves, "codes", corner) / "codes.data",
                            ["code", "mean_ua"] + [f"out{k}_ua" for k in OUTPUTS])
        if data["code"] != [float(code) for code in range(64)]:
            raise InputError(f"codes at {corner}: codes are not 0 to 63")
        axes.plot(data["code"], data["mean_ua"], ".-", markersize=3, color=COLOURS[corner],
                  label=corner)
    axes.axhline(TARGET_UA, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output current (uA)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(title="27 C, 1.8 V")
    save(fig, out, "codes")


def plot_noise(curves, out):
    path = run_folder(curves, "model", "tt") / "noise_density.csv"
    data = read_csv(path, ["frequency_hz", "model_a2_hz", "circuit_a2_hz"])
    if any(value <= 0 for value in data["frequency_hz"]):
        raise InputError(f"{path}: frequency not positive")
    if any(value < 0 for value in data["model_a2_hz"] + data["circuit_a2_hz"]):
        raise InputError(f"{path}: negative density")

    fig, axes = figure()
    for column, label, style in (("circuit_a2_hz", "circuit, .noise", "-"),
                                 ("model_a2_hz", "model", "--")):
        density = [math.sqrt(value)*1e12 for value in data[column]]
        axes.loglog(data["frequency_hz"], density, style, label=label)
    axes.axvspan(1e3, 10e6, color="grey", alpha=0.12, label="1 kHz to 10 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current noise (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(fig, out, "noise")


def plot_settle(curves, out):
    folder = run_folder(curves, "settle", "tt")
    finals = read_columns(folder / "settle_finals.data", ["output", "finals"])["finals"]
    if len(finals) != len(OUTPUTS) or any(value <= 0 for value in finals):
        raise InputError(f"{folder / 'settle_finals.data'}: eight positive final currents expected")

    fig, axes = figure(2)
    cases = (("enable", "v(en)", True, "after enable"),
             ("tmode_exit", "v(tmode)", False, "after leaving test mode"))
    for axis, (case, control, rising, title) in zip(axes, cases):
        data = read_columns(folder / f"settle_{case}.data",
                            ["time", control, "v(settle)"] + [f"i(vs{k})" for k in OUTPUTS])
        start = crossing(data["time"], data[control], rising, f"{control} in settle_{case}.data")
        times = [(time - start)*1e6 for time in data["time"]]
        for k in OUTPUTS:
            # The sense source's current flows from the sink back into the load.
            departure = [(-current - finals[k])/finals[k]*100 for current in data[f"i(vs{k})"]]
            axis.plot(times, departure, linewidth=0.8)
        release = crossing(data["time"], data["v(settle)"], False, f"v(settle) in settle_{case}.data")
        axis.axvline((release - start)*1e6, color="grey", linestyle=":", linewidth=1,
                     label="settle falls")
        for level in (-1, 1):
            axis.axhline(level, color="grey", linestyle="--", linewidth=0.8,
                         label="1% window" if level > 0 else None)
        axis.set_xlim(-2, max(times))
        axis.set_ylim(-3, 3)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("departure from final value (%)")
    axes[0].legend(loc="upper right", fontsize=8)
    save(fig, out, "settle")


def plot_compliance(curves, out):
    fig, axes = figure()
    for corner in ("slow", "tt"):
        folder = run_folder(curves, "compliance", corner)
        for k in OUTPUTS:
            path = folder / f"compliance_out{k}.data"
            data = read_columns(path, [f"v(out{k})", "current"])
            voltages = data[f"v(out{k})"]
            if min(voltages) > 0.51 or max(voltages) < 1.29:
                raise InputError(f"{path}: sweep does not span 0.5 to 1.3 V")
            first = data["current"][0]
            change = [(current - first)/first*100 for current in data["current"]]
            axes.plot(voltages, change, color=COLOURS[corner], linewidth=0.8,
                      label=corner_label(corner) if k == 0 else None)
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("current change from 0.5 V (%)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(fig, out, "compliance")


def plot_post_trim(curves, out):
    path = run_folder(curves, "model", "tt") / "post_trim.csv"
    data = read_csv(path, ["chip", "code", "worst_error_pct", "untrimmed_error_pct"])
    limit = trim_limit()

    fig, axes = figure()
    errors = data["worst_error_pct"]
    axes.hist(errors, bins=40, color="tab:blue")
    edges = [limit, -limit] if min(errors) < 0 else [limit]
    for edge in edges:
        axes.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("worst output error after trim (%)")
    axes.set_ylabel("chips")
    axes.set_title(f"{len(errors)} chips, limit {limit:g}%", fontsize=10)
    axes.grid(alpha=0.3)
    save(fig, out, "post_trim")


def plot_drift(curves, out):
    fig, axes = figure()
    for corner in ("tt", "slow", "fast"):
        path = run_folder(curves, "drift", corner) / "drift.data"
        data = read_columns(path, ["temp_c", "mean_ua"])
        if 27.0 not in data["temp_c"]:
            raise InputError(f"{path}: no point at 27 C")
        axes.plot(data["temp_c"], data["mean_ua"], "o-", markersize=3, color=COLOURS[corner],
                  label=corner)
    axes.axhline(TARGET_UA, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(title="trimmed at 27 C, 1.8 V")
    save(fig, out, "drift")


PLOTS = {"codes": plot_codes, "noise": plot_noise, "settle": plot_settle,
         "compliance": plot_compliance, "drift": plot_drift, "post_trim": plot_post_trim}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", help=f"plots to draw: {', '.join(PLOTS)}; all by default")
    parser.add_argument("--curves", required=True, help="folder of the curve runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    failed = []
    for name in arguments.plots or PLOTS:
        try:
            PLOTS[name](arguments.curves, arguments.out)
        except InputError as error:
            print(f"datasheet plot {name}: {error}", file=sys.stderr)
            failed.append(name)
            plt.close("all")

            # An older picture must not stand in for a curve that could not be drawn.
            (Path(arguments.out) / f"{name}.png").unlink(missing_ok=True)
    if failed:
        print(f"datasheet plots not drawn: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
