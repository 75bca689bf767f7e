import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fqbench  # noqa: E402


# READING
def test_figures_known_lines():
    log = "noise = 1.5\nvgm_normal = 7.5e-01\ncurrent = -2e-05 from= 1e-4 to= 2e-4\n"
    assert fqbench.read_figures(log) == {"noise": 1.5, "vgm_normal": 0.75}


def test_figures_garbled_value_is_not_read():
    assert fqbench.read_figures("noise = 1.5.2\nnoise_0 = nan?\n") == {}


def test_missing_figure_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.need({"noise_0": 1.0}, "noise_1")


# WORST ERROR
def test_worst_error_known_answer():
    assert fqbench.worst_error_pct([20.0, 20.8, 19.4]) == pytest.approx(4.0)


def test_worst_error_either_order_and_sign():
    assert fqbench.worst_error_pct([19.4, 20.8]) == pytest.approx(4.0)
    assert fqbench.worst_error_pct([20.8, 19.4]) == pytest.approx(4.0)
    assert fqbench.worst_error_pct([19.0, 20.4]) == pytest.approx(5.0)
    assert fqbench.worst_error_pct([20.4, 19.0]) == pytest.approx(5.0)


def test_worst_error_uses_the_target():
    assert fqbench.worst_error_pct([10.0]) == pytest.approx(50.0)
    assert fqbench.worst_error_pct([40.0]) == pytest.approx(100.0)


def test_worst_error_without_currents_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.worst_error_pct([])


def test_output_currents_need_all_eight():
    figures = {f"i_trimmed_{k}": 20.0 for k in range(7)}
    with pytest.raises(fqbench.BenchError):
        fqbench.output_currents(figures, "trimmed")
    figures["i_trimmed_7"] = 21.0
    assert fqbench.output_currents(figures, "trimmed")[7] == 21.0


# FILTER CHECK
def test_filter_within_a_millivolt_passes():
    fqbench.check_filter({"vgm_x": 0.80, "vgf_x": 0.8009}, "x", 1.8)


def test_filter_offset_fails_either_sign():
    with pytest.raises(fqbench.BenchError):
        fqbench.check_filter({"vgm_x": 0.80, "vgf_x": 0.8011}, "x", 1.8)
    with pytest.raises(fqbench.BenchError):
        fqbench.check_filter({"vgm_x": 0.8011, "vgf_x": 0.80}, "x", 1.8)


def test_filter_outside_the_rails_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.check_filter({"vgm_x": 250.0, "vgf_x": 250.0}, "x", 1.8)
    with pytest.raises(fqbench.BenchError):
        fqbench.check_filter({"vgm_x": -0.1, "vgf_x": -0.1}, "x", 1.8)


def test_filter_missing_node_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.check_filter({"vgm_x": 0.8}, "x", 1.8)


# FOUND CODE
def levels(code, supply=1.8):
    return {f"code_out{bit}": supply if (code >> bit) & 1 else 0.0 for bit in range(6)}


def test_found_code_reads_the_bits_in_order():
    figures = {"done_level": 1.8, **levels(37)}
    assert fqbench.found_code(figures, 1.8) == 37
    figures = {"done_level": 1.8, **levels(26)}
    assert fqbench.found_code(figures, 1.8) == 26


def test_found_code_needs_done():
    with pytest.raises(fqbench.BenchError):
        fqbench.found_code({"done_level": 0.1, **levels(37)}, 1.8)


def test_found_code_missing_bit_fails():
    figures = {"done_level": 1.8, **levels(37)}
    del figures["code_out5"]
    with pytest.raises(fqbench.BenchError):
        fqbench.found_code(figures, 1.8)


# ENVIRONMENT AND DECKS
def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fqbench.BenchError):
        fqbench.environment()


def test_search_deck_windows_follow_the_supply_steps():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck, windows = fqbench.search_deck(env, "fixture.spice", 1.8, (1.62, 1.98))
    names = [name for name, _, _ in windows]
    assert names == ["untrimmed", "trimmed", "supply0", "supply1"]
    starts = [start for _, start, _ in windows]
    assert starts == sorted(starts)
    assert "126u 1.62" in deck and "151u 1.98" in deck
    assert "tran 50n 175u" in deck
