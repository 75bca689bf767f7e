#!/usr/bin/env python3
"""Integrated output current noise, 1 kHz to 10 MHz, at the code that the search finds."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fqbench  # noqa: E402


def main():
    try:
        env = fqbench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        supply = float(env["SIGNOFF_VDD"])
        fixture = fqbench.netlist_files(folder)
        deck, _ = fqbench.search_deck(env, fixture, supply, stop_us=fqbench.SEARCH_DONE_US + 5)
        code = fqbench.found_code(fqbench.run(folder, "search", deck), supply)

        figures = fqbench.run(folder, "noise", fqbench.noise_deck(env, fixture, code))
        fqbench.check_filter(figures, "normal", supply)
        currents = fqbench.output_currents(figures, "normal")
        densities = [fqbench.need(figures, f"noise_{k}") for k in fqbench.OUTPUTS]
    except fqbench.BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"current_error_pct = {fqbench.worst_error_pct(currents):.4f}")
    print(f"inoise_na = {max(densities):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
