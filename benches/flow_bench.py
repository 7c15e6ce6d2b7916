#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_TCL = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
LAYOUT_CORNER = "slow"
MAX_CORES = 4

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
COUNTS = {
    "drc": re.compile(r"^drc markers (\S+)$"),
    "antenna": re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$"),
    "unrouted": re.compile(r"^unrouted nets (\S+)$"),
}
TROUBLE = re.compile(r"^\[(ERROR|WARNING STA)")


class ReportError(Exception):
    pass


def parse_report(text, layout):
    """Figures of one corner's report. Anything missing, repeated or unreadable raises."""
    corners = re.findall(r"^corner (\S+)$", text, re.M)
    if len(corners) != 1:
        raise ReportError(f"expected one corner line, found {len(corners)}")
    figures = {"corner": corners[0]}
    found = {"max": [], "min": []}
    counts = {name: [] for name in COUNTS}

    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.match(line):
            raise ReportError(f"{corners[0]}: {line}")
        match = SLACK.match(line)
        if match:
            found[match.group(1)].append(match.group(2))
            continue
        for name, pattern in COUNTS.items():
            match = pattern.match(line)
            if match:
                counts[name].append(match.group(1))

    # SLACK
    for kind, key in (("max", "setup"), ("min", "hold")):
        if len(found[kind]) != 1:
            raise ReportError(f"{corners[0]}: expected one {kind} slack, found {len(found[kind])}")
        try:
            value = float(found[kind][0])
        except ValueError:
            raise ReportError(f"{corners[0]}: {kind} slack '{found[kind][0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{corners[0]}: no constrained {kind} path ({found[kind][0]})")
        figures[key] = value

    # LAYOUT
    if layout:
        for name, values in counts.items():
            if len(values) != 1 or not values[0].isdigit():
                raise ReportError(f"{corners[0]}: {name} count missing or unreadable ({values})")
            figures[name] = int(values[0])
    return figures


def combine(reports, corners=CORNERS, layout_corner=LAYOUT_CORNER):
    """Worst slack over the corners, and the layout's violations."""
    by_corner = {figures["corner"]: figures for figures in reports}
    if sorted(by_corner) != sorted(corners) or len(reports) != len(corners):
        raise ReportError(f"expected corners {list(corners)}, got {[f['corner'] for f in reports]}")
    layout = by_corner[layout_corner]
    missing = [name for name in COUNTS if name not in layout]
    if missing:
        raise ReportError(f"{layout_corner}: no layout counts {missing}")
    return {
        "setup_slack_ns": min(figures["setup"] for figures in reports),
        "hold_slack_ns": min(figures["hold"] for figures in reports),
        "violations": sum(layout[name] for name in COUNTS),
    }


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_variable(name, make, env, cwd):
    result = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=env, cwd=cwd)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            return line.split(": ", 1)[1].strip()
    raise ReportError(f"the flow does not define {name}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    if folder.is_relative_to(Path(flow_home).resolve()):
        raise ReportError(f"run folder {folder} is inside FLOW_HOME")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results", "figures"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    (folder / "figures").mkdir()

    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(min(MAX_CORES, os.cpu_count() or 1)))
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]

    # FLOW
    run(make, folder / "flow.log", env, folder)
    results = make_variable("RESULTS_DIR", make, env, folder)

    # FIGURES AT EACH CORNER
    reports = []
    for corner in CORNERS:
        log = folder / "figures" / f"{corner}.log"
        corner_env = dict(
            env,
            WH_RESULTS=str(Path(folder, results)),
            WH_CORNER=corner,
            WH_LIB_FILES=make_variable(f"{corner.upper()}_LIB_FILES", make, env, folder),
            WH_LAYOUT="1" if corner == LAYOUT_CORNER else "0",
            WH_DRC_REPORT=str(folder / "figures" / "drc.rpt"),
        )
        run(["openroad", "-no_init", "-exit", str(REPORT_TCL)], log, corner_env, folder)
        figures = parse_report(log.read_text(), corner == LAYOUT_CORNER)
        print(f"{corner}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns", file=sys.stderr)
        reports.append(figures)

    for name, value in combine(reports).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
