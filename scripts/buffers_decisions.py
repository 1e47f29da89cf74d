#!/usr/bin/env python3
"""Comparator decisions of a finished buffers bench run, taken again on changed decks. Every decision deck of
the run is rerun with its clock edge, stop and read moved earlier by the same time and, if asked, on KLU, and
each comparator's decision is compared with the one the bench took."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError, read_wrdata  # noqa: E402
from spicerun import ngspice  # noqa: E402
from spicerun.ngspice import SimulationError  # noqa: E402
from scripts.ring_settle import supply  # noqa: E402

NS = 1e-9
# the bench stops a decision deck 10 ps after its read
TAIL = 0.01e-9
TRAN = re.compile(r"^\.tran 1p (\S+) 0 (\S+) uic$", re.M)
CLOCK = re.compile(r"^(Vclk\d+ clk_src\d+ 0 PWL\(0 0 )(\S+) 0 (\S+)( \{vdd\}\))$", re.M)


def decisions(wave, read, vdd, count):
    found = []
    for index in range(count):
        value = float(np.interp(read, wave["time"], wave[f"v(q{index})"]))
        found.append(None if vdd * 0.2 < value < vdd * 0.8 else int(value > vdd / 2))
    return found


def changed(text, shift, klu):
    stop = float(TRAN.search(text)[1])
    if not CLOCK.search(text):
        raise MeasureError("a decision deck without a comparator clock")
    text = CLOCK.sub(lambda match: f"{match[1]}{float(match[2]) - shift:.4e} 0 {float(match[3]) - shift:.4e}{match[4]}",
                     text)
    text = TRAN.sub(lambda match: f".tran 1p {stop - shift:.4e} 0 {match[2]} uic", text)
    if klu:
        text = text.replace(".options method=trap\n", ".options method=trap klu\n", 1)
    return text


def rerun(task):
    deck, out, shift, klu, vdd = task
    text = deck.read_text()
    stop = float(TRAN.search(text)[1])
    count = len(CLOCK.findall(text))
    before = decisions(read_wrdata(deck.with_suffix(".txt")), stop - TAIL, vdd, count)
    folder = out / deck.parent.name
    name = deck.stem
    wave = ngspice.run(folder, name, changed(text, shift, klu), f"{name}.txt")
    after = decisions(wave, stop - shift - TAIL, vdd, count)
    return deck, before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a finished buffers bench run at one corner")
    parser.add_argument("--shift-ps", type=float, default=0.0, help="how much earlier the clock, stop and read are")
    parser.add_argument("--klu", action="store_true")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    run = arguments.run.resolve()
    vdd = supply(run / "header.spice")
    out = arguments.out.resolve()
    decks = sorted(deck for deck in run.glob("*/*.sp") if CLOCK.search(deck.read_text()))
    if not decks:
        raise MeasureError(f"{run}: no decision decks")
    # each folder is prepared once, before any deck in it starts reading its .spiceinit
    for folder in sorted({deck.parent.name for deck in decks}):
        ngspice.prepare(out / folder)
    tasks = [(deck, out, arguments.shift_ps * 1e-12, arguments.klu, vdd) for deck in decks]
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(rerun, tasks))

    total = undecided = differ = 0
    for deck, before, after in results:
        total += len(before)
        undecided += sum(value is None for value in after)
        for index, (old, new) in enumerate(zip(before, after)):
            if old != new:
                differ += 1
                print(f"{deck.parent.name}/{deck.stem} q{index}: {old} then {new}")
    print(f"decks = {len(decks)}")
    print(f"decisions = {total}")
    print(f"undecided = {undecided}")
    print(f"changed = {differ}")
    print(f"cpu_s = {ngspice.cpu_seconds(out):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, SimulationError, OSError) as error:
        print(f"buffers_decisions: {error}", file=sys.stderr)
        sys.exit(1)
