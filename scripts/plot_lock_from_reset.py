#!/usr/bin/env python3
"""Draws doc/plots/lock_from_reset.png from the model bench's trace at tt, N = 18."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STATES = ["reset", "bias", "band search", "lock", "calibration", "tracking", "low power"]


def read_trace(path):
    """Lines of time, state, vctrl, band, trim and locked, one a reference cycle."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"{path}:{number}: expected six fields, read '{line}'")
        rows.append([float(word) for word in words])
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} lines")
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / "build/signoff/kunqgen.sim.model/spec/model/tt", type=Path,
                        help="folder of the model bench's run at tt")
    parser.add_argument("--n", default=18, type=int)
    parser.add_argument("--output", default=ROOT / "doc/plots/lock_from_reset.png", type=Path)
    arguments = parser.parse_args()
    try:
        trace = read_trace(arguments.run / f"trace_n{arguments.n}.txt")
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    time_us = trace[:, 0] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    top.plot(time_us, trace[:, 2], lw=1)
    top.set_ylabel("vctrl (V)")
    middle.step(time_us, trace[:, 3], where="post", lw=1, label="band")
    middle.step(time_us, trace[:, 4], where="post", lw=1, label="trim_iq code")
    middle.legend(loc="upper right", fontsize=8)
    middle.set_ylabel("code")
    bottom.step(time_us, trace[:, 1], where="post", lw=1)
    bottom.set_yticks(range(len(STATES)), STATES, fontsize=7)
    bottom.set_ylabel("state")
    bottom.set_xlabel("time (µs), reset released at 0.01 µs")
    top.set_title(f"lock from reset at N = {arguments.n}, tt: real-number model with the logic\n"
                  f"model bench run (signoff sim signoff/kunqgen.toml model), trace_n{arguments.n}.txt", fontsize=9)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
