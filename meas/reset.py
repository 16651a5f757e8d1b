import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "mocvf_cal.sv")
TESTBENCH = os.path.join(ROOT, "tb", "reset_tb.sv")
FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$")
SAMPLES = re.compile(r"^reset_tb: (\d+) sampling times")
OUTPUT_BITS = 12
SAMPLING_TIMES = 6


class ResetTestError(Exception):
    """A reset test that did not run to its figure."""


def unknown_outputs(log):
    """The figure from the testbench's output; every sampling time must have been reached."""
    figures = [int(m.group(1)) for m in map(FIGURE.match, log.splitlines()) if m]
    samples = [int(m.group(1)) for m in map(SAMPLES.match, log.splitlines()) if m]
    if len(figures) != 1:
        raise ResetTestError(f"expected one 'unknown_outputs = N' line, found {len(figures)}")
    if samples != [SAMPLING_TIMES]:
        raise ResetTestError(f"expected {SAMPLING_TIMES} sampling times, the testbench reports {samples}")
    if figures[0] > OUTPUT_BITS:
        raise ResetTestError(f"unknown_outputs = {figures[0]} exceeds the {OUTPUT_BITS} output bits")
    return figures[0]


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the reset testbench in folder; returns (figure, log)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    for path in (rtl, testbench):
        if not os.path.isfile(path):
            raise ResetTestError(f"{path}: no such file")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "reset_tb.vvp")
    if os.path.exists(image):
        os.remove(image)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, rtl, testbench],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder,
                         timeout=300)
    log = ran.stdout + ran.stderr
    with open(os.path.join(folder, "reset_tb.log"), "w") as handle:
        handle.write(log)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed with status {ran.returncode}:\n{log}")
    return unknown_outputs(log), log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.reset")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset"))
    parser.add_argument("--rtl", default=RTL)
    arguments = parser.parse_args(argv)
    try:
        figure, log = run(arguments.folder, rtl=arguments.rtl)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("reset_tb:"):
            print(line)
    print(f"unknown_outputs = {figure}")
    # CPU time of every child process, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
