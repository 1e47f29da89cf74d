#!/usr/bin/env python3
"""Lock transient of the settled whole-deck run against the loop bench's settling run and the model's phase step
at the same corner: peak past the final value, settling to 10 ps and final value of each, over the settled run's
span."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spicerun import compare, model_run  # noqa: E402
from measure import edges, lock  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

FREF = 250e6
PS = 1e-12


def settling_run(folder, vdd):
    wave = edges.read_wrdata(folder / "settle.txt")
    ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    return lock.paired_errors(ref, div, 1 / FREF)


def settled_run(folder):
    table = np.loadtxt(folder / "settled_errors.txt", ndmin=2)
    if table.shape[1] != 2 or not len(table):
        raise MeasureError(f"{folder / 'settled_errors.txt'}: expected two columns of stamps and errors")
    return table[:, 0], table[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settled", type=Path, default=ROOT / "build/settled")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/signoff/kunqgen.sim.loop/spec/loop/tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()

    try:
        runs = {"settled": settled_run(arguments.settled),
                "settling": settling_run(arguments.loop, arguments.vdd),
                "model": model_run.phase_errors(arguments.loop / "model_phase_step.edges")}
        # each run from its own first comparison, cut to the settled run's span
        span = runs["settled"][0][-1] - compare.first_comparison(*runs["settled"])
        for name, (stamps, errors) in runs.items():
            stamps, errors = np.asarray(stamps, float), np.asarray(errors, float)
            kept = stamps - compare.first_comparison(stamps, errors) <= span
            figure = compare.response(stamps[kept], errors[kept], "phase")
            print(f"{name}_start_ps = {errors[0] / PS:.2f}")
            print(f"{name}_peak_ps = {figure.peak / PS:.2f}")
            print(f"{name}_settle_ns = {figure.settle * 1e9:.1f}")
            print(f"{name}_final_ps = {figure.final / PS:.2f}")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"compare_settled: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
