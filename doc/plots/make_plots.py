import argparse
import csv
import datetime
import math
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from meas import wave  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PLOTS = ("transfer", "startup", "loop_gain", "cal_sweep", "linmodel")
SIZE_IN = (6.0, 4.0)
DPI = 100
MAX_BYTES = 100 * 1024
RUN_NAME = ""  # the run's name for the captions, from --run-name; else its folder

CAL_ERROR_LIMIT_PCT = 0.5
LINEARITY_LIMIT_PCT = 0.25
MODEL_LINEARITY_LIMIT_PCT = 0.1


class PlotError(Exception):
    """An input that a plot needs is missing or cannot be read."""


# INPUTS

def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing input {path}")
    return path


def table(path):
    try:
        return wave.read_table(need(path))
    except wave.MeasureError as error:
        raise PlotError(str(error)) from error


def read_csv(path, columns):
    """Rows of a CSV holding the named columns (others are ignored); text columns stay text."""
    rows = []
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise PlotError(f"{path}: columns {reader.fieldnames}, need {list(columns)}")
        for number, row in enumerate(reader, start=2):
            parsed = {}
            for name, kind in columns.items():
                try:
                    parsed[name] = kind(row[name])
                except (TypeError, ValueError) as error:
                    raise PlotError(f"{path} line {number}: unparsed {name} {row[name]!r}") from error
                if kind is float and not math.isfinite(parsed[name]):
                    raise PlotError(f"{path} line {number}: non-finite {name}")
            rows.append(parsed)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def shown(path):
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def record(paths):
    """Caption of the files a model plot reads: the first in full, the rest by name."""
    names = [shown(paths[0])] + [os.path.basename(path) for path in paths[1:]]
    return f"model, {', '.join(names)} of {stamp(max(paths, key=os.path.getmtime))}"


def stamp(path):
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def netlist(folder):
    """What the bench simulated: the extracted core, or schematics only."""
    with open(need(os.path.join(folder, "cells.spice"))) as handle:
        text = handle.read()
    return "extracted core" if "* core, extracted by Magic" in text else "schematic"


def source(run, bench):
    """Caption naming the netlist and the sign-off run of a bench."""
    kinds = {netlist(os.path.join(run, "spec", bench, corner)) for corner in CORNERS}
    if len(kinds) != 1:
        raise PlotError(f"{bench}: corners ran on different netlists ({', '.join(sorted(kinds))})")
    report = need(os.path.join(run, "report.json"))
    if RUN_NAME:
        return f"{kinds.pop()}, {RUN_NAME} ({stamp(report)})"
    return f"{kinds.pop()}, sign-off run {shown(run)} of {stamp(report)}"


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, title, path):
    fig.suptitle("\n".join(title), fontsize=8)
    fig.tight_layout()
    fig.canvas.draw()
    picture = Image.frombuffer("RGBA", fig.canvas.get_width_height(),
                               bytes(fig.canvas.buffer_rgba()), "raw", "RGBA", 0, 1)
    plt.close(fig)
    # a palette of 64 colours keeps dense sweeps under the size limit
    picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size // 1024} kB, over {MAX_BYTES // 1024} kB")
    print(f"wrote {path} ({size // 1024} kB)")


# PLOTS

def transfer(run, out, _):
    fig, (top, bottom) = figure(2)
    for corner in CORNERS:
        data = table(os.path.join(run, "spec", "transfer", corner, "tran.dat"))
        inputs, outputs = [], []
        for number in range(1, 6):
            try:
                outputs.append(wave.window_frequency(data, number)[0])
                inputs.append(wave.window_mean(data, number, "vin"))
            except wave.MeasureError as error:
                raise PlotError(f"transfer at {corner}: {error}") from error
        inputs, outputs = np.array(inputs), np.array(outputs)
        slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
        error_pct = 100 * (outputs - outputs[0] - slope * (inputs - inputs[0])) / outputs[-1]
        worst = wave.endpoint_nonlinearity(inputs, outputs)
        if not math.isclose(abs(worst), float(np.max(np.abs(error_pct))), rel_tol=1e-9):
            raise PlotError(f"transfer at {corner}: nonlinearity does not match the row's measurement")
        top.plot(inputs, outputs / 1e3, "o-", color=COLOURS[corner], ms=4, label=corner)
        bottom.plot(inputs, error_pct, "o-", color=COLOURS[corner], ms=4,
                    label=f"{corner}, worst {abs(worst):.4f}")
    top.set_ylabel("f (kHz)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("vin above VREF (V), through 1 kOhm, mid code")
    bottom.axhline(0, color="black", lw=0.5)
    bottom.legend(fontsize=7, title=f"endpoint nonlinearity (limit {LINEARITY_LIMIT_PCT}% FS)",
                  title_fontsize=7)
    bottom.grid(alpha=0.3)
    save(fig, ("Transfer and endpoint nonlinearity", source(run, "transfer")),
         os.path.join(out, "transfer.png"))


def startup(run, out, _):
    fig, (axis,) = figure()
    for corner in CORNERS:
        data = table(os.path.join(run, "spec", "startup", corner, "startup.dat"))
        time, current = wave.column(data, "time"), wave.column(data, "ib")
        settle = wave.settle_time(time, current)
        axis.plot(time * 1e6, current * 1e6, color=COLOURS[corner],
                  label=f"{corner}, within 1% from {settle * 1e6:.2f} us")
        axis.axvline(settle * 1e6, color=COLOURS[corner], ls=":", lw=0.8)
    axis.axvspan(0, 10, color="grey", alpha=0.1, label="VDD ramp, 0 to 10 us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("bias current into the ramp comparator (uA)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, ("Bias start-up from a 10 us supply ramp", source(run, "startup")),
         os.path.join(out, "startup.png"))


def loop_gain(run, out, _):
    fig, (magnitude, phase) = figure(2)
    for corner in CORNERS:
        for state, style in ((0, "-"), (1, "--")):
            data = table(os.path.join(run, "spec", "integ_loop", corner, f"loop_ch{state}.dat"))
            freq = wave.column(data, "frequency")
            loop = wave.column(data, "lre") + 1j * wave.column(data, "lim")
            try:
                margin, unity = wave.phase_margin(freq, loop.real, loop.imag)
            except wave.MeasureError as error:
                raise PlotError(f"loop gain at {corner}, chopper state {state}: {error}") from error
            label = f"{corner} CH={state}: {margin:.1f} deg at {unity / 1e6:.1f} MHz"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), style, color=COLOURS[corner],
                               lw=1, label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), style,
                           color=COLOURS[corner], lw=1)
    magnitude.axhline(0, color="black", lw=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=6, ncol=2, loc="lower left")
    magnitude.grid(alpha=0.3)
    phase.axhline(-180, color="black", lw=0.5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    save(fig, ("Integrator loop gain in place, both chopper states", source(run, "integ_loop")),
         os.path.join(out, "loop_gain.png"))


def cal_sweep(_, out, paths):
    fig, (axis,) = figure()
    sources = []
    for number, (label, path) in enumerate(paths["cal_sweep"]):
        rows = read_csv(path, {"untrimmed_pct": float, "err_round_pct": float,
                               "err_trunc_pct": float})
        rows.sort(key=lambda row: row["untrimmed_pct"])
        untrimmed = [row["untrimmed_pct"] for row in rows]
        colour = COLOURS.get(label, f"C{number}")
        for name, step, marker in (("err_trunc_pct", "without rounding", "x"),
                                   ("err_round_pct", "with rounding", ".")):
            values = [row[name] for row in rows]
            worst = max(values, key=abs)
            axis.plot(untrimmed, values, marker, color=colour, ms=1.5 if marker == "." else 1.2,
                      alpha=1.0 if marker == "." else 0.4,
                      label=f"{label + ', ' if label else ''}{step}, worst {worst:+.3f}%")
        sources.append(path)
    for limit in (-CAL_ERROR_LIMIT_PCT, CAL_ERROR_LIMIT_PCT):
        axis.axhline(limit, color="black", ls="--", lw=0.8)
    axis.set_xlabel("untrimmed scale error (%)")
    axis.set_ylabel("scale error after calibration (%)")
    axis.legend(fontsize=7, markerscale=4)
    axis.grid(alpha=0.3)
    save(fig, ("Calibration error against the untrimmed error", record(sources)),
         os.path.join(out, "cal_sweep.png"))


def linmodel(_, out, paths):
    rows, sources = [], []
    for path in paths["linmodel"]:
        rows += read_csv(path, {"corner": str, "vin_v": float, "f_hz": float, "nl_pct_fs": float})
        sources.append(path)
    corners = sorted({row["corner"] for row in rows},
                     key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS))
    fig, (axis,) = figure()
    for corner in corners:
        points = sorted((row["vin_v"], row["nl_pct_fs"]) for row in rows if row["corner"] == corner)
        inputs, errors = zip(*points)
        worst = max(errors, key=abs)
        axis.plot(inputs, errors, ".-", color=COLOURS.get(corner), ms=3, lw=0.8,
                  label=f"{corner}, worst {abs(worst):.4f}% FS")
    for limit in (-MODEL_LINEARITY_LIMIT_PCT, MODEL_LINEARITY_LIMIT_PCT):
        axis.axhline(limit, color="black", ls="--", lw=0.8)
    axis.set_xlabel("vin above VREF (V)")
    axis.set_ylabel("endpoint nonlinearity (% FS)")
    axis.legend(fontsize=7, title=f"stretch limit {MODEL_LINEARITY_LIMIT_PCT}% FS", title_fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, ("Nonlinearity of the model", record(sources)),
         os.path.join(out, "linmodel.png"))


MAKERS = {"transfer": transfer, "startup": startup, "loop_gain": loop_gain,
          "cal_sweep": cal_sweep, "linmodel": linmodel}


def main(argv):
    parser = argparse.ArgumentParser(description="The datasheet's plots from one sign-off run.")
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/mocvf")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--cal-sweep", nargs="+", metavar="[CORNER=]CSV",
                        default=[os.path.join(ROOT, "build", "cal_sweep", "sweep.csv")],
                        help="calibration sweeps, one a corner")
    parser.add_argument("--linmodel", nargs="+", metavar="CSV",
                        default=[os.path.join(ROOT, "build", "linmodel", "linmodel.csv")],
                        help="model nonlinearity records, each with its corner column")
    parser.add_argument("--run-name", default="", metavar="NAME",
                        help="the sign-off run's name for the captions, for example 'CI run of 1234abc'")
    parser.add_argument("--leave-out", default="", metavar="PLOT[,PLOT]",
                        help=f"plots not to make, from {', '.join(PLOTS)}")
    options = parser.parse_args(argv[1:])
    global RUN_NAME
    RUN_NAME = options.run_name.strip()
    left_out = [name for name in options.leave_out.split(",") if name]
    unknown = [name for name in left_out if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    if not os.path.isdir(options.run):
        print(f"make_plots: {options.run}: no run folder", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)
    sweeps = []
    for item in options.cal_sweep:
        label, _, path = item.rpartition("=")
        sweeps.append((label, os.path.abspath(path)))
    paths = {"cal_sweep": sweeps, "linmodel": [os.path.abspath(path) for path in options.linmodel]}
    run = os.path.abspath(options.run)
    failed = []
    for name in PLOTS:
        if name in left_out:
            print(f"left out: {name}.png (--leave-out)")
            continue
        try:
            MAKERS[name](run, options.out, paths)
        except PlotError as error:
            print(f"make_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"make_plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
