"""CPU time of each bench of a signoff run, read from the ngspice process lines in its logs.

Every deck ends with `shell ps -C ngspice -o times -o args`, which prints the CPU seconds of
each ngspice process running at that moment; the line naming the run's own deck is its time.
A command bench prints `cpu_s = N`, the CPU time of its child processes (ngspice, Icarus, the
flow), as its last figure.
"""

import os
import re
import sys

LINE = re.compile(r"^\s*(\d+)\s+\S*ngspice\s+-b\s+(\S+)\s*$")
COMMAND_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$")


class CpuTimeError(Exception):
    """A run whose CPU time cannot be read."""


def run_seconds(log_path, deck_path):
    """CPU seconds of the ngspice process that ran deck_path, from its log."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CpuTimeError(f"cannot read {log_path}: {error.strerror}") from error
    own = os.path.basename(os.path.dirname(os.path.abspath(deck_path)))
    found = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match and os.path.abspath(match.group(2)) == os.path.abspath(deck_path):
            found.append(int(match.group(1)))
    if not found:
        raise CpuTimeError(f"{log_path}: no ngspice time line for the deck of {own}")
    return found[-1]


def command_seconds(log_path):
    """CPU seconds that a command bench printed in its log."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CpuTimeError(f"cannot read {log_path}: {error.strerror}") from error
    found = [float(match.group(1)) for match in map(COMMAND_LINE.match, text.splitlines())
             if match]
    if not found:
        raise CpuTimeError(f"{log_path}: no cpu_s line")
    return int(round(found[-1]))


def bench_times(spec_folder):
    """{bench: (runs, seconds)} over every corner and sample folder under spec_folder."""
    times = {}
    if not os.path.isdir(spec_folder):
        raise CpuTimeError(f"{spec_folder}: no such folder")
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for root, _, files in sorted(os.walk(bench_folder)):
            if "run.sp" in files:
                seconds = run_seconds(os.path.join(root, "run.log"), os.path.join(root, "run.sp"))
            elif "command.log" in files:
                seconds = command_seconds(os.path.join(root, "command.log"))
            else:
                continue
            runs, total = times.get(bench, (0, 0))
            times[bench] = (runs + 1, total + seconds)
    if not times:
        raise CpuTimeError(f"{spec_folder}: no bench runs")
    return times


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.cputime BUILD_FOLDER [BUILD_FOLDER ...]", file=sys.stderr)
        return 2
    total_runs, total_seconds = 0, 0
    for build in argv[1:]:
        try:
            times = bench_times(os.path.join(build, "spec"))
        except CpuTimeError as error:
            print(f"cputime: {error}", file=sys.stderr)
            return 1
        print(f"CPU time by bench of {build} (ngspice, Icarus and the flow, all corners and samples)")
        for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
            print(f"  {bench:12s} {runs:3d} runs {seconds:7d} s")
        runs = sum(r for r, _ in times.values())
        seconds = sum(s for _, s in times.values())
        print(f"  {'all':12s} {runs:3d} runs {seconds:7d} s")
        total_runs += runs
        total_seconds += seconds
    print(f"CPU time of every bench run: {total_runs} runs, {total_seconds} s "
          f"({total_seconds / 3600:.2f} CPU-hours)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
