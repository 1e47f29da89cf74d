#!/usr/bin/env python3
"""Reference spur and lock figures of the pump deck against the length of its lock run's warm-up.

Reads a pump run folder whose lock runs were written from the start (the deck's lock tran with a start
time of 0.05 ns in place of 20.05 ns), and prints each level's tone and spur for the four reference periods
that end at each period boundary, as a shorter lock run ending there would read them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import spur  # noqa: E402

LEVELS = ("low", "mid", "high")
PERIOD = 4e-9
SPAN = 4 * PERIOD


def window(time, value, end):
    """The samples of the four periods before end, with end itself interpolated."""
    start = end - SPAN
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return times, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--ends", default="20.05,24.05,28.05,32.05,36.05", help="window ends in ns")
    args = parser.parse_args()
    gain = spur.read_kvco(args.folder / "run.log")
    ends = [float(end) * 1e-9 for end in args.ends.split(",")]
    for level in LEVELS:
        time, vctrl = spur.read_ripple(args.folder / f"ripple_{level}.txt")
        time, vctrl = np.asarray(time), np.asarray(vctrl)
        for end in ends:
            times, values = window(time, vctrl, end)
            tone = spur.tone(times, values)
            drift = 1e6 * (np.interp(end - 0.05e-9, time, vctrl) - np.interp(end - SPAN + 0.05e-9, time, vctrl))
            print(f"{level} end {end * 1e9:.2f} ns: tone {tone * 1e6:.4f} uV, "
                  f"spur {spur.spur_dbc(gain, tone):.3f} dBc, drift {drift:.3f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
