"""Figures of the mocvf benches from the data their decks write in $SIGNOFF_DIR.

Usage: python3 -m meas.post KIND [FOLDER]
"""

import os
import sys

import numpy as np

from meas import dac as trimdac
from meas import wave

# Design centre of the bias current: 0.8 V over 80 kOhm
BIAS_NOMINAL_A = 10e-6
BIAS_ALIVE_A = (5e-6, 20e-6)


def half(folder):
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    f, _ = wave.window_frequency(table, 1)
    return {"f_khz": f / 1e3}


def transfer(folder):
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    inputs, outputs, figures = [], [], {}
    for number in range(1, 6):
        f, _ = wave.window_frequency(table, number)
        inputs.append(wave.window_mean(table, number, "vin"))
        outputs.append(f)
        figures[f"f{number}_khz"] = f / 1e3
    figures["nl_pct_fs"] = abs(wave.endpoint_nonlinearity(inputs, outputs))
    print("transfer: vin (V) against f (kHz)")
    for vin, f in sorted(zip(inputs, outputs)):
        print(f"  {vin:8.4f} V  {f / 1e3:10.3f} kHz")
    return figures


def chop(folder):
    # windows: 1 before the single rise, 2 after it, 3 after the chopped stretch of toggles that
    # follows window 2; the edges of two neighbouring windows and between them are counted
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    low, _ = wave.window_frequency(table, 1)
    high, _ = wave.window_frequency(table, 2)
    low_after, _ = wave.window_frequency(table, 3)
    time, level = wave.column(table, "time"), wave.column(table, "chop")
    threshold = 0.5 * float(np.max(level))
    toggles = np.sort(np.concatenate((wave.rising_crossings(time, level, threshold),
                                      wave.rising_crossings(time, -level, -threshold))))
    fout = wave.column(table, "fout")

    def span(first, last):
        return (float(time[wave.window_mask(table, first)][0]),
                float(time[wave.window_mask(table, last)][-1]))

    rise_span, stretch_span = span(1, 2), span(2, 3)
    rise = toggles[(toggles > rise_span[0]) & (toggles < float(time[wave.window_mask(table, 2)][0]))]
    stretch = toggles[(toggles > float(time[wave.window_mask(table, 2)][-1]))
                      & (toggles < stretch_span[1])]
    if len(rise) != 1 or len(stretch) < 2 or len(stretch) % 2 == 0:
        raise wave.MeasureError(f"{len(rise)} toggles before window 2 and {len(stretch)} after "
                                "it; need one, then an odd number of two or more")
    slip_rise = wave.toggle_slip(time, fout, float(rise[0]), *rise_span, low, high)
    slip_stretch = wave.toggles_slip(time, fout, stretch, *stretch_span, high, low_after)
    slip_mean = slip_stretch / len(stretch)
    return {"slip_cycles": max(abs(slip_rise), abs(slip_mean)),
            "slip_rise_cycles": slip_rise,
            # the mean over toggles at spread phases: what adds up with the chopping rate
            "slip_mean_cycles": slip_mean, "toggles": float(len(stretch)),
            "f_low_khz": low / 1e3, "f_high_khz": high / 1e3,
            "offset_share_pct": 100.0 * (high / low - 1.0)}


def scale(folder):
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    f, _ = wave.window_frequency(table, 1)
    vin = wave.window_mean(table, 1, "vin")
    return {"sf_mhz_per_v": f / vin / 1e6, "f_khz": f / 1e3}


def trim(folder):
    # windows: 1 mid code, 2 code 0, 3 code 255
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    mid, _ = wave.window_frequency(table, 1)
    low, _ = wave.window_frequency(table, 2)
    high, _ = wave.window_frequency(table, 3)
    return {
        "down_pct": 100.0 * (1.0 - low / mid),
        "up_pct": 100.0 * (high / mid - 1.0),
        "f_mid_khz": mid / 1e3,
        "f_code0_khz": low / 1e3,
        "f_code255_khz": high / 1e3,
    }


def psens(folder):
    # windows: 1 and 2 at two supplies, whichever order the deck steps them
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    f1, _ = wave.window_frequency(table, 1)
    f2, _ = wave.window_frequency(table, 2)
    v1 = wave.window_mean(table, 1, "vdd")
    v2 = wave.window_mean(table, 2, "vdd")
    return {"pct_per_v": abs(wave.sensitivity_pct_per_v(f1, v1, f2, v2)),
            "f_a_khz": f1 / 1e3, "f_b_khz": f2 / 1e3}


def power(folder):
    table = wave.read_table(os.path.join(folder, "tran.dat"))
    f, _ = wave.window_frequency(table, 1)
    return {"total_mw": wave.window_power(table, 1) * 1e3, "f_khz": f / 1e3}


def loop(folder):
    table = wave.read_table(os.path.join(folder, "loop.dat"))
    margin, unity = wave.phase_margin(wave.column(table, "frequency"),
                                      wave.column(table, "lre"), wave.column(table, "lim"))
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def integ_loop(folder):
    # one loop gain for each chopper state; the row judges the worse
    figures, margins = {}, []
    for state in (0, 1):
        table = wave.read_table(os.path.join(folder, f"loop_ch{state}.dat"))
        margin, unity = wave.phase_margin(wave.column(table, "frequency"),
                                          wave.column(table, "lre"), wave.column(table, "lim"))
        figures[f"pm_ch{state}_deg"] = margin
        figures[f"ugf_ch{state}_mhz"] = unity / 1e6
        margins.append(margin)
    figures["pm_deg"] = min(margins)
    return figures


def startup(folder):
    # IBRC into the ramp comparator, and IRDAC into the trim DAC's reference, the branch that
    # sets the scale; the row takes the later of the two
    table = wave.read_table(os.path.join(folder, "startup.dat"))
    time = wave.column(table, "time")
    low, high = BIAS_ALIVE_A
    figures = {}
    for name, column in (("settle_ibrc_us", "ib"), ("settle_irdac_us", "irdac")):
        current = wave.column(table, column)
        if not low <= current[-1] <= high:
            # a bias that never started has no settling time: report the whole run
            print(f"note: {column} {current[-1] * 1e6:.3g} uA at the end, the bias never started",
                  file=sys.stderr)
            figures[name] = time[-1] * 1e6
        else:
            figures[name] = wave.settle_time(time, current) * 1e6
    figures["settle_us"] = max(figures["settle_ibrc_us"], figures["settle_irdac_us"])
    return figures


# TRIM DAC BLOCK BENCH

def dac(folder):
    # thirteen currents built through the segment decode, code 255 as a check
    return trimdac.read(folder)


# ONE-SHOT BLOCK BENCH

# Below this supply the bias and the steering level are not up yet
ONESHOT_SUPPLY_UP_V = 2.7
ONESHOT_GRID_S = 50e-12


def _pulses(time, q, vdd, level):
    """(start, end) of each whole Q pulse; Q is judged against `level` times its supply."""
    rises = wave.rising_crossings(time, q - level * vdd, 0.0)
    falls = wave.rising_crossings(time, level * vdd - q, 0.0)
    pulses = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pulses.append((float(start), float(later[0])))
    return pulses


def _window_span(table, number):
    """First and last time of window `number`."""
    time = wave.column(table, "time")[wave.window_mask(table, number)]
    return float(time[0]), float(time[-1])


def oneshot(folder):
    # windows: 1, 2, 3 at VDD 3.0, 3.3, 3.6 V with TRIG pulsed; 4 TRIG held high through a ramp
    table = wave.read_table(os.path.join(folder, "oneshot.dat"))
    time = wave.column(table, "time")
    q, vdd, ramp = (wave.column(table, name) for name in ("q", "vdd", "ramp"))
    widths, supplies, start_level, delays = {}, {}, [], []
    for number in (1, 2, 3):
        first, last = _window_span(table, number)
        mask = (time >= first) & (time <= last)
        pulses = [(start, end) for start, end in _pulses(time, q, vdd, 0.5)
                  if first <= start and end <= last]
        if len(pulses) < 2:
            raise wave.MeasureError(f"window {number}: {len(pulses)} whole Q pulses, need 2")
        widths[number] = float(np.mean([end - start for start, end in pulses]))
        supplies[number] = float(np.mean(vdd[mask]))
        # the ramp level at the instant Q leaves its low level
        for start in wave.rising_crossings(time[mask], q[mask] - 0.1 * vdd[mask], 0.0):
            start_level.append(abs(float(np.interp(start, time, ramp))))
        if number == 2:
            threshold = float(np.mean(wave.column(table, "vth")[mask]))
            for start, end in pulses:
                inside = (time >= start) & (time <= end)
                low = wave.rising_crossings(time[inside], ramp[inside], 0.1 * threshold)
                high = wave.rising_crossings(time[inside], ramp[inside], 0.9 * threshold)
                if len(low) != 1 or len(high) != 1:
                    raise wave.MeasureError(f"pulse at {start * 1e6:.3f} us: no single ramp crossing")
                # C_os V_TH / I_ramp from the ramp's own slope between 10% and 90%
                delays.append(end - start - (high[0] - low[0]) / 0.8)
    if supplies[3] == supplies[1]:
        raise wave.MeasureError("windows 1 and 3 at the same supply")

    first, last = _window_span(table, 4)
    retriggers = [pulse for pulse in _pulses(time, q, vdd, 0.5)
                  if first <= pulse[0] and pulse[1] <= last]

    # P and PB both below half of VPH, on a fine grid, while the supply is up
    grid = np.arange(time[0], time[-1], ONESHOT_GRID_S)
    p = np.interp(grid, time, wave.column(table, "p"))
    pb = np.interp(grid, time, wave.column(table, "pb"))
    vph = np.interp(grid, time, wave.column(table, "vph"))
    up = np.interp(grid, time, vdd) >= ONESHOT_SUPPLY_UP_V
    both_low = np.count_nonzero(up & (p < 0.5 * vph) & (pb < 0.5 * vph)) * ONESHOT_GRID_S

    return {
        "ramp_start_mv": max(start_level) * 1e3,
        "tos_ns_per_v": abs((widths[3] - widths[1]) / (supplies[3] - supplies[1])) * 1e9,
        "td_ns": float(np.mean(delays)) * 1e9,
        "retrig_pulses": float(len(retriggers)),
        "both_low_ns": both_low * 1e9,
    }


KINDS = {"half": half, "chop": chop, "transfer": transfer, "scale": scale, "trim": trim, "psens": psens,
         "power": power, "loop": loop, "integ_loop": integ_loop, "startup": startup,
         "dac": dac, "oneshot": oneshot}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in KINDS:
        print(f"usage: python3 -m meas.post {{{'|'.join(KINDS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("no folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = KINDS[argv[1]](folder)
    except wave.MeasureError as error:
        print(f"meas.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
