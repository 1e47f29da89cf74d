#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD flow for asap7, judged on the routed design
with OpenSTA, one corner's Liberty at a time."""

import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "kunqgen_logic"
# a guard against a hung flow, below the bench's time-out in signoff/kunqgen.toml; signoff gives the bench one
# core, and with the period fault the flow took 1,461 s of wall time in the clean-clone run of b3b39a1
FLOW_TIMEOUT_S = 50 * 60
STA_TIMEOUT_S = 5 * 60
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

VIOLATION_LINES = (re.compile(r"^violation type: \S.*$"), re.compile(r"^srcs:( \S+)*$"),
                   re.compile(r"^bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+$"))
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
STA_FIGURE = re.compile(r"^([a-z_0-9]+) = (-?\d+(?:\.\d+)?)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, timeout, env=None, cwd=None):
    # the flow's tools run under make, so a time-out stops the whole process group
    with log.open("w") as out:
        try:
            process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                       start_new_session=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on PATH")
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} timed out after {timeout} s; see {log}")
    return status, log.read_text(errors="replace")


def flow_variable(work, name):
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].split()
            if result.returncode == 0 and value:
                return value
    raise BenchError(f"the flow's {name} could not be read (exit {result.returncode}): {result.stdout.strip()}")


def route_violations(reports, logs):
    """Violations in the detailed router's final report, checked against the count that its log gives."""
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise BenchError(f"no detailed route report {report}")
    count = 0
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in VIOLATION_LINES):
            raise BenchError(f"{report.name} line {number} not understood: {line}")
        if line.startswith("violation type:"):
            count += 1

    log = logs / "5_2_route.log"
    if not log.is_file():
        raise BenchError(f"no detailed route log {log}")
    counts = ROUTER_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise BenchError(f"{log.name} gives no violation count")
    if int(counts[-1]) != count:
        raise BenchError(f"{report.name} lists {count} violations against {counts[-1]} in {log.name}")
    return count


def sta(folder, results, libs, corner, mode):
    """Figures from one OpenSTA run with one corner's Liberty."""
    env = dict(os.environ, FLOW_LIBS=" ".join(libs), FLOW_NETLIST=str(results / "6_final.v"),
               FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_MODE=mode)
    for name in ("FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
        if not Path(env[name]).is_file():
            raise BenchError(f"no {env[name]}")
    log = folder / f"sta_{corner}.log"
    status, text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "flow_sta.tcl")],
                       log, STA_TIMEOUT_S, env=env, cwd=folder)
    errors = [line for line in text.splitlines() if line.startswith(("sta error", "Error"))]
    if status != 0 or errors:
        raise BenchError(f"OpenSTA at {corner} failed (exit {status}): {errors[:1]}; see {log}")

    found = {}
    for line in text.splitlines():
        match = STA_FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines() if line.startswith("Total")]
    if mode == "power":
        if len(totals) != 1 or not totals[0]:
            raise BenchError(f"no single Total row in the power report at {corner}; see {log}")
        try:
            found["power_w"] = float(totals[0].group(4))
        except ValueError:
            found["power_w"] = math.nan
        if not math.isfinite(found["power_w"]) or found["power_w"] <= 0:
            raise BenchError(f"power total not understood: {totals[0].group(0)}")
    wanted = ("setup_ps", "hold_ps", "unannotated_nets") if mode == "timing" else ("area_um2", "cells", "power_w")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"OpenSTA at {corner} printed no {', '.join(missing)}; see {log}")
    if found.get("unannotated_nets", 0) != 0:
        raise BenchError(f"{found['unannotated_nets']:.0f} connected nets at {corner} have no parasitics; see {log}")
    # a slack this large means that no path was timed
    for name in ("setup_ps", "hold_ps"):
        if name in found and abs(found[name]) > 1e6:
            raise BenchError(f"{name} at {corner} is {found[name]:g}: no constrained path; see {log}")
    return found


def main():
    sys.stdout.reconfigure(line_buffering=True)
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # the flow's make would take results left by an earlier run as up to date
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    start = time.monotonic()

    # stock flow, synthesis to the final GDS
    status, _ = run([str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log", FLOW_TIMEOUT_S)
    if status != 0:
        raise BenchError(f"the flow stopped (exit {status}); see {work / 'flow.log'}")
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    stage = Path("asap7") / DESIGN / "base"
    results, reports, logs = (work / kind / stage for kind in ("results", "reports", "logs"))

    print(f"route_violations = {route_violations(reports, logs)}")

    # each corner alone, 5 % derate
    for corner in ("slow", "fast"):
        found = sta(work, results, flow_variable(work, CORNER_LIBS[corner]), corner, "timing")
        print(f"setup_{corner}_ps = {found['setup_ps']:.1f}")
        print(f"hold_{corner}_ps = {found['hold_ps']:.1f}")
        print(f"slack_{corner}_ps = {min(found['setup_ps'], found['hold_ps']):.1f}")

    # the flow's power report at typical (TT Liberty, 0.70 V, 25 C), ref and div at 250 MHz as in lock,
    # OpenSTA's default input activity
    found = sta(work, results, flow_variable(work, CORNER_LIBS["typical"]), "typical", "power")
    print(f"logic_area_um2 = {found['area_um2']:.1f}")
    print(f"logic_cells = {found['cells']:.0f}")
    print(f"logic_power_mw = {found['power_w'] * 1e3:.4f}")

    print(f"flow_cpu_s = {cpu_seconds():.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
