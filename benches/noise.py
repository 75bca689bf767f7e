#!/usr/bin/env python3
"""Integrated output current noise, 1 kHz to 10 MHz, at the code that the search finds at 27 C and 1.8 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fqbench  # noqa: E402

SEARCH_VDD = 1.8
SEARCH_TEMP = 27
ROW_WORDS = ((0, ""), (7, "_tc_high"))  # trim word and the suffix of its figures


def main():
    try:
        env = fqbench.environment()
        # a run that sets tc (signoff sim --at tc=N) adds that word
        words = list(ROW_WORDS)
        extra = fqbench.trim_word()
        if extra not in dict(ROW_WORDS):
            words.append((extra, f"_tc{extra}"))
        folder = Path(env["SIGNOFF_DIR"])
        supply = float(env["SIGNOFF_VDD"])
        fixture = fqbench.netlist_files(folder)
        segments = fqbench.filter_resistor((fqbench.ROOT / "spice/fq_array.spice").read_text())

        # the tester's search at tc = 0000, once for every word
        deck, _ = fqbench.search_deck(env, fixture, SEARCH_VDD, stop_us=fqbench.SEARCH_DONE_US + 5,
                                      temp=SEARCH_TEMP)
        code = fqbench.found_code(fqbench.run(folder, "search", deck), SEARCH_VDD)
        print(f"code = {code}")

        runs = []
        for tc, suffix in words:
            name = "noise" if tc == 0 else f"noise_tc{tc}"
            figures = fqbench.run(folder, name, fqbench.noise_deck(env, fixture, code, segments, tc))
            runs.append((tc, suffix, figures))
    except fqbench.BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # A word that fails its own checks prints no figure, and its row fails for want of one.
    for tc, suffix, figures in runs:
        try:
            fqbench.check_word(figures, tc)
            result = fqbench.noise_figures(figures, supply)
        except fqbench.BenchError as error:
            print(f"noise: word {tc}: {error}", file=sys.stderr)
            continue
        currents = result["currents"]
        error_pct = fqbench.worst_error_pct(currents, fqbench.word_target_ua(tc))
        print(f"corner_current{suffix}_ua = {sum(currents) / len(currents):.4f}")
        print(f"current_error{suffix}_pct = {error_pct:.4f}")
        print(f"rf{suffix}_mohm = {result['filter_ohm'] / 1e6:.4f}")
        print(f"inoise_kit{suffix}_na = {result['kit_na']:.4f}")
        print(f"inoise{suffix}_na = {result['total_na']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
