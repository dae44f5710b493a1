"""OpenROAD flow of the converter logic."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
          "antenna_violations")
VOLTS = 1.8
TYPICAL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
ACTIVITY_BENCH = ROOT / "tb" / "activity_tb.sv"

STEP_LINE = re.compile(r"scripts/flow\.sh\s+(\S+)|scripts/synth\.sh\s+\S+\s+\S*?([^/\s]+)\.log")

# Worst slack of a corner with no constrained path
NO_PATH_NS = 1e6


def main(argv=None):
    arguments = parse_arguments(argv)
    folders = prepare(arguments.out)
    environment = flow_environment(arguments.top)

    run_make("finish", folders, environment)

    progress("switching of the routed netlist over 1200 clocks of conversions, in Icarus")
    record_activity(folders, environment)
    progress("power at tt, 1.8 V, with that switching")
    run_power(folders, environment)

    figures = collect(folders)
    figures["cpu_s"] = cpu_seconds()
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"power_mw = {figures['power_mw']:.4g}")
    print(f"current_ma = {figures['current_ma']:.4g}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on rtl/*.sv.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="output folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--top", default=os.environ.get("FLOW_TOP"),
                        help="top module (default: $FLOW_TOP, else the one in flow/config.mk)")
    arguments = parser.parse_args(argv)
    if not arguments.out:
        raise SystemExit("flow: no output folder, give --out or run under signoff")
    return arguments


def prepare(out):
    """Empty the flow's folders under out and return their paths."""
    work = Path(out).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    folders = {name: work / name for name in ("results", "logs", "reports", "objects")}
    folders["work"] = work
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    progress(f"working in {work}")
    return folders


def flow_environment(top):
    environment = dict(os.environ)
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(variable):
            raise SystemExit(f"flow: ${variable} is not set")
    if top:
        environment["FLOW_TOP"] = top
        progress(f"top {top}")
    else:
        environment.pop("FLOW_TOP", None)
    return environment


def run_make(target, folders, environment):
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={folders['work']}", f"RESULTS_DIR={folders['results']}",
               f"LOG_DIR={folders['logs']}", f"REPORTS_DIR={folders['reports']}",
               f"OBJECTS_DIR={folders['objects']}", target]
    run(command, folders["work"] / f"make_{target}.log", environment, target)


def record_activity(folders, environment):
    """Simulate the routed netlist on the kit's cell models and leave activity.vcd in results."""
    results = folders["results"]
    models = [str(Path(environment["PDK_ROOT"]) / model) for model in CELL_MODELS]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "activity_tb",
               "-o", str(results / "activity.vvp"), str(ACTIVITY_BENCH), str(results / "6_final.v")] + models
    run(command, folders["logs"] / "6_activity_build.log", environment, "activity build")
    run(["vvp", "-n", str(results / "activity.vvp")], folders["logs"] / "6_activity.log",
        dict(environment), "activity run", cwd=results)
    if not (results / "activity.vcd").is_file():
        raise SystemExit(f"flow: the activity run left no {results / 'activity.vcd'}")


def run_power(folders, environment):
    environment = dict(environment, RESULTS_DIR=str(folders["results"]),
                       REPORTS_DIR=str(folders["reports"]),
                       ACTIVITY_VCD=str(folders["results"] / "activity.vcd"),
                       FLOW_TYPICAL_LIB=str(Path(environment["PDK_ROOT"]) / TYPICAL_LIB))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(DESIGN / "power.tcl")]
    run(command, folders["logs"] / "6_power.log", environment, "typical power")


def run(command, log, environment, step, cwd=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   env=environment, text=True, errors="replace", cwd=cwd)
        for line in process.stdout:
            output.write(line)
            started = STEP_LINE.search(line)
            if started:
                progress(f"step {started.group(1) or started.group(2)}")
        returncode = process.wait()
    if returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"flow: {step} failed (exit {returncode}), see {log}")


def collect(folders):
    """The bench's figures from the final reports."""
    results, logs, reports = folders["results"], folders["logs"], folders["reports"]
    corners = corner_figures(read(reports / "6_corners.rpt"))
    routing = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    usage = cell_usage(read(logs / "6_report.log"))
    power = typical_power(read(reports / "6_power.rpt"))
    annotated = activity_annotation(read(reports / "6_activity.rpt"))
    progress(f"switching annotated on {annotated} pins from the gate-level record")
    design, width, height = die_size(read(results / "6_final.def"))

    progress(f"routed {design}, die {width:.2f} x {height:.2f} um")
    for corner in CORNERS:
        progress(f"{corner}: setup slack {corners['corners'][corner]['setup_slack_ns']:.4f} ns, "
                 f"hold slack {corners['corners'][corner]['hold_slack_ns']:.4f} ns")
    counted = {"routing_drc": routing, **{name: corners[name] for name in COUNTS}}
    progress("violations " + ", ".join(f"{name} {value}" for name, value in counted.items()))
    return {
        "setup_slack_ns": corners["setup_slack_ns"],
        "hold_slack_ns": corners["hold_slack_ns"],
        "violations": sum(counted.values()),
        "power_mw": power["power_mw"],
        "current_ma": power["current_ma"],
        "cells": usage["cells"],
        "area_um2": usage["area_um2"],
    }


def corner_figures(text):
    """Worst setup and hold slack over the corners, and the counts, from 6_corners.rpt."""
    corners = {corner: {} for corner in CORNERS}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in corners and words[1] in SLACKS:
            if words[1] in corners[words[0]]:
                raise SystemExit(f"flow: corner report repeats {words[0]} {words[1]}")
            corners[words[0]][words[1]] = slack(words[2])
        elif len(words) == 2 and words[0] in COUNTS:
            if words[0] in counts:
                raise SystemExit(f"flow: corner report repeats {words[0]}")
            counts[words[0]] = count(words[1])
        else:
            raise SystemExit(f"flow: unreadable line {number} of the corner report: {line!r}")
    for corner, values in corners.items():
        for name in SLACKS:
            if name not in values:
                raise SystemExit(f"flow: corner report has no {name} for {corner}")
    for name in COUNTS:
        if name not in counts:
            raise SystemExit(f"flow: corner report has no {name}")
    worst = {name: min(values[name] for values in corners.values()) for name in SLACKS}
    return {**worst, **counts, "corners": corners}


def slack(word):
    try:
        value = float(word)
    except ValueError:
        raise SystemExit(f"flow: unreadable slack {word!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise SystemExit(f"flow: slack {word} means no constrained path")
    return value


def count(word):
    if not re.fullmatch(r"\d+", word):
        raise SystemExit(f"flow: unreadable count {word!r}")
    return int(word)


def route_violations(report, log):
    """Routing DRC violations in the router's report, checked against its last count in the log."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    logged = re.findall(r"Number of violations = (\S+)", log)
    if not logged:
        raise SystemExit("flow: the routing log gives no violation count")
    last = count(logged[-1].rstrip("."))
    if last != listed:
        raise SystemExit(f"flow: the routing log counts {last} violations, its report lists {listed}")
    return listed


def cell_usage(text):
    """Cells and their area less fill and tap cells, from the last cell type report."""
    blocks = text.split("Cell type report:")
    if len(blocks) < 2:
        raise SystemExit("flow: the final log has no cell type report")
    rows = {}
    for line in blocks[-1].splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise SystemExit("flow: the cell type report has no Total row")
    cells, area = rows["Total"]
    for name in ("Fill cell", "Tap cell"):
        cells -= rows.get(name, (0, 0.0))[0]
        area -= rows.get(name, (0, 0.0))[1]
    if cells <= 0 or area <= 0:
        raise SystemExit(f"flow: the cell type report leaves {cells} cells of {area} um2")
    return {"cells": cells, "area_um2": area}


def typical_power(text):
    """Total power of an OpenSTA report_power table, and the supply current at VOLTS."""
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not match:
        raise SystemExit("flow: the power report has no Total row")
    try:
        watts = float(match.group(1))
    except ValueError:
        raise SystemExit(f"flow: unreadable total power {match.group(1)!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise SystemExit(f"flow: total power {match.group(1)} W is not a positive number")
    return {"power_mw": watts * 1e3, "current_ma": watts / VOLTS * 1e3}


def activity_annotation(text):
    """Pins annotated from the VCD; every pin must be, or the power would rest on guesses."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not (vcd and missing):
        raise SystemExit("flow: the activity annotation report has no vcd or unannotated count")
    if int(vcd.group(1)) == 0:
        raise SystemExit("flow: no pin took its activity from the VCD")
    if int(missing.group(1)) != 0:
        raise SystemExit(f"flow: {missing.group(1)} pins have no activity from the VCD")
    return int(vcd.group(1))


def die_size(text):
    """Design name and die width and height in um from a DEF."""
    design = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^UNITS DISTANCE MICRONS\s+(\d+)\s*;", text, re.M)
    area = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    if not (design and units and area):
        raise SystemExit("flow: the final DEF has no design name, units or die area")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    return design.group(1), (x1 - x0) / scale, (y1 - y0) / scale


def read(path):
    if not Path(path).is_file():
        raise SystemExit(f"flow: missing report {path}")
    return Path(path).read_text(errors="replace")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
