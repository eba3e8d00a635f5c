#!/usr/bin/env python3
"""Flow bench: temtoa_logic through the stock flow, then each library corner at its own period."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "temtoa_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")

NUMBER = r"(-?\d+(?:\.\d+)?)"
TIMING_LINES = {
    "period": rf"^period (\w+) {NUMBER}$",
    "setup": rf"^setup (\w+) {NUMBER}$",
    "hold": rf"^hold (\w+) {NUMBER}$",
    "half_cycle": r"^half_cycle (\w+) (\w+) (.+)$",
    "slew_violations": r"^slew_violations (\w+) (\d+)$",
    "capacitance_violations": r"^capacitance_violations (\w+) (\d+)$",
    "fanout_violations": r"^fanout_violations (\w+) (\d+)$",
    "cells": r"^cells (\w+) (\d+) registers (\d+)$",
    "done": r"^done (\w+)$",
}


class BenchError(Exception):
    pass


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    return Path(home)


def run_flow(work):
    log = work / "flow.log"
    environment = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"flow failed ({result.returncode}), see {log}")


def flow_variable(home, work, name):
    result = subprocess.run(["make", "-s", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={work}", f"print-{name}"],
                            cwd=work, capture_output=True, text=True)
    values = [line.split(":", 1)[1].split() for line in result.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(values) != 1 or len(values[0]) != 1:
        raise BenchError(f"cannot read {name} from the flow's configuration")
    path = Path(values[0][0])
    if not path.is_file():
        raise BenchError(f"{name} names a missing file {path}")
    return path


def read(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise BenchError(f"no {what} count")
    return int(counts[-1])


def layout_violations(results, reports, logs):
    for name in ("6_final.odb", "6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            raise BenchError(f"missing result {name}")

    route_log = read(logs / "5_2_route.log")
    routing = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "routing violation")
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))

    read(reports / "drt_antennas.log")
    antenna_nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna net")
    antenna_pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna pin")

    return {"routing": max(routing, listed), "antenna_nets": antenna_nets, "antenna_pins": antenna_pins}


def corner_timing(home, work, results, corner):
    out = work / "timing"
    out.mkdir(exist_ok=True)
    environment = dict(os.environ,
                       TEMTOA_CORNER=corner,
                       TEMTOA_RESULTS=str(results),
                       TEMTOA_REPORTS=str(out),
                       TEMTOA_LIBERTY=str(flow_variable(home, work, f"{corner.upper()}_LIB_FILES")),
                       TEMTOA_RCX_RULES=str(flow_variable(home, work, "RCX_RULES")),
                       TEMTOA_SDC=str(SDC))
    log = out / f"{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], cwd=out,
                                env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = read(log)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise BenchError(f"timing at {corner} failed, see {log}")

    found = {}
    for key, pattern in TIMING_LINES.items():
        lines = [line for line in text.splitlines() if line.split(" ", 1)[0] == key]
        matches = [re.match(pattern, line) for line in lines]
        if not lines or not all(matches) or any(match.group(1) != corner for match in matches):
            raise BenchError(f"unparsed or missing '{key}' at {corner}, see {log}")
        found[key] = [match.groups()[1:] for match in matches]

    unconstrained = read(out / f"{corner}_check_setup.rpt").strip()
    if unconstrained:
        raise BenchError(f"check_setup at {corner}: {unconstrained.splitlines()[0]}")

    return {
        "period": float(found["period"][0][0]),
        "setup": float(found["setup"][0][0]),
        "hold": float(found["hold"][0][0]),
        "half_cycle": [" ".join(groups) for groups in found["half_cycle"]],
        "electrical": sum(int(found[key][0][0]) for key in
                          ("slew_violations", "capacitance_violations", "fanout_violations")),
        "cells": int(found["cells"][0][0]),
        "registers": int(found["cells"][0][1]),
    }


def main():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    home = flow_home()
    run_flow(work)

    base = Path("ihp-sg13g2") / "temtoa" / "base"
    results, reports, logs = (work / part / base for part in ("results", "reports", "logs"))
    layout = layout_violations(results, reports, logs)
    corners = {corner: corner_timing(home, work, results, corner) for corner in CORNERS}

    # summary beside the reports
    lines = []
    for corner, figures in corners.items():
        lines.append(f"{corner}: period {figures['period']:.3f} ns, setup {figures['setup']:.3f} ns, "
                     f"hold {figures['hold']:.3f} ns, electrical {figures['electrical']}, "
                     f"cells {figures['cells']}, registers {figures['registers']}")
        lines += [f"{corner} half cycle: {path}" for path in figures["half_cycle"]]
    lines.append(f"routing {layout['routing']}, antenna nets {layout['antenna_nets']}, "
                 f"antenna pins {layout['antenna_pins']}")
    (work / "summary.txt").write_text("\n".join(lines) + "\n")

    setup = min(figures["setup"] for figures in corners.values())
    hold = min(figures["hold"] for figures in corners.values())
    violations = (layout["routing"] + layout["antenna_nets"]
                  + sum(figures["electrical"] for figures in corners.values()))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
