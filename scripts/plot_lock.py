#!/usr/bin/env python3
"""Draws doc/plots/lock_tt.png from the loop bench's waveforms at tt."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges, lock  # noqa: E402

VDD = 0.7


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / "build/signoff/kunqgen.sim.loop/spec/loop/tt", type=Path,
                        help="folder of the loop bench's run at tt")
    parser.add_argument("--settled", type=Path, help="folder of the settled whole-deck run, where it has finished")
    parser.add_argument("--output", default=ROOT / "doc/plots/lock_tt.png", type=Path)
    parser.add_argument("--made-by", default="", help="the run that made the waveforms, added to the title")
    arguments = parser.parse_args()

    if arguments.settled:
        source = arguments.settled / "cycles.txt"
        ref_name, title = "v(xk.ref)", "whole transistor deck at tt (schematic), from a 250 ps phase error"
    else:
        source = arguments.run / "settle.txt"
        ref_name = "v(ref)"
        title = ("settling run at tt: schematic detector, pump and filter around the fitted behavioural "
                 "oscillator and divider")
    try:
        wave = edges.read_wrdata(source)
        ref = edges.crossings(wave["time"], wave[ref_name], VDD / 2)
        div = edges.crossings(wave["time"], wave["v(div)"], VDD / 2)
        stamps, errors = lock.paired_errors(ref, div)
    except (edges.MeasureError, KeyError) as error:
        print(f"plot_lock: cannot draw from {source}: {error}", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(wave["time"] * 1e9, wave["v(vctrl)"] * 1e3, linewidth=0.6)
    upper.set_ylabel("vctrl (mV)")
    lower.plot(stamps * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.6)
    lower.set_ylabel("phase error at PFD (ps)")
    lower.set_xlabel("time (ns)")
    if arguments.made_by:
        title += f"\n{arguments.made_by}"
    upper.set_title(title, fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=110)
    print(f"wrote {arguments.output} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
