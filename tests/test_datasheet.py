import os

import pytest

from meas import datasheet

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[corner]]
name = "fast_hot"

[[spec]]
name = "convert"
figure = "half.f_khz"
min = 400
max = 600
unit = "kHz"
about = "f at half scale"

[[spec]]
name = "trim_span_up"
figure = "trim.up_pct"
min = 30
unit = "%"
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "dac_step"
figure = "dac.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "dac_step_mismatch"
figure = "dac.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 2
"""


def project(tmp_path, values, config=CONFIG):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "main.toml").write_text(config)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(v) for v in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# head\n\n<!-- BEGIN ROWS -->\nold\n<!-- END ROWS -->\n\ntail\n")
    return str(tmp_path / "main.toml"), str(run), str(sheet)


VALUES = [
    ("convert", "tt", "489.4", "kHz", "schematic"),
    ("convert", "slow_cold", "414.6", "kHz", "schematic"),
    ("convert", "fast_hot", "590.0", "kHz", "schematic"),
    ("trim_span_up", "tt", "32.2", "%", "schematic"),
    ("trim_span_up", "slow_cold", "31.0", "%", "schematic"),
    ("trim_span_up", "fast_hot", "32.1", "%", "schematic"),
    ("dac_step", "tt", "0.12", "LSB", "schematic"),
    ("dac_step", "slow_cold", "0.31", "LSB", "schematic"),
    ("dac_step", "fast_hot", "0.2", "LSB", "schematic"),
    ("dac_step_mismatch", "tt sample 1", "0.19", "LSB", "schematic"),
    ("dac_step_mismatch", "tt sample 2", "0.38", "LSB", "schematic"),
]


def run_main(tmp_path, values, config=CONFIG):
    config_path, run, sheet = project(tmp_path, values, config)
    old = os.getcwd()
    os.chdir(tmp_path)
    try:
        status = datasheet.main(["datasheet", sheet, "CI run of test", f"{config_path}={run}"])
    finally:
        os.chdir(old)
    return status, open(sheet).read()


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


def test_table_rows_in_order_and_text_kept(tmp_path):
    status, text = run_main(tmp_path, VALUES)
    assert status == 0
    assert text.startswith("# head\n") and text.rstrip().endswith("tail")
    names = [line.split(":")[0][2:] for line in text.splitlines() if line.startswith("| ") and ":" in line]
    assert names == ["convert", "trim_span_up", "dac_step", "dac_step_mismatch"]
    assert "Figures of the CI run of test," in text


def test_window_row_worst_is_the_nearer_limit(tmp_path):
    # 414.6 is 14.6 above 400; 590 is 10 under 600, so fast_hot is the worst
    _, text = run_main(tmp_path, VALUES)
    cells = [cell.strip() for cell in line_of(text, "convert").split("|")]
    assert cells[6] == "590 (fast_hot)"
    assert cells[7] == "10"
    assert cells[8] == "met"


def test_worst_in_both_orders():
    row = {"name": "dac_step", "max": 0.5}
    assert datasheet.worst(row, [("a", 0.1), ("b", 0.3)]) == ("b", 0.3)
    assert datasheet.worst(row, [("b", 0.3), ("a", 0.1)]) == ("b", 0.3)
    low = {"name": "trim_span_up", "min": 30}
    assert datasheet.worst(low, [("a", 31.0), ("b", 33.0)]) == ("a", 31.0)
    assert datasheet.worst(low, [("b", 33.0), ("a", 31.0)]) == ("a", 31.0)
    window = {"name": "convert", "min": 400, "max": 600}
    assert datasheet.worst(window, [("a", 410.0), ("b", 595.0)]) == ("b", 595.0)
    assert datasheet.worst(window, [("b", 595.0), ("a", 410.0)]) == ("b", 595.0)


def test_min_row_and_samples(tmp_path):
    _, text = run_main(tmp_path, VALUES)
    cells = [cell.strip() for cell in line_of(text, "trim_span_up").split("|")]
    assert cells[6] == "31 (slow_cold)" and cells[7] == "1"
    cells = [cell.strip() for cell in line_of(text, "dac_step_mismatch").split("|")]
    assert cells[3] == "2 samples, 0.19 to 0.38"
    assert cells[6] == "0.38 (tt sample 2)"


def test_missed_row(tmp_path):
    values = [v if v[:2] != ("dac_step", "slow_cold") else ("dac_step", "slow_cold", "0.7", "LSB", "x")
              for v in VALUES]
    _, text = run_main(tmp_path, values)
    cells = [cell.strip() for cell in line_of(text, "dac_step").split("|")]
    assert cells[7] == "-0.2" and cells[8] == "missed"


def test_row_without_figure_fails(tmp_path):
    status, text = run_main(tmp_path, [v for v in VALUES if v[0] != "trim_span_up"])
    assert status == 1
    assert "old" in text


def test_garbled_value_fails(tmp_path):
    values = [("convert", "tt", "abc", "kHz", "schematic")] + VALUES[1:]
    status, _ = run_main(tmp_path, values)
    assert status == 1


def test_missing_values_fails(tmp_path):
    config_path, run, sheet = project(tmp_path, VALUES)
    os.remove(os.path.join(run, "spec", "values.csv"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table([(config_path, run)], str(tmp_path), "CI run of test")


def test_bench_without_netlist_fails(tmp_path):
    config = CONFIG + '\n[[spec]]\nname = "extra"\nfigure = "nobench.x"\nmax = 1\n'
    status, _ = run_main(tmp_path, VALUES + [("extra", "tt", "0.5", "", "schematic")], config)
    assert status == 1


def test_markers_needed():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("# no markers\n", ["x"])
