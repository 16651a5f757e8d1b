import math
import os

import numpy as np
import pytest

from meas import post, wave
from tables import write_table


def square(freq, duty, stop, step=2e-9, phase=0.3, swing=1.2, edge=2e-9):
    """A trapezoid pulse train with finite edges, sampled unevenly."""
    time = np.cumsum(np.full(int(stop / step), step) * (1 + 0.3 * np.sin(np.arange(int(stop / step)))))
    position = (time * freq + phase) % 1.0
    period = 1.0 / freq
    rise = np.clip(position * period / edge, 0, 1)
    fall = np.clip((duty * period + edge - position * period) / edge, 0, 1)
    return time, swing * np.minimum(rise, fall)


# FREQUENCY

def test_frequency_known_answer():
    time, signal = square(489e3, 0.25, 30e-6)
    f, edges = wave.frequency(time, signal)
    assert f == pytest.approx(489e3, rel=1e-4)
    assert len(edges) >= 10


def test_frequency_independent_of_duty_and_edge():
    for duty in (0.2, 0.5, 0.8):
        time, signal = square(1.0e6, duty, 12e-6)
        assert wave.frequency(time, signal)[0] == pytest.approx(1.0e6, rel=1e-4)


def test_frequency_needs_whole_periods():
    time, signal = square(100e3, 0.5, 15e-6)
    with pytest.raises(wave.MeasureError):
        wave.frequency(time, signal)


def test_flat_signal_fails():
    with pytest.raises(wave.MeasureError):
        wave.frequency(np.linspace(0, 1e-6, 50), np.zeros(50))


# FILES

def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read_table(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time fout\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(wave.MeasureError):
        wave.read_table(bad)
    short = tmp_path / "short.dat"
    short.write_text("time fout win\n0 0 1\n1e-9 1\n2e-9 1 1\n")
    with pytest.raises(wave.MeasureError):
        wave.read_table(short)


def test_missing_column_fails(tmp_path):
    time, signal = square(500e3, 0.5, 10e-6)
    write_table(tmp_path / "tran.dat", {"time": time, "fout": signal})
    assert post.main(["post", "half", str(tmp_path)]) == 1


def test_half_figure(tmp_path, capsys):
    time, signal = square(492e3, 0.26, 12e-6)
    win = np.where(time > 3e-6, 1.0, 0.0)
    write_table(tmp_path / "tran.dat", {"time": time, "fout": signal, "win": win})
    assert post.main(["post", "half", str(tmp_path)]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("f_khz = ")
    assert float(line.split("=")[1]) == pytest.approx(492.0, rel=1e-4)


def test_windows_are_kept_apart(tmp_path, capsys):
    # two frequencies in two windows; settling samples (win 0) are never counted
    t1, s1 = square(200e3, 0.3, 40e-6)
    t2, s2 = square(300e3, 0.3, 40e-6)
    time = np.concatenate([t1, t2 + t1[-1] + 1e-9])
    signal = np.concatenate([s1, s2])
    win = np.concatenate([np.where(t1 > 5e-6, 2.0, 0.0), np.where(t2 > 5e-6, 1.0, 0.0)])
    table = {"time": time, "fout": signal, "win": win}
    assert wave.window_frequency(table, 2)[0] == pytest.approx(200e3, rel=1e-4)
    assert wave.window_frequency(table, 1)[0] == pytest.approx(300e3, rel=1e-4)


def test_stray_edge_samples_leave_the_window(tmp_path):
    # a window signal falling from 5 to 0 passes 4 on the way: that one sample, far from
    # window 4 itself, must not join it
    t1, s1 = square(500e3, 0.3, 20e-6)
    t2, s2 = square(300e3, 0.3, 20e-6)
    time = np.concatenate([t1, t2 + t1[-1] + 1e-9])
    signal = np.concatenate([s1, s2])
    # window 4 opens on a high sample, the stray sample is a low one: joined, they would make
    # a rising crossing between them and a period of several microseconds
    opens = np.nonzero((t2 > 5e-6) & (s2 > 1.1))[0][0]
    win = np.concatenate([np.where(t1 > 5e-6, 5.0, 0.0),
                          np.where(np.arange(len(t2)) >= opens, 4.0, 0.0)])
    stray = np.nonzero((time > 12e-6) & (signal < 0.1))[0][0]
    win[stray] = 4.0
    table = {"time": time, "fout": signal, "win": win}
    assert wave.window_frequency(table, 4)[0] == pytest.approx(300e3, rel=1e-4)
    assert wave.window_frequency(table, 5)[0] == pytest.approx(500e3, rel=1e-4)


# TRANSFER

def test_endpoint_nonlinearity_known_bow():
    vin = np.array([0.2, 0.5, 1.0, 1.5, 2.0])
    f = 0.5e6 * vin
    f_bowed = f.copy()
    f_bowed[2] += 0.002 * f[-1]     # +0.2 % FS at mid scale
    assert wave.endpoint_nonlinearity(vin, f) == pytest.approx(0.0, abs=1e-9)
    assert wave.endpoint_nonlinearity(vin, f_bowed) == pytest.approx(0.2, rel=1e-6)
    # gain and offset errors are not nonlinearity
    assert wave.endpoint_nonlinearity(vin, 1.1 * f + 3e3) == pytest.approx(0.0, abs=1e-9)


def test_endpoint_nonlinearity_picks_worst_in_both_orders():
    vin = np.array([0.2, 0.5, 1.0, 1.5, 2.0])
    f = 0.5e6 * vin
    for big, small in ((1, 3), (3, 1)):
        bowed = f.copy()
        bowed[big] -= 0.003 * f[-1]
        bowed[small] += 0.001 * f[-1]
        assert wave.endpoint_nonlinearity(vin, bowed) == pytest.approx(-0.3, rel=1e-6)


def test_sensitivity_sign_and_size():
    assert wave.sensitivity_pct_per_v(1000.0, 3.0, 1006.0, 3.6) == pytest.approx(0.997, rel=1e-3)
    assert wave.sensitivity_pct_per_v(1006.0, 3.6, 1000.0, 3.0) == pytest.approx(0.997, rel=1e-3)
    assert wave.sensitivity_pct_per_v(1006.0, 3.0, 1000.0, 3.6) == pytest.approx(-0.997, rel=1e-3)


def test_trim_figures(tmp_path, capsys):
    parts, offset = [], 0.0
    for number, freq in ((1, 750e3), (2, 510e3), (3, 1000e3)):
        time, signal = square(freq, 0.4, 10e-6)
        parts.append((time + offset, signal, np.where(time > 2e-6, float(number), 0.0)))
        offset += time[-1] + 1e-9
    table = {name: np.concatenate([part[k] for part in parts])
             for k, name in enumerate(("time", "fout", "win"))}
    write_table(tmp_path / "tran.dat", table)
    assert post.main(["post", "trim", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["down_pct"]) == pytest.approx(32.0, rel=1e-3)
    assert float(figures["up_pct"]) == pytest.approx(33.333, rel=1e-3)


# POWER

def test_power_over_whole_periods():
    time, signal = square(500e3, 0.5, 12e-6)
    # 1 mW steady plus 0.4 mW while the output is high: mean 1.2 mW at half duty
    table = {"time": time, "fout": signal, "win": np.ones_like(time),
             "p": 1e-3 + 0.4e-3 * signal / signal.max()}
    assert wave.window_power(table, 1) == pytest.approx(1.2e-3, rel=2e-3)


# SETTLING

def test_settle_time_rising_and_falling():
    time = np.linspace(0, 60e-6, 6001)
    rising = 10e-6 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / 3e-6))
    expected = 10e-6 + 3e-6 * math.log(100)
    assert wave.settle_time(time, rising) == pytest.approx(expected, rel=2e-3)
    falling = 10e-6 * (1 + np.exp(-np.maximum(time - 10e-6, 0) / 3e-6))
    assert wave.settle_time(time, falling) == pytest.approx(expected, rel=2e-3)


def test_settle_time_takes_the_last_exit():
    time = np.linspace(0, 60e-6, 6001)
    current = np.full_like(time, 10e-6)
    current[time < 5e-6] = 0.0
    current[(time > 20e-6) & (time < 21e-6)] = 10.5e-6   # a late kick
    assert wave.settle_time(time, current) == pytest.approx(21e-6, abs=2e-8)


def test_dead_bias_reports_whole_run(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 601)
    write_table(tmp_path / "startup.dat", {"time": time, "ib": np.full_like(time, 1e-12),
                                           "irdac": np.full_like(time, 1e-12)})
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert "settle_us = 60\n" in capsys.readouterr().out


def startup_table(path, tau_ib, tau_irdac):
    """IBRC rises to 10 uA and IRDAC to 9.5 uA from 10 us, each with its own time constant."""
    time = np.linspace(0, 40e-6, 8001)
    rise = np.maximum(time - 10e-6, 0)
    write_table(path / "startup.dat", {"time": time,
                                       "ib": 10e-6 * (1 - np.exp(-rise / tau_ib)),
                                       "irdac": 9.5e-6 * (1 - np.exp(-rise / tau_irdac))})


def test_startup_takes_the_later_branch(tmp_path):
    # IRDAC later than IBRC, then the reverse
    startup_table(tmp_path, 1e-6, 3e-6)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(10 + 3 * math.log(100), abs=0.02)
    assert figures["settle_ibrc_us"] == pytest.approx(10 + math.log(100), abs=0.02)
    startup_table(tmp_path, 2e-6, 0.5e-6)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(10 + 2 * math.log(100), abs=0.02)
    assert figures["settle_irdac_us"] == pytest.approx(10 + 0.5 * math.log(100), abs=0.02)


def test_startup_dead_branch_reports_whole_run(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "startup.dat", {"time": time, "ib": np.full_like(time, 10e-6),
                                           "irdac": np.full_like(time, -1e-12)})
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(40)


def test_startup_missing_and_garbled(tmp_path):
    with pytest.raises(wave.MeasureError):
        post.startup(tmp_path)
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "startup.dat", {"time": time, "ib": np.full_like(time, 10e-6)})
    with pytest.raises(wave.MeasureError):
        post.startup(tmp_path)
    (tmp_path / "startup.dat").write_text("time ib irdac\n0 0 0\n1e-9 x 1e-5\n")
    with pytest.raises(wave.MeasureError):
        post.startup(tmp_path)


# LOOP GAIN

def two_pole_loop(gain, p1, p2, freq):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_poles():
    freq = np.logspace(0, 10, 401)
    loop = two_pole_loop(1e4, 1e3, 10e6, freq)
    margin, unity = wave.phase_margin(freq, loop.real, loop.imag)
    # unity near 7.86 MHz where the second pole gives 38.2 deg of lag
    assert unity == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 10e6)) +
                                   (90 - math.degrees(math.atan(unity / 1e3))), abs=0.5)


def test_phase_margin_rejects_inverted_loop():
    freq = np.logspace(0, 10, 401)
    loop = -two_pole_loop(1e4, 1e3, 10e6, freq)
    with pytest.raises(wave.MeasureError):
        wave.phase_margin(freq, loop.real, loop.imag)


def test_phase_margin_needs_crossing():
    freq = np.logspace(0, 3, 31)
    loop = two_pole_loop(1e4, 1e6, 1e7, freq)
    with pytest.raises(wave.MeasureError):
        wave.phase_margin(freq, loop.real, loop.imag)


def test_usage_errors():
    assert post.main(["post"]) == 2
    assert post.main(["post", "nokind", "/tmp"]) == 2
    saved = os.environ.pop("SIGNOFF_DIR", None)
    try:
        assert post.main(["post", "half"]) == 2
    finally:
        if saved is not None:
            os.environ["SIGNOFF_DIR"] = saved


# ONE-SHOT

def oneshot_table(path, widths=(110.3e-9, 111e-9, 110.0e-9), starts=(50e-6, 0, 80e-6),
                  retriggers=5, gap=3e-9):
    """Q pulses at 3.0, 3.3 and 3.6 V, a 100 ns ramp to 0.8 V in each, then a retrigger window.

    Each pulse of window 2 lasts 111 ns for a 100 ns ramp, so its delay is 11 ns. `starts` are
    the ramp levels (V) when Q rises in windows 1 to 3. At 9.5 us P falls `gap` before PB rises
    (both low, supply up), or with no gap PB rises first. Both are low until 0.5 us, with the
    supply still below its range, which must not count.
    """
    supplies = (3.0, 3.3, 3.6)
    windows = [(1e-6, 3e-6), (4e-6, 6e-6), (7e-6, 9e-6), (10e-6, 13e-6)]
    edge, lag = 0.5e-9, 3e-9
    q_points, ramp_points, breaks = [(0, 0)], [(0, 0)], [0.0]
    level = [0.0]

    def pulse(start, width, residual):
        q_points.extend([(start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)])
        ramp_points.extend([(start + lag, residual), (start + lag + 100e-9, 0.8),
                            (start + width + 5e-9, 0.82), (start + width + 10e-9, residual)])

    for number in range(3):
        first, last = windows[number]
        for start in np.arange(first + 0.2e-6, last - 0.3e-6, 0.4e-6):
            pulse(start, widths[number], starts[number])
    first, last = windows[3]
    for start in first + 0.1e-6 + 0.2e-6 * np.arange(retriggers):
        pulse(start, 150e-9, 0.0)
    q_points.append((14e-6, 0))
    ramp_points.append((14e-6, 0))

    vdd_points = [(0, 0), (0.8e-6, 3.0), (3.5e-6, 3.0), (3.51e-6, 3.3), (6.5e-6, 3.3),
                  (6.51e-6, 3.6), (14e-6, 3.6)]
    win_points = [(0, 0)]
    for number, (first, last) in enumerate(windows, start=1):
        win_points += [(first, 0), (first + 1e-9, number), (last, number), (last + 1e-9, 0)]
    win_points.append((14e-6, 0))
    # a P pulse from 9.2 to 9.5 us; PB rises `gap` after P falls, or 1 ns before it with no gap
    fall, rise = (9.5e-6, 9.5e-6 + gap) if gap > 0 else (9.501e-6, 9.5e-6)
    p_points = [(0, 0), (9.2e-6, 0), (9.2e-6 + 0.1e-9, 1.6), (fall, 1.6), (fall + 0.1e-9, 0),
                (14e-6, 0)]
    pb_points = [(0, 0), (0.5e-6, 0), (0.6e-6, 1.6), (9.2e-6 + 1e-9, 1.6), (9.2e-6 + 1.1e-9, 0),
                 (rise, 0), (rise + 0.1e-9, 1.6), (14e-6, 1.6)]
    points = [q_points, ramp_points, vdd_points, win_points, p_points, pb_points]
    time = np.unique(np.concatenate([np.array([t for t, _ in group]) for group in points]
                                    + [np.linspace(0, 14e-6, 28001)]))

    def sample(group):
        group = sorted(group, key=lambda point: point[0])
        return np.interp(time, [t for t, _ in group], [v for _, v in group])

    vdd = sample(vdd_points)
    write_table(path / "oneshot.dat", {
        "time": time, "q": sample(q_points) * vdd, "p": sample(p_points), "pb": sample(pb_points),
        "vph": np.full(len(time), 1.6), "vdd": vdd, "vth": np.full(len(time), 0.8),
        "ramp": sample(ramp_points), "win": sample(win_points)})


def test_oneshot_figures(tmp_path):
    oneshot_table(tmp_path)
    figures = post.oneshot(tmp_path)
    assert figures["td_ns"] == pytest.approx(11.0, abs=0.01)
    assert figures["tos_ns_per_v"] == pytest.approx(0.3 / 0.6, rel=1e-3)
    assert figures["ramp_start_mv"] == pytest.approx(0.08, rel=1e-3)
    assert figures["retrig_pulses"] == 5
    assert figures["both_low_ns"] == pytest.approx(3.0, abs=0.15)


def test_oneshot_worst_in_both_orders(tmp_path):
    oneshot_table(tmp_path, widths=(110.0e-9, 111e-9, 110.3e-9), starts=(-90e-6, 0, 20e-6))
    figures = post.oneshot(tmp_path)
    assert figures["tos_ns_per_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ramp_start_mv"] == pytest.approx(0.09, rel=1e-3)


def test_oneshot_clean_edges_and_no_retrigger(tmp_path):
    oneshot_table(tmp_path, retriggers=0, gap=0)
    figures = post.oneshot(tmp_path)
    assert figures["retrig_pulses"] == 0
    assert figures["both_low_ns"] == 0


def test_oneshot_missing_and_garbled(tmp_path):
    with pytest.raises(wave.MeasureError):
        post.oneshot(tmp_path)
    oneshot_table(tmp_path)
    table = wave.read_table(tmp_path / "oneshot.dat")
    del table["ramp"]
    write_table(tmp_path / "oneshot.dat", table)
    with pytest.raises(wave.MeasureError):
        post.oneshot(tmp_path)
    (tmp_path / "oneshot.dat").write_text("time q\n0 0\n1e-9 x\n")
    with pytest.raises(wave.MeasureError):
        post.oneshot(tmp_path)


# CHOPPER TOGGLE

def chirp(f_before, f_after, toggle, stop, step=2e-9, duty=0.3, edge=2e-9, swing=1.2):
    """A pulse train whose phase runs on without a break as the frequency changes at `toggle`."""
    grid = np.arange(0, stop, step)
    time = grid + 0.3 * step * np.sin(np.arange(len(grid)))   # uneven steps, still increasing
    phase = np.where(time < toggle, f_before * time, f_before * toggle + f_after * (time - toggle))
    position = (phase + 0.3) % 1.0
    period = np.where(time < toggle, 1 / f_before, 1 / f_after)
    rise = np.clip(position * period / edge, 0, 1)
    fall = np.clip((duty * period + edge - position * period) / edge, 0, 1)
    return time, swing * np.minimum(rise, fall), phase


def test_toggle_slip_known_answer():
    time, signal, _ = chirp(490e3, 492e3, 17e-6, 26e-6)
    slip = wave.toggle_slip(time, signal, 17e-6, 8e-6, 26e-6, 490e3, 492e3)
    assert slip == pytest.approx(0.0, abs=0.01)


def test_toggle_slip_lost_and_extra_pulse():
    time, signal, phase = chirp(490e3, 492e3, 17e-6, 26e-6)
    # remove the pulse that starts in the cycle after the toggle
    cycle = np.floor(phase + 0.3)
    target = cycle[np.searchsorted(time, 17.5e-6)]
    lost = np.where(cycle == target, 0.0, signal)
    assert wave.toggle_slip(time, lost, 17e-6, 8e-6, 26e-6, 490e3, 492e3) == pytest.approx(-1.0, abs=0.02)
    # an extra narrow pulse in the middle of a low stretch
    extra = signal.copy()
    middle = (phase + 0.3) % 1.0
    extra[(cycle == target) & (middle > 0.6) & (middle < 0.7)] = 1.2
    assert wave.toggle_slip(time, extra, 17e-6, 8e-6, 26e-6, 490e3, 492e3) == pytest.approx(1.0, abs=0.02)


def test_toggle_slip_frequencies_not_swapped():
    # given the wrong way round, the two frequencies read as a slip of 50 kHz times the
    # difference of the 4 us before and the 14 us after the toggle
    time, signal, _ = chirp(450e3, 500e3, 12e-6, 26e-6)
    right = wave.toggle_slip(time, signal, 12e-6, 8e-6, 26e-6, 450e3, 500e3)
    wrong = wave.toggle_slip(time, signal, 12e-6, 8e-6, 26e-6, 500e3, 450e3)
    edges = wave.rising_crossings(time, signal, 0.6)
    edges = edges[(edges >= 8e-6) & (edges <= 26e-6)]
    assert right == pytest.approx(0.0, abs=0.01)
    assert wrong == pytest.approx(50e3 * ((edges[-1] - 12e-6) - (12e-6 - edges[0])), abs=0.01)
    assert wrong > 0.3


def test_toggle_slip_bad_input():
    time, signal, _ = chirp(490e3, 492e3, 17e-6, 26e-6)
    with pytest.raises(wave.MeasureError):
        wave.toggle_slip(time, signal, 30e-6, 8e-6, 26e-6, 490e3, 492e3)
    with pytest.raises(wave.MeasureError):
        wave.toggle_slip(time, np.zeros_like(signal), 17e-6, 8e-6, 26e-6, 490e3, 492e3)


CHOP_TOGGLES = [16.0e-6] + [24.5e-6 + 2.9e-6 * k for k in range(7)]


def chopped_train(time, toggles, f_low, f_high, duty=0.3, edge=2e-9, swing=1.2):
    """A pulse train at f_low, f_high after the first toggle, f_low after the second and so on,
    its phase running on without a break; returns the signal and the phase."""
    bounds = [0.0] + list(toggles)
    phase = np.zeros_like(time)
    accumulated = 0.0
    for number, start in enumerate(bounds):
        stop = bounds[number + 1] if number + 1 < len(bounds) else np.inf
        f = f_high if number % 2 == 1 else f_low
        inside = (time >= start) & (time < stop)
        phase[inside] = accumulated + f * (time[inside] - start)
        if np.isfinite(stop):
            accumulated += f * (stop - start)
    state = np.searchsorted(np.array(toggles), time, side="right") % 2
    period = np.where(state == 1, 1 / f_high, 1 / f_low)
    position = (phase + 0.3) % 1.0
    signal = swing * np.minimum(np.clip(position * period / edge, 0, 1),
                                np.clip((duty * period + edge - position * period) / edge, 0, 1))
    return signal, phase


def chop_table(path, lose_between=None, f_low=990e3, f_high=994e3, step=2e-9):
    """The chopper bench's data as benches/chop.sp makes it; the first pulse that starts inside
    `lose_between` (two times) is taken out."""
    grid = np.arange(0, 49.9e-6, step)
    time = grid + 0.3 * step * np.sin(np.arange(len(grid)))
    signal, phase = chopped_train(time, CHOP_TOGGLES, f_low, f_high)
    if lose_between is not None:
        edges = wave.rising_crossings(time, signal, 0.6)
        edge = edges[(edges > lose_between[0]) & (edges < lose_between[1])][0]
        cycle = np.floor(phase + 0.3)
        signal = np.where(cycle == cycle[np.searchsorted(time, edge + 1e-9)], 0.0, signal)
    win = np.zeros_like(time)
    win[(time > 8e-6) & (time < 15.5e-6)] = 1
    win[(time > 16.5e-6) & (time < 24e-6)] = 2
    win[time > 42.4e-6] = 3
    state = np.searchsorted(np.array(CHOP_TOGGLES), time, side="right") % 2
    write_table(path / "tran.dat", {"time": time, "fout": signal, "win": win,
                                    "chop": 1.2 * state.astype(float)})


def test_chop_figures(tmp_path):
    chop_table(tmp_path)
    figures = post.chop(tmp_path)
    assert figures["slip_cycles"] == pytest.approx(0.0, abs=0.01)
    assert figures["slip_mean_cycles"] == pytest.approx(0.0, abs=0.002)
    assert figures["toggles"] == 7
    assert figures["f_low_khz"] == pytest.approx(990.0, rel=1e-4)
    assert figures["f_high_khz"] == pytest.approx(994.0, rel=1e-4)
    assert figures["offset_share_pct"] == pytest.approx(100 * (994 / 990 - 1), abs=0.02)


def test_chop_lost_pulse_on_the_rise_and_in_the_stretch(tmp_path):
    # a pulse lost next to the single rise is its slip alone; one lost in the stretch is
    # shared by its seven toggles
    chop_table(tmp_path, lose_between=(15.5e-6, 16.5e-6))
    figures = post.chop(tmp_path)
    assert figures["slip_rise_cycles"] == pytest.approx(-1.0, abs=0.02)
    assert figures["slip_mean_cycles"] == pytest.approx(0.0, abs=0.002)
    assert figures["slip_cycles"] == pytest.approx(1.0, abs=0.02)
    chop_table(tmp_path, lose_between=(31.0e-6, 33.0e-6))
    figures = post.chop(tmp_path)
    assert figures["slip_rise_cycles"] == pytest.approx(0.0, abs=0.02)
    assert figures["slip_mean_cycles"] == pytest.approx(-1.0 / 7, abs=0.003)
    assert figures["slip_cycles"] == pytest.approx(1.0 / 7, abs=0.003)


def test_chop_needs_its_toggles(tmp_path):
    chop_table(tmp_path)
    table = wave.read_table(tmp_path / "tran.dat")
    table["chop"] = np.zeros_like(table["time"])
    write_table(tmp_path / "tran.dat", table)
    with pytest.raises(wave.MeasureError):
        post.chop(tmp_path)
    # the single rise without the stretch after it
    table["chop"] = 1.2 * np.clip((table["time"] - 16.0e-6) / 2e-9, 0, 1)
    write_table(tmp_path / "tran.dat", table)
    with pytest.raises(wave.MeasureError):
        post.chop(tmp_path)
    del table["chop"]
    write_table(tmp_path / "tran.dat", table)
    with pytest.raises(wave.MeasureError):
        post.chop(tmp_path)


def test_toggles_slip_states_not_swapped():
    # starting in the 500 kHz state; given the frequencies the wrong way round, the prediction
    # gains 20 kHz times the time spent in the first state less the time in the second, and the
    # slip reads that much less
    time = np.arange(0, 30e-6, 2e-9)
    toggles = [5e-6, 9e-6, 17e-6]
    signal, _ = chopped_train(time, toggles, 500e3, 520e3)
    edges = wave.rising_crossings(time, signal, 0.6)
    edges = edges[(edges >= 1e-6) & (edges <= 29e-6)]
    bounds = [edges[0]] + toggles + [edges[-1]]
    spans = np.diff(bounds)
    first_state = spans[0::2].sum() - spans[1::2].sum()
    right = wave.toggles_slip(time, signal, toggles, 1e-6, 29e-6, 500e3, 520e3)
    wrong = wave.toggles_slip(time, signal, toggles, 1e-6, 29e-6, 520e3, 500e3)
    assert right == pytest.approx(0.0, abs=0.01)
    assert wrong == pytest.approx(-20e3 * first_state, abs=0.01)
    assert abs(wrong) > 0.05
    with pytest.raises(wave.MeasureError):
        wave.toggles_slip(time, signal, [9e-6, 5e-6, 17e-6], 1e-6, 29e-6, 500e3, 520e3)
    with pytest.raises(wave.MeasureError):
        wave.toggles_slip(time, signal, [], 1e-6, 29e-6, 500e3, 520e3)


# INTEGRATOR LOOP, BOTH CHOPPER STATES

def loop_file(path, name, p2):
    freq = np.logspace(4, 9, 201)
    loop = two_pole_loop(1e4, 1e3, p2, freq)
    write_table(path / name, {"frequency": freq, "lre": loop.real, "lim": loop.imag})


def test_integ_loop_takes_the_worse_state(tmp_path):
    for low, high in (("loop_ch0.dat", "loop_ch1.dat"), ("loop_ch1.dat", "loop_ch0.dat")):
        loop_file(tmp_path, low, 5e6)
        loop_file(tmp_path, high, 30e6)
        figures = post.integ_loop(tmp_path)
        worse = min(figures["pm_ch0_deg"], figures["pm_ch1_deg"])
        assert figures["pm_deg"] == worse
        assert abs(figures["pm_ch0_deg"] - figures["pm_ch1_deg"]) > 10
        freq = np.logspace(4, 9, 201)
        loop = two_pole_loop(1e4, 1e3, 5e6, freq)
        assert figures["pm_deg"] == pytest.approx(wave.phase_margin(freq, loop.real, loop.imag)[0])


def test_integ_loop_needs_both_states(tmp_path):
    loop_file(tmp_path, "loop_ch0.dat", 30e6)
    with pytest.raises(wave.MeasureError):
        post.integ_loop(tmp_path)
