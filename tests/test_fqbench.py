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
    figures = {"done_level": 1.8, "valid_level": 1.8, **levels(37)}
    assert fqbench.found_code(figures, 1.8) == 37
    figures = {"done_level": 1.8, "valid_level": 1.8, **levels(26)}
    assert fqbench.found_code(figures, 1.8) == 26


def test_found_code_needs_done():
    with pytest.raises(fqbench.BenchError):
        fqbench.found_code({"done_level": 0.1, "valid_level": 1.8, **levels(37)}, 1.8)


def test_found_code_needs_valid():
    with pytest.raises(fqbench.BenchError):
        fqbench.found_code({"done_level": 1.8, "valid_level": 0.1, **levels(0)}, 1.8)
    with pytest.raises(fqbench.BenchError):
        fqbench.found_code({"done_level": 1.8, **levels(37)}, 1.8)


def test_found_code_missing_bit_fails():
    figures = {"done_level": 1.8, "valid_level": 1.8, **levels(37)}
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
    assert "99.0u 1.62" in deck and "115.0u 1.98" in deck
    assert "tran 50n 130.0u" in deck


def test_search_deck_drops_settle_with_tmode():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck, _ = fqbench.search_deck(env, "fixture.spice", 1.8)
    settle = next(line for line in deck.splitlines() if line.startswith("Vsettle"))
    tmode = next(line for line in deck.splitlines() if line.startswith("Vtmode"))
    load = next(line for line in deck.splitlines() if line.startswith("Vload_code"))
    assert "83.0u 1.8 83.002u 0" in settle
    assert "83.0u 1.8 83.002u 0" in tmode
    assert "93.0u" not in settle
    assert "82.002u 1.8" in load


def test_search_deck_temperature():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck, _ = fqbench.search_deck(env, "fixture.spice", 1.8, temp=27)
    lines = deck.splitlines()
    assert lines.index("option temp=27") < next(k for k, line in enumerate(lines)
                                                  if line.startswith("tran "))
    deck, _ = fqbench.search_deck(env, "fixture.spice", 1.8)
    assert "option temp" not in deck


# TOP-LEVEL PORTS
# Every instance of the top level and of the logic wrapper connects each port to the net of
# the same name, with vss on ground in the benches.
SPICE = Path(fqbench.ROOT) / "spice"


def subckt_ports(text, name):
    line = next(line for line in fqbench.logical_lines(text)
                if line.split()[:2] == [".subckt", name])
    return line.split()[2:]


def instance_nodes(text, instance, cell):
    line = next(line for line in fqbench.logical_lines(text) if line.split()[0] == instance)
    words = line.split()
    assert words[-1] == cell
    return words[1:-1]


def test_top_level_has_valid_after_done():
    ports = subckt_ports((SPICE / "fraquil.spice").read_text(), "fraquil")
    assert ports[ports.index("done") + 1] == "valid"


def test_logic_wrapper_connected_by_name():
    top = (SPICE / "fraquil.spice").read_text()
    ports = subckt_ports((SPICE / "fq_logic.spice").read_text(), "fq_logic")
    assert "valid" in ports
    assert instance_nodes(top, "Xlogic", "fq_logic") == ports


@pytest.mark.parametrize("bench", ["function", "search"])
def test_benches_connect_the_top_level_by_name(bench):
    if bench == "function":
        text = (Path(fqbench.ROOT) / "benches" / "function.sp").read_text()
    else:
        env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        text, _ = fqbench.search_deck(env, "fixture.spice", 1.8)
    ports = subckt_ports((SPICE / "fraquil.spice").read_text(), "fraquil")
    expected = ["0" if port == "vss" else port for port in ports]
    assert instance_nodes(text, "Xtop", "fraquil") == expected


# FILTER RESISTOR
ARRAY = """* test array
.subckt other vgm vgf vss
XRX vgm vgf vss sky130_fd_pr__res_xhigh_po w=0.35 l=1
.ends other
.subckt fq_array vdd vss iin vgm
XRB ncs vss vss sky130_fd_pr__res_high_po w=1 l=220
XRF2 n2 vgf vss sky130_fd_pr__res_xhigh_po_0p35
+ l=1200 ; last segment
XRF0 vgm n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1200 $ first segment
* XRF9 vgm vgf vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XRF1 n2 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1100
XCF vss vgf vss vss sky130_fd_pr__nfet_01v8 w=35 l=20
.ends fq_array
"""


def test_filter_resistor_follows_the_chain():
    segments = fqbench.filter_resistor(ARRAY)
    assert [segment[0] for segment in segments] == ["XRF0", "XRF1", "XRF2"]
    assert segments[2][4] == "sky130_fd_pr__res_xhigh_po_0p35 l=1200"
    assert all(segment[3] == "vss" for segment in segments)


def test_filter_resistor_single_segment():
    text = ".subckt fq_array vgm vgf vss\nXRF vgm vgf vss sky130_fd_pr__res_xhigh_po w=0.35 l=3500\n.ends\n"
    assert fqbench.filter_resistor(text) == [
        ("XRF", "vgm", "vgf", "vss", "sky130_fd_pr__res_xhigh_po w=0.35 l=3500")]


def test_filter_resistor_copy_maps_the_ends():
    copy = fqbench.filter_resistor_copy(fqbench.filter_resistor(ARRAY)).splitlines()
    assert copy[0] == ".subckt fq_rf_copy a b sub"
    assert copy[1] == "XRF0 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=1200"
    assert copy[3].startswith("XRF2 n2 b sub ")
    assert copy[-1] == ".ends fq_rf_copy"


def test_filter_resistor_branch_fails():
    text = ARRAY.replace("XCF vss", "XRF3 vgm n9 vss sky130_fd_pr__res_xhigh_po_0p35 l=5\nXCF vss")
    with pytest.raises(fqbench.BenchError):
        fqbench.filter_resistor(text)


def test_filter_resistor_broken_chain_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.filter_resistor(ARRAY.replace("XRF1 n2 n1", "XRF1 n3 n1"))


def test_filter_resistor_missing_cell_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.filter_resistor(ARRAY.replace("fq_array", "fq_other"))
    with pytest.raises(fqbench.BenchError):
        fqbench.filter_resistor("+ l=5\n.subckt fq_array vgm vgf vss\n.ends\n")


# NOISE DECK AND READINGS
def test_noise_deck_adds_r_f_after_the_kit_only_runs():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    segments = fqbench.filter_resistor(ARRAY)
    lines = fqbench.noise_deck(env, "fixture.spice", 28, segments).splitlines()
    assert "Frf_noise xdut.xbias.xarray.vgm xdut.xbias.xarray.vgf Vrf_noise 0" in lines
    assert "Vrf_noise rf_noise 0 0" in lines
    kit = max(k for k, line in enumerate(lines) if line.startswith('echo "noise_kit_'))
    gain = lines.index("alter frf_noise gain = 1")
    value = lines.index("alter rrf_noise = $rf_value")
    first = min(k for k, line in enumerate(lines) if line.startswith('echo "noise_0'))
    assert kit < value < gain < first
    assert sum(line.startswith("noise v(sense") for line in lines) == 16
    assert ".param code = 28" in lines


def noise_run(kit=None, total=None):
    figures = {"vgm_normal": 0.84, "vgf_normal": 0.84, "rf_ohm": 25.8e6}
    figures.update({f"i_normal_{k}": 20.0 for k in range(8)})
    figures.update({f"noise_kit_{k}": (kit or {}).get(k, 5.0) for k in range(8)})
    figures.update({f"noise_{k}": (total or {}).get(k, 5.01) for k in range(8)})
    return figures


def test_noise_figures_known_answer():
    result = fqbench.noise_figures(noise_run({3: 5.5}, {3: 5.6}), 1.8)
    assert result["kit_na"] == pytest.approx(5.5)
    assert result["total_na"] == pytest.approx(5.6)
    assert result["filter_ohm"] == pytest.approx(25.8e6)


def test_noise_figures_worst_in_either_order():
    assert fqbench.noise_figures(noise_run({0: 6.0}, {0: 6.2, 7: 6.1}), 1.8)["total_na"] == 6.2
    assert fqbench.noise_figures(noise_run({7: 6.0}, {0: 6.1, 7: 6.2}), 1.8)["total_na"] == 6.2
    assert fqbench.noise_figures(noise_run({0: 6.0, 7: 5.2}, {0: 6.1, 7: 5.3}), 1.8)["kit_na"] == 6.0
    assert fqbench.noise_figures(noise_run({0: 5.2, 7: 6.0}, {0: 5.3, 7: 6.1}), 1.8)["kit_na"] == 6.0


def test_noise_figures_quieter_with_r_f_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.noise_figures(noise_run({2: 5.2}, {2: 5.1}), 1.8)


def test_noise_figures_missing_or_garbled_fails():
    figures = noise_run()
    del figures["noise_kit_5"]
    with pytest.raises(fqbench.BenchError):
        fqbench.noise_figures(figures, 1.8)
    figures = noise_run()
    figures["rf_ohm"] = -25.8e6
    with pytest.raises(fqbench.BenchError):
        fqbench.noise_figures(figures, 1.8)
    figures = noise_run()
    figures["noise_3"] = 0.0
    figures["noise_kit_3"] = 0.0
    with pytest.raises(fqbench.BenchError):
        fqbench.noise_figures(figures, 1.8)
    figures = noise_run()
    figures["vgf_normal"] = 0.8420
    with pytest.raises(fqbench.BenchError):
        fqbench.noise_figures(figures, 1.8)


# TRIM WORD
@pytest.mark.parametrize("tc, current", [(0, 20.0), (7, 23.5), (8, 16.0), (15, 19.5)])
def test_word_target_known_answers(tc, current):
    assert fqbench.word_target_ua(tc) == pytest.approx(current)


def test_trim_word_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TC", raising=False)
    assert fqbench.trim_word() == 0
    monkeypatch.setenv("SIGNOFF_TC", "7.0")
    assert fqbench.trim_word() == 7


@pytest.mark.parametrize("text", ["16", "x", "7.5", "-1"])
def test_trim_word_out_of_range_or_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TC", text)
    with pytest.raises(fqbench.BenchError):
        fqbench.trim_word()


def word_run(default, normal):
    figures = {f"i_default_{k}": default for k in range(8)}
    figures.update({f"i_normal_{k}": normal for k in range(8)})
    return figures


def test_word_check_within_half_a_step_passes():
    fqbench.check_word(word_run(20.0, 23.5), 7)
    fqbench.check_word(word_run(20.0, 23.7), 7)
    fqbench.check_word(word_run(20.0, 15.8), 8)


def test_word_check_off_by_more_than_half_a_step_fails():
    with pytest.raises(fqbench.BenchError):
        fqbench.check_word(word_run(20.0, 23.8), 7)
    with pytest.raises(fqbench.BenchError):
        fqbench.check_word(word_run(20.0, 15.7), 8)
    with pytest.raises(fqbench.BenchError):
        fqbench.check_word(word_run(20.0, 20.0), 7)


def test_word_check_judges_the_mean_in_either_order():
    figures = word_run(20.0, 23.5)
    figures.update({"i_normal_0": 22.5, "i_normal_7": 24.5})
    fqbench.check_word(figures, 7)
    figures.update({"i_normal_0": 24.5, "i_normal_7": 22.5})
    fqbench.check_word(figures, 7)
    figures.update({"i_normal_0": 25.5, "i_normal_7": 25.5})
    with pytest.raises(fqbench.BenchError):
        fqbench.check_word(figures, 7)


def test_word_check_at_0000_needs_no_default():
    fqbench.check_word({}, 0)


def test_word_check_missing_default_fails():
    figures = word_run(20.0, 23.5)
    del figures["i_default_4"]
    with pytest.raises(fqbench.BenchError):
        fqbench.check_word(figures, 7)


def test_noise_deck_reads_the_default_before_the_word():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    segments = fqbench.filter_resistor(ARRAY)
    lines = fqbench.noise_deck(env, "fixture.spice", 28, segments, tc=7).splitlines()
    default = max(k for k, line in enumerate(lines) if line.startswith('echo "i_default_'))
    applied = lines.index("alterparam tc_applied = 7")
    assert default < applied < lines.index("reset", applied) < lines.index("op", applied)
    assert sum(line.startswith('echo "i_default_') for line in lines) == 8
    assert "+ fq_static tc={tc_applied}" in lines
    plain = fqbench.noise_deck(env, "fixture.spice", 28, segments).splitlines()
    assert not any("i_default_" in line or line.startswith("alterparam") for line in plain)


def test_noise_deck_keeps_klu_out():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = fqbench.noise_deck(env, "fixture.spice", 28, fqbench.filter_resistor(ARRAY), tc=7)
    assert "klu" not in deck.lower()
    search, _ = fqbench.search_deck(env, "fixture.spice", 1.8)
    assert ".options klu" in search.splitlines()
