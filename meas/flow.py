import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
DESIGN = os.path.join("ihp-sg13g2", "mocvf_cal", "base")
CORNERS = ("slow", "fast")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
SLACK = re.compile(r"^SLACK (\S+) (setup|hold) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class FlowError(Exception):
    """A flow run or report that cannot give its figures."""


def read(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def last_count(pattern, text, where):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"{where}: no line matching '{pattern.pattern}'")
    return int(found[-1])


def violations(work):
    """Routing violations after detailed routing: DRT's last count plus antenna nets and pins."""
    log_path = os.path.join(work, "logs", DESIGN, "5_2_route.log")
    log = read(log_path)
    routing = last_count(ROUTE_VIOLATIONS, log, log_path)
    nets = last_count(ANTENNA_NETS, log, log_path)
    pins = last_count(ANTENNA_PINS, log, log_path)

    # the DRC report holds one marker for each violation left after routing
    report_path = os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")
    markers = sum(1 for line in read(report_path).splitlines() if line.startswith("violation type"))
    if markers != routing:
        raise FlowError(f"{report_path}: {markers} markers against {routing} violations in the log")
    return {"routing": routing, "antenna_nets": nets, "antenna_pins": pins}


def section(lines, name, log_path):
    """The lines between NAME BEGIN and NAME END of flow/report.tcl's log."""
    try:
        begin, end = lines.index(f"{name} BEGIN"), lines.index(f"{name} END")
    except ValueError as error:
        raise FlowError(f"{log_path}: no {name.lower()} section") from error
    return lines[begin + 1:end]


def annotated(lines, log_path):
    """The one SPEF must reach every driver; its annotation section says so, or the run fails.

    A driver whose output is on no net (the clock tree's dummy loads) has nothing to annotate:
    it passes only when the report's own list of such outputs names it.
    """
    found, unannotated, listing = {}, [], False
    for line in section(lines, "ANNOTATION", log_path):
        match = UNANNOTATED.match(line.strip())
        if match:
            found[match.group(2)] = int(match.group(1))
            listing = match.group(2) == "unannotated"
        elif listing and line.strip():
            unannotated.append(line.strip())
    if set(found) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{log_path}: the parasitic annotation report is not complete")
    if len(unannotated) != found["unannotated"]:
        raise FlowError(f"{log_path}: {found['unannotated']} unannotated drivers counted, "
                        f"{len(unannotated)} named")
    no_net = {line.strip() for line in section(lines, "NO NET", log_path) if line.strip()}
    wired = [name for name in unannotated if name not in no_net]
    if wired or found["partially unannotated"]:
        raise FlowError(f"{log_path}: drivers without parasitics from the SPEF: "
                        f"{wired or found}")
    return sorted(set(unannotated))


def slacks(work):
    """{(corner, 'setup' or 'hold'): slack in ns} from flow/report.tcl's log.

    The flow writes one SPEF, from the routed design at one RC corner, and the report reads it
    for both timing corners: every driver must be annotated, and check_setup must be clean.
    """
    log_path = os.path.join(work, "timing.log")
    lines = read(log_path).splitlines()
    annotated(lines, log_path)
    warnings = [line for line in section(lines, "CHECK_SETUP", log_path) if line.strip()]
    if warnings:
        raise FlowError(f"{log_path}: check_setup is not clean: " + "; ".join(warnings[:6]))

    found = {}
    for line in lines:
        if line.startswith("SLACK"):
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{log_path}: unparsed line '{line}'")
            key = (match.group(1), match.group(2))
            if key in found:
                raise FlowError(f"{log_path}: {key[1]} slack at {key[0]} given twice")
            try:
                value = float(match.group(3))
            except ValueError as error:
                raise FlowError(f"{log_path}: unparsed slack '{match.group(3)}'") from error
            if not math.isfinite(value):
                raise FlowError(f"{log_path}: unparsed slack '{match.group(3)}'")
            found[key] = value
    wanted = {(corner, kind) for corner in CORNERS for kind in ("setup", "hold")}
    if set(found) != wanted:
        raise FlowError(f"{log_path}: slacks for {sorted(found)}, expected {sorted(wanted)}")
    return found


def figures(work):
    counts = violations(work)
    slack = slacks(work)
    return {
        "violations": sum(counts.values()),
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS),
    }, counts, slack


def run_flow(work):
    """Run flow/run.sh in work; returns (wall seconds, CPU seconds of every child process)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    ran = subprocess.run(["bash", SCRIPT, work])
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if ran.returncode != 0:
        raise FlowError(f"flow/run.sh failed with status {ran.returncode}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.flow")
    parser.add_argument("work", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in WORK without running the flow")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.reports_only:
            wall, cpu = run_flow(arguments.work)
            print(f"flow: wall time {wall:.0f} s, CPU time {cpu:.0f} s (NUM_CORES 2)")
        values, counts, slack = figures(arguments.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: routing {counts['routing']}, antenna nets {counts['antenna_nets']}, "
          f"antenna pins {counts['antenna_pins']}")
    for corner in CORNERS:
        print(f"flow: {corner} corner, 5% derate: setup slack {slack[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slack[(corner, 'hold')]:.4f} ns")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    # CPU time of every child process, for the CI time report
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
