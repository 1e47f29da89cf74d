#!/usr/bin/env python3
"""Ring oscillator with its quadrature buffers, measured as the real-number model uses it."""

import argparse
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402
from spicerun import codes, ngspice  # noqa: E402

PS = 1e-12
BANDS = 16

# control window
WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
LEVELS = 4

# start
START_BAND = 8
START_SHARE = 0.39
START_TOLERANCE = 0.01
# 6 ns hold fourteen periods at slow, where band 8 runs at 2.5 GHz; the start delay needs twelve
START_STOP = 6e-9
# the settled period is the mean of the last few, and the run must hold twice as many steady ones
SETTLED_PERIODS = 4
ENABLE = 0.1e-9

# windows
# each window holds PERIODS periods after it has settled; the rising and the falling edges of the four
# outputs, an eighth of a period apart, then give at least INTERVALS whole periods between like edges
OUTPUTS = ("ck_i", "ck_q", "ck_ib", "ck_qb")
RAMP = 20 * PS
PERIODS = 1.5
INTERVALS = 4
# a window is read from SETTLE after its level step, and the first window from START_SETTLE after en, with
# SETTLE_PERIODS more periods before each. The period that began 60 ps after a step ran 1.4 % long at tt
# (band 14). A step's slow tail carries into the next level when the windows are short: read 400 ps after each
# step with no extra period, the upper levels of the fast bands at slow ran up to 0.116 % long, and read 550 ps
# after it 0.099 %. The first window, read 250 ps after en with no extra period, ran 0.12 % long at slow
# (scripts/ring_settle.py against windows of six periods; figures in doc/failures.rst)
SETTLE = 650 * PS
SETTLE_PERIODS = 0
START_SETTLE = 450 * PS
SPREAD = 0.01
# each band's windows are sized from the band above it, which is faster; the ratio of neighbouring
# bands has stayed near 1.08, so the last ratio seen with 3 % margin covers the next band
MARGIN = 1.03
FIRST_RATIO = 1.15
# band 15 runs first, sized from the start run's period, and is at least this much faster everywhere
FIRST_SHARE = 0.4

# time steps
# 50 steps a period keep the fastest band within 0.2 % of a 1 ps run, and steps above 5 ps lose the
# time step at the ring's supply node (6 ps at bands 8 and 15, 8 ps at band 0, trap and gear alike);
# with quadbuf's trim banks 4 ps lost it too at fast
STEPS_PER_PERIOD = 50
LARGEST_STEP = 3 * PS

WIRE_NETS = ("vctrl", "en", "band0", "band1", "band2", "band3", "qen", "ck_i", "ck_q", "ck_ib", "ck_qb", "ck_div", "p0", "p1", "p2", "p3", "p4", "p5",
             "p6", "p7")


class CharacterisationError(Exception):
    pass


# waveform arithmetic

def level_spans(time, control, levels, tolerance=1e-4):
    """First and last time at which the control voltage sits at each level, in order of the levels."""
    time = np.asarray(time, float)
    control = np.asarray(control, float)
    spans = []
    for level in levels:
        at = np.nonzero(np.abs(control - level) <= tolerance)[0]
        if len(at) < 2:
            raise CharacterisationError(f"vctrl never holds {level:.4f} V")
        if np.any(np.diff(at) != 1):
            raise CharacterisationError(f"vctrl leaves {level:.4f} V and comes back")
        if spans and time[at[0]] < spans[-1][1]:
            raise CharacterisationError(f"vctrl reaches {level:.4f} V before the previous level ends")
        spans.append((float(time[at[0]]), float(time[at[-1]])))
    return spans


def whole_periods(trains, start, stop):
    """Every interval inside [start, stop] between successive edges of one train, over all trains."""
    cycles = []
    for train in trains:
        train = np.asarray(train, float)
        cycles.append(np.diff(train[(train >= start) & (train <= stop)]))
    return np.concatenate(cycles) if cycles else np.array([])


def window_frequency(trains, start, stop, intervals=INTERVALS, spread=SPREAD):
    """Frequency from every whole period inside [start, stop] between successive edges of one train, over
    all trains."""
    cycles = whole_periods(trains, start, stop)
    if len(cycles) < intervals:
        raise CharacterisationError(f"{len(cycles)} whole periods between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, "
                                    f"where the window needs {intervals}")
    mean = float(np.mean(cycles))
    worst = float(np.max(np.abs(cycles / mean - 1)))
    if not np.isfinite(mean) or mean <= 0 or worst > spread:
        raise CharacterisationError(f"periods between {start * 1e9:.4f} and {stop * 1e9:.4f} ns differ by "
                                    f"{worst * 100:.2f} % from their mean")
    return 1 / mean


def fit(levels, frequencies):
    """c0, c1 and c2 of the least-squares quadratic of frequency against vctrl."""
    levels = np.asarray(levels, float)
    frequencies = np.asarray(frequencies, float)
    if levels.ndim != 1 or levels.shape != frequencies.shape:
        raise CharacterisationError("the fit needs one frequency for each level")
    if len(np.unique(levels)) < 4:
        raise CharacterisationError(f"the fit needs at least 4 distinct levels, not {len(np.unique(levels))}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise CharacterisationError("the fit needs finite levels and positive frequencies")
    c2, c1, c0 = np.polyfit(levels, frequencies, 2)
    return float(c0), float(c1), float(c2)


def start_delay(enable, rising, tolerance=START_TOLERANCE, settled=SETTLED_PERIODS):
    """Time from enable to the first rising edge after which every period is within tolerance of the
    settled period, the mean of the last few."""
    rising = np.asarray(rising, float)
    after = rising[rising > enable]
    cycles = np.diff(after)
    if len(cycles) < 3 * settled:
        raise CharacterisationError(f"{len(cycles)} periods after enable, where the start needs {3 * settled}")
    final = np.mean(cycles[-settled:])
    off = np.nonzero(np.abs(cycles / final - 1) > tolerance)[0]
    first = off[-1] + 1 if len(off) else 0
    if len(cycles) - first < 2 * settled:
        raise CharacterisationError(f"only the last {len(cycles) - first} periods are within "
                                    f"{tolerance * 100:g} % of the settled period")
    return float(after[first] - enable)


# deck

def levels_for(vdd, count=LEVELS):
    return np.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, count)


def body(count=LEVELS):
    """Ring and quadrature buffers with vctrl stepped through count levels and the band code as parameters."""
    times = ["t1={w0}"] + [f"t{j + 1}={{t{j}+{RAMP:.0e}+w{j}}}" for j in range(1, count - 1)]
    points = ["0 {v0}"] + [f"{{t{j}}} {{v{j - 1}}} {{t{j}+{RAMP:.0e}}} {{v{j}}}" for j in range(1, count)]
    lines = [".param b0=0 b1=0 b2=0 b3=0",
             ".param " + " ".join(f"v{j}={WINDOW_LOW}" for j in range(count)),
             ".param " + " ".join(f"w{j}=1n" for j in range(count)),
             ".param " + " ".join(times),
             "Vvdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 PWL({' '.join(points)})",
             f"Ven en 0 PWL(0 0 {ENABLE:.3e} 0 {ENABLE + 25 * PS:.3e} {{vdd}})",
             *[f"Vband{bit} band{bit} 0 {{b{bit}*vdd}}" for bit in range(4)],
             *loaded_ring(),
             f".save {' '.join(f'v({name})' for name in OUTPUTS)} v(en) v(vctrl) v(vdd)"]
    return "\n".join(lines)


def loaded_ring():
    """The ring loaded by quadbuf at the centre trim code, with the clock and wire loads of the ring's benches."""
    return ["* q pair on, trims at code 0",
            "Vqen qen 0 {vdd}",
            "Xring vctrl en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring",
            f"Xbuf p0 p1 p2 p3 p4 p5 p6 p7 {codes.centre_trims()} qen ck_i ck_q ck_ib ck_qb ck_div "
            "vdd 0 quadbuf",
            "Cload_ck_i ck_i 0 20f", "Cload_ck_q ck_q 0 20f", "Cload_ck_ib ck_ib 0 20f", "Cload_ck_qb ck_qb 0 20f",
            "Cload_div ck_div 0 0.7f",
            *[f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in WIRE_NETS]]


def control(vdd, levels, periods=PERIODS, settle=SETTLE, start_settle=START_SETTLE,
            steps_per_period=STEPS_PER_PERIOD, largest_step=LARGEST_STEP, settle_periods=SETTLE_PERIODS):
    """The start run, then every band from 15 down, each in its own transient from en."""
    count = len(levels)
    half = vdd / 2
    start_level = START_SHARE * vdd
    span = (periods + settle_periods) * MARGIN
    lines = [f"let half = {half:.6f}",
             "",
             "* start run, band 8 with vctrl held",
             *[f"alterparam b{bit}={START_BAND >> bit & 1}" for bit in range(4)],
             *[f"alterparam v{j}={start_level:.6f}" for j in range(count)],
             *[f"alterparam w{j}={START_STOP / count:.4e}" for j in range(count)],
             "reset",
             f"tran {largest_step:.2e} {START_STOP:.4e} 0 {largest_step:.2e} uic",
             "let tend = time[length(time)-1]",
             f"if tend < {START_STOP * 0.999:.4e}",
             "  echo \"Error: the start run stopped early\"",
             "  quit 1",
             "end",
             "wrdata start.txt v(ck_i) v(en) v(vdd)",
             "let pstart = -1",
             f"meas tran pstart trig v(ck_i) val=$&half rise=1 td={0.6 * START_STOP:.4e} "
             f"targ v(ck_i) val=$&half rise=3 td={0.6 * START_STOP:.4e}",
             "if pstart <= 0",
             "  echo \"Error: no period at the end of the start run\"",
             "  quit 1",
             "end",
             "set text_pstart = \"$&pstart\"",
             "setplot const",
             "destroy all",
             "let pstart = $text_pstart/2",
             "",
             "* band sweep, fastest band first",
             *[f"alterparam v{j}={level:.6f}" for j, level in enumerate(levels)],
             f"let found = vector({count})",
             f"let ratio = vector({count})",
             f"let guess = 0*vector({count}) + pstart",
             f"let pfast = {FIRST_SHARE}*pstart",
             "let b = 15",
             "while b >= 0",
             "  let bit0 = b - 2*floor(b/2)",
             "  let bit1 = floor(b/2) - 2*floor(b/4)",
             "  let bit2 = floor(b/4) - 2*floor(b/8)",
             "  let bit3 = floor(b/8)",
             *[f"  alterparam b{bit}=$&bit{bit}" for bit in range(4)],
             f"  let wins = 1e-12*floor(1e12*({span:.4f}*guess + {settle:.4e}))",
             f"  let wins[0] = wins[0] + {ENABLE + start_settle - settle:.4e}",
             *[f"  let w = wins[{j}]\n  alterparam w{j}=$&w" for j in range(count)],
             "  reset",
             f"  let tstop = {count}*mean(wins) + {(count - 1) * RAMP:.4e}",
             f"  let dt = 1e-14*floor(1e14*min(pfast/{steps_per_period}, {largest_step:.2e}))",
             "  tran $&dt $&tstop 0 $&dt uic",
             "  let tend = time[length(time)-1]",
             "  if tend < tstop*0.999",
             "    echo \"Error: the run of band $&b stopped early\"",
             "    quit 1",
             "  end",
             "  if b < 10",
             "    set tag = \"0$&b\"",
             "  else",
             "    set tag = \"$&b\"",
             "  end",
             f"  wrdata band{{$tag}}.txt {' '.join(f'v({name})' for name in OUTPUTS)} v(en) v(vctrl)",
             f"  let ta = {ENABLE + start_settle:.4e}",
             "  let j = 0",
             f"  while j < {count}",
             "    let cycle = -1",
             "    meas tran cycle trig v(ck_i) val=$&half cross=1 td=$&ta targ v(ck_i) val=$&half cross=3 td=$&ta",
             "    if cycle <= 0",
             "      echo \"Error: band $&b has no period in window $&j\"",
             "      quit 1",
             "    end",
             "    set text_cycle_$&j = \"$&cycle\"",
             f"    let ta = ta + wins[j] + {RAMP:.4e}",
             "    if j eq 0",
             f"      let ta = wins[0] + {RAMP + settle:.4e}",
             "    end",
             "    let j = j + 1",
             "  end",
             "  setplot const",
             "  destroy all",
             *[f"  let found[{j}] = $text_cycle_{j}" for j in range(count)],
             "  if b eq 15",
             f"    let ratio = 0*ratio + {FIRST_RATIO}",
             "  else",
             "    let ratio = found/(guess/ratio)",
             "  end",
             f"  let guess = {MARGIN}*ratio*found",
             "  let pfast = found[0]",
             "  let b = b - 1",
             "end",
             "echo run_complete"]
    return "\n".join(lines)


def deck(header, netlist, vdd, levels, periods=PERIODS, settle=SETTLE, settle_periods=SETTLE_PERIODS):
    """The start run and the band sweep in one deck, each band in its own transient."""
    return "\n".join(["ring characterisation", f".include {header}", f".include {netlist}",
                      ".options method=trap klu", body(len(levels)), ".control", "set wr_singlescale",
                      "set wr_vecnames", control(vdd, levels, periods, settle, settle_periods=settle_periods),
                      ".endc", ".end", ""])


@dataclass(frozen=True)
class Band:
    levels: tuple
    frequencies: tuple
    coefficients: tuple


def settled_start(trains, start, stop, settle_periods=SETTLE_PERIODS):
    """The time settle_periods periods after start, with the period taken as the median interval between
    successive edges of each train inside [start, stop]."""
    if settle_periods == 0:
        return start
    cycles = whole_periods(trains, start, stop)
    if len(cycles) == 0:
        raise CharacterisationError(f"no whole period between {start * 1e9:.4f} and {stop * 1e9:.4f} ns to time "
                                    "the settling wait by")
    return start + settle_periods * float(np.median(cycles))


def band_figures(path, vdd, levels, settle=SETTLE, settle_periods=SETTLE_PERIODS):
    """Frequency at each level of one band's run, and its quadratic."""
    wave = edges.read_wrdata(path)
    trains = [edges.crossings(wave["time"], wave[f"v({name})"], vdd / 2, rising) for name in OUTPUTS
              for rising in (True, False)]
    spans = level_spans(wave["time"], wave["v(vctrl)"], levels)
    frequencies = []
    for index, (start, stop) in enumerate(spans):
        wait = START_SETTLE + ENABLE if index == 0 else settle
        begin = settled_start(trains, start + wait, stop, settle_periods)
        frequencies.append(window_frequency(trains, begin, stop))
    return Band(tuple(levels), tuple(frequencies), fit(levels, frequencies))


def measure(folder, header, netlist, vdd, corner, periods=PERIODS, settle=SETTLE, settle_periods=SETTLE_PERIODS):
    """Every band's quadratic, the start delay and the control window, as the model's parameters; periods,
    settle and settle_periods size the windows (the bench's, unless a convergence run asks for longer ones)."""
    folder = ngspice.prepare(folder)
    levels = levels_for(vdd)
    start = ngspice.run(folder, "ring", deck(str(Path(header).resolve()), str(Path(netlist).resolve()), vdd, levels,
                                             periods, settle, settle_periods), "start.txt")
    enable = float(edges.crossings(start["time"], start["v(en)"], vdd / 2)[0])
    rising = edges.crossings(start["time"], start["v(ck_i)"], vdd / 2)
    values = {"ring_start_s": start_delay(enable, rising),
              "ring_window_low_v": float(levels[0]), "ring_window_high_v": float(levels[-1])}
    for band in range(BANDS):
        found = band_figures(folder / f"band{band:02d}.txt", vdd, levels, settle, settle_periods)
        for name, value in zip(("c0", "c1", "c2"), found.coefficients):
            values[f"ring_{name}_b{band:02d}"] = value
        for level, frequency in zip(levels, found.frequencies):
            values.setdefault("_details", []).append((band, level, frequency))
    details = values.pop("_details")
    (folder / "bands.txt").write_text("".join(f"band {band:2d} vctrl {level:.4f} V {frequency / 1e9:.4f} GHz\n"
                                              for band, level, frequency in details))
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    for name, value in values.items():
        print(f"{name} = {value:.6e}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasureError, CharacterisationError) as error:
        print(f"characterise_ring: {error}", file=sys.stderr)
        sys.exit(1)
