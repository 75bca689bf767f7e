import importlib.util
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from fraquil_model import mismatch, noise, trim_yield  # noqa: E402
import fqbench  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GRID = np.logspace(3, 7, 81)  # as ngspice's dec 20 1k 10meg
WIDE = np.logspace(2, 8, 61)


# INTEGRATOR
def test_white_spectrum():
    assert noise.integrate(GRID, np.full(GRID.size, 2e-24)) == pytest.approx(2e-24 * (1e7 - 1e3),
                                                                            rel=1e-12)


def test_flicker_spectrum():
    assert noise.integrate(GRID, 3e-20 / GRID) == pytest.approx(3e-20 * math.log(1e4), rel=1e-12)


def test_power_laws_between_band_edges_off_the_grid():
    assert noise.integrate(WIDE, np.full(WIDE.size, 5.0)) == pytest.approx(5 * (1e7 - 1e3),
                                                                          rel=1e-12)
    assert noise.integrate(WIDE, 7.0 / WIDE) == pytest.approx(7 * math.log(1e4), rel=1e-12)
    assert noise.integrate(WIDE, 4.0 / WIDE ** 2) == pytest.approx(4 * (1e-3 - 1e-7), rel=1e-12)


@pytest.mark.parametrize("corner", [130.0, 3e4])
def test_one_pole_filter(corner):
    exact = corner * (math.atan(1e7 / corner) - math.atan(1e3 / corner))
    assert noise.integrate(GRID, noise.one_pole(GRID, corner)) == pytest.approx(exact, rel=1e-3)


def test_one_pole_corner_is_half_power():
    assert noise.one_pole([130.0], 130.0)[0] == pytest.approx(0.5)
    assert noise.one_pole([1300.0], 130.0)[0] == pytest.approx(1 / 101)


def test_thermal_noise_of_a_resistor():
    assert noise.thermal_voltage_density(25.8e6, 27) == pytest.approx(
        4 * 1.380649e-23 * 300.15 * 25.8e6)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e5, 1e7], [1.0, -1e-30, 1.0]),
    ([1e3, 1e5, 1e7], [1.0, float("nan"), 1.0]),
    ([1e3, 1e7, 1e5], [1.0, 1.0, 1.0]),
    ([1e3, 1e3, 1e7], [1.0, 1.0, 1.0]),
    ([1e3, 1e5, 1e7], [1.0, 1.0]),
    ([1e4, 1e5, 1e7], [1.0, 1.0, 1.0]),
    ([1e3, 1e5, 1e6], [1.0, 1.0, 1.0]),
    ([-1e3, 1e5, 1e7], [1.0, 1.0, 1.0]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(noise.SpectrumError):
        noise.integrate(frequency, density)


# SINK NOISE
def test_sink_noise_adds_its_sources():
    own = 1e-24
    gate_density = 1e-16
    transconductance = 1e-4
    corner = 130.0
    resistance = 25.8e6
    sink = noise.SinkNoise(GRID, {"own": np.full(GRID.size, own)},
                           {"master": np.full(GRID.size, gate_density)}, transconductance,
                           corner, resistance, 27)
    filtered = corner * (math.atan(1e7 / corner) - math.atan(1e3 / corner))
    thermal = noise.thermal_voltage_density(resistance, 27)
    assert sink.power["own"] == pytest.approx(own * (1e7 - 1e3), rel=1e-9)
    assert sink.power["master"] == pytest.approx(transconductance ** 2 * gate_density * filtered,
                                                 rel=1e-3)
    assert sink.power["filter_resistor"] == pytest.approx(transconductance ** 2 * thermal
                                                          * filtered, rel=1e-3)
    assert sum(sink.shares.values()) == pytest.approx(1.0)
    assert sink.rms_a == pytest.approx(math.sqrt(sum(sink.power.values())))


def test_sink_noise_without_transconductance_fails():
    with pytest.raises(noise.SpectrumError):
        noise.SinkNoise(GRID, {"own": np.ones(GRID.size)}, {}, 0.0, 130.0, 1e6, 27)


def test_sink_noise_with_a_negative_source_fails():
    with pytest.raises(noise.SpectrumError):
        noise.SinkNoise(GRID, {"own": -np.ones(GRID.size)}, {}, 1e-4, 130.0, 1e6, 27)


# YIELD
def parameters(**changes):
    values = dict(
        legs_ua=[12.875, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 0.125],
        leg_sigma=np.zeros(8), unit_sigma=0.0, sink_ratio=np.ones(8), test_ratio=1.0,
        sink_sigma=0.0, master_sigma=0.0, test_sigma=0.0, offset_mean_ua=0.0,
        offset_sigma_ua=0.0, supply_change={1.62: np.zeros(8), 1.8: np.zeros(8),
                                            1.98: np.zeros(8)})
    values.update(changes)
    return trim_yield.TrimParameters(**values)


def test_ideal_chips_all_pass_at_the_expected_code():
    result = trim_yield.estimate(parameters(), 1000, 1)
    assert np.all(result.code == 28)
    assert result.yield_pct == 100.0
    assert result.trimmed_ua == pytest.approx(np.full((1000, 8), 20.0))
    assert result.untrimmed_ua == pytest.approx(np.full((1000, 8), 21.0))
    assert result.untrimmed_error_pct == pytest.approx(np.full(1000, 5.0))


def test_rounding_leg_is_off_during_the_search():
    # with the leg on, code 28 would read 20.075 uA and be cleared
    result = trim_yield.estimate(parameters(legs_ua=[12.95, 0.25, 0.5, 1, 2, 4, 8, 0.125]), 10, 1)
    assert np.all(result.code == 28)
    assert result.trimmed_ua[0, 0] == pytest.approx(20.075)


@pytest.mark.parametrize("offset, code", [(-0.2, 27), (0.2, 29)])
def test_comparator_offset_moves_the_code_by_its_sign(offset, code):
    result = trim_yield.estimate(parameters(offset_mean_ua=offset), 10, 1)
    assert np.all(result.code == code)


def test_search_finds_the_largest_code_below_the_pad():
    # legs 0.2% apart keep every code above the one before, so the answer is unique
    rng = np.random.default_rng(7)
    legs = np.array([12.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 0.125]) * (1 + 0.002 * rng.standard_normal(
        (500, 8)))
    chips = trim_yield.Chips(legs_ua=legs, sink_gain=np.ones((500, 8)),
                             test_gain=1 + 0.01 * rng.standard_normal(500),
                             offset_ua=0.05 * rng.standard_normal(500))
    codes = trim_yield.search(chips, 20.0)
    for chip in range(500):
        below = [code for code in range(64)
                 if trim_yield.dac_current(legs[chip], code, False)[0] * chips.test_gain[chip]
                 <= 20.0 + chips.offset_ua[chip]]
        assert codes[chip] == max(below)


def test_pass_fraction_follows_a_gaussian():
    # outputs at 20 uA after the trim, each spread by 1.5%: all eight within 3% (2 sigma)
    result = trim_yield.estimate(parameters(sink_sigma=0.015), 40000, 3)
    expected = math.erf(2 / math.sqrt(2)) ** 8
    assert result.yield_pct / 100 == pytest.approx(expected, abs=0.01)


def test_supply_change_counts_against_the_chip():
    change = {1.62: np.zeros(8), 1.8: np.zeros(8), 1.98: np.full(8, 0.031)}
    assert trim_yield.estimate(parameters(supply_change=change), 10, 1).yield_pct == 0.0
    change[1.98] = np.full(8, 0.029)
    assert trim_yield.estimate(parameters(supply_change=change), 10, 1).yield_pct == 100.0


def test_worst_error_either_order_and_sign():
    assert trim_yield.worst_error_pct([[19.4, 20.8]], 20)[0] == pytest.approx(4.0)
    assert trim_yield.worst_error_pct([[20.8, 19.4]], 20)[0] == pytest.approx(4.0)
    assert trim_yield.worst_error_pct([[19.0, 20.4]], 20)[0] == pytest.approx(5.0)
    assert trim_yield.worst_error_pct([[20.4, 19.0]], 20)[0] == pytest.approx(5.0)


def test_worst_error_over_supplies_and_chips():
    currents = np.full((2, 3, 8), 20.0)
    currents[0, 2, 5] = 21.0
    currents[1, 0, 1] = 19.6
    assert trim_yield.worst_error_pct(currents, 20) == pytest.approx([5.0, 2.0])


def test_worst_error_without_currents_fails():
    with pytest.raises(trim_yield.ParameterError):
        trim_yield.worst_error_pct(np.zeros((0, 8)), 20)


@pytest.mark.parametrize("changes", [
    {"legs_ua": [12.875, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]},
    {"legs_ua": [12.875, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, float("nan")]},
    {"sink_sigma": -0.01},
    {"supply_change": {1.62: np.zeros(8), 1.98: np.zeros(8)}},
    {"sink_ratio": np.ones(7)},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(trim_yield.ParameterError):
        parameters(**changes)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        trim_yield.TrimParameters(legs_ua=np.ones(8), leg_sigma=np.zeros(8))


# MISMATCH ESTIMATES
def test_leg_and_unit_current_sigmas_are_recovered():
    rng = np.random.default_rng(11)
    nominal = np.array([13.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 0.125])
    own = 0.005 / np.sqrt(nominal / 0.25)
    common = 1 + 0.01 * rng.standard_normal((20000, 1))
    samples = nominal * common * (1 + own * rng.standard_normal((20000, 8)))
    unit_sigma, leg_sigma = mismatch.leg_mismatch(nominal, samples)
    assert unit_sigma == pytest.approx(0.01, rel=0.05)
    assert leg_sigma == pytest.approx(own, rel=0.05)


def test_unit_sigmas_are_recovered():
    rng = np.random.default_rng(5)
    count = 20000
    master = 0.001 * rng.standard_normal((count, 1))
    sinks = 1.001 * (1 + 0.002 * rng.standard_normal((count, 8)) - master)
    test = 0.998 * (1 + 0.0015 * rng.standard_normal(count) - master[:, 0])
    sigmas = mismatch.unit_mismatch(np.full(8, 1.001), 0.998, sinks, test)
    assert sigmas == pytest.approx((0.002, 0.001, 0.0015), rel=0.05)


def test_identical_samples_fail():
    with pytest.raises(mismatch.SampleError):
        mismatch.leg_mismatch(np.ones(8), np.ones((5, 8)))
    with pytest.raises(mismatch.SampleError):
        mismatch.spread("offset", [0.01, 0.01, 0.01])


def test_too_few_or_garbled_samples_fail():
    with pytest.raises(mismatch.SampleError):
        mismatch.spread("offset", [0.01, 0.02])
    with pytest.raises(mismatch.SampleError):
        mismatch.spread("offset", [0.01, float("nan"), 0.02])
    with pytest.raises(mismatch.SampleError):
        mismatch.leg_mismatch(np.ones(8), np.ones((5, 7)))


def test_spread_is_the_sample_deviation():
    assert mismatch.spread("offset", [1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.std([1, 2, 3, 4],
                                                                                   ddof=1))


# BENCH READINGS
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"


def test_sample_header_switches_variation_and_seed():
    lines = bench.sample_header(HEADER, 17).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_PR_SWITCH=1" in lines
    assert ".param MC_MM_SWITCH=0" not in lines
    assert ".param MC_PR_SWITCH=0" not in lines
    assert ".option seed=17 reltol=1e-4" in lines
    assert ".temp 27" in lines


@pytest.mark.parametrize("header", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace(".param MC_PR_SWITCH=0\n", ""),
    HEADER.replace("seed=1 ", ""),
    HEADER + ".param MC_MM_SWITCH=0\n",
])
def test_sample_header_without_its_lines_fails(header):
    with pytest.raises(fqbench.BenchError):
        bench.sample_header(header, 2)


def test_units_and_bias_line_from_a_flat_array():
    devices = bench.subckt_devices((CASES / "model_array.spice").read_text(), "fq_array")
    unit = bench.unit_devices(devices, "out0")
    assert unit == {"bottom": ["x2", "x3"], "resistors": ["x4", "x5", "x6"], "cascode": ["x1"]}
    master = bench.unit_devices(devices, "vgm")
    assert master == {"bottom": ["x8"], "resistors": ["x9"], "cascode": ["x7"]}
    assert bench.bias_line_devices(devices, {"x1", "x7"}) == ["x10", "x11", "x12", "x13", "x14"]


def test_unit_without_a_cascode_fails():
    devices = bench.subckt_devices((CASES / "model_array.spice").read_text(), "fq_array")
    with pytest.raises(fqbench.BenchError):
        bench.unit_devices(devices, "out1")


def test_device_spectra_keep_totals_and_skip_parts():
    names = ["frequency", "inoise_spectrum", "onoise.m.xa.x3.msky130_fd_pr__nfet_01v8",
             "onoise.m.xa.x3.msky130_fd_pr__nfet_01v8.id", "onoise_r.xa.x4.rbody",
             "onoise_r.xa.x4.rbody_thermal", "onoise_r.xa.x4.rhead", "onoise_rc0",
             "onoise_spectrum"]
    values = np.array([[1e3, 0, 2.0, 2.0, 3.0, 3.0, 0.5, 1.0, 6.5],
                       [1e4, 0, 1.0, 1.0, 3.0, 3.0, 0.5, 1.0, 5.5]])
    frequency, spectra = bench.device_spectra(names, values)
    assert frequency == pytest.approx([1e3, 1e4])
    assert spectra["xa.x3"] == pytest.approx([2.0, 1.0])
    assert spectra["xa.x4"] == pytest.approx([3.5, 3.5])
    assert spectra["rc0"] == pytest.approx([1.0, 1.0])
    assert bench.group_spectrum(spectra, "xa", {"x4"}) == pytest.approx([3.5, 3.5])
    assert bench.group_spectrum(spectra, "xa") == pytest.approx([5.5, 4.5])


def test_device_spectra_that_miss_the_total_fail():
    names = ["frequency", "onoise_r.xa.x4.rbody", "onoise_spectrum"]
    with pytest.raises(fqbench.BenchError):
        bench.device_spectra(names, np.array([[1e3, 1.0, 2.0]]))


def test_raw_file_round_trip(tmp_path):
    names = ["frequency", "onoise_rc0", "onoise_spectrum"]
    values = np.array([[1e3, 1.0, 1.0], [1e4, 0.5, 0.5]])
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    path = tmp_path / "noise.raw"
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode()
                     + struct.pack(f"<{values.size}d", *values.ravel()))
    read_names, read_values = bench.read_raw(path)
    assert read_names == names
    assert read_values == pytest.approx(values)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                     b"\t1\tonoise_spectrum\tv\nBinary:\n" + struct.pack("<3d", 1, 2, 3))
    with pytest.raises(fqbench.BenchError):
        bench.read_raw(path)
