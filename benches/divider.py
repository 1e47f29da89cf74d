#!/usr/bin/env python3

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spicerun import codes  # noqa: E402
from spicerun.divider import (GHZ, TAP_RESISTANCE, TAP_SWING, SimulationError, controls,  # noqa: E402
                              divider_load, header_lines, phase_source, rising_edges, run, smooth_clock,
                              step_for, wires, worker_folder)

# prescaler sweep, input frequency points from the limit up to a ceiling by process
SWEEP_START_GHZ = 5.6
SWEEP_RATIO = 1.2
SWEEP_PERIODS = 20
SWEEP_WARMUP = 8
CEILING_GHZ = {"ss": 7.0, "tt": 10.0, "ff": 13.0}

# the two moduli share nothing, so they run side by side, each in a folder of its own
WORKERS = 2


def sweep_points(ceiling):
    points, ghz = [], SWEEP_START_GHZ
    while ghz < ceiling / 1.06:
        points.append(round(ghz, 2))
        ghz *= SWEEP_RATIO
    return points + [ceiling]


def sweep_deck(modulus, points, vdd):
    segments = [(points[0], SWEEP_WARMUP)] + [(ghz, SWEEP_PERIODS) for ghz in points]
    phase, stop = phase_source(segments)
    lines = header_lines(f"divider prescaler sweep by {modulus}")
    lines += ["Vsupply vsupply 0 {vdd}", phase, "* ring taps, eight phases at 45 degrees"]
    for tap in range(8):
        lines += [smooth_clock(f"tap{tap}", f"tapsource{tap}", "phase", tap / 8, TAP_SWING * vdd),
                  f"Rtap{tap} tapsource{tap} p{tap} {TAP_RESISTANCE}"]
    # q pair on, trims at code 0
    lines += [f"Vqen qen 0 {vdd:.6g}",
              f"Xquadbuf p0 p1 p2 p3 p4 p5 p6 p7 {codes.centre_trims('vsupply')} qen "
              "ck_i ck_q ck_ib ck_qb ck_div vsupply 0 quadbuf"]
    lines += [f"Cload_{phase_name} {phase_name} 0 20f" for phase_name in ("ck_i", "ck_q", "ck_ib", "ck_qb")]
    # mc held through about the on-resistance of the counters' mc buffer
    lines += [f"Vmc mcsource 0 {vdd if modulus == 4 else 0:.6g}", "Rmc mcsource mc 4k"]
    lines += controls(1, 0, 1, vdd)
    lines += ["Xprescaler ck_div mc out vsupply 0 prescaler",
              "Xcounters out program swallow0 swallow1 rst mccount div vsupply 0 counters"]
    lines += divider_load()
    lines += wires([f"p{tap}" for tap in range(8)]
                   + ["ck_i", "ck_q", "ck_ib", "ck_qb", "ck_div", "mc", "mccount", "out", "div",
                      "divload", "program", "swallow0", "swallow1", "rst"])
    return "\n".join(lines), stop, segments, ["v(out)"]


def sweep(folder, modulus, ceiling, vdd, step):
    points = sweep_points(ceiling)
    body, stop, segments, saves = sweep_deck(modulus, points, vdd)
    # 25 steps a cycle at the ceiling: 20 stopped the ff and tt sweeps part way, and each repeat cost
    # more than the finer step
    step = min(step, 1 / (ceiling * GHZ) / 25)
    time, wave = run(folder, f"sweep{modulus}", body, stop, step, saves)
    edges = rising_edges(time, wave, vdd / 2)
    start, highest = 0.0, 0.0
    for number, (ghz, count) in enumerate(segments):
        period = 1 / (ghz * GHZ)
        end = start + count * period
        if number > 0:
            # out lags the input phase by less than one output period, so the first output
            # period of a point may still hold input periods of the point below
            inside = [edge for edge in edges if start + modulus * period <= edge <= end]
            periods = [(later - earlier) / period for earlier, later in zip(inside, inside[1:])]
            expected = int(count / modulus) - 2
            wrong = sum(1 for ratio in periods if abs(ratio - modulus) > 0.25)
            good = wrong == 0 and len(periods) >= expected
            print(f"divider: {ghz:g} GHz by {modulus}, {len(periods)} output periods "
                  f"({expected} expected), {wrong} wrong")
            if not good:
                break
            highest = ghz
        start = end
    if highest == ceiling:
        print(f"divider: by {modulus}, every point up to the ceiling of {ceiling:g} GHz divides correctly; "
              f"the figure is the ceiling tested, not a limit found")
    return highest


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS", "ff")
    ceiling = CEILING_GHZ.get(process, max(CEILING_GHZ.values()))
    step = step_for(process)

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {modulus: pool.submit(sweep, worker_folder(folder, f"sweep{modulus}"), modulus, ceiling, vdd, step)
                for modulus in (4, 5)}
        fmax = {modulus: job.result() for modulus, job in jobs.items()}

    print(f"fmax_div4_ghz = {fmax[4]:g}")
    print(f"fmax_div5_ghz = {fmax[5]:g}")
    print(f"sweep_ceiling_ghz = {ceiling:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
