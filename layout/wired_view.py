"""A drawn block's schematic with the drawn block's extracted wiring, under the block's own name.

Usage: python3 layout/wired_view.py CELL WRAPPER WIRES OUT SCHEMATIC...

The wires file holds a wrapper subcircuit (for example oneshot_wired) that instantiates CELL
once, as X<cell>, and hangs each net's wiring capacitance on it, inner nets by their
hierarchical names (x<cell>.ramp). This writes OUT: every SCHEMATIC file, with CELL's own
subcircuit carrying the wrapper's wiring lines inside it (x<cell>.ramp becomes ramp), and the
rest of the wires file (the subcircuits that the wiring lines instantiate). A bench then probes
the same inner nets (xdut.ramp) as on the extracted block, whose subcircuit has CELL's name too.
"""

import re
import sys


class ViewError(Exception):
    pass


def subcircuits(text):
    """{name: (first line index, last line index)} of the .subckt blocks of a netlist."""
    lines = text.splitlines()
    found, name, start = {}, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None:
                raise ViewError(f"nested .subckt at line {index + 1}")
            name, start = words[1], index
        elif words and words[0].lower() == ".ends":
            if name is None:
                raise ViewError(f".ends without .subckt at line {index + 1}")
            found[name] = (start, index)
            name = None
    if name is not None:
        raise ViewError(f".subckt {name} has no .ends")
    return found


def wiring_lines(wires_text, cell, wrapper):
    """The wrapper's lines other than its header, its end and the cell's instance, with the
    instance's prefix taken off inner net names."""
    lines = wires_text.splitlines()
    blocks = subcircuits(wires_text)
    if wrapper not in blocks:
        raise ViewError(f"no subcircuit {wrapper} in the wires file")
    start, end = blocks[wrapper]
    prefix = f"x{cell}."
    body, instances = [], 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == f"x{cell}" and words[-1] == cell:
            instances += 1
            continue
        body.append(re.sub(re.escape(prefix), "", line, flags=re.IGNORECASE))
    if instances != 1:
        raise ViewError(f"{wrapper} instantiates {cell} {instances} times, need once")
    if any(prefix in line.lower() for line in body):
        raise ViewError(f"{wrapper} still names {prefix} nets")
    rest = [line for index, line in enumerate(lines) if not start <= index <= end]
    return body, rest


def build(cell, wrapper, wires_text, schematics):
    body, rest = wiring_lines(wires_text, cell, wrapper)
    out, placed = [], 0
    for text in schematics:
        lines = text.splitlines()
        blocks = subcircuits(text)
        if cell in blocks:
            start, end = blocks[cell]
            lines = lines[:end] + ["* the drawn block's extracted wiring (generated)"] + body + lines[end:]
            placed += 1
        out += lines
    if placed != 1:
        raise ViewError(f"{cell} is defined {placed} times in the schematic files, need once")
    return "\n".join([f"* {cell}: schematic with the drawn block's extracted wiring, generated "
                      "by layout/wired_view.py from the files below; do not edit"] + out + rest) + "\n"


def main(argv):
    if len(argv) < 6:
        print(__doc__, file=sys.stderr)
        return 2
    cell, wrapper, wires, target = argv[1:5]
    try:
        with open(wires) as handle:
            wires_text = handle.read()
        schematics = []
        for path in argv[5:]:
            with open(path) as handle:
                schematics.append(handle.read())
        text = build(cell, wrapper, wires_text, schematics)
    except (OSError, ViewError) as error:
        print(f"wired_view: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
