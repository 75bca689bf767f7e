import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "corners"))
import mismatch_summary  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_table(folder, lines):
    table = folder / "values.csv"
    table.write_text(HEADER + "".join(line + "\n" for line in lines))
    return table


def row_line(summary, row, corner):
    for line in summary.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [row, corner]:
            return cells
    raise AssertionError(f"no line for {row} at {corner}")


# KNOWN ANSWER
def test_spread_known_answer():
    mean, sigma, low, high = mismatch_summary.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(5.0)


def test_corners_are_kept_apart(tmp_path):
    table = write_table(tmp_path, [
        "dac_dnl,tt sample 1,0.1,LSB,layout",
        "dac_dnl,tt sample 2,0.3,LSB,layout",
        "dac_dnl,slow sample 1,0.2,LSB,layout",
        "dac_dnl,slow sample 2,0.6,LSB,layout",
    ])
    summary = mismatch_summary.summarise(table, ("dac_dnl",), 2)
    tt = row_line(summary, "dac_dnl", "tt")
    slow = row_line(summary, "dac_dnl", "slow")
    assert float(tt[3]) == pytest.approx(0.2)
    assert float(slow[3]) == pytest.approx(0.4)
    assert float(slow[4]) == pytest.approx(0.283, abs=1e-3)
    assert float(slow[6]) == pytest.approx(0.4 + 3*0.2828, abs=2e-3)


# WORST IN EITHER ORDER AND SIGN
@pytest.mark.parametrize("values", [(0.1, -0.4, 0.3), (0.3, 0.1, -0.4), (-0.4, 0.3, 0.1)])
def test_largest_magnitude_either_order(tmp_path, values):
    table = write_table(tmp_path, [f"comparator_threshold,fast sample {index},{value},%,layout"
                                   for index, value in enumerate(values)])
    summary = mismatch_summary.summarise(table, ("comparator_threshold",), 3)
    cells = row_line(summary, "comparator_threshold", "fast")
    assert float(cells[7]) == pytest.approx(-0.4)
    assert cells[8] == f"fast sample {values.index(-0.4)}"


# MISSING OR GARBLED INPUT
def test_wrong_count_fails(tmp_path):
    table = write_table(tmp_path, ["trim,fast sample 1,1.0,%,schematic"])
    with pytest.raises(ValueError):
        mismatch_summary.summarise(table, ("trim",), 2)


def test_missing_row_fails(tmp_path):
    table = write_table(tmp_path, ["trim,fast sample 1,1.0,%,schematic"])
    with pytest.raises(ValueError):
        mismatch_summary.summarise(table, ("trim", "untrimmed_spread"), 1)


def test_garbled_value_fails(tmp_path):
    table = write_table(tmp_path, ["trim,fast sample 1,1.0.2,%,schematic"])
    with pytest.raises(ValueError):
        mismatch_summary.summarise(table, ("trim",), 1)


def test_not_a_number_fails(tmp_path):
    table = write_table(tmp_path, ["trim,fast sample 1,nan,%,schematic",
                                   "trim,fast sample 2,1.0,%,schematic"])
    with pytest.raises(ValueError):
        mismatch_summary.summarise(table, ("trim",), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        mismatch_summary.summarise(tmp_path / "absent.csv", ("trim",), 1)
