import os

import numpy as np
import pytest

from meas import params, wave
from tables import write_table
from test_dac import BASE, current, dac_table, ideal

VDD = 3.3
EDGE = 2e-9


def grid(events, stop, coarse=20e-9, fine=0.25e-9, span=6e-9):
    """A time grid, coarse everywhere and fine around each event."""
    points = [np.arange(0.0, stop, coarse)]
    for event in events:
        points.append(np.arange(event - span, event + span, fine))
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time <= stop)]


def trapezoid(time, start, end, high=1.0, edge=EDGE):
    """1 between start and end, with linear edges centred on each instant."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - time) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


# PACKET DECK DATA

STARTS = [44e-6, 54e-6, 56e-6, 56.75e-6, 58.75e-6, 60.75e-6]
CODES = [128, 128, 128, 128, 0, 255]
I0 = 9.96e-6
IDLE = 2e-11
C_INT = 5.04e-12
FALL, RISE = -5.3e-3, 5.2e-3
DELAY_FALL, DELAY_RISE = 120e-9, 130e-9
CV, TD = 3.2e-12, 6.8e-9


def ramp_current(code):
    segments, bits = ideal()
    return current(code, segments, bits)


def width(code):
    return CV / ramp_current(code) + TD


INT_TIMES = [0, 3e-6, 3.5e-6, 18.5e-6, 33.5e-6, 34e-6, 35e-6, 36.75e-6, 37.05e-6, 38.8e-6, 1.0]
INT_LEVELS = [0.3, 0.3, 0.015, -0.015, 0.015, 0.3, 0.3, -0.05, -0.05, 0.3, 0.3]


def int_level(time):
    """INT less VREF: a 2 mV/us ramp from 15 mV to -15 mV and back, then a 0.2 V/us one."""
    return np.interp(time, INT_TIMES, INT_LEVELS)


def packet_data(starts=STARTS, codes=CODES, charges=None, fall=FALL, rise=RISE, stop=61.4e-6):
    """A packet.dat as the deck writes it, with known widths, charges and comparator edges.

    On the slow ramp TRIG switches where the input crosses fall and rise; on the fast ramp
    DELAY_FALL and DELAY_RISE later.
    """
    slow_fall = 3.5e-6 + (0.015 - fall) / 2e3
    slow_rise = 18.5e-6 + (rise + 0.015) / 2e3
    fast_fall = 35e-6 + (0.3 - fall) / 0.2e6
    fast_rise = 37.05e-6 + (rise + 0.05) / 0.2e6
    ends = [start + width(code) for start, code in zip(starts, codes)]
    events = list(starts) + ends + INT_TIMES[1:-1] + [
        slow_fall, slow_rise, fast_fall, fast_rise, fast_fall + DELAY_FALL, fast_rise + DELAY_RISE, 2e-6]
    time = grid(events, stop)
    supply = VDD * np.clip(time / 2e-6, 0, 1)
    q = np.zeros_like(time)
    isum = np.full_like(time, IDLE)
    for number, (start, end) in enumerate(zip(starts, ends)):
        shape = trapezoid(time, start, end)
        q += VDD * shape
        scale = 1.0 if charges is None else charges[number] / (I0 * (end - start))
        isum -= I0 * scale * shape
    # INT ramps through C_int into the held SUM
    isum += C_INT * np.gradient(int_level(time), time)
    trig = VDD * (trapezoid(time, slow_fall, slow_rise)
                  + trapezoid(time, fast_fall + DELAY_FALL, fast_rise + DELAY_RISE))
    win = np.zeros_like(time)
    for number, first, last in ((3, 3.6e-6, 18.4e-6), (4, 18.6e-6, 33.4e-6), (2, 35.1e-6, 36.2e-6),
                                (5, 36.25e-6, 38.9e-6), (1, 39.5e-6, 43.5e-6)):
        win[(time >= first) & (time <= last)] = number
    table = {"time": time, "q": q, "isum": isum, "int": 0.8 + int_level(time),
             "vref": np.full_like(time, 0.8), "trig": trig, "supply": supply, "win": win}
    for bit in range(8):
        level = np.zeros_like(time)
        for start, code in zip(starts, codes):
            # each code is set 1 us before its packet and held through it
            if code >> bit & 1:
                level[(time >= start - 1e-6) & (time <= start + 1e-6)] = VDD
        table[f"t{bit}"] = level
    return table


RAMP = np.array([ramp_current(code) for code in range(256)])


# LOOP DECK DATA

R_IN, R_CAL = 398.9e3, 399.1e3
VOS = (1.6e-3, -1.5e-3)
LEAK = 3e-10


def loop_data(swap_paths=False, points=None):
    """A loop.dat as the deck writes it, with known offsets, paths and leakage."""
    steps = np.arange(0, 91, dtype=float)
    offset = np.full_like(steps, VOS[0])
    offset[90] = VOS[1]
    vin = np.full_like(steps, 1.0)
    vcal = np.full_like(steps, 1.5)
    iin = vin / (R_IN + 1e3)
    ical = np.zeros_like(steps)
    # leakage step: VIN at the reference, the loop takes the input's offset current and the leak
    vin[10], iin[10] = -VOS[0], -VOS[0] / R_IN
    vin[30], vcal[30] = 1.5 * R_IN / (R_IN + 1e3), 0.0
    iin[30] = 1.5 / (R_IN + 1e3)
    vin[60], vcal[60] = 0.0, 1.5 * R_CAL / (R_CAL + 1e3)
    iin[60], ical[60] = 0.0, 1.5 / (R_CAL + 1e3)
    if swap_paths:
        iin[30], ical[60] = vin[30] / R_CAL, vcal[60] / R_IN
    iloop = -(iin + LEAK)
    table = {"step": steps, "offset": offset, "supply": np.full_like(steps, VDD),
             "otabias": np.full_like(steps, 0.89), "int": np.full_like(steps, 1.3),
             "vin": vin, "vcal": vcal, "iin": iin, "ical": ical, "iloop": iloop,
             "vref": np.full_like(steps, 0.8)}
    if points is not None:
        table = {name: values[:points] for name, values in table.items()}
    return table


# COMPARATOR

def test_ramp_threshold_both_directions():
    table = packet_data()
    time, supply, trig = table["time"], table["supply"], table["trig"]
    level = table["int"] - table["vref"]
    fall = params.ramp_threshold(time, level, trig, supply, 3.6e-6, 18.4e-6, True)
    rise = params.ramp_threshold(time, level, trig, supply, 18.6e-6, 33.4e-6, False)
    assert fall == pytest.approx(FALL, abs=1e-6)
    assert rise == pytest.approx(RISE, abs=1e-6)


def test_ramp_threshold_wrong_direction_fails():
    table = packet_data()
    level = table["int"] - table["vref"]
    with pytest.raises(params.ParamsError):
        params.ramp_threshold(table["time"], level, table["trig"], table["supply"],
                              18.6e-6, 33.4e-6, True)


def test_ramp_threshold_needs_one_switch():
    table = packet_data()
    level = table["int"] - table["vref"]
    flat = np.zeros_like(table["time"])
    with pytest.raises(params.ParamsError):
        params.ramp_threshold(table["time"], level, flat, table["supply"], 3.6e-6, 18.4e-6, True)
    chatter = VDD * (table["time"] % 2e-6 < 1e-6)
    with pytest.raises(params.ParamsError):
        params.ramp_threshold(table["time"], level, chatter, table["supply"], 3.6e-6, 18.4e-6, True)


def test_comparator_parameters_known_answers():
    values = params.comparator_parameters(packet_data())
    assert values["comp_fall_v"] == pytest.approx(FALL, abs=1e-6)
    assert values["comp_rise_v"] == pytest.approx(RISE, abs=1e-6)
    assert values["comp_delay_s"] == pytest.approx(DELAY_FALL, abs=0.1e-9)
    assert values["comp_delay_rise_s"] == pytest.approx(DELAY_RISE, abs=0.1e-9)


def test_comparator_thresholds_swapped_fail():
    with pytest.raises(params.ParamsError):
        params.comparator_parameters(packet_data(fall=RISE, rise=FALL))


# LOOP PARAMETERS

def test_loop_parameters_known_answers():
    values = params.loop_parameters(loop_data())
    assert values["vos_ch0_v"] == pytest.approx(VOS[0])
    assert values["vos_ch1_v"] == pytest.approx(VOS[1])
    assert values["r_in_ohm"] == pytest.approx(R_IN, rel=1e-9)
    assert values["r_cal_ohm"] == pytest.approx(R_CAL, rel=1e-9)
    assert values["i_leak_a"] == pytest.approx(LEAK, rel=1e-6)


def test_loop_parameters_paths_in_both_orders():
    # unequal paths keep their names whichever is larger
    values = params.loop_parameters(loop_data(swap_paths=True))
    assert values["r_in_ohm"] == pytest.approx(R_CAL, rel=1e-9)
    assert values["r_cal_ohm"] == pytest.approx(R_IN, rel=1e-9)


def test_loop_dead_ota_fails():
    table = loop_data()
    table["otabias"][90] = 0.1
    with pytest.raises(params.ParamsError):
        params.loop_parameters(table)
    table = loop_data()
    table["int"][0] = 3.2
    with pytest.raises(params.ParamsError):
        params.loop_parameters(table)


def test_loop_missing_step_fails():
    with pytest.raises(params.ParamsError):
        params.loop_parameters(loop_data(points=70))


def test_loop_missing_column_fails():
    table = loop_data()
    del table["iloop"]
    with pytest.raises(wave.MeasureError):
        params.loop_parameters(table)


def test_path_resistance_checks():
    assert params.path_resistance(1.5, 1.5 / 4e5) == pytest.approx(4e5)
    with pytest.raises(params.ParamsError):
        params.path_resistance(1.5, 0.0)
    with pytest.raises(params.ParamsError):
        params.path_resistance(0.75, 1.5 / 4e5)


# PACKETS

def test_packet_charge_known_answer_and_sign():
    time = grid([1e-6, 1.5e-6], 3e-6)
    current = IDLE - 10e-6 * trapezoid(time, 1e-6, 1.5e-6)
    assert params.packet_charge(time, current, 1e-6, 1.5e-6, IDLE) == pytest.approx(5e-12, rel=1e-6)
    # a current into SUM is no packet
    assert params.packet_charge(time, -current, 1e-6, 1.5e-6, -IDLE) == pytest.approx(-5e-12, rel=1e-6)


def test_packet_charge_window_outside_data_fails():
    time = grid([1e-6], 1.2e-6)
    with pytest.raises(params.ParamsError):
        params.packet_charge(time, np.zeros_like(time), 1e-6, 1.5e-6, 0.0)


def test_pulses_known_widths():
    time = grid([1e-6, 1.5e-6, 3e-6, 3.2e-6], 4e-6)
    q = VDD * (trapezoid(time, 1e-6, 1.5e-6) + trapezoid(time, 3e-6, 3.2e-6))
    found = params.pulses(time, q, np.full_like(time, VDD), 0.0)
    assert [start for start, _ in found] == pytest.approx([1e-6, 3e-6], abs=1e-12)
    assert [end - start for start, end in found] == pytest.approx([0.5e-6, 0.2e-6], abs=1e-12)


def test_pulse_cut_off_fails():
    time = grid([1e-6], 1.3e-6)
    q = VDD * trapezoid(time, 1e-6, 2e-6)
    with pytest.raises(params.ParamsError):
        params.pulses(time, q, np.full_like(time, VDD), 0.0)


def test_code_at_reads_lines():
    table = packet_data()
    for start, code in zip(STARTS, CODES):
        assert params.code_at(table, start) == code


def test_code_between_levels_fails():
    table = packet_data()
    table["t3"] = np.full_like(table["time"], 0.5 * VDD)
    with pytest.raises(params.ParamsError):
        params.code_at(table, STARTS[0])


def test_packets_known_answers():
    listed, idle = params.packets(packet_data())
    assert idle == pytest.approx(IDLE, rel=1e-3)
    assert [item["code"] for item in listed] == CODES
    assert listed[0]["idle"] and not any(item["idle"] for item in listed[1:])
    assert listed[0]["interval"] == pytest.approx(42e-6, rel=1e-3)
    assert [item["interval"] for item in listed[1:]] == pytest.approx([10e-6, 2e-6, 0.75e-6, 2e-6, 2e-6])
    for item, code in zip(listed, CODES):
        assert item["width"] == pytest.approx(width(code), abs=1e-12)
        assert item["charge"] == pytest.approx(I0 * width(code), rel=1e-5)


def test_rate_table_known_ratios():
    charges = [I0 * width(code) for code in CODES]
    charges[0] *= 0.9998   # idle
    charges[1] *= 1.0001   # 10 us
    charges[3] *= 0.9995   # 0.75 us
    rates, reference = params.rate_table(params.packets(packet_data(charges=charges))[0])
    assert reference == pytest.approx(I0 * width(128), rel=1e-5)
    assert [interval for interval, _ in rates] == pytest.approx([0.75e-6, 2e-6, 10e-6, 42e-6], rel=1e-3)
    assert [ratio for _, ratio in rates] == pytest.approx([0.9995, 1.0, 1.0001, 0.9998], abs=2e-6)


def test_rate_table_repeated_interval_keeps_the_later():
    starts = [44e-6, 46e-6, 48e-6, 50e-6, 52e-6]
    codes = [128, 128, 128, 0, 255]
    base = [I0 * width(code) for code in codes]
    for first, second in ((1.0, 1.001), (1.001, 1.0)):
        charges = list(base)
        charges[1] *= first
        charges[2] *= second
        rates, reference = params.rate_table(
            params.packets(packet_data(starts, codes, charges, stop=53e-6))[0])
        assert reference == pytest.approx(base[2] * second, rel=1e-5)
        assert len(rates) == 2


def test_rate_table_needs_reference_and_idle():
    starts = [44e-6, 47e-6, 50e-6]
    with pytest.raises(params.ParamsError):
        params.rate_table(params.packets(packet_data(starts, [128, 128, 128], stop=51e-6))[0])
    early = [20e-6, 22e-6]
    with pytest.raises(params.ParamsError):
        params.rate_table(params.packets(packet_data(early, [128, 128], stop=44e-6))[0])


def test_reference_packet_picks_the_last_match():
    listed = [{"code": 0, "idle": False, "interval": 2e-6, "width": 1.0},
              {"code": 0, "idle": False, "interval": 2e-6, "width": 2.0},
              {"code": 0, "idle": False, "interval": 3e-6, "width": 3.0}]
    assert params.reference_packet(listed, 0)["width"] == 2.0
    assert params.reference_packet(listed[1::-1], 0)["width"] == 1.0
    with pytest.raises(params.ParamsError):
        params.reference_packet(listed, 255)


# WIDTH FIT

def test_fit_width_known_answer():
    widths = {code: width(code) for code in (0, 128, 255)}
    cv, delay, residual = params.fit_width(widths, RAMP)
    assert cv == pytest.approx(CV, rel=1e-9)
    assert delay == pytest.approx(TD, rel=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-15)


def test_fit_width_residual_is_the_largest_either_way():
    # four codes, so that the worst point can move with the planted error
    codes = (0, 64, 128, 255)
    worst = []
    for large, small in ((64, 128), (128, 64)):
        widths = {code: width(code) for code in codes}
        widths[large] += 1e-9
        widths[small] -= 0.3e-9
        x = [1.0 / ramp_current(code) for code in codes]
        w = [widths[code] for code in codes]
        slope, offset = np.polyfit(x, w, 1)
        errors = [abs(wi - (slope * xi + offset)) for xi, wi in zip(x, w)]
        _, _, residual = params.fit_width(widths, RAMP)
        assert residual == pytest.approx(max(errors), rel=1e-6)
        worst.append(codes[int(np.argmax(errors))])
    assert worst == [64, 128]


def test_fit_width_needs_three_codes():
    with pytest.raises(params.ParamsError):
        params.fit_width({0: width(0), 255: width(255)}, RAMP)


def test_fit_width_garbled_fails():
    with pytest.raises(params.ParamsError):
        params.fit_width({0: width(0), 128: -width(128), 255: width(255)}, RAMP)


# COMPARATOR DELAY AND INTEGRATOR CAPACITANCE

def test_comparator_delay_both_directions():
    table = packet_data()
    time, supply = table["time"], table["supply"]
    level = table["int"] - table["vref"]
    delay, slope = params.comparator_delay(time, level, table["trig"], supply, FALL, True, 36.25e-6, 38.9e-6)
    assert delay == pytest.approx(DELAY_FALL, abs=0.1e-9)
    assert slope == pytest.approx(-0.2e6, rel=1e-3)
    delay, slope = params.comparator_delay(time, level, table["trig"], supply, RISE, False, 36.25e-6, 38.9e-6)
    assert delay == pytest.approx(DELAY_RISE, abs=0.1e-9)
    assert slope == pytest.approx(0.2e6, rel=1e-3)


def test_comparator_delay_wrong_threshold_moves_it():
    table = packet_data()
    level = table["int"] - table["vref"]
    delay, _ = params.comparator_delay(table["time"], level, table["trig"], table["supply"],
                                       FALL + 2e-3, True, 36.25e-6, 38.9e-6)
    assert delay == pytest.approx(DELAY_FALL + 10e-9, abs=0.1e-9)


def test_comparator_delay_needs_one_edge():
    table = packet_data()
    level = table["int"] - table["vref"]
    flat = np.zeros_like(table["time"])
    with pytest.raises(params.ParamsError):
        params.comparator_delay(table["time"], level, flat, table["supply"], FALL, True, 36.25e-6, 38.9e-6)


def test_comparator_edge_before_threshold_fails():
    table = packet_data()
    level = table["int"] - table["vref"]
    with pytest.raises(params.ParamsError):
        params.comparator_delay(table["time"], level, table["trig"], table["supply"], -0.04, True,
                                36.25e-6, 38.9e-6)


def test_integrator_capacitance_known_answer():
    table = packet_data()
    assert params.integrator_capacitance(table, IDLE) == pytest.approx(C_INT, rel=1e-3)


def test_integrator_capacitance_sign():
    table = packet_data()
    table["isum"] = 2 * IDLE - table["isum"]
    with pytest.raises(params.ParamsError):
        params.integrator_capacitance(table, IDLE)


def test_packet_parameters_known_answers():
    values = params.packet_parameters(packet_data(), RAMP)
    assert values["cv_c"] == pytest.approx(CV, rel=1e-4)
    assert values["t_d_s"] == pytest.approx(TD, rel=1e-3)
    assert values["i0_a"] == pytest.approx(I0, rel=1e-5)
    assert values["q_ref_c"] == pytest.approx(I0 * width(128), rel=1e-5)
    assert values["comp_delay_s"] == pytest.approx(DELAY_FALL, abs=0.1e-9)
    assert values["c_int_f"] == pytest.approx(C_INT, rel=1e-3)


# TRIM DAC

def test_dac_currents_known_answer(tmp_path):
    segments, bits = ideal()
    segments = list(segments)
    segments[2] *= 1.01
    for sign in (-1.0, 1.0):
        dac_table(tmp_path, segments, bits, sign=sign)
        values, built = params.dac_currents(wave.read_table(tmp_path / "dac.dat"))
        assert values["base"] == pytest.approx(BASE, rel=1e-9)
        assert values["segments"] == pytest.approx(segments, rel=1e-9)
        assert values["bits"] == pytest.approx(bits, rel=1e-9)
        assert built[96] == pytest.approx(current(96, segments, bits), rel=1e-9)


def test_dac_currents_dead_bias_fails(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits)
    table = wave.read_table(tmp_path / "dac.dat")
    table["iout"] = 0.01 * table["iout"]
    with pytest.raises(params.ParamsError):
        params.dac_currents(table)


def test_dac_currents_not_adding_fail(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits, code255=2 * current(255, segments, bits))
    with pytest.raises(wave.MeasureError):
        params.dac_currents(wave.read_table(tmp_path / "dac.dat"))


# FILE, FIGURES AND RUNNING

def parameter_set():
    dac = {"base": BASE, "segments": list(ideal()[0]), "bits": list(ideal()[1])}
    loop = {"r_in_ohm": R_IN, "r_cal_ohm": R_CAL, "vos_ch0_v": VOS[0], "vos_ch1_v": VOS[1],
            "i_leak_a": LEAK}
    packet = params.packet_parameters(packet_data(), RAMP)
    return loop, dac, packet


def test_parameter_lines_names_and_values():
    loop, dac, packet = parameter_set()
    lines = [line for line in params.parameter_lines(loop, dac, packet, "tt", "") if not line.startswith("#")]
    pairs = [line.split() for line in lines]
    assert all(len(pair) == 2 for pair in pairs)
    names = [name for name, _ in pairs]
    values = {name: float(value) for name, value in pairs}
    assert names[:6] == ["r_in_ohm", "r_cal_ohm", "vos_ch0_v", "vos_ch1_v", "i_leak_a", "i_dac_base_a"]
    assert names[6:13] == [f"i_dac_seg{k}_a" for k in range(1, 8)]
    assert names[13:18] == [f"i_dac_bit{j}_a" for j in range(5)]
    assert values["rate_points"] == 4
    assert names[-6:] == ["q_ref_c", "comp_delay_s", "comp_hyst_v", "comp_vth_v", "c_int_f", "vref_v"]
    assert values["comp_hyst_v"] == pytest.approx(RISE - FALL, abs=0.5e-3)
    assert values["comp_vth_v"] == pytest.approx(0.5 * (RISE + FALL), abs=0.25e-3)
    assert values["rate_q_rel_1"] == pytest.approx(1.0)
    assert values["vref_v"] == 0.8


def test_half_scale_frequency_known_answer():
    loop, _, packet = parameter_set()
    expected = ((1.0 - VOS[0]) / (R_IN + 1e3) + LEAK) / packet["q_ref_c"]
    assert params.half_scale_frequency(loop, packet) == pytest.approx(expected, rel=1e-12)


def test_log_failures():
    text = "Note: Starting dynamic gmin stepping\nWarning: singular matrix: check node x\n"
    assert params.log_failures(text) == []
    assert len(params.log_failures(text + "Error: Transient op failed, timestep too small\n")) == 1
    assert len(params.log_failures("Warning from checkvalid: vector v(q) is not available\n")) == 1


def test_deck_text_holds_header_netlist_and_body():
    text = params.deck_text("packet", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert os.path.join(params.ROOT, "spice", "oneshot.spice") in text
    assert "core.spice" not in text
    assert "Xcore" in text and text.rstrip().endswith(".end")


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(params.ParamsError):
        params.environment()
    assert params.main(["params", "out.params"]) == 1
    assert params.main(["params"]) == 2


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read_table(tmp_path / "packet.dat")
    write_table(tmp_path / "packet.dat", {"time": [0.0, 1e-9, 2e-9], "q": [0.0, 1.0, 0.0]})
    with pytest.raises(wave.MeasureError):
        params.packets(wave.read_table(tmp_path / "packet.dat"))
