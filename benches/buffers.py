#!/usr/bin/env python3
"""Buffers bench: spacing of all four intervals and duty of the four clocks over mismatch seeds, with the
comparator's offset and the three trims found as the logic finds them."""

import math
import os
import re
import resource
import sys
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spicerun import codes as lines, ngspice  # noqa: E402
from measure import edges, quadrature  # noqa: E402
from measure.quadrature import INTERVALS, TRIMS  # noqa: E402

FREF = 250e6
PS = 1e-12
PROGRAM = {12: {"p4": 0, "s1": 0, "s0": 0}, 18: {"p4": 1, "s1": 1, "s0": 0}}
# seeds 1 to BUFFERS_SEEDS; the mismatch run asks for more than the 16 of the row
SEEDS = tuple(range(1, int(os.environ.get("BUFFERS_SEEDS", "16")) + 1))
WORKERS = int(os.environ.get("BUFFERS_WORKERS", "2"))
# the die's own instances; bandcap and trimbank get a copy for each instance inside them
DIE = {"ring": "xring", "quadbuf": "xquadbuf", "qdet": "xqdet", "comparator": "xcomparator"}
NESTED = ("bandcap", "trimbank")

WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
# comparator decks stay at 2 ps, because 22 of their 292 decisions at tt changed at 3 ps
STEP = 2e-12
# ring and buffer decks take a longer step by process. Against 2 ps, the spacings moved by at
# most 0.08 ps at 3 ps (tt and ss) and 0.17 ps at 2.5 ps (ff) over every seed and N. 4 ps at tt and
# 3 ps at ff lost the time step, so a deck that stops is rerun at 2 ps.
RING_STEPS = {"ss": 3e-12, "tt": 3e-12, "ff": 2.5e-12}
RING_STEP = RING_STEPS.get(os.environ.get("SIGNOFF_PROCESS", "ff"), min(RING_STEPS.values()))

# one transient a sample: the ring starts from en at START_CODES, then one window at each of WINDOWS
# Codes only rise through the run, so that no element is switched off and leaves its plate floating. Every line
# switches on somewhere: units 1 to 4 at the first window, the rest and the binary bits later.
START_CODES = {"trim_iq": -64, "trim_i": -64, "trim_q": -64}
WINDOWS = ({"trim_iq": 0, "trim_i": 0, "trim_q": 0},
           {"trim_iq": 0, "trim_i": 63, "trim_q": 63},
           {"trim_iq": 63, "trim_i": 63, "trim_q": 63})
# the ring runs steadily about 0.4 ns after en at fast and tt, and after about 1 ns at slow, where a
# window from 0.57 ns read edges up to 8 ps off the later windows' fit
STARTS = {"ss": 1.0e-9, "tt": 0.6e-9, "ff": 0.45e-9}
START = STARTS.get(os.environ.get("SIGNOFF_PROCESS", "ss"), max(STARTS.values()))
# A code step upsets the chains and the ring for about three periods at slow and N = 18, where a window
# 0.12 ns after the step read the duty up to 3 % low and its edges several ps off the settled ones. At tt,
# with the banks of twice the present step, qb's edge was still 2.2 ps from its settled place 0.14 ns after
# a step and 0.36 ps at 0.36 ns.
# scripts/buffers_settle.py found no shorter start within 0.05 ps of a 0.7 ns settle (doc/failures.rst)
SETTLES = {"ss": 0.5e-9, "tt": 0.35e-9, "ff": 0.35e-9}
SETTLE = SETTLES.get(os.environ.get("SIGNOFF_PROCESS", "ss"), max(SETTLES.values()))
# a window of 2.1 periods holds at least one whole period of every phase
WINDOW_PERIODS = 2.1
LINE_EDGE = 20e-12

LEVELS = 3
LEVEL_TIME = 0.8e-9
LEVEL_SETTLE = 0.3e-9
DUTY_START = 0.1e-9
# the nominal comparator decides within 0.11 ns of its clock at slow
CLOCK_RISE = 0.08e-9
DECISION_READ = 0.30e-9
# the time points up to the read are the same as with a later stop
DECISION_STOP = 0.31e-9
# decks first stop soon after the last decision seen at each process, and a deck with a comparator still
# between 0.2 and 0.8 vdd there is rerun to DECISION_STOP. Over 16 seeds the last decision had settled by
# 0.20 ns at ss, 0.175 ns at tt and 0.153 ns at ff, and every figure at tt read as with the 0.30 ns read.
EARLY_READS = {"ss": 0.26e-9, "tt": 0.20e-9, "ff": 0.18e-9}
EARLY_READ = EARLY_READS.get(os.environ.get("SIGNOFF_PROCESS", "ss"), max(EARLY_READS.values()))
OFFSET_BITS = 8
TRIM_BITS = 7
TRIM_TOP = (1 << TRIM_BITS) - 1
# thresholds of the nominal comparator, at offset code 0 and at the highest code, from rows of inputs
# 0.25 mV and 2 mV apart; the highest code moves the threshold by about 40 mV
STEP_CODE = 127
ZERO_ROW = [(k + 0.5) * 0.25e-3 for k in range(-6, 6)]
STEP_ROW = [(k + 0.5) * 2e-3 for k in range(0, 32)]
LATCHES = {"i_q": "iq", "q_ib": "qib", "ib_qb": "ibqb", "qb_i": "qbi"}
WAVES = ["v(ph0)", "v(ph1)", "v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)", "v(prescaled)",
         *[f"v(xqdet.drive_{cell})" for cell in LATCHES.values()]]


class BenchError(Exception):
    pass


# per-seed netlists

def blocks(text):
    """(name, lines) of each subcircuit in a cells file, and (None, lines) between them."""
    found, block, name = [], [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if block:
                found.append((name, block))
            name, block = words[1], [line]
        elif words and words[0].lower() == ".ends":
            found.append((name, block + [line]))
            name, block = None, []
        else:
            block.append(line)
    if block:
        found.append((name, block))
    return found


def transistor(line):
    return line[:1] in ("N", "n") and len(line.split()) > 5


def parameters(line):
    return dict(re.findall(r"\b(\w+)=([^\s{}]+)", line))


# ngspice's end-of-line comments: ';', '//', and '$' after a blank or a comma
COMMENT = re.compile(r";|//|(?<=[\s,])\$")


def split_comment(line):
    """A line's statement and its end-of-line comment, with the blanks between them kept on the comment."""
    found = COMMENT.search(line)
    if not found:
        return line, ""
    statement = line[:found.start()].rstrip()
    return statement, line[len(statement):]


def draw(seed, path, line, sigma):
    """Threshold offset of one transistor, from a generator keyed on the seed and its instance path, so
    that no other device's draw depends on it."""
    fins = re.search(r"\bnfin=(\d+)\b", line)
    length = re.search(r"\bl=([\d.]+)n\b", line)
    if not fins or not length:
        raise BenchError(f"no nfin or l on a transistor: {line.strip()}")
    generator = np.random.default_rng(zlib.crc32(f"{seed}:{path}".encode()))
    return generator.normal(0.0, sigma / math.sqrt(int(fins.group(1)) * float(length.group(1)) / 20))


def with_mismatch(text, seed, sigma):
    """The cells with a threshold offset on every transistor of the die's mismatched blocks."""
    parsed = blocks(text)
    defined = {name: block for name, block in parsed if name}
    missing = [name for name in DIE if name not in defined]
    if missing:
        raise BenchError(f"the cells do not define {', '.join(missing)}")
    copies = []

    def specialise(name, path, own, given):
        block = defined[name]
        head = split_comment(block[0])[0].split()
        values = parameters(" ".join(head[2:])) | given
        out = [" ".join([head[0], own] + head[2:])]
        for line in block[1:]:
            # the offset goes ahead of any comment, where ngspice still reads it
            statement, comment = split_comment(line)
            words = statement.split()
            if transistor(statement):
                for key, value in values.items():
                    statement = statement.replace(f"nfin={{{key}}}", f"nfin={value}")
                offset = draw(seed, f"{path}.{words[0].lower()}", statement, sigma)
                line = f"{statement} delvtrand={offset:.6e}{comment}"
            elif words and words[0][:1] in "Xx":
                model = [word for word in words[1:] if "=" not in word][-1]
                if model in NESTED:
                    if model not in defined:
                        raise BenchError(f"{name} uses {model}, which the cells do not define")
                    child = f"{path}.{words[0].lower()}"
                    name_of_copy = f"{model}_{child.replace('.', '_')}"
                    specialise(model, child, name_of_copy, parameters(statement))
                    line = " ".join(name_of_copy if word == model else word for word in words) + comment
            out.append(line)
        copies.append(out)

    for name, instance in DIE.items():
        specialise(name, instance, name, {})
    out = []
    for name, block in parsed:
        if name not in DIE:
            out += block
    for block in copies:
        out += block
    count = sum("delvtrand=" in split_comment(line)[0] for line in out)
    if count == 0:
        raise BenchError("no transistor took a threshold offset")
    return "\n".join(out) + "\n", count


# stimulus

def source(name, node, value):
    return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} 1k\nC{name} {node} 0 {{0.15f*wire}}"


def level(bit, code):
    return "{vdd}" if code >> bit & 1 else "0"


def trim_sources(schedule):
    """quadbuf's 33 trim lines through 1 kohm, stepping through (time, codes) pairs."""
    windows = [(at, (codes["trim_iq"], codes["trim_i"], codes["trim_q"])) for at, codes in schedule]
    return [source(name, name, pwl) for name, pwl in lines.trim_pwl(windows, LINE_EDGE)]


def run_ring(folder, name, title, header, netlist, body, stop, saves):
    # on one edge deck KLU gave the same time points as the default solver, levels within 1 uV and 9 % less time
    def text(step):
        return ngspice.deck(title, header, netlist, ".options klu\n" + body, f".tran 1p {stop:.4e} 0 {step:.1e} uic",
                            saves, f"{name}.txt", top=False)
    try:
        return ngspice.run(folder, name, text(RING_STEP), f"{name}.txt")
    except ngspice.SimulationError as error:
        print(f"buffers: {error}, repeated with a {STEP / PS:g} ps step")
        return ngspice.run(folder, name, text(STEP), f"{name}.txt")


def ring_and_buffers(band, vctrl_line, trim_ports):
    body = ["Vvdd vdd 0 {vdd}", vctrl_line, "Rctrl vctrl_src vctrl 1k", "Cctrl vctrl 0 100f",
            "Ven en_src 0 PWL(0 0 20p 0 40p {vdd})", "Ren en_src en 1k", "Cen en 0 {0.15f*wire}",
            source("qen", "qen", "{vdd}")]
    body += [source(f"band{bit}", f"band{bit}", level(bit, band)) for bit in range(4)]
    body += ["xring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
             f"xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {trim_ports} qen ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf",
             "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
             *[f"Cw{net} {net} 0 {{0.15f*wire}}" for net in
               ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7")],
             "Cwck_div ck_div 0 {0.3f*wire}"]
    return body


# lock point

def frequency_deck(band, voltages):
    """The nominal ring and buffers at one band and code 0, vctrl stepped through the given levels."""
    points = []
    for index, voltage in enumerate(voltages):
        start = index * LEVEL_TIME
        points += [f"{start + (20 * PS if index else 0):.6e} {voltage:.5f}", f"{start + LEVEL_TIME:.6e} {voltage:.5f}"]
    body = ring_and_buffers(band, f"Vctrl vctrl_src 0 PWL({' '.join(points)})", lines.centre_trims("vdd", "0"))
    body.append(f".ic v(vctrl)={voltages[0]:.5f}")
    return "\n".join(body), len(voltages) * LEVEL_TIME


def frequencies(folder, header, netlist, name, band, voltages, vdd):
    """Frequency and the four duties at each level."""
    body, stop = frequency_deck(band, voltages)
    saves = [f"v(ck_{phase})" for phase in quadrature.PHASES]
    wave = run_ring(folder, name, name, header, netlist, body, stop, saves)
    rising = {phase: edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2) for phase in quadrature.PHASES}
    falling = {phase: edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2, rising=False)
               for phase in quadrature.PHASES}
    # the four phases' rising edges together, a quarter period apart
    every = np.sort(np.concatenate(list(rising.values())))
    found, duties = [], []
    for index in range(len(voltages)):
        start, stop = index * LEVEL_TIME + LEVEL_SETTLE, (index + 1) * LEVEL_TIME
        found.append(1 / (4 * edges.period(every[(every > start) & (every < stop)])))
        # the duty needs a whole period of each phase, which the first level (the start) and a slow level
        # can lack, so it is read from the second level on, once vctrl has settled (0.1 ns), where it can be
        try:
            duties.append(quadrature.duties(rising, falling, index * LEVEL_TIME + DUTY_START, stop) if index else None)
        except edges.MeasureError:
            duties.append(None)
    return found, duties


class Bands:
    """Frequency of each band at the window's middle, run once for both N and shared by their searches."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.middle = (WINDOW_LOW + (vdd - WINDOW_HEADROOM)) / 2
        self.found = {}
        self.locks = {band: threading.Lock() for band in range(16)}

    def frequency(self, band):
        with self.locks[band]:
            if band not in self.found:
                self.found[band] = frequencies(self.folder, self.header, self.netlist, f"band{band}", band,
                                               [self.middle], self.vdd)[0][0]
            return self.found[band]


def lock_point(folder, header, netlist, n, vdd, bands):
    """Band search at the window's middle as the sequencer does it, then vctrl from three levels; the
    nominal duties at the level nearest the target that holds a whole period of every phase."""
    target = n * FREF
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    band = 0
    tried = {}
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        tried[trial] = bands.frequency(trial)
        if tried[trial] <= target:
            band = trial
    if band not in tried:
        tried[band] = bands.frequency(band)
    if band < 15 and band + 1 in tried and abs(tried[band + 1] - target) < abs(tried[band] - target):
        band += 1

    # the gain is negative, so the fastest point is at the window's low end
    voltages = list(np.linspace(low, high, LEVELS))
    seen = []
    for attempt in (band, band + 1, band - 1):
        if not 0 <= attempt <= 15:
            continue
        found, duties = frequencies(folder, header, netlist, f"n{n}_fit{attempt}", attempt, voltages, vdd)
        seen.append(f"band {attempt} {found[0] / 1e9:.3f} to {found[-1] / 1e9:.3f} GHz")
        fit = np.polyfit(voltages, found, 2)
        grid = np.linspace(low, high, 2001)
        error = np.polyval(fit, grid) - target
        hits = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if len(hits):
            measured = [index for index, duty in enumerate(duties) if duty]
            if not measured:
                raise BenchError(f"no level of band {attempt} holds a whole period of every phase")
            nearest = min(measured, key=lambda index: abs(found[index] - target))
            return attempt, float(grid[hits[0]]), duties[nearest]
    raise BenchError(f"no band reaches {target / 1e9:.2f} GHz inside the window ({', '.join(seen)})")


# one transient: the start and three windows

def edge_deck(n, band, vctrl, period):
    hold = SETTLE + WINDOW_PERIODS * period
    starts = [START + index * hold for index in range(len(WINDOWS))]
    schedule = [(0.0, START_CODES)] + list(zip(starts, WINDOWS))
    windows = [(at + SETTLE, at + hold) for at in starts]
    body = ring_and_buffers(band, f"Vctrl vctrl_src 0 {vctrl:.5f}", " ".join(lines.all_trim_lines()))
    body += trim_sources(schedule)
    body += [source(name, name, level(0, value)) for name, value in PROGRAM[n].items()]
    body += ["Vrst rst_src 0 PWL(0 {vdd} 0.3n {vdd} 0.33n 0)", "Rrst rst_src rst 1k", "Crst rst 0 {0.15f*wire}",
             "xprescaler ck_div mc prescaled vdd 0 prescaler",
             "xcounters prescaled p4 s0 s1 rst mc div vdd 0 counters",
             "xqdet ck_i ck_q ck_ib ck_qb qen 0 0 vp vn vdd 0 qdet",
             "Cldiv div 0 1f", "Cvp vp 0 1f", "Cvn vn 0 1f",
             *[f"Cw{net} {net} 0 {{0.15f*wire}}" for net in ("mc", "prescaled")],
             f".ic v(vctrl)={vctrl:.5f}"]
    return "\n".join(body), windows, windows[-1][1]


def clearance(reference, rising, start, stop):
    """Least distance, as a share of the period, from a clock's rising edge to the nearest reference edge."""
    inside = reference[(reference >= start) & (reference <= stop)]
    cycle = float(np.mean(np.diff(inside)))
    least = 0.5
    for phase in quadrature.PHASES:
        late = rising[phase][(rising[phase] >= start) & (rising[phase] <= stop)]
        nearest = np.abs(late[:, None] - inside[None, :]).min(axis=1) if len(late) else np.array([0.0])
        least = min(least, float(nearest.min()) / cycle)
    return least


def measure_windows(wave, windows, vdd):
    """Each window's codes, edge delays after the ring's tap p0 or p1, period and latch levels, the duties of the
    first window and the spacings of each."""
    time = wave["time"]
    rising, falling = {}, {}
    for phase in quadrature.PHASES:
        rising[phase] = edges.crossings(time, wave[f"v(ck_{phase})"], vdd / 2)
        falling[phase] = edges.crossings(time, wave[f"v(ck_{phase})"], vdd / 2, rising=False)
    if len(edges.crossings(time, wave["v(prescaled)"], vdd / 2)) < 2:
        raise BenchError("the prescaler did not switch on ck_div")
    # the tap swings to the header's output, not to vdd, so it is cut at its own middle
    steady = time >= windows[0][0]
    taps = []
    for name in ("v(ph0)", "v(ph1)"):
        tap = wave[name][steady]
        taps.append(edges.crossings(time, wave[name], (tap.min() + tap.max()) / 2))
    # A clock edge within a few ps of a reference edge can fall in either period, so the tap whose edges
    # lie further from every clock's rising edges is taken. ph1 sits an odd number of eighths of a period
    # from ph0, so both cannot be close at once.
    reference = max(taps, key=lambda tap: clearance(tap, rising, *windows[0]))

    found = []
    for codes, (start, stop) in zip(WINDOWS, windows):
        delays, cycle = quadrature.delays(reference, rising, start, stop)
        inside = rising["i"][(rising["i"] >= start) & (rising["i"] <= stop)]
        if len(inside) < 2:
            raise BenchError(f"fewer than two rising edges of ck_i in the window at {codes}")
        levels = {name: edges.time_mean(time, wave[f"v(xqdet.drive_{cell})"], inside[0], inside[-1])
                  for name, cell in LATCHES.items()}
        found.append((codes, delays, cycle, levels))
    # the spacings straight from each window's edges, against which the model is checked
    direct = [quadrature.spacings(rising, start, stop) for start, stop in windows]
    return found, quadrature.duties(rising, falling, *windows[0]), direct


# comparator decisions

def comparator_deck(cases):
    """One comparator per case, each fed through its own copy of the detector's two-pole filters, preset by
    .ic to their levels; all decide on one clock edge. A case is (vp side levels, vn side levels, chop,
    offset code). Every copy is the die's comparator, with its offsets."""
    body = ["Vvdd vdd 0 {vdd}"]
    presets = []
    for index, (plus, minus, chop, offset) in enumerate(cases):
        # each comparator has its own clock driver, so that its edge does not change with the number of cases
        body += [f"Vclk{index} clk_src{index} 0 PWL(0 0 {CLOCK_RISE:.4e} 0 {CLOCK_RISE + 30 * PS:.4e} {{vdd}})",
                 f"Rclk{index} clk_src{index} clk{index} 100", f"Cclk{index} clk{index} 0 {{0.6f*wire}}"]
        for side, values in (("p", plus), ("n", minus)):
            mean = sum(values) / len(values)
            for leg, value in enumerate(values):
                body += [f"V{side}{leg}_{index} {side}src{leg}_{index} 0 {value:.6f}",
                         f"R{side}set{leg}_{index} {side}src{leg}_{index} {side}mid{index} {{40k*rscale}}"]
            body += [f"C{side}mid{index} {side}mid{index} 0 {{160f*cscale}}",
                     f"R{side}out{index} {side}mid{index} {side}in{index} {{40k*rscale}}",
                     f"C{side}out{index} {side}in{index} 0 {{80f*cscale}}"]
            presets += [f"v({side}mid{index})={mean:.6f}", f"v({side}in{index})={mean:.6f}"]
        body += [f"xcomparator{index} pin{index} nin{index} clk{index} {'vdd' if chop else '0'} "
                 f"{lines.tied(lines.offset_levels(offset), 'vdd', '0')} q{index} vdd 0 comparator",
                 f"Cq{index} q{index} 0 1f"]
    body.append(f".ic {' '.join(presets)}")
    return "\n".join(body)


def decide(folder, header, netlist, name, cases, vdd):
    def levels(read):
        text = ngspice.deck(name, header, netlist, comparator_deck(cases),
                            f".tran 1p {read + DECISION_STOP - DECISION_READ:.4e} 0 {STEP:.1e} uic",
                            [f"v(q{index})" for index in range(len(cases))], f"{name}.txt", top=False)
        wave = ngspice.run(folder, name, text, f"{name}.txt")
        return [float(np.interp(read, wave["time"], wave[f"v(q{index})"])) for index in range(len(cases))]

    values = levels(EARLY_READ)
    if any(vdd * 0.2 < value < vdd * 0.8 for value in values):
        print(f"buffers: {name} undecided at {EARLY_READ / 1e-9:g} ns, repeated to {DECISION_READ / 1e-9:g} ns")
        values = levels(DECISION_READ)
    decisions = []
    for index, value in enumerate(values):
        if vdd * 0.2 < value < vdd * 0.8:
            raise BenchError(f"{name}: comparator {index} reads {value:.3f} V, no decision")
        decisions.append(int(value > vdd / 2))
    return decisions


def threshold(row, decisions):
    """Input at which a row of decisions over rising vp - vn turns from 0 to 1."""
    last = quadrature.flip(row, [1 - decision for decision in decisions])
    return last + (row[1] - row[0]) / 2


def comparator_check(folder, header, netlist, vdd):
    """The nominal comparator's threshold in both chop states at offset code 0, and at STEP_CODE in
    the straight state: q must turn from 0 to 1 as vp rises past vn, and a positive code must raise the
    threshold."""
    common = 0.22 * vdd
    cases, rows = [], []
    for chop, code, row in ((0, 0, ZERO_ROW), (1, 0, ZERO_ROW), (0, STEP_CODE, STEP_ROW)):
        rows.append(row)
        cases += [([common + value / 2] * 2, [common - value / 2] * 2, chop, code) for value in row]
    decisions = decide(folder, header, netlist, "comparator", cases, vdd)
    found = []
    for row in rows:
        part, decisions = decisions[:len(row)], decisions[len(row):]
        try:
            found.append(threshold(row, part))
        except edges.MeasureError:
            raise BenchError(f"the nominal comparator does not turn once with vp - vn: {part}") from None
    step = (found[2] - found[0]) / STEP_CODE
    if not step > 0:
        raise BenchError(f"a positive offset code does not raise the threshold ({found[0]:.4f} to {found[2]:.4f} V)")
    return {"straight": found[0], "swapped": found[1], "step": step}


def offset_search(folder, header, netlist, model, vdd):
    """The offset code at qsel 3 with chop 0: q = 1 asks for a higher code. The search runs over the
    offset binary code + 128, so the lowest result, -128, is read as -127."""
    search = quadrature.Search(OFFSET_BITS, keep=1)
    plus, minus = model.sides(WINDOWS[0], 3)
    while not search.done:
        code = min(search.trial - 128, lines.OFFSET_LIMIT)
        search.update(decide(folder, header, netlist, f"offset_bit{search.bit}", [(plus, minus, 0, code)], vdd)[0])
    return max(search.code - 128, -lines.OFFSET_LIMIT)


def trim_search(folder, header, netlist, model, trim, held, offset, vdd):
    """One trim's search in both chop states side by side, one deck a bit, the other trims held: q = 1 asks
    for a lower code. Returns the end codes (offset binary) and whether both chop states asked beyond the
    same end."""
    searches = [quadrature.Search(TRIM_BITS, keep=0) for _ in (0, 1)]
    qsel = quadrature.QSEL[trim]
    for bit in range(TRIM_BITS - 1, -1, -1):
        cases = [(*model.sides(held | {trim: search.trial - 64}, qsel), chop, offset)
                 for chop, search in enumerate(searches)]
        for search, decision in zip(searches, decide(folder, header, netlist, f"{trim}_bit{bit}", cases, vdd)):
            search.update(decision)
    ends = [search.code for search in searches]
    # A search that ends at 127 has already decided 0 there, which asks for a code above 127. Code 0 is
    # never tried, so two searches that end there take one more decision, where a 1 asks for a code below 0.
    if ends != [0, 0]:
        return ends, ends == [TRIM_TOP, TRIM_TOP]
    cases = [(*model.sides(held | {trim: -64}, qsel), chop, offset) for chop in (0, 1)]
    return ends, all(decide(folder, header, netlist, f"{trim}_end", cases, vdd))


def confirm(folder, header, netlist, model, offset, ends, kept, vdd):
    """Decisions at every kept code and one step either side in both chop states, with the other trims at
    their kept codes. Returns how many disagree with the end codes of the searches."""
    cases, expected = [], []
    for trim in TRIMS:
        for chop, end in enumerate(ends[trim]):
            for value in sorted({kept[trim] + 64 + step for step in (-1, 0, 1)} & set(range(TRIM_TOP + 1))):
                cases.append((*model.sides(kept | {trim: value - 64}, quadrature.QSEL[trim]), chop, offset))
                expected.append(int(value > end))
    decisions = decide(folder, header, netlist, "confirm", cases, vdd)
    return sum(decision != wish for decision, wish in zip(decisions, expected))


# one seed at one N

def transient(task):
    seed, n, band, vctrl, period, root, header, netlist, vdd = task
    folder = ngspice.prepare(Path(root) / f"seed{seed}_n{n}")
    body, windows, stop = edge_deck(n, band, vctrl, period)
    wave = run_ring(folder, "edges", f"edges seed {seed} n {n}", header, netlist, body, stop, WAVES)
    return task, folder, *measure_windows(wave, windows, vdd)


def case(sample):
    (seed, n, _, _, _, _, header, netlist, vdd), folder, measured, duty, direct = sample
    model = quadrature.TrimModel(measured)

    # offset, then the trims in the logic's order with alternating ties
    offset = offset_search(folder, header, netlist, model, vdd)
    kept, ends, failed, up, held = dict(WINDOWS[0]), {}, 0, False, {}
    for trim in ("trim_i", "trim_q", "trim_iq"):
        held[trim] = dict(kept)
        ends[trim], beyond = trim_search(folder, header, netlist, model, trim, kept, offset, vdd)
        failed += beyond
        code, tie = quadrature.kept_code(*ends[trim], up)
        up ^= tie
        kept[trim] = code - 64
    wrong = confirm(folder, header, netlist, model, offset, ends, kept, vdd)

    # the model at each window's codes against the edges measured there
    fit = max(abs(model.intervals(codes)[name] - found[name])
              for (codes, _, _, _), found in zip(measured, direct) for name in INTERVALS)
    stray = max(abs(quadrature.wrap(after[1][phase] - before[1][phase], before[2]))
                for before, after in zip(measured[1:-1], measured[2:]) for phase in ("i", "ib"))
    # how far a later trim moved an earlier one's null, which the confirmation sees
    shift = max(abs(model.null(trim, kept) - model.null(trim, held[trim])) for trim in TRIMS)
    return {"seed": seed, "n": n, "shift": shift, "untrimmed": model.intervals(WINDOWS[0]), "duty": duty, "trimmed": model.intervals(kept),
            "kept": kept, "ends": ends, "offset": offset, "wrong": wrong, "failed": failed,
            "null": {trim: model.null(trim, WINDOWS[0]) for trim in TRIMS},
            "steps": {trim: model.step(trim) for trim in TRIMS}, "gain": model.gain, "fit": fit, "stray": stray}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(results, points, comparator, vdd, count):
    for n, (band, vctrl, _) in points.items():
        print(f"n{n}_band = {band}")
        print(f"n{n}_vctrl_v = {vctrl:.4f}")
    print(f"comparator_threshold_mv = {1e3 * comparator['straight'] + 0:.3f}")
    print(f"comparator_threshold_swapped_mv = {1e3 * comparator['swapped'] + 0:.3f}")
    print(f"offset_step_mv = {1e3 * comparator['step']:.4f}")
    print(f"mismatched_transistors = {count}")

    for result in results:
        tag = f"n{result['n']}_seed{result['seed']}"
        print(f"{tag}_offset_code = {result['offset']}")
        for trim in TRIMS:
            print(f"{tag}_{trim}_code = {result['kept'][trim]}")
            print(f"{tag}_{trim}_null = {result['null'][trim]:.2f}")
        print(f"{tag}_trimmed_ps = {abs(quadrature.worst(quadrature.interval_values(result['trimmed']))) / PS:.3f}")
        print(f"{tag}_untrimmed_ps = {abs(quadrature.worst(quadrature.interval_values(result['untrimmed']))) / PS:.3f}")

    # intervals over every seed and N
    for state in ("untrimmed", "trimmed"):
        for name in INTERVALS:
            values = [result[state][name] for result in results]
            print(f"{name}_{state}_sigma_ps = {quadrature.spread(values) / PS:.3f}")
            print(f"{name}_{state}_worst_ps = {quadrature.worst(values) / PS:.3f}")
    for kind in ("iq", "i_pair", "q_pair"):
        values = [quadrature.skews(result["untrimmed"])[kind] for result in results]
        print(f"{kind}_skew_untrimmed_mean_ps = {np.mean(values) / PS:.3f}")
        print(f"{kind}_skew_untrimmed_worst_ps = {quadrature.worst(values) / PS:.3f}")
    for trim in TRIMS:
        step = np.mean([result["steps"][trim] for result in results])
        print(f"{trim}_step_ps = {step / PS:.4f}")
        print(f"{trim}_reach_ps = {64 * step / PS:.2f}")
    print(f"detector_gain_mv_per_ps = {1e3 * PS * np.mean([result['gain'] for result in results]):.4f}")
    print(f"model_fit_ps = {max(result['fit'] for result in results) / PS:.3f}")
    print(f"stray_move_ps = {max(result['stray'] for result in results) / PS:.3f}")

    offsets = [result["offset"] for result in results]
    ends = [end for result in results for pair in result["ends"].values() for end in pair]
    print(f"offset_code_min = {min(offsets)}")
    print(f"offset_code_max = {max(offsets)}")
    print(f"offset_code_at_end = {sum(abs(code) == lines.OFFSET_LIMIT for code in offsets)}")
    print(f"codes_at_end = {sum(end in (0, TRIM_TOP) for end in ends)}")
    print(f"fail_trim = {sum(result['failed'] for result in results)}")
    print(f"confirm_wrong = {sum(result['wrong'] for result in results)}")
    print(f"null_shift_codes = {max(result['shift'] for result in results):.2f}")

    nominal = [value for _, _, duties in points.values() for value in duties.values()]
    spreads = [quadrature.spread([result["duty"][phase] for result in results if result["n"] == n])
               for n in points for phase in quadrature.PHASES]
    print(f"duty_nominal_min_pct = {100 * min(nominal):.2f}")
    print(f"duty_nominal_max_pct = {100 * max(nominal):.2f}")
    print(f"duty_sigma_pct = {100 * max(spreads):.3f}")
    summary = quadrature.figures(results)
    print(f"spacing_untrimmed_ps = {summary['spacing_untrimmed'] / PS:.3f}")
    print(f"spacing_trimmed_ps = {summary['spacing_trimmed'] / PS:.3f}")
    print(f"duty_min_pct = {100 * summary['duty_min']:.2f}")
    print(f"duty_max_pct = {100 * summary['duty_max']:.2f}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    root = ngspice.prepare(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma = float(os.environ["SIGNOFF_MISMATCH_SIGMA"])
    print(f"seeds = {len(SEEDS)}")

    # lock points and the comparator on the nominal cells
    with ThreadPoolExecutor(WORKERS) as pool:
        bands = Bands(ngspice.prepare(root / "bands"), header, netlist, vdd)
        jobs = {n: pool.submit(lock_point, ngspice.prepare(root / f"lock_n{n}"), header, netlist, n, vdd, bands)
                for n in PROGRAM}
        check = pool.submit(comparator_check, ngspice.prepare(root / "comparator"), header, netlist, vdd)
        points = {n: job.result() for n, job in jobs.items()}
        comparator = check.result()
    locked = cpu_seconds()
    print(f"lock_cpu_s = {locked:.0f}")

    text = Path(netlist).read_text()
    tasks = []
    for seed in SEEDS:
        cells, count = with_mismatch(text, seed, sigma)
        path = root / f"cells_seed{seed}.spice"
        path.write_text(cells)
        for n, (band, vctrl, _) in points.items():
            tasks.append((seed, n, band, vctrl, 1 / (n * FREF), root, header, str(path), vdd))
    # every transient first and then every sample's decisions, so that each part's CPU can be told apart
    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(transient, tasks))
    print(f"edges_cpu_s = {cpu_seconds() - locked:.0f}")
    transients = cpu_seconds()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(case, samples))
    print(f"decisions_cpu_s = {cpu_seconds() - transients:.0f}")

    report(results, points, comparator, vdd, count)
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasureError, BenchError) as error:
        print(f"buffers: {error}", file=sys.stderr)
        sys.exit(1)
