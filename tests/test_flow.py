import os

import pytest

from meas import flow


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_work(folder, routing=(35, 24, 0), markers=0, nets=0, pins=0, slacks=None,
              check_setup=(), timing_extra="", annotation=(0, 0), unannotated=(), no_net=()):
    """A flow work folder with a route log, a DRC report and a timing log of flow/report.tcl."""
    log = [f"    Completing 90% with {routing[0]} violations."]
    log += [f"[INFO DRT-0199]   Number of violations = {count}." for count in routing]
    log += ["[INFO ANT-0002] Found 7 net violations.", "[INFO ANT-0001] Found 7 pin violations."]
    log += [f"[INFO ANT-0002] Found {nets} net violations.", f"[INFO ANT-0001] Found {pins} pin violations."]
    write(os.path.join(folder, "logs", flow.DESIGN, "5_2_route.log"), "\n".join(log) + "\n")
    report = "".join("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                     for _ in range(markers))
    write(os.path.join(folder, "reports", flow.DESIGN, "5_route_drc.rpt"), report)
    if slacks is None:
        slacks = {("slow", "setup"): 9.6405, ("slow", "hold"): 0.3694,
                  ("fast", "setup"): 9.8570, ("fast", "hold"): 0.1198}
    timing = []
    if annotation is not None:
        timing += ["ANNOTATION BEGIN", f"Found {annotation[0]} unannotated drivers.",
                   *[f" {name}" for name in unannotated],
                   f"Found {annotation[1]} partially unannotated drivers.", "ANNOTATION END"]
        timing += ["NO NET BEGIN", *no_net, "NO NET END"]
    timing += ["CHECK_SETUP BEGIN", *check_setup, "CHECK_SETUP END", "Startpoint: rst_n"]
    timing += [f"SLACK {corner} {kind} {value:.4f}" for (corner, kind), value in slacks.items()]
    write(os.path.join(folder, "timing.log"), "\n".join(timing) + "\n" + timing_extra)
    return str(folder)


def slack_table(slow_setup, fast_setup, slow_hold, fast_hold):
    return {("slow", "setup"): slow_setup, ("fast", "setup"): fast_setup,
            ("slow", "hold"): slow_hold, ("fast", "hold"): fast_hold}


# FIGURES

def test_clean_run(tmp_path):
    values, counts, _ = flow.figures(make_work(tmp_path))
    assert values == {"violations": 0, "setup_slack_ns": 9.6405, "hold_slack_ns": 0.1198}
    assert counts == {"routing": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_worst_corner_in_both_orders(tmp_path):
    first = make_work(tmp_path / "a", slacks=slack_table(2.5, 7.0, 0.30, 0.12))
    second = make_work(tmp_path / "b", slacks=slack_table(7.0, 2.5, 0.12, 0.30))
    for work in (first, second):
        values, _, _ = flow.figures(work)
        assert values["setup_slack_ns"] == 2.5
        assert values["hold_slack_ns"] == 0.12


def test_negative_slack_kept(tmp_path):
    values, _, _ = flow.figures(make_work(tmp_path, slacks=slack_table(3.0, 4.0, 0.2, -0.0625)))
    assert values["hold_slack_ns"] == -0.0625


def test_last_route_count_and_antennas_add(tmp_path):
    work = make_work(tmp_path, routing=(35, 12, 3), markers=3, nets=1, pins=2)
    values, counts, _ = flow.figures(work)
    assert counts == {"routing": 3, "antenna_nets": 1, "antenna_pins": 2}
    assert values["violations"] == 6


def test_printed_figures(tmp_path, capsys):
    work = make_work(tmp_path, routing=(4, 2), markers=2)
    assert flow.main([work, "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:-1] == ["violations = 2", "setup_slack_ns = 9.6405", "hold_slack_ns = 0.1198"]
    assert lines[-1].startswith("cpu_s = ")


# FAILURES

def test_markers_must_match_log(tmp_path):
    with pytest.raises(flow.FlowError, match="markers"):
        flow.figures(make_work(tmp_path, routing=(5, 0), markers=2))


def test_missing_route_log_fails(tmp_path):
    work = make_work(tmp_path)
    os.remove(os.path.join(work, "logs", flow.DESIGN, "5_2_route.log"))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_route_log_without_count_fails(tmp_path):
    work = make_work(tmp_path)
    write(os.path.join(work, "logs", flow.DESIGN, "5_2_route.log"), "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.figures(work)


def test_missing_drc_report_fails(tmp_path):
    work = make_work(tmp_path)
    os.remove(os.path.join(work, "reports", flow.DESIGN, "5_route_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_timing_log_fails(tmp_path):
    work = make_work(tmp_path)
    os.remove(os.path.join(work, "timing.log"))
    assert flow.main([work, "--reports-only"]) == 1


def test_unclean_check_setup_fails(tmp_path):
    work = make_work(tmp_path, check_setup=["Warning: There is 1 unconstrained endpoint.",
                                            "  fout_sync[0]$_DFF_PN0_/D"])
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.figures(work)


def test_missing_corner_fails(tmp_path):
    slacks = {("slow", "setup"): 9.6, ("slow", "hold"): 0.3, ("fast", "setup"): 9.8}
    with pytest.raises(flow.FlowError, match="expected"):
        flow.figures(make_work(tmp_path, slacks=slacks))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.figures(make_work(tmp_path, timing_extra="SLACK fast hold\n"))


def test_non_number_slack_fails(tmp_path):
    for garbled in ("nan?", "nan", "inf"):
        work = make_work(tmp_path / garbled)
        text = open(os.path.join(work, "timing.log")).read().replace("0.1198", garbled)
        write(os.path.join(work, "timing.log"), text)
        with pytest.raises(flow.FlowError, match="unparsed"):
            flow.figures(work)


def test_repeated_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures(make_work(tmp_path, timing_extra="SLACK slow setup 1.0000\n"))


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", str(script))
    assert flow.main([str(tmp_path / "work")]) == 1


def test_unannotated_drivers_fail(tmp_path):
    # the one SPEF serves both corners: a driver it does not reach fails, either count
    for counts, names in (((1, 0), ["count_reg_3/Q"]), ((0, 2), [])):
        with pytest.raises(flow.FlowError, match="without parasitics"):
            flow.figures(make_work(tmp_path / f"{counts[0]}{counts[1]}", annotation=counts,
                                   unannotated=names))


def test_dummy_load_on_no_net_passes_only_when_listed(tmp_path):
    work = make_work(tmp_path / "listed", annotation=(1, 0), unannotated=["clkload0/Y"],
                     no_net=["clkload0/Y"])
    assert flow.figures(work)[0]["violations"] == 0
    # a wired driver beside it still fails
    work = make_work(tmp_path / "wired", annotation=(2, 0),
                     unannotated=["clkload0/Y", "trim_reg_1/Q"], no_net=["clkload0/Y"])
    with pytest.raises(flow.FlowError, match="trim_reg_1/Q"):
        flow.figures(work)
    # counted but not named, or no list of outputs on no net
    with pytest.raises(flow.FlowError, match="named"):
        flow.figures(make_work(tmp_path / "unnamed", annotation=(1, 0), no_net=["clkload0/Y"]))
    work = make_work(tmp_path / "nolist", annotation=(1, 0), unannotated=["clkload0/Y"],
                     no_net=["clkload0/Y"])
    text = open(os.path.join(work, "timing.log")).read()
    write(os.path.join(work, "timing.log"), text.replace("NO NET BEGIN\nclkload0/Y\nNO NET END\n", ""))
    with pytest.raises(flow.FlowError, match="no net section"):
        flow.figures(work)


def test_missing_or_partial_annotation_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="annotation section"):
        flow.figures(make_work(tmp_path / "none", annotation=None))
    work = make_work(tmp_path / "partial")
    text = open(os.path.join(work, "timing.log")).read()
    write(os.path.join(work, "timing.log"), text.replace("Found 0 partially unannotated drivers.\n", ""))
    with pytest.raises(flow.FlowError, match="not complete"):
        flow.figures(work)
