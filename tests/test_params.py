import os
import subprocess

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
# FOUT on VDDD after Q: rises FOUT_RISE after Q rises, falls FOUT_FALL after Q falls
VDDD = 1.2
FOUT_RISE, FOUT_FALL = 1.3e-9, 2.9e-9


def ramp_current(code):
    segments, bits = ideal()
    return current(code, segments, bits)


def width(code):
    return CV / ramp_current(code) + TD


INT_TIMES = [0, 3e-6, 3.5e-6, 18.5e-6, 33.5e-6, 34e-6, 35e-6, 35.8e-6, 36.1e-6, 36.9e-6, 1.0]
INT_LEVELS = [0.3, 0.3, 0.015, -0.015, 0.015, 0.3, 0.3, -0.1, -0.1, 0.3, 0.3]
FAST_SLOPE = 0.5e6
# TRIG held high after the last packet (code 255): the one-shot restarts RESTART after it
RESTART = 87.7e-9
STOP = 62.3e-6


def int_level(time):
    """INT less VREF: a 2 mV/us ramp from 15 mV to -15 mV and back, then a 0.5 V/us one."""
    return np.interp(time, INT_TIMES, INT_LEVELS)


def restart_pulses(gap=RESTART, count=1):
    """(start, end) of the packets at code 255 that follow the last one, each `gap` after the
    one before."""
    found, end = [], STARTS[-1] + width(CODES[-1])
    for _ in range(count):
        found.append((end + gap, end + gap + width(255)))
        end = found[-1][1]
    return found


def packet_data(starts=STARTS, codes=CODES, charges=None, fall=FALL, rise=RISE, stop=STOP,
                restarts=None, fout_rise=FOUT_RISE, fout_fall=FOUT_FALL):
    """A packet.dat as the deck writes it, with known widths, charges and comparator edges.

    On the slow ramp TRIG switches where the input crosses fall and rise; on the fast ramp
    DELAY_FALL and DELAY_RISE later. The restart window holds `restarts` (by default the
    packet of restart_pulses when the run reaches STOP, else none).
    """
    if restarts is None:
        restarts = restart_pulses() if stop >= STOP else []
    slow_fall = 3.5e-6 + (0.015 - fall) / 2e3
    slow_rise = 18.5e-6 + (rise + 0.015) / 2e3
    fast_fall = 35e-6 + (0.3 - fall) / FAST_SLOPE
    fast_rise = 36.1e-6 + (rise + 0.1) / FAST_SLOPE
    ends = [start + width(code) for start, code in zip(starts, codes)]
    events = list(starts) + ends + INT_TIMES[1:-1] + [
        slow_fall, slow_rise, fast_fall, fast_rise, fast_fall + DELAY_FALL, fast_rise + DELAY_RISE, 2e-6]
    events += [instant for pulse in restarts for instant in pulse]
    events += [start + fout_rise for start in starts] + [end + fout_fall for end in ends]
    time = grid(events, stop)
    supply = VDD * np.clip(time / 2e-6, 0, 1)
    q = np.zeros_like(time)
    fout = np.zeros_like(time)
    isum = np.full_like(time, IDLE)
    for number, (start, end) in enumerate(zip(starts, ends)):
        shape = trapezoid(time, start, end)
        q += VDD * shape
        fout += VDDD * trapezoid(time, start + fout_rise, end + fout_fall, edge=1e-9)
        scale = 1.0 if charges is None else charges[number] / (I0 * (end - start))
        isum -= I0 * scale * shape
    for start, end in restarts:
        shape = trapezoid(time, start, end)
        q += VDD * shape
        fout += VDDD * trapezoid(time, start + fout_rise, end + fout_fall, edge=1e-9)
        isum -= I0 * shape
    # INT ramps through C_int into the held SUM
    isum += C_INT * np.gradient(int_level(time), time)
    trig = VDD * (trapezoid(time, slow_fall, slow_rise)
                  + trapezoid(time, fast_fall + DELAY_FALL, fast_rise + DELAY_RISE))
    win = np.zeros_like(time)
    restart_window = 60.9e-6 if restarts else stop - 0.4e-6
    for number, first, last in ((3, 3.6e-6, 18.4e-6), (4, 18.6e-6, 33.4e-6), (2, 35.04e-6, 35.44e-6),
                                (5, 35.46e-6, 37.1e-6), (1, 39.5e-6, 43.5e-6),
                                (6, restart_window, stop)):
        win[(time >= first) & (time <= last)] = number
    table = {"time": time, "q": q, "isum": isum, "int": 0.8 + int_level(time),
             "vref": np.full_like(time, 0.8), "trig": trig, "supply": supply, "win": win,
             "fout": fout, "supply_out": VDDD * np.clip(time / 2e-6, 0, 1)}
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
# leakage into SUM by path selected and chopper state, and the steps that read it
LEAK = {("in", 0): 3e-10, ("in", 1): 3.3e-10, ("cal", 0): 2.1e-10, ("cal", 1): 2.6e-10}
LEAK_STEPS = {("in", 0): 10, ("in", 1): 100, ("cal", 1): 130, ("cal", 0): 160}


def loop_data(swap_paths=False, points=None, leak=LEAK):
    """A loop.dat as the deck writes it, with known offsets, paths and leakage."""
    steps = np.arange(0, 161, dtype=float)
    offset = np.full_like(steps, VOS[0])
    offset[90:150] = VOS[1]
    vin = np.full_like(steps, 1.0)
    vcal = np.full_like(steps, 1.5)
    iin = vin / (R_IN + 1e3)
    ical = np.zeros_like(steps)
    into = np.zeros_like(steps)
    # leakage steps: the selected pin at the reference, the loop takes its path's offset
    # current and the leakage
    for (path, state), step in LEAK_STEPS.items():
        into[step] = leak[(path, state)]
        if path == "in":
            vin[step], iin[step] = -offset[step], -offset[step] / R_IN
        else:
            vin[step], iin[step] = 0.0, 0.0
            vcal[step], ical[step] = -offset[step], -offset[step] / R_CAL
    vin[30], vcal[30] = 1.5 * R_IN / (R_IN + 1e3), 0.0
    iin[30] = 1.5 / (R_IN + 1e3)
    vin[60], vcal[60] = 0.0, 1.5 * R_CAL / (R_CAL + 1e3)
    iin[60], ical[60] = 0.0, 1.5 / (R_CAL + 1e3)
    if swap_paths:
        iin[30], ical[60] = vin[30] / R_CAL, vcal[60] / R_IN
    iloop = -(iin + ical + into)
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


def test_comparator_delay_off_the_half_scale_slope_fails(monkeypatch):
    # the same deck read at another slope: 0.2 V/us, where the delay is longer
    monkeypatch.setattr(params, "HALF_SCALE_SLOPE_V_PER_S", 0.2e6)
    with pytest.raises(params.ParamsError):
        params.comparator_parameters(packet_data())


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
    for (path, state), leak in LEAK.items():
        assert values[f"i_leak_{path}_ch{state}_a"] == pytest.approx(leak, rel=1e-6)


def test_leakage_by_state_in_both_orders():
    # unequal leakages keep their path and chopper state whichever is larger
    swapped = {("in", 0): LEAK[("cal", 1)], ("in", 1): LEAK[("cal", 0)],
               ("cal", 0): LEAK[("in", 1)], ("cal", 1): LEAK[("in", 0)]}
    for leak in (LEAK, swapped):
        values = params.loop_parameters(loop_data(leak=leak))
        for (path, state), expected in leak.items():
            assert values[f"i_leak_{path}_ch{state}_a"] == pytest.approx(expected, rel=1e-6)


def test_leakage_step_with_its_pin_driven_fails():
    table = loop_data()
    table["vcal"][130] = 1.5
    with pytest.raises(params.ParamsError):
        params.loop_parameters(table)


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


# RESTARTS

def test_restart_gap_known_answer():
    assert params.restart_gap(packet_data()) == pytest.approx(RESTART, rel=1e-6)
    longer = packet_data(stop=63e-6, restarts=restart_pulses(gap=2.5 * RESTART, count=2))
    assert params.restart_gap(longer) == pytest.approx(2.5 * RESTART, rel=1e-6)


def test_restarts_leave_the_packet_list_alone():
    # back-to-back packets closer than the charge windows are not charge packets
    listed, _ = params.packets(packet_data())
    assert [item["code"] for item in listed] == CODES


def test_no_restart_fails():
    table = packet_data()
    table["q"] = np.where(table["time"] > 60.9e-6 + 0.1e-6, 0.0, table["q"])
    with pytest.raises(params.ParamsError):
        params.restart_gap(table)


def test_one_shot_that_waits_for_a_new_trigger_fails():
    with pytest.raises(params.ParamsError):
        params.restart_gap(packet_data(stop=64e-6, restarts=restart_pulses(gap=1.2e-6)))


# COMPARATOR DELAY AND INTEGRATOR CAPACITANCE

def test_comparator_delay_both_directions():
    table = packet_data()
    time, supply = table["time"], table["supply"]
    level = table["int"] - table["vref"]
    delay, slope = params.comparator_delay(time, level, table["trig"], supply, FALL, True, 35.46e-6, 37.1e-6)
    assert delay == pytest.approx(DELAY_FALL, abs=0.1e-9)
    assert slope == pytest.approx(-FAST_SLOPE, rel=1e-3)
    delay, slope = params.comparator_delay(time, level, table["trig"], supply, RISE, False, 35.46e-6, 37.1e-6)
    assert delay == pytest.approx(DELAY_RISE, abs=0.1e-9)
    assert slope == pytest.approx(FAST_SLOPE, rel=1e-3)


def test_comparator_delay_wrong_threshold_moves_it():
    table = packet_data()
    level = table["int"] - table["vref"]
    delay, _ = params.comparator_delay(table["time"], level, table["trig"], table["supply"],
                                       FALL + 2e-3, True, 35.46e-6, 37.1e-6)
    # 2 mV at 0.5 V/us is 4 ns
    assert delay == pytest.approx(DELAY_FALL + 4e-9, abs=0.1e-9)


def test_comparator_delay_needs_one_edge():
    table = packet_data()
    level = table["int"] - table["vref"]
    flat = np.zeros_like(table["time"])
    with pytest.raises(params.ParamsError):
        params.comparator_delay(table["time"], level, flat, table["supply"], FALL, True, 35.46e-6, 37.1e-6)


def test_comparator_edge_before_threshold_fails():
    table = packet_data()
    level = table["int"] - table["vref"]
    with pytest.raises(params.ParamsError):
        params.comparator_delay(table["time"], level, table["trig"], table["supply"], -0.08, True,
                                35.46e-6, 37.1e-6)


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


# OUTPUT SHIFTER

def q_and_fout(pulses, delays, stop=4e-6, edge=1e-9):
    """Time, and FOUT on VDDD after each Q pulse (start, end) with its (rise, fall) delay."""
    events = [instant for (start, end), (rise, fall) in zip(pulses, delays)
              for instant in (start, end, start + rise, end + fall)]
    time = grid(events, stop)
    fout = sum(VDDD * trapezoid(time, start + rise, end + fall, edge=edge)
               for (start, end), (rise, fall) in zip(pulses, delays))
    return time, fout, np.full_like(time, VDDD)


PULSES = [(1e-6, 1.5e-6), (2e-6, 2.3e-6)]


def test_fout_delays_known_answers():
    delays = [(1.2e-9, 3.1e-9), (1.6e-9, 2.4e-9)]
    time, fout, vddd = q_and_fout(PULSES, delays)
    found = params.fout_delays(time, fout, vddd, PULSES)
    assert np.array(found) == pytest.approx(np.array(delays), abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(1.3e-9, 2.9e-9), (2.9e-9, 1.3e-9)])
def test_fout_skew_known_answer_both_signs(rise, fall):
    values = params.fout_parameters(packet_data(fout_rise=rise, fout_fall=fall),
                                    params.packets(packet_data())[0])
    # a swapped edge reads -1.6 ns, a factor of 2 3.2 ns
    assert values["fout_skew_s"] == pytest.approx(fall - rise, abs=2e-12)
    assert values["fout_rise_delay_s"] == pytest.approx(rise, abs=2e-12)
    assert values["fout_fall_delay_s"] == pytest.approx(fall, abs=2e-12)
    assert values["fout_skew_spread_s"] == pytest.approx(0.0, abs=2e-12)


def test_fout_taken_at_half_vddd_not_half_vdd():
    # FOUT swings to VDDD only: at half VDD it would never switch
    time, fout, vddd = q_and_fout(PULSES, [(1.2e-9, 3.1e-9)] * 2, edge=4e-9)
    found = params.fout_delays(time, fout, vddd, PULSES)
    assert found[0] == pytest.approx((1.2e-9, 3.1e-9), abs=1e-12)


def test_fout_inverted_fails():
    time, fout, vddd = q_and_fout(PULSES, [(1.2e-9, 3.1e-9)] * 2)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, VDDD - fout, vddd, PULSES)


def test_fout_too_late_or_stuck_fails():
    time, fout, vddd = q_and_fout(PULSES, [(1.2e-9, 30e-9)] * 2)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, fout, vddd, PULSES)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, np.zeros_like(time), vddd, PULSES)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, fout, np.zeros_like(time), PULSES)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, fout, vddd, [])


def test_fout_merged_pulses_fail():
    # FOUT still high from the first Q pulse when the second starts
    pulses = [(1e-6, 1.5e-6), (1.501e-6, 1.8e-6)]
    time, fout, vddd = q_and_fout(pulses, [(1.2e-9, 3.1e-9)] * 2)
    with pytest.raises(params.ParamsError):
        params.fout_delays(time, fout, vddd, pulses)


def test_fout_missing_column_fails():
    table = packet_data()
    del table["fout"]
    with pytest.raises(wave.MeasureError):
        params.packet_parameters(table, RAMP)


def test_fout_garbled_data_file_fails(tmp_path):
    table = packet_data()
    write_table(tmp_path / "packet.dat", table)
    text = (tmp_path / "packet.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "packet.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(wave.MeasureError):
        wave.read_table(tmp_path / "packet.dat")


# PERIOD JITTER

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-4 trtol=1 klu
.temp 27
.param vdd=3.3
"""


def test_noise_header_drops_klu_alone():
    text = params.noise_header(HEADER)
    assert ".option seed=1 method=gear reltol=1e-4 trtol=1" in text
    assert "klu" not in text.lower()
    assert ".temp 27" in text and ".param vdd=3.3" in text and ".lib /kit/cornerMOShv.lib mos_tt" in text
    # on a continuation line, in capitals, and a name that only starts with it
    text = params.noise_header(".options reltol=1e-4\n+ KLU\n.param kluge=1\n* klu in a comment\n")
    assert "KLU" not in text and ".param kluge=1" in text and "* klu in a comment" in text


def test_noise_header_of_a_mismatch_sample_is_nominal():
    sample = HEADER.replace("mos_tt", "mos_tt_mismatch") + ".lib /kit/cornerRES.lib res_wcs_mismatch\n"
    text = params.noise_header(sample)
    assert "mismatch" not in text
    assert ".lib /kit/cornerMOShv.lib mos_tt\n" in text and ".lib /kit/cornerRES.lib res_wcs\n" in text
    # a name that holds it elsewhere stays
    assert ".param mismatch_x=1" in params.noise_header(HEADER + ".param mismatch_x=1\n")


def test_noise_header_klu_elsewhere_fails():
    with pytest.raises(params.ParamsError):
        params.noise_header(HEADER + ".control\noption klu\n.endc\n")


def test_noise_deck_files_of_the_project():
    files = params.noise_deck_files("benches/noise.sp")
    assert "spice/core.spice" in files and "spice/bias.spice" in files
    assert params.NOISE_HEADER not in files
    assert params.noise_deck_files("benches/noise/rppd.sp") == []


def test_noise_deck_without_its_header_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text("title\n.include spice/core.spice\n.end\n")
    with pytest.raises(params.ParamsError):
        params.noise_deck_files(str(deck))


def test_run_key_follows_the_noise_decks(tmp_path, monkeypatch):
    header, netlist = cache_files(tmp_path, monkeypatch)
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    deck = tmp_path / "noise.sp"
    deck.write_text(f"title\n.include corner.inc\n.include {cell}\n.end\n")
    monkeypatch.setattr(params, "NOISE_DECKS", (str(deck),))
    first = params.run_key(header, netlist)
    cell.write_text(".subckt cell a b\nR1 a b 2k\n.ends\n")
    assert params.run_key(header, netlist) != first


def test_run_noise_failed_ngspice_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)

    def run(command, cwd, stdout, **kwargs):
        stdout.write("Error: no such vector\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(params.subprocess, "run", run)
    with pytest.raises(params.ParamsError, match="noise"):
        params.run_noise(str(tmp_path), str(header))
    written = (tmp_path / params.NOISE_FOLDER / params.NOISE_HEADER).read_text()
    assert "klu" not in written and ".temp 27" in written
    assert os.path.isdir(tmp_path / params.NOISE_FOLDER / "spice")


def test_run_noise_without_its_raw_files_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)

    def run(command, cwd, stdout, **kwargs):
        stdout.write("Note: no trouble\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(params.subprocess, "run", run)
    with pytest.raises(params.ParamsError, match="noise"):
        params.run_noise(str(tmp_path), str(header))


def rows(*ppm):
    return [{"vin_v": vin, "period_jitter_ppm": value} for vin, value in zip((0.2, 1.0, 2.0), ppm)]


def test_period_jitter_takes_the_smallest_in_either_order():
    assert params.period_jitter_rel(rows(299.1, 268.0, 263.6)) == pytest.approx(263.6e-6, rel=1e-12)
    assert params.period_jitter_rel(rows(263.6, 268.0, 299.1)) == pytest.approx(263.6e-6, rel=1e-12)


@pytest.mark.parametrize("bad", [[], rows(299.1, None, 263.6), rows(299.1, 0.0, 263.6),
                                 rows(float("nan"), 268.0, 263.6), rows(-5.0, 268.0, 263.6)])
def test_period_jitter_missing_or_garbled_fails(bad):
    with pytest.raises(params.ParamsError):
        params.period_jitter_rel(bad)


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


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_dac_superposition_check_at_half_an_lsb(tmp_path, sign):
    segments, bits = ideal()
    built = current(255, segments, bits)
    one = (built - BASE) / 255
    for error, fails in ((0.4, False), (-0.4, False), (0.6, True), (-0.6, True)):
        dac_table(tmp_path, segments, bits, sign=sign, code255=built + error * one)
        table = wave.read_table(tmp_path / "dac.dat")
        if fails:
            with pytest.raises(wave.MeasureError):
                params.dac_currents(table)
        else:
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
            **{f"i_leak_{path}_ch{state}_a": leak for (path, state), leak in LEAK.items()}}
    packet = params.packet_parameters(packet_data(), RAMP)
    return loop, dac, packet


def test_parameter_lines_names_and_values():
    loop, dac, packet = parameter_set()
    lines = [line for line in params.parameter_lines(loop, dac, packet, "tt", "") if not line.startswith("#")]
    pairs = [line.split() for line in lines]
    assert all(len(pair) == 2 for pair in pairs)
    names = [name for name, _ in pairs]
    values = {name: float(value) for name, value in pairs}
    assert names[:4] == ["r_in_ohm", "r_cal_ohm", "vos_ch0_v", "vos_ch1_v"]
    assert names[4:8] == ["i_leak_in_ch0_a", "i_leak_in_ch1_a", "i_leak_cal_ch0_a", "i_leak_cal_ch1_a"]
    assert names[8] == "i_dac_base_a"
    assert names[9:16] == [f"i_dac_seg{k}_a" for k in range(1, 8)]
    assert names[16:21] == [f"i_dac_bit{j}_a" for j in range(5)]
    assert names[21:24] == ["cv_c", "t_d_s", "t_restart_s"]
    assert values["t_restart_s"] == pytest.approx(RESTART, rel=1e-6)
    assert values["i_leak_cal_ch1_a"] == pytest.approx(LEAK[("cal", 1)], rel=1e-6)
    assert values["rate_points"] == 4
    assert names[-6:] == ["q_ref_c", "comp_delay_s", "comp_hyst_v", "comp_vth_v", "c_int_f", "vref_v"]
    assert "period_jitter_rel" not in names
    assert values["fout_skew_s"] == pytest.approx(FOUT_FALL - FOUT_RISE, abs=2e-12)
    assert values["fout_rise_delay_s"] == pytest.approx(FOUT_RISE, abs=2e-12)
    assert values["comp_hyst_v"] == pytest.approx(RISE - FALL, abs=0.5e-3)
    assert values["comp_vth_v"] == pytest.approx(0.5 * (RISE + FALL), abs=0.25e-3)
    assert values["rate_q_rel_1"] == pytest.approx(1.0)
    assert values["vref_v"] == 0.8


def test_parameter_lines_with_jitter():
    loop, dac, packet = parameter_set()
    lines = params.parameter_lines(loop, dac, packet, "tt", "", 263.6e-6)
    name, value = lines[-1].split()
    assert name == "period_jitter_rel" and float(value) == pytest.approx(263.6e-6, rel=1e-9)
    assert sum(line.startswith("period_jitter_rel ") for line in lines) == 1


def test_half_scale_frequency_known_answer():
    loop, _, packet = parameter_set()
    expected = ((1.0 - VOS[0]) / (R_IN + 1e3) + LEAK[("in", 0)]) / packet["q_ref_c"]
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
    assert "oneshot.spice" not in text and "core.spice" not in text
    assert "Xcore" in text and "Xoneshot" in text and text.rstrip().endswith(".end")


def test_deck_text_second_start_leaves_out_the_nodeset():
    first = params.deck_text("loop", "/run/header.spice", "/run/cells.spice")
    second = params.deck_text("loop", "/run/header.spice", "/run/cells.spice", start=1)
    assert any(line.startswith(".nodeset") for line in first.splitlines())
    assert not any(line.startswith(".nodeset") for line in second.splitlines())
    assert "Newton's start 2" in second
    # the packet deck has no .nodeset to leave out: a second start of it cannot be written
    with pytest.raises(params.ParamsError):
        params.deck_text("packet", "/run/header.spice", "/run/cells.spice", start=1)


RAILED = "railed"
OP_FAILED_LOG = ("Warning: source stepping failed\n"
                 "Error: The operating point could not be simulated successfully.\n")


def fake_ngspice(monkeypatch, outcomes, decks):
    """Stand in for ngspice: each call writes the next log of `outcomes` (None: a good run
    that writes loop.dat) and records the deck it was given."""
    calls = iter(outcomes)

    def run(command, cwd, stdout, **kwargs):
        with open(command[-1]) as handle:
            decks.append(handle.read())
        outcome = next(calls)
        if outcome in (None, RAILED):
            # steps 0 and 90 are the chopper states' offsets; a railed point holds INT at 7 mV
            level = 0.007 if outcome == RAILED else 1.3
            stdout.write("Note: no trouble\n")
            write_table(os.path.join(cwd, "loop.dat"),
                        {"step": [0.0, 1.0, 90.0], "offset": [1e-3, 2e-3, 3e-3],
                         "otabias": [0.98, 0.98, 0.98], "int": [level, level, level]})
            return subprocess.CompletedProcess(command, 0)
        stdout.write(outcome)
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(params.subprocess, "run", run)


def test_run_deck_tries_the_next_start_after_a_failed_operating_point(tmp_path, monkeypatch):
    decks = []
    fake_ngspice(monkeypatch, [OP_FAILED_LOG, None], decks)
    table, _ = params.run_deck("loop", str(tmp_path), "/run/header.spice", "/run/cells.spice")
    assert len(decks) == 2
    assert ".nodeset" in decks[0] and "\n.nodeset" not in decks[1]
    assert wave.column(table, "offset")[1] == pytest.approx(2e-3)
    assert (tmp_path / "loop_start1.log").exists()


def test_run_deck_fails_when_every_start_fails(tmp_path, monkeypatch):
    decks = []
    fake_ngspice(monkeypatch, [OP_FAILED_LOG, OP_FAILED_LOG], decks)
    with pytest.raises(params.ParamsError, match="no operating point"):
        params.run_deck("loop", str(tmp_path), "/run/header.spice", "/run/cells.spice")
    assert len(decks) == 2


def test_run_deck_other_failure_is_not_retried(tmp_path, monkeypatch):
    decks = []
    fake_ngspice(monkeypatch, ["Error: no such vector v(seq)\n", None], decks)
    with pytest.raises(params.ParamsError):
        params.run_deck("loop", str(tmp_path), "/run/header.spice", "/run/cells.spice")
    assert len(decks) == 1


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


# REUSE OF AN IDENTICAL RUN'S SET

def cache_files(tmp_path, monkeypatch, netlist_text="X1 a b c cell\n", seed="3"):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    return str(header), str(netlist)


def test_run_key_follows_the_cells_and_seed_not_comments(tmp_path, monkeypatch):
    header, netlist = cache_files(tmp_path, monkeypatch, "* The cells of bench cal\nX1 a b c cell\n")
    first = params.run_key(header, netlist)
    cache_files(tmp_path, monkeypatch, "* The cells of bench agree\nX1 a b c cell\n")
    assert params.run_key(header, netlist) == first
    cache_files(tmp_path, monkeypatch, "* The cells of bench agree\nX1 a b d cell\n")
    assert params.run_key(header, netlist) != first
    cache_files(tmp_path, monkeypatch, "* The cells of bench cal\nX1 a b c cell\n", seed="4")
    assert params.run_key(header, netlist) != first


def test_main_reuses_a_stored_set_without_running(tmp_path, monkeypatch, capsys):
    header, netlist = cache_files(tmp_path, monkeypatch)
    monkeypatch.setattr(params, "CACHE", str(tmp_path / "cache"))
    os.makedirs(tmp_path / "cache")
    store = os.path.join(str(tmp_path / "cache"), params.run_key(header, netlist))
    with open(store + ".params", "w") as handle:
        handle.write("r_in_ohm 400000\n")
    with open(store + ".figures", "w") as handle:
        handle.write("r_in_kohm = 400\ncpu_loop_s = 50\ncpu_s = 150\n")

    def no_run(*args, **kwargs):
        raise AssertionError("a deck ran although its set was stored")

    monkeypatch.setattr(params, "run_deck", no_run)
    target = tmp_path / "model.params"
    assert params.main(["params", str(target)]) == 0
    assert target.read_text() == "r_in_ohm 400000\n"
    out = capsys.readouterr().out
    assert "r_in_kohm = 400" in out and "reused = 1" in out and "cpu_" not in out


def test_main_with_a_partial_store_runs_the_decks(tmp_path, monkeypatch):
    header, netlist = cache_files(tmp_path, monkeypatch)
    monkeypatch.setattr(params, "CACHE", str(tmp_path / "cache"))
    os.makedirs(tmp_path / "cache")
    store = os.path.join(str(tmp_path / "cache"), params.run_key(header, netlist))
    with open(store + ".params", "w") as handle:
        handle.write("r_in_ohm 400000\n")
    ran = []

    def failing_run(name, *args):
        ran.append(name)
        raise params.ParamsError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(params, "run_deck", failing_run)
    assert params.main(["params", str(tmp_path / "model.params")]) == 1
    assert ran == ["dac"]
    assert not (tmp_path / "model.params").exists()


def test_dac_deck_takes_the_trim_dac_as_a_schematic():
    # the extracted one-shot holds the DAC flattened, so the DAC deck includes its schematic
    text = params.deck_text("dac", "/run/header.spice", "/run/cells.spice")
    assert os.path.join(params.ROOT, "spice", "trimdac.spice") in text
    assert os.path.join(params.ROOT, "spice", "oneshot_wires.spice") in text
    assert "trimdac_wired" in text


def test_run_deck_tries_the_next_start_after_a_railed_integrator(tmp_path, monkeypatch):
    # a point that converges with the integrator at a rail is not the working state
    decks = []
    fake_ngspice(monkeypatch, [RAILED, None], decks)
    table, _ = params.run_deck("loop", str(tmp_path), "/run/header.spice", "/run/cells.spice")
    assert len(decks) == 2 and "\n.nodeset" not in decks[1]
    assert wave.column(table, "int")[0] == pytest.approx(1.3)
    decks.clear()
    fake_ngspice(monkeypatch, [RAILED, RAILED], decks)
    with pytest.raises(params.ParamsError, match="no operating point"):
        params.run_deck("loop", str(tmp_path), "/run/header.spice", "/run/cells.spice")


def test_state_failure_judges_only_the_loop_deck():
    good = {"step": np.array([0.0, 90.0]), "otabias": np.array([0.98, 0.98]),
            "int": np.array([1.3, 1.2])}
    assert params.state_failure("loop", good) is None
    assert params.state_failure("packet", {}) is None
    off = dict(good, otabias=np.array([0.98, 0.1]))
    assert "OTA bias" in params.state_failure("loop", off)
    high = dict(good, int=np.array([1.3, 2.9]))
    assert "chopper state 1" in params.state_failure("loop", high)
