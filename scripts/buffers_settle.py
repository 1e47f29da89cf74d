#!/usr/bin/env python3
"""Settling of the buffers bench's windows after a code step. Each sample's transient of a finished bench run
is run again with every window held long after its step, and the window is read at several starts after the
step: the edges' delays after the ring's tap, the duty of the first window and the detector's latch levels,
each against the same reading at the reference start."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges, quadrature  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from spicerun.ngspice import SimulationError  # noqa: E402
from scripts.ring_settle import supply  # noqa: E402

PROCESSES = {"tt": "tt", "slow": "ss", "fast": "ff"}
PS = 1e-12
NS = 1e-9
# the last start read is 0.2 ns past the reference, which shows how far the reference itself still moves
HELD = 0.9e-9
REFERENCE = 0.7e-9
STARTS = (0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9, 0.35e-9, 0.4e-9, 0.45e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9)
LIMIT = 0.05e-12


def bench_figures(log):
    """The figures that a bench printed as 'name = number'."""
    found = {}
    for line in Path(log).read_text(errors="replace").split("\n"):
        match = re.fullmatch(r"([a-z]\w*) = ([-+.\deE]+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def readings(time, rising, falling, reference, drives, steps, period, starts, periods):
    """Delays of each phase, the duty of each phase (first window only) and the latch levels, for each
    window (by its step time) and each start after the step. Keyed (window, start)."""
    found = {}
    for window, step in enumerate(steps):
        for start in starts:
            begin, end = step + start, step + start + periods * period
            delays, _ = quadrature.delays(reference, rising, begin, end)
            inside = rising["i"][(rising["i"] >= begin) & (rising["i"] <= end)]
            if len(inside) < 2:
                raise MeasureError(f"fewer than two rising edges of ck_i from {begin:.4e} to {end:.4e}")
            levels = {name: edges.time_mean(time, drive, inside[0], inside[-1]) for name, drive in drives.items()}
            duties = quadrature.duties(rising, falling, begin, end) if window == 0 else {}
            found[window, start] = {"delays": delays, "duties": duties, "levels": levels}
    return found


def deviations(found, reference):
    """Largest move of a delay, a duty and a latch level from its reading at the reference start, for each
    start, over the windows."""
    worst = {}
    for (window, start), reading in found.items():
        base = found[window, reference]
        move = worst.setdefault(start, {"delay": 0.0, "duty": 0.0, "level": 0.0})
        move["delay"] = max(move["delay"], *(abs(reading["delays"][phase] - base["delays"][phase])
                                             for phase in quadrature.PHASES))
        if reading["duties"]:
            move["duty"] = max(move["duty"], *(abs(reading["duties"][phase] - base["duties"][phase])
                                               for phase in quadrature.PHASES))
        move["level"] = max(move["level"], *(abs(reading["levels"][name] - base["levels"][name])
                                             for name in reading["levels"]))
    return worst


def sample(task):
    buffers, seed, n, band, vctrl, root, header, vdd = task
    folder = buffers.ngspice.prepare(root / f"seed{seed}_n{n}")
    period = 1 / (n * buffers.FREF)
    body, windows, stop = buffers.edge_deck(n, band, vctrl, period)
    wave = buffers.run_ring(folder, "edges", f"settling seed {seed} n {n}", header,
                            str(root / f"cells_seed{seed}.spice"), body, stop, buffers.WAVES)
    time = wave["time"]
    rising = {phase: edges.crossings(time, wave[f"v(ck_{phase})"], vdd / 2) for phase in quadrature.PHASES}
    falling = {phase: edges.crossings(time, wave[f"v(ck_{phase})"], vdd / 2, rising=False)
               for phase in quadrature.PHASES}
    steps = [start - buffers.SETTLE for start, _ in windows]
    # the reference tap as the bench picks it, from the first window at the reference start
    first = (steps[0] + REFERENCE, steps[0] + REFERENCE + buffers.WINDOW_PERIODS * period)
    steady = time >= first[0]
    taps = []
    for name in ("v(ph0)", "v(ph1)"):
        tap = wave[name][steady]
        taps.append(edges.crossings(time, wave[name], (tap.min() + tap.max()) / 2))
    reference = max(taps, key=lambda tap: buffers.clearance(tap, rising, *first))
    drives = {name: wave[f"v(xqdet.drive_{cell})"] for name, cell in buffers.LATCHES.items()}
    return seed, n, readings(time, rising, falling, reference, drives, steps, period, STARTS,
                             buffers.WINDOW_PERIODS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a finished buffers bench run at one corner (holds command.log)")
    parser.add_argument("corner", choices=sorted(PROCESSES))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    # the bench takes its steps and its ring start from the process when it is imported
    os.environ["SIGNOFF_PROCESS"] = PROCESSES[arguments.corner]
    from benches import buffers

    buffers.SETTLE = HELD
    run = arguments.run.resolve()
    header = run / "header.spice"
    figures = bench_figures(run / "command.log")
    vdd = supply(header)
    root = buffers.ngspice.prepare(arguments.out.resolve())
    tasks = []
    for seed in buffers.SEEDS:
        (root / f"cells_seed{seed}.spice").write_text((run / f"cells_seed{seed}.spice").read_text())
        for n in buffers.PROGRAM:
            tasks.append((buffers, seed, n, int(figures[f"n{n}_band"]), figures[f"n{n}_vctrl_v"], root,
                          str(header), vdd))
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(sample, tasks))

    with open(root / "settling.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["seed", "n", "window", "start_ns", "quantity", "name", "value"])
        for seed, n, found in results:
            for (window, start), reading in sorted(found.items()):
                for quantity, values in reading.items():
                    for name, value in values.items():
                        writer.writerow([seed, n, window, f"{start / NS:.3f}", quantity, name, f"{value:.9e}"])

    print(f"samples = {len(results)}")
    print("start_ns  delay_ps  window0_ps  later_ps  duty_pct  level_mv")
    total = {}
    for seed, n, found in results:
        for start, move in deviations(found, REFERENCE).items():
            early = deviations({key: value for key, value in found.items() if key[0] == 0}, REFERENCE)[start]
            late = deviations({key: value for key, value in found.items() if key[0] > 0}, REFERENCE)[start]
            worst = total.setdefault(start, {"delay": 0.0, "first": 0.0, "later": 0.0, "duty": 0.0, "level": 0.0})
            worst["delay"] = max(worst["delay"], move["delay"])
            worst["first"] = max(worst["first"], early["delay"])
            worst["later"] = max(worst["later"], late["delay"])
            worst["duty"] = max(worst["duty"], move["duty"])
            worst["level"] = max(worst["level"], move["level"])
    for start in STARTS:
        worst = total[start]
        print(f"{start / NS:8.2f}  {worst['delay'] / PS:8.3f}  {worst['first'] / PS:10.3f}  {worst['later'] / PS:8.3f}"
              f"  {100 * worst['duty']:8.3f}  {1e3 * worst['level']:8.3f}")
    held = [start for start in STARTS if start <= REFERENCE and all(total[later]["delay"] <= LIMIT
                                                                   for later in STARTS if start <= later <= REFERENCE)]
    print(f"shortest_start_within_limit_ns = {min(held) / NS:.2f}" if held else "shortest_start_within_limit_ns = none")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, SimulationError, KeyError, OSError) as error:
        print(f"buffers_settle: {error}", file=sys.stderr)
        sys.exit(1)
