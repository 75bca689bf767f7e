#!/usr/bin/env python3
"""Integrated output current noise, 1 kHz to 10 MHz, at the code that the search finds at 27 C and 1.8 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fqbench  # noqa: E402

SEARCH_VDD = 1.8
SEARCH_TEMP = 27


def main():
    try:
        env = fqbench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        supply = float(env["SIGNOFF_VDD"])
        fixture = fqbench.netlist_files(folder)
        segments = fqbench.filter_resistor((fqbench.ROOT / "spice/fq_array.spice").read_text())

        # the tester's search, then the corner
        deck, _ = fqbench.search_deck(env, fixture, SEARCH_VDD, stop_us=fqbench.SEARCH_DONE_US + 5,
                                      temp=SEARCH_TEMP)
        code = fqbench.found_code(fqbench.run(folder, "search", deck), SEARCH_VDD)
        figures = fqbench.run(folder, "noise", fqbench.noise_deck(env, fixture, code, segments))

        result = fqbench.noise_figures(figures, supply)
    except fqbench.BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    currents = result["currents"]
    print(f"code = {code}")
    print(f"corner_current_ua = {sum(currents) / len(currents):.4f}")
    print(f"current_error_pct = {fqbench.worst_error_pct(currents):.4f}")
    print(f"rf_mohm = {result['filter_ohm'] / 1e6:.4f}")
    print(f"inoise_kit_na = {result['kit_na']:.4f}")
    print(f"inoise_na = {result['total_na']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
