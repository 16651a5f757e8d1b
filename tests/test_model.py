import os
import shutil
import subprocess

import pytest

from meas import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
NOMINAL = os.path.join(CASES, "model_nominal.params")


# BENCH OUTPUT

def test_parse_output_reads_figures_and_points():
    figures, points = model.parse_output("code = 67\npoint 0 0.01 5000\nbench_end = 1\n")
    assert figures["code"] == 67
    assert points == [(0, 0.01, 5000.0)]


@pytest.mark.parametrize("text, code", [
    ("code = 67\n", 0),                                  # no end
    ("code = 67\nbench_end = 1\n", 1),                   # crash
    ("model: unknown parameter x\nbench_end = 1\n", 0),  # error line
    ("code = sixty\nbench_end = 1\n", 0),                # garbled value
])
def test_parse_output_fails(text, code):
    with pytest.raises(model.BenchError):
        model.parse_output(text, code)


# FIGURES

def test_scale_error_known_answer():
    exact = {"sf_err_pct": 0.0, "f_low_hz": 100e3, "f_high_hz": 1000e3}
    assert model.scale_error_pct(exact) == pytest.approx(0.0, abs=1e-9)
    high = {"sf_err_pct": 0.0, "f_low_hz": 100e3, "f_high_hz": 1010e3}
    assert model.scale_error_pct(high) == pytest.approx(100 * (910e3 / 900e3 - 1), rel=1e-9)
    # twice the frequency is +100%, not +50%
    double = {"sf_err_pct": 0.0, "f_low_hz": 200e3, "f_high_hz": 2000e3}
    assert model.scale_error_pct(double) == pytest.approx(100.0)


def test_scale_error_fails_on_swapped_or_missing_endpoints():
    with pytest.raises(model.BenchError):
        model.scale_error_pct({"sf_err_pct": 0, "f_low_hz": 1000e3, "f_high_hz": 100e3})
    with pytest.raises(model.BenchError):
        model.scale_error_pct({"f_low_hz": 100e3, "f_high_hz": 1000e3})


def test_linearity_of_a_line_and_a_bow():
    inputs = [0.01 + 0.03 * k for k in range(60)]
    line = [(k, v, 5e5 * v) for k, v in enumerate(inputs)]
    assert model.linearity(line)[0] == pytest.approx(0.0, abs=1e-9)
    # a bow of 1e-3 of full scale at the middle, zero at both ends
    span = inputs[-1] - inputs[0]
    bow = [(k, v, 5e5 * v + 1e-3 * 5e5 * inputs[-1] * 4 * (v - inputs[0]) * (inputs[-1] - v) / span ** 2)
           for k, v in enumerate(inputs)]
    assert model.linearity(bow)[0] == pytest.approx(0.1, rel=0.01)


def test_linearity_fails_without_output():
    with pytest.raises(model.BenchError):
        model.linearity([])
    with pytest.raises(model.BenchError):
        model.linearity([(0, 0.1, 5e4), (1, 0.2, 0.0), (2, 0.3, 1.5e5)])


def test_drift_picks_the_worse_end_in_either_order():
    cold_worse = {27.0: 0.5, -40.0: 0.5 * (1 + 67 * 200e-6), 125.0: 0.5 * (1 - 98 * 100e-6)}
    assert model.drift_ppm_per_c(cold_worse) == pytest.approx(-200.0, rel=1e-6)
    hot_worse = {27.0: 0.5, -40.0: 0.5 * (1 + 67 * 100e-6), 125.0: 0.5 * (1 - 98 * 200e-6)}
    assert model.drift_ppm_per_c(hot_worse) == pytest.approx(-200.0, rel=1e-6)
    rising = {27.0: 0.5, 125.0: 0.5 * (1 + 98 * 150e-6)}
    assert model.drift_ppm_per_c(rising) == pytest.approx(150.0, rel=1e-6)
    with pytest.raises(model.BenchError):
        model.drift_ppm_per_c({-40.0: 0.5, 125.0: 0.5})


def test_header_at_changes_the_temperature_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n.temp 27\n.param vdd=3.3\n")
    copy = model.header_at(str(header), -40, str(tmp_path / "cold"))
    assert open(copy).read() == ".lib x mos_tt\n.temp -40\n.param vdd=3.3\n"
    header.write_text(".lib x mos_tt\n.param vdd=3.3\n")
    with pytest.raises(model.BenchError):
        model.header_at(str(header), -40, str(tmp_path / "none"))


# LOGIC CASES

GOOD = {"cal_done": 1.0, "cycles": 83075.0, "sel_cal_after": 0.0, "cal_err": 0.0, "code": 68.0,
        "nearest_code": 68.0, "code_truncated": 67.0, "f_low_hz": 100e3, "f_high_hz": 1000.5e3,
        "sf_err_pct": 0.0, "chop_half_parameter": 256.0, "chop_cal_toggles": 323.0,
        "chop_cal_half_min": 256.0, "chop_cal_half_max": 256.0, "chop_run_toggles": 34.0,
        "chop_run_half_min": 256.0, "chop_run_half_max": 256.0, "parked_edges": 0.0,
        "parked_high_edges": 0.0}


def test_search_cycles_hold_every_window():
    # 512 cycles, then 8 bits, the rounding window and the final code's window of 64 + 8192
    assert model.SEARCH_CYCLES == 512 + 10 * (64 + 8192) + 8
    # then 64 cycles and the reference window, 2^17 + 1 pulses at 712.5 kHz at the slowest
    assert model.SEARCH_CYCLES_MAX == model.SEARCH_CYCLES + 64 + 735849
    # a shorter tracking window shortens only the reference window
    assert model.cycles_max(13) == model.SEARCH_CYCLES + 64 + 45996


def test_check_case_passes_and_catches_each_slip():
    case = {"name": "n4", "place_code": 67.9,
            "expect": {"cal_err": 0, "code": "placed+1", "sf_err_max_pct": 0.5}}
    assert model.check_case(case, GOOD) == []
    for slip in ({"code": 67.0}, {"cal_err": 1.0}, {"f_high_hz": 1010e3}, {"cal_done": 0.0},
                 {"cycles": model.cycles_max(13) + 1.0}, {"sel_cal_after": 1.0},
                 {"chop_cal_half_min": 255.0}, {"chop_cal_half_max": 512.0},
                 {"chop_cal_toggles": 0.0}, {"chop_run_half_max": 512.0},
                 {"chop_run_half_min": 128.0}, {"chop_run_toggles": 0.0}):
        assert len(model.check_case(case, dict(GOOD, **slip))) == 1, slip
    # the half-period is the logic's own parameter, whatever its value
    other = dict(GOOD, chop_half_parameter=128.0, chop_cal_half_min=128.0, chop_cal_half_max=128.0,
                 chop_run_half_min=128.0, chop_run_half_max=128.0)
    assert model.check_case(case, other) == []
    assert len(model.check_case(case, dict(GOOD, chop_half_parameter=128.0))) == 2
    # a case of the search runs a tracking window of 2^13 pulses unless it names the product's
    assert model.check_case(case, dict(GOOD, cycles=float(model.cycles_max(13)))) == []
    whole = dict(case, track_log2=17)
    assert model.check_case(whole, dict(GOOD, cycles=float(model.SEARCH_CYCLES_MAX))) == []
    assert len(model.check_case(whole, dict(GOOD, cycles=model.SEARCH_CYCLES_MAX + 1.0))) == 1
    nearest = {"name": "n", "expect": {"code": "nearest"}}
    assert model.check_case(nearest, GOOD) == []
    assert len(model.check_case(nearest, dict(GOOD, nearest_code=69.0))) == 1


def test_check_case_parked_chopper():
    parked = {"name": "p", "chop_run": 0, "expect": {"cal_err": 0}}
    figures = dict(GOOD, chop_run_toggles=0.0, chop_run_half_min=-1.0, chop_run_half_max=-1.0,
                   parked_edges=70000.0, parked_high_edges=0.0)
    assert model.check_case(parked, figures) == []
    assert len(model.check_case(parked, dict(figures, parked_high_edges=3.0))) == 1
    assert len(model.check_case(parked, dict(figures, parked_edges=0.0))) == 1
    # a chopping case with the chopper parked fails
    assert len(model.check_case({"name": "c", "expect": {"cal_err": 0}}, figures)) == 1


def test_check_case_exact_expectations():
    case = {"name": "e", "expect": {"code": 100, "code_truncated": 100,
                                    "figures": {"source_misses": 0, "final_count": 1536}}}
    figures = dict(GOOD, code=100.0, code_truncated=100.0, source_misses=0.0, final_count=1536.0)
    assert model.check_case(case, figures) == []
    assert len(model.check_case(case, dict(figures, code_truncated=99.0))) == 1
    assert len(model.check_case(case, dict(figures, final_count=1537.0))) == 1
    assert len(model.check_case(case, dict(figures, source_misses=1.0))) == 1
    missing = dict(figures)
    del missing["source_misses"]
    assert len(model.check_case(case, missing)) == 1


GATED = {"name": "g", "inputs_pct": [10, 100], "gates": [[0.0, 1.0], [0.3, 1.37]],
         "expect": {"gate_residual_max_mv": 0.5}}


def gate_figures(values, mean_offset=0.0):
    figures = dict(GOOD, mean_offset_mv=mean_offset)
    for (i, g), value in zip([(0, 0), (0, 1), (1, 0), (1, 1)], values):
        figures[f"gate_{i}_{g}_mv"] = value
        figures[f"gate_{i}_{g}_periods"] = 99.0
    return figures


def test_gate_residuals_known_answer():
    rows = model.gate_residuals(GATED, gate_figures([0.1, -0.2, 0.3, -0.4], mean_offset=0.25))
    assert rows == [(10.0, 0.0, 1.0, 0.1, 0.1 - 0.25), (10.0, 0.3, 1.37, -0.2, -0.2 - 0.25),
                    (100.0, 0.0, 1.0, 0.3, 0.3 - 0.25), (100.0, 0.3, 1.37, -0.4, -0.4 - 0.25)]


def test_gate_limits_in_both_signs():
    assert model.check_case(GATED, gate_figures([0.49, -0.49, 0.1, -0.1])) == []
    assert len(model.check_case(GATED, gate_figures([0.51, -0.49, 0.1, -0.1]))) == 1
    assert len(model.check_case(GATED, gate_figures([0.1, -0.49, 0.1, -0.51]))) == 1
    # parked: every gate must carry about the per-state offset
    parked = dict(GATED, expect={"gate_residual_min_mv": 4.9, "gate_residual_max_mv": 5.9})
    assert model.check_case(parked, gate_figures([-5.4, -5.4, -5.41, -5.39])) == []
    assert len(model.check_case(parked, gate_figures([-5.4, -0.1, -5.4, -5.4]))) == 1
    assert len(model.check_case(parked, gate_figures([-5.4, -5.4, -6.0, -5.4]))) == 1
    # with the mean offset: 0.3 against the chop mean is 0.6 with a -0.3 mV mean offset
    total = dict(GATED, expect={"gate_total_max_mv": 0.5})
    assert model.check_case(total, gate_figures([0.3, 0.0, 0.0, 0.0])) == []
    assert len(model.check_case(total, gate_figures([0.3, 0.0, 0.0, 0.0], mean_offset=-0.3))) == 1
    assert len(model.check_case(total, gate_figures([-0.3, 0.0, 0.0, 0.0], mean_offset=0.3))) == 1


def test_missing_or_empty_gate_fails():
    figures = gate_figures([0.1, 0.1, 0.1, 0.1])
    del figures["gate_1_1_mv"]
    assert len(model.check_case(GATED, figures)) == 1
    short = gate_figures([0.1, 0.1, 0.1, 0.1])
    short["gate_0_1_periods"] = 1.0
    assert len(model.check_case(GATED, short)) == 1
    with pytest.raises(model.BenchError):
        model.gate_residuals(dict(GATED, gates=[]), figures)


def test_chop_run_change_checks():
    case = {"name": "r", "expect": {"chop_stop_max_cycles": 3, "chop_resume_clean": True}}
    figures = dict(GOOD, chop_stop_cycles=3.0, chop_resume_cycles=258.0,
                   chop_resume_half_min=256.0, chop_resume_half_max=256.0)
    assert model.check_case(case, figures) == []
    for slip in ({"chop_stop_cycles": 4.0}, {"chop_resume_cycles": 255.0},
                 {"chop_resume_cycles": 260.0}, {"chop_resume_half_min": 200.0},
                 {"chop_resume_half_max": 300.0}):
        assert len(model.check_case(case, dict(figures, **slip))) == 1, slip


def test_case_plusargs(tmp_path):
    case = {"name": "c", "mode": "chopped", "chop_run": 0, "params": {"vos_ch0_v": 0.0054},
            "inputs_pct": [10, 50], "gates": [[0.3, 1.37]], "rerst_at_us": 7000.1,
            "expect": {"cal_err": 0}}
    args = model.case_plusargs(case, "m.params", str(tmp_path))
    assert args[:3] == ["model_params=m.params", "mode=chopped", f"case_params={tmp_path}/c.params"]
    assert args[3:] == ["rerst_at_us=7000.1", "chop_run=0", "inputs=2", "input_pct_0=10",
                        "input_pct_1=50", "gates=1", "gate_phase_0=0.3", "gate_ms_0=1.37"]
    assert (tmp_path / "c.params").read_text() == "vos_ch0_v 0.0054\n"
    exact = {"name": "e", "mode": "exact", "count_base": 1530, "count_slope": 12, "count_code": 100}
    assert model.case_plusargs(exact, "m", str(tmp_path))[2:] == [
        "count_base=1530", "count_slope=12", "count_code=100"]
    with pytest.raises(model.BenchError):
        model.case_plusargs(dict(exact, count_slope=12.5), "m", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.case_plusargs(dict(case, gates=[]), "m", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.case_plusargs(dict(case, gates=[[0.3]]), "m", str(tmp_path))


def test_logic_cases_file_reads():
    cases = model.load_cases(os.path.join(CASES, "logic_cases.toml"))
    names = [case["name"] for case in cases]
    for name in ("offset_follows_chop_plus", "vcal_open", "late_start_700us", "dropout_in_bit7",
                 "bit7_misses_46us", "reset_mid_search", "exact_1536_keeps",
                 "exact_tie_bit0_cleared", "chopped_gates", "parked_gates"):
        assert name in names


def test_logic_cases_file_faults(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "a"\nexpect = { cal_err = 0 }\n'
                    '[[case]]\nname = "a"\nexpect = { cal_err = 1 }\n')
    with pytest.raises(model.BenchError, match="share"):
        model.load_cases(str(path))
    path.write_text('[[case]]\nname = "a"\n')
    with pytest.raises(model.BenchError, match="expects nothing"):
        model.load_cases(str(path))
    path.write_text("")
    with pytest.raises(model.BenchError):
        model.load_cases(str(path))


# THE MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="Icarus is not installed")


def equation_ramp(values, code):
    """I_ramp through the segment decode, written out again for the test."""
    ramp = values["i_dac_base_a"]
    ramp += sum(values[f"i_dac_seg{k}_a"] for k in range(1, (code >> 5) + 1))
    ramp += sum(values[f"i_dac_bit{k}_a"] for k in range(5) if code >> k & 1)
    return ramp


def equation_hz(values, vin, code):
    """f = I_in / (i0 (C_os V_TH / I_ramp + t_d)), written out again for the test."""
    current = (vin - values["vos_ch0_v"]) / (values["r_in_ohm"] + 1e3) + values["i_leak_a"]
    return current / (values["i0_a"] * (values["cv_c"] / equation_ramp(values, code)
                                        + values["t_d_s"]))


@needs_icarus
def test_model_frequency_matches_the_equation(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    figures, _ = model.run_bench(vvp, ["mode=agree", f"model_params={NOMINAL}"])
    values = model.read_parameters(NOMINAL)
    expected = equation_hz(values, 1.0, 128)
    assert figures["f_half_hz"] == pytest.approx(expected, rel=1e-5)
    assert figures["f_half_equation_hz"] == pytest.approx(expected, rel=1e-6)
    # the agreement bench's points: codes 0 and 255 at 75% FS, the transfer's inputs at code 128
    for code, millivolts in ((128, 1500), (0, 1500), (255, 1500), (128, 2000), (128, 1000),
                             (128, 500), (128, 200)):
        assert figures[f"f_code{code}_mv{millivolts}_hz"] == pytest.approx(
            equation_hz(values, millivolts * 1e-3, code), rel=1e-5)


@needs_icarus
def test_model_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    with pytest.raises(model.BenchError):
        model.run_bench(vvp, ["mode=agree", f"model_params={tmp_path}/none.params"])
    garbled = tmp_path / "garbled.params"
    garbled.write_text("r_in_ohm 400e3\nr_inn_ohm 400e3\n")
    with pytest.raises(model.BenchError):
        model.run_bench(vvp, ["mode=agree", f"model_params={garbled}"])


@needs_icarus
def test_model_stops_on_an_unknown_control_once_powered(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    # an unknown code before power-up is the logic in reset, and runs
    figures, _ = model.run_bench(vvp, ["mode=unknown_control", f"model_params={NOMINAL}"])
    assert figures["f_half_hz"] > 0
    for line in ("trim", "powered"):
        with pytest.raises(model.BenchError, match="unknown control input"):
            model.run_bench(vvp, ["mode=unknown_control", f"model_params={NOMINAL}",
                                  f"unknown={line}"])


@needs_icarus
def test_exact_source_counts_and_decides(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    # 1536 exactly at code 100: the search keeps the bit; a tie at 100 and 101 keeps 100
    for base, slope, code in ((1536, 5, 100), (1530, 12, 100)):
        figures, _ = model.run_bench(vvp, ["mode=exact", f"model_params={NOMINAL}",
                                           f"count_base={base}", f"count_slope={slope}",
                                           "count_code=100"])
        assert (figures["code"], figures["code_truncated"], figures["cal_err"]) == (code, 100, 0)
        assert figures["final_count"] == base and figures["source_misses"] == 0
        assert figures["chop_cal_half_min"] == figures["chop_half_parameter"]
    # a count function beyond the source's range stops the bench
    with pytest.raises(model.BenchError):
        model.run_bench(vvp, ["mode=exact", f"model_params={NOMINAL}", "count_base=3000"])


@needs_icarus
def test_model_restarts_after_its_measured_gap(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    values = model.read_parameters(NOMINAL)
    width = values["cv_c"] / equation_ramp(values, 128) + values["t_d_s"]
    # a gap well apart from t_d, in both orders against it, so that neither can stand in
    for gap in (3 * values["t_d_s"], 0.5 * values["t_d_s"]):
        params = tmp_path / "restart.params"
        params.write_text(open(NOMINAL).read() + f"t_restart_s {gap:.6e}\n")
        figures, _ = model.run_bench(vvp, ["mode=overrange", f"model_params={params}"])
        assert figures["restart_s"] == pytest.approx(gap)
        assert figures["width_s"] == pytest.approx(width, rel=1e-9)
        assert figures["f_over_hz"] == pytest.approx(1.0 / (width + gap), rel=1e-6)


# TRACKING

def test_drift_figures_mean_of_the_held_windows():
    # windows at 27 C, then held at 125 C with errors of -0.1 and -0.3 %: mean -0.2 % over 98 C
    points = [(1, 27.0, 0.0), (2, 60.0, -1.0), (3, 125.0, -0.1), (4, 125.0, -0.3)]
    assert model.drift_figures(points, 2, 125.0) == pytest.approx(-0.2e4 / 98.0, rel=1e-9)
    # the same error at -40 C has the other sign of ppm/C, and a ramp to 0.5 times the error
    # gives half the figure, so a factor of 2 or a swapped sign shows
    cold = [(1, 27.0, 0.0), (2, -40.0, 0.2), (3, -40.0, 0.2)]
    assert model.drift_figures(cold, 2, -40.0) == pytest.approx(-0.2e4 / 67.0, rel=1e-9)


def test_drift_figures_fail_without_held_windows():
    points = [(1, 27.0, 0.0), (2, 100.0, -0.1), (3, 125.0, -0.1)]
    with pytest.raises(model.BenchError):
        model.drift_figures(points, 2, 125.0)   # only one of the last two at 125 C
    with pytest.raises(model.BenchError):
        model.drift_figures([], 1, 125.0)
    with pytest.raises(model.BenchError):
        model.drift_figures(points, 0, 125.0)


def test_case_track_log2_and_temperatures():
    assert model.case_track_log2({"name": "a"}) == 13
    assert model.case_track_log2({"name": "a", "mode": "track"}) == 17
    assert model.case_track_log2({"name": "a", "track_log2": 17}) == 17
    assert model.case_track_log2({"name": "a", "mode": "track", "track_log2": 12}) == 12
    for bad in (13.0, True, "13"):
        with pytest.raises(model.BenchError):
            model.case_track_log2({"name": "a", "track_log2": bad})
    assert model.case_temperatures({"name": "a"}) == []
    assert model.case_temperatures({"name": "a", "ramp_to_c": 125}) == ["hot"]
    assert model.case_temperatures({"name": "a", "ramp_to_c": -40}) == ["cold"]
    for bad in (27, 130, -45):
        with pytest.raises(model.BenchError):
            model.case_temperatures({"name": "a", "ramp_to_c": bad})


def test_compile_bench_refuses_a_window_outside_its_range(tmp_path):
    for bad in (7, 21, 13.0):
        with pytest.raises(model.BenchError):
            model.compile_bench(str(tmp_path), bad)


def test_track_case_plusargs():
    case = {"name": "t", "mode": "track", "track_pct": 10, "ramp_to_c": 125,
            "ramp_windows": 24, "hold_windows": 8, "track_run": 0, "expect": {"cal_err": 0}}
    args = model.case_plusargs(case, "p.params", "/tmp")
    for arg in ("mode=track", "track_pct=10", "ramp_to_c=125", "ramp_windows=24",
                "hold_windows=8", "track_run=0"):
        assert arg in args
    with pytest.raises(model.BenchError):
        model.case_plusargs(dict(case, ramp_windows=2.5), "p.params", "/tmp")


def test_check_case_tracking_limits():
    figures = dict(GOOD, track_err_worst_pct=-0.4, track_err_end_pct=0.1, window_err_worst_pct=0.03,
                   ref_sum_err_pct=-0.02, track_err_held_pct=-2.9, track_restarts=1.0,
                   track_discarded=0.0, track_accepted=30.0, track_steps=20.0,
                   track_code_moved=1.0, cal_err_end=0.0)
    case = {"name": "t", "mode": "track", "expect": {
        "track_err_worst_max_pct": 0.5, "track_err_end_max_pct": 0.2, "window_err_max_pct": 0.05,
        "ref_err_max_pct": 0.05, "track_err_held_min_pct": 1.0, "track_restarts_min": 1,
        "track_discarded_max": 0, "code_moved": True, "cal_err_end": 0}}
    assert model.check_case(case, figures) == []
    # each limit is judged on the magnitude: a negative figure beyond its bound fails
    for slip in ({"track_err_worst_pct": -0.6}, {"track_err_end_pct": 0.25},
                 {"window_err_worst_pct": 0.06}, {"ref_sum_err_pct": -0.051},
                 {"track_err_held_pct": -0.5}, {"track_restarts": 0.0},
                 {"track_discarded": 1.0}, {"track_code_moved": 0.0}, {"cal_err_end": 1.0}):
        assert len(model.check_case(case, dict(figures, **slip))) == 1, slip
    # a missing figure fails its check
    missing = dict(figures)
    del missing["window_err_worst_pct"]
    assert len(model.check_case(case, missing)) == 1
    # the cycle limit follows the case's window
    short = {"name": "s", "track_log2": 13, "expect": {"cal_err": 0}}
    assert len(model.check_case(short, dict(GOOD, cycles=float(model.cycles_max(13) + 1)))) == 1
    assert model.check_case(short, dict(GOOD, cycles=float(model.cycles_max(13)))) == []


def test_case_state_counts_a_listed_miss_apart():
    plain = {"name": "a"}
    listed = {"name": "b", "listed_miss": "one code below the nearest"}
    assert model.case_state(plain, []) == ("pass", [])
    assert model.case_state(plain, ["code 148.0, nearest 149.0"]) == ("FAIL", ["code 148.0, nearest 149.0"])
    state, counted = model.case_state(listed, ["code 148.0, nearest 149.0"])
    assert state.startswith("MISS") and counted == []
    # a listed miss that passes is stale and counts as a failure
    state, counted = model.case_state(listed, [])
    assert state == "FAIL" and len(counted) == 1


def test_a_listed_miss_needs_a_reason(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "a"\nlisted_miss = " "\nexpect = { cal_err = 0 }\n')
    with pytest.raises(model.BenchError):
        model.load_cases(str(path))
