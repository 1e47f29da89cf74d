#!/usr/bin/env python3
"""Convergence of the impulse runs' kick spacing. The noise part of a finished model bench run is run again
from its parameter file and lock points with the kicks REFERENCE_SPACING periods apart, and the ISF and
jitter figures that the bench printed are compared with the long run's. The check passes when every one is
within LIMIT of the long run's."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError  # noqa: E402
from spicerun import characterise_noise, model_run  # noqa: E402
from spicerun.ngspice import SimulationError  # noqa: E402
from scripts.ring_settle import supply  # noqa: E402

REFERENCE_SPACING = 3
LIMIT = 0.01
COMPARED = ("isf_rms_rad_per_fc", "isf_mean_rad_per_fc", "jitter")


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] != "corner":
            values[words[0]] = float(words[1])
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values


def names():
    found = []
    for n in characterise_noise.DIVIDES:
        found += [f"isf_rms_rad_per_fc_n{n}", f"isf_mean_rad_per_fc_n{n}", f"jitter_n{n}_ps"]
    return found + ["jitter_rms_ps"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench run folder at one corner, such as "
                        "build/model_tt/spec/model/tt")
    parser.add_argument("--out", type=Path, default=None, help="folder of the long run (default build/isf_settle/CORNER)")
    parser.add_argument("--spacing", type=float, default=REFERENCE_SPACING,
                        help="kick spacing of the long run, in periods")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    corner = args.run.name
    header, netlist = args.run / "header.spice", args.run / "cells.spice"
    out = args.out or ROOT / "build" / "isf_settle" / corner
    try:
        bench = model_run.figures_of((args.run / "command.log").read_text())
        missing = [name for name in names() if name not in bench]
        if missing:
            raise MeasureError(f"the bench run printed no {', '.join(missing)}")
        locks = {n: (int(bench[f"band_n{n}"]), bench[f"vctrl_lock_n{n}_v"]) for n in characterise_noise.DIVIDES}
        bench_spacing = characterise_noise.KICK_SPACING
        characterise_noise.KICK_SPACING = args.spacing
        reference = characterise_noise.measure(out, header, netlist, supply(header), corner,
                                               read_params(args.run / "params.txt"), locks)
    except (OSError, MeasureError, SimulationError, characterise_noise.NoiseError, model_run.ModelError) as error:
        print(f"isf_settle: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}: bench kicks {bench_spacing:g} periods apart, reference {args.spacing:g}")
    worst = 0.0
    for name in names():
        difference = bench[name] / reference[name] - 1
        worst = max(worst, abs(difference))
        print(f"{name} bench {bench[name]:.6g} reference {reference[name]:.6g} difference {100 * difference:+.3f} %")
    print(f"worst_difference_pct = {100 * worst:.3f}")
    print(f"limit_pct = {100 * LIMIT:.2f}")
    print("converged" if worst <= LIMIT else "NOT CONVERGED")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
