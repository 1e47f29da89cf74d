#!/usr/bin/env python3

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spicerun.divider import (GHZ, TAP_RESISTANCE, SimulationError, controls, divider_load,  # noqa: E402
                              header_lines, phase_source, rising_edges, run, smooth_clock, step_for, wires,
                              worker_folder)

N_VALUES = range(12, 19)
COUNT_GHZ = 10.0
COUNT_PERIODS = 20
RESET_END = 0.4e-9

# seven runs that share nothing, each in a folder of its own
WORKERS = 4


def count_deck(n, vdd):
    p4, s = (n - 12) // 4, n % 4
    period = 1 / (COUNT_GHZ * GHZ)
    cycles = (COUNT_PERIODS + 1) * n + 24
    phase, stop = phase_source([(COUNT_GHZ, cycles)])
    lines = header_lines(f"divider count at N = {n}")
    lines += ["Vsupply vsupply 0 {vdd}", phase,
              "* clock stand-in: a full-swing node like quadbuf's crossing stage output, then",
              "* a 1-fin stage and a 4-fin driver like its ck_div chain",
              smooth_clock("clock", "clocksource", "phase", 0, 1.0 * vdd),
              f"Rclock clocksource clockin {TAP_RESISTANCE}",
              "Cclockin clockin 0 1.5f $ the crossing stage output and the i chain input",
              "Nclockp1 clockb clockin vsupply vsupply pmos_lvt l=20n nfin=1 $ small isolating stage",
              "Nclockn1 clockb clockin 0 0 nmos_lvt l=20n nfin=1 $ small isolating stage",
              "Nclockp2 clk clockb vsupply vsupply pmos_lvt l=20n nfin=4 $ ck_div driver",
              "Nclockn2 clk clockb 0 0 nmos_lvt l=20n nfin=4 $ ck_div driver"]
    lines += controls(p4, s & 1, s >> 1, vdd)
    lines += ["Xprescaler clk mc out vsupply 0 prescaler",
              "Xcounters out program swallow0 swallow1 rst mc div vsupply 0 counters"]
    lines += divider_load()
    lines += wires(["clockin", "clockb", "clk", "program", "swallow0", "swallow1", "rst", "mc", "out", "div",
                   "divload"])
    return "\n".join(lines), stop, period, ["v(div)"]


def count_errors(folder, n, vdd, step):
    body, stop, period, saves = count_deck(n, vdd)
    time, wave = run(folder, f"count{n}", body, stop, step, saves)
    # the first div period after reset may be short, so edges count from the second one after it
    edges = [edge for edge in rising_edges(time, wave, vdd / 2) if edge > RESET_END][1:]
    periods = [(later - earlier) / period for earlier, later in zip(edges, edges[1:])]
    wrong = sum(1 for ratio in periods if abs(ratio - n) > 0.25)
    missing = max(0, COUNT_PERIODS - len(periods))
    print(f"count: N = {n}, {len(periods)} div periods at {COUNT_GHZ:g} GHz, {wrong} wrong, "
          f"{missing} missing")
    return wrong + missing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    step = step_for(os.environ.get("SIGNOFF_PROCESS", "ff"))

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {n: pool.submit(count_errors, worker_folder(folder, f"count{n}"), n, vdd, step) for n in N_VALUES}
        errors = {n: job.result() for n, job in jobs.items()}

    for n, value in errors.items():
        print(f"errors_n{n} = {value}")
    print(f"miscounts = {sum(errors.values())}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"count: {error}", file=sys.stderr)
        sys.exit(1)
