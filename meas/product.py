"""f times FOUT's high time over temperature and supply: a command bench on the whole converter.

Charge balance gives f * t_os = vin R_B / (k0 VREF R_in): the product holds neither C_os nor the
one-shot's delay, so it stays constant over temperature while f drifts. FOUT is high for t_os
(plus the output shifter's skew), so the logic can track FOUT's high time against the clock.

Usage:
    python3 -m meas.product
        inside signoff (signoff sim signoff/mocvf.toml product --corner tt). At the typical corner
        (tt process, typical passives, 27 C) it runs benches/product.sp at -40, 27 and 125 C
        through copies of the corner's header and prints f, FOUT's mean high time, their product
        and its drift against 27 C in ppm/C, at 10% and 100% of full scale, each the mean of its
        two chopper states; at 27 C it also runs the supply windows (not in mismatch samples). At any other corner it runs the deck at
        the corner's own temperature alone.
    python3 -m meas.product record DOC SIM_FOLDER
        writes DOC, the generated record of make product-mismatch, from the command logs of the
        sample runs in SIM_FOLDER/spec/product.
"""

import datetime
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from meas import model
from meas import wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The converter bench's includes of the drawn blocks' schematics, which the sign-off netlist
# holds extracted
DRAWN_INCLUDES = [[".include", f"spice/{cell}.spice"] for cell in ("core", "oneshot", "bias")]
DECK = "benches/product.sp"
NGSPICE_MINUTES = 40
REF_TEMP_C = 27.0
TEMPS_C = (-40.0, 27.0, 125.0)
TEMP_NAMES = {-40.0: "cold", 27.0: "27c", 125.0: "hot"}

SUPPLY_DECK = "benches/product_supply.sp"

# WINDOWS OF THE DECKS, by their logical number
# number: (name, input above VREF in V, VDD in V or None for the corner's, VDDD likewise,
# chopper state)
WINDOWS = {
    1: ("fs", 2.0, None, None, 0),
    2: ("tenth", 0.2, None, None, 0),
    7: ("tenth", 0.2, None, None, 1),
    8: ("fs", 2.0, None, None, 1),
    9: ("fs", 2.0, None, None, 1),
    3: ("vdd30", 2.0, 3.0, None, 1),
    4: ("vdd36", 2.0, 3.6, None, 1),
    5: ("vddd108", 2.0, None, 1.08, 1),
    6: ("vddd132", 2.0, None, 1.32, 1),
}
TEMPERATURE_WINDOWS = (1, 2, 7, 8)
SUPPLY_WINDOWS = (3, 4, 5, 6)
# each input's windows in the two chopper states: the product is their mean, as the macro chops
# in operation and the mean cancels the integrator's offset
INPUTS = {"fs": (1, 8), "tenth": (2, 7)}
# the supply deck's figures are against its own window 9, CHOP high at the corner's supplies
SUPPLY_REFERENCE = 9
# the runs: (folder suffix, deck, chop_high, {window in the deck's table: logical window})
CHOP_RUNS = (("low", DECK, 0, {1: 1, 2: 2}), ("high", DECK, 1, {1: 8, 2: 7}))
SUPPLY_RUN = ("supply", SUPPLY_DECK, None, {9: 9, 3: 3, 4: 4, 5: 5, 6: 6})
# the input and the supplies read in each window, against the deck's plan
INPUT_TOLERANCE_V = 1e-3
SUPPLY_TOLERANCE_V = 0.02
# whole periods in each window, and the largest spread of the single periods' products. At the
# 20 ns step limit single periods scatter by up to 5.4 ppm at 100% FS (the edges' time steps),
# while a period that is still settling reads 30 to 100 ppm off (the first after the input
# step, the first after a supply step): a window spread over 20 ppm fails rather than giving a
# figure off by its settling, and 20 ppm bounds a window's error to 0.15 ppm/C over 67 C
MIN_PERIODS = 2
# At other corners, where no row reads the bench, the deck's windows (timed for the typical
# corner's periods) may hold a single whole period: at slow_cold a 2.0 V period is 1.21 us.
# Each window opens long enough after its step (window 2: 11.5 us) that its first period is
# settled, so one period still gives the product to a few ppm, without the spread check.
MIN_PERIODS_OTHER_CORNERS = 1
SPREAD_MAX_PPM = 20.0
# the supply windows' figures are in ppm of window 1's product
LOG_FAILURE = re.compile(r"error|timestep too small|no such vector|not available", re.IGNORECASE)
STOP_MARGIN_S = 0.05e-6


class ProductError(Exception):
    """A run or a measurement that cannot give its figure."""


# MEASUREMENT

def high_times(time, fout, threshold):
    """(rising edges, high times) of FOUT's whole periods: for each pair of neighbouring rising
    crossings of threshold, the falling crossing between them less the first rising one."""
    time, fout = np.asarray(time, float), np.asarray(fout, float)
    threshold = np.broadcast_to(np.asarray(threshold, float), fout.shape)
    if len(time) != len(fout) or len(time) < 3:
        raise ProductError("need matching time and FOUT samples")
    if not np.all(np.diff(time) > 0):
        raise ProductError("time is not ascending")
    if not (np.max(fout - threshold) > 0 and np.min(fout - threshold) < 0):
        raise ProductError("FOUT does not cross its threshold")
    rises = wave.rising_crossings(time, fout - threshold, 0.0)
    falls = wave.rising_crossings(time, threshold - fout, 0.0)
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ProductError(f"{len(inside)} falling edges between the rising edges at "
                               f"{start * 1e6:.4f} and {stop * 1e6:.4f} us")
        highs.append(inside[0] - start)
    return rises, np.array(highs)


def product(time, fout, threshold, min_periods=MIN_PERIODS):
    """f, mean high time, their product, the periods and the spread of the single periods'
    products in ppm, over the whole periods of the samples given."""
    rises, highs = high_times(time, fout, threshold)
    periods = len(rises) - 1
    if periods < min_periods:
        raise ProductError(f"{periods} whole periods, need {min_periods}")
    span = rises[-1] - rises[0]
    f = periods / span
    high = float(np.mean(highs))
    single = highs / np.diff(rises)
    spread = 1e6 * float(np.max(single) - np.min(single)) / float(np.mean(single))
    return {"f_hz": float(f), "high_s": high, "product": f * high, "periods": periods,
            "spread_ppm": spread}


def window_product(table, number, min_periods=MIN_PERIODS):
    """The product in window `number`, FOUT judged at half of the window's VDDD."""
    try:
        mask = wave.window_mask(table, number)
        time = wave.column(table, "time")[mask]
        fout = wave.column(table, "fout")[mask]
    except wave.MeasureError as error:
        raise ProductError(str(error)) from error
    result = product(time, fout, 0.5 * window_average(table, number, "vddd"), min_periods)
    if result["spread_ppm"] > SPREAD_MAX_PPM:
        raise ProductError(f"window {number}: the single periods' products spread by "
                           f"{result['spread_ppm']:.2f} ppm, more than {SPREAD_MAX_PPM:g}: "
                           "not settled")
    return result


def ppm_per_c(value, reference, temp, ref_temp=REF_TEMP_C):
    """Change of value against its reference temperature, in ppm of the reference per C."""
    if temp == ref_temp:
        raise ProductError("the temperature is the reference temperature")
    if not (reference > 0 and value > 0):
        raise ProductError(f"no product to compare ({value:g} against {reference:g})")
    return 1e6 * (value / reference - 1.0) / (temp - ref_temp)


def ppm(value, reference):
    """value against reference, in ppm of the reference."""
    if not (reference > 0 and value > 0):
        raise ProductError(f"no product to compare ({value:g} against {reference:g})")
    return 1e6 * (value / reference - 1.0)


def worst(values):
    """Key and signed value of the largest magnitude in a mapping."""
    if not values:
        raise ProductError("nothing to compare")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def window_average(table, number, name):
    """Time average of a column over window `number`: the solver's steps crowd round edges, so
    a plain mean of the samples would weigh them by their density."""
    try:
        mask = wave.window_mask(table, number)
        time = wave.column(table, "time")[mask]
        values = wave.column(table, name)[mask]
    except wave.MeasureError as error:
        raise ProductError(str(error)) from error
    if not time[-1] > time[0]:
        raise ProductError(f"window {number} spans no time")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def check_window(table, number, vdd, vddd, logical=None):
    """The input, supplies and chopper state of the table's window `number` against the plan
    of logical window `logical` (by default the same number)."""
    _, vin_plan, vdd_plan, vddd_plan, chop_plan = WINDOWS[number if logical is None else logical]
    seen = {name: window_average(table, number, name) for name in ("vin", "vdd", "vddd", "chop")}
    if abs(seen["vin"] - vin_plan) > INPUT_TOLERANCE_V:
        raise ProductError(f"window {number}: input {seen['vin']:.4f} V, need {vin_plan:g} V")
    for name, plan, tolerance in (("vdd", vdd_plan if vdd_plan is not None else vdd,
                                   SUPPLY_TOLERANCE_V),
                                  ("vddd", vddd_plan if vddd_plan is not None else vddd,
                                   SUPPLY_TOLERANCE_V)):
        if plan is not None and abs(seen[name] - plan) > tolerance:
            raise ProductError(f"window {number}: {name} {seen[name]:.4f} V, need {plan:g} V")
    state = int(seen["chop"] > 0.5 * seen["vddd"])
    if state != chop_plan:
        raise ProductError(f"window {number}: CHOP at {seen['chop']:.3f} V, need it "
                           f"{'high' if chop_plan else 'low'}")


# THE DECK

def window_ends(text):
    """{window number: last instant} from the deck's window marker, the line
    BWIN win 0 V = pwl(time, t1, v1, t2, v2, ...)."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^BWIN\s+\S+\s+\S+\s+V\s*=\s*pwl\s*\(\s*time\s*,([^)]*)\)", joined,
                      flags=re.M | re.I)
    if not match:
        raise ProductError("the deck has no window marker BWIN ... V = pwl(time, ...)")
    fields = [field.strip() for field in match.group(1).split(",")]
    if len(fields) % 2:
        raise ProductError("the window marker's pwl has an odd number of values")
    ends = {}
    for when, level in zip(fields[0::2], fields[1::2]):
        seconds = spice_number(when)
        number = spice_number(level)
        if number > 0 and number == round(number):
            ends[int(number)] = max(ends.get(int(number), 0.0), seconds)
    return ends


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text.strip(), flags=re.I)
    if not match:
        raise ProductError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def deck_text(header, netlist, pdk_root, stop_s=None, deck=DECK, chop_high=None):
    """The deck with the header and netlist in front; the converter bench's includes as absolute
    paths and its includes of the drawn blocks dropped (the netlist holds them extracted);
    with stop_s, the transient stops there; with chop_high, the deck's chop_high parameter is
    set to it."""
    with open(os.path.join(ROOT, deck)) as handle:
        body = handle.read().splitlines()
    if not body or not body[0].strip():
        raise ProductError(f"{deck} has no title line")
    lines = [body[0], f".include {header}", f".include {netlist}",
             f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    found, trans, chop = False, 0, 0
    for line in body[1:]:
        if line.startswith(".include benches/converter.inc"):
            found = True
            with open(os.path.join(ROOT, "benches", "converter.inc")) as handle:
                for part in handle.read().splitlines():
                    if part.split()[:2] in DRAWN_INCLUDES:
                        continue
                    lines.append(re.sub(r"^\.include (\S+)",
                                        lambda match: f".include {ROOT}/{match.group(1)}", part))
            continue
        if line.startswith(".include benches/"):
            line = re.sub(r"^\.include (\S+)", lambda match: f".include {ROOT}/{match.group(1)}",
                          line)
        if chop_high is not None and re.match(r"^\.param chop_high\s*=", line):
            chop += 1
            line = f".param chop_high={int(chop_high)}"
        if line.startswith(".tran "):
            trans += 1
            fields = line.split()
            if len(fields) != 3:
                raise ProductError(f"unexpected .tran line: {line}")
            if stop_s is not None:
                line = f".tran {fields[1]} {stop_s * 1e6:.4f}u"
        lines.append(line)
    if not found:
        raise ProductError(f"{deck} does not include benches/converter.inc")
    if trans != 1:
        raise ProductError(f"{deck} holds {trans} .tran lines, need 1")
    if chop_high is not None and chop != 1:
        raise ProductError(f"{deck} holds {chop} .param chop_high lines, need 1")
    return "\n".join(lines) + "\n"


def run_child(command, folder, log, timeout_s, poll_s=0.2):
    """Runs command in folder with its output to log; (exit code, CPU seconds of that child
    alone), read from its own resource usage, so that runs made side by side keep their own
    figures. Past timeout_s the child is killed and the run fails."""
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    start = time.monotonic()
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() - start > timeout_s:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise ProductError(f"ngspice ran longer than {timeout_s / 60:.0f} minutes")
        time.sleep(poll_s)


def run_deck(folder, text):
    """Runs one deck in folder; its table and the CPU seconds that ngspice took."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "product.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    data = os.path.join(folder, "tran.dat")
    if os.path.exists(data):
        os.remove(data)
    log_path = os.path.join(folder, "product.log")
    try:
        with open(log_path, "w") as log:
            returncode, seconds = run_child(["ngspice", "-b", deck], folder, log,
                                            NGSPICE_MINUTES * 60)
    except FileNotFoundError as error:
        raise ProductError(f"cannot run ngspice ({error.strerror})") from error
    if returncode != 0:
        raise ProductError(f"ngspice exited with {returncode} ({log_path})")
    with open(log_path, errors="replace") as handle:
        failures = [line.strip() for line in handle if LOG_FAILURE.search(line)]
    if failures:
        raise ProductError(f"{log_path}: {failures[0]}")
    try:
        table = wave.read_table(data)
    except wave.MeasureError as error:
        raise ProductError(str(error)) from error
    return table, seconds


# THE BENCH

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT", "SIGNOFF_TEMP",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProductError(f"{', '.join(missing)} not set: run it as a signoff command bench")
    return os.environ


def run_plan(env):
    """[(temperature, run)] to make, run being one of CHOP_RUNS or SUPPLY_RUN, and whether the
    temperature sweep is made."""
    typical = (env.get("SIGNOFF_PROCESS") == "tt" and env.get("SIGNOFF_RES", "typ") == "typ"
               and float(env["SIGNOFF_TEMP"]) == REF_TEMP_C)
    sample = bool(env.get("SIGNOFF_SEED", "").strip())
    if not typical:
        temp = float(env["SIGNOFF_TEMP"])
        return [(temp, run) for run in CHOP_RUNS], False
    plan = [(temp, run) for temp in TEMPS_C for run in CHOP_RUNS]
    if not sample:
        plan.append((REF_TEMP_C, SUPPLY_RUN))
    return plan, True


def deck_windows(deck):
    """{window: last instant} of a deck."""
    with open(os.path.join(ROOT, deck)) as handle:
        return window_ends(handle.read())


def bench():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"]) if env.get("SIGNOFF_VDDD") else None
    plan, sweep = run_plan(env)
    ends = {}
    for deck in sorted({run[1] for _, run in plan}):
        ends[deck] = deck_windows(deck)
    for _, (_, deck, _, windows) in plan:
        missing = [number for number in windows if number not in ends[deck]]
        if missing:
            raise ProductError(f"{deck}: no window {', '.join(map(str, missing))}")
    periods = MIN_PERIODS if sweep else MIN_PERIODS_OTHER_CORNERS
    if not sweep:
        print(f"product: not the typical corner: its own temperature alone, windows of at least "
              f"{periods} whole period")
    results, seconds, bias = {}, {}, {}

    def one(step):
        temp, (suffix, deck, chop_high, windows) = step
        name = TEMP_NAMES.get(temp, f"t{temp:g}".replace("-", "m").replace(".", "p"))
        run_folder = os.path.join(folder, f"{name}_{suffix}")
        header = model.header_at(env["SIGNOFF_HEADER"], temp, run_folder)
        stop = max(ends[deck][number] for number in windows) + STOP_MARGIN_S
        text = deck_text(header, env["SIGNOFF_NETLIST"], env["PDK_ROOT"], stop, deck, chop_high)
        return run_deck(run_folder, text)

    # every run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        runs = list(pool.map(one, plan))
    for (temp, (suffix, _, _, windows)), (table, cpu) in zip(plan, runs):
        seconds[temp] = seconds.get(temp, 0.0) + cpu
        for number, logical in windows.items():
            check_window(table, number, vdd, vddd, logical)
            results[(temp, logical)] = window_product(table, number, periods)
        if suffix == "low":
            bias[temp] = bias_levels(table)
        print(f"product: run at {temp:g} C, CHOP {suffix if suffix != 'supply' else 'high'}, "
              f"windows {', '.join(map(str, windows.values()))}: {cpu:.0f} CPU s")
    return figures(results, seconds, sweep, bias)


def bias_levels(table, number=1):
    """Means of R_B's top and of the VREF pin over window `number`, in V."""
    return window_average(table, number, "rtop"), window_average(table, number, "vrefpin")


def bias_share(bias, temp, ref_temp=REF_TEMP_C):
    """The bias amplifier's share of the product's drift in ppm/C: i0 = k0 V(RTOP) / R_B, so the
    product moves by -dV(RTOP) / V(RTOP) while VREF holds."""
    if not (bias[temp][0] > 0 and bias[ref_temp][0] > 0):
        raise ProductError("no level at R_B's top")
    return -ppm_per_c(bias[temp][0], bias[ref_temp][0], temp, ref_temp)


def chop_mean(results, temp, name):
    """The mean over the two chopper states of input `name` at temp: f, high time, product, and
    the state CHOP high against CHOP low in ppm."""
    low, high = (results[(temp, number)] for number in INPUTS[name])
    out = {key: 0.5 * (low[key] + high[key]) for key in ("f_hz", "high_s", "product")}
    out["states_ppm"] = ppm(high["product"], low["product"])
    return out


def figures(results, seconds, sweep, bias=None):
    """The bench's figures from {(temp, window): product result} and {temp: (V(RTOP), VREF)};
    prints the table. Each input's product is the mean of its two chopper states."""
    out = {}
    print("product: temp  input  CHOP  f (kHz)   high (ns)  f * high   periods  spread (ppm)")
    for (temp, number), result in sorted(results.items()):
        window, vin, _, _, state = WINDOWS[number]
        if number not in TEMPERATURE_WINDOWS:
            continue
        print(f"product: {temp:5.0f}  {vin:4.1f} V  {'high' if state else 'low ':4s}  "
              f"{result['f_hz'] / 1e3:9.3f}  {result['high_s'] * 1e9:9.4f}  "
              f"{result['product']:.7f}  {result['periods']:4d}  {result['spread_ppm']:8.3f}")
    temps = sorted({temp for temp, _ in results})
    means = {}
    for temp in temps:
        for name, numbers in INPUTS.items():
            if all((temp, number) in results for number in numbers):
                means[(temp, name)] = chop_mean(results, temp, name)
            elif any((temp, number) in results for number in numbers):
                raise ProductError(f"{name} at {temp:g} C: one chopper state has no window")
    print("product: mean of the two chopper states")
    print("product: temp  input    f (kHz)   high (ns)  f * high   high - low (ppm)  ppm/C against 27 C")
    drifts = {}
    for (temp, name), mean in sorted(means.items()):
        tag = f"{name}_{TEMP_NAMES.get(temp, 'own')}"
        out[f"f_{tag}_khz"] = mean["f_hz"] / 1e3
        out[f"high_{tag}_ns"] = mean["high_s"] * 1e9
        out[f"product_{tag}"] = mean["product"]
        out[f"states_{tag}_ppm"] = mean["states_ppm"]
        drift = ""
        if sweep and temp != REF_TEMP_C:
            if (REF_TEMP_C, name) not in means:
                raise ProductError(f"no {name} product at {REF_TEMP_C:g} C to compare with")
            value = ppm_per_c(mean["product"], means[(REF_TEMP_C, name)]["product"], temp)
            drifts[f"{name}_{TEMP_NAMES[temp]}"] = value
            out[f"{name}_{TEMP_NAMES[temp]}_ppm_per_c"] = value
            drift = f"{value:+9.3f}"
        vin = WINDOWS[INPUTS[name][0]][1]
        print(f"product: {temp:5.0f}  {vin:4.1f} V  {mean['f_hz'] / 1e3:9.3f}  "
              f"{mean['high_s'] * 1e9:9.4f}  {mean['product']:.7f}  {mean['states_ppm']:+10.2f}"
              f"        {drift}")
    if sweep:
        key, value = worst(drifts)
        out["drift_ppm_per_c"] = abs(value)
        out["drift_signed_ppm_per_c"] = value
        print(f"product: worst drift {value:+.3f} ppm/C ({key})")
        if bias:
            print("product: bias amplifier at 100% FS: offset V(RTOP) - VREF, and its share of the "
                  "drift (the rest is k0's mirrors and the timing of FOUT against the packet)")
            for temp in sorted(bias):
                offset = 1e3 * (bias[temp][0] - bias[temp][1])
                out[f"bias_offset_{TEMP_NAMES[temp]}_mv"] = offset
                line = f"product:   {temp:5.0f} C  offset {offset:+8.4f} mV"
                if temp != REF_TEMP_C:
                    share = bias_share(bias, temp)
                    rest = drifts[f"fs_{TEMP_NAMES[temp]}"] - share
                    out[f"bias_share_{TEMP_NAMES[temp]}_ppm_per_c"] = share
                    out[f"rest_{TEMP_NAMES[temp]}_ppm_per_c"] = rest
                    line += f"  share {share:+8.3f} ppm/C, rest {rest:+8.3f} ppm/C"
                print(line)
        supply = [number for number in SUPPLY_WINDOWS if (REF_TEMP_C, number) in results]
        if supply:
            if (REF_TEMP_C, SUPPLY_REFERENCE) not in results:
                raise ProductError(f"no window {SUPPLY_REFERENCE} for the supply figures")
            reference = results[(REF_TEMP_C, SUPPLY_REFERENCE)]["product"]
            print(f"product: at 27 C and 100% FS with CHOP high, against the nominal supplies "
                  f"(window {SUPPLY_REFERENCE})")
        for number in supply:
            window, _, vdd_plan, vddd_plan, _ = WINDOWS[number]
            value = ppm(results[(REF_TEMP_C, number)]["product"], reference)
            out[f"{window}_ppm"] = value
            where = f"VDD {vdd_plan:g} V" if vdd_plan is not None else f"VDDD {vddd_plan:g} V"
            print(f"product:   {where:12s} {results[(REF_TEMP_C, number)]['product']:.7f}  "
                  f"{value:+9.2f} ppm  ({results[(REF_TEMP_C, number)]['periods']} periods, "
                  f"spread {results[(REF_TEMP_C, number)]['spread_ppm']:.2f} ppm)")
    for temp, value in sorted(seconds.items()):
        out[f"cpu_{TEMP_NAMES.get(temp, 'own')}_s"] = value
    return out


# THE RECORD OF make product-mismatch

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def read_figures(path):
    """The 'name = number' lines of a command log; a garbled value fails."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise ProductError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ProductError(f"{path}: unreadable value in: {line.strip()}") from error
    if "drift_ppm_per_c" not in found:
        raise ProductError(f"{path}: no drift_ppm_per_c")
    return found


def sample_runs(sim_folder):
    """{sample number: figures} of every sample folder of the product bench."""
    bench = os.path.join(sim_folder, "spec", "product")
    if not os.path.isdir(bench):
        raise ProductError(f"{bench}: no such folder")
    runs = {}
    for name in sorted(os.listdir(bench)):
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        log = os.path.join(bench, name, "command.log")
        runs[int(match.group(2))] = read_figures(log)
    if not runs:
        raise ProductError(f"{bench}: no sample runs")
    return runs


def source_state():
    """The commit the record ran on, and whether the working tree differed from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.rstrip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ProductError(f"cannot read the commit: {error}") from error
    if changed:
        files = ", ".join(sorted(line[3:] for line in changed.splitlines() if line.strip()))
        return f"the working tree on {commit}, with uncommitted changes to {files}"
    return f"commit {commit}"


COLUMNS = (("fs", "100% FS"), ("tenth", "10% FS"))


def record(doc, sim_folder, limit=10.0):
    runs = sample_runs(sim_folder)
    expected = set(range(1, max(runs) + 1))
    if set(runs) != expected:
        raise ProductError(f"samples {sorted(expected - set(runs))} have no run")
    lines = [
        "# f times FOUT's high time in the mismatch samples",
        "",
        "Generated by make product-mismatch (meas/product.py record); do not edit by hand.",
        "",
        f"Run on {datetime.date.today().isoformat()}, on {source_state()}.",
        "",
        f"The product bench (benches/product.sp) in each of the {len(runs)} fixed-seed mismatch "
        "samples of signoff's draw at tt, mid code, the whole converter with the extracted core "
        "(extracted core), through copies of the sample's header at -40, 27 and 125 C. "
        "The product is f times FOUT's mean high time over whole periods, FOUT judged at half "
        "of VDDD, averaged over the two chopper states as the macro chops in operation; the "
        "drift is its change against 27 C in ppm/C; the row limit is "
        f"{limit:g} ppm/C.",
        "",
        "| sample | product at 27 C, 100% FS | 100% FS, -40 C | 100% FS, 125 C | product at 27 C, "
        "10% FS | 10% FS, -40 C | 10% FS, 125 C | worst (ppm/C) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    worst_sample, worst_value = None, 0.0
    for number, found in sorted(runs.items()):
        cells = [str(number)]
        for window, _ in COLUMNS:
            try:
                cells.append(f"{found[f'product_{window}_27c']:.7f}")
                cells += [f"{found[f'{window}_{side}_ppm_per_c']:+.2f}" for side in ("cold", "hot")]
            except KeyError as error:
                raise ProductError(f"sample {number}: no figure {error}") from error
        signed = found.get("drift_signed_ppm_per_c", found["drift_ppm_per_c"])
        cells.append(f"{signed:+.2f}")
        lines.append("| " + " | ".join(cells) + " |")
        if worst_sample is None or found["drift_ppm_per_c"] > abs(worst_value):
            worst_sample, worst_value = number, signed
    over = [number for number, found in sorted(runs.items()) if found["drift_ppm_per_c"] > limit]
    lines += [
        "",
        f"Worst: sample {worst_sample}, {worst_value:+.2f} ppm/C (extracted core). "
        + (f"Samples over {limit:g} ppm/C: {', '.join(map(str, over))}." if over
           else f"Every sample is within {limit:g} ppm/C."),
        "",
    ]
    with open(doc, "w") as handle:
        handle.write("\n".join(lines))
    print(f"record: {len(runs)} samples, worst {worst_value:+.2f} ppm/C (sample {worst_sample}), "
          f"{len(over)} over {limit:g} ppm/C; written to {doc}")
    return worst_value, over


def main(argv):
    if len(argv) == 4 and argv[1] == "record":
        try:
            record(argv[2], argv[3])
        except ProductError as problem:
            print(f"product record: {problem}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python3 -m meas.product | python3 -m meas.product record DOC SIM_FOLDER",
              file=sys.stderr)
        return 2
    try:
        result = bench()
    except (ProductError, model.BenchError, wave.MeasureError, OSError) as problem:
        print(f"product: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    # CPU time of the ngspice runs, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
