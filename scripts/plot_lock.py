#!/usr/bin/env python3
"""Draws doc/plots/lock_tt.png from the loop bench's waveforms at tt."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / "build/signoff/kunqgen.sim.loop/spec/loop/tt", type=Path,
                        help="folder of the loop bench's run at tt")
    parser.add_argument("--settled", type=Path, help="folder of the settled whole-deck run, where it has finished")
    parser.add_argument("--output", default=ROOT / "doc/plots/lock_tt.png", type=Path)
    arguments = parser.parse_args()

    if arguments.settled:
        wave = edges.read_wrdata(arguments.settled / "cycles.txt")
        ref_name, title = "v(xk.ref)", "whole transistor deck at tt, from a 250 ps phase error"
    else:
        wave = edges.read_wrdata(arguments.run / "settle.txt")
        ref_name, title = "v(ref)", "settling run at tt (transistor detector, pump and filter; fitted oscillator)"
    vdd = 0.7
    ref = edges.crossings(wave["time"], wave[ref_name], vdd / 2)
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    errors = edges.phase_errors(ref, div)
    stamps = div[-len(errors):]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(wave["time"] * 1e9, wave["v(vctrl)"] * 1e3, linewidth=0.6)
    upper.set_ylabel("vctrl (mV)")
    lower.plot(stamps * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.6)
    lower.set_ylabel("phase error at PFD (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(title, fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=110)


if __name__ == "__main__":
    main()
