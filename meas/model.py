"""Command benches of the real-number model: cal, linmodel, drift, logic and the sweep.

The agreement bench, which also runs the converter on transistors, is meas.agree.

Usage: python3 -m meas.model BENCH   (from the project's root, inside a signoff command bench)

Each bench first runs the block benches of meas.params at its own corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the calibration logic and the model in Icarus.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from meas import wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/mocvf_model.sv", "rtl/mocvf_cal.sv", "tb/mocvf_tb.sv"]
LOGIC_CASES = "tests/cases/logic_cases.toml"

SCALE_MHZ_PER_V = 0.5
FULL_SCALE_V = 2.0
CAL_TEMP_C = 27.0
# 512 + 8 (64 + 8192) cycles of the bits, 64 + 8192 of the rounding window and 64 + 8192 of
# the final code's own window, and a few of synchroniser
SEARCH_CYCLES = 83072 + 8
# then 64 cycles of settling and the reference window: 2^TRACK_LOG2 + 1 pulses on VCAL, near
# 750 kHz at the calibrated code; 5% slower is allowed
TRACK_LOG2 = 17
REF_FREQUENCY_MIN_HZ = 0.95 * 750e3
CLOCK_HZ = 4e6


def cycles_max(track_log2=TRACK_LOG2):
    """Clock cycles from the reset's release to cal_done at most."""
    return SEARCH_CYCLES + 64 + math.ceil(((1 << track_log2) + 1) * CLOCK_HZ / REF_FREQUENCY_MIN_HZ)


SEARCH_CYCLES_MAX = cycles_max()


class BenchError(Exception):
    pass


# ICARUS

def compile_bench(folder, track_log2=TRACK_LOG2):
    """The bench, logic and model as one vvp file in folder, with the logic's tracking window
    of 2^track_log2 pulses (the product's own unless a case shortens it)."""
    if not isinstance(track_log2, int) or not 8 <= track_log2 <= 20:
        raise BenchError(f"tracking window 2^{track_log2} is outside 2^8 to 2^20")
    suffix = "" if track_log2 == TRACK_LOG2 else f"_k{track_log2}"
    target = os.path.join(folder, f"mocvf_tb{suffix}.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    result = subprocess.run(["iverilog", "-g2012", f"-Pmocvf_tb.TRACK_LOG2={track_log2}", "-o",
                             target] + sources, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_bench(vvp, plusargs, log=None):
    """One run of the bench; its 'name = value' lines and 'point' lines.

    No wall-clock limit of its own: the bench bounds each wait in simulated time or clock cycles
    and ends with $finish, and signoff's time-out of the bench stops a run that hangs. A limit of
    900 s here stopped the drift bench's run to 125 C under CI's full load (Design failures,
    "The CI run of d206fd5")."""
    result = subprocess.run(["vvp", "-n", vvp] + [f"+{arg}" for arg in plusargs],
                            capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(" ".join(["vvp", "-n", vvp] + plusargs) + "\n" + result.stdout
                         + result.stderr)
    return parse_output(result.stdout + result.stderr, result.returncode)


LINE = re.compile(r"^(\w+) = (\S+)$")
POINT = re.compile(r"^point (\d+) (\S+) (\S+)$")


def parse_output(text, returncode=0):
    """Figures and points of one run; a crash, an error line or a missing end fails."""
    figures, points = {}, []
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in: {line}")
            continue
        match = POINT.match(line)
        if match:
            points.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
            continue
        # the model and the bench print only their errors under their own names
        if (line.startswith(("model:", "bench:")) or "error" in line.lower()
                or "fatal" in line.lower()):
            raise BenchError(f"bench reported: {line}")
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if figures.get("bench_end") != 1.0:
        raise BenchError("the bench did not reach its end")
    return figures, points


# BLOCK BENCHES

def block_parameters(folder, header=None, temp=None):
    """Runs meas.params at this corner (or at another temperature through a header copy)."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ)
    if header is not None:
        environment["SIGNOFF_HEADER"] = header
        environment["SIGNOFF_TEMP"] = str(temp)
    environment["SIGNOFF_DIR"] = folder
    target = os.path.join(folder, "model.params")
    with open(os.path.join(folder, "params.log"), "w") as log:
        result = subprocess.run([sys.executable, "-m", "meas.params", target], cwd=ROOT,
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"block benches failed in {folder} (params.log)")
    return target


def header_at(header, temp, folder):
    """A copy of the corner's header at another temperature; it must hold one .temp line."""
    with open(header) as handle:
        text = handle.read()
    lines = re.findall(r"^\.temp .*$", text, flags=re.M)
    if len(lines) != 1:
        raise BenchError(f"{header} holds {len(lines)} .temp lines, need 1")
    os.makedirs(folder, exist_ok=True)
    copy = os.path.join(folder, "header.spice")
    with open(copy, "w") as handle:
        handle.write(re.sub(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M))
    return copy


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 2:
                raise BenchError(f"unreadable parameter line: {line}")
            values[fields[0]] = float(fields[1])
    return values


# FIGURES

def scale_error_pct(figures, suffix=""):
    """Endpoint scale error of the input path after calibration, in %, signed."""
    key = f"sf_err{suffix}_pct"
    if key not in figures:
        raise BenchError(f"no {key} in the bench's output")
    low, high = figures[f"f_low{suffix}_hz"], figures[f"f_high{suffix}_hz"]
    if not (low > 0 and high > low):
        raise BenchError(f"no output at the endpoints ({low:g}, {high:g} Hz)")
    scale = (high - low) / (0.9 * FULL_SCALE_V) * 1e-6
    return 100.0 * (scale / SCALE_MHZ_PER_V - 1.0)


def linearity(points):
    """Endpoint nonlinearity in % FS of the model's sweep, and its inputs and outputs."""
    if not points:
        raise BenchError("the sweep printed no points")
    points = sorted(points)
    inputs = np.array([point[1] for point in points])
    outputs = np.array([point[2] for point in points])
    if not np.all(outputs > 0):
        raise BenchError("no output at some input of the sweep")
    if not np.all(np.diff(inputs) > 0):
        raise BenchError("sweep inputs are not ascending")
    return abs(wave.endpoint_nonlinearity(inputs, outputs)), inputs, outputs


def drift_ppm_per_c(scales):
    """Worst scale drift against the calibration temperature, from {temp: scale}."""
    if CAL_TEMP_C not in scales or len(scales) < 2:
        raise BenchError("need the calibration temperature and one other")
    reference = scales[CAL_TEMP_C]
    worst = 0.0
    for temp, scale in scales.items():
        if temp == CAL_TEMP_C:
            continue
        drift = 1e6 * (scale / reference - 1.0) / (temp - CAL_TEMP_C)
        if abs(drift) > abs(worst):
            worst = drift
    return worst


# BENCHES

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return folder


def bench_cal():
    folder = work_folder()
    params = block_parameters(os.path.join(folder, "blocks"))
    vvp = compile_bench(folder)
    figures, _ = run_bench(vvp, ["mode=cal", f"model_params={params}"],
                           os.path.join(folder, "cal.log"))
    error = scale_error_pct(figures)
    print(f"cal: code {figures['code']:.0f} (nearest by the equation "
          f"{figures['nearest_code']:.0f}), {figures['cycles']:.0f} cycles, final code's count "
          f"{figures['final_count']:.0f}, scale error {error:+.4f}%")
    return {"sf_err_pct": abs(error), "code": figures["code"],
            "nearest_code": figures["nearest_code"], "cal_err": figures["cal_err"],
            "cycles": figures["cycles"], "final_count": figures["final_count"]}


def noiseless(folder):
    """Plusarg of a parameter file that turns the model's period jitter off.

    The transfer curve and the agreement with the transistors are read from 20-period
    measurements: ngspice's devices are silent in transient, and the jitter's random walk would
    only add its noise to a curve that it does not move on average."""
    path = os.path.join(folder, "noiseless.params")
    with open(path, "w") as handle:
        handle.write("# the transfer curve without the model's period jitter\nperiod_jitter_rel 0\n")
    return f"case_params={path}"


def bench_linmodel(points=64, csv=None):
    folder = work_folder()
    params = block_parameters(os.path.join(folder, "blocks"))
    vvp = compile_bench(folder)
    _, sweep = run_bench(vvp, ["mode=linmodel", f"model_params={params}", f"points={points}",
                               noiseless(folder)], os.path.join(folder, "linmodel.log"))
    if len(sweep) != points:
        raise BenchError(f"{len(sweep)} points, need {points}")
    nonlinearity, inputs, outputs = linearity(sweep)
    line = outputs[0] + (outputs[-1] - outputs[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    with open(csv or os.path.join(folder, "linmodel.csv"), "w") as handle:
        handle.write("corner,vin_v,f_hz,nl_pct_fs\n")
        for vin, f, straight in zip(inputs, outputs, line):
            handle.write(f"{os.environ.get('SIGNOFF_CORNER', '')},{vin:.9f},{f:.9e},"
                         f"{100.0 * (f - straight) / outputs[-1]:.6f}\n")
    return {"nl_pct_fs": nonlinearity, "points": float(points)}


# The drift bench: calibrated at 27 C, then the temperature ramped to each end of the range
# while the logic tracks at full scale, and held there. Windows of 2^15 pulses (33 ms at full
# scale, a quarter of the product's) fit the ramp into a few minutes of Icarus; their sum is
# then twice as noisy as the product's.
DRIFT_TRACK_LOG2 = 15
DRIFT_RAMPS = {"cold": (-40.0, 12), "hot": (125.0, 20)}  # end, windows of ramp
DRIFT_SETTLE_WINDOWS = 3
DRIFT_HOLD_WINDOWS = 12
DRIFT_MEAN_WINDOWS = 8


def drift_figures(points, count, temp):
    """The tracked drift in ppm/C from the points of one ramp run: the mean scale error over the
    last `count` windows, which must all lie at the ramp's end temperature.

    points are (window, temperature, scale error in %); the run holds a few more windows than
    it averages, since the ramp's last step may land a window late."""
    held = [error for _, at, error in points[-count:] if at == temp] if count > 0 else []
    if len(held) != count or count < 1:
        raise BenchError(f"{len(held)} of the last {count} windows at {temp:g} C")
    return 1e4 * (sum(held) / count) / (temp - CAL_TEMP_C)


def bench_drift():
    folder = work_folder()
    with ThreadPoolExecutor(max_workers=1) as pool:
        nominal = pool.submit(block_parameters, os.path.join(folder, "blocks_27"))
        sets = temperature_sets(folder, list(DRIFT_RAMPS))
        params = nominal.result()
    vvp = compile_bench(folder, DRIFT_TRACK_LOG2)

    def one(name):
        temp, ramp = DRIFT_RAMPS[name]
        args = ["mode=track", f"model_params={params}", f"{name}_params={sets[name]}",
                "track_pct=100", f"ramp_to_c={temp:g}", f"settle_windows={DRIFT_SETTLE_WINDOWS}",
                f"ramp_windows={ramp}", f"hold_windows={DRIFT_HOLD_WINDOWS}"]
        return run_bench(vvp, args, os.path.join(folder, f"drift_{name}.log"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(DRIFT_RAMPS, pool.map(one, DRIFT_RAMPS)))
    result = {}
    for name, (figures, points) in runs.items():
        temp = DRIFT_RAMPS[name][0]
        if figures.get("cal_err") != 0.0 or figures.get("cal_err_end") != 0.0:
            raise BenchError(f"cal_err raised in the {name} run")
        tracked = drift_figures(points, DRIFT_MEAN_WINDOWS, temp)
        held = 1e4 * figures["track_err_held_pct"] / (temp - CAL_TEMP_C)
        print(f"drift: {temp:6.1f} C  tracking {tracked:+8.2f} ppm/C (mean of the last "
              f"{DRIFT_MEAN_WINDOWS} windows), code held {held:+8.2f} ppm/C; windows of "
              f"2^{DRIFT_TRACK_LOG2} pulses at full scale")
        result[f"{name}_ppm_per_c"] = tracked
        result[f"held_{name}_ppm_per_c"] = held
    result["ppm_per_c"] = max(abs(result["cold_ppm_per_c"]), abs(result["hot_ppm_per_c"]))
    result["held_ppm_per_c"] = max(abs(result["held_cold_ppm_per_c"]),
                                   abs(result["held_hot_ppm_per_c"]))
    return result


# LOGIC BENCH

def case_plusargs(case, params, folder):
    """Plusargs of one case: the model's file, the case's own overrides and its stimulus."""
    args = [f"model_params={params}", f"mode={case.get('mode', 'cal')}"]
    overrides = case.get("params", {})
    if overrides:
        path = os.path.join(folder, f"{case['name']}.params")
        with open(path, "w") as handle:
            for name, value in overrides.items():
                handle.write(f"{name} {float(value):.12g}\n")
        args.append(f"case_params={path}")
    for key in ("place_code", "untrimmed_pct", "analog_start_us", "reset_us", "dropout_at_us",
                "dropout_us", "rerst_at_us", "rerst_us") + TRACK_FLOATS:
        if key in case:
            args.append(f"{key}={float(case[key]):g}")
    for key in ("chop_run", "count_base", "count_slope", "count_code") + TRACK_INTEGERS:
        if key in case:
            value = case[key]
            if isinstance(value, bool) or not isinstance(value, int):
                raise BenchError(f"case {case['name']}: {key} must be an integer")
            args.append(f"{key}={value}")
    inputs, gates = gate_plan(case)
    if inputs:
        args.append(f"inputs={len(inputs)}")
        args += [f"input_pct_{k}={percent:g}" for k, percent in enumerate(inputs)]
        args.append(f"gates={len(gates)}")
        for k, (phase, gate_ms) in enumerate(gates):
            args += [f"gate_phase_{k}={phase:g}", f"gate_ms_{k}={gate_ms:g}"]
    return args


# the tracking mode's stimulus: its input (in % FS, or as a frequency), a temperature ramp
# over a number of windows' time, an input step or a pause near zero in a window
TRACK_FLOATS = ("track_pct", "track_hz", "ramp_to_c", "step_to_pct", "zero_us")
TRACK_INTEGERS = ("settle_windows", "ramp_windows", "hold_windows", "track_run")


# A case of the search or the chopper ends its checks at cal_done or reads gates in operation,
# so unless it names its own it runs the logic with a tracking window of 2^13 pulses, whose
# reference window takes 11 ms in place of 175 ms; the nominal case and the tracking cases
# at simple fractions of the clock run the product's 2^17.
SEARCH_CASE_TRACK_LOG2 = 13


def case_track_log2(case):
    """The tracking window of a case: what it names, else the product's 2^17 pulses for a
    tracking case and 2^13 for the others."""
    default = TRACK_LOG2 if case.get("mode") == "track" else SEARCH_CASE_TRACK_LOG2
    value = case.get("track_log2", default)
    if isinstance(value, bool) or not isinstance(value, int):
        raise BenchError(f"case {case['name']}: track_log2 must be an integer")
    return value


def case_temperatures(case):
    """The block-bench sets that a case's temperature ramp needs: 'cold', 'hot' or none."""
    if "ramp_to_c" not in case:
        return []
    target = float(case["ramp_to_c"])
    if not -40.0 <= target <= 125.0 or target == CAL_TEMP_C:
        raise BenchError(f"case {case['name']}: ramp_to_c {target:g} is not within -40 to 125 C "
                         f"away from {CAL_TEMP_C:g} C")
    return ["cold"] if target < CAL_TEMP_C else ["hot"]


def gate_plan(case):
    """The chopped mode's inputs in % FS and its gates as (chop periods after a toggle, ms)."""
    inputs = [float(value) for value in case.get("inputs_pct", [])]
    gates = []
    for gate in case.get("gates", []):
        if len(gate) != 2 or not float(gate[1]) > 0:
            raise BenchError(f"case {case['name']}: a gate is [phase, ms], got {gate}")
        gates.append((float(gate[0]), float(gate[1])))
    if bool(inputs) != bool(gates):
        raise BenchError(f"case {case['name']}: inputs_pct and gates go together")
    return inputs, gates


def gate_residuals(case, figures):
    """[(input % FS, phase, ms, residual mV, total mV)] of a chopped case; a missing gate fails.

    The residual is the gate's reading against the model's chop-mean frequency; the total adds
    the mean of the two states' offsets, so it is the reading's error against the input.
    """
    inputs, gates = gate_plan(case)
    rows = []
    for i, percent in enumerate(inputs):
        for g, (phase, gate_ms) in enumerate(gates):
            key = f"gate_{i}_{g}_mv"
            if key not in figures or "mean_offset_mv" not in figures:
                raise BenchError(f"no {key} or mean_offset_mv in the bench's output")
            if figures.get(f"gate_{i}_{g}_periods", 0) < 2:
                raise BenchError(f"gate {i} {g} holds fewer than two whole periods")
            residual = figures[key]
            rows.append((percent, phase, gate_ms, residual, residual - figures["mean_offset_mv"]))
    return rows


def check_case(case, figures):
    """The failed checks of one logic case, as text."""
    failures = []
    expect = case.get("expect", {})

    def need(condition, text):
        if not condition:
            failures.append(text)

    def equal(name, value):
        return name in figures and figures[name] == float(value)

    # EVERY CASE
    need(figures.get("cal_done") == 1.0, "cal_done never rose")
    need(figures.get("cycles", 1e9) <= cycles_max(case_track_log2(case)),
         f"the search took {figures.get('cycles', float('nan')):.0f} cycles")
    need(figures.get("sel_cal_after") == 0.0, "VIN not reselected")
    half = figures.get("chop_half_parameter", float("nan"))
    need(half >= 1, "no chopper half-period printed")
    need(figures.get("chop_cal_toggles", 0) >= 1 and equal("chop_cal_half_min", half)
         and equal("chop_cal_half_max", half),
         f"CHOP not toggling every {half:.0f} cycles in calibration "
         f"({figures.get('chop_cal_half_min')} to {figures.get('chop_cal_half_max')})")
    if case.get("chop_run", 1):
        need(figures.get("chop_run_toggles", 0) >= 2 and equal("chop_run_half_min", half)
             and equal("chop_run_half_max", half),
             f"CHOP not toggling every {half:.0f} cycles in operation "
             f"({figures.get('chop_run_half_min')} to {figures.get('chop_run_half_max')})")
    else:
        need(figures.get("parked_edges", 0) >= 1 and figures.get("parked_high_edges") == 0.0,
             f"CHOP not parked low with chop_run 0 ({figures.get('parked_high_edges')} edges high)")

    # THE CASE'S OWN
    if "cal_err" in expect:
        need(figures.get("cal_err") == float(expect["cal_err"]),
             f"cal_err {figures.get('cal_err')}, expected {expect['cal_err']}")
    if expect.get("code") == "placed+1":
        target = math.floor(float(case["place_code"])) + 1
        need(figures.get("code") == target, f"code {figures.get('code')}, expected {target}")
    elif expect.get("code") == "nearest":
        need(abs(figures.get("code", -99) - figures.get("nearest_code", 99)) <= 0,
             f"code {figures.get('code')}, nearest by the equation {figures.get('nearest_code')}")
    elif "code" in expect:
        need(figures.get("code") == float(expect["code"]),
             f"code {figures.get('code')}, expected {expect['code']}")
    if "code_truncated" in expect:
        need(equal("code_truncated", expect["code_truncated"]),
             f"search result before rounding {figures.get('code_truncated')}, "
             f"expected {expect['code_truncated']}")
    for name, value in expect.get("figures", {}).items():
        need(equal(name, value), f"{name} {figures.get(name)}, expected {value}")
    if "sf_err_max_pct" in expect:
        try:
            error = scale_error_pct(figures)
            need(abs(error) <= float(expect["sf_err_max_pct"]),
                 f"scale error {error:+.3f}% beyond {expect['sf_err_max_pct']}%")
        except BenchError as problem:
            failures.append(str(problem))
    gate_limits = [key for key in ("gate_residual_max_mv", "gate_residual_min_mv",
                                   "gate_total_max_mv") if key in expect]
    if gate_limits:
        try:
            rows = gate_residuals(case, figures)
            need(rows, "the case names no gates")
        except BenchError as problem:
            failures.append(str(problem))
            rows = []
        for percent, phase, gate_ms, residual, total in rows:
            where = f"{percent:g}% FS, gate of {gate_ms:g} ms at {phase:g} chop period"
            if "gate_residual_max_mv" in expect:
                need(abs(residual) <= float(expect["gate_residual_max_mv"]),
                     f"{where}: {residual:+.3f} mV beyond {expect['gate_residual_max_mv']} mV")
            if "gate_residual_min_mv" in expect:
                need(abs(residual) >= float(expect["gate_residual_min_mv"]),
                     f"{where}: {residual:+.3f} mV within {expect['gate_residual_min_mv']} mV")
            if "gate_total_max_mv" in expect:
                need(abs(total) <= float(expect["gate_total_max_mv"]),
                     f"{where}: {total:+.3f} mV with the mean offset, beyond "
                     f"{expect['gate_total_max_mv']} mV")
    # TRACKING
    limits = {"track_err_worst_max_pct": ("track_err_worst_pct", "worst scale error in operation"),
              "track_err_end_max_pct": ("track_err_end_pct", "scale error at the end"),
              "window_err_max_pct": ("window_err_worst_pct", "worst window sum against the true "
                                     "high time"),
              "ref_err_max_pct": ("ref_sum_err_pct", "reference window against the true high "
                                  "time")}
    for key, (name, text) in limits.items():
        if key in expect:
            value = figures.get(name)
            need(value is not None and abs(value) <= float(expect[key]),
                 f"{text} {value} %, beyond {expect[key]} %")
    if "track_err_held_min_pct" in expect:
        value = figures.get("track_err_held_pct")
        need(value is not None and abs(value) >= float(expect["track_err_held_min_pct"]),
             f"the held code's scale error {value} %, within {expect['track_err_held_min_pct']} %")
    for key, name in (("track_restarts_min", "track_restarts"),
                      ("track_discarded_min", "track_discarded"),
                      ("track_accepted_min", "track_accepted")):
        if key in expect:
            need(figures.get(name, -1) >= float(expect[key]),
                 f"{name} {figures.get(name)}, expected at least {expect[key]}")
    for key, name in (("track_discarded_max", "track_discarded"),
                      ("track_steps_max", "track_steps")):
        if key in expect:
            need(figures.get(name, 1e9) <= float(expect[key]),
                 f"{name} {figures.get(name)}, expected at most {expect[key]}")
    if "code_moved" in expect:
        need(equal("track_code_moved", int(bool(expect["code_moved"]))),
             f"quarter code moved {figures.get('track_code_moved')}, expected "
             f"{int(bool(expect['code_moved']))}")
    if "cal_err_end" in expect:
        need(equal("cal_err_end", expect["cal_err_end"]),
             f"cal_err at the end {figures.get('cal_err_end')}, expected {expect['cal_err_end']}")
    if "chop_stop_max_cycles" in expect:
        need(figures.get("chop_stop_cycles", 1e9) <= float(expect["chop_stop_max_cycles"]),
             f"CHOP low {figures.get('chop_stop_cycles')} cycles after chop_run fell")
    if expect.get("chop_resume_clean"):
        resume = figures.get("chop_resume_cycles", -1)
        need(half <= resume <= half + 3,
             f"CHOP's first toggle {resume} cycles after chop_run rose, expected {half:.0f} "
             f"to {half + 3:.0f}")
        need(equal("chop_resume_half_min", half) and equal("chop_resume_half_max", half),
             f"CHOP's half-periods after the restart {figures.get('chop_resume_half_min')} "
             f"to {figures.get('chop_resume_half_max')}, expected {half:.0f}")
    return failures


def case_state(case, failures):
    """(state, failures that count) of a case from its check's failures.

    A case that failed and is listed as a miss (its listed_miss names the reason, and
    signoff/pending holds it) is printed as a miss and does not count; a listed miss that
    passes counts as a failure, so that the list never holds a case that no longer fails."""
    listed = case.get("listed_miss")
    if listed and failures:
        return "MISS (listed)", []
    if listed:
        return "FAIL", ["listed as a miss but passes: take it off signoff/pending and its "
                        "listed_miss"]
    return ("pass", []) if not failures else ("FAIL", list(failures))


def load_cases(path):
    with open(path, "rb") as handle:
        cases = tomllib.load(handle).get("case", [])
    if not cases:
        raise BenchError(f"no [[case]] in {path}")
    names = [case.get("name") for case in cases]
    if None in names or len(set(names)) != len(names):
        raise BenchError("a case has no name, or two cases share one")
    for case in cases:
        if not case.get("expect"):
            raise BenchError(f"case {case['name']} expects nothing")
        if "listed_miss" in case and not str(case["listed_miss"]).strip():
            raise BenchError(f"case {case['name']} is listed as a miss with no reason")
        gate_plan(case)
        case_track_log2(case)
        case_temperatures(case)
    return cases


def temperature_sets(folder, names):
    """Block-bench parameter files at -40 and 125 C, through copies of the corner's header."""
    header = os.environ.get("SIGNOFF_HEADER")
    if names and not header:
        raise BenchError("SIGNOFF_HEADER is not set")
    def one(name):
        temp = {"cold": -40.0, "hot": 125.0}[name]
        copy = header_at(header, temp, os.path.join(folder, f"blocks_{name}"))
        return block_parameters(os.path.join(folder, f"blocks_{name}"), copy, temp)

    # each set runs its decks one after another, one ngspice thread each
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        return dict(zip(names, pool.map(one, names)))


def bench_logic(workers=4):
    folder = work_folder()
    cases = load_cases(os.path.join(ROOT, LOGIC_CASES))
    with ThreadPoolExecutor(max_workers=1) as pool:
        nominal = pool.submit(block_parameters, os.path.join(folder, "blocks"))
        sets = temperature_sets(folder, sorted({t for c in cases for t in case_temperatures(c)}))
        params = nominal.result()
    vvps = {k: compile_bench(folder, k) for k in sorted({case_track_log2(c) for c in cases})}
    results = {}

    def one(case):
        try:
            args = case_plusargs(case, params, folder)
            args += [f"{name}_params={sets[name]}" for name in case_temperatures(case)]
            figures, _ = run_bench(vvps[case_track_log2(case)], args,
                                   os.path.join(folder, f"{case['name']}.log"))
            return check_case(case, figures), figures
        except (BenchError, subprocess.TimeoutExpired) as problem:
            return [f"did not run: {problem}"], {}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for case, outcome in zip(cases, pool.map(one, cases)):
            results[case["name"]] = outcome
    failed, misses = 0, 0
    chopped, parked, windows, references = [], [], [], []
    for case in cases:
        found, figures = results[case["name"]]
        state, failures = case_state(case, found)
        misses += state.startswith("MISS")
        print(f"logic: {case['name']:26s} {state}  code {figures.get('code', float('nan')):.0f}  "
              f"cal_err {figures.get('cal_err', float('nan')):.0f}  cycles "
              f"{figures.get('cycles', float('nan')):.0f}  final count "
              f"{figures.get('final_count', float('nan')):.0f}")
        try:
            rows = gate_residuals(case, figures) if figures else []
        except BenchError:
            rows = []
        for percent, phase, gate_ms, residual, total in rows:
            print(f"logic:   {percent:5.1f}% FS, gate {gate_ms:.2f} ms at {phase:.2f} chop period: "
                  f"{residual:+.4f} mV against the chop mean, {total:+.4f} mV with the mean offset")
            (chopped if case.get("chop_run", 1) else parked).append(abs(total))
        if "track_windows" in figures:
            print(f"logic:   tracking, windows of 2^{case_track_log2(case)} pulses: "
                  f"{figures['track_windows']:.0f} windows ({figures.get('track_accepted', 0):.0f} "
                  f"accepted, {figures.get('track_discarded', 0):.0f} discarded, "
                  f"{figures.get('track_restarts', 0):.0f} restarts, "
                  f"{figures.get('track_steps', 0):.0f} steps); scale worst "
                  f"{figures.get('track_err_worst_pct', float('nan')):+.4f}%, at the end "
                  f"{figures.get('track_err_end_pct', float('nan')):+.4f}%, held code "
                  f"{figures.get('track_err_held_pct', float('nan')):+.4f}%; window sum worst "
                  f"{figures.get('window_err_worst_pct', float('nan')):.4f}%, reference window "
                  f"{figures.get('ref_sum_err_pct', float('nan')):+.4f}%")
            if case_track_log2(case) == TRACK_LOG2 and "window_err_worst_pct" in figures:
                windows.append(figures["window_err_worst_pct"])
        # a case whose converter never runs on VCAL (vcal_open) has no true high time to
        # compare, and its reference window is judged by cal_err instead
        if "ref_sum_err_pct" in figures and math.isfinite(figures["ref_sum_err_pct"]):
            references.append(abs(figures["ref_sum_err_pct"]))
        for failure in (found if state.startswith("MISS") else failures):
            print(f"logic:   {failure}")
        if state.startswith("MISS"):
            print(f"logic:   listed miss: {case['listed_miss']}")
        failed += len(failures)
    figures = {"failures": float(failed), "cases": float(len(cases)),
               "listed_misses": float(misses)}
    # the residual in operation (mean offset, gate residual and slip) and the cost of parking
    if chopped:
        figures["gate_worst_mv"] = max(chopped)
    if parked:
        figures["parked_worst_mv"] = max(parked)
    # the product's window (2^17 pulses) against the true high time, in operation and on VCAL
    if windows:
        figures["window_err_worst_pct"] = max(windows)
    if references:
        figures["ref_err_worst_pct"] = max(references)
    return figures


# SWEEP OF THE UNTRIMMED ERROR (make cal-sweep)

def bench_sweep(low=-20.0, high=20.0, step=0.02, workers=6):
    folder = work_folder()
    params = block_parameters(os.path.join(folder, "blocks"))
    vvp = compile_bench(folder)
    count = int(round((high - low) / step)) + 1
    values = [low + step * k for k in range(count)]

    def one(untrimmed):
        figures, _ = run_bench(vvp, ["mode=cal", f"model_params={params}", "truncated",
                                     f"untrimmed_pct={untrimmed:.4f}"])
        if not 0 <= figures.get("code_truncated", -1) <= 255:
            raise BenchError(f"no search result before rounding at {untrimmed:+.2f}% "
                             f"({figures.get('code_truncated')})")
        rounded = scale_error_pct(figures)
        truncated = scale_error_pct(figures, "_truncated")
        return untrimmed, figures["code"], figures["code_truncated"], figures["cal_err"], \
            rounded, truncated

    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, values))
    csv = os.path.join(folder, "sweep.csv")
    with open(csv, "w") as handle:
        handle.write("untrimmed_pct,code,code_truncated,cal_err,err_round_pct,err_trunc_pct\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    rounded = max(rows, key=lambda row: abs(row[4]))
    truncated = max(rows, key=lambda row: abs(row[5]))
    flagged = sum(1 for row in rows if row[3])
    print(f"sweep: {len(rows)} untrimmed errors from {low:+g}% to {high:+g}%, {flagged} with cal_err")
    print(f"sweep: worst with rounding {rounded[4]:+.4f}% at {rounded[0]:+.2f}% (code {rounded[1]:.0f})")
    print(f"sweep: worst without {truncated[5]:+.4f}% at {truncated[0]:+.2f}% (code {truncated[2]:.0f})")
    return {"worst_round_pct": abs(rounded[4]), "worst_trunc_pct": abs(truncated[5]),
            "points": float(len(rows)), "flagged": float(flagged)}


BENCHES = {"cal": bench_cal, "linmodel": bench_linmodel,
           "drift": bench_drift, "logic": bench_logic, "sweep": bench_sweep}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.model {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        if argv[1] == "linmodel" and len(argv) > 2:
            figures = bench_linmodel(points=int(argv[2]))
        else:
            figures = BENCHES[argv[1]]()
    except (BenchError, wave.MeasureError, KeyError, subprocess.TimeoutExpired) as problem:
        print(f"{argv[1]}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # CPU time of the block benches and Icarus, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
