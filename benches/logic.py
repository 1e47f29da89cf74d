#!/usr/bin/env python3
"""Logic bench: the self-checking Verilator testbench around the models with the parameters of every
corner, and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spicerun import harness  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STATES = 7
CASE = re.compile(r"^case (\S+): (pass|FAIL)(?: \((.*)\))?$")
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
LOCK_TIME = re.compile(r"^lock_time_us_n(\d+) = (\d+\.\d+)$")


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make(folder, directory, target, build, log_name):
    log = folder / log_name
    with log.open("w") as out:
        status = subprocess.run(["make", "-C", str(ROOT / directory), f"BUILD={build}", *target],
                                stdout=out, stderr=subprocess.STDOUT).returncode
    return status, log.read_text(errors="replace")


def figures(text, names, what):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in its output")
    return found


def corner_run(folder, binary, corner):
    """Every case at one corner; the failed checks and the failing cases."""
    params = ROOT / "model" / "params" / f"{corner}.txt"
    if not params.is_file():
        raise BenchError(f"no parameter file {params.relative_to(ROOT)}")
    log = folder / f"logic_{corner}.log"
    result = subprocess.run([str(binary), f"+params={params}"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    cases = [CASE.match(line.strip()) for line in result.stdout.splitlines()]
    cases = [match for match in cases if match]
    stopped = result.returncode != 0 or "%Error" in result.stdout or "%Fatal" in result.stdout
    if stopped:
        # a model assertion stops the run: each failed case so far counts once and the stop once more,
        # and the cases after it are not run
        fatal = [line.strip() for line in result.stdout.splitlines() if "%Fatal" in line or "%Error" in line]
        if not fatal:
            raise BenchError(f"{corner}: the testbench stopped (exit {result.returncode}) with no message; see {log}")
        failing = [(match.group(1), match.group(3) or "") for match in cases if match.group(2) == "FAIL"]
        failing.append(("stopped", f"{fatal[0]} (exit {result.returncode}); the cases after it did not run"))
        return len(failing), len(cases), failing
    found = figures(result.stdout, ("cases", "failures"), f"logic testbench at {corner}")
    if found["cases"] != len(cases) or found["cases"] == 0:
        raise BenchError(f"{corner}: {len(cases)} case lines against cases = {found['cases']}; see {log}")
    failing = [(match.group(1), match.group(3) or "") for match in cases if match.group(2) == "FAIL"]
    if bool(failing) != bool(found["failures"]):
        raise BenchError(f"{corner}: failures = {found['failures']} against {len(failing)} failing cases; see {log}")
    for line in result.stdout.splitlines():
        match = LOCK_TIME.match(line.strip())
        if match:
            print(f"lock_time_n{match.group(1)}_us_{corner} = {match.group(2)}")
    return found["failures"], len(cases), failing


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        binary = harness.prebuilt("logic")
    except harness.HarnessError as error:
        raise BenchError(f"logic testbench: {error}") from None

    # reset test
    status, text = make(folder, "rtl", ["reset"], folder / "rtl", "reset.log")
    if status != 0:
        raise BenchError(f"the Icarus reset test failed to run (exit {status}); see {folder / 'reset.log'}")
    reset = figures(text, ("unknown_outputs", "states_reset"), "Icarus reset test")
    if reset["states_reset"] != STATES:
        print(f"miss: reset was asserted in {reset['states_reset']} of {STATES} sequencer states", file=sys.stderr)
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"states_reset = {reset['states_reset']}")

    # testbench around the models
    total = 0
    for corner in CORNERS:
        failures, cases, failing = corner_run(folder, binary, corner)
        total += failures
        for name, notes in failing:
            print(f"miss: {corner} case {name}: {notes}", file=sys.stderr)
        print(f"cases_{corner} = {cases}")
        print(f"failures_{corner} = {failures}")
        print(f"failing_cases_{corner} = {len(failing)}")
    print(f"failures = {total}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
