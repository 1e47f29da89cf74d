#!/usr/bin/env python3

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spicerun import codes  # noqa: E402

PS = 1e-12
GHZ = 1e9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

# count
N_VALUES = range(12, 19)
COUNT_GHZ = 10.0
COUNT_PERIODS = 20
RESET_END = 0.4e-9

# prescaler sweep, input frequency points from the limit up to a ceiling by process
SWEEP_START_GHZ = 5.6
SWEEP_RATIO = 1.2
SWEEP_PERIODS = 20
SWEEP_WARMUP = 8
CEILING_GHZ = {"ss": 7.0, "tt": 10.0, "ff": 13.0}

# ring taps, measured on the ring bench's circuit at band 15 and the fast end of the window
# (tt and fast): low at 0 V, high at 0.86 vdd, 20 % to 80 % in a tenth of the period.
TAP_SWING = 0.86
TAP_SHARPNESS = 2.2
TAP_RESISTANCE = "2.4k"

# ngspice's Newton iteration on this model can diverge past a fast internal edge when the step
# is too long, and the run then stops early. The longest step is therefore shorter at ff, and a
# run that stops is repeated with shorter steps, whose time points fall elsewhere, so a slightly
# shorter step is tried first.
STEP = {"ss": 5 * PS, "tt": 5 * PS, "ff": 4 * PS}
STEP_FALLBACK = (1.0, 0.95, 0.9, 0.8, 0.7, 0.5, 0.25)

# the count and sweep runs share nothing, so they run side by side, each in a folder of its own
WORKERS = 4


class SimulationError(Exception):
    pass


def header_lines(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".options method=trap"]


def wires(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in nets]


def smooth_clock(name, node, phase_node, offset, swing):
    """A ring-like tap: a raised sine squared by tanh, with no breakpoints."""
    return (f"B{name} {node} 0 V = {swing:.6g}*(0.5+0.5*tanh({TAP_SHARPNESS}"
            f"*sin(6.283185307179586*(v({phase_node})-{offset:.6g}))))")


def controls(p4, s0, s1, vdd):
    lines = []
    for name, level in (("program", p4), ("swallow0", s0), ("swallow1", s1)):
        lines += [f"V{name} {name}source 0 {level * vdd:.6g}", f"R{name} {name}source {name} 1k"]
    lines += ["Vrst rstsource 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)", "Rrst rstsource rst 1k"]
    return lines


def phase_source(segments):
    """Input phase in cycles as a PWL voltage, one corner at each change of frequency."""
    points, time, cycles = ["0 0"], 0.0, 0.0
    for ghz, count in segments:
        time += count / (ghz * GHZ)
        cycles += count
        points.append(f"{time:.6e} {cycles:g}")
    return "Vphase phase 0 PWL(" + " ".join(points) + ")", time


def divider_load():
    return ["Nloadp divload div vsupply vsupply pmos_lvt l=20n nfin=3 $ the detector's div input, about six fins",
            "Nloadn divload div 0 0 nmos_lvt l=20n nfin=3 $ the detector's div input, about six fins",
            "Cloadnext divload 0 0.5f $ the gate after it"]


def count_deck(n, vdd):
    p4, s = (n - 12) // 4, n % 4
    period = 1 / (COUNT_GHZ * GHZ)
    cycles = (COUNT_PERIODS + 1) * n + 24
    phase, stop = phase_source([(COUNT_GHZ, cycles)])
    lines = header_lines(f"divider count at N = {n}")
    lines += ["Vsupply vsupply 0 {vdd}", phase,
              "* clock stand-in: a full-swing node like quadbuf's crossing stage output, then",
              "* a 1-fin stage and a 4-fin driver like its ck_div chain",
              smooth_clock("clock", "clocksource", "phase", 0, 1.0 * vdd),
              f"Rclock clocksource clockin {TAP_RESISTANCE}",
              "Cclockin clockin 0 1.5f $ the crossing stage output and the i chain input",
              "Nclockp1 clockb clockin vsupply vsupply pmos_lvt l=20n nfin=1 $ small isolating stage",
              "Nclockn1 clockb clockin 0 0 nmos_lvt l=20n nfin=1 $ small isolating stage",
              "Nclockp2 clk clockb vsupply vsupply pmos_lvt l=20n nfin=4 $ ck_div driver",
              "Nclockn2 clk clockb 0 0 nmos_lvt l=20n nfin=4 $ ck_div driver"]
    lines += controls(p4, s & 1, s >> 1, vdd)
    lines += ["Xprescaler clk mc out vsupply 0 prescaler",
              "Xcounters out program swallow0 swallow1 rst mc div vsupply 0 counters"]
    lines += divider_load()
    lines += wires(["clockin", "clockb", "clk", "program", "swallow0", "swallow1", "rst", "mc", "out", "div",
                   "divload"])
    return "\n".join(lines), stop, period, ["v(div)"]


def sweep_points(ceiling):
    points, ghz = [], SWEEP_START_GHZ
    while ghz < ceiling / 1.06:
        points.append(round(ghz, 2))
        ghz *= SWEEP_RATIO
    return points + [ceiling]


def sweep_deck(modulus, points, vdd):
    segments = [(points[0], SWEEP_WARMUP)] + [(ghz, SWEEP_PERIODS) for ghz in points]
    phase, stop = phase_source(segments)
    lines = header_lines(f"divider prescaler sweep by {modulus}")
    lines += ["Vsupply vsupply 0 {vdd}", phase, "* ring taps, eight phases at 45 degrees"]
    for tap in range(8):
        lines += [smooth_clock(f"tap{tap}", f"tapsource{tap}", "phase", tap / 8, TAP_SWING * vdd),
                  f"Rtap{tap} tapsource{tap} p{tap} {TAP_RESISTANCE}"]
    # q pair on, trims at code 0
    lines += [f"Vqen qen 0 {vdd:.6g}",
              f"Xquadbuf p0 p1 p2 p3 p4 p5 p6 p7 {codes.centre_trims('vsupply')} qen "
              "ck_i ck_q ck_ib ck_qb ck_div vsupply 0 quadbuf"]
    lines += [f"Cload_{phase_name} {phase_name} 0 20f" for phase_name in ("ck_i", "ck_q", "ck_ib", "ck_qb")]
    # mc held through about the on-resistance of the counters' mc buffer
    lines += [f"Vmc mcsource 0 {vdd if modulus == 4 else 0:.6g}", "Rmc mcsource mc 4k"]
    lines += controls(1, 0, 1, vdd)
    lines += ["Xprescaler ck_div mc out vsupply 0 prescaler",
              "Xcounters out program swallow0 swallow1 rst mccount div vsupply 0 counters"]
    lines += divider_load()
    lines += wires([f"p{tap}" for tap in range(8)]
                   + ["ck_i", "ck_q", "ck_ib", "ck_qb", "ck_div", "mc", "mccount", "out", "div",
                      "divload", "program", "swallow0", "swallow1", "rst"])
    return "\n".join(lines), stop, segments, ["v(out)"]


def run(folder, name, body, stop, step, saves):
    """Run a deck, repeating it with shorter steps if ngspice stops early; return time and wave."""
    for share in STEP_FALLBACK:
        limit = step * share
        control = [".control", f"tran {limit / 5:.3e} {stop:.6e} 0 {limit:.3e} uic",
                   "set wr_singlescale", f"wrdata {name}.txt {' '.join(saves)}", "echo run_complete",
                   "quit", ".endc", ".end", ""]
        (folder / f"{name}.sp").write_text(body + "\n" + "\n".join(control))
        with (folder / f"{name}.log").open("w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or "run_complete" not in text:
            raise SimulationError(f"{name}: ngspice did not finish (exit {result.returncode})")
        time, wave = read_wave(folder / f"{name}.txt")
        if "timestep too small" not in text.lower() and time and time[-1] >= stop * 0.999:
            return time, wave
        print(f"divider: {name} stopped at {time[-1] * 1e9 if time else 0:.3f} ns of "
              f"{stop * 1e9:.3f} ns with a {limit / PS:.1f} ps step, repeated with shorter steps")
    raise SimulationError(f"{name}: ngspice stopped early even with a {limit / PS:.1f} ps step")


def read_wave(path):
    time, wave = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError(f"{path.name}: a line of {len(words)} columns")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path.name}: a value that is not finite")
        if time and values[0] <= time[-1]:
            raise SimulationError(f"{path.name}: time does not increase at {values[0]:.4e}")
        time.append(values[0])
        wave.append(values[1])
    return time, wave


def rising_edges(time, wave, level):
    edges = []
    for index in range(1, len(time)):
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def count_errors(folder, n, vdd, step):
    body, stop, period, saves = count_deck(n, vdd)
    time, wave = run(folder, f"count{n}", body, stop, step, saves)
    # the first div period after reset may be short, so edges count from the second one after it
    edges = [edge for edge in rising_edges(time, wave, vdd / 2) if edge > RESET_END][1:]
    periods = [(later - earlier) / period for earlier, later in zip(edges, edges[1:])]
    wrong = sum(1 for ratio in periods if abs(ratio - n) > 0.25)
    missing = max(0, COUNT_PERIODS - len(periods))
    print(f"divider: N = {n}, {len(periods)} div periods at {COUNT_GHZ:g} GHz, {wrong} wrong, "
          f"{missing} missing")
    return wrong + missing


def sweep(folder, modulus, ceiling, vdd, step):
    points = sweep_points(ceiling)
    body, stop, segments, saves = sweep_deck(modulus, points, vdd)
    step = min(step, 1 / (ceiling * GHZ) / 20)
    time, wave = run(folder, f"sweep{modulus}", body, stop, step, saves)
    edges = rising_edges(time, wave, vdd / 2)
    start, highest = 0.0, 0.0
    for number, (ghz, count) in enumerate(segments):
        period = 1 / (ghz * GHZ)
        end = start + count * period
        if number > 0:
            # out lags the input phase by less than one output period, so the first output
            # period of a point may still hold input periods of the point below
            inside = [edge for edge in edges if start + modulus * period <= edge <= end]
            periods = [(later - earlier) / period for earlier, later in zip(inside, inside[1:])]
            expected = int(count / modulus) - 2
            wrong = sum(1 for ratio in periods if abs(ratio - modulus) > 0.25)
            good = wrong == 0 and len(periods) >= expected
            print(f"divider: {ghz:g} GHz by {modulus}, {len(periods)} output periods "
                  f"({expected} expected), {wrong} wrong")
            if not good:
                break
            highest = ghz
        start = end
    if highest == ceiling:
        print(f"divider: by {modulus}, every point up to the ceiling of {ceiling:g} GHz divides correctly; "
              f"the figure is the ceiling tested, not a limit found")
    return highest


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS", "ff")
    ceiling = CEILING_GHZ.get(process, max(CEILING_GHZ.values()))
    step = STEP.get(process, min(STEP.values()))

    def worker_folder(name):
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        (run_folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        return run_folder

    with ThreadPoolExecutor(WORKERS) as pool:
        counts = {n: pool.submit(count_errors, worker_folder(f"count{n}"), n, vdd, step) for n in N_VALUES}
        sweeps = {modulus: pool.submit(sweep, worker_folder(f"sweep{modulus}"), modulus, ceiling, vdd, step)
                  for modulus in (4, 5)}
        errors = {n: job.result() for n, job in counts.items()}
        fmax = {modulus: job.result() for modulus, job in sweeps.items()}

    for n, value in errors.items():
        print(f"errors_n{n} = {value}")
    print(f"miscounts = {sum(errors.values())}")
    print(f"fmax_div4_ghz = {fmax[4]:g}")
    print(f"fmax_div5_ghz = {fmax[5]:g}")
    print(f"sweep_ceiling_ghz = {ceiling:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
