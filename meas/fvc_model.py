"""Command benches of the fvc's real-number model: cal and link.

Usage: python3 -m meas.fvc_model cal|link   (from the project's root, in a signoff command bench)

cal, at each corner: the block benches of meas.params (the one-shot, trim DAC and sink, which
the fvc shares with mocvf) and benches/model/fvc_blocks.sp (the fvc's own blocks), then the
unchanged mocvf calibration logic on mocvf's model with the fvc's calibration path (R_cal of
rfb, C_f), as the fvc runs in calibration; then the fvc's model in operation at the code found:
the gain error against 2 V/MHz, the endpoint nonlinearity and the 10 to 90% step's settling.

link, once: the transmitter (a mocvf) and the receiver (an fvc) at crossed corners, slow_cold
against fast_hot and the reverse, each calibrated at its own corner, joined by the
transmitter's FOUT in one model run; the link's gain against 1 untrimmed (both at code 128) and
calibrated.
"""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from meas import model, wave

ROOT = model.ROOT
SOURCES = ["model/mocvf_model.sv", "model/fvc_model.sv", "tb/fvc_tb.sv"]
BLOCK_DECK = "benches/model/fvc_blocks.sp"
LEVELS = ["spice/fvc.spice"]
NGSPICE_TIMEOUT_S = 900

# the figures that benches/model/fvc_blocks.sp prints, with the range a sane circuit gives;
# a value outside stops the bench rather than feed the model
BLOCK_FIGURES = {
    "r_f_ohm": (150e3, 260e3),
    "r_cal_fvc_ohm": (300e3, 520e3),
    "c_f_f": (30e-12, 70e-12),
    "vos_op_ch0_v": (-0.02, 0.02),
    "vos_op_ch1_v": (-0.02, 0.02),
    "sk_f0_hz": (1e3, 10e3),
    "sk_q": (0.3, 2.0),
    "vout_gain": (1.8, 2.2),
    "vout_offset_v": (-0.02, 0.02),
    "vref_v": (0.7, 0.9),
}

# the crossings of the link: (transmitter's corner, receiver's corner)
CROSSINGS = [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")]
# the lines of the typical corner's header that name its corner, and what each extreme puts
CORNER_LINES = {
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs",
                  "dio": "dio_ss", "temp": "-40", "vdd": "3.0", "vddd": "1.08"},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs",
                 "dio": "dio_ff", "temp": "125", "vdd": "3.6", "vddd": "1.32"},
}


class BenchError(Exception):
    pass


# ICARUS

def compile_bench(folder):
    target = os.path.join(folder, "fvc_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_fvc(vvp, plusargs, log):
    """One run of tb/fvc_tb.sv, which waits on no signal; as meas.model's runs, with no
    wall-clock limit of its own (signoff's time-out of the bench stops a run that hangs)."""
    result = subprocess.run(["vvp", "-n", vvp] + [f"+{arg}" for arg in plusargs],
                            capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(["vvp", "-n", vvp] + plusargs) + "\n" + result.stdout
                     + result.stderr)
    try:
        figures, _ = model.parse_output(result.stdout + result.stderr, result.returncode)
    except model.BenchError as error:
        raise BenchError(f"{os.path.basename(log)}: {error}")
    return figures


# THE fvc'S OWN BLOCKS

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_block_figures(text):
    """The deck's figures; each of BLOCK_FIGURES must be there once, a number in its range."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in BLOCK_FIGURES:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value of {name}: {match.group(2)}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = value
    missing = [name for name in BLOCK_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the block deck printed no {', '.join(missing)}")
    for name, (low, high) in BLOCK_FIGURES.items():
        if not low <= found[name] <= high:
            raise BenchError(f"{name} = {found[name]:g} is outside {low:g} to {high:g}")
    return found


def block_deck_text(header, netlist):
    lines = ["fvc block parameters", f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, level)}" for level in LEVELS]
    lines.append(".option num_threads=1")
    with open(os.path.join(ROOT, BLOCK_DECK)) as handle:
        lines.append(handle.read())
    return "\n".join(lines)


def fvc_block_parameters(folder, header, netlist):
    """Runs the fvc's block deck; its figures."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "fvc_blocks.sp")
    with open(deck, "w") as handle:
        handle.write(block_deck_text(header, netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=NGSPICE_TIMEOUT_S)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "fvc_blocks.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on the block deck ({folder}/fvc_blocks.log)")
    return parse_block_figures(text)


def operation_lines(blocks):
    """fvc_model's parameter file."""
    lines = ["# fvc model parameters in operation, from benches/model/fvc_blocks.sp"]
    for name in BLOCK_FIGURES:
        lines.append(f"{name} {blocks[name]:.9e}")
    return "\n".join(lines) + "\n"


def calibration_lines(blocks):
    """Overrides of mocvf's model for the fvc in calibration: R_cal of rfb and C_f. The
    integrator's offset is the OTA's, taken from the fvc's own loop in operation (R_f closed,
    no packet); the summing node's leakage stays that of mocvf's set."""
    return ("# the fvc in calibration is a mocvf with rfb's R_cal and C_f\n"
            f"r_cal_ohm {blocks['r_cal_fvc_ohm']:.9e}\n"
            f"c_int_f {blocks['c_f_f']:.9e}\n"
            f"vos_ch0_v {blocks['vos_op_ch0_v']:.9e}\n"
            f"vos_ch1_v {blocks['vos_op_ch1_v']:.9e}\n")


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ONE CORNER: BLOCK SETS, CALIBRATION, OPERATION

def corner_sets(folder, header, netlist):
    """mocvf's set (meas.params) and the fvc's own block figures at one corner."""
    os.makedirs(folder, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        mocvf_set = pool.submit(model.block_parameters, os.path.join(folder, "blocks"), header,
                                temp_of(header))
        blocks = pool.submit(fvc_block_parameters, os.path.join(folder, "fvc_blocks"), header,
                             netlist)
        try:
            return mocvf_set.result(), blocks.result()
        except model.BenchError as error:
            raise BenchError(str(error))


def temp_of(header):
    with open(header) as handle:
        found = re.findall(r"^\.temp\s+(\S+)", handle.read(), flags=re.M)
    if len(found) != 1:
        raise BenchError(f"{header} holds {len(found)} .temp lines, need 1")
    return float(found[0])


def calibrate(folder, mocvf_set, overrides=None):
    """The unchanged calibration logic on mocvf's model: the code it keeps and cal_err."""
    vvp = model.compile_bench(folder)
    plusargs = ["mode=cal", f"model_params={mocvf_set}"]
    if overrides:
        plusargs.append(f"case_params={overrides}")
    name = "cal_fvc.log" if overrides else "cal_mocvf.log"
    try:
        figures, _ = model.run_bench(vvp, plusargs, os.path.join(folder, name))
    except model.BenchError as error:
        raise BenchError(f"{name}: {error}")
    return int(round(figures["code"])), figures["cal_err"]


def bench_cal():
    folder = model.work_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    mocvf_set, blocks = corner_sets(folder, header, netlist)
    operation = write(os.path.join(folder, "fvc_op.params"), operation_lines(blocks))
    overrides = write(os.path.join(folder, "fvc_cal.params"), calibration_lines(blocks))
    code, cal_err = calibrate(folder, mocvf_set, overrides)
    vvp = compile_bench(folder)
    common = [f"rx_params={mocvf_set}", f"fvc_params={operation}"]
    untrimmed = run_fvc(vvp, ["mode=gain", "rx_code=128"] + common,
                        os.path.join(folder, "gain_untrimmed.log"))
    trimmed = run_fvc(vvp, ["mode=gain", f"rx_code={code}"] + common,
                      os.path.join(folder, "gain.log"))
    step = run_fvc(vvp, ["mode=step", f"rx_code={code}"] + common,
                   os.path.join(folder, "step.log"))
    print(f"fvc cal: code {code}, cal_err {cal_err:.0f}; gain {trimmed['gain_v_per_mhz']:.6f} V/MHz "
          f"({trimmed['gain_err_pct']:+.4f}%), untrimmed {untrimmed['gain_err_pct']:+.3f}%; "
          f"settling {step['settle_us']:.1f} us")
    figures = {"gain_err_pct": abs(trimmed["gain_err_pct"]),
               "gain_err_signed_pct": trimmed["gain_err_pct"],
               "gain_untrimmed_pct": untrimmed["gain_err_pct"],
               "code": float(code), "cal_err": cal_err,
               "nonlin_pct_fs": abs(trimmed["nonlin_pct_fs"]),
               "settle_us": step["settle_us"]}
    figures.update({name: value for name, value in blocks.items()})
    return figures


# THE LINK AT CROSSED CORNERS

def header_for(header, corner):
    """The typical corner's header rewritten for an extreme: its .lib sections, .temp and the
    supply parameters; every line that it must change has to be there once."""
    with open(header) as handle:
        text = handle.read()
    table = CORNER_LINES[corner]
    rules = [(r"(\.lib\s+\S+cornerMOSlv\.lib\s+)mos_\w+", r"\g<1>" + table["mos"]),
             (r"(\.lib\s+\S+cornerMOShv\.lib\s+)mos_\w+", r"\g<1>" + table["mos"]),
             (r"(\.lib\s+\S+cornerRES\.lib\s+)res_\w+", r"\g<1>" + table["res"]),
             (r"(\.lib\s+\S+cornerCAP\.lib\s+)cap_\w+", r"\g<1>" + table["cap"]),
             (r"(\.lib\s+\S+cornerHBT\.lib\s+)hbt_\w+", r"\g<1>" + table["hbt"]),
             (r"(\.lib\s+\S+cornerDIO\.lib\s+)dio_\w+", r"\g<1>" + table["dio"]),
             (r"^\.temp\s+\S+", ".temp " + table["temp"]),
             (r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=" + table["vdd"]),
             (r"^\.param\s+vddd\s*=\s*\S+", ".param vddd=" + table["vddd"])]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise BenchError(f"{header}: {count} lines match {pattern}, need 1")
    return text


def bench_link():
    folder = model.work_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    sets = {}
    for corner in CORNER_LINES:
        place = os.path.join(folder, corner)
        os.makedirs(place, exist_ok=True)
        copy = write(os.path.join(place, "header.spice"), header_for(header, corner))
        # meas.params keys its cache by the corner's name too
        os.environ["SIGNOFF_CORNER"] = corner
        mocvf_set, blocks = corner_sets(place, copy, netlist)
        operation = write(os.path.join(place, "fvc_op.params"), operation_lines(blocks))
        overrides = write(os.path.join(place, "fvc_cal.params"), calibration_lines(blocks))
        tx_code, tx_err = calibrate(os.path.join(place, "blocks"), mocvf_set)
        rx_code, rx_err = calibrate(place, mocvf_set, overrides)
        sets[corner] = {"mocvf": mocvf_set, "op": operation, "tx_code": tx_code,
                        "rx_code": rx_code, "cal_err": max(tx_err, rx_err)}
    vvp = compile_bench(folder)
    figures = {}
    worst = 0.0
    for tx, rx in CROSSINGS:
        name = f"{tx}_to_{rx}"
        common = [f"tx_params={sets[tx]['mocvf']}", f"rx_params={sets[rx]['mocvf']}",
                  f"fvc_params={sets[rx]['op']}"]
        untrimmed = run_fvc(vvp, ["mode=link", "tx_code=128", "rx_code=128"] + common,
                            os.path.join(folder, f"link_{name}_untrimmed.log"))
        trimmed = run_fvc(vvp, ["mode=link", f"tx_code={sets[tx]['tx_code']}",
                                f"rx_code={sets[rx]['rx_code']}"] + common,
                          os.path.join(folder, f"link_{name}.log"))
        error = 100.0 * (trimmed["link_gain"] - 1.0)
        print(f"link {tx} -> {rx}: untrimmed gain {untrimmed['link_gain']:.4f}, calibrated "
              f"{trimmed['link_gain']:.6f} ({error:+.4f}%), codes {sets[tx]['tx_code']} and "
              f"{sets[rx]['rx_code']}")
        figures[f"untrimmed_{name}"] = untrimmed["link_gain"]
        figures[f"gain_{name}"] = trimmed["link_gain"]
        if abs(error) > abs(worst):
            worst = error
    figures["gain_err_pct"] = abs(worst)
    figures["cal_err"] = max(entry["cal_err"] for entry in sets.values())
    return figures


BENCHES = {"cal": bench_cal, "link": bench_link}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.fvc_model {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (BenchError, model.BenchError, wave.MeasureError, KeyError, OSError,
            subprocess.TimeoutExpired) as problem:
        print(f"{argv[1]}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
