"""Stock OpenROAD flow for naicap_ctrl."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "naicap_ctrl.sdc"
TIMING_TCL = FLOW / "timing.tcl"
RTL = ROOT / "rtl" / "naicap_ctrl.sv"
# The build's run feeds the channel benches from build/flow. The sign-off's
# bench runs in its own folder, because it empties its work folder first
# and the channel benches read build/flow at the same time.
WORK = (Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR")
        else ROOT / "build" / "flow")
NETLIST = WORK / "naicap_ctrl.v"
DESIGN = "naicap_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORES = 2

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def worst_slack(text, what):
    """Worst slack of an OpenSTA path report; a report without one fails."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{what}: unparsed slack line: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"{what}: no path in the report")
    return min(slacks)


def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration.

    The router's log and its final DRC report must agree."""
    if ROUTE_DONE not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = VIOLATIONS_LINE.findall(log_text.split(ROUTE_DONE)[-2])
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    logged = int(counts[-1])

    reported = 0
    inside = False
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            reported += 1
            inside = True
        elif line[0].isspace() and inside:
            continue
        else:
            raise FlowError(f"unparsed line in the DRC report: {line.strip()}")
    if reported != logged:
        raise FlowError(f"the router logged {logged} violations and reported {reported}")
    return reported


def design_figures(metrics_text):
    """Core area, die area and cell count from the final report's metrics."""
    try:
        metrics = json.loads(metrics_text)
        return {
            "core_area_um2": float(metrics["finish__design__core__area"]),
            "die_area_um2": float(metrics["finish__design__die__area"]),
            "cells": int(metrics["finish__design__instance__count__stdcell"]),
        }
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error!r}") from error


def worst_over_corners(slacks):
    """Worst setup and hold slack over corners of (setup, hold) pairs."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def setup_problems(text):
    """Lines of OpenSTA's check_setup; any line is a constraint problem."""
    return [line for line in text.splitlines() if line.strip()]


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {home} (set FLOW_HOME)")
    return home


def make_command(home, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"FLOW_HOME={home}", f"NUM_CORES={CORES}", *targets]


def clean_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_logged(command, log, environment, cwd=WORK):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"{' '.join(command[:1] + command[-1:])} failed "
                        f"(exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def platform_libraries(home, environment):
    """The platform's Liberty files of each corner, as the flow reads them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(home, *(f"print-{name}" for name in names)),
                            cwd=WORK, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"cannot read the platform's libraries:\n{result.stderr}")
    libraries = {}
    for line in result.stdout.splitlines():
        name, _, files = line.partition(": ")
        if name in names:
            libraries[CORNERS[names.index(name)]] = files.split()
    for corner in CORNERS:
        if not libraries.get(corner):
            raise FlowError(f"the platform names no {corner} libraries")
        for library in libraries[corner]:
            if not Path(library).is_file():
                raise FlowError(f"missing library {library}")
    return libraries


def time_corner(corner, libraries, results, environment):
    """Setup and hold slack of the routed design at one corner."""
    reports = WORK / "timing" / corner
    reports.mkdir(parents=True)
    corner_environment = dict(environment, NAICAP_LIBERTY=" ".join(libraries),
                              NAICAP_ODB=str(results / "6_final.odb"),
                              NAICAP_SPEF=str(results / "6_final.spef"),
                              NAICAP_SDC=str(SDC), NAICAP_REPORTS=str(reports))
    for name in ("6_final.odb", "6_final.spef"):
        require(results / name)
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)],
               reports / "timing.log", corner_environment)

    problems = setup_problems(read(reports / "check_setup.rpt"))
    if problems:
        raise FlowError(f"{corner}: constraints incomplete:\n" + "\n".join(problems))
    setup = worst_slack(read(reports / "setup.rpt"), f"{corner} setup")
    hold = worst_slack(read(reports / "hold.rpt"), f"{corner} hold")
    electrical = read(reports / "electrical.rpt").count("(VIOLATED)")

    # SDO's own paths: a pin left without its output delay has none
    sdo = (worst_slack(read(reports / "sdo_setup.rpt"), f"{corner} SDO setup"),
           worst_slack(read(reports / "sdo_hold.rpt"), f"{corner} SDO hold"))
    return setup, hold, electrical, sdo


def run():
    start = time.monotonic()
    home = flow_home()
    if not RTL.is_file():
        raise FlowError(f"missing {RTL}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = clean_environment()
    libraries = platform_libraries(home, environment)

    # Run the flow stage by stage
    for stage in STAGES:
        log(f"stage {stage}")
        stage_start = time.monotonic()
        run_logged(make_command(home, stage), WORK / f"make_{stage}.log", environment)
        log(f"{stage} done in {time.monotonic() - stage_start:.0f} s")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"

    # Read the router's result and the design's size
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    log(f"detailed routing left {violations} violations")
    design = design_figures(read(logs / "6_report.json"))
    shutil.copyfile(require(results / "6_final.v"), NETLIST)
    log(f"routed netlist in {NETLIST.relative_to(ROOT)}")

    # Time each corner alone with the derate
    slacks = {}
    for corner in CORNERS:
        log(f"timing at the {corner} corner")
        slacks[corner] = time_corner(corner, libraries[corner], results, environment)
        setup, hold, electrical, sdo = slacks[corner]
        log(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, "
            f"{electrical} slew, load or fanout violations, "
            f"SDO setup {sdo[0]:.3f} ns and hold {sdo[1]:.3f} ns")

    children = os.times()
    setup, hold = worst_over_corners({corner: slack[:2] for corner, slack in slacks.items()})
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        **design,
        "electrical_violations": sum(slack[2] for slack in slacks.values()),
    }
    for corner, (setup, hold, _, _) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    sdo_setup, sdo_hold = worst_over_corners({corner: slack[3] for corner, slack in slacks.items()})
    figures["sdo_setup_slack_ns"] = sdo_setup
    figures["sdo_hold_slack_ns"] = sdo_hold
    figures["wall_s"] = time.monotonic() - start
    figures["cpu_s"] = children.children_user + children.children_system
    return figures


def main():
    try:
        figures = run()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
