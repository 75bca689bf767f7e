#!/usr/bin/env python3
"""Trim search at 1.8 V, then the trimmed outputs at 1.62, 1.8 and 1.98 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fqbench  # noqa: E402

SEARCH_VDD = 1.8
OTHER_SUPPLIES = (1.62, 1.98)


def main():
    try:
        env = fqbench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        fixture = fqbench.netlist_files(folder)
        deck, windows = fqbench.search_deck(env, fixture, SEARCH_VDD, OTHER_SUPPLIES)
        figures = fqbench.run(folder, "trim", deck)
        code = fqbench.found_code(figures, SEARCH_VDD)

        supplies = {"untrimmed": SEARCH_VDD, "trimmed": SEARCH_VDD}
        supplies.update({f"supply{index}": vdd for index, vdd in enumerate(OTHER_SUPPLIES)})
        errors = {}
        for phase, _, _ in windows:
            fqbench.check_filter(figures, phase, supplies[phase])
            errors[phase] = fqbench.worst_error_pct(fqbench.output_currents(figures, phase))
    except fqbench.BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for phase, error in errors.items():
        print(f"{phase}_pct = {error:.4f}")
    print(f"error_pct = {max(errors[phase] for phase in supplies if phase != 'untrimmed'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
