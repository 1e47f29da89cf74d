#!/usr/bin/env python3
"""Every bench with corners, at tt, slow and fast, with the wire loads doubled, and one table of their figures."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kunqgen.toml"
OUT = ROOT / "build/wire_loads"
CORNERS = ("tt", "slow", "fast")
WIRE = 2
RUNS = OUT / "runs.csv"
RUN_FIELDS = ("bench", "corner", "commit", "exit", "cpu_s", "wall_s", "command")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
JUDGED = re.compile(rf"^{NUMBER}(?: [^\s(]+)? \(")
PLACE = re.compile(r" at \S+ wire=\S+$")
ROW = re.compile(r"^row (\S+), ([^:]+)(?:: (.*))?$")


def configured_benches():
    settings = tomllib.loads((ROOT / CONFIG).read_text())
    return {bench["name"]: bench for bench in settings["bench"]}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "measure", "model",
                              "spicerun", "signoff"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + ("+changes" if changed.strip() else "")


def simulate(bench, corner):
    out = OUT / bench / corner
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"wire={WIRE}",
               "--out", str(out.relative_to(ROOT))]
    version = commit()
    print(f"start: {bench} at {corner} ({version})", flush=True)
    start = time.monotonic()

    # the log sits beside the run's folder, because signoff empties that folder first
    with open(OUT / bench / f"{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "corner": corner, "commit": version, "exit": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime), "wall_s": round(time.monotonic() - start),
              "command": " ".join(command)}
    print(f"end: {bench} at {corner}, exit {record['exit']}, {record['cpu_s']} CPU-s, {record['wall_s']} s",
          flush=True)
    return record


def read_runs():
    if not RUNS.is_file():
        return {}
    with RUNS.open() as stream:
        return {(row["bench"], row["corner"]): row for row in csv.DictReader(stream)}


def write_runs(runs):
    OUT.mkdir(parents=True, exist_ok=True)
    with RUNS.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, RUN_FIELDS)
        writer.writeheader()
        for key in sorted(runs):
            writer.writerow(runs[key])


def pending_rows():
    rows = set()
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("kunqgen:spec:"):
            rows.add(words[0].split(":")[2])
    return rows


def judged_rows(bench, corner):
    """The rows as signoff sim printed them: name, verdict and the rest of the line."""
    log = OUT / bench / f"{corner}.log"
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ROW.match(line.strip())
        if match:
            found[match[1]] = (match[2], match[3] or "")
    return found


def printed_figures(bench, corner):
    """Every 'name = number' line of the run's deck or command log, as least, greatest and count."""
    logs = sorted((OUT / bench / corner / "spec" / bench).glob("*/run.log")) + \
        sorted((OUT / bench / corner / "spec" / bench).glob("*/command.log"))
    if not logs:
        return None
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return {name: (min(values), max(values), len(values)) for name, values in figures.items()}


def judged_cell(verdict, rest):
    return f"{PLACE.sub('', rest)} ({verdict})" if JUDGED.match(rest) else verdict


def shown(least, greatest):
    return f"{least:.5g}" if least == greatest else f"{least:.5g} to {greatest:.5g}"


def collect(runs, skipped):
    OUT.mkdir(parents=True, exist_ok=True)
    problems, missed, unmeasured = ([] if runs else ["no run to collect"]), [], []
    pending = pending_rows()
    rows, figures = {}, {}
    for (bench, corner), run in sorted(runs.items()):
        judged = judged_rows(bench, corner)
        printed = printed_figures(bench, corner)
        if int(run["exit"]) not in (0, 1) or judged is None or printed is None:
            problems.append(f"{bench} at {corner}: the run ended with exit {run['exit']} and left "
                            f"{'no row lines' if judged is None else 'no figure log' if printed is None else 'its logs'}")
            continue
        for name, (verdict, rest) in judged.items():
            rows.setdefault((name, bench), {})[corner] = (verdict, rest)
            if not JUDGED.match(rest):
                (unmeasured if name in pending else problems).append(f"{name} at {corner}: {verdict}")
            elif not verdict.startswith(("met", "measured")):
                missed.append(f"{name} at {corner}: {verdict}: {PLACE.sub('', rest)}")
        for name, values in printed.items():
            figures.setdefault((bench, name), {})[corner] = values

    lines = [f"# Figures with wire = {WIRE}", "",
             f"Each run is `signoff sim {CONFIG} BENCH --corner CORNER --at wire={WIRE}` in build/wire_loads/BENCH/CORNER.",
             "", "## Rows", "", "| row | bench | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for (name, bench), by_corner in sorted(rows.items(), key=lambda item: item[0][::-1]):
        cells = [judged_cell(*by_corner[corner]) if corner in by_corner else "not run" for corner in CORNERS]
        lines.append(f"| {name} | {bench} | " + " | ".join(cells) + " |")

    lines += ["", "## Printed figures", "", "| bench | figure | " + " | ".join(CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    for (bench, name), by_corner in sorted(figures.items()):
        cells = [shown(*by_corner[corner][:2]) if corner in by_corner else "" for corner in CORNERS]
        lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")

    lines += ["", "## Runs", "", "| bench | corner | commit | exit | CPU-s | wall s |", "|---|---|---|---|---|---|"]
    lines += [f"| {run['bench']} | {run['corner']} | {run['commit']} | {run['exit']} | {run['cpu_s']} | {run['wall_s']} |"
              for _, run in sorted(runs.items())]
    total = sum(float(run["cpu_s"]) for run in runs.values())
    lines += ["", f"CPU in all: {total:.0f} s ({total / 3600:.2f} CPU-hours)."]

    if skipped:
        lines += ["", "## Not run", ""]
        lines += [f"- {name}: {reason}" for name, reason in skipped]
    if unmeasured:
        lines += ["", "## No figure, listed in signoff/pending", ""] + [f"- {line}" for line in unmeasured]
    if missed or problems:
        lines += ["", "## Missed or unread", ""] + [f"- {line}" for line in missed + problems]
    (OUT / "table.md").write_text("\n".join(lines) + "\n")

    with (OUT / "figures.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("bench", "figure", "corner", "least", "greatest", "count"))
        for (bench, name), by_corner in sorted(figures.items()):
            for corner, values in sorted(by_corner.items()):
                writer.writerow((bench, name, corner, *values))

    print(f"table: {(OUT / 'table.md').relative_to(ROOT)}")
    for line in missed:
        print(f"missed: {line}")
    for line in problems:
        print(f"unread: {line}", file=sys.stderr)
    return 1 if problems else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", help="in the order to start them; every bench with corners by default")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--collect", action="store_true", help="only rebuild the table from the runs there are")
    arguments = parser.parse_args()

    benches = configured_benches()
    unknown = [name for name in arguments.benches if name not in benches]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}")
    order = arguments.benches or list(benches)
    skipped = [(name, f"no corners ({benches[name]['no_corners']}), so the wire loads do not bear on it")
               for name in benches if "no_corners" in benches[name]]
    skipped += [(name, "not asked for in this run") for name in benches
                if name not in order and "no_corners" not in benches[name]]
    for name, reason in skipped:
        print(f"not run: {name}: {reason}")

    runs = read_runs()
    if not arguments.collect:
        corners = arguments.corner.split(",")
        chosen = [name for name in order if "no_corners" not in benches[name]]
        points = [(name, corner) for name in chosen for corner in corners]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            for job in as_completed([pool.submit(simulate, *point) for point in points]):
                record = job.result()
                runs[(record["bench"], record["corner"])] = record
                write_runs(runs)
    return collect(runs, skipped)


if __name__ == "__main__":
    sys.exit(main())
