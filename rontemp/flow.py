import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRICS = os.path.join("logs", "ihp-sg13g2", "rontemp_cal", "base", "5_2_route.json")
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class ReportError(RuntimeError):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text} is not finite")
    return value


# TIMING
def corner_slack(path, corner):
    """Worst setup and hold slack in ns from the report that flow/timing.tcl writes for one corner."""
    text = read_text(path)
    named = re.findall(r"^corner (\S+)$", text, re.M)
    if named != [corner]:
        raise ReportError(f"{path}: the report is not that of the {corner} corner")
    slack = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of worst {check} slack, one expected")
        slack[check] = number(found[0], path)
    return slack["max"], slack["min"]


def worst_slack(by_corner):
    """Least setup and least hold slack over the corners, from {corner: (setup, hold)}."""
    if not by_corner:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in by_corner.values()), min(hold for _, hold in by_corner.values())


# ROUTING
def drc_violations(path):
    """Violations that the detailed router's checker lists in its report."""
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = |comment:)", line):
            raise ReportError(f"{path}: unexpected line '{line.strip()}'")
    return count


def router_violations(path):
    """Violations left at the end of detailed routing, from the flow's metrics of that step."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    value = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no count under {ROUTE_ERRORS}")
    return value


# RUN TIME
def run_time(path):
    """Wall and CPU seconds summed over the lines '%e %U %S' that /usr/bin/time appends."""
    wall = cpu = 0.0
    lines = read_text(path).split("\n")
    for line in filter(None, lines):
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"{path}: unexpected line '{line}'")
        elapsed, user, system = (number(field, path) for field in fields)
        wall += elapsed
        cpu += user + system
    if wall == 0:
        raise ReportError(f"{path}: no run was timed")
    return wall, cpu


def report(folder):
    by_corner = {corner: corner_slack(os.path.join(folder, "timing", f"{corner}.txt"), corner)
                 for corner in CORNERS}
    setup, hold = worst_slack(by_corner)
    router = router_violations(os.path.join(folder, ROUTE_METRICS))
    final = drc_violations(os.path.join(folder, "timing", "drc.rpt"))
    wall, cpu = run_time(os.path.join(folder, "time.txt"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    # The flow fills after detailed routing, so the final database is checked again.
    print(f"route_violations = {max(router, final)}")
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"router_violations = {router}")
    print(f"final_drc_violations = {final}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rontemp.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        report(argv[0])
    except ReportError as error:
        print(f"flow report failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
