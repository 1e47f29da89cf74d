#!/usr/bin/env python3
"""Draws doc/plots/tuning_tt.png, every band over the control window, from the ring bench's run at tt."""

import argparse
import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = Path("build/signoff/kunqgen.sim.ring/spec/ring/tt")
COMMAND = "signoff sim signoff/kunqgen.toml ring --corner tt"
TARGETS_GHZ = (3.0, 4.5)
LEVELS = 5
BANDS = 16


def read_figures(log):
    """Figures printed as 'name = number' in the run's log."""
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def tuning_curves(figures):
    """vctrl levels and each band's frequencies, or an error naming what is missing."""
    for name in ("window_lo_v", "window_hi_v"):
        if name not in figures:
            raise ValueError(f"the run printed no {name}")
    low, high = figures["window_lo_v"], figures["window_hi_v"]
    if not 0 < low < high < 1:
        raise ValueError(f"window {low} V to {high} V is not a control window")
    levels = [low + step * (high - low) / (LEVELS - 1) for step in range(LEVELS)]
    curves = []
    for band in range(BANDS):
        names = [f"f_b{band:02d}_v{step}_ghz" for step in range(LEVELS)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"the run printed no {missing[0]}")
        values = [figures[name] for name in names]
        if any(not 0.1 < value < 50 for value in values):
            raise ValueError(f"band {band} has a frequency outside 0.1 to 50 GHz")
        curves.append(values)
    return levels, curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / RUN, type=Path, help="folder of the ring bench's run at tt")
    parser.add_argument("--output", default=ROOT / "doc/plots/tuning_tt.png", type=Path)
    arguments = parser.parse_args()

    log = arguments.run / "run.log"
    if not log.is_file():
        sys.exit(f"plot_tuning: no log at {log}; run {COMMAND} first")
    try:
        levels, curves = tuning_curves(read_figures(log))
    except ValueError as error:
        sys.exit(f"plot_tuning: {log}: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    colours = plt.get_cmap("viridis")
    for band, values in enumerate(curves):
        axes.plot([level * 1e3 for level in levels], values, ".-", color=colours(band / (BANDS - 1)),
                  linewidth=0.8, markersize=3)
        axes.annotate(str(band), (levels[0] * 1e3, values[0]), textcoords="offset points", xytext=(-12, -2),
                      fontsize=6)
    for target in TARGETS_GHZ:
        axes.axhline(target, color="black", linestyle="--", linewidth=0.7)
        axes.annotate(f"{target:.1f} GHz", (levels[-1] * 1e3, target), textcoords="offset points", xytext=(-34, 3),
                      fontsize=7)
    axes.set_xlabel("vctrl (mV)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("bands 0 to 15 over the control window at tt", fontsize=9)
    axes.grid(True, linewidth=0.3)
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    figure.text(0.01, 0.01, f"schematic, ring bench at tt: {COMMAND}, run.log of {stamp}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
