#!/usr/bin/env python3
"""Mean, sigma and worst of the trim rows over the samples of one signoff table."""

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

ROWS = (("trim", "trim.error_pct"), ("untrimmed_spread", "trim.untrimmed_pct"))


def summarise(table, samples):
    with Path(table).open(newline="") as handle:
        records = list(csv.DictReader(handle))

    lines = ["| Row | Figure | Samples | Mean (%) | Sigma (%) | Worst (%) | Worst at |",
             "|---|---|---|---|---|---|---|"]
    for row, figure in ROWS:
        values = []
        for record in records:
            if record["row"] != row:
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{row} at {record['where']}: {record['value']}")
            values.append((value, record["where"]))
        if len(values) != samples:
            raise ValueError(f"{row}: {len(values)} figures in {table}, {samples} expected")

        figures = [value for value, _ in values]
        worst, where = max(values)
        lines.append(f"| {row} | {figure} | {len(figures)} | {statistics.mean(figures):.3f} "
                     f"| {statistics.stdev(figures):.3f} | {worst:.3f} | {where} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()
    try:
        print(summarise(arguments.table, arguments.samples))
    except (OSError, KeyError, ValueError, statistics.StatisticsError) as error:
        print(f"mismatch summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
