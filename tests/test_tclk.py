import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "corners"))
import tclk  # noqa: E402


def write_transfer(path, codes=64):
    lines = [" code mean_ua out0_ua"]
    lines += [f" {code:.10e} {10 + 0.25*code:.10e} 0" for code in range(codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, name, code, valid):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"code = {code:e}\nvalid = {valid}\nerror_pct = 0.2\n")


# BOUNDARIES
def test_pad_currents_straddle_each_boundary(tmp_path):
    transfer = tclk.read_transfer(write_transfer(tmp_path / "codes.data"))
    currents = tclk.pad_currents(transfer)
    assert len(currents) == 8
    assert currents == sorted(currents)
    code_32 = (10 + 0.25*32)*1e-6
    assert currents[2] == pytest.approx(code_32*0.995)
    assert currents[5] == pytest.approx(code_32*1.005)
    assert currents[0] < (10 + 0.25*16)*1e-6 < currents[1]
    assert currents[6] < (10 + 0.25*48)*1e-6 < currents[7]


def test_short_transfer_fails(tmp_path):
    with pytest.raises(tclk.SweepError):
        tclk.read_transfer(write_transfer(tmp_path / "codes.data", codes=63))


def test_garbled_transfer_fails(tmp_path):
    path = write_transfer(tmp_path / "codes.data")
    path.write_text(path.read_text() + " 6.4e+01 1.2.3 0\n")
    with pytest.raises(tclk.SweepError):
        tclk.read_transfer(path)


# RUN FOLDERS
def test_run_settings_known_name():
    corner, settings = tclk.run_settings("slow_ipad_1.812e-05_tclk_period_5e-06_temp_27.0")
    assert corner == "slow"
    assert settings == {"ipad": 1.812e-05, "tclk_period": 5e-06, "temp": 27.0}


def test_run_settings_scale_suffix():
    corner, settings = tclk.run_settings("tt_ipad_2.09e-05_tclk_period_6.667u_temp_27.0")
    assert corner == "tt"
    assert settings["tclk_period"] == pytest.approx(6.667e-6)
    assert settings["ipad"] == pytest.approx(2.09e-5)


def test_run_settings_garbled_name_fails():
    with pytest.raises(tclk.SweepError):
        tclk.run_settings("slow_ipad_1.8e-05_tclk_period")


def test_run_without_code_fails(tmp_path):
    (tmp_path / "run.log").write_text("valid = 1\n")
    with pytest.raises(tclk.SweepError):
        tclk.read_run(tmp_path / "run.log")


# RATING
def sweep(tmp_path, codes_by_period):
    for period, codes in codes_by_period.items():
        for current, code in codes.items():
            write_run(tmp_path, f"slow_ipad_{current}_tclk_period_{period}_temp_27.0", code, 1)
    return tclk.collect(tmp_path)


def test_rating_stops_at_the_first_clock_that_differs(tmp_path):
    runs = sweep(tmp_path, {"10u": {"1.8e-05": 31, "1.82e-05": 32},
                            "6.667u": {"1.8e-05": 31, "1.82e-05": 32},
                            "5u": {"1.8e-05": 32, "1.82e-05": 32}})
    highest, misses = tclk.rating(runs)
    assert highest == pytest.approx(150e3, rel=1e-3)
    assert misses == [(("slow", 1.8e-05), 5e-06)]


def test_rating_either_order_of_runs(tmp_path):
    runs = sweep(tmp_path, {"1e-05": {"1.82e-05": 32, "1.8e-05": 31},
                            "5e-06": {"1.82e-05": 31, "1.8e-05": 31}})
    highest, misses = tclk.rating(runs)
    assert highest == pytest.approx(100e3)
    assert misses == [(("slow", 1.82e-05), 5e-06)]


def test_rating_needs_the_reference(tmp_path):
    runs = sweep(tmp_path, {"5e-06": {"1.8e-05": 31}})
    with pytest.raises(tclk.SweepError):
        tclk.rating(runs)


def test_rating_needs_every_run(tmp_path):
    runs = sweep(tmp_path, {"1e-05": {"1.8e-05": 31, "1.82e-05": 32}, "5e-06": {"1.8e-05": 31}})
    with pytest.raises(tclk.SweepError):
        tclk.rating(runs)
