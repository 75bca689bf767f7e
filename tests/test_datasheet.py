import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WHOLE_CONFIG = CASES / "datasheet_whole.toml"
VALUES = CASES / "datasheet_values.csv"
NOISE_COLUMNS = ["frequency_hz", "model_a2_hz", "circuit_a2_hz"]
POST_TRIM_COLUMNS = ["chip", "code", "worst_error_pct", "untrimmed_error_pct"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


characteristics = load("characteristics")


@pytest.fixture(scope="module")
def plots():
    return load("datasheet_plots")


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def table_rows(lines):
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows[1:]


# CONFIGURATION
def test_include_adds_corners_rows_and_layouts():
    config = characteristics.load_config(WHOLE_CONFIG)
    assert list(config["corners"]) == ["tt", "slow", "fast"]
    assert config["corners"]["slow"]["vdd"] == 1.62
    assert [row["name"] for row in config["rows"]] == [
        "trim", "untrimmed_spread", "compliance", "flow_slack_slow", "settle_tmode_exit"]
    assert config["layouts"] == {"fq_array"}


def test_project_configurations_read():
    whole = characteristics.load_config(ROOT / "signoff/fraquil.toml")
    array = characteristics.load_config(ROOT / "signoff/fq_array.toml")
    assert set(whole["corners"]) == {"tt", "slow", "fast"}
    assert {"trim", "noise", "settle_tmode_exit"} <= {row["name"] for row in whole["rows"]}
    assert whole["layouts"] == {"fq_array", "fq_dac", "fq_core", "fq_comparator"}
    assert [row["name"] for row in array["rows"]] == ["array_noise", "chtrim_dnl", "chtrim_inl"]
    assert array["layouts"] == {"fq_array"}


def test_missing_include_fails(tmp_path):
    config = write(tmp_path, "config.toml", 'include = "tests/cases/datasheet_absent.toml"\n')
    with pytest.raises(characteristics.InputError):
        characteristics.load_config(config)


# VALUES
def test_values_read():
    values = characteristics.read_values(VALUES)
    assert len(values) == 16
    assert values[("trim", "slow temp=27 sample 1")] == [{
        "value": 1.25, "unit": "%", "netlist": "schematic"}]
    assert values[("flow_slack_slow", "tt vdd=1.98")][0]["value"] == 0.75


GARBLED_VALUES = {
    "empty file": lambda text: "",
    "header only": lambda text: text.splitlines(keepends=True)[0],
    "wrong header": lambda text: text.replace("row,where,", "row,corner,"),
    "text in a value": lambda text: text.replace(",1.02,", ",1.02 %,"),
    "empty value": lambda text: text.replace(",1.02,", ",,"),
    "nan": lambda text: text.replace(",1.02,", ",nan,"),
    "infinity": lambda text: text.replace(",1.02,", ",inf,"),
    "unknown corner": lambda text: text.replace("slow temp=27 sample 2", "ss temp=27 sample 2"),
    "no corner": lambda text: text.replace("compliance,slow,", "compliance,,"),
    "short line": lambda text: text.replace(",0.059,%,layout", ",0.059,%"),
    "long line": lambda text: text.replace(",0.059,%,layout", ",0.059,%,layout,slow"),
}


@pytest.mark.parametrize("garble", GARBLED_VALUES.values(), ids=GARBLED_VALUES.keys())
def test_garbled_values_fail(tmp_path, garble):
    path = write(tmp_path, "values.csv", garble(VALUES.read_text()))
    with pytest.raises(characteristics.InputError):
        characteristics.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(characteristics.InputError):
        characteristics.read_values(tmp_path / "values.csv")


# WORST FIGURE
@pytest.mark.parametrize("limits, greatest", [
    ({"max": 3}, True),
    ({"min": 0}, False),
    ({}, True),
], ids=["max", "min", "reported"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_in_either_order(limits, greatest, order):
    row = {"name": "trim", **limits}
    records = [(0.4, "tt sample 1", "schematic"), (1.3, "tt sample 2", "schematic")][::order]
    expected = "tt sample 2" if greatest else "tt sample 1"
    assert characteristics.worst(row, records)[1] == expected


# TABLE
def electrical(values_path=VALUES):
    tables = [(characteristics.load_config(WHOLE_CONFIG),
               characteristics.read_values(values_path), values_path)]
    return characteristics.electrical_table(tables)


def test_table_known_answer():
    # Each pick sees its worst figure first at one corner and last at another.
    assert table_rows(electrical()) == [
        ["Output error after trim, 1.62 to 1.98 V, mismatch samples", "``trim``", "max 3", "%",
         "1.02 (27 C, sample 2 of 2)", "1.25 (27 C, sample 1 of 2)", "not measured",
         "trim", "schematic, fq_array extracted"],
        ["Output error before trim, mid code, mismatch samples (reported)",
         "``untrimmed_spread``", "reported", "%",
         "9.80 (sample 1 of 2)", "12.6 (sample 2 of 2)", "not run",
         "trim", "schematic, fq_array extracted"],
        ["Output current change, output from 0.5 to 1.3 V", "``compliance``", "max 1", "%",
         "not run", "0.0590", "not run", "compliance", "extracted layout"],
        ["Settling to 1% after leaving test mode", "``settle_tmode_exit``", "max 20", "us",
         "0", "3.20", "12.0", "settle", "schematic, fq_array extracted"],
        ["Worst slack, slow corner, 5% derate", "``flow_slack_slow``", "min 0", "ns",
         "0.750 (1.98 V)", "0.400 (1.62 V)", "not run", "flow", "OpenROAD flow"],
    ]


# A bench may print one row's figure several times in a run, and the worst is taken.
@pytest.mark.parametrize("second, shown", [("0.061", "0.0610"), ("0.052", "0.0590")],
                         ids=["worse second", "better second"])
def test_figure_printed_twice_gives_the_worst(tmp_path, second, shown):
    path = write(tmp_path, "values.csv", VALUES.read_text() + f"compliance,slow,{second},%,layout\n")
    rows = table_rows(electrical(path))
    compliance = next(row for row in rows if row[1] == "``compliance``")
    assert compliance[5] == shown


INCONSISTENT_VALUES = {
    "row not in the configuration": lambda text: text + "array_noise,tt,5.03,nA rms,layout\n",
    "unit not in the configuration": lambda text: text.replace(",3.2,us,", ",3.2,ms,"),
    "corner the row is not run at": lambda text: text + "compliance,tt,0.072,%,layout\n",
}


@pytest.mark.parametrize("garble", INCONSISTENT_VALUES.values(), ids=INCONSISTENT_VALUES.keys())
def test_values_against_configuration_fail(tmp_path, garble):
    path = write(tmp_path, "values.csv", garble(VALUES.read_text()))
    with pytest.raises(characteristics.InputError):
        electrical(path)


# COMMAND
def run_characteristics(monkeypatch, folder, values):
    write(folder, "values.csv", values)
    for corner in characteristics.CORNERS:
        write(folder, f"settle/{corner}/run.log", (CASES / "datasheet_drift.log").read_text())
    monkeypatch.setattr(sys, "argv", [
        "characteristics.py", "--run", "a test run",
        "--values", str(folder / "values.csv"), "--config", str(WHOLE_CONFIG),
        "--block", str(WHOLE_CONFIG), str(folder / "values.csv"),
        "--out", str(folder / "characteristics.rst")])
    return characteristics.main()


def test_command_writes_tables(monkeypatch, tmp_path):
    assert run_characteristics(monkeypatch, tmp_path, VALUES.read_text()) == 0
    text = (tmp_path / "characteristics.rst").read_text()
    assert "Figures from a test run." in text
    assert "     - 1.25 (27 C, sample 1 of 2)\n" in text
    drift = text.split(".. drift table")[1]
    assert "   * - slow\n     - ss\n     - 1.62\n     - -30\n     - 28\n     - 20.05\n" \
           "     - 17.21\n     - -14.2\n" in drift


def test_command_fails_on_garbled_values(monkeypatch, tmp_path, capsys):
    values = VALUES.read_text().replace(",1.02,", ",nan,")
    assert run_characteristics(monkeypatch, tmp_path, values) == 1
    assert not (tmp_path / "characteristics.rst").exists()
    assert "nan" in capsys.readouterr().err


def test_drift_log_without_a_figure_fails(tmp_path):
    log = (CASES / "datasheet_drift.log").read_text()
    assert characteristics.read_drift(write(tmp_path, "good.log", log))["drift_pct"] == -14.16
    for garbled in (log.replace("drift_pct = -14.16\n", ""), log + "code = 29\n",
                    log.replace("= 17.21", "= nan")):
        with pytest.raises(characteristics.InputError):
            characteristics.read_drift(write(tmp_path, "run.log", garbled))


# PLOT READERS
PLOT_CASES = {
    "noise_density": ("datasheet_noise_density.csv", NOISE_COLUMNS),
    "post_trim": ("datasheet_post_trim.csv", POST_TRIM_COLUMNS),
}


def test_noise_density_read(plots):
    data = plots.read_csv(CASES / "datasheet_noise_density.csv", NOISE_COLUMNS)
    assert data == {"frequency_hz": [1e3, 1e5, 1e7],
                    "model_a2_hz": [4.1e-24, 2.5e-25, 1.2e-26],
                    "circuit_a2_hz": [4.3e-24, 2.6e-25, 1.1e-26]}


def test_post_trim_read(plots):
    data = plots.read_csv(CASES / "datasheet_post_trim.csv", POST_TRIM_COLUMNS)
    assert data == {"chip": [1, 2, 3], "code": [28, 31, 25],
                    "worst_error_pct": [0.84, -1.37, 2.05],
                    "untrimmed_error_pct": [7.9, -12.4, 18.2]}


def second_line(text, change):
    lines = text.splitlines()
    fields = lines[1].split(",")
    lines[1] = ",".join(change(fields))
    return "\n".join(lines) + "\n"


GARBLED_TABLES = {
    "empty file": lambda text: "",
    "header only": lambda text: text.splitlines(keepends=True)[0],
    "column renamed": lambda text: text.replace("_pct\n", "\n").replace("circuit_a2_hz", "circuit"),
    "semicolons": lambda text: text.replace(",", ";"),
    "text in a field": lambda text: second_line(text, lambda fields: fields[:1] + ["high"] + fields[2:]),
    "empty field": lambda text: second_line(text, lambda fields: fields[:-1] + [""]),
    "nan": lambda text: second_line(text, lambda fields: fields[:-1] + ["nan"]),
    "short line": lambda text: second_line(text, lambda fields: fields[:-1]),
    "long line": lambda text: second_line(text, lambda fields: fields + ["0"]),
}


@pytest.mark.parametrize("garble", GARBLED_TABLES.values(), ids=GARBLED_TABLES.keys())
@pytest.mark.parametrize("table", PLOT_CASES)
def test_garbled_plot_table_fails(plots, tmp_path, table, garble):
    name, columns = PLOT_CASES[table]
    path = write(tmp_path, name, garble((CASES / name).read_text()))
    with pytest.raises(plots.InputError):
        plots.read_csv(path, columns)


@pytest.mark.parametrize("table", PLOT_CASES)
def test_missing_plot_table_fails(plots, tmp_path, table):
    name, columns = PLOT_CASES[table]
    with pytest.raises(plots.InputError):
        plots.read_csv(tmp_path / name, columns)


@pytest.mark.parametrize("old, new", [
    ("\n1000,", "\n0,"),
    (",4.3e-24\n", ",-4.3e-24\n"),
], ids=["zero frequency", "negative density"])
def test_noise_plot_refuses_impossible_density(plots, tmp_path, old, new):
    text = (CASES / "datasheet_noise_density.csv").read_text().replace(old, new)
    write(tmp_path, "model/spec/model/tt/noise_density.csv", text)
    with pytest.raises(plots.InputError):
        plots.plot_noise(tmp_path, tmp_path)


def test_failed_plot_removes_old_picture(plots, monkeypatch, tmp_path):
    text = (CASES / "datasheet_post_trim.csv").read_text().replace(",0.84,", ",n/a,")
    write(tmp_path, "curves/model/spec/model/tt/post_trim.csv", text)
    old = write(tmp_path, "out/post_trim.png", "")
    monkeypatch.setattr(sys, "argv", ["datasheet_plots.py", "post_trim", "--curves",
                                      str(tmp_path / "curves"), "--out", str(tmp_path / "out")])
    assert plots.main() == 1
    assert not old.exists()


# DRAWING
def test_noise_plot_drawn(plots, tmp_path):
    write(tmp_path, "model/spec/model/tt/noise_density.csv",
          (CASES / "datasheet_noise_density.csv").read_text())
    plots.plot_noise(tmp_path, tmp_path)
    assert (tmp_path / "noise.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
