"""Parallel fingers of an extracted netlist merged (layout/merge.py)."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("merge", os.path.join(HERE, "..", "layout", "merge.py"))
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)


def params_of(line):
    return {k: v for k, v in (word.split("=", 1) for word in line.split()[6:])}


def test_two_fingers_sum_and_flip():
    # the second finger has source and drain the other way round: its areas follow its nets
    lines = [
        ".subckt c A B VDD VSS",
        "X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0",
        "X1 B G A VSS sg13_hv_nmos ad=3p pd=8u as=0.5p ps=2u w=5u l=1u pre_layout=0",
        "Cw0 A VSS 1f",
        ".ends c",
    ]
    out, before, after = merge.merge_lines(lines)
    assert (before, after) == (2, 1)
    device = [line for line in out if line.startswith("X0")]
    assert len(device) == 1 and device[0].split()[1:6] == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    p = params_of(device[0])
    assert float(p["w"]) == pytest.approx(10e-6)
    assert float(p["ad"]) == pytest.approx(1e-12 + 0.5e-12)  # X1's source is on A
    assert float(p["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(p["pd"]) == pytest.approx(4e-6 + 2e-6)
    assert float(p["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert p["ng"] == "2" and p["pre_layout"] == "0" and p["l"] == "1u"
    assert "Cw0 A VSS 1f" in out and out[0] == ".subckt c A B VDD VSS" and out[-1] == ".ends c"


def test_different_length_gate_or_bulk_stay_apart():
    lines = [
        "X0 A G B VSS sg13_hv_nmos w=5u l=1u",
        "X1 A G B VSS sg13_hv_nmos w=5u l=2u",
        "X2 A H B VSS sg13_hv_nmos w=5u l=1u",
        "X3 A G B B sg13_hv_nmos w=5u l=1u",
        "X4 A G B VSS sg13_hv_pmos w=5u l=1u",
    ]
    out, before, after = merge.merge_lines(lines)
    assert (before, after) == (5, 5)
    assert [line.split()[0] for line in out] == ["X0", "X1", "X2", "X3", "X4"]


def test_tied_dummy_is_left_out_and_others_kept():
    lines = ["X0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=10u", "X1 n1 n2 VSS rppd l=77u w=1u",
             "X2 VCN VSS cap_cmim l=18u w=18u"]
    out, before, after = merge.merge_lines(lines)
    assert (before, after) == (1, 0)
    assert out == lines[1:]


def test_given_fingers_add_up():
    lines = ["X0 A G B VSS sg13_hv_nmos w=10u l=1u ng=2", "X1 A G B VSS sg13_hv_nmos w=5u l=1u"]
    out, _, _ = merge.merge_lines(lines)
    assert params_of(out[0])["ng"] == "3"
    assert float(params_of(out[0])["w"]) == pytest.approx(15e-6)


def test_garbled_lines_fail():
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X0 A G B VSS sg13_hv_nmos w=5u"])
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X0 A G B VSS sg13_hv_nmos w=5x l=1u"])
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X0 A G B VSS sg13_hv_nmos w=5u l=1u junk"])
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["+ w=1u"])


def test_missing_file_or_no_device_fails(tmp_path):
    assert merge.main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt e A\nR1 A 0 1k\n.ends e\n")
    assert merge.main(["merge.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
