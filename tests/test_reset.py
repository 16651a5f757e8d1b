import os
import shutil
import subprocess

import pytest

from meas import reset

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def patched_rtl(folder, patch_name):
    """A copy of the calibration RTL in folder with one of the test cases' patches applied."""
    os.makedirs(folder / "rtl")
    shutil.copy(reset.RTL, folder / "rtl" / "mocvf_cal.sv")
    with open(os.path.join(CASES, patch_name)) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=folder, check=True)
    return str(folder / "rtl" / "mocvf_cal.sv")


def log_with(figures, samples=reset.SAMPLING_TIMES):
    lines = ["reset_tb: in reset, before any edge    at 20.0 ns: sel_cal 1"]
    lines.append(f"reset_tb: {samples} sampling times, bits seen unknown 000000000000")
    lines += [f"unknown_outputs = {figure}" for figure in figures]
    return "\n".join(lines) + "\n"


# THE DESIGN

def test_design_has_no_unknown_output(tmp_path):
    figure, log = reset.run(str(tmp_path / "run"))
    assert figure == 0
    assert "first edge after release" in log


def test_unreset_flag_is_seen(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_reset_cal_err_unreset.patch")
    figure, _ = reset.run(str(tmp_path / "run"), rtl=rtl)
    assert figure == 1


def test_unreset_trim_counts_every_bit(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_reset_trim_unreset.patch")
    figure, _ = reset.run(str(tmp_path / "run"), rtl=rtl)
    assert figure == 8


# FAILURES

def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module mocvf_cal (input logic clk;\nendmodule\n")
    with pytest.raises(reset.ResetTestError, match="iverilog failed"):
        reset.run(str(tmp_path / "run"), rtl=str(broken))
    assert reset.main([str(tmp_path / "run2"), "--rtl", str(broken)]) == 1


def test_missing_rtl_fails(tmp_path):
    assert reset.main([str(tmp_path / "run"), "--rtl", str(tmp_path / "none.sv")]) == 1


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset.ResetTestError, match="not installed"):
        reset.run(str(tmp_path / "run"))


def test_figure_parsed():
    assert reset.unknown_outputs(log_with([3])) == 3


def test_missing_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([]))


def test_repeated_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([0, 0]))


def test_garbled_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([]) + "unknown_outputs = x\n")


def test_short_run_fails():
    with pytest.raises(reset.ResetTestError, match="sampling times"):
        reset.unknown_outputs(log_with([0], samples=reset.SAMPLING_TIMES - 2))


def test_more_than_every_bit_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([reset.OUTPUT_BITS + 1]))
