#!/usr/bin/env python3
"""Draws doc/plots/phase_noise_tt.png, the phase noise of each source and their total at N = 18, from the
model bench's run at tt."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import jitter  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

RUN = Path("build/signoff/kunqgen.sim.model/spec/model/tt")
COMMAND = "signoff sim signoff/kunqgen.toml model --corner tt"
SPECTRUM = "noise/phase_noise_n18.txt"
CARRIER = 4.5e9


def read_spectra(path):
    """Frequencies, each column of L(f) by name, and the run that wrote them; the first line that is not a
    comment names the columns."""
    rows, names, run = [], None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("# run "):
            run = line[len("# run "):].strip()
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if names is None:
            names = words
            if names[:2] != ["frequency_hz", "total"] or len(names) < 3:
                raise ValueError(f"line {number} names {names[:2]}, not frequency_hz and total")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"line {number} cannot be read: {line.strip()[:60]}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number} does not hold {len(names)} numbers")
        rows.append(values)
    if names is None or len(rows) < 2:
        raise ValueError("no spectrum")
    if run is None:
        raise ValueError("no line names the run")
    data = np.array(rows)
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names[1:], 1)}, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / RUN, type=Path, help="folder of the model bench's run at tt")
    parser.add_argument("--output", default=ROOT / "doc/plots/phase_noise_tt.png", type=Path)
    parser.add_argument("--made-by", default=COMMAND, help="the command that made the run, for the plot's foot")
    arguments = parser.parse_args()

    path = arguments.run / SPECTRUM
    if not path.is_file():
        sys.exit(f"plot_phase_noise: no spectrum at {path}; run {COMMAND} first")
    try:
        frequencies, levels, run = read_spectra(path)
        rms = {name: jitter.jitter_rms(frequencies, values, CARRIER) for name, values in levels.items()}
    except (ValueError, MeasureError) as error:
        sys.exit(f"plot_phase_noise: {path}: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    colours = plt.get_cmap("tab10")
    for index, (name, values) in enumerate(levels.items()):
        total = name == "total"
        axes.semilogx(frequencies, values, color="black" if total else colours(index - 1),
                      linewidth=1.6 if total else 0.9, label=f"{name}, {rms[name] * 1e12:.2f} ps rms")
    axes.set_xlim(jitter.BAND)
    floor = max(min(levels["total"]) - 40, min(min(values) for values in levels.values()))
    axes.set_ylim(floor, max(levels["total"]) + 5)
    axes.set_xlabel("offset from the 4.5 GHz carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("phase noise by source at N = 18, tt, 10 kHz to 100 MHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.035, "model estimate from .noise and ISF sensitivities, BSIM-CMG default flicker "
                "(the kit's model cards carry no noise parameters)", fontsize=6)
    figure.text(0.01, 0.01, f"{arguments.made_by}: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
