#!/usr/bin/env python3
"""Reference spur of the pump deck's lock runs, one figure for each vctrl level and the worst."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import spur  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

LEVELS = ("low", "mid", "high")

# largest Kvco of any band over the control window in the ring bench, at each corner's own conditions
# (process, vdd, temp, rscale, cscale)
CORNER_KVCO = [
    (("tt", 0.7, 25, 1.0, 1.0), 18.4e9),
    (("ss", 0.665, 125, 1.2, 1.2), 10.9e9),
    (("ff", 0.735, -40, 0.8, 0.8), 28.4e9),
]


def kvco(environment):
    """The Kvco of the corner whose conditions these are; any other point takes the largest of all, as a bound."""
    try:
        process = environment["SIGNOFF_PROCESS"]
        numbers = [float(environment[f"SIGNOFF_{name}"]) for name in ("VDD", "TEMP", "RSCALE", "CSCALE")]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise MeasureError(f"a corner condition is not a number: {error}") from None
    for (corner_process, *conditions), value in CORNER_KVCO:
        if process == corner_process and all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(numbers, conditions)):
            return value
    return max(value for _, value in CORNER_KVCO)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        gain = kvco(os.environ)
        spurs = {}
        for level in LEVELS:
            time, vctrl = spur.read_ripple(folder / f"ripple_{level}.txt")
            spurs[level] = spur.spur_dbc(gain, spur.tone(time, vctrl))
        _, worst = spur.worst(spurs)
    except KeyError as missing:
        print(f"spur: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    for level in LEVELS:
        print(f"spur_dbc_{level} = {spurs[level]:.3f}")
    print(f"kvco_ghz_v = {gain / 1e9:.3f}")
    print(f"spur_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
