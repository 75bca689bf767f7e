#!/usr/bin/env python3
"""Pad currents across the search's first boundaries, and the codes found at each tester clock."""

import argparse
import re
import sys
from pathlib import Path

# BOUNDARIES
# Bit 5 is decided against code 32's test current, bit 4 against code 16's or code 48's.
# Each pad current sits a fixed share of the boundary's current below or above it.
BOUNDARIES = {32: (-0.005, -0.0015, 0.0015, 0.005), 16: (-0.0015, 0.0015), 48: (-0.0015, 0.0015)}
REFERENCE_PERIOD = 10e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
SETTING = re.compile(rf"({NUMBER})([munp]?)")


class SweepError(Exception):
    pass


def read_transfer(path):
    """Mean output current (uA) by code from a codes.data file of the codes curve deck."""
    transfer = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "code":
            continue
        try:
            transfer[int(round(float(fields[0])))] = float(fields[1])
        except (ValueError, IndexError) as error:
            raise SweepError(f"{path}: unreadable line '{line.strip()}'") from error
    if sorted(transfer) != list(range(64)):
        raise SweepError(f"{path}: {len(transfer)} codes, 64 expected")
    return transfer


def pad_currents(transfer):
    """Pad currents in A, lowest first, across the bit-5 and bit-4 boundaries."""
    currents = []
    for code, offsets in BOUNDARIES.items():
        currents += [transfer[code]*1e-6*(1 + offset) for offset in offsets]
    return sorted(currents)


def run_settings(name):
    """Corner and parameters from a run folder's name, such as slow_ipad_1.8e-05_tclk_period_5u."""
    fields = name.split("_")
    settings = {}
    index = 1
    while index < len(fields):
        key = []
        while index < len(fields) and not SETTING.fullmatch(fields[index]):
            key.append(fields[index])
            index += 1
        if not key or index == len(fields):
            raise SweepError(f"run folder {name}: unreadable parameters")
        value, scale = SETTING.fullmatch(fields[index]).groups()
        settings["_".join(key)] = float(f"{float(value)*SCALES[scale]:.6g}")
        index += 1
    return fields[0], settings


def read_run(log):
    """Found code and valid level of one function run, from its log."""
    text = Path(log).read_text()
    figures = {}
    for name in ("code", "valid"):
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SweepError(f"{log}: {len(found)} lines of {name}")
        figures[name] = int(round(float(found[0])))
    return figures


def collect(folder):
    """Code and valid by (corner, pad current) and tclk period, from every run under folder."""
    runs = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        corner, settings = run_settings(log.parent.name)
        if "ipad" not in settings or "tclk_period" not in settings:
            raise SweepError(f"{log.parent.name}: no ipad or tclk_period in the run's name")
        key = (corner, settings["ipad"])
        runs.setdefault(key, {})[settings["tclk_period"]] = read_run(log)
    if not runs:
        raise SweepError(f"{folder}: no run")
    return runs


def rating(runs):
    """Highest clock (Hz) at which every run finds the code found at 100 kHz, and the misses."""
    periods = sorted({period for codes in runs.values() for period in codes}, reverse=True)
    if not periods or abs(periods[0] - REFERENCE_PERIOD) > 1e-12:
        raise SweepError("no run at the 100 kHz reference")
    misses = []
    highest = None
    for period in periods:
        wrong = []
        for key, codes in sorted(runs.items()):
            if period not in codes or REFERENCE_PERIOD not in codes:
                raise SweepError(f"{key[0]} at {key[1]*1e6:.4f} uA: no run at {period:g} s")
            if codes[period]["code"] != codes[REFERENCE_PERIOD]["code"]:
                wrong.append((key, period))
        misses += wrong
        if wrong:
            break
        highest = 1/period
    return highest, misses


def table(runs):
    periods = sorted({period for codes in runs.values() for period in codes}, reverse=True)
    lines = ["| Corner | Pad (uA) | " + " | ".join(f"{1e-3/period:.0f} kHz" for period in periods)
             + " |", "|---|---|" + "---|"*len(periods)]
    for (corner, current), codes in sorted(runs.items()):
        cells = []
        for period in periods:
            result = codes.get(period)
            if result is None:
                cells.append("")
                continue
            mark = "" if result["code"] == codes[REFERENCE_PERIOD]["code"] else " (differs)"
            cells.append(f"{result['code']}, valid {result['valid']}{mark}")
        lines.append(f"| {corner} | {current*1e6:.4f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="pad currents from a codes.data file")
    points.add_argument("codes")
    summary = commands.add_parser("summary", help="codes by pad current and clock")
    summary.add_argument("folders", nargs="+", help="the function bench's run folders")
    arguments = parser.parse_args()
    try:
        if arguments.command == "points":
            print(",".join(f"{current:.6e}" for current in pad_currents(read_transfer(arguments.codes))))
            return 0
        runs = {}
        for folder in arguments.folders:
            runs.update(collect(folder))
        print(table(runs))
        highest, misses = rating(runs)
        for (corner, current), period in misses:
            print(f"differs from 100 kHz: {corner} at {current*1e6:.4f} uA, {1e-3/period:.0f} kHz")
        print(f"highest_tclk_khz = {highest*1e-3:.0f}" if highest else "highest_tclk_khz = none")
    except (OSError, SweepError) as error:
        print(f"tclk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
