"""Decks and waveform reading shared by the divider and count benches."""

import math
import os
import subprocess
from pathlib import Path

PS = 1e-12
GHZ = 1e9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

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


class SimulationError(Exception):
    pass


def header_lines(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".options method=trap klu"]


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


def run(folder, name, body, stop, step, saves):
    """Run a deck, repeating it with shorter steps if ngspice stops early; return time and wave."""
    for share in STEP_FALLBACK:
        limit = step * share
        control = [".control", f"save {' '.join(saves)}", f"tran {limit / 5:.3e} {stop:.6e} 0 {limit:.3e} uic",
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
        print(f"{name} stopped at {time[-1] * 1e9 if time else 0:.3f} ns of "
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


def worker_folder(folder, name):
    """A run folder of its own with the kit's model, so that runs side by side share no file."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (run_folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return run_folder


def step_for(process):
    return STEP.get(process, min(STEP.values()))
