#!/usr/bin/env python3
"""Buffers bench: spacing and duty of the four clocks over mismatch seeds, and the trim search
in both chop states."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spicerun import ngspice  # noqa: E402
from measure import edges, quadrature  # noqa: E402

FREF = 250e6
PS = 1e-12
PROGRAM = {12: {"p4": 0, "s1": 0, "s0": 0}, 18: {"p4": 1, "s1": 1, "s0": 0}}
SEEDS = (11, 23, 37, 41, 53, 67, 79, 97)
WORKERS = int(os.environ.get("BUFFERS_WORKERS", "2"))
MISMATCHED = ("ring", "bandcap", "quadbuf", "qdet", "comparator")

WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
# comparator decks stay at 2 ps, because 22 of their 292 decisions at tt changed at 3 ps
STEP = 2e-12
# ring and buffer decks take a longer step by process. Against 2 ps, the spacings moved by at
# most 0.08 ps at 3 ps (tt and ss) and 0.17 ps at 2.5 ps (ff) over every seed and N, where a trim
# step is 0.57 ps at tt, 0.74 ps at ss and 0.33 ps at ff. 4 ps at tt and 3 ps at ff lost the time
# step, so a deck that stops is rerun at 2 ps.
RING_STEPS = {"ss": 3e-12, "tt": 3e-12, "ff": 2.5e-12}
RING_STEP = RING_STEPS.get(os.environ.get("SIGNOFF_PROCESS", "ff"), min(RING_STEPS.values()))
# the ring is started from en with vctrl preset, and runs steadily after about 0.4 ns
START = 0.5e-9
SETTLE = 0.12e-9
# each code adds one thermometer unit, so no trim element turns off during a run and no
# floating capacitor plate is left to settle
CODES = (16, 32, 48)
CENTRE = 32
TOP = 63
LEVELS = 3
LEVEL_TIME = 0.8e-9
LEVEL_SETTLE = 0.3e-9
CLOCK_RISE = 0.15e-9
DECISION_READ = 0.45e-9
# the time points up to the read are the same as with a later stop
DECISION_STOP = 0.46e-9
WAVES = ["v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)", "v(prescaled)", "v(vp)", "v(vn)",
         "v(xqdet.drive_iq)", "v(xqdet.drive_ibqb)", "v(xqdet.drive_qib)", "v(xqdet.drive_qbi)"]


class BenchError(Exception):
    pass


# per-seed netlists

def blocks(text):
    """(name, lines) of each subcircuit in a cells file, and (None, lines) between them."""
    found, lines, name = [], [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if lines:
                found.append((name, lines))
            name, lines = words[1], [line]
        elif words and words[0].lower() == ".ends":
            found.append((name, lines + [line]))
            name, lines = None, []
        else:
            lines.append(line)
    if lines:
        found.append((name, lines))
    return found


def offset(draw, line, sigma):
    fins = re.search(r"\bnfin=(\d+)\b", line)
    length = re.search(r"\bl=([\d.]+)n\b", line)
    if not fins or not length:
        raise BenchError(f"no nfin or l on a transistor: {line.strip()}")
    return draw.normal(0.0, sigma / math.sqrt(int(fins.group(1)) * float(length.group(1)) / 20))


def transistor(line):
    return line[:1] in ("N", "n") and len(line.split()) > 5


def with_mismatch(text, seed, sigma):
    """The cells with a threshold offset on every transistor of the mismatched blocks. Each band
    capacitor of the ring gets its own copy of bandcap, so that no two share an offset."""
    draw = np.random.default_rng(seed)
    parsed = blocks(text)
    bandcap = next((lines for name, lines in parsed if name == "bandcap"), None)
    written, out = set(), []
    for name, lines in parsed:
        if name is not None and name in written:
            continue
        written.add(name)
        if name not in MISMATCHED or name == "bandcap":
            out += lines
            continue
        body = []
        for line in lines:
            words = line.split()
            if transistor(line):
                line = f"{line} delvtrand={offset(draw, line, sigma):.6e}"
            elif name == "ring" and words and words[0][:1] in "Xx" and "bandcap" in words:
                if bandcap is None:
                    raise BenchError("the ring uses bandcap, which the cells do not define")
                own = f"bandcap_{words[0][1:].lower()}"
                # the switch's fins are a parameter of the instance, written out here so that the
                # offset can scale with them
                fins = re.search(r"\bfins=(\d+)\b", line) or re.search(r"\bfins=(\d+)\b", bandcap[0])
                copy = [bandcap[0].replace("bandcap", own, 1)]
                for part in bandcap[1:]:
                    if transistor(part):
                        if fins:
                            part = part.replace("nfin={fins}", f"nfin={fins.group(1)}")
                        part = f"{part} delvtrand={offset(draw, part, sigma):.6e}"
                    copy.append(part)
                out += copy
                line = " ".join(own if word == "bandcap" else word for word in words)
            body.append(line)
        out += body
    count = sum("delvtrand=" in line for line in out)
    if count == 0:
        raise BenchError("no transistor took a threshold offset")
    return "\n".join(out) + "\n", count


# stimulus

def source(name, node, value):
    return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} 1k\nC{name} {node} 0 {{0.15f*wire}}"


def level(bit, code):
    return "{vdd}" if code >> bit & 1 else "0"


def trim_sources(schedule, edge=20 * PS):
    """Trim bits through 1 kohm, stepping through (time, code) pairs."""
    lines = []
    for bit in range(6):
        points = [f"0 {level(bit, schedule[0][1])}"]
        for (_, before), (at, after) in zip(schedule[:-1], schedule[1:]):
            points += [f"{at:.6e} {level(bit, before)}", f"{at + edge:.6e} {level(bit, after)}"]
        lines.append(f"Vtrim{bit} trim{bit}_src 0 PWL({' '.join(points)})\n"
                     f"Rtrim{bit} trim{bit}_src trim{bit} 1k\nCtrim{bit} trim{bit} 0 {{0.15f*wire}}")
    return lines


def run_ring(folder, name, title, header, netlist, body, stop, saves):
    def text(step):
        return ngspice.deck(title, header, netlist, body, f".tran 1p {stop:.4e} 0 {step:.1e} uic",
                            saves, f"{name}.txt", top=False)
    try:
        return ngspice.run(folder, name, text(RING_STEP), f"{name}.txt")
    except ngspice.SimulationError as error:
        print(f"buffers: {error}, repeated with a {STEP / PS:g} ps step")
        return ngspice.run(folder, name, text(STEP), f"{name}.txt")


def ring_and_buffers(band, vctrl_line):
    lines = ["Vvdd vdd 0 {vdd}", vctrl_line, "Rctrl vctrl_src vctrl 1k", "Cctrl vctrl 0 100f",
             "Ven en_src 0 PWL(0 0 20p 0 40p {vdd})", "Ren en_src en 1k", "Cen en 0 {0.15f*wire}",
             source("qen", "qen", "{vdd}")]
    lines += [source(f"band{bit}", f"band{bit}", level(bit, band)) for bit in range(4)]
    lines += ["xring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
              "xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2 trim3 trim4 trim5 qen "
              "ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf",
              "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
              *[f"Cw{net} {net} 0 {{0.15f*wire}}" for net in
                ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7")],
              "Cwck_div ck_div 0 {0.3f*wire}"]
    return lines


# lock point

def frequency_deck(band, voltages):
    """The nominal ring and buffers at one band, vctrl stepped through the given levels."""
    points = []
    for index, voltage in enumerate(voltages):
        start = index * LEVEL_TIME
        points += [f"{start + (20 * PS if index else 0):.6e} {voltage:.5f}", f"{start + LEVEL_TIME:.6e} {voltage:.5f}"]
    body = ring_and_buffers(band, f"Vctrl vctrl_src 0 PWL({' '.join(points)})")
    body += trim_sources([(0, CENTRE)])
    body.append(f".ic v(vctrl)={voltages[0]:.5f}")
    return "\n".join(body), len(voltages) * LEVEL_TIME


def frequencies(folder, header, netlist, name, band, voltages, vdd):
    body, stop = frequency_deck(band, voltages)
    saves = [f"v(ck_{phase})" for phase in quadrature.PHASES]
    wave = run_ring(folder, name, name, header, netlist, body, stop, saves)
    # the four phases' rising edges together, a quarter period apart
    rising = np.sort(np.concatenate([edges.crossings(wave["time"], wave[save], vdd / 2) for save in saves]))
    found = []
    for index in range(len(voltages)):
        inside = rising[(rising > index * LEVEL_TIME + LEVEL_SETTLE) & (rising < (index + 1) * LEVEL_TIME)]
        found.append(1 / (4 * edges.period(inside)))
    return found


def lock_point(folder, header, netlist, n, vdd):
    """Band search at the window's middle as the sequencer does it, then vctrl from three levels."""
    target = n * FREF
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    middle = (low + high) / 2
    band = 0
    tried = {}
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        tried[trial] = frequencies(folder, header, netlist, f"n{n}_band{trial}", trial, [middle], vdd)[0]
        if tried[trial] <= target:
            band = trial
    if band not in tried:
        tried[band] = frequencies(folder, header, netlist, f"n{n}_band{band}", band, [middle], vdd)[0]
    if band < 15 and band + 1 in tried and abs(tried[band + 1] - target) < abs(tried[band] - target):
        band += 1

    # the gain is negative, so the fastest point is at the window's low end
    voltages = list(np.linspace(low, high, LEVELS))
    seen = []
    for attempt in (band, band + 1, band - 1):
        if not 0 <= attempt <= 15:
            continue
        found = frequencies(folder, header, netlist, f"n{n}_fit{attempt}", attempt, voltages, vdd)
        seen.append(f"band {attempt} {found[0] / 1e9:.3f} to {found[-1] / 1e9:.3f} GHz")
        fit = np.polyfit(voltages, found, 2)
        grid = np.linspace(low, high, 2001)
        error = np.polyval(fit, grid) - target
        hits = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if len(hits):
            return attempt, float(grid[hits[0]]), found
    raise BenchError(f"no band reaches {target / 1e9:.2f} GHz inside the window ({', '.join(seen)})")


# edges at three codes

def edge_deck(n, band, vctrl, period):
    hold = SETTLE + 2.3 * period
    schedule = [(0.0, CODES[0])] + [(START + index * hold, code) for index, code in enumerate(CODES[1:], start=1)]
    windows = [(START + SETTLE if index == 0 else at + SETTLE, START + (index + 1) * hold)
               for index, (at, _) in enumerate(schedule)]
    body = ring_and_buffers(band, f"Vctrl vctrl_src 0 {vctrl:.5f}")
    body += trim_sources(schedule)
    body += [source(name, name, level(0, value)) for name, value in PROGRAM[n].items()]
    body += ["Vrst rst_src 0 PWL(0 {vdd} 0.3n {vdd} 0.33n 0)", "Rrst rst_src rst 1k", "Crst rst 0 {0.15f*wire}",
             "xprescaler ck_div mc prescaled vdd 0 prescaler",
             "xcounters prescaled p4 s0 s1 rst mc div vdd 0 counters",
             "xqdet ck_i ck_q ck_ib ck_qb qen vp vn vdd 0 qdet",
             "Cldiv div 0 1f",
             *[f"Cw{net} {net} 0 {{0.15f*wire}}" for net in ("mc", "prescaled", "vp", "vn")],
             f".ic v(vctrl)={vctrl:.5f}"]
    return "\n".join(body), windows, windows[-1][1]


def measure_edges(wave, windows, vdd):
    rising, falling = {}, {}
    for phase in quadrature.PHASES:
        rising[phase] = edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2)
        falling[phase] = edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2, rising=False)
    if len(edges.crossings(wave["time"], wave["v(prescaled)"], vdd / 2)) < 2:
        raise BenchError("the prescaler did not switch on ck_div")
    found = {}
    for code, (start, stop) in zip(CODES, windows):
        inside = rising["i"][(rising["i"] >= start) & (rising["i"] <= stop)]
        if len(inside) < 2:
            raise BenchError(f"fewer than two rising edges of ck_i at code {code}")
        means = {cell: edges.time_mean(wave["time"], wave[f"v(xqdet.drive_{cell})"], inside[0], inside[-1])
                 for cell in ("iq", "ibqb", "qib", "qbi")}
        # ripple of the filter output over the window's last period, less its drift
        span = (wave["time"] >= inside[-2]) & (wave["time"] <= inside[-1])
        difference = wave["v(vp)"][span] - wave["v(vn)"][span]
        drift = np.polyval(np.polyfit(wave["time"][span], difference, 1), wave["time"][span])
        found[code] = {
            "ripple": float(np.ptp(difference - drift)),
            "spacing": quadrature.spacings(rising, start, stop),
            "duty": quadrature.duties(rising, falling, start, stop),
            "vp": (means["iq"] + means["ibqb"]) / 2,
            "vn": (means["qib"] + means["qbi"]) / 2,
            "period": float(np.mean(np.diff(inside))),
        }
    return found


def bracket(code):
    """The two measured codes that a code is interpolated (or extrapolated) between."""
    return (CODES[0], CODES[1]) if code <= CODES[1] else (CODES[1], CODES[2])


def at_code(found, code, pick):
    first, second = bracket(code)
    return quadrature.at_code(first, pick(found[first]), second, pick(found[second]), code)


# comparator decisions

def comparator_deck(cases):
    """One comparator per (inputs, chop) case, each fed through a copy of the detector's two-pole
    filter preset by .ic to its level; all decide on one clock edge. Every copy carries the same
    offsets, because the per-seed netlist fixes them in the subcircuit."""
    body = ["Vvdd vdd 0 {vdd}"]
    presets = []
    for index, (vp, vn, chop) in enumerate(cases):
        # each comparator has its own clock driver, so that its edge does not change with the number of cases
        body += [f"Vclk{index} clk_src{index} 0 PWL(0 0 {CLOCK_RISE:.4e} 0 {CLOCK_RISE + 30 * PS:.4e} {{vdd}})",
                 f"Rclk{index} clk_src{index} clk{index} 100", f"Cclk{index} clk{index} 0 {{0.6f*wire}}"]
        for side, value in (("p", vp), ("n", vn)):
            body += [f"V{side}{index} {side}src{index} 0 {value:.6f}",
                     f"R{side}set{index} {side}src{index} {side}mid{index} {{20k*rscale}}",
                     f"C{side}mid{index} {side}mid{index} 0 {{160f*cscale}}",
                     f"R{side}out{index} {side}mid{index} {side}in{index} {{40k*rscale}}",
                     f"C{side}out{index} {side}in{index} 0 {{40f*cscale}}"]
            presets += [f"v({side}mid{index})={value:.6f}", f"v({side}in{index})={value:.6f}"]
        body += [source(f"chop{index}", f"chop{index}", "{vdd}" if chop else "0"),
                 f"xcomparator{index} pin{index} nin{index} clk{index} chop{index} q{index} vdd 0 comparator",
                 f"Cq{index} q{index} 0 1f"]
    body.append(f".ic {' '.join(presets)}")
    return "\n".join(body)


def decide(folder, header, netlist, name, cases, vdd):
    text = ngspice.deck(name, header, netlist, comparator_deck(cases),
                        f".tran 1p {DECISION_STOP:.4e} 0 {STEP:.1e} uic",
                        [f"v(q{index})" for index in range(len(cases))], f"{name}.txt", top=False)
    wave = ngspice.run(folder, name, text, f"{name}.txt")
    decisions = []
    for index in range(len(cases)):
        value = float(np.interp(DECISION_READ, wave["time"], wave[f"v(q{index})"]))
        if vdd * 0.2 < value < vdd * 0.8:
            raise BenchError(f"{name}: comparator {index} reads {value:.3f} V, no decision")
        decisions.append(int(value > vdd / 2))
    return decisions


def inputs(found, code):
    return at_code(found, code, lambda entry: entry["vp"]), at_code(found, code, lambda entry: entry["vn"])


def search(folder, header, netlist, name, found, sign, vdd):
    """Six-bit successive approximation in both chop states side by side, as the sequencer runs it."""
    codes = [0, 0]
    for bit in range(5, -1, -1):
        trials = [code | 1 << bit for code in codes]
        cases = [(*inputs(found, trial), chop) for chop, trial in enumerate(trials)]
        decisions = decide(folder, header, netlist, f"{name}_bit{bit}", cases, vdd)
        for chop, decision in enumerate(decisions):
            if decision == sign:
                codes[chop] = trials[chop]
    return codes


def confirm(folder, header, netlist, name, found, codes, sign, vdd):
    """Decisions at each chop state's code and one step either side: more, more, less."""
    cases, rows = [], []
    for chop, code in enumerate(codes):
        row = [value for value in (code - 1, code, code + 1) if 0 <= value <= TOP]
        rows.append(row)
        cases += [(*inputs(found, value), chop) for value in row]
    decisions = decide(folder, header, netlist, f"{name}_confirm", cases, vdd)
    wrong = 0
    for chop, row in enumerate(rows):
        asks = [int(decision == sign) for decision in decisions[:len(row)]]
        decisions = decisions[len(row):]
        expected = [int(value <= codes[chop]) for value in row]
        wrong += sum(a != b for a, b in zip(asks, expected))
    return wrong


# one seed at one N

def case(task):
    seed, n, band, vctrl, period, root, header, netlist, sign, vdd = task
    folder = ngspice.prepare(Path(root) / f"seed{seed}_n{n}")
    body, windows, stop = edge_deck(n, band, vctrl, period)
    wave = run_ring(folder, "edges", f"edges seed {seed} n {n}", header, netlist, body, stop, WAVES)
    found = measure_edges(wave, windows, vdd)

    # detector null from two codes, then the search and its confirmation
    first, second = bracket(CENTRE)
    difference = {code: found[code]["vp"] - found[code]["vn"] for code in CODES}
    null = quadrature.null(first, difference[first], second, difference[second])
    first, second = bracket(null)
    null = quadrature.null(first, difference[first], second, difference[second])
    codes = search(folder, header, netlist, "search", found, sign, vdd)
    wrong = confirm(folder, header, netlist, "search", found, codes, sign, vdd)
    code = quadrature.chop_mean(*codes)

    trimmed = {pair: at_code(found, code, lambda entry, pair=pair: entry["spacing"][pair])
               for pair in ("i_q", "ib_qb", "q_ib", "qb_i")}
    return {"seed": seed, "n": n, "untrimmed": found[CENTRE]["spacing"], "duty": found[CENTRE]["duty"],
            "trimmed": trimmed, "codes": codes, "ripple": found[CENTRE]["ripple"],
            "common": (found[CENTRE]["vp"] + found[CENTRE]["vn"]) / 2, "code": code, "null": null, "wrong": wrong,
            "gain_ps": (found[CODES[2]]["spacing"]["i_q"] - found[CODES[0]]["spacing"]["i_q"])
            / (CODES[2] - CODES[0]) / PS}


def comparator_sign(folder, header, netlist, vdd):
    """Polarity of q with the nominal cells: 1 when q is high for inputs of a code below the null,
    from a differential input of 20 mV either way, in both chop states."""
    common = 0.22 * vdd
    cases = [(common - 0.01, common + 0.01, 0), (common + 0.01, common - 0.01, 0),
             (common - 0.01, common + 0.01, 1), (common + 0.01, common - 0.01, 1)]
    decisions = decide(folder, header, netlist, "sign", cases, vdd)
    if decisions[0] == decisions[1] or decisions[2] == decisions[3] or decisions[:2] != decisions[2:]:
        raise BenchError(f"the comparator does not turn with its input in both chop states: {decisions}")
    # vp below vn is a code below the null, where Q is early
    return decisions[0]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    sys.stdout.reconfigure(line_buffering=True)
    root = ngspice.prepare(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma = float(os.environ["SIGNOFF_MISMATCH_SIGMA"])

    # lock points and polarity on the nominal cells
    points = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {n: pool.submit(lock_point, ngspice.prepare(root / f"lock_n{n}"), header, netlist, n, vdd)
                for n in PROGRAM}
        polarity = pool.submit(comparator_sign, ngspice.prepare(root / "sign"), header, netlist, vdd)
        for n, job in jobs.items():
            points[n] = job.result()
        sign = polarity.result()
    for n, (band, vctrl, found) in points.items():
        print(f"n{n}_band = {band}")
        print(f"n{n}_vctrl_v = {vctrl:.4f}")
    print(f"comparator_sign = {1 if sign else -1}")
    print(f"lock_cpu_s = {cpu_seconds():.0f}")

    # per-seed netlists
    text = Path(netlist).read_text()
    tasks = []
    for seed in SEEDS:
        cells, count = with_mismatch(text, seed, sigma)
        path = root / f"cells_seed{seed}.spice"
        path.write_text(cells)
        for n, (band, vctrl, _) in points.items():
            tasks.append((seed, n, band, vctrl, 1 / (n * FREF), root, header, str(path), sign, vdd))
    print(f"mismatched_transistors = {count}")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(case, tasks))

    for result in results:
        tag = f"n{result['n']}_seed{result['seed']}"
        print(f"{tag}_code_straight = {result['codes'][0]}")
        print(f"{tag}_code_swapped = {result['codes'][1]}")
        print(f"{tag}_code = {result['code']}")
        print(f"{tag}_null = {result['null']:.2f}")
        print(f"{tag}_confirm_wrong = {result['wrong']}")
        print(f"{tag}_i_q_ps = {result['trimmed']['i_q'] / PS:.3f}")
        print(f"{tag}_ib_qb_ps = {result['trimmed']['ib_qb'] / PS:.3f}")

    summary = quadrature.figures(results)
    every_pair = [value for result in results for value in result["trimmed"].values()]
    straight = [result["codes"][0] for result in results]
    swapped = [result["codes"][1] for result in results]
    means = [result["code"] for result in results]
    for n in PROGRAM:
        print(f"n{n}_ripple_uv = {1e6 * max(result['ripple'] for result in results if result['n'] == n):.1f}")
        print(f"n{n}_common_mode_v = {np.mean([result['common'] for result in results if result['n'] == n]):.4f}")
    print(f"trim_gain_ps = {np.mean([result['gain_ps'] for result in results]):.3f}")
    print(f"code_straight_min = {min(straight)}")
    print(f"code_straight_max = {max(straight)}")
    print(f"code_swapped_min = {min(swapped)}")
    print(f"code_swapped_max = {max(swapped)}")
    print(f"code_min = {min(means)}")
    print(f"code_max = {max(means)}")
    print(f"code_at_end = {sum(code in (0, TOP) for code in straight + swapped)}")
    print(f"confirm_wrong = {sum(result['wrong'] for result in results)}")
    print(f"spacing_all_pairs_ps = {abs(quadrature.worst(every_pair)) / PS:.3f}")
    print(f"spacing_untrimmed_ps = {summary['spacing_untrimmed'] / PS:.3f}")
    print(f"spacing_trimmed_ps = {summary['spacing_trimmed'] / PS:.3f}")
    print(f"duty_min_pct = {100 * summary['duty_min']:.2f}")
    print(f"duty_max_pct = {100 * summary['duty_max']:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasureError, BenchError) as error:
        print(f"buffers: {error}", file=sys.stderr)
        sys.exit(1)
