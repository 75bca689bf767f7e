#!/usr/bin/env python3
"""Mean, sigma, 3-sigma bounds and worst of mismatch rows over the samples of one signoff table."""

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

TRIM_ROWS = ("trim", "untrimmed_spread")


def read_samples(table, rows):
    """Figures of each row by corner, in table order, with the sample that gave each."""
    with Path(table).open(newline="") as handle:
        records = list(csv.DictReader(handle))

    samples = {}
    for record in records:
        if record["row"] not in rows:
            continue
        where = record["where"].split()
        if not where:
            raise ValueError(f"{record['row']}: a figure with no corner")
        value = float(record["value"])
        if not math.isfinite(value):
            raise ValueError(f"{record['row']} at {record['where']}: {record['value']}")
        samples.setdefault((record["row"], where[0]), []).append((value, record["where"]))
    return samples


def spread(values):
    """Mean, sigma (sample standard deviation), mean - 3 sigma and mean + 3 sigma."""
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3*sigma, mean + 3*sigma


def summarise(table, rows, samples):
    found = read_samples(table, rows)
    lines = ["| Row | Corner | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma "
             "| Largest magnitude | At |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        corners = [corner for name, corner in found if name == row]
        if not corners:
            raise ValueError(f"{row}: no figure in {table}")
        for corner in corners:
            values = found[(row, corner)]
            if len(values) != samples:
                raise ValueError(f"{row} at {corner}: {len(values)} figures in {table}, "
                                 f"{samples} expected")
            figures = [value for value, _ in values]
            mean, sigma, low, high = spread(figures)
            largest, where = max(values, key=lambda item: abs(item[0]))
            lines.append(f"| {row} | {corner} | {len(figures)} | {mean:.3f} | {sigma:.3f} "
                         f"| {low:.3f} | {high:.3f} | {largest:.3f} | {where} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, required=True, help="samples at each corner")
    parser.add_argument("--row", action="append", help="row to summarise (default: the trim rows)")
    arguments = parser.parse_args()
    try:
        print(summarise(arguments.table, tuple(arguments.row or TRIM_ROWS), arguments.samples))
    except (OSError, KeyError, ValueError, statistics.StatisticsError) as error:
        print(f"mismatch summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
