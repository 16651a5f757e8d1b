"""Tests of the fvc model's command benches: the block deck's figures, the crossed corners'
headers, and the model in operation against its own equation."""

import os

import pytest

from meas import fvc_model

BLOCKS = """
r_f_ohm = 199500
r_cal_fvc_ohm = 399000
c_f_f = 5.1e-11
vos_op_ch0_v = 0.0012
vos_op_ch1_v = -0.0011
sk_f0_hz = 3100
sk_q = 0.71
vout_gain = 1.9996
vout_offset_v = 0.0004
vref_v = 0.79998
"""

HEADER = """* run at tt, 3.3 V, 27 C
.lib /k/models/cornerMOSlv.lib mos_tt
.lib /k/models/cornerMOShv.lib mos_tt
.lib /k/models/cornerRES.lib res_typ
.lib /k/models/cornerCAP.lib cap_typ
.lib /k/models/cornerHBT.lib hbt_typ
.lib /k/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4 trtol=1 klu
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def test_block_figures_read():
    found = fvc_model.parse_block_figures("noise line\n" + BLOCKS)
    assert found["r_f_ohm"] == 199500
    assert found["vos_op_ch1_v"] == -0.0011
    assert found["sk_q"] == 0.71


def test_block_figure_missing_fails():
    text = BLOCKS.replace("sk_q = 0.71\n", "")
    with pytest.raises(fvc_model.BenchError, match="sk_q"):
        fvc_model.parse_block_figures(text)


def test_block_figure_garbled_fails():
    with pytest.raises(fvc_model.BenchError, match="unreadable"):
        fvc_model.parse_block_figures(BLOCKS.replace("3100", "3.1e3k"))


def test_block_figure_twice_fails():
    with pytest.raises(fvc_model.BenchError, match="twice"):
        fvc_model.parse_block_figures(BLOCKS + "c_f_f = 5e-11\n")


def test_block_figure_out_of_range_fails():
    # R_f read as half (a factor of 2) is outside the sane range
    with pytest.raises(fvc_model.BenchError, match="r_f_ohm"):
        fvc_model.parse_block_figures(BLOCKS.replace("r_f_ohm = 199500", "r_f_ohm = 99750"))


def test_calibration_overrides_hold_rfb_and_cf():
    found = fvc_model.parse_block_figures(BLOCKS)
    text = fvc_model.calibration_lines(found)
    assert "r_cal_ohm 3.990000000e+05" in text
    assert "c_int_f 5.100000000e-11" in text
    assert "vos_ch1_v -1.100000000e-03" in text


def test_headers_of_the_extremes(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    cold = fvc_model.header_for(str(path), "slow_cold")
    assert "cornerMOShv.lib mos_ss" in cold and "cornerRES.lib res_wcs" in cold
    assert ".temp -40" in cold and ".param vdd=3.0" in cold and ".param vddd=1.08" in cold
    hot = fvc_model.header_for(str(path), "fast_hot")
    assert "cornerCAP.lib cap_bcs" in hot and "cornerDIO.lib dio_ff" in hot
    assert ".temp 125" in hot and ".param vdd=3.6" in hot
    assert "mos_ss" not in hot


def test_header_without_a_line_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".param vddd=1.2\n", ""))
    with pytest.raises(fvc_model.BenchError, match="vddd"):
        fvc_model.header_for(str(path), "slow_cold")


NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_nominal.params")


def test_model_gain_against_its_equation(tmp_path):
    """The model in operation at mid code: VOUT's mean at 10 and 100% FS against
    VREF + K (vos + R_f f i0 w) from the same parameters, and the sign of the gain."""
    found = fvc_model.parse_block_figures(BLOCKS)
    operation = tmp_path / "op.params"
    operation.write_text(fvc_model.operation_lines(found))
    vvp = fvc_model.compile_bench(str(tmp_path))
    figures = fvc_model.run_fvc(vvp, ["mode=gain", "rx_code=128", f"rx_params={NOMINAL}",
                                      f"fvc_params={operation}"], str(tmp_path / "gain.log"))
    for khz in (100, 1000):
        assert abs(figures[f"vout_{khz}khz_v"] - figures[f"vout_equation_{khz}khz_v"]) < 1e-4
    # w = C V / I_ramp + t_d from the nominal file, I_ramp = base + four segments at code 128:
    # 3.05 pF / 6.3533 uA + 12.2 ns = 0.49227 us;
    # gain = K R_f i0 w = 1.9996 * 199.5 kOhm * 10 uA * 0.49227 us = 1.9638 V/MHz
    assert 1.958 < figures["gain_v_per_mhz"] < 1.970
    assert figures["vout_1000khz_v"] > figures["vout_100khz_v"]


def test_model_without_parameters_fails(tmp_path):
    vvp = fvc_model.compile_bench(str(tmp_path))
    with pytest.raises(fvc_model.BenchError):
        fvc_model.run_fvc(vvp, ["mode=gain", "rx_code=128", f"rx_params={NOMINAL}",
                                f"fvc_params={tmp_path / 'none.params'}"],
                          str(tmp_path / "gain.log"))
