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
SEARCH_CYCLES_MAX = 83072 + 8
VVP_TIMEOUT_S = 600


class BenchError(Exception):
    pass


# ICARUS

def compile_bench(folder):
    """The bench, logic and model as one vvp file in folder."""
    target = os.path.join(folder, "mocvf_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_bench(vvp, plusargs, log=None):
    """One run of the bench; its 'name = value' lines and 'point' lines."""
    result = subprocess.run(["vvp", "-n", vvp] + [f"+{arg}" for arg in plusargs],
                            capture_output=True, text=True, timeout=VVP_TIMEOUT_S)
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


def bench_linmodel(points=64, csv=None):
    folder = work_folder()
    params = block_parameters(os.path.join(folder, "blocks"))
    vvp = compile_bench(folder)
    _, sweep = run_bench(vvp, ["mode=linmodel", f"model_params={params}", f"points={points}"],
                         os.path.join(folder, "linmodel.log"))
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


def bench_drift():
    folder = work_folder()
    header = os.environ["SIGNOFF_HEADER"]
    temps = {"cold": -40.0, "hot": 125.0}
    params = {"cal": block_parameters(os.path.join(folder, "blocks_27"))}
    for name, temp in temps.items():
        copy = header_at(header, temp, os.path.join(folder, f"blocks_{name}"))
        params[name] = block_parameters(os.path.join(folder, f"blocks_{name}"), copy, temp)
    vvp = compile_bench(folder)
    figures, _ = run_bench(vvp, ["mode=drift", f"model_params={params['cal']}",
                                 f"cold_params={params['cold']}", f"hot_params={params['hot']}"],
                           os.path.join(folder, "drift.log"))
    scales = {CAL_TEMP_C: figures["scale_mhz_per_v"], temps["cold"]: figures["scale_cold_mhz_per_v"],
              temps["hot"]: figures["scale_hot_mhz_per_v"]}
    for temp, scale in sorted(scales.items()):
        print(f"drift: {temp:6.1f} C  {scale:.6f} MHz/V")
    return {"ppm_per_c": abs(drift_ppm_per_c(scales)),
            "cold_ppm_per_c": 1e6 * (scales[-40.0] / scales[CAL_TEMP_C] - 1) / (-40.0 - CAL_TEMP_C),
            "hot_ppm_per_c": 1e6 * (scales[125.0] / scales[CAL_TEMP_C] - 1) / (125.0 - CAL_TEMP_C)}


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
                "dropout_us", "rerst_at_us", "rerst_us"):
        if key in case:
            args.append(f"{key}={float(case[key]):g}")
    for key in ("chop_run", "count_base", "count_slope", "count_code"):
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
    need(figures.get("cycles", 1e9) <= SEARCH_CYCLES_MAX,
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
        gate_plan(case)
    return cases


def bench_logic():
    folder = work_folder()
    params = block_parameters(os.path.join(folder, "blocks"))
    vvp = compile_bench(folder)
    cases = load_cases(os.path.join(ROOT, LOGIC_CASES))
    results = {}

    def one(case):
        try:
            figures, _ = run_bench(vvp, case_plusargs(case, params, folder),
                                   os.path.join(folder, f"{case['name']}.log"))
            return check_case(case, figures), figures
        except (BenchError, subprocess.TimeoutExpired) as problem:
            return [f"did not run: {problem}"], {}

    with ThreadPoolExecutor(max_workers=2) as pool:
        for case, outcome in zip(cases, pool.map(one, cases)):
            results[case["name"]] = outcome
    failed = 0
    chopped, parked = [], []
    for case in cases:
        failures, figures = results[case["name"]]
        state = "pass" if not failures else "FAIL"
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
        for failure in failures:
            print(f"logic:   {failure}")
        failed += len(failures)
    figures = {"failures": float(failed), "cases": float(len(cases))}
    # the residual in operation (mean offset, gate residual and slip) and the cost of parking
    if chopped:
        figures["gate_worst_mv"] = max(chopped)
    if parked:
        figures["parked_worst_mv"] = max(parked)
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
