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


# DEGENERATED UNIT
FOUR_KT = 4 * 1.380649e-23 * 300.15  # 27 C


def bottom_device(gm=200e-6, gmb=0.0, gds=0.0, **capacitances):
    return noise.Device(gm=gm, gmb=gmb, gds=gds, current=20e-6, **capacitances)


def test_degenerated_source_by_hand():
    # gm = 200 uS, Rs = 5 kOhm, so gm Rs = 1, and gamma = 2.3 at 27 C (4kT = 1.6576e-20 J):
    #   device:   S_id = 4kT gamma gm = 1.6576e-20 * 2.3 * 200e-6 = 7.6250e-24 A^2/Hz,
    #             at the drain S_id / (1 + gm Rs)^2 = 7.6250e-24 / 4 = 1.9063e-24 A^2/Hz
    #   resistor: 4kT / Rs = 3.3152e-24 A^2/Hz,
    #             at the drain 3.3152e-24 * (gm Rs / (1 + gm Rs))^2 = 8.2880e-25 A^2/Hz
    device = bottom_device()
    impedance = noise.source_impedance(1e3, 5e3, 0.0)
    device_density = FOUR_KT * 2.3 * 200e-6
    assert device_density * noise.channel_to_drain(device, impedance) == pytest.approx(
        1.9063e-24, rel=1e-4)
    assert noise.thermal_current_density(5e3, 27) * noise.resistor_to_drain(
        device, impedance) == pytest.approx(8.2880e-25, rel=1e-4)
    assert noise.degenerated_gm(device, 5e3) == pytest.approx(100e-6)
    assert noise.excess_factor(device, device_density, 27) == pytest.approx(2.3)


def test_degeneration_factors_are_not_swapped():
    # gm Rs = 2 at 10 kOhm: the device passes 1/9 of its noise and the resistor 4/9 of its own
    device = bottom_device()
    assert noise.channel_to_drain(device, 10e3) == pytest.approx(1 / 9)
    assert noise.resistor_to_drain(device, 10e3) == pytest.approx(4 / 9)


def test_body_and_output_conductance_add_to_the_degeneration():
    # gm' = gm + gmb + gds = 200 + 40 + 10 uS, so gm' Rs = 1.25 at 5 kOhm
    device = bottom_device(gmb=40e-6, gds=10e-6)
    assert noise.channel_to_drain(device, 5e3) == pytest.approx(1 / 2.25 ** 2)
    assert noise.resistor_to_drain(device, 5e3) == pytest.approx((1.25 / 2.25) ** 2)
    assert noise.stack_resistance(device, 5e3) == pytest.approx(2.25 / 10e-6 + 5e3)


def test_source_capacitance_lowers_the_degeneration():
    # 2 pi f Rs Cs = 1 at the corner, so Zs = Rs / (1 + j) and gm Zs = (1 - j) / 2
    corner = 1 / (2 * math.pi * 5e3 * 1e-12)
    impedance = noise.source_impedance(corner, 5e3, 1e-12)
    device = bottom_device()
    assert noise.channel_to_drain(device, impedance) == pytest.approx(1 / (1.5 ** 2 + 0.5 ** 2))
    assert noise.resistor_to_drain(device, impedance) == pytest.approx(0.5 / 2.5)


def test_unit_adds_its_fingers_at_the_drain():
    # two fingers as in the hand example, each 2.3 x 4kT gm thermal and 1e-20/f flicker, and a
    # strong cascode that passes the stack's current whole and adds almost none of its own
    thermal = np.full(GRID.size, FOUR_KT * 2.3 * 200e-6)
    flicker = 1e-20 / GRID
    device = bottom_device(gds=1e-12)
    fingers = [noise.Finger(device, 5e3, thermal, flicker) for _ in range(2)]
    cascode = noise.Device(gm=1e-3, gmb=0.0, gds=1e-12, current=20e-6)
    unit = noise.Unit(GRID, fingers, cascode, np.full(GRID.size, 1e-23), 27)
    assert unit.spectra["bottom_thermal"] == pytest.approx(np.full(GRID.size, 2 * 1.9063e-24),
                                                           rel=1e-4)
    assert unit.spectra["bottom_flicker"] == pytest.approx(2 * flicker / 4, rel=1e-4)
    assert unit.spectra["resistors"] == pytest.approx(np.full(GRID.size, 2 * 8.2880e-25),
                                                      rel=1e-4)
    assert np.all(unit.spectra["cascode"] < 1e-30)
    assert unit.transconductance == pytest.approx(200e-6)


def test_legs_add_their_noise_and_their_transconductance():
    # a base leg and a finger a quarter of its size: own noise adds in power, the gate and
    # bias lines reach both in phase
    thermal = np.full(GRID.size, FOUR_KT * 2.3 * 200e-6)
    flicker = 1e-20 / GRID
    cascode = noise.Device(gm=1e-3, gmb=0.0, gds=1e-12, current=16e-6)
    base = noise.Unit(GRID, [noise.Finger(bottom_device(gds=1e-12), 5e3, thermal, flicker)],
                      cascode, np.full(GRID.size, 1e-23), 27)
    small = noise.Device(gm=50e-6, gmb=0.0, gds=1e-12, current=4e-6)
    finger_cascode = noise.Device(gm=0.25e-3, gmb=0.0, gds=1e-12, current=4e-6)
    finger = noise.Unit(GRID, [noise.Finger(small, 20e3, thermal / 4, flicker / 4)],
                        finger_cascode, np.full(GRID.size, 1e-24), 27)
    legs = noise.Legs([base, finger])
    for name in base.spectra:
        assert legs.spectra[name] == pytest.approx(base.spectra[name] + finger.spectra[name])
    assert legs.density == pytest.approx(base.density + finger.density)
    assert legs.transconductance == pytest.approx(base.transconductance
                                                  + finger.transconductance)
    coherent = (np.sqrt(base.gate_to_drain()) + np.sqrt(finger.gate_to_drain())) ** 2
    assert legs.gate_to_drain() == pytest.approx(coherent)
    assert np.all(legs.gate_to_drain() > base.gate_to_drain() + finger.gate_to_drain())
    assert legs.fingers is base.fingers and legs.cascode is base.cascode
    with pytest.raises(noise.SpectrumError):
        noise.Legs([])


def test_cascode_noise_falls_with_the_stack_impedance():
    cascode = noise.Device(gm=300e-6, gmb=50e-6, gds=10e-6, current=20e-6)
    assert noise.cascode_to_drain(cascode, 1e6) == pytest.approx(1 / 361 ** 2)
    assert noise.cascode_passes(cascode, 1e6) == pytest.approx((360 / 361) ** 2)


def test_bias_line_by_hand():
    # replica gm = 50 uS (no body), R_b = 20 kOhm, so R_r = (1 + 1) / 50 uS = 40 kOhm;
    # R_c = 150 kOhm and 1 fF put the pole near 840 MHz, far above 1 kHz
    replica = noise.Device(gm=50e-6, gmb=0.0, gds=0.0, current=5e-6)
    zero = np.zeros(GRID.size)
    resistors = noise.bias_line_density(GRID, replica, zero, zero, 20e3, 150e3, 1e-15, 27)
    assert resistors[0] == pytest.approx(FOUR_KT * 170e3, rel=1e-6)
    feed = noise.bias_line_density(GRID, replica, zero, np.full(GRID.size, 1e-24), 20e3, 150e3,
                                   1e-15, 27)
    assert feed[0] - resistors[0] == pytest.approx(1e-24 * 40e3 ** 2, rel=1e-6)
    device = noise.bias_line_density(GRID, replica, np.full(GRID.size, 1e-24), zero, 20e3,
                                     150e3, 1e-15, 27)
    assert device[0] - resistors[0] == pytest.approx(1e-24 / 50e-6 ** 2, rel=1e-6)


@pytest.mark.parametrize("changes", [{"gm": 0.0}, {"gds": -1e-6}, {"gmb": float("nan")},
                                     {"source_capacitance": -1e-15}])
def test_garbled_device_fails(changes):
    values = dict(gm=200e-6, gmb=0.0, gds=1e-6, current=20e-6)
    values.update(changes)
    with pytest.raises(noise.SpectrumError):
        noise.Device(**values)


def test_unit_without_fingers_or_resistance_fails():
    cascode = noise.Device(gm=1e-3, gmb=0.0, gds=1e-9, current=20e-6)
    with pytest.raises(noise.SpectrumError):
        noise.Unit(GRID, [], cascode, np.zeros(GRID.size), 27)
    with pytest.raises(noise.SpectrumError):
        noise.source_impedance(GRID, 0.0, 1e-12)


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
    legs = bench.unit_legs(devices, "out0")
    assert legs == [
        {"cascode": "x1", "inner": "xu0_x", "bottom": ["x2", "x3"], "resistors": ["x4", "x5", "x6"]},
        {"cascode": "x17", "inner": "xu0_f3", "bottom": ["x18"], "resistors": ["x19"]},
    ]
    master = bench.unit_legs(devices, "vgm")
    assert [leg["cascode"] for leg in master] == ["x20", "x7"]
    layout = bench.array_map(devices, ("out0", "vgm"))
    assert layout["units"]["out0"] == [
        {"cascode": "x1", "fingers": [("x2", ["x4", "x5"]), ("x3", ["x6"])]},
        {"cascode": "x17", "fingers": [("x18", ["x19"])]},
    ]
    assert layout["units"]["vgm"] == [{"cascode": "x20", "fingers": [("x21", ["x22"])]},
                                      {"cascode": "x7", "fingers": [("x8", ["x9"])]}]
    assert layout["replica"] == "x10"
    assert layout["bias_resistors"] == ["x11"]
    assert layout["line_resistors"] == ["x12", "x13"]
    assert layout["line_gates"] == ["x1", "x14", "x23", "x7"]
    assert layout["filter_gates"] == ["x16", "x18", "x2", "x3"]
    assert layout["nodes"]["x10"] == ["icas", "icas", "ncs", "vss"]


def test_conducting_legs_drop_an_off_finger_and_put_the_largest_first():
    layout = {"units": {"vgm": [{"cascode": "x20", "fingers": []},
                                {"cascode": "x7", "fingers": []},
                                {"cascode": "x30", "fingers": []}]}, "replica": "x10"}
    point = {"id_x20": 3e-12, "id_x7": 16e-6, "id_x30": -4e-6}
    kept = bench.conducting_legs(layout, point)
    assert [leg["cascode"] for leg in kept["units"]["vgm"]] == ["x7", "x30"]
    assert kept["replica"] == "x10"
    point = {"id_x20": 3e-12, "id_x7": 4e-6, "id_x30": 16e-6}
    kept = bench.conducting_legs(layout, point)
    assert [leg["cascode"] for leg in kept["units"]["vgm"]] == ["x30", "x7"]
    with pytest.raises(fqbench.BenchError):
        bench.conducting_legs(layout, {"id_x20": 0.0, "id_x7": 0.0, "id_x30": 0.0})
    with pytest.raises(fqbench.BenchError):
        bench.conducting_legs(layout, {"id_x20": 1e-12, "id_x7": 16e-6})


def test_resistor_chain_that_branches_fails():
    devices = {"x1": ("sky130_fd_pr__res_high_po", ["s", "a", "vss"]),
               "x2": ("sky130_fd_pr__res_high_po", ["s", "vss", "vss"]),
               "x3": ("sky130_fd_pr__res_high_po", ["a", "vss", "vss"])}
    with pytest.raises(fqbench.BenchError):
        bench.resistor_chain(devices, "s", "vss")
    del devices["x2"]
    assert bench.resistor_chain(devices, "s", "vss") == ["x1", "x3"]


def test_terminal_voltages_read_the_nodes():
    figures = {"v_xu0_x": 0.35, "v_vgf": 0.91, "v_s0": 0.1, "v_out3": 0.95, "v_icas_array": 0.8}
    assert bench.terminal_voltages(figures, ["xu0_x", "vgf", "s0", "vss"]) == (0.35, 0.91, 0.1)
    assert bench.terminal_voltages(figures, ["out3", "icas", "vss", "vss"]) == (0.95, 0.8, 0.0)
    with pytest.raises(fqbench.BenchError):
        bench.terminal_voltages(figures, ["xu0_x", "vgf", "s1", "vss"])
    with pytest.raises(fqbench.BenchError):
        bench.terminal_voltages(figures, ["xu0_x", "vgf", "s0", "vdd"])


def test_deck_placeholders_are_filled_or_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    values = {"SIGNOFF_HEADER": "/h.spice", "DEVICE": "sky130_fd_pr__nfet_01v8 w=2 l=1",
              "DRAIN_V": 0.3, "GATE_V": 0.8, "SOURCE_V": 0.1, "SWEEP": "dec 20 1k 10meg",
              "OUTPUT": "/out.raw"}
    deck = bench.fill("device_noise.sp", values)
    assert ".include /h.spice" in deck
    assert "Vgate gate 0 dc 0.8 ac 1" in deck
    assert "write /out.raw all" in deck
    assert "$&value" in deck
    del values["GATE_V"]
    with pytest.raises(fqbench.BenchError):
        bench.fill("device_noise.sp", values)


def test_unit_without_a_cascode_fails():
    devices = bench.subckt_devices((CASES / "model_array.spice").read_text(), "fq_array")
    with pytest.raises(fqbench.BenchError):
        bench.unit_legs(devices, "out1")
    del devices["x19"]
    with pytest.raises(fqbench.BenchError):
        bench.unit_legs(devices, "out0")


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


DEVICE_NAMES = ["frequency", "inoise_spectrum", "onoise.m.xdevice.msky130_fd_pr__nfet_01v8",
                "onoise.m.xdevice.msky130_fd_pr__nfet_01v8.1overf",
                "onoise.m.xdevice.msky130_fd_pr__nfet_01v8.id", "onoise_spectrum"]


def test_device_density_splits_flicker_from_thermal():
    values = np.array([[1e3, 0, 5.0, 4.0, 1.0, 5.0], [1e4, 0, 1.4, 0.4, 1.0, 1.4]])
    frequency, thermal, flicker = bench.device_densities(DEVICE_NAMES, values)
    assert frequency == pytest.approx([1e3, 1e4])
    assert thermal == pytest.approx([1.0, 1.0])
    assert flicker == pytest.approx([4.0, 0.4])


@pytest.mark.parametrize("names, row", [
    (DEVICE_NAMES[:3] + DEVICE_NAMES[4:], [1e3, 0, 5.0, 1.0, 5.0]),
    (DEVICE_NAMES, [1e3, 0, 5.0, 6.0, 1.0, 5.0]),
    (DEVICE_NAMES[:-1], [1e3, 0, 5.0, 4.0, 1.0]),
])
def test_garbled_device_density_fails(names, row):
    with pytest.raises(fqbench.BenchError):
        bench.device_densities(names, np.array([row]))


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


# DAC LEGS AND THE COMPARATOR'S COPY
def blocks_case(name):
    return (CASES / f"model_blocks_{name}.spice").read_text()


def dac_path(name):
    return f"@m.xblocks.xdac.{name}.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_legs_and_copy_from_a_schematic():
    probes = bench.block_probes(blocks_case("schematic"))
    assert list(probes) == [f"leg_{leg}_ua" for leg in trim_yield.LEGS] + ["copy_ua"]
    assert probes["leg_base_ua"] == [dac_path("xmbc")]
    assert probes["leg_bit0_ua"] == [dac_path("xmd0c")]
    assert probes["leg_bit5_ua"] == [dac_path("xmd5c")]
    assert probes["leg_round_ua"] == [dac_path("xmrc")]
    assert probes["copy_ua"] == ["@m.xblocks.xcmp.xmcc.msky130_fd_pr__pfet_01v8_lvt[id]"]


def test_legs_and_copy_from_an_extraction():
    probes = bench.block_probes(blocks_case("extracted"))
    assert probes["leg_base_ua"] == [dac_path("x2"), dac_path("x4"), dac_path("x10")]
    assert probes["leg_bit0_ua"] == [dac_path("x5")]
    assert probes["leg_bit1_ua"] == [dac_path("x6")]
    assert probes["leg_bit3_ua"] == [dac_path("x8"), dac_path("x9")]
    assert probes["leg_bit5_ua"] == [dac_path("x3"), dac_path("x12")]
    assert probes["leg_round_ua"] == [dac_path("x13")]
    assert probes["copy_ua"] == ["@m.xblocks.xcmp.x1.msky130_fd_pr__pfet_01v8_lvt[id]",
                                 "@m.xblocks.xcmp.x3.msky130_fd_pr__pfet_01v8_lvt[id]"]


def test_finger_split_cascode_is_summed():
    probes = bench.block_probes(blocks_case("extracted"))
    deck = bench.current_lines(probes)
    assert deck.count(dac_path("x4")) == 1
    assert 'echo "leg_base_ua_finger2 = $&value"' in deck
    figures = {f"{figure}_finger{index}": 0.25 * (index + 1)
               for figure, paths in probes.items() for index in range(len(paths))}
    figures.update(leg_base_ua_finger0=4.0, leg_base_ua_finger1=4.5, leg_base_ua_finger2=4.375)
    currents = bench.summed_currents(figures, probes)
    assert currents["leg_base_ua"] == pytest.approx(12.875)
    assert currents["leg_bit3_ua"] == pytest.approx(0.75)
    assert currents["leg_bit0_ua"] == pytest.approx(0.25)
    assert currents["copy_ua"] == pytest.approx(0.75)


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_missing_leg_fails(name):
    text = "\n".join(line for line in blocks_case(name).splitlines()
                     if not line.lower().startswith(("xmd3c ", "x8 ", "x9 ")))
    with pytest.raises(fqbench.BenchError, match="leg_bit3_ua"):
        bench.block_probes(text)


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_missing_copy_fails(name):
    text = blocks_case(name).replace("casc cmid", "cascx cmid").replace("cmid casc", "cmid cascx")
    with pytest.raises(fqbench.BenchError, match="copy_ua"):
        bench.block_probes(text)


def test_missing_block_fails():
    text = blocks_case("extracted").replace("fq_comparator", "fq_other")
    with pytest.raises(fqbench.BenchError):
        bench.block_probes(text)


def test_missing_or_reversed_finger_reading_fails():
    probes = {"leg_base_ua": [dac_path("x2"), dac_path("x4")]}
    with pytest.raises(fqbench.BenchError):
        bench.summed_currents({"leg_base_ua_finger0": 6.5}, probes)
    with pytest.raises(fqbench.BenchError):
        bench.summed_currents({"leg_base_ua_finger0": 6.5, "leg_base_ua_finger1": -6.4}, probes)


def test_blocks_decks_print_every_finger(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    probes = bench.block_probes(blocks_case("extracted"))
    for name in ("blocks_nominal.sp", "blocks_sample.sp"):
        deck = bench.fill(name, {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
                                 "FIXTURE": "/f.spice", "CODE": 28,
                                 "CURRENTS": bench.current_lines(probes)})
        assert "xmbc" not in deck and "xmcc" not in deck
        for figure, paths in probes.items():
            for index, path in enumerate(paths):
                assert f"let value = {path}*1e6" in deck
                assert f'echo "{figure}_finger{index} = $&value"' in deck


def test_feed_groups_keep_renumbered_devices():
    # an extracted leaf keeps the bench's instance path above it, so its devices stay grouped
    names = ["frequency", "onoise.m.xfeed.xdac.x63.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xfeed.xdac.x127.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xfeed.xcore.x5.msky130_fd_pr__nfet_01v8", "onoise_r.xfeed.xcore.x12.rbody",
             "onoise.m.xfeed.xdacx.x1.msky130_fd_pr__pfet_01v8_lvt", "onoise_spectrum"]
    values = np.array([[1e3, 1.0, 2.0, 4.0, 8.0, 16.0, 31.0]])
    _, spectra = bench.device_spectra(names, values)
    assert bench.group_spectrum(spectra, "xfeed.xdac") == pytest.approx([3.0])
    assert bench.group_spectrum(spectra, "xfeed.xcore") == pytest.approx([12.0])
    with pytest.raises(fqbench.BenchError):
        bench.group_spectrum(spectra, "xfeed.xarray")
