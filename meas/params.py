import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from meas import dac as trimdac
from meas import noise
from meas import wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VREF_V = 0.8
SOURCE_OHM = 1e3  # bench source of VIN and VCAL, not part of the paths

# DECKS
# name: (title, schematics included beside the listed cells, data file). The one-shot is a
# listed cell (drawn and extracted); the DAC deck takes the trim DAC alone, as a schematic with
# its estimated wire loads, since the extracted one-shot holds it flattened.
DECKS = {
    "dac": ("mocvf model parameters: trim DAC currents",
            ("spice/trimdac.spice", "spice/oneshot_wires.spice"), "dac.dat"),
    "loop": ("mocvf model parameters: integrator offset, paths, leakage", (), "loop.dat"),
    "packet": ("mocvf model parameters: one-shot widths, packet charge, input comparator",
               (), "packet.dat"),
}
NGSPICE_MINUTES = 30
# Parameter sets of finished runs, by a digest of everything that the decks and their
# measurement read; a bench at the same corner and sample reuses one instead of running again
CACHE = os.path.join(ROOT, "build", "params_cache")
KEYED_CODE = ("meas/params.py", "meas/dac.py", "meas/wave.py", "meas/noise.py",
              "meas/cputime.py")
LOG_FAILURE = re.compile(r"error|timestep too small|no such vector|not available", re.IGNORECASE)

# NEWTON'S STARTS
# The loop deck's first point is the operating point of the whole self-biased converter with the
# integrator closed at DC. ngspice's homotopies (gmin and source stepping, the transient
# fallback) reach it from the designed levels of the bias's two gate lines (the deck's .nodeset)
# in most mismatch samples, and from ngspice's own start in the others: of the draws run so far,
# one sample at tt and one at slow_cold failed the first start and converged from the second,
# and one sample of an earlier draw at tt the other way round. A deck whose operating point
# fails is run again from the next start. A start only begins Newton; the point solved is the
# circuit's own, and the deck's checks (OTA bias on, INT in range) judge it: a start whose point
# fails them is also run again from the next (state_failure).
NODESET = re.compile(r"^\.nodeset\b.*$", re.MULTILINE)
OP_FAILURE = "operating point could not be simulated"
STARTS = {"loop": ("the designed levels", "ngspice's own start")}

# TRIM DAC
# 32.5 units of I_B / 76 at code 0; a bias that never started gives far less
BASE_RANGE_A = (2e-6, 8.5e-6)

# STEPS OF THE LOOP DECK, as its sequence sets them
STEP_OFFSET = (0, 90)  # chopper state 0 and 1
# leakage with each path selected, in chopper states 0 and 1
STEP_LEAK = {"in": (10, 100), "cal": (160, 130)}
STEP_INPUT_PATH = 30
STEP_CAL_PATH = 60
PATH_DRIVE_V = 1.5
OTA_BIAS_MIN_V = 0.5
INT_RANGE_V = (0.6, 2.4)

# PACKET DECK
SUPPLY_SETTLED = 0.999  # of the final VDD
PACKET_MARGIN_S = 50e-9  # charge window beyond each edge of Q
IDLE_MIN_S = 20e-6
DT_REF_S = 2e-6
DT_MATCH = 0.01  # relative, for picking the 2 us intervals
WIDTH_CODES = (0, 128, 255)
RATE_CODE = 128
IDLE_WINDOW = 1
RAMP_WINDOW = 2
SLOW_WINDOWS = (3, 4)  # slow INT ramp down, up
FAST_WINDOW = 5
RESTART_WINDOW = 6
HALF_SCALE_SLOPE_V_PER_S = 0.5e6
SLOPE_TOLERANCE = 0.1  # relative
RESTART_GAPS_MIN = 1
RESTART_GAP_MAX_S = 1e-6
# FOUT, the output shifter's output on VDDD, follows Q a few ns later (edges under 5 ns)
FOUT_DELAY_MAX_S = 20e-9

# PERIOD JITTER
# The noise estimate of `make noise` (meas.noise: the lone rppd unit's check, then the
# integrator's noise in place at three inputs and the input comparator's), run at the bench's
# own corner and temperature through its header without KLU, which breaks .noise. The noise
# deck holds the core's schematic with its estimated wiring, as `make noise` runs it. It is
# the nominal circuit's estimate: a mismatch sample's header is read with the corner's nominal
# model sections, because the deck's copy of the input comparator, held at its balance point
# with both inputs on VREF, latches on a sample's offset (tt sample 1 of the CI run of 6c39b6a:
# 547 mV between its first stage's outputs, where the deck allows 1 mV).
# meas.noise reads its CPU time through meas.cputime, so both are keyed below.
NOISE_FOLDER = "noise"
NOISE_DECKS = ("benches/noise/rppd.sp", "benches/noise.sp")
NOISE_HEADER = "corner.inc"
KLU_OPTION = re.compile(r"(?<![\w=])klu(?![\w=])", re.IGNORECASE)
MISMATCH_SECTION = re.compile(r"^(\s*\.lib\s+\S+\s+\w+)_mismatch(\s*)$", re.IGNORECASE)


class ParamsError(Exception):
    """A simulation or measurement that cannot give its parameter."""


# RUNNING THE DECKS

def deck_text(name, header, netlist, start=0):
    """Title, the corner's header, the listed cells, the levels above them, then the body; from
    the second start on, without the body's .nodeset lines."""
    title, levels, _ = DECKS[name]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, level)}" for level in levels]
    lines.append(".option num_threads=1")
    with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
        body = handle.read()
    if start > 0:
        if start >= len(STARTS.get(name, ())):
            raise ParamsError(f"{name}: no start {start + 1}")
        body, count = NODESET.subn(f"* Newton's start {start + 1}: {STARTS[name][start]}, "
                                   "no .nodeset", body)
        if count == 0:
            raise ParamsError(f"{name}: no .nodeset line to leave out for start {start + 1}")
    lines.append(body)
    return "\n".join(lines)


def log_failures(text):
    """Lines of an ngspice log that report a failed analysis or a missing vector."""
    return [line.strip() for line in text.splitlines() if LOG_FAILURE.search(line)]


def run_deck(name, folder, header, netlist):
    """Run one deck in folder from each of its Newton's starts in turn until its operating
    point converges; return (its data table, CPU seconds of every run)."""
    total = 0.0
    starts = STARTS.get(name, ("ngspice's own start",))
    for start in range(len(starts)):
        try:
            table, seconds = run_deck_once(name, folder, header, netlist, start)
            problem = state_failure(name, table)
            if problem:
                raise OperatingPointError(f"{name}: {problem}", seconds)
            if start > 0:
                print(f"meas.params: {name}: operating point from {starts[start]}, after "
                      f"{start} failed start(s)", file=sys.stderr)
            return table, total + seconds
        except OperatingPointError as error:
            total += error.seconds
            kept = os.path.join(folder, f"{name}_start{start + 1}.log")
            os.replace(os.path.join(folder, f"{name}.log"), kept)
            if start + 1 == len(starts):
                raise ParamsError(f"{name}: no operating point from any of {len(starts)} "
                                  f"start(s) (see {kept})") from error
            print(f"meas.params: {name}: no operating point from {starts[start]} (log kept in "
                  f"{kept}); trying {starts[start + 1]}", file=sys.stderr)
    raise ParamsError(f"{name}: no start")


def state_failure(name, table):
    """Why a deck's operating point is not the converter's working state, or None.

    The loop deck's converter has a second DC solution, the integrator held at a rail with the
    OTA's input far from balance, which Newton reached from the designed levels of the bias at
    slow_cold on the drawn blocks; that start is then run again from the next."""
    if name != "loop":
        return None
    for state, step in enumerate(STEP_OFFSET):
        if not at_step(table, step, "otabias") > OTA_BIAS_MIN_V:
            return f"OTA bias diode off in chopper state {state}"
        low, high = INT_RANGE_V
        if not low < at_step(table, step, "int") < high:
            return f"integrator output out of its range in chopper state {state}"
    return None


class OperatingPointError(ParamsError):
    """A deck whose operating point did not converge, with the CPU seconds it took."""

    def __init__(self, message, seconds):
        super().__init__(message)
        self.seconds = seconds


def run_deck_once(name, folder, header, netlist, start):
    """Write and run one deck in folder from one start; return (its data table, CPU seconds)."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    data = os.path.join(folder, DECKS[name][2])
    with open(deck, "w") as handle:
        handle.write(deck_text(name, header, netlist, start))
    if os.path.exists(data):
        os.remove(data)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError as error:
        raise ParamsError(f"{name}: cannot run ngspice ({error.strerror})") from error
    except subprocess.TimeoutExpired as error:
        raise ParamsError(f"{name}: ngspice ran longer than {NGSPICE_MINUTES} minutes") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as handle:
        text = handle.read()
    failures = log_failures(text)
    if OP_FAILURE in text:
        raise OperatingPointError(f"{name}: the operating point did not converge (see {log})",
                                  seconds)
    if result.returncode != 0:
        raise ParamsError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    if failures:
        raise ParamsError(f"{name}: {failures[0]} (see {log})")
    try:
        table = wave.read_table(data)
    except wave.MeasureError as error:
        raise ParamsError(f"{name}: {error}") from error
    return table, seconds


# TRIM DAC

def dac_currents(table):
    """The 13 currents (magnitudes, A) and I_ramp of every code, through the segment decode."""
    means = {code: wave.window_mean(table, number, "iout")
             for code, number in trimdac.WINDOWS.items()}
    currents = {code: means[code] for code in trimdac.READ_CODES}
    # the code 255 check of the DAC bench: the currents must add as the decode assumes
    trimdac.figures(currents, means[trimdac.CHECK_CODE])
    built = trimdac.build(currents)
    sign = np.sign(built[0])
    if sign == 0:
        raise ParamsError("the DAC gives no current at code 0")
    built = sign * built
    base = built[0]
    levels = [base] + [built[code] for code in trimdac.SEGMENT_CODES]
    segments = np.diff(levels)
    bits = np.array([built[code] - base for code in trimdac.BIT_CODES])
    if base <= 0 or np.any(segments <= 0) or np.any(bits <= 0):
        raise ParamsError("a DAC current has the wrong sign")
    low, high = BASE_RANGE_A
    if not low <= base <= high:
        raise ParamsError(f"DAC code 0 current {base * 1e6:.3g} uA, outside {low * 1e6:g} to "
                          f"{high * 1e6:g} uA: is the bias up?")
    return {"base": float(base), "segments": [float(value) for value in segments],
            "bits": [float(value) for value in bits]}, built


# LOOP DECK

def at_step(table, step, name):
    """Value of column name at sequence step `step`."""
    steps = wave.column(table, "step")
    index = np.nonzero(np.abs(steps - step) < 0.25)[0]
    if len(index) != 1:
        raise ParamsError(f"loop: no single point at step {step}")
    return float(wave.column(table, name)[index[0]])


def path_resistance(across, current):
    """Pin to summing node resistance of a path from its voltage and pin current."""
    if not current > 0:
        raise ParamsError(f"path current {current:.3g} A: the path does not conduct")
    if not abs(across - PATH_DRIVE_V) < 0.1:
        raise ParamsError(f"path drive {across:.4g} V across, need about {PATH_DRIVE_V} V")
    return across / current


def loop_parameters(table):
    """Offsets in both chopper states, path resistances and leakage from the loop deck."""
    params = {}
    for state, step in enumerate(STEP_OFFSET):
        if not at_step(table, step, "otabias") > OTA_BIAS_MIN_V:
            raise ParamsError(f"loop: OTA bias diode off in chopper state {state}")
        low, high = INT_RANGE_V
        if not low < at_step(table, step, "int") < high:
            raise ParamsError(f"loop: integrator output out of its range in chopper state {state}")
        params[f"vos_ch{state}_v"] = at_step(table, step, "offset")
    # The loop takes every current into SUM; the selected path's pin current, driven by the
    # offset alone with its pin at the reference, is that path's own and not leakage.
    for path, steps in STEP_LEAK.items():
        pin, current = ("vin", "iin") if path == "in" else ("vcal", "ical")
        for state, step in enumerate(steps):
            if not abs(at_step(table, step, pin)) < 0.01:
                raise ParamsError(f"loop: the selected pin is not at the reference in leakage "
                                  f"step {step}")
            params[f"i_leak_{path}_ch{state}_a"] = -(at_step(table, step, current)
                                                     + at_step(table, step, "iloop"))
    for key, step, pin, other in (("r_in_ohm", STEP_INPUT_PATH, "vin", "vcal"),
                                  ("r_cal_ohm", STEP_CAL_PATH, "vcal", "vin")):
        if not abs(at_step(table, step, other)) < 0.01:
            raise ParamsError(f"loop: the other pin is not at the reference for {key}")
        current = at_step(table, step, "iin" if pin == "vin" else "ical")
        params[key] = path_resistance(at_step(table, step, pin), current)
    reference = float(np.median(wave.column(table, "vref")))
    if not abs(reference - VREF_V) < 1e-3:
        raise ParamsError(f"loop: VREF reads {reference:.4g} V")
    return params


# PACKET DECK

def crossings(time, signal, level, rising):
    """Interpolated times where signal - level changes sign upward (or downward)."""
    difference = np.asarray(signal, float) - level
    if not rising:
        difference = -difference
    return wave.rising_crossings(np.asarray(time, float), difference, 0.0)


def supply_settled(time, supply):
    """First time the supply reaches SUPPLY_SETTLED of its final value."""
    final = float(supply[-1])
    if not final > 0:
        raise ParamsError("the supply never comes up")
    index = np.nonzero(np.asarray(supply) >= SUPPLY_SETTLED * final)[0]
    return float(time[index[0]])


def pulses(time, q, supply, after):
    """(start, end) of each Q pulse after `after`, at half of the supply."""
    time, q, supply = (np.asarray(values, float) for values in (time, q, supply))
    rises = crossings(time, q - 0.5 * supply, 0.0, True)
    falls = crossings(time, q - 0.5 * supply, 0.0, False)
    found = []
    for start in rises[rises > after]:
        later = falls[falls > start]
        if len(later) == 0:
            raise ParamsError(f"the Q pulse from {start * 1e6:.3f} us does not end in the run")
        found.append((float(start), float(later[0])))
    if any(b[0] < a[1] for a, b in zip(found, found[1:])):
        raise ParamsError("Q pulses overlap")
    return found


def integral(time, signal, first, last):
    """Trapezoid integral of signal from first to last, with the ends interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= first < last <= time[-1]:
        raise ParamsError("integration window outside the data")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


def packet_charge(time, current, start, end, idle, margin=PACKET_MARGIN_S):
    """Charge pulled out of the held summing node by one packet, idle current removed.

    current is the ammeter's (positive into SUM), so a packet reads negative and its charge
    is returned positive.
    """
    first, last = start - margin, end + margin
    return -(integral(time, current, first, last) - idle * (last - first))


def code_at(table, instant):
    """The trim code on the bench's T lines at an instant."""
    time = wave.column(table, "time")
    high = float(np.interp(instant, time, wave.column(table, "supply")))
    code = 0
    for bit in range(8):
        level = float(np.interp(instant, time, wave.column(table, f"t{bit}")))
        if abs(level) < 0.1 * high:
            continue
        if abs(level - high) < 0.1 * high:
            code |= 1 << bit
            continue
        raise ParamsError(f"line T{bit} at {level:.3g} V at {instant * 1e6:.3f} us, between levels")
    return code


def window_span(table, number):
    """(first, last) time of a measurement window."""
    time = wave.column(table, "time")[wave.window_mask(table, number)]
    return float(time[0]), float(time[-1])


def packets(table):
    """Every packet after the supply is up and before the restarts: start, width, code,
    interval before it, charge."""
    time = wave.column(table, "time")
    supply = wave.column(table, "supply")
    current = wave.column(table, "isum")
    up = supply_settled(time, supply)
    first, last = window_span(table, IDLE_WINDOW)
    idle = integral(time, current, first, last) / (last - first)
    restarts, _ = window_span(table, RESTART_WINDOW)
    found = [pulse for pulse in pulses(time, wave.column(table, "q"), supply, up)
             if pulse[0] < restarts]
    if not found:
        raise ParamsError("no packet")
    listed = []
    for number, (start, end) in enumerate(found):
        previous = found[number - 1] if number else None
        if previous and start - PACKET_MARGIN_S < previous[1] + PACKET_MARGIN_S:
            raise ParamsError(f"packets at {start * 1e6:.3f} us too close for their charge windows")
        listed.append({
            "start": start, "width": end - start, "code": code_at(table, start),
            "interval": start - (previous[0] if previous else up), "idle": previous is None,
            "charge": packet_charge(time, current, start, end, idle),
        })
    return listed, idle


def near(value, target, relative=DT_MATCH):
    return abs(value - target) <= relative * target


def reference_packet(listed, code):
    """The last packet at `code` that follows the one before it by DT_REF_S."""
    chosen = [item for item in listed
              if item["code"] == code and not item["idle"] and near(item["interval"], DT_REF_S)]
    if not chosen:
        raise ParamsError(f"no packet at code {code} {DT_REF_S * 1e6:g} us after another")
    return chosen[-1]


def restart_gap(table):
    """Mean time from the end of a packet to the start of the next, over the packets that
    start in the restart window, where TRIG is held high."""
    time = wave.column(table, "time")
    supply = wave.column(table, "supply")
    first, last = window_span(table, RESTART_WINDOW)
    found = pulses(time, wave.column(table, "q"), supply, supply_settled(time, supply))
    gaps = [after[0] - before[1] for before, after in zip(found, found[1:])
            if first <= after[0] <= last]
    if len(gaps) < RESTART_GAPS_MIN:
        raise ParamsError(f"{len(gaps)} restarts while TRIG is held high, need "
                          f"{RESTART_GAPS_MIN}")
    if max(gaps) > RESTART_GAP_MAX_S:
        raise ParamsError(f"a restart takes {max(gaps) * 1e6:.3g} us: the one-shot does not "
                          "restart by itself")
    return float(np.mean(gaps))


def fout_delays(time, fout, supply_out, found, limit=FOUT_DELAY_MAX_S):
    """(rise delay, fall delay) of FOUT after each Q pulse (start, end) of `found`.

    FOUT is taken at half VDDD (supply_out), Q's edges at half VDD as `pulses` gives them.
    FOUT must rise once within `limit` after Q rises, stay high until Q falls and fall once
    within `limit` after it.
    """
    time, fout, supply_out = (np.asarray(values, float) for values in (time, fout, supply_out))
    if not float(np.max(supply_out)) > 0:
        raise ParamsError("the output supply VDDD never comes up")
    level = fout - 0.5 * supply_out
    rises = crossings(time, level, 0.0, True)
    falls = crossings(time, level, 0.0, False)
    delays = []
    for start, end in found:
        up = rises[(rises > start) & (rises < start + limit)]
        if len(up) != 1:
            raise ParamsError(f"FOUT rises {len(up)} times in the {limit * 1e9:g} ns after Q rises "
                              f"at {start * 1e6:.4f} us, need once")
        down = falls[(falls > up[0]) & (falls < end + limit)]
        if len(down) != 1 or not down[0] > end:
            raise ParamsError(f"FOUT does not fall once in the {limit * 1e9:g} ns after Q falls at "
                              f"{end * 1e6:.4f} us")
        delays.append((float(up[0] - start), float(down[0] - end)))
    if not delays:
        raise ParamsError("no Q pulse to take FOUT's delays from")
    return delays


def fout_parameters(table, listed):
    """The output shifter's delays and skew over the reference packets at the width codes:
    FOUT is high for Q's width plus fout_skew_s, the fall delay less the rise delay."""
    chosen = [reference_packet(listed, code) for code in WIDTH_CODES]
    delays = fout_delays(wave.column(table, "time"), wave.column(table, "fout"),
                         wave.column(table, "supply_out"),
                         [(item["start"], item["start"] + item["width"]) for item in chosen])
    rise = np.array([delay[0] for delay in delays])
    fall = np.array([delay[1] for delay in delays])
    skew = fall - rise
    return {"fout_skew_s": float(np.mean(skew)), "fout_rise_delay_s": float(np.mean(rise)),
            "fout_fall_delay_s": float(np.mean(fall)),
            "fout_skew_spread_s": float(np.max(skew) - np.min(skew))}


def rate_table(listed):
    """(interval, Q / Q(dt_ref)) at RATE_CODE, interval ascending; the idle packet included."""
    reference = reference_packet(listed, RATE_CODE)["charge"]
    if not reference > 0:
        raise ParamsError("the reference packet carries no charge")
    idle = [item for item in listed if item["idle"]]
    if len(idle) != 1 or idle[0]["code"] != RATE_CODE:
        raise ParamsError(f"the first packet must be at code {RATE_CODE}")
    if idle[0]["interval"] < IDLE_MIN_S:
        raise ParamsError(f"the first packet comes {idle[0]['interval'] * 1e6:.3g} us after the "
                          f"supply, need {IDLE_MIN_S * 1e6:g} us")
    points = {}
    for item in listed:
        if item["code"] == RATE_CODE:
            # a repeated interval keeps its later packet
            points[round(item["interval"] * 1e9)] = (item["interval"], item["charge"] / reference)
    return [points[key] for key in sorted(points)], reference


def fit_width(widths, ramp):
    """w = cv / I_ramp + t_d by least squares; (cv, t_d, largest residual)."""
    codes = sorted(widths)
    if len(codes) < 3:
        raise ParamsError("the width fit needs three codes")
    x = np.array([1.0 / ramp[code] for code in codes])
    w = np.array([widths[code] for code in codes])
    if not np.all(np.isfinite(x)) or not np.all(x > 0) or not np.all(w > 0):
        raise ParamsError("a width or ramp current is not positive")
    matrix = np.column_stack((x, np.ones_like(x)))
    (cv, delay), *_ = np.linalg.lstsq(matrix, w, rcond=None)
    residual = float(np.max(np.abs(w - (cv * x + delay))))
    if not cv > 0:
        raise ParamsError("the width fit gives no charge C_os V_TH")
    return float(cv), float(delay), residual


def ramp_threshold(time, level, trig, supply, first, last, falling):
    """Comparator input level (relative to VREF) where TRIG switches on a slow ramp.

    Between first and last, TRIG must switch exactly once: up while the input falls (falling =
    True), down while it rises.
    """
    time, level, trig, supply = (np.asarray(values, float) for values in (time, level, trig, supply))
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 3:
        raise ParamsError("comparator ramp: too few points")
    # the comparator's kickback moves its inputs by tens of microvolts as it switches, so only
    # the ramp's net direction is checked
    moving = level[inside][-1] - level[inside][0]
    if falling and not moving < 0 or not falling and not moving > 0:
        raise ParamsError("comparator ramp: the input does not move in the expected direction")
    edges = crossings(time[inside], trig[inside] - 0.5 * supply[inside], 0.0, True)
    other = crossings(time[inside], trig[inside] - 0.5 * supply[inside], 0.0, False)
    if not falling:
        edges, other = other, edges
    if len(edges) != 1 or len(other) != 0:
        raise ParamsError(f"comparator ramp: TRIG switches {len(edges) + len(other)} times, "
                          "need once the expected way")
    return float(np.interp(edges[0], time, level))


def comparator_delay(time, level, trig, supply, threshold, falling, first, last):
    """Time from the input's crossing of its threshold to TRIG at half the supply.

    level is the comparator input relative to VREF; TRIG rises when it falls (falling = True).
    Between first and last there must be exactly one TRIG edge of that sense, after the
    crossing.
    """
    time, level, trig, supply = (np.asarray(values, float) for values in (time, level, trig, supply))
    edges = crossings(time, trig - 0.5 * supply, 0.0, falling)
    edges = edges[(edges >= first) & (edges <= last)]
    if len(edges) != 1:
        raise ParamsError(f"{len(edges)} TRIG edges of one sense, need 1")
    edge = float(edges[0])
    passes = crossings(time, level, threshold, not falling)
    passes = passes[(passes >= first) & (passes <= edge)]
    if len(passes) == 0:
        raise ParamsError("TRIG switches before its input crosses the threshold")
    cross = float(passes[-1])
    slope = float(np.interp(cross + 1e-9, time, level) - np.interp(cross - 1e-9, time, level)) / 2e-9
    return edge - cross, slope


def comparator_parameters(table):
    """Thresholds on the slow ramp and delays on the fast one, relative to VREF."""
    time = wave.column(table, "time")
    level = wave.column(table, "int") - wave.column(table, "vref")
    trig, supply = wave.column(table, "trig"), wave.column(table, "supply")
    fall = ramp_threshold(time, level, trig, supply, *window_span(table, SLOW_WINDOWS[0]), True)
    rise = ramp_threshold(time, level, trig, supply, *window_span(table, SLOW_WINDOWS[1]), False)
    if not rise > fall:
        raise ParamsError("comparator: the rising threshold is not above the falling one")
    first, last = window_span(table, FAST_WINDOW)
    fall_delay, fall_slope = comparator_delay(time, level, trig, supply, fall, True, first, last)
    rise_delay, rise_slope = comparator_delay(time, level, trig, supply, rise, False, first, last)
    if not abs(-fall_slope / HALF_SCALE_SLOPE_V_PER_S - 1.0) <= SLOPE_TOLERANCE:
        raise ParamsError(f"comparator: the input falls at {-fall_slope / 1e6:.3g} V/us at its "
                          f"threshold, need the half-scale {HALF_SCALE_SLOPE_V_PER_S / 1e6:g} V/us")
    return {"comp_fall_v": fall, "comp_rise_v": rise, "comp_delay_s": fall_delay,
            "comp_delay_rise_s": rise_delay, "comp_slope_v_per_s": fall_slope,
            "comp_rise_slope_v_per_s": rise_slope}


def integrator_capacitance(table, idle):
    """Capacitance between INT and the held SUM: the ammeter's charge over INT's change."""
    time = wave.column(table, "time")
    first, last = window_span(table, RAMP_WINDOW)
    charge = integral(time, wave.column(table, "isum"), first, last) - idle * (last - first)
    change = float(np.interp(last, time, wave.column(table, "int"))
                   - np.interp(first, time, wave.column(table, "int")))
    if change == 0:
        raise ParamsError("INT does not move in its ramp window")
    capacitance = charge / change
    if not capacitance > 0:
        raise ParamsError("the integrator capacitance reads negative")
    return capacitance


def packet_parameters(table, ramp):
    listed, idle = packets(table)
    rates, reference = rate_table(listed)
    widths = {code: reference_packet(listed, code)["width"] for code in WIDTH_CODES}
    cv, delay, residual = fit_width(widths, ramp)
    return {
        "cv_c": cv, "t_d_s": delay, "fit_residual_s": residual, "t_restart_s": restart_gap(table),
        **{f"w_code{code}_s": widths[code] for code in WIDTH_CODES},
        "i0_a": reference / widths[RATE_CODE], "q_ref_c": reference, "rates": rates,
        "c_int_f": integrator_capacitance(table, idle), "i_idle_a": idle,
        **comparator_parameters(table), **fout_parameters(table, listed),
    }


# PERIOD JITTER

def noise_header(text):
    """The corner's header without the KLU option, on its .option lines and their '+'
    continuations, and with the nominal model section in place of a mismatch one (NAME for
    NAME_mismatch); every other line as it is."""
    lines, in_option = [], False
    for line in text.splitlines():
        if re.match(r"^\s*\.options?\b", line, re.IGNORECASE):
            in_option = True
        elif not line.lstrip().startswith("+"):
            in_option = False
        if in_option:
            line = KLU_OPTION.sub("", line)
        line = MISMATCH_SECTION.sub(r"\1\2", line)
        lines.append(line)
    for line in lines:
        if KLU_OPTION.search(line) and not line.lstrip().startswith("*"):
            raise ParamsError(f"the header selects KLU outside an .option line: {line.strip()}")
    return "\n".join(lines) + "\n"


def noise_deck_files(name):
    """Files of the project that a noise deck includes (its corner header aside)."""
    with open(os.path.join(ROOT, name)) as handle:
        text = handle.read()
    found = re.findall(r"^\.include\s+(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if NOISE_HEADER not in found:
        raise ParamsError(f"{name} does not include its corner header {NOISE_HEADER}")
    return [path for path in found if path != NOISE_HEADER]


def run_noise(folder, header):
    """The noise decks in folder/noise at this corner; (meas.noise's figures, CPU seconds)."""
    place = os.path.join(folder, NOISE_FOLDER)
    os.makedirs(place, exist_ok=True)
    for old in os.listdir(place):
        if old.endswith((".raw", ".log")):
            os.remove(os.path.join(place, old))
    with open(header) as handle:
        write_file(os.path.join(place, NOISE_HEADER), noise_header(handle.read()))
    # the decks include the cells as spice/NAME.spice, as `make noise` runs them
    link = os.path.join(place, "spice")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(ROOT, "spice"), link)
    seconds = 0.0
    for name in NOISE_DECKS:
        noise_deck_files(name)
        deck = os.path.join(place, os.path.basename(name))
        shutil.copyfile(os.path.join(ROOT, name), deck)
        log = deck[:-len(".sp")] + ".log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as output:
                result = subprocess.run(["ngspice", "-b", deck], cwd=place, stdout=output,
                                        stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
        except FileNotFoundError as error:
            raise ParamsError(f"noise: cannot run ngspice ({error.strerror})") from error
        except subprocess.TimeoutExpired as error:
            raise ParamsError(f"noise: ngspice ran longer than {NGSPICE_MINUTES} minutes") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        with open(log, errors="replace") as handle:
            failures = log_failures(handle.read())
        if result.returncode != 0:
            raise ParamsError(f"noise: ngspice exited with {result.returncode} (see {log})")
        if failures:
            raise ParamsError(f"noise: {failures[0]} (see {log})")
    try:
        figures = noise.corner_figures(place)
    except noise.NoiseError as error:
        raise ParamsError(f"noise: {error}") from error
    return figures, seconds


def period_jitter_rel(rows):
    """The model's relative period jitter: the smallest of the estimate's inputs.

    The model holds one relative figure for every input (a Gaussian share of each packet's
    charge). The jitter matters to the model where it spreads the phase of FOUT against the
    clock, in the high-time sum near simple fractions of 4 MHz (500 kHz to 1 MHz, the upper
    inputs); the least jitter spreads it least, so the smallest figure is the harder case.
    """
    figures = [row.get("period_jitter_ppm") for row in rows]
    if not figures or any(not isinstance(value, (int, float)) or not math.isfinite(value)
                          or not value > 0 for value in figures):
        raise ParamsError(f"noise: period jitter figures {figures}, need one positive figure "
                          "an input")
    return 1e-6 * min(figures)


# PARAMETER FILE

def parameter_lines(loop, dac, packet, corner, seed, jitter=None):
    """The parameter file's lines, in the order and with the names that the model reads;
    without a jitter figure, no period_jitter_rel line (the model then has no jitter)."""
    lines = [f"# mocvf model parameters, corner {corner}, mismatch seed {seed or 'none'}",
             "# from block simulations: core extracted, other blocks schematic"]
    if jitter is not None:
        lines.append("# period_jitter_rel from the noise estimate of make noise at this corner and "
                     "temperature, nominal circuit: core schematic with estimated wiring")
    values = [
        ("r_in_ohm", loop["r_in_ohm"]), ("r_cal_ohm", loop["r_cal_ohm"]),
        ("vos_ch0_v", loop["vos_ch0_v"]), ("vos_ch1_v", loop["vos_ch1_v"]),
    ]
    values += [(f"i_leak_{path}_ch{state}_a", loop[f"i_leak_{path}_ch{state}_a"])
               for path in ("in", "cal") for state in (0, 1)]
    values.append(("i_dac_base_a", dac["base"]))
    values += [(f"i_dac_seg{k}_a", value) for k, value in enumerate(dac["segments"], start=1)]
    values += [(f"i_dac_bit{j}_a", value) for j, value in enumerate(dac["bits"])]
    values += [(name, packet[name]) for name in
               ("cv_c", "t_d_s", "t_restart_s", "w_code0_s", "w_code128_s", "w_code255_s",
                "fit_residual_s", "i0_a", "fout_skew_s", "fout_rise_delay_s",
                "fout_fall_delay_s")]
    lines += [f"{name} {value:.9e}" for name, value in values]
    lines.append(f"rate_points {len(packet['rates'])}")
    for k, (interval, relative) in enumerate(packet["rates"]):
        lines.append(f"rate_dt_s_{k} {interval:.9e}")
        lines.append(f"rate_q_rel_{k} {relative:.12f}")
    values = [("q_ref_c", packet["q_ref_c"]), ("comp_delay_s", packet["comp_delay_s"]),
              ("comp_hyst_v", packet["comp_rise_v"] - packet["comp_fall_v"]),
              ("comp_vth_v", 0.5 * (packet["comp_rise_v"] + packet["comp_fall_v"])),
              ("c_int_f", packet["c_int_f"]), ("vref_v", VREF_V)]
    if jitter is not None:
        values.append(("period_jitter_rel", jitter))
    lines += [f"{name} {value:.9e}" for name, value in values]
    return lines


def half_scale_frequency(loop, packet, vin=1.0):
    """f at vin through the 1 kOhm source, mid code, chopper state 0, by the model's equations."""
    current = ((vin - loop["vos_ch0_v"]) / (loop["r_in_ohm"] + SOURCE_OHM)
               + loop["i_leak_in_ch0_a"])
    return current / packet["q_ref_c"]


def figures(loop, dac, packet, seconds, jitter=None):
    """A few figures for the run's log, as `name = number`."""
    rates = dict((round(interval * 1e9), relative) for interval, relative in packet["rates"])
    longest = max(rates)
    result = {
        "r_in_kohm": loop["r_in_ohm"] / 1e3,
        "r_ratio_pct": 100.0 * abs(loop["r_cal_ohm"] / loop["r_in_ohm"] - 1.0),
        "vos_ch0_mv": loop["vos_ch0_v"] * 1e3, "vos_ch1_mv": loop["vos_ch1_v"] * 1e3,
        **{f"leak_{path}_ch{state}_na": loop[f"i_leak_{path}_ch{state}_a"] * 1e9
           for path in ("in", "cal") for state in (0, 1)},
        "dac_base_ua": dac["base"] * 1e6,
        "td_ns": packet["t_d_s"] * 1e9, "fit_residual_ns": packet["fit_residual_s"] * 1e9,
        "restart_ns": packet["t_restart_s"] * 1e9,
        "w128_ns": packet["w_code128_s"] * 1e9, "i0_ua": packet["i0_a"] * 1e6,
        "q_ref_pc": packet["q_ref_c"] * 1e12,
        "q_rel_1p3mhz": rates.get(750, float("nan")), "q_rel_100khz": rates.get(10000, float("nan")),
        "q_rel_idle": rates[longest],
        "comp_hyst_mv": (packet["comp_rise_v"] - packet["comp_fall_v"]) * 1e3,
        "comp_vth_mv": 0.5 * (packet["comp_rise_v"] + packet["comp_fall_v"]) * 1e3,
        "comp_delay_ns": packet["comp_delay_s"] * 1e9,
        "comp_delay_rise_ns": packet["comp_delay_rise_s"] * 1e9,
        "cint_pf": packet["c_int_f"] * 1e12,
        "f_half_khz": half_scale_frequency(loop, packet) / 1e3,
        "fout_skew_ns": packet["fout_skew_s"] * 1e9,
        "fout_rise_ns": packet["fout_rise_delay_s"] * 1e9,
        "fout_fall_ns": packet["fout_fall_delay_s"] * 1e9,
        "fout_skew_spread_ns": packet["fout_skew_spread_s"] * 1e9,
        "fout_high128_ns": (packet["w_code128_s"] + packet["fout_skew_s"]) * 1e9,
    }
    if jitter is not None:
        result["jitter_ppm"] = jitter["rel"] * 1e6
        for row in jitter["rows"]:
            label = f"{row['vin_v']:.1f}".replace(".", "p")
            result[f"jitter_v{label}_ppm"] = row["period_jitter_ppm"]
            result[f"jitter_v{label}_ps"] = row["period_jitter_ps"]
    for name, value in seconds.items():
        result[f"cpu_{name}_s"] = value
    result["cpu_s"] = sum(seconds.values())
    return result


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParamsError(f"{', '.join(missing)} not set: run it as a signoff command bench")
    header, netlist, folder = (os.path.abspath(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ParamsError(f"{path}: no such file")
    if not os.path.isdir(folder):
        raise ParamsError(f"{folder}: no such folder")
    return header, netlist, folder


def run_key(header, netlist):
    """Digest of the decks, the levels above the cells, the header, the cells, the measurement
    code, the corner and the seed. SPICE comment lines are left out: the netlist's first line
    names the bench that wrote it."""
    digest = hashlib.sha256()

    def add(path):
        with open(path) as handle:
            for line in handle:
                if not line.lstrip().startswith("*"):
                    digest.update(line.encode())
        digest.update(b"\0")

    for name, (title, levels, data) in DECKS.items():
        digest.update(f"{name}\0{title}\0{data}\0".encode())
        for level in levels:
            add(os.path.join(ROOT, level))
        add(os.path.join(ROOT, "benches", "model", f"{name}.sp"))
    for name in NOISE_DECKS:
        digest.update(f"{name}\0".encode())
        add(os.path.join(ROOT, name))
        for path in noise_deck_files(name):
            add(os.path.join(ROOT, path))
    add(header)
    add(netlist)
    for module in KEYED_CODE:
        add(os.path.join(ROOT, module))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_SEED"):
        digest.update(f"{name}={os.environ.get(name, '')}\0".encode())
    return digest.hexdigest()[:24]


def write_file(path, text):
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.params OUTFILE", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
        store = os.path.join(CACHE, run_key(header, netlist))
        os.makedirs(CACHE, exist_ok=True)
        # one run computes a set while the others with the same key wait for it
        with open(store + ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if os.path.isfile(store + ".params") and os.path.isfile(store + ".figures"):
                shutil.copyfile(store + ".params", argv[1] + ".partial")
                os.replace(argv[1] + ".partial", argv[1])
                with open(store + ".figures") as handle:
                    stored = handle.read()
                print(f"meas.params: reused the set of an identical run ({store}); its decks "
                      "were not run again here", file=sys.stderr)
                # the CPU seconds were spent by the run that made the set
                for line in stored.splitlines():
                    if not line.startswith("cpu_"):
                        print(line)
                print("reused = 1")
                return 0
            return compute(argv[1], header, netlist, folder, store)
    except OSError as error:
        print(f"meas.params: {error}", file=sys.stderr)
        return 1
    except (ParamsError, wave.MeasureError) as error:
        print(f"meas.params: {error}", file=sys.stderr)
        return 1


def compute(target, header, netlist, folder, store):
    try:
        seconds = {}
        tables = {}
        for name in DECKS:
            tables[name], seconds[name] = run_deck(name, folder, header, netlist)
        dac, ramp = dac_currents(tables["dac"])
        loop = loop_parameters(tables["loop"])
        packet = packet_parameters(tables["packet"], ramp)
        estimate, seconds["noise"] = run_noise(folder, header)
        jitter = {"rel": period_jitter_rel(estimate["rows"]), "rows": estimate["rows"]}
        lines = parameter_lines(loop, dac, packet, os.environ.get("SIGNOFF_CORNER", "?"),
                                os.environ.get("SIGNOFF_SEED", ""), jitter["rel"])
    except (ParamsError, wave.MeasureError) as error:
        print(f"meas.params: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    printed = "".join(f"{name} = {value:.6g}\n"
                      for name, value in figures(loop, dac, packet, seconds, jitter).items())
    write_file(target, text)
    print(printed, end="")
    write_file(store + ".params", text)
    write_file(store + ".figures", printed)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
