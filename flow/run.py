#!/usr/bin/env python3
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
SDC = FLOW / "fintank_cal.sdc"
CORES = 2

# Liberty corner, role
CORNERS = [
    ("ss_100C_1v60", "slow"),
    ("ss_n40C_1v60", "slow"),
    ("ff_n40C_1v95", "fast"),
]


class FlowError(Exception):
    pass


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} is not a finite figure")
    return value


# FLOW
def run_flow(design, log_path):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / kind / PLATFORM / design, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", need_env("FLOW_HOME"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={CORES}",
        f"POST_DETAIL_ROUTE_TCL={FLOW / 'unrouted.tcl'}",
        "finish",
    ]
    with open(log_path, "w") as log:
        log.write(" ".join(shlex.quote(part) for part in command) + "\n")
        log.flush()
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise FlowError("ORFS make failed (exit %d), log %s\n%s" % (status, log_path, "\n".join(tail)))


# REPORTS
def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return metrics[key]


def violations(design):
    logs = WORK / "logs" / PLATFORM / design / "base"
    reports = WORK / "reports" / PLATFORM / design / "base"

    route_json = logs / "5_2_route.json"
    route = read_metrics(route_json)
    drc = int(metric(route, "detailedroute__route__drc_errors", route_json))
    antenna = int(metric(route, "detailedroute__antenna__violating__nets", route_json))

    # the router's own list has to agree with its count
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing report {drc_report}")
    listed = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.M))
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations against a count of {drc}")

    unrouted_report = reports / "5_route_unrouted.rpt"
    if not unrouted_report.is_file():
        raise FlowError(f"missing report {unrouted_report}")
    match = re.fullmatch(r"unrouted_nets (\d+)\s*", unrouted_report.read_text())
    if not match:
        raise FlowError(f"cannot read {unrouted_report}")
    unrouted = int(match.group(1))

    return drc, antenna, unrouted


def cell_count(design):
    path = WORK / "logs" / PLATFORM / design / "base" / "6_report.json"
    final = read_metrics(path)
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: value for key, value in final.items() if key.startswith(prefix)}
    if "sequential_cell" not in classes:
        raise FlowError(f"{path} has no cell classes")
    cells = sum(value for name, value in classes.items() if name not in ("fill_cell", "tap_cell"))
    area = metric(final, "finish__design__instance__area__stdcell", path)
    return int(cells), float(area)


# EXCEPTIONS
EXCEPTION = re.compile(r"^\s*(set_max_delay|set_false_path|set_multicycle_path|set_clock_groups"
                       r"|set_disable_timing|set_case_analysis)\b")
TARGET = re.compile(r"-(from|to)\s+\[(get_clocks|get_pins|get_cells|get_ports)\s+(\{[^}]*\}|\S+)\]")


def sdc_exceptions():
    exceptions = []
    above = ""
    for line in SDC.read_text().splitlines():
        if EXCEPTION.match(line):
            command, _, trailing = line.partition(";#")
            words = command.split()
            entry = {
                "command": command.strip(),
                "reason": trailing.strip() or above,
                "kind": words[0],
                "paths": 0,
                "slack": None,
            }
            for side, getter, names in TARGET.findall(command):
                entry[side] = (getter, names.strip("{}").split())
            if entry["kind"] == "set_max_delay" and ("from" not in entry or "to" not in entry):
                raise FlowError(f"cannot read the ends of: {entry['command']}")
            exceptions.append(entry)
        above = line.lstrip("# ").strip() if line.startswith("#") else ""
    return exceptions


def glob(pattern):
    return re.compile("".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern))


def covers(target, clock, pin):
    getter, names = target
    if getter == "get_clocks":
        return clock in names
    if getter == "get_cells":
        pin = pin.rsplit("/", 1)[0]
    return any(glob(name).fullmatch(pin) for name in names)


def check_crossings(corner, crossings, exceptions):
    problems = []
    bounds = [entry for entry in exceptions if entry["kind"] == "set_max_delay"]
    used = set()
    for launch, capture, check, kind, start, end, slack in crossings:
        if check != "max":
            problems.append(f"{corner}: hold check kept from {start} to {end}")
            continue
        matched = [entry for entry in bounds
                   if covers(entry["from"], launch, start) and covers(entry["to"], capture, end)]
        if kind != "bounded" or not matched:
            problems.append(f"{corner}: {launch} to {capture} from {start} to {end} has no listed bound")
        for entry in matched:
            used.add(id(entry))
            entry["paths"] += 1
            entry["slack"] = slack if entry["slack"] is None else min(slack, entry["slack"])
    for entry in bounds:
        if id(entry) not in used:
            problems.append(f"{corner}: no path matches {entry['command']}")
    return problems


# STATIC TIMING
CROSSING = re.compile(r"^crossing (\S+) (\S+) (min|max) (bounded|timed) (\{[^}]*\}|\S+) (\{[^}]*\}|\S+) (\S+)$")


def time_corner(design, corner):
    results = WORK / "results" / PLATFORM / design / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    lib = Path(need_env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not lib.is_file():
        raise FlowError(f"missing {lib}")

    env = dict(os.environ,
               FINTANK_LIB=str(lib),
               FINTANK_ODB=str(results / "6_final.odb"),
               FINTANK_SPEF=str(results / "6_final.spef"),
               FINTANK_SDC=str(SDC))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")]
    run = subprocess.run(command, env=env, capture_output=True, text=True)
    log_path = WORK / f"sta_{corner}.log"
    log_path.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(\[ERROR|Error)", run.stdout + run.stderr, re.M):
        raise FlowError(f"OpenSTA failed at {corner}, log {log_path}")

    figures = {}
    domains = {}
    crossings = []
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(setup_ns|hold_ns) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{corner} {match.group(1)}")
            continue
        match = re.fullmatch(r"domain (\S+) (setup_ns|hold_ns) = (\S+)", line.strip())
        if match:
            clock, name, text = match.groups()
            what = f"{corner} {clock} {name}"
            domains.setdefault(clock, {})[name] = None if text == "none" else number(text, what)
            continue
        if line.startswith("domain"):
            raise FlowError(f"cannot read {line!r}")
        match = CROSSING.match(line.strip())
        if match:
            launch, capture, check, kind, start, end, slack = match.groups()
            crossings.append((launch, capture, check, kind, start.strip("{}"), end.strip("{}"),
                              number(slack, f"{corner} crossing slack")))
        elif line.startswith("crossing"):
            raise FlowError(f"cannot read {line!r}")
    for name in ("setup_ns", "hold_ns"):
        if name not in figures:
            raise FlowError(f"no {name} at {corner}, log {log_path}")
    for clock, slacks in domains.items():
        if set(slacks) != {"setup_ns", "hold_ns"}:
            raise FlowError(f"no setup and hold for {clock} at {corner}, log {log_path}")
    return figures, domains, crossings


def main():
    design = os.environ.get("DESIGN_NAME", "fintank_cal")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    log_path = Path(signoff_dir) / "flow.log" if signoff_dir else WORK / "flow.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    try:
        need_env("PDK_ROOT")
        exceptions = sdc_exceptions()
        run_flow(design, log_path)
        drc, antenna, unrouted = violations(design)
        cells, area = cell_count(design)

        slack = {"slow": [], "fast": []}
        problems = [f"no reason given for {entry['command']}" for entry in exceptions if not entry["reason"]]
        for corner, role in CORNERS:
            figures, domains, crossings = time_corner(design, corner)
            slack[role].append(min(figures["setup_ns"], figures["hold_ns"]))
            print(f"timing {corner}: setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns")
            for clock, slacks in sorted(domains.items()):
                shown = ", ".join(f"{name[:-3]} " + ("no paths" if value is None else f"{value:.3f} ns")
                                  for name, value in sorted(slacks.items(), reverse=True))
                print(f"  {clock} to {clock}: {shown}")
            problems += check_crossings(corner, crossings, exceptions)
    except FlowError as error:
        print(f"flow failed: {error}")
        return 1

    print(f"flow: {design} on {PLATFORM}, {CORES} cores, {time.monotonic() - began:.0f} s, log {log_path}")
    print(f"cells: {cells} standard cells without fill and taps, {area:.0f} um2")
    for entry in exceptions:
        print(f"exception: {entry['command']}")
        if entry["slack"] is not None:
            print(f"  {entry['paths']} paths over {len(CORNERS)} corners, worst slack {entry['slack']:.3f} ns")
        print(f"  reason: {entry['reason']}")
    print(f"violations: {drc} routing DRC, {antenna} antenna nets, {unrouted} unrouted nets")
    for problem in problems:
        print(f"crossing check failed: {problem}")

    print(f"slack_slow_ns = {min(slack['slow']):.3f}")
    print(f"slack_fast_ns = {min(slack['fast']):.3f}")
    print(f"violations = {drc + antenna + unrouted}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
