import math
import os

import numpy as np
import pytest

from meas import noise

KT = noise.BOLTZMANN * (27 + noise.ZERO_CELSIUS)
R_IN = 400e3
C_INT = 5e-12
RC = R_IN * C_INT
FREQ = np.logspace(0, 9, 181)
GAIN = 1 / (2 * math.pi * FREQ * RC)


def write_raw(path, columns, flags="real"):
    """Write columns as an ngspice binary rawfile."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ("Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\n"
              f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
    for index, name in enumerate(names):
        header += f"\t{index}\t{name}\tvoltage-density\n"
    header += "Binary:\n"
    data = np.column_stack([np.asarray(columns[name], float) for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(header.encode() + data.tobytes())


def current_at_int(current_psd):
    """Density at INT of a white current into the summing node."""
    return current_psd / (2 * math.pi * FREQ * C_INT) ** 2


def pole(corner):
    return 1 / (1 + (FREQ / corner) ** 2)


ZERO = np.zeros_like(FREQ)


# WEIGHTED VARIANCE

def test_white_noise_counts_twice_its_band():
    density = np.full_like(FREQ, 1e-12)
    expected = 2 * 1e-12 * (FREQ[-1] - FREQ[0])
    assert noise.weighted_variance(FREQ, density, 1e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("interval", [1e-6, 1e-3])
def test_random_walk_grows_with_the_interval(interval):
    # integrated white noise a / f^2: variance 2 pi^2 a T, less the ends of the sweep
    strength = 1e-10
    density = strength / FREQ ** 2
    expected = (2 * math.pi ** 2 * strength * interval
                - 4 * math.pi ** 2 * strength * interval ** 2 * FREQ[0] - 2 * strength / FREQ[-1])
    assert noise.weighted_variance(FREQ, density, interval) == pytest.approx(expected, rel=0.01)


def test_weighted_variance_refuses_bad_spectra():
    with pytest.raises(noise.NoiseError):
        noise.weighted_variance(FREQ, -np.ones_like(FREQ), 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.weighted_variance(FREQ[::-1], np.ones_like(FREQ), 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.weighted_variance(FREQ, np.ones_like(FREQ), 0.0)


# PACKET GATING

def test_white_packet_noise_scales_with_duty():
    density = current_at_int(1e-24)
    result = noise.gated(density, GAIN, FREQ, 0.25, 500e3)
    assert result == pytest.approx(0.25 * density, rel=1e-6)


def test_slow_packet_noise_scales_with_duty_squared():
    white = current_at_int(1e-24)
    density = white * (1 + 1e3 / FREQ)
    result = noise.gated(density, GAIN, FREQ, 0.1, 1e6)
    expected = 0.01 * density + 0.09 * white * (1 + 1e-3)
    assert result == pytest.approx(expected, rel=1e-3)
    # at 1 Hz the slow part leads: near duty^2, far below duty
    assert result[0] / density[0] < 0.02


# ESTIMATE ON A KNOWN INTEGRATOR

def figures(groups_off, groups_on, vin, comparator=ZERO, shape=None):
    shape = pole(1e8) if shape is None else shape
    return noise.estimate(vin, FREQ, RC, GAIN, groups_off, groups_on, shape, comparator)


def test_resistor_noise_known_answer():
    current = 4 * KT / R_IN
    groups = {noise.RESISTOR: current_at_int(current), "OTA": ZERO}
    row = figures(groups, groups, 1.0)
    period = 1 / (noise.SCALE_HZ_PER_V * 1.0)
    expected = math.sqrt(current * period / 2) / (1.0 / R_IN)
    assert row["period_jitter_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert row["crossing_jitter_ps"] == pytest.approx(expected / math.sqrt(2) * 1e12, rel=0.02)
    # a 1 ms count: white input noise over a noise bandwidth of 1 / (2 T_gate)
    gate = math.sqrt(4 * KT * R_IN / (2 * noise.GATE_S))
    assert row["gate_noise_uv"] == pytest.approx(gate * 1e6, rel=0.02)
    assert row["density_1khz_nv"] == pytest.approx(math.sqrt(4 * KT * R_IN) * 1e9, rel=0.01)
    assert row["shares_period"][noise.RESISTOR] == pytest.approx(1.0)


def test_comparator_noise_enters_at_both_ends():
    density, corner = (10e-9) ** 2, 20e6
    groups = {noise.RESISTOR: ZERO}
    shape = pole(corner)
    row = figures(groups, groups, 2.0, comparator=density * np.ones_like(FREQ), shape=shape)
    band = math.pi / 2 * corner
    slope = 2.0 / RC
    expected = math.sqrt(2 * density * band) / slope
    assert row["period_jitter_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert row["gate_noise_uv"] == pytest.approx(RC * math.sqrt(2 * density * band) / noise.GATE_S * 1e6,
                                                 rel=0.02)
    assert row["shares_period"][noise.COMPARATOR] == pytest.approx(1.0)


@pytest.mark.parametrize("vin", [0.4, 2.0])
def test_sink_noise_follows_the_duty(vin):
    current = 1e-25
    off = {"packet sink": ZERO, noise.RESISTOR: ZERO}
    on = {"packet sink": current_at_int(current), noise.RESISTOR: ZERO}
    row = figures(off, on, vin)
    duty = noise.DUTY_PER_V * vin
    period = 1 / (noise.SCALE_HZ_PER_V * vin)
    expected = math.sqrt(duty * current * period / 2) / (vin / R_IN)
    assert row["duty"] == pytest.approx(duty)
    assert row["period_jitter_ps"] == pytest.approx(expected * 1e12, rel=0.02)


def test_bias_reference_cancels_but_for_the_delay_share():
    white = current_at_int(1e-25)
    off = {"packet sink": ZERO, noise.BIAS_REFERENCE: ZERO}
    on = {"packet sink": white, noise.BIAS_REFERENCE: white}
    row = figures(off, on, 1.0)
    ratio = row["shares_period"][noise.BIAS_REFERENCE] / row["shares_period"]["packet sink"]
    assert ratio == pytest.approx((noise.ONESHOT_DELAY_S / noise.PACKET_S) ** 2, rel=1e-3)


def test_estimate_refuses_mismatched_states_and_range():
    with pytest.raises(noise.NoiseError):
        figures({noise.RESISTOR: ZERO}, {"OTA": ZERO}, 1.0)
    with pytest.raises(noise.NoiseError):
        figures({noise.RESISTOR: ZERO + 1e-20}, {noise.RESISTOR: ZERO + 1e-20}, 5.0)


# BLOCK CHECKS

def test_rppd_check_against_4ktr():
    resistance = 20e3
    for celsius in (27.0, 125.0):
        density = math.sqrt(4 * noise.BOLTZMANN * (celsius + noise.ZERO_CELSIUS) * resistance)
        raw = {"frequency": FREQ[:3], "onoise_spectrum": np.full(3, density),
               "inoise_spectrum": np.full(3, density / resistance)}
        measured, ratio = noise.rppd_check(raw, celsius)
        assert measured == pytest.approx(resistance)
        assert ratio == pytest.approx(1.0)
    # 27 C noise read at 125 C, and a silent resistor
    density = math.sqrt(4 * KT * resistance)
    for scale, celsius in ((1.0, 125.0), (0.5, 27.0), (0.0, 27.0)):
        raw = {"frequency": FREQ[:3], "onoise_spectrum": np.full(3, scale * density),
               "inoise_spectrum": np.full(3, scale * density / resistance)}
        with pytest.raises(noise.NoiseError):
            noise.rppd_check(raw, celsius)


def test_integrator_rc_known_and_refused():
    assert noise.integrator_rc(FREQ, GAIN) == pytest.approx(RC, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.integrator_rc(FREQ, np.full_like(FREQ, 10.0))


def test_comparator_stage_known_and_refused():
    referred = np.full_like(FREQ, 10e-9)
    gain = 40 * np.sqrt(pole(20e6))
    raw = {"frequency": FREQ, "onoise_spectrum": gain * referred, "inoise_spectrum": referred}
    _, shape, psd = noise.comparator_stage(raw)
    assert shape[0] == pytest.approx(1.0)
    assert psd == pytest.approx(referred ** 2)
    for bad in (0.5 * np.sqrt(pole(20e6)), 40 * np.sqrt(pole(20e9))):
        raw["onoise_spectrum"] = bad * referred
        with pytest.raises(noise.NoiseError):
            noise.comparator_stage(raw)


def test_groups():
    assert noise.group_of("n.xcore.xcore.xrsel.xrin7.nr1") == noise.RESISTOR
    assert noise.group_of("n.xcore.xcore.xrsel.xrcal7.nr1") == "idle calibration path"
    assert noise.group_of("n.xbias.xbias.xloop.xm3.nsg13_hv_nmos") == noise.BIAS_REFERENCE
    assert noise.group_of("n.xbias.xbias.xloop.xmps.nsg13_hv_pmos") == "bias output to the sink"
    assert noise.group_of("n.xbias.xbias.xloop.xmpsc.nsg13_hv_pmos") == "bias output to the sink"
    assert noise.group_of("n.xbias.xbias.xloop.xmpn.nsg13_hv_pmos") == "bias levels and other outputs"
    assert noise.group_of("rin") == "bench source impedances"
    assert noise.group_of("n.xcmp.xma.nsg13_hv_pmos") == noise.OTHER


# FILES

def test_raw_round_trip_keeps_twin_names(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"frequency": FREQ[:4], "onoise_x_flicker": [1, 2, 3, 4],
                     "onoise_x_flicker ": [5, 6, 7, 8]})
    raw = noise.read_raw(path)
    assert raw["frequency"] == pytest.approx(FREQ[:4])
    assert raw["onoise_x_flicker"][3] == 4


def test_raw_missing_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")
    path = tmp_path / "a.raw"
    write_raw(path, {"frequency": FREQ[:4], "onoise_spectrum": [1, 2, 3, 4]})
    content = path.read_bytes()
    for garbled in (content[:-8], content.replace(b"Binary:\n", b"Values:\n"),
                    content.replace(b"No. Points: 4", b"No. Points: x")):
        path.write_bytes(garbled)
        with pytest.raises(noise.NoiseError):
            noise.read_raw(path)
    write_raw(path, {"frequency": FREQ[:4], "onoise_spectrum": [1, 2, 3, 4]}, flags="complex")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    write_raw(path, {"frequency": FREQ[:4], "onoise_spectrum": [1, np.nan, 3, 4]})
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_device_totals_add_to_the_output():
    first, second = np.full(3, 3.0), np.full(3, 4.0)
    raw = {"frequency": FREQ[:3], "onoise_spectrum": np.full(3, 5.0), "inoise_spectrum": np.ones(3),
           "onoise_n.xa.m1": first, "onoise_n.xa.m1_flicker": first,
           "onoise_n.xa.m1_body thermal noise": first, "onoise_rin": second,
           "onoise_rin_thermal": second}
    totals = noise.device_totals(raw)
    assert set(totals) == {"n.xa.m1", "rin"}
    raw["onoise_spectrum"] = np.full(3, 7.5)
    with pytest.raises(noise.NoiseError):
        noise.device_totals(raw)
    with pytest.raises(noise.NoiseError):
        noise.device_totals({"onoise_spectrum": np.ones(3)})


def test_temperature_line(tmp_path):
    path = tmp_path / "corner.inc"
    path.write_text("* slow_cold\n.lib x.lib a\n.temp -40\n")
    assert noise.read_temperature(path) == -40.0
    for text in ("* none\n", ".temp 27\n.temp 125\n", ".temp hot\n"):
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_temperature(path)


# WHOLE CORNER FOLDER

def write_corner(folder):
    folder.mkdir()
    (folder / "corner.inc").write_text("* tt\n.temp 27\n")
    unit = 20e3
    density = math.sqrt(4 * KT * unit)
    write_raw(folder / "noise_rppd.raw", {"frequency": FREQ[:5], "onoise_spectrum": np.full(5, density),
                                          "inoise_spectrum": np.full(5, density / unit)})
    referred = np.full_like(FREQ, 10e-9)
    write_raw(folder / "noise_comparator.raw", {
        "frequency": FREQ, "onoise_spectrum": 40 * np.sqrt(pole(20e6)) * referred,
        "inoise_spectrum": referred})
    resistor = np.sqrt(current_at_int(4 * KT / (20 * unit)))
    sink = np.sqrt(current_at_int(1e-25))
    for vin in noise.INPUTS_V:
        for state in (0, 1):
            parts = {"onoise_n.xcore.xcore.xrsel.xrin1.nr1": resistor,
                     "onoise_n.xcore.xcore.xsink.xmo.nsg13_hv_nmos": sink * state}
            total = np.sqrt(sum(part ** 2 for part in parts.values()))
            write_raw(folder / f"noise_int_v{vin:.1f}_sink{state}.raw", {
                "frequency": FREQ, "inoise_spectrum": total / GAIN, **parts,
                "onoise_spectrum": total})
    for deck in ("rppd", "noise"):
        (folder / f"{deck}.sp").write_text("deck\n.end\n")
        (folder / f"{deck}.log").write_text(
            f"    TIME COMMAND\n      3 ngspice -b {os.path.abspath(folder / (deck + '.sp'))}\n")


def test_corner_folder_end_to_end(tmp_path, capsys):
    write_corner(tmp_path / "tt")
    assert noise.main(["noise", str(tmp_path), "tt"]) == 0
    text = capsys.readouterr().out
    assert "1.000 of sqrt(4kTR)" in text
    assert "CPU time of the noise run: 6 s" in text
    assert (tmp_path / "noise.txt").read_text() == text
    lines = (tmp_path / "noise.csv").read_text().splitlines()
    assert len(lines) == 1 + len(noise.INPUTS_V)


def test_corner_folder_with_a_missing_run_fails(tmp_path):
    write_corner(tmp_path / "tt")
    (tmp_path / "tt" / "noise_int_v1.0_sink1.raw").unlink()
    assert noise.main(["noise", str(tmp_path), "tt"]) == 1
    assert noise.main(["noise", str(tmp_path), "slow_cold"]) == 1


def test_corner_folder_without_cpu_time_fails(tmp_path):
    write_corner(tmp_path / "tt")
    (tmp_path / "tt" / "noise.log").write_text("no time line\n")
    assert noise.main(["noise", str(tmp_path), "tt"]) == 1
