#!/usr/bin/env python3
"""One table of every row at every crossing, from the crossings' own signoff tables and verdicts."""

import argparse
import csv
import re
import sys
from pathlib import Path

VERDICT = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def crossing_rows(folder, crossing):
    with (folder / crossing / "spec" / "values.csv").open(newline="") as handle:
        values = {}
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    verdicts = {}
    for line in (folder / f"{crossing}.log").read_text().splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2), match.group(3))
    if not verdicts:
        raise ValueError(f"{crossing}: no row verdicts in its log")

    for row, (status, text) in verdicts.items():
        limit = re.search(r"\((at (?:most|least)[^)]*|no limit)\)", text)
        records = values.get(row)
        if not records:
            yield [row, crossing, "", "", "", "", status]
            continue
        for record in records:
            yield [row, crossing, record["where"], record["value"], record["unit"],
                   limit.group(1) if limit else "", status]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the folder that holds one run folder and log for each crossing")
    parser.add_argument("crossings", nargs="+")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    writer = csv.writer(sys.stdout)
    writer.writerow(["row", "crossing", "where", "value", "unit", "limit", "status"])
    try:
        for crossing in arguments.crossings:
            writer.writerows(crossing_rows(folder, crossing))
    except (OSError, KeyError, ValueError) as error:
        print(f"crossed summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
