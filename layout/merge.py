"""Parallel fingers of an extracted netlist merged into one device each.

    python3 layout/merge.py MAGIC_NETLIST MERGED_NETLIST

Magic extracts each finger of a multi-finger MOS as a device of its own, so a drawn block holds
two to four times the devices of its schematic, and ngspice evaluates each one. Fingers of one
model and length between the same nets (drain and source in either order) become one device with
the summed width, drain and source areas and perimeters, and ng the number of fingers, as the
schematic draws it; the kit's model takes given areas as totals. A device whose four terminals
are one net (a dummy tied to its rail) carries no current and is left out; LVS drops it too.
Every other line (wiring capacitors, resistors, MIM capacitors, rppd) is kept as it stands.
"""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    """A netlist line that cannot be read as the extraction writes it."""


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: parameter without a value: {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{words[0]}: no {key}")
    return words[0], words[1:5], words[5], params


def merge_lines(lines):
    """The lines with parallel fingers merged; (lines, devices before, devices after)."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise MergeError("a continuation line comes first")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    out, groups, before = [], {}, 0
    for line in joined:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        before += 1
        name, (d, g, s, b), model, params = parsed
        if d == g == s == b:
            continue
        flipped = s < d
        first, second = (s, d) if flipped else (d, s)
        others = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (model, first, g, second, b, value(params["l"]), others)
        sums = {k: value(params.get(k, "0")) for k in SUMMED}
        if flipped:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        fingers = int(round(value(params.get("ng", "1"))))
        if key in groups:
            group = groups[key]
            for k in SUMMED:
                group["sums"][k] += sums[k]
            group["ng"] += fingers
        else:
            groups[key] = {"name": name, "sums": sums, "ng": fingers, "index": len(out)}
            out.append(None)
    for (model, first, g, second, b, _, others), group in groups.items():
        words = [group["name"], first, g, second, b, model]
        words += [f"{k}={group['sums'][k]:.6g}" for k in SUMMED]
        words += [f"ng={group['ng']}"] + [f"{k}={v}" for k, v in others]
        out[group["index"]] = " ".join(words)
    return [line for line in out if line is not None], before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge.py MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged, before, after = merge_lines(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge: {argv[1]} holds no MOS device", file=sys.stderr)
        return 1
    note = f"* parallel fingers merged by layout/merge.py: {before} MOS devices written as {after}"
    with open(argv[2], "w") as handle:
        handle.write("\n".join([note] + merged) + "\n")
    print(f"merge: {before} MOS devices of {argv[1]} written as {after} to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
