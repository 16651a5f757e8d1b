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
REGISTER_FIGURE = re.compile(r"^unknown_registers = (\d+)\s*$")
SUMMARY = re.compile(r"^reset_tb: (\d+) sampling times, (\d+) clock edges checked, "
                     r"(\d+) register checks$")
BITS = re.compile(r"^reset_tb: output bits seen unknown ([01]+), register bits seen unknown "
                  r"(\d+) of (\d+)$")
DONE = re.compile(r"^reset_tb: cal_done (\d+) cycles after the second release$")
NOT_DONE = re.compile(r"^reset_tb: cal_done not reached within (\d+) cycles$")
OUTPUT_BITS = 12
SAMPLING_TIMES = 12
REGISTER_CHECKS = 2
# about 30,000 edges before the reset mid-search, then at least a whole search of 74,818
EDGES_MIN = 100000


class ResetTestError(Exception):
    """A reset test that did not run to its figure."""


def matches(pattern, log):
    return [match for match in map(pattern.match, log.splitlines()) if match]


def single_figure(pattern, name, log):
    garbled = [line for line in log.splitlines()
               if line.startswith(name) and not pattern.match(line)]
    if garbled:
        raise ResetTestError(f"unparsed line '{garbled[0]}'")
    figures = [int(match.group(1)) for match in matches(pattern, log)]
    if len(figures) != 1:
        raise ResetTestError(f"expected one '{name} = N' line, found {len(figures)}")
    return figures[0]


def read_log(log):
    """(unknown outputs, unknown registers, cycles to cal_done or None) from the testbench.

    The first figure counts the output bits seen unknown at any clock edge after the release or
    at any sampling time, the second the search registers' bits seen unknown at their checks in
    reset. Every sampling time, the clock edges of both searches and both register checks must
    have been reached. A search that never ends is a failure: with nothing unknown it is an
    error.
    """
    outputs = single_figure(FIGURE, "unknown_outputs", log)
    registers = single_figure(REGISTER_FIGURE, "unknown_registers", log)
    summary = matches(SUMMARY, log)
    if len(summary) != 1:
        raise ResetTestError("no summary line of sampling times, edges and register checks")
    samples, edges, checks = (int(value) for value in summary[0].groups())
    if samples != SAMPLING_TIMES:
        raise ResetTestError(f"expected {SAMPLING_TIMES} sampling times, the testbench reports {samples}")
    if edges < EDGES_MIN:
        raise ResetTestError(f"{edges} clock edges checked, expected at least {EDGES_MIN}")
    if checks != REGISTER_CHECKS:
        raise ResetTestError(f"expected {REGISTER_CHECKS} register checks, the testbench reports {checks}")
    bits = matches(BITS, log)
    if len(bits) != 1 or len(bits[0].group(1)) != OUTPUT_BITS:
        raise ResetTestError("no line of the output and register bits seen unknown")
    register_unknown, register_bits = int(bits[0].group(2)), int(bits[0].group(3))
    if register_bits < 1 or register_unknown > register_bits:
        raise ResetTestError(f"{register_unknown} of {register_bits} register bits unknown")
    if outputs != bits[0].group(1).count("1"):
        raise ResetTestError(f"unknown_outputs = {outputs} does not match the output bits seen")
    if registers != register_unknown:
        raise ResetTestError(f"unknown_registers = {registers} does not match the register bits seen")
    done, not_done = matches(DONE, log), matches(NOT_DONE, log)
    if len(done) + len(not_done) != 1:
        raise ResetTestError("no line saying whether cal_done was reached")
    if not_done and outputs == 0 and registers == 0:
        raise ResetTestError(f"cal_done not reached within {not_done[0].group(1)} cycles")
    return outputs, registers, int(done[0].group(1)) if done else None


def unknown_outputs(log):
    """The row's figure from the testbench's output (read_log)."""
    return read_log(log)[0]


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the reset testbench in folder; returns (read_log's figures, log)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    for path in (rtl, testbench):
        if not os.path.isfile(path):
            raise ResetTestError(f"{path}: no such file")
    folder = os.path.abspath(folder)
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
    return read_log(log), log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.reset")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset"))
    parser.add_argument("--rtl", default=RTL)
    arguments = parser.parse_args(argv)
    try:
        (figure, registers, cycles), log = run(arguments.folder, rtl=arguments.rtl)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("reset_tb:"):
            print(line)
    print(f"unknown_outputs = {figure}")
    print(f"unknown_registers = {registers}")
    if cycles is not None:
        print(f"done_cycles = {cycles}")
    # CPU time of every child process, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
