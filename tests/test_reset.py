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


def log_with(figures, samples=reset.SAMPLING_TIMES, edges=105827, checks=reset.REGISTER_CHECKS,
             outputs="000000000000", registers=(0, 67), done="reset_tb: cal_done 74819 cycles after the second release",
             register_figures=None):
    lines = ["reset_tb: in reset, before any edge            at 20.0 ns: sel_cal 1"]
    if done:
        lines.append(done)
    lines.append(f"reset_tb: {samples} sampling times, {edges} clock edges checked, {checks} register checks")
    lines.append(f"reset_tb: output bits seen unknown {outputs}, register bits seen unknown "
                 f"{registers[0]} of {registers[1]}")
    lines += [f"unknown_outputs = {figure}" for figure in figures]
    if register_figures is None:
        register_figures = [registers[0]]
    lines += [f"unknown_registers = {figure}" for figure in register_figures]
    return "\n".join(lines) + "\n"


# THE DESIGN

def test_design_has_no_unknown_output(tmp_path, monkeypatch):
    # a folder named relative to the working directory, as make reset names it
    monkeypatch.chdir(tmp_path)
    (figure, registers, cycles), log = reset.run("run")
    assert figure == 0
    assert registers == 0
    # a whole search from the second release (83,075 cycles with the rounding window, else
    # 74,819), 64 of settling and the reference window, 2^17 pulses at about 750 kHz (the
    # bench's source runs 1536 pulses in 8192 cycles at code 100; the dither moves it by 1%)
    reference = 2 ** 17 * 8192 / 1536
    assert 74819 + 64 + 0.98 * reference < cycles < 83075 + 64 + 1.02 * reference
    assert "first edge after the second release" in log
    assert "search registers checked in the second reset" in log


def test_unreset_flag_is_seen(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_reset_cal_err_unreset.patch")
    (figure, _, _), _ = reset.run(str(tmp_path / "run"), rtl=rtl)
    assert figure == 1


def test_unreset_trim_counts_every_bit(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_reset_trim_unreset.patch")
    (figure, _, _), _ = reset.run(str(tmp_path / "run"), rtl=rtl)
    assert figure == 8


def test_unreset_probe_fails(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_reset_probe_unreset.patch")
    (figure, registers, cycles), log = reset.run(str(tmp_path / "run"), rtl=rtl)
    assert figure > 0
    assert registers == 8
    assert "probe has 8 unknown bits" in log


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
    assert reset.read_log(log_with([3], outputs="000000000111")) == (3, 0, 74819)
    assert reset.read_log(log_with([2], outputs="000000000011", registers=(8, 67))) == (2, 8, 74819)
    assert reset.unknown_outputs(log_with([2], outputs="000000000011", registers=(8, 67))) == 2


def test_missing_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([]))


def test_repeated_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([0, 0]))


def test_garbled_figure_fails():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log_with([]) + "unknown_outputs = x\n")
    with pytest.raises(reset.ResetTestError, match="unparsed"):
        reset.unknown_outputs(log_with([0]) + "unknown_outputs = x\n")


def test_short_run_fails():
    with pytest.raises(reset.ResetTestError, match="sampling times"):
        reset.unknown_outputs(log_with([0], samples=reset.SAMPLING_TIMES - 2))
    with pytest.raises(reset.ResetTestError, match="clock edges"):
        reset.unknown_outputs(log_with([0], edges=reset.EDGES_MIN - 1))
    with pytest.raises(reset.ResetTestError, match="register checks"):
        reset.unknown_outputs(log_with([0], checks=1))


def test_missing_summary_or_bits_fails():
    log = log_with([0])
    for dropped in ("sampling times", "bits seen unknown"):
        text = "".join(line + "\n" for line in log.splitlines() if dropped not in line)
        with pytest.raises(reset.ResetTestError):
            reset.unknown_outputs(text)


def test_figures_must_match_the_bits():
    # two output bits seen unknown make 2, not 3; eight register bits make 8, not 7
    with pytest.raises(reset.ResetTestError, match="output bits"):
        reset.read_log(log_with([3], outputs="000000000011", registers=(8, 67)))
    with pytest.raises(reset.ResetTestError, match="register bits"):
        reset.read_log(log_with([2], outputs="000000000011", registers=(8, 67),
                                register_figures=[7]))
    with pytest.raises(reset.ResetTestError):
        reset.read_log(log_with([0], registers=(70, 67)))


def test_missing_or_garbled_register_figure_fails():
    with pytest.raises(reset.ResetTestError, match="unknown_registers"):
        reset.read_log(log_with([0], register_figures=[]))
    with pytest.raises(reset.ResetTestError, match="unparsed"):
        reset.read_log(log_with([0]) + "unknown_registers = x\n")


def test_search_that_never_ends():
    never = "reset_tb: cal_done not reached within 100000 cycles"
    # nothing unknown, yet no cal_done: the run cannot pass
    with pytest.raises(reset.ResetTestError, match="not reached"):
        reset.unknown_outputs(log_with([0], done=never))
    # unknown bits already fail the row, and the figure says how many
    assert reset.read_log(log_with([8], outputs="001111111100", registers=(8, 67), done=never)) == (8, 8, None)
    with pytest.raises(reset.ResetTestError, match="whether cal_done"):
        reset.unknown_outputs(log_with([0], done=None))
