#!/usr/bin/env python3
"""The main job: the model's lock from reset at tt, then the transistor loop at tt, then its table."""

import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spicerun import harness  # noqa: E402

PARAMETERS = ROOT / "model/params/tt.txt"
TABLE = ROOT / "build/signoff/kunqgen.sim.loop/spec/table.md"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step(title, command):
    print(f"start: {title}", flush=True)
    cpu, wall = cpu_seconds(), time.monotonic()
    status = subprocess.run(command, cwd=ROOT).returncode
    print(f"end: {title}, exit {status}, {cpu_seconds() - cpu:.1f} CPU-s, {time.monotonic() - wall:.1f} s",
          flush=True)
    return status


def main():
    statuses = []

    # make builds the harness before this script runs
    try:
        binary = harness.prebuilt("model")
    except harness.HarnessError as error:
        print(f"model harness: {error}", file=sys.stderr)
        return 1
    if not PARAMETERS.is_file():
        print(f"missing {PARAMETERS}", file=sys.stderr)
        return 1
    statuses.append(step("model lock from reset at tt, N = 18 (committed parameters of the tt model bench)",
                         [str(binary), f"+params={PARAMETERS}", "+mode=reset", "+n=18"]))

    # signoff sim returns 1 while a row of the bench stands in pending, so the table is printed whatever
    # the outcome and the status is returned at the end
    statuses.append(step("transistor loop at tt (signoff sim signoff/kunqgen.toml loop --corner tt)",
                         ["signoff", "sim", "signoff/kunqgen.toml", "loop", "--corner", "tt"]))
    if TABLE.is_file():
        print(TABLE.read_text())
    else:
        print("signoff sim wrote no table", file=sys.stderr)
        statuses.append(1)
    return max(statuses)


if __name__ == "__main__":
    sys.exit(main())
