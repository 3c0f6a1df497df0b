#!/usr/bin/env python3
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STAGE = Path("ihp-sg13g2") / "counter" / "base"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}

FLOW_MINUTES = 12
STA_MINUTES = 3


class FigureError(Exception):
    pass


def only(matches, what):
    if len(matches) != 1:
        raise FigureError(f"{what}: expected one, found {len(matches)}")
    return matches[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: not a number: {text!r}") from None
    # OpenSTA reports an unconstrained design as INF or 1e+30
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FigureError(f"{what}: no constrained path ({text})")
    return value


def count(text, what):
    if isinstance(text, bool) or not isinstance(text, (int, str)) or not re.fullmatch(r"\d+", str(text)):
        raise FigureError(f"{what}: not a count: {text!r}")
    return int(text)


# timing report of one corner (flow/corner_sta.tcl)

def worst_slack(report, path_delay):
    values = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", report, re.M)
    return number(only(values, f"worst slack {path_delay}"), f"worst slack {path_delay}")


def libraries(report):
    return re.findall(r"^library (\S+)\s*$", report, re.M)


def setup_warnings(report):
    """Lines that check_setup printed between its markers; the section must be present."""
    match = re.search(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", report, re.M | re.S)
    if not match:
        raise FigureError("check_setup section missing")
    return [line for line in match.group(1).splitlines() if line.strip()]


def derate_pct(sdc):
    """Percent derate from the session's write_sdc, which must be equal early and late."""
    factors = {"early": set(), "late": set()}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in factors if f"-{side}" in words]
        if len(sides) != 1:
            raise FigureError(f"derate with no single side: {line.strip()}")
        factors[sides[0]].add(number(words[-1], "derate factor"))
    if not factors["early"] or not factors["late"]:
        raise FigureError("the session applied no early and late derate")
    if len(factors["early"]) != 1 or len(factors["late"]) != 1:
        raise FigureError(f"derates differ between delay types: {factors}")
    early = (1.0 - factors["early"].pop()) * 100.0
    late = (factors["late"].pop() - 1.0) * 100.0
    if abs(early - late) > 1e-6 or late <= 0:
        raise FigureError(f"derate not symmetric: early {early:g} %, late {late:g} %")
    return round(late, 6)


def corner_figures(report, sdc, corner):
    found = libraries(report)
    if found != [LIBERTY[corner]]:
        raise FigureError(f"{corner}: libraries loaded {found}, expected {LIBERTY[corner]} alone")
    warnings = setup_warnings(report)
    if warnings:
        raise FigureError(f"{corner}: check_setup: " + "; ".join(warnings))
    return {
        f"setup_slack_{corner}_ns": worst_slack(report, "max"),
        f"hold_slack_{corner}_ns": worst_slack(report, "min"),
        "derate_pct": derate_pct(sdc),
    }


def merge_corners(per_corner):
    """One dictionary from the corners' figures; derate_pct must agree between them."""
    figures = {}
    for corner in LIBERTY:
        if corner not in per_corner:
            raise FigureError(f"corner {corner} missing")
        for name, value in per_corner[corner].items():
            if name in figures and figures[name] != value:
                raise FigureError(f"{name} differs between corners: {figures[name]} and {value}")
            figures[name] = value
    return figures


# violations: the detailed router's DRC report and metrics after its last
# iteration, its antenna check after the antenna repair (5_2_route.json), and
# the final report's max slew, capacitance and fanout violators (6_report.json)

def route_drc_entries(drc_report):
    return len(re.findall(r"^violation type:", drc_report, re.M))


def violations(drc_report, route_metrics, final_metrics):
    drc = count(route_metrics.get("detailedroute__route__drc_errors"), "route DRC errors")
    entries = route_drc_entries(drc_report)
    if entries != drc:
        raise FigureError(f"route DRC report lists {entries} violations, the router counted {drc}")
    antenna = sum(count(route_metrics.get(f"detailedroute__antenna__violating__{kind}"),
                        f"antenna violating {kind}") for kind in ("nets", "pins"))
    rules = sum(count(final_metrics.get(f"finish__timing__drv__{kind}"), f"final {kind}")
                for kind in ("max_slew", "max_cap", "max_fanout"))
    return drc + antenna + rules


def read_metrics(path):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a metrics object")
    return metrics


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from None


# running

def run(command, minutes, what, **options):
    """Runs a command in its own process group, which is killed whole on a time-out."""
    try:
        process = subprocess.Popen(command, start_new_session=True, **options)
    except OSError as error:
        raise FigureError(f"{what}: {error}") from None
    try:
        status = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise FigureError(f"{what}: timed out after {minutes} minutes") from None
    if status != 0:
        raise FigureError(f"{what}: exit status {status}")


def run_flow(work):
    run([str(FLOW / "run.sh"), str(work)], FLOW_MINUTES, "flow", cwd=ROOT, stdout=subprocess.DEVNULL)


def run_corner(work, corner):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    folder = work / "sta"
    folder.mkdir(exist_ok=True)
    report = folder / f"{corner}.rpt"
    dump = folder / f"{corner}.sdc"
    log = folder / f"{corner}.log"
    for path in (report, dump, log):
        path.unlink(missing_ok=True)
    environment = dict(
        os.environ,
        COUNTER_RESULTS=str(work / "results" / STAGE),
        COUNTER_LIBERTY=str(platform / "lib" / f"{LIBERTY[corner]}.lib"),
        COUNTER_REPORT=str(report),
        COUNTER_SDC_DUMP=str(dump),
        COUNTER_CLOCKS_TCL=str(FLOW / "clocks.tcl"),
    )
    with open(log, "w") as output:
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_sta.tcl")], STA_MINUTES,
            f"{corner} timing (see {log})", cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    # a warning here means parasitics or constraints were not read as meant
    trouble = [line for line in read_text(log).splitlines() if re.search(r"WARNING|ERROR|Error|Warning", line)]
    if trouble:
        raise FigureError(f"{corner} timing: " + "; ".join(trouble[:5]))
    return corner_figures(read_text(report), read_text(dump), corner)


def main():
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = (base / "flow").resolve()

    try:
        run_flow(work)
    except FigureError as error:
        print(error, file=sys.stderr)
        return 1

    figures = {}
    failed = False
    try:
        logs = work / "logs" / STAGE
        figures["violations"] = violations(read_text(work / "reports" / STAGE / "5_route_drc.rpt"),
                                           read_metrics(logs / "5_2_route.json"),
                                           read_metrics(logs / "6_report.json"))
    except FigureError as error:
        print(error, file=sys.stderr)
        failed = True

    per_corner = {}
    for corner in LIBERTY:
        try:
            per_corner[corner] = run_corner(work, corner)
        except FigureError as error:
            print(error, file=sys.stderr)
            failed = True
    try:
        figures.update(merge_corners(per_corner))
    except FigureError as error:
        print(error, file=sys.stderr)
        failed = True
        # the corners that were read keep their slacks, and the derate stands only where they agree
        derates = {found["derate_pct"] for found in per_corner.values()}
        for found in per_corner.values():
            figures.update({name: value for name, value in found.items() if name != "derate_pct"})
        if len(derates) == 1:
            figures["derate_pct"] = derates.pop()

    for name in ("violations", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns", "derate_pct"):
        if name in figures:
            print(f"{name} = {figures[name]:g}" if name in ("violations", "derate_pct")
                  else f"{name} = {figures[name]:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
