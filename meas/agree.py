import os
import re
import resource
import subprocess
import sys

from meas import model
from meas import wave

ROOT = model.ROOT
# The converter bench's includes of the drawn blocks' schematics, which the sign-off netlist
# holds extracted
DRAWN_INCLUDES = [[".include", f"spice/{cell}.spice"] for cell in ("core", "oneshot", "bias")]
DECK = "benches/model/agree.sp"
NGSPICE_MINUTES = 40

# WINDOWS OF THE DECK
# number: (code, input above VREF in mV)
WINDOWS = {1: (128, 1500), 2: (0, 1500), 3: (255, 1500), 4: (128, 2000), 5: (128, 1000),
           6: (128, 500), 7: (128, 200)}
HALF_WINDOW = 5
CODE_WINDOWS = (2, 3)
TRANSFER_WINDOWS = (4, 1, 5, 6, 7)
FULL_SCALE_WINDOW = 4
INPUT_TOLERANCE_V = 1e-3
# a T line below this share of the highest level is low, above the rest of it high
LINE_LOW, LINE_HIGH = 0.1, 0.9
LINE_LEVEL_MIN_V = 0.5


class AgreeError(Exception):
    """A run or a measurement that cannot give its figure."""


# THE TRANSISTOR DECK

def deck_text(header, netlist, pdk_root):
    """The deck with the corner's header and netlist in place of the project's copies.

    The converter bench's own includes of the core and of the levels above it become
    absolute paths; its includes of the drawn blocks (core, one-shot, bias) are dropped,
    because the netlist holds them extracted.
    """
    with open(os.path.join(ROOT, DECK)) as handle:
        body = handle.read().splitlines()
    if not body or not body[0].strip():
        raise AgreeError(f"{DECK} has no title line")
    lines = [body[0], f".include {header}", f".include {netlist}",
             f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    found = False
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
        lines.append(line)
    if not found:
        raise AgreeError(f"{DECK} does not include benches/converter.inc")
    return "\n".join(lines) + "\n"


def run_transistors(folder):
    """Runs the deck in folder; its table and the CPU seconds that ngspice took."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise AgreeError(f"{', '.join(missing)} not set: run it as a signoff command bench")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "agree.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               os.environ["PDK_ROOT"]))
    data = os.path.join(folder, "tran.dat")
    if os.path.exists(data):
        os.remove(data)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(os.path.join(folder, "agree.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError as error:
        raise AgreeError(f"cannot run ngspice ({error.strerror})") from error
    except subprocess.TimeoutExpired as error:
        raise AgreeError(f"ngspice ran longer than {NGSPICE_MINUTES} minutes") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise AgreeError(f"ngspice exited with {result.returncode} (agree.log)")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wave.read_table(data), seconds


def window_code(table, number):
    """The code that the deck's T lines hold through a window: 128 times the MSB line plus
    127 times the line of bits 6 to 0."""
    high = max(float(max(wave.column(table, "msb"))), float(max(wave.column(table, "lsb"))))
    if not high > LINE_LEVEL_MIN_V:
        raise AgreeError(f"the T lines never rise above {LINE_LEVEL_MIN_V} V")
    mask = wave.window_mask(table, number)
    code = 0
    for name, weight in (("msb", 128), ("lsb", 127)):
        levels = wave.column(table, name)[mask]
        if max(levels) < LINE_LOW * high:
            continue
        if min(levels) > LINE_HIGH * high:
            code += weight
            continue
        raise AgreeError(f"window {number}: line {name} between levels")
    return code


def transistor_frequencies(table):
    """f in each window, after checking the code and input that the window holds."""
    found = {}
    for number, (code, millivolts) in WINDOWS.items():
        level = wave.window_mean(table, number, "vin")
        if abs(level - millivolts * 1e-3) > INPUT_TOLERANCE_V:
            raise AgreeError(f"window {number}: input {level:.4f} V, need {millivolts * 1e-3:g} V")
        seen = window_code(table, number)
        if seen != code:
            raise AgreeError(f"window {number}: code {seen}, need {code}")
        found[number], _ = wave.window_frequency(table, number, min_periods=1)
    return found


# THE MODEL

def model_frequencies(figures):
    """The model's f for each window, from the bench's f_codeC_mvM_hz lines."""
    found = {}
    for number, (code, millivolts) in WINDOWS.items():
        name = f"f_code{code}_mv{millivolts}_hz"
        if name not in figures:
            raise AgreeError(f"the model bench printed no {name}")
        found[number] = figures[name]
    return found


# FIGURES

def difference_pct(f_model, f_transistors):
    """Model against transistors in % of the transistors' reading, signed."""
    if not (f_model > 0 and f_transistors > 0):
        raise AgreeError(f"no frequency to compare ({f_model:g} Hz model, {f_transistors:g} Hz "
                         "transistors)")
    return 100.0 * (f_model / f_transistors - 1.0)


def worst(values):
    """Key and signed value of the largest magnitude in a mapping."""
    if not values:
        raise AgreeError("nothing to compare")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def figures(model_f, transistor_f):
    """The bench's figures from the two sets of frequencies, each keyed by window."""
    missing = [number for number in WINDOWS if number not in model_f or number not in transistor_f]
    if missing:
        raise AgreeError(f"no frequency in window {', '.join(map(str, missing))}")
    reading = {number: difference_pct(model_f[number], transistor_f[number]) for number in WINDOWS}
    full_scale = transistor_f[FULL_SCALE_WINDOW]
    scale = {number: 100.0 * (model_f[number] - transistor_f[number]) / full_scale
             for number in TRANSFER_WINDOWS}
    code_window, code_worst = worst({number: reading[number] for number in CODE_WINDOWS})
    transfer_window, transfer_worst = worst({number: reading[number] for number in TRANSFER_WINDOWS})
    scale_window, scale_worst = worst(scale)
    result = {
        "err_pct": abs(reading[HALF_WINDOW]),
        "codes_pct": abs(code_worst),
        "transfer_pct": abs(transfer_worst),
        "transfer_pct_fs": abs(scale_worst),
        "f_model_khz": model_f[HALF_WINDOW] / 1e3,
        "f_transistors_khz": transistor_f[HALF_WINDOW] / 1e3,
        "codes_worst_code": float(WINDOWS[code_window][0]),
        "transfer_worst_mv": float(WINDOWS[transfer_window][1]),
        "transfer_fs_worst_mv": float(WINDOWS[scale_window][1]),
    }
    for number, (code, millivolts) in WINDOWS.items():
        result[f"code{code}_mv{millivolts}_pct"] = reading[number]
    return result


# THE BENCH

def bench():
    folder = model.work_folder()
    params = model.block_parameters(os.path.join(folder, "blocks"))
    vvp = model.compile_bench(folder)
    # without the model's period jitter, as the transistors' transient runs without noise
    printed, _ = model.run_bench(vvp, ["mode=agree", f"model_params={params}",
                                       model.noiseless(folder)],
                                 os.path.join(folder, "model.log"))
    model_f = model_frequencies(printed)
    if abs(printed["f_half_hz"] / model_f[HALF_WINDOW] - 1.0) > 1e-6:
        raise AgreeError("the model's two half-scale runs differ")
    table, seconds = run_transistors(os.path.join(folder, "transistors"))
    transistor_f = transistor_frequencies(table)
    result = figures(model_f, transistor_f)
    print("agree: code  input      model  transistors  difference")
    for number, (code, millivolts) in WINDOWS.items():
        print(f"agree: {code:4d}  {millivolts / 1e3:4.2f} V  {model_f[number] / 1e3:9.3f}  "
              f"{transistor_f[number] / 1e3:9.3f} kHz  {result[f'code{code}_mv{millivolts}_pct']:+.4f}%")
    result["cpu_transistors_s"] = seconds
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.agree", file=sys.stderr)
        return 2
    try:
        result = bench()
    except (AgreeError, model.BenchError, wave.MeasureError, subprocess.TimeoutExpired) as problem:
        print(f"agree: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # CPU time of the block benches, Icarus and the transistor deck, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
