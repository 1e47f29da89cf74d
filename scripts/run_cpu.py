#!/usr/bin/env python3
"""CPU-seconds that each bench printed in a finished `signoff run`, by bench and corner, for the spec check
and for each fault's rerun, read from the run folder (build/signoff/kunqgen by default). Every bench prints
'cpu_s = N' as its last CPU line: the command benches in their command log, the ring and pump decks in their
post log. A run folder of a bench that printed none is reported as missing, never as zero."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CPU = re.compile(r"^cpu_s = (\d+(?:\.\d+)?)\s*$", re.M)
LOGS = ("command.log", "post.log")


def printed_cpu(folder):
    """The last cpu_s line of the bench's logs in folder, or None."""
    found = None
    for name in LOGS:
        path = folder / name
        if path.is_file():
            values = CPU.findall(path.read_text(errors="replace"))
            if values:
                found = float(values[-1])
    return found


def bench_folders(spec):
    """(bench, corner, folder) of every run folder under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, corner.name, corner


def table(spec):
    rows, missing = [], []
    for bench, corner, folder in bench_folders(spec):
        seconds = printed_cpu(folder)
        if seconds is None:
            missing.append(f"{bench}/{corner}")
        else:
            rows.append((bench, corner, seconds))
    return rows, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/kunqgen")
    args = parser.parse_args()
    status = 0
    parts = [("spec", args.run / "spec")]
    faults = args.run / "faults"
    if faults.is_dir():
        parts += [(f"fault {path.name}", path / "run" / "spec") for path in sorted(faults.iterdir()) if path.is_dir()]
    for label, spec in parts:
        if not spec.is_dir():
            print(f"{label}: no run folder {spec}", file=sys.stderr)
            status = 1
            continue
        rows, missing = table(spec)
        for bench, corner, seconds in rows:
            print(f"{label}\t{bench}\t{corner}\t{seconds:.0f}")
        print(f"{label}\ttotal\t\t{sum(row[2] for row in rows):.0f}")
        for name in missing:
            print(f"{label}: {name} printed no cpu_s", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
