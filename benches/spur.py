#!/usr/bin/env python3
"""Reference spur of the pump deck's lock runs, one figure for each vctrl level and the worst."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import spur  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

LEVELS = ("low", "mid", "high")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        gain = spur.read_kvco(folder / "run.log")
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
    print(f"spur_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
