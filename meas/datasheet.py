"""The datasheet's table of rows, from the figures of sign-off runs.

    python3 -m meas.datasheet DATASHEET "RUN NAME" CONFIG=RUN_FOLDER [CONFIG=RUN_FOLDER ...]

For every [[spec]] row of each configuration (its included limits first, in their order) it
reads the figures that the run left in RUN_FOLDER/spec/values.csv, picks the worst against the
row's limits, and writes one table between the datasheet's two marker lines. Every other line
of the datasheet is left as it is. A row with no figure, a figure that is not a number, a
missing file or a bench with no stated netlist stops it with an error and writes nothing.
"""
import csv
import math
import os
import sys
import tomllib

BEGIN = "<!-- BEGIN ROWS"
END = "<!-- END ROWS -->"

# What each bench simulates. "extracted core and bias, one-shot with drawn wiring" is the core's
# and the bias's extracted netlists (capacitance) with the one-shot's schematic carrying the
# drawn one-shot's extracted per-net wiring, and the level shifters as schematics with junction
# areas and estimated wire loads; a block bench names what it holds extracted.
EXTRACTED = "extracted core and bias, one-shot with drawn wiring"
SOURCE = {
    "half": EXTRACTED,
    "transfer": EXTRACTED,
    "scale": EXTRACTED,
    "trim": EXTRACTED,
    "product": EXTRACTED,
    "psens": EXTRACTED,
    "power": EXTRACTED,
    "chop": EXTRACTED,
    "integ_loop": "extracted core and bias; ramp comparator schematic",
    "core_loop": "extracted core; bias and ramp comparator schematic",
    "bias_loop": "schematic, loop opened, with the drawn bias's extracted wiring as loads",
    "startup": "extracted bias; trim DAC and ramp comparator schematic",
    "bias_startup": "extracted bias; trim DAC and ramp comparator schematic",
    "dac": "schematic, with the drawn one-shot's extracted wiring as loads; extracted bias",
    "rratio": "schematic",
    "oneshot": "one-shot schematic with its drawn wiring; extracted bias",
    "oneshot_td": "extracted one-shot; bias schematic",
    "cal": "model (parameters: " + EXTRACTED + ")",
    "linmodel": "model (parameters: " + EXTRACTED + ")",
    "drift": "model (parameters: " + EXTRACTED + ")",
    "logic": "model and RTL",
    "agree": "model against " + EXTRACTED,
    "reset": "RTL in Icarus",
    "flow": "routed netlist",
}


class DatasheetError(Exception):
    """An input that the table needs is missing or cannot be read."""


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise DatasheetError(f"missing configuration {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def spec_rows(config, root):
    """The [[spec]] rows of a configuration, its included files' rows first, and its corners."""
    data = read_toml(config)
    rows, corners = [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = spec_rows(os.path.join(root, included), root)
        rows += more_rows
        corners += more_corners
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_values(run_folder):
    """{row: [(where, value, unit)]} from the run's values.csv, in the file's order."""
    path = os.path.join(run_folder, "spec", "values.csv")
    values = {}
    try:
        handle = open(path, newline="")
    except FileNotFoundError as error:
        raise DatasheetError(f"missing {path}") from error
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, need row, where, value, unit")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path} line {number}: value {line['value']!r} is no number") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: value {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


# JUDGEMENT

def margin(row, value):
    """Distance from value to the nearer of the row's limits, negative when outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise DatasheetError(f"row {row['name']}: no min or max")
    return min(distances)


def worst(row, entries):
    """The (where, value) with the least margin; the first of equals."""
    if not entries:
        raise DatasheetError(f"row {row['name']}: no figure in the run")
    best = entries[0]
    for entry in entries[1:]:
        if margin(row, entry[1]) < margin(row, best[1]):
            best = entry
    return best


# TABLE

def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text


def limit_text(row, unit):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def row_line(row, entries, corners):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCE:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no stated netlist in SOURCE")
    where, value = worst(row, [(w, v) for w, v, _ in entries])
    unit = row.get("unit", entries[0][2])
    cells = []
    by_corner = {w: v for w, v, _ in entries}
    sampled = [v for w, v, _ in entries if w not in corners]
    if sampled:
        # a mismatch run or a statistic: its span in the typical column
        span = (number(min(sampled)) if len(sampled) == 1
                else f"{len(sampled)} samples, {number(min(sampled))} to {number(max(sampled))}")
        cells = [span] + [""] * (len(corners) - 1)
    else:
        cells = [number(by_corner[c]) if c in by_corner else "" for c in corners]
    distance = margin(row, value)
    stretch = " (stretch)" if row.get("stretch") else ""
    status = ("met" if distance >= 0 else "missed") + stretch
    return ("| " + " | ".join([f"{row['name']}: {row.get('about', '')}", limit_text(row, unit)]
                              + cells + [f"{number(value)} ({where})", number(distance), status,
                                         SOURCE[bench]]) + " |")


def table(pairs, root, run_name):
    lines = []
    corners_seen = None
    body = []
    for config, run_folder in pairs:
        rows, corners = spec_rows(config, root)
        if corners_seen is None:
            corners_seen = corners
        elif corners != corners_seen:
            raise DatasheetError(f"{config}: corners {corners}, the first configuration has {corners_seen}")
        values = read_values(run_folder)
        for row in rows:
            body.append(row_line(row, values.get(row["name"], []), corners))
    lines.append(f"{BEGIN}: generated by meas/datasheet.py (make datasheet) from the figures of the "
                 f"{run_name}; edit the generator, not these lines -->")
    lines.append("")
    lines.append(f"Figures of the {run_name}, written into this table by `make datasheet`.")
    lines.append("")
    lines.append("| row | limit | " + " | ".join(corners_seen) + " | worst (where) | margin | status | netlist |")
    lines.append("|---|---|" + "---|" * len(corners_seen) + "---|---|---|---|")
    lines += body
    lines.append("")
    lines.append(END)
    return lines


def replace_block(text, block):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [i for i, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"the datasheet needs one line starting {BEGIN!r} and one {END!r} after it")
    return "\n".join(lines[:starts[0]] + block + lines[ends[0] + 1:]) + "\n"


def main(argv):
    if len(argv) < 4 or any("=" not in pair for pair in argv[3:]):
        print("usage: python3 -m meas.datasheet DATASHEET \"RUN NAME\" CONFIG=RUN_FOLDER ...", file=sys.stderr)
        return 2
    datasheet, run_name = argv[1], argv[2].strip()
    if not run_name:
        print("meas.datasheet: name the run that made the figures", file=sys.stderr)
        return 2
    pairs = [tuple(pair.split("=", 1)) for pair in argv[3:]]
    root = os.getcwd()
    try:
        block = table(pairs, root, run_name)
        with open(datasheet) as handle:
            text = handle.read()
        text = replace_block(text, block)
    except (DatasheetError, FileNotFoundError) as error:
        print(f"meas.datasheet: {error}", file=sys.stderr)
        return 1
    with open(datasheet, "w") as handle:
        handle.write(text)
    print(f"meas.datasheet: {len(block) - 8} rows written to {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
