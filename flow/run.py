#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "decimator"
CONFIG = DESIGN / "config.mk"
SDC = DESIGN / "constraint.sdc"

CORES = 2
CORNERS = ("slow", "fast")
DERATE_EARLY, DERATE_LATE = 0.95, 1.05

# One corner's Liberty at a time, so nothing of the other corner leaks into a clock's latency
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}
if {{![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]}} {{
  puts stderr "check_setup is not clean"
  exit 1
}}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, work, environment, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(command[:1] + command[-1:])} failed, see {log}\n{tail}")


def make(flow_home, work, *arguments):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def count(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowError(f"{path} has no count for {key}")
    return int(value)


def flow_variable(flow_home, work, environment, name):
    result = subprocess.run(make(flow_home, work, "-s", f"print-{name}"), cwd=work, env=environment,
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow gives no single file for {name}")
    return match.group(1)


# VIOLATIONS
# Counted: detailed-route DRC markers, nets that break the antenna rule after routing, the final
# report's max slew, max capacitance and max fanout violations, and KLayout DRC markers on the GDS.
def violations(work):
    reports = work / "reports" / "sky130hd" / "decimator" / "base"
    logs = work / "logs" / "sky130hd" / "decimator" / "base"

    route_json = logs / "5_2_route.json"
    try:
        route = json.loads(read_text(route_json))
    except json.JSONDecodeError as error:
        raise FlowError(f"{route_json} is not JSON: {error}")
    route_drc = count(route, "detailedroute__route__drc_errors", route_json)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_json)

    drc_report = reports / "5_route_drc.rpt"
    markers = len(re.findall(r"^\s*violation type:", read_text(drc_report), re.MULTILINE))
    if markers != route_drc:
        raise FlowError(f"{drc_report} holds {markers} markers against {route_drc} in {route_json}")

    finish_report = reports / "6_finish.rpt"
    finish = read_text(finish_report)
    electrical = 0
    for check in ("max slew", "max cap", "max fanout"):
        match = re.search(rf"^{check} violation count (\d+)\s*$", finish, re.MULTILINE)
        if not match:
            raise FlowError(f"{finish_report} has no {check} violation count")
        electrical += int(match.group(1))

    drc_database = reports / "6_drc.lyrdb"
    try:
        items = ElementTree.fromstring(read_text(drc_database)).find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"{drc_database} is not XML: {error}")
    if items is None:
        raise FlowError(f"{drc_database} has no items section")
    klayout_drc = len(items.findall("item"))

    return route_drc + antenna + electrical + klayout_drc


# SLACK
def slacks(flow_home, work, environment):
    results = work / "results" / "sky130hd" / "decimator" / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    figures = {}
    for corner in CORNERS:
        liberty = flow_variable(flow_home, work, environment, f"{corner.upper()}_LIB_FILES")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING_TCL.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef,
                                            early=DERATE_EARLY, late=DERATE_LATE))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work, environment, log)
        text = log.read_text(errors="replace")
        for check, kind in (("setup", "max"), ("hold", "min")):
            match = re.search(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
            if not match:
                raise FlowError(f"{log} has no worst {kind} slack")
            figures[f"{check}_slack_{corner}_ns"] = float(match.group(1))
    return figures


def main():
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)

        environment = dict(os.environ)
        # Yosys's abc hangs with TERM unset and a long TMPDIR
        environment["TMPDIR"] = "/tmp"
        environment.setdefault("TERM", "dumb")

        # Start from an empty run, because make keeps any stage that it finds up to date
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)

        run(make(flow_home, work, "finish"), work, environment, work / "flow.log")
        run(make(flow_home, work, "drc"), work, environment, work / "drc.log")

        figures = {"violations": violations(work)}
        figures.update(slacks(flow_home, work, environment))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.0f}\n")

    print(f"violations = {figures.pop('violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
