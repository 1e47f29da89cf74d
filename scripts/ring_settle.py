#!/usr/bin/env python3
"""Convergence of the ring characterisation's windows. The ring deck of a finished model bench run is run
again with long windows (REFERENCE_PERIODS periods, read from REFERENCE_SETTLE and REFERENCE_SETTLE_PERIODS
periods after each level step), and
every period that the bench measured at a band and level is compared with the long run's. The check passes
when every one is within LIMIT of the long run's."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError  # noqa: E402
from spicerun import characterise_ring  # noqa: E402
from spicerun.ngspice import SimulationError  # noqa: E402

PS = 1e-12
REFERENCE_PERIODS = 6
REFERENCE_SETTLE = 400 * PS
REFERENCE_SETTLE_PERIODS = 2
LIMIT = 1e-3

LINE = re.compile(r"band +(\d+) vctrl ([\d.]+) V ([\d.]+) GHz")


def read_bands(path):
    """(band, level) -> frequency in Hz from a bands.txt that characterise_ring wrote; every line must parse."""
    found = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
        key = (int(match[1]), round(float(match[2]), 4))
        if key in found:
            raise MeasureError(f"{path}:{number}: band {key[0]} at {key[1]} V appears twice")
        found[key] = float(match[3]) * 1e9
    if not found:
        raise MeasureError(f"{path}: no bands")
    return found


def compare(bench, reference, limit=LIMIT):
    """Rows (band, level, bench period, reference period, relative difference) and the worst difference.
    The two runs must hold the same bands and levels."""
    if set(bench) != set(reference):
        raise MeasureError(f"the runs hold different bands or levels: {sorted(set(bench) ^ set(reference))[:4]}")
    rows = []
    for key in sorted(bench):
        ours, theirs = 1 / bench[key], 1 / reference[key]
        rows.append((*key, ours, theirs, ours / theirs - 1))
    worst = max(abs(row[-1]) for row in rows)
    return rows, worst, worst <= limit


def supply(header):
    match = re.search(r"^\.param vdd=([\d.]+)\s*$", Path(header).read_text(), re.M)
    if not match:
        raise MeasureError(f"{header}: no .param vdd line")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench run folder at one corner, such as "
                        "build/signoff/kunqgen.sim.model/spec/model/tt")
    parser.add_argument("--out", type=Path, default=None, help="folder of the long run (default build/ring_settle/CORNER)")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    corner = args.run.name
    header, netlist = args.run / "header.spice", args.run / "cells.spice"
    out = args.out or ROOT / "build" / "ring_settle" / corner
    try:
        bench = read_bands(args.run / "ring" / "bands.txt")
        characterise_ring.measure(out, header, netlist, supply(header), corner, REFERENCE_PERIODS, REFERENCE_SETTLE,
                                  REFERENCE_SETTLE_PERIODS)
        reference = read_bands(out / "bands.txt")
        rows, worst, passed = compare(bench, reference)
    except (OSError, MeasureError, SimulationError, characterise_ring.CharacterisationError) as error:
        print(f"ring_settle: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}: bench windows {characterise_ring.PERIODS} periods from "
          f"{characterise_ring.SETTLE / PS:.0f} ps and {characterise_ring.SETTLE_PERIODS} periods after each step, "
          f"reference {REFERENCE_PERIODS} periods from {REFERENCE_SETTLE / PS:.0f} ps and "
          f"{REFERENCE_SETTLE_PERIODS} periods")
    for band, level, ours, theirs, difference in rows:
        print(f"band {band:2d} vctrl {level:.4f} V period {ours / PS:9.3f} ps reference {theirs / PS:9.3f} ps "
              f"difference {100 * difference:+.4f} %")
    print(f"worst_difference_pct = {100 * worst:.4f}")
    print(f"limit_pct = {100 * LIMIT:.2f}")
    print("converged" if passed else "NOT CONVERGED")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
