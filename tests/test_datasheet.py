import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

MIXED = "extracted core (core, bias), schematic reference and buffer"


@pytest.fixture
def amp():
    config = datasheet.read_config(CASES / "amp.toml", CASES)
    rows = {row.name: row for row in config.rows}
    values = datasheet.read_values(CASES / "values.csv")
    statuses = datasheet.read_report(CASES / "report.json")["statuses"]
    return config, rows, values, statuses


def summary(amp, name):
    config, rows, values, statuses = amp
    return datasheet.summarise(rows[name], config, values, statuses)


# configuration

def test_config_rows_and_origin(amp):
    config, rows, _, _ = amp
    assert list(config.corners) == ["tt", "ss_hot"]
    assert [row.name for row in config.rows][-1] == "window"
    assert rows["low_first"].origin == "specification"
    assert rows["window"].origin == "own"
    assert rows["iip3"].stretch and not rows["low_first"].stretch
    assert rows["window"].minimum == 3 and rows["window"].maximum == 6
    assert config.drawn == ["core", "bias"]


# worst of a row

@pytest.mark.parametrize("name, where, value", [
    ("low_first", "tt", 14.5),
    ("low_last", "ss_hot", 14.5),
    ("high_first", "tt", 3.5),
    ("high_last", "ss_hot", 3.5),
    ("gain_mm", "tt sample 2", 18.0),
    ("window", "tt", 6.5),
])
def test_worst(amp, name, where, value):
    found = summary(amp, name)["worst"]
    assert (found.where, found.value) == (where, value)


def test_worst_window_nearer_edge():
    row = datasheet.Row(name="window", figure="gain.current_ma", minimum=3, maximum=6)
    values = [datasheet.Value("tt", 5.5, "mA", "schematic"), datasheet.Value("ss_hot", 3.75, "mA", "schematic")]
    assert datasheet.worst(row, values).where == "tt"
    assert datasheet.worst(row, values[::-1]).where == "tt"
    values[1] = datasheet.Value("ss_hot", 3.25, "mA", "schematic")
    assert datasheet.worst(row, values).where == "ss_hot"


# status and corners

def test_status(amp):
    assert summary(amp, "low_first")["status"] == "met"
    assert summary(amp, "window")["status"] == "missed"
    assert summary(amp, "match_stretch")["status"] == "missed (stretch)"


def test_not_measured(amp):
    agree = summary(amp, "agree")
    assert agree["worst"] is None
    assert agree["status"] == "not measured"
    cells = datasheet.row_cells(agree)
    assert cells[3] == "not measured" and cells[-1] == "not measured"
    assert "met" not in cells[-1].split()

    iip3 = summary(amp, "iip3")
    assert iip3["status"] == "not measured (stretch)"


def test_row_missing_from_report(amp):
    config, rows, values, statuses = amp
    del statuses["low_first"]
    with pytest.raises(DatasheetError, match="low_first"):
        datasheet.summarise(rows["low_first"], config, values, statuses)


def test_corner_text(amp):
    assert summary(amp, "low_first")["corners"] == "every corner"
    assert summary(amp, "gain_mm")["corners"] == "tt, 3 mismatch samples"
    assert summary(amp, "leak_hot")["corners"] == "ss_hot at temp 85, vdd 1.98"
    assert summary(amp, "leak_hot")["worst"].where == "ss_hot temp=85 vdd=1.98"


def test_corner_text_at_missing(amp):
    config, rows, values, statuses = amp
    values = dict(values, leak_hot=[datasheet.Value("tt temp=85 vdd=1.98", 0.5, "uA", "schematic")])
    text = datasheet.summarise(rows["leak_hot"], config, values, statuses)["corners"]
    assert text == "ss_hot at temp 85, vdd 1.98 (not measured at ss_hot)"


def test_limit_text(amp):
    _, rows, _, _ = amp
    assert datasheet.limit_text(rows["low_first"]) == "at least 12 dB"
    assert datasheet.limit_text(rows["high_first"]) == "at most 4 dB"
    assert datasheet.limit_text(rows["window"]) == "3 to 6 mA"


# where a figure was shown

def test_source_labels(amp):
    config = amp[0]
    assert summary(amp, "low_first")["source"] == MIXED
    assert summary(amp, "agree")["source"] == datasheet.MODEL_LABEL
    assert summary(amp, "iip3")["source"] == datasheet.MODEL_LABEL
    assert datasheet.source_label(config, "gain.gain_db") == MIXED
    assert datasheet.source_label(config, "gain.gain_db", "layout") == "extracted layout"
    # the follower figure comes from the model bench's transistor run
    assert datasheet.source_label(config, "model.follower_spare", "schematic") == MIXED


def test_source_label_drawn_block():
    config = datasheet.read_config(CASES / "block.toml", CASES)
    values = datasheet.read_values(CASES / "values_block.csv")
    assert config.drawn == ["core"]
    assert datasheet.source_label(config, "ratio.ratio", values["ratio"][0].netlist) == "extracted layout"
    assert datasheet.source_label(config, "ratio.ratio") == "extracted layout"


def test_source_label_configured(amp):
    config = amp[0]
    assert datasheet.source_label(config, "gain.gain_db", "configured") == MIXED
    config.drawn = list(config.cells)
    assert datasheet.source_label(config, "gain.gain_db", "configured") == "extracted layout"
    config.drawn = []
    assert datasheet.source_label(config, "gain.gain_db", "configured") == "schematic"


def test_source_label_schematic_only(amp):
    config = amp[0]
    config.drawn = []
    assert datasheet.source_label(config, "gain.gain_db", "schematic") == "schematic"


def test_unknown_netlist_fails(amp):
    config, rows, _, statuses = amp
    values = datasheet.read_values(CASES / "values_unknown_netlist.csv")
    with pytest.raises(DatasheetError, match="netlist"):
        datasheet.summarise(rows["window"], config, values, statuses)


# inputs that must fail

@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short_line.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(DatasheetError, match=name):
        datasheet.read_values(CASES / name)


def test_missing_files_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_report(tmp_path / "report.json")
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_figures(tmp_path / "run.log", ["ibias_ma"])
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_curve(tmp_path / "gain_curve.txt", ["frequency", "gain_db"])


def test_garbled_report_fails():
    with pytest.raises(DatasheetError, match="report_garbled.json"):
        datasheet.read_report(CASES / "report_garbled.json")


def test_main_without_run_fails(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    code = datasheet.main(["--signoff", str(tmp_path / "none"), "--waves", str(tmp_path), "--out", str(out)])
    assert code == 1
    assert "missing file" in capsys.readouterr().err
    assert not out.exists()


# bench logs and curves

def test_figures():
    figures = datasheet.read_figures(CASES / "run.log", ["ibias_ma", "ibias_peak_ma", "vdd_start_v", "settle_us"])
    assert figures == {"ibias_ma": 4.349968, "ibias_peak_ma": 11.63583, "vdd_start_v": 1.357412, "settle_us": 0.0}


def test_figure_missing_or_twice_fails():
    with pytest.raises(DatasheetError, match="power_mw"):
        datasheet.read_figures(CASES / "run.log", ["ibias_ma", "power_mw"])
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_figures(CASES / "run_twice.log", ["ibias_ma"])


def test_curve():
    curve = datasheet.read_curve(CASES / "curve.txt", ["frequency", "gain_db"])
    assert len(curve["frequency"]) == 12
    assert datasheet.curve_at(curve, "frequency", "gain_db", 2.44e9) == pytest.approx(20.0)
    assert datasheet.curve_at(curve, "frequency", "gain_db", 2.435e9) == pytest.approx(19.75)


def test_curve_garbled_or_wrong_columns_fails():
    with pytest.raises(DatasheetError, match="curve_garbled.txt:5"):
        datasheet.read_curve(CASES / "curve_garbled.txt", ["frequency", "gain_db"])
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_curve(CASES / "curve.txt", ["frequency", "s11_db"])


def test_ports():
    assert datasheet.read_ports(CASES / "ports.spice") == ["rfout", "rfin", "en", "vss", "vdd", "to_dump1", "to_dump2",
                                                          "to_dump3", "to_out1", "to_out2", "to_out3"]
    with pytest.raises(DatasheetError, match="enable"):
        datasheet.read_ports(CASES / "ports_extra.spice")
    assert datasheet.read_ports(ROOT / "netlist" / "lna.spice") == ["rfin", "rfout", "vdd", "vss", "en", "to_out1", "to_out2",
                                                                  "to_out3", "to_dump1", "to_dump2", "to_dump3"]


def test_ctrl():
    ports, counts = datasheet.read_ctrl(CASES / "ctrl.sv")
    assert ports == ["rx_on", "clk", "rst_n", "gain_code", "ready", "en", "to_out", "to_dump"]
    assert counts == {"WAKE_COUNT": 96, "MAKE_BREAK_COUNT": 40, "SETTLE_COUNT": 8}
    with pytest.raises(DatasheetError, match="SETTLE_COUNT"):
        datasheet.read_ctrl(CASES / "ctrl_no_settle.sv")
    with pytest.raises(DatasheetError, match="ports"):
        datasheet.read_ctrl(CASES / "ctrl_extra_port.sv")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_ctrl(CASES / "ctrl_absent.sv")


def test_number():
    assert datasheet.number(21.55813) == "21.56"
    assert datasheet.number(-12.87125) == "-12.87"
    assert datasheet.number(0.98880) == "0.989"
    assert datasheet.number(0.0088278) == "0.0088"
    assert datasheet.number(0) == "0"


def test_listed():
    assert datasheet.listed([]) == ""
    assert datasheet.listed(["core"]) == "core"
    assert datasheet.listed(["core", "bias"]) == "core and bias"
    assert datasheet.listed(["core", "bias", "reference"]) == "core, bias and reference"


def test_gain_codes():
    figures = datasheet.read_figures(CASES / "gain_step.log", datasheet.GAIN_STEP_FIGURES)
    lines = datasheet.gain_code_lines({"tt": figures}, ["tt"])
    assert [line[0] for line in lines] == ["0", "1", "2", "3"]
    assert lines[0] == ["0", "tt", "23.00", "0 (reference)", "3.20", "-13.5", "2.50"]
    # a step is the fall under code 0, positive, with its nominal value beside it
    assert lines[3] == ["3", "tt", "5.50", "17.50 (18.06)", "13.00", "-10.5", "2.20"]
    assert lines[1][3] == "6.00 (6.02)"


def test_gain_codes_corners_in_order():
    figures = datasheet.read_figures(CASES / "gain_step.log", datasheet.GAIN_STEP_FIGURES)
    low = dict(figures, gain_code1_db=16.0)
    lines = datasheet.gain_code_lines({"tt": figures, "ss_hot": low}, ["ss_hot", "tt"])
    assert [line[:3] for line in lines[2:4]] == [["1", "ss_hot", "16.00"], ["1", "tt", "17.00"]]


def test_gain_codes_missing_figure_fails():
    with pytest.raises(DatasheetError, match="gain_code2_db"):
        datasheet.read_figures(CASES / "gain_step_short.log", datasheet.GAIN_STEP_FIGURES)
