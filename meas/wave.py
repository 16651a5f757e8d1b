"""Waveform measurements for the mocvf benches: frequency, power, settling, loop margin."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# READING

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        rows = [[float(value) for value in row] for row in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has not {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} (have {', '.join(table)})")
    return table[name]


# CROSSINGS AND FREQUENCY

def rising_crossings(time, signal, threshold):
    """Times where signal rises through threshold, linearly interpolated."""
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def window_mask(table, number):
    """Samples of measurement window `number` (the bench's win column holds it)."""
    inside = np.abs(column(table, "win") - number) < 0.25
    # A window signal stepping past other numbers leaves stray samples on its edges: keep the
    # longest unbroken run.
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    if len(starts) == 0 or np.max(stops - starts) < 2:
        raise MeasureError(f"window {number} has no samples")
    longest = np.argmax(stops - starts)
    mask = np.zeros(len(inside), dtype=bool)
    mask[starts[longest]:stops[longest]] = True
    return mask


def frequency(time, signal, min_periods=2):
    """Frequency over whole periods between the first and last rising mid-swing crossing."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise MeasureError("signal does not switch")
    edges = rising_crossings(time, signal, 0.5 * (low + high))
    periods = len(edges) - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} whole periods, need {min_periods}")
    return periods / (edges[-1] - edges[0]), edges


def window_frequency(table, number, signal="fout", min_periods=2):
    mask = window_mask(table, number)
    return frequency(column(table, "time")[mask], column(table, signal)[mask], min_periods)


def window_mean(table, number, name):
    return float(np.mean(column(table, name)[window_mask(table, number)]))


def window_power(table, number, signal="fout", power="p"):
    """Mean of the power column over the whole periods of a window."""
    mask = window_mask(table, number)
    time = column(table, "time")[mask]
    _, edges = frequency(time, column(table, signal)[mask])
    grid = np.linspace(edges[0], edges[-1], 20001)
    values = np.interp(grid, time, column(table, power)[mask])
    return float(np.trapezoid(values, grid) / (edges[-1] - edges[0]))


def toggle_slip(time, signal, toggle, first, last, f_before, f_after):
    """Whole cycles counted from `first` to `last` less those that f_before and f_after predict.

    The output's rising edges between the two instants are counted; the frequency is f_before
    up to `toggle` and f_after from it. A lost pulse reads -1, an extra one +1.
    """
    return toggles_slip(time, signal, [toggle], first, last, f_before, f_after)


def toggles_slip(time, signal, toggles, first, last, f_first, f_second):
    """Like toggle_slip over several toggles: the state, and with it the frequency, alternates
    at each toggle, starting at f_first. Returns the slip of all the toggles together."""
    toggles = [float(toggle) for toggle in toggles]
    if not toggles or any(not first < toggle < last for toggle in toggles):
        raise MeasureError("a toggle does not lie between the first and last instant")
    if any(later <= earlier for earlier, later in zip(toggles, toggles[1:])):
        raise MeasureError("the toggles are not in time order")
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise MeasureError("signal does not switch")
    edges = rising_crossings(time, signal, 0.5 * (low + high))
    edges = edges[(edges >= first) & (edges <= last)]
    if len(edges) < 2 or not edges[0] < toggles[0] or not toggles[-1] < edges[-1]:
        raise MeasureError("no output edge on one side of the toggles")
    bounds = [float(edges[0])] + toggles + [float(edges[-1])]
    predicted = sum((stop - start) * (f_first if number % 2 == 0 else f_second)
                    for number, (start, stop) in enumerate(zip(bounds, bounds[1:])))
    return float(len(edges) - 1 - predicted)


# TRANSFER

def endpoint_nonlinearity(inputs, outputs):
    """Worst deviation from the line through the first and last point, in % of the last output."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise MeasureError("need three or more matching points")
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    line = outputs[0] + slope * (inputs - inputs[0])
    error = outputs - line
    worst = int(np.argmax(np.abs(error)))
    return float(100.0 * error[worst] / outputs[-1])


def sensitivity_pct_per_v(f_low, v_low, f_high, v_high):
    """Signed frequency change per volt, in % of the mean frequency."""
    if v_high == v_low:
        raise MeasureError("both supplies equal")
    return 100.0 * (f_high - f_low) / (0.5 * (f_high + f_low)) / (v_high - v_low)


# SETTLING

def settle_time(time, signal, tolerance=0.01):
    """Last time the signal lies outside +-tolerance of its final value (0 if never)."""
    final = signal[-1]
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= len(time):
        return float(time[-1])
    # interpolate the exit through the band edge
    band = final + math.copysign(tolerance * abs(final), signal[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], signal[last], signal[last + 1]
    return float(t0 + (band - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


# LOOP GAIN

def phase_margin(freq, real, imag):
    """Phase margin and unity-gain frequency of a return ratio T (positive at low frequency)."""
    loop = np.asarray(real) + 1j * np.asarray(imag)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no crossing")
    if not np.isclose(phase[0], 0.0, atol=100.0):
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: wrong sign of T")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 1")
    k = falls[0]
    # interpolate in log frequency and log magnitude
    x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
    y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + crossing_phase, unity
