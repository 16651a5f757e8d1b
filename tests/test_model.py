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


def test_agreement_sign_and_missing_figure():
    assert model.agreement_pct(505e3, 500e3) == pytest.approx(1.0)
    assert model.agreement_pct(495e3, 500e3) == pytest.approx(-1.0)
    with pytest.raises(model.BenchError):
        model.agreement_pct(0.0, 500e3)


def test_header_at_changes_the_temperature_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n.temp 27\n.param vdd=3.3\n")
    copy = model.header_at(str(header), -40, str(tmp_path / "cold"))
    assert open(copy).read() == ".lib x mos_tt\n.temp -40\n.param vdd=3.3\n"
    header.write_text(".lib x mos_tt\n.param vdd=3.3\n")
    with pytest.raises(model.BenchError):
        model.header_at(str(header), -40, str(tmp_path / "none"))


# LOGIC CASES

GOOD = {"cal_done": 1.0, "cycles": 74819.0, "sel_cal_after": 0.0, "chop_after": 0.0,
        "cal_err": 0.0, "code": 68.0, "nearest_code": 68.0, "f_low_hz": 100e3,
        "f_high_hz": 1000.5e3, "sf_err_pct": 0.0}


def test_check_case_passes_and_catches_each_slip():
    case = {"name": "n4", "place_code": 67.9,
            "expect": {"cal_err": 0, "code": "placed+1", "sf_err_max_pct": 0.5}}
    assert model.check_case(case, GOOD) == []
    assert len(model.check_case(case, dict(GOOD, code=67.0))) == 1
    assert len(model.check_case(case, dict(GOOD, cal_err=1.0))) == 1
    assert len(model.check_case(case, dict(GOOD, f_high_hz=1010e3))) == 1
    assert len(model.check_case(case, dict(GOOD, cycles=80000.0))) == 1
    assert len(model.check_case(case, dict(GOOD, cal_done=0.0))) == 1
    nearest = {"name": "n", "expect": {"code": "nearest"}}
    assert model.check_case(nearest, GOOD) == []
    assert len(model.check_case(nearest, dict(GOOD, nearest_code=69.0))) == 1


def test_logic_cases_file_reads():
    cases = model.load_cases(os.path.join(CASES, "logic_cases.toml"))
    names = [case["name"] for case in cases]
    assert "offset_follows_chop_plus" in names and "vcal_open" in names


# THE MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="Icarus is not installed")


def equation_hz(values, vin, code):
    """f = I_in / (i0 (C_os V_TH / I_ramp + t_d)), written out again for the test."""
    current = (vin - values["vos_ch0_v"]) / (values["r_in_ohm"] + 1e3) + values["i_leak_a"]
    ramp = values["i_dac_base_a"]
    ramp += sum(values[f"i_dac_seg{k}_a"] for k in range(1, (code >> 5) + 1))
    ramp += sum(values[f"i_dac_bit{k}_a"] for k in range(5) if code >> k & 1)
    return current / (values["i0_a"] * (values["cv_c"] / ramp + values["t_d_s"]))


@needs_icarus
def test_model_frequency_matches_the_equation(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    figures, _ = model.run_bench(vvp, ["mode=agree", f"model_params={NOMINAL}"])
    values = model.read_parameters(NOMINAL)
    expected = equation_hz(values, 1.0, 128)
    assert figures["f_half_hz"] == pytest.approx(expected, rel=1e-5)
    assert figures["f_half_equation_hz"] == pytest.approx(expected, rel=1e-6)


@needs_icarus
def test_model_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    vvp = model.compile_bench(str(tmp_path))
    with pytest.raises(model.BenchError):
        model.run_bench(vvp, ["mode=agree", f"model_params={tmp_path}/none.params"])
    garbled = tmp_path / "garbled.params"
    garbled.write_text("r_in_ohm 400e3\nr_inn_ohm 400e3\n")
    with pytest.raises(model.BenchError):
        model.run_bench(vvp, ["mode=agree", f"model_params={garbled}"])
