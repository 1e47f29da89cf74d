#!/usr/bin/env python3
"""Quadrature buffers, detector and comparator in their cells, measured as the real-number models use them."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import edges, quadrature  # noqa: E402
from spicerun import codes, ngspice  # noqa: E402

PS = 1e-12
FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
DELAY = 50 * PS

# buffers
# (trim_iq, trim_i, trim_q) of each window: code 0, then every line of one bank switched at a time
WINDOWS = ((0, 0, 0), (-64, -64, -64), (63, -64, -64), (63, 63, -64), (63, 63, 63))
# each trim's step: the windows before and after its switch, and the skew that it moves
STEPS = (("quadbuf_step_iq_s", 1, 2, "iq"), ("quadbuf_step_i_s", 2, 3, "i_pair"), ("quadbuf_step_q_s", 3, 4, "q_pair"))
SPAN_STEPS = 127
# at 4.5 GHz the ring's taps swing from ground to its starved supply, about vdd/2 at every corner, with
# 20-80 % edges of 21 to 23 ps; the ramp below has the same 20-80 % time
TAP_RAMP = 36 * PS
TAP_RESISTANCE = 100
START_PERIODS = 3
WINDOW_PERIODS = 3
BUFFER_STEP = 2 * PS
LINE_EDGE = 20 * PS

# detector
# (qsel, (Q, Ib, Qb) delays against ideal) of each gain case
ERROR = 5 * PS
GAIN_CASES = ((0, (-ERROR, 0.0, -ERROR)), (0, (ERROR, 0.0, ERROR)),
              (1, (0.0, -ERROR, 0.0)), (1, (0.0, ERROR, 0.0)))
GAIN_PERIODS = 10
AVERAGED_PERIODS = 4
POLE_CASE = (0, (2 * ERROR, 0.0, 2 * ERROR))
POLE_PERIODS = 64
CLOCK_RESISTANCE = 100
DETECTOR_STEP = 2 * PS
SKIPPED_PERIODS = 2
# the fit may leave this share of the largest step unexplained
FIT_RESIDUAL = 0.01

# comparator
OFFSET_CODE = 32
COMPARATOR_CASES = ((0, 0), (0, 1), (OFFSET_CODE, 0), (OFFSET_CODE, 1))
SPAN = 48e-3
BISECTIONS = 11
CLOCK_RISE = 0.15e-9
DECISION_READ = 0.45e-9
DECISION_STOP = 0.5e-9
DECISION_STEP = 2 * PS

NAMES = ("quadbuf_iq_skew_s", "quadbuf_i_pair_skew_s", "quadbuf_q_pair_skew_s", "quadbuf_step_iq_s",
         "quadbuf_step_i_s", "quadbuf_step_q_s", "qdet_gain_v_per_s", "qdet_offset_v", "qdet_tau1_s",
         "qdet_tau2_s", "comparator_offset_v", "comparator_step_v")


class CharacterisationError(Exception):
    pass


# buffer figures

def intervals(errors):
    """Errors of a, b, c and d against a quarter period, from the spacing errors of the four pairs."""
    missing = [pair for pair in ("i_q", "q_ib", "ib_qb", "qb_i") if pair not in errors]
    if missing:
        raise CharacterisationError(f"no spacing error for {', '.join(missing)}")
    found = [float(errors[pair]) for pair in ("i_q", "q_ib", "ib_qb", "qb_i")]
    if not all(math.isfinite(value) for value in found):
        raise CharacterisationError("a spacing error is not a finite number")
    return found


def skews(errors):
    """I/Q skew and the skews of the I and Q pairs, as the model places its edges."""
    a, b, c, d = intervals(errors)
    return {"iq": (a + c - b - d) / 4, "i_pair": (a + b - c - d) / 2, "q_pair": (b + c - d - a) / 2}


def pairing(errors, qsel):
    """P - N, the p side's interval sum less the n side's, at a detector pairing."""
    a, b, c, d = intervals(errors)
    sums = {0: (a + c) - (b + d), 1: (a + b) - (c + d), 2: (b + c) - (d + a), 3: 0.0}
    if qsel not in sums:
        raise CharacterisationError(f"no pairing at qsel {qsel}")
    return sums[qsel]


def buffer_figures(windows):
    """Skews at code 0 and each trim's step from the spacing errors of every window, in WINDOWS order."""
    if len(windows) != len(WINDOWS):
        raise CharacterisationError(f"{len(windows)} windows where the schedule has {len(WINDOWS)}")
    found = [skews(errors) for errors in windows]
    figures = {f"quadbuf_{kind}_skew_s": found[0][kind] for kind in ("iq", "i_pair", "q_pair")}
    for name, before, after, kind in STEPS:
        step = (found[after][kind] - found[before][kind]) / SPAN_STEPS
        if not step > 0:
            raise CharacterisationError(f"{name} is {step / PS:+.4f} ps: a higher code must delay its edges")
        figures[name] = step
    return figures


def rise_time(time, value, low, high, start, stop):
    """Mean time from low to high over the rising edges that start inside [start, stop]."""
    lows = edges.crossings(time, value, low)
    highs = edges.crossings(time, value, high)
    spans = []
    for edge in lows[(lows >= start) & (lows <= stop)]:
        following = highs[highs > edge]
        if len(following):
            spans.append(following[0] - edge)
    if not spans:
        raise CharacterisationError("no whole rising edge inside the window")
    return float(np.mean(spans))


# detector figures

def window_means(time, value, start, period, count):
    """Mean of a waveform over each of count whole periods from start, and the start of each."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    stop = start + count * period
    if count < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise CharacterisationError("the periods to average lie outside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    bounds = start + period * np.arange(count + 1)
    at_bounds = np.interp(bounds, time, integral)
    return bounds[:-1], np.diff(at_bounds) / period


def _basis(times, taus):
    return np.column_stack([np.ones_like(times)] + [np.exp(-(times - times[0]) / tau) for tau in taus])


def _misfit(times, series, taus):
    basis = _basis(times, taus)
    finals, residual = [], []
    for values in series:
        weights = np.linalg.lstsq(basis, values, rcond=None)[0]
        finals.append(float(weights[0]))
        residual.append(values - basis @ weights)
    return np.concatenate(residual), finals


def two_poles(times, series, lag=None):
    """Time constants shared by several two-pole settling waveforms, and each one's final value.

    Each waveform, sampled at equal steps, is a constant plus two decaying exponentials. A linear
    recurrence over the samples (Prony) gives the two poles, which a few Gauss-Newton steps on the
    logarithms of the time constants then refine. Returns (slow, fast, finals, rms residual).
    """
    times = np.asarray(times, float)
    series = [np.asarray(values, float) for values in series]
    if not series or any(values.shape != times.shape for values in series):
        raise CharacterisationError("every waveform needs one value per sample time")
    steps = np.diff(times)
    if len(times) < 12 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise CharacterisationError("two poles need at least 12 samples at equal steps")
    lag = lag or max(1, len(times) // 10)
    count = len(times) - 2 * lag
    if count < 4:
        raise CharacterisationError("too few samples for the lag")

    # recurrence y[k + 2 lag] = a1 y[k + lag] + a2 y[k] + c, one c per waveform
    rows, targets = [], []
    for index, values in enumerate(series):
        block = np.zeros((count, 2 + len(series)))
        block[:, 0] = values[lag:lag + count]
        block[:, 1] = values[:count]
        block[:, 2 + index] = 1.0
        rows.append(block)
        targets.append(values[2 * lag:])
    solution = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)[0]
    first, second = solution[:2]
    discriminant = first * first + 4 * second
    if discriminant <= 0:
        raise CharacterisationError("the waveforms ring: no two real poles")
    roots = (first + np.array([1.0, -1.0]) * math.sqrt(discriminant)) / 2
    if not np.all((roots > 0) & (roots < 1)):
        raise CharacterisationError(f"poles {roots} do not both decay")
    logs = np.log(-lag * steps[0] / np.log(roots))

    # refinement
    for _ in range(20):
        residual, _ = _misfit(times, series, np.exp(logs))
        jacobian = np.empty((len(residual), 2))
        for column in range(2):
            nudged = logs.copy()
            nudged[column] += 1e-6
            jacobian[:, column] = (_misfit(times, series, np.exp(nudged))[0] - residual) / 1e-6
        change = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        logs = logs + np.clip(change, -0.5, 0.5)
        if np.max(np.abs(change)) < 1e-9:
            break
    slow, fast = sorted(np.exp(logs), reverse=True)
    if not 0 < fast < slow or not math.isfinite(slow):
        raise CharacterisationError("the fit found no two distinct time constants")
    residual, finals = _misfit(times, series, (slow, fast))
    return float(slow), float(fast), finals, float(np.sqrt(np.mean(residual ** 2)))


def line(inputs, outputs):
    """Slope and intercept of a least-squares line."""
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    if inputs.shape != outputs.shape or len(np.unique(inputs)) < 2:
        raise CharacterisationError("a line needs at least two distinct inputs, each with one output")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
        raise CharacterisationError("a line needs finite values")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return float(slope), float(intercept)


# comparator figures

def search(decide, cases, low, high, steps):
    """Threshold of vp - vn in each case by bisection.

    decide(cases, levels) returns one decision per case, 1 when q is high. Every case must give 0 at low and
    1 at high, as the model's comparator does with its inputs in either chop state.
    """
    cases = list(cases)
    count = len(cases)
    ends = decide(cases + cases, [low] * count + [high] * count)
    if list(ends) != [0] * count + [1] * count:
        raise CharacterisationError(f"decisions {list(ends)} at {low:+.4f} V and {high:+.4f} V in cases "
                                    f"{cases} do not turn from 0 to 1")
    lows = np.full(count, float(low))
    highs = np.full(count, float(high))
    for _ in range(steps):
        middles = (lows + highs) / 2
        decisions = np.asarray(decide(cases, list(middles)))
        highs = np.where(decisions == 1, middles, highs)
        lows = np.where(decisions == 1, lows, middles)
    return list((lows + highs) / 2)


def comparator_figures(thresholds):
    """Offset and step of the model from the thresholds of vp - vn at each (offset code, chop) case.

    The model decides vp - vn + offset - code * step > 0 with chop low and the same with offset and step of
    the other sign with chop high, so a part common to both chop states has no place in it and is left out.
    """
    missing = [case for case in COMPARATOR_CASES if case not in thresholds]
    if missing:
        raise CharacterisationError(f"no comparator threshold at (code, chop) {missing}")
    if not all(math.isfinite(thresholds[case]) for case in COMPARATOR_CASES):
        raise CharacterisationError("a comparator threshold is not a finite number")
    split = {code: thresholds[(code, 0)] - thresholds[(code, 1)] for code in (0, OFFSET_CODE)}
    step = (split[OFFSET_CODE] - split[0]) / (2 * OFFSET_CODE)
    if not step > 0:
        raise CharacterisationError(f"the offset code moves the threshold by {1e3 * step:+.4f} mV a step: "
                                    "a positive code must make q = 1 less likely")
    return {"comparator_offset_v": float(-split[0] / 2), "comparator_step_v": float(step)}


# decks

def source(name, node, value, resistance="1k"):
    return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} {resistance}\nC{name} {node} 0 {{0.15f*wire}}"


def clock(name, node, high, delay, ramp, resistance, inverted=False):
    """A 50 % clock at FREQUENCY whose first crossing of half its swing lies at delay + ramp / 2."""
    low, high = (high, "0") if inverted else ("0", high)
    return source(name, node, f"PULSE({low} {high} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                              f"{PERIOD / 2 - ramp:.6e} {PERIOD:.6e})", resistance)


def trim_sources(schedule):
    """One PWL source a quadbuf trim line, stepping at each (time, codes) of the schedule."""
    return [source(name, name, pwl) for name, pwl in codes.trim_pwl(schedule, LINE_EDGE)]


def code_windows():
    """Time at which each window's codes are applied and the span in which its edges are measured.

    Codes change half a period before a whole period of the taps, and a whole period passes before the
    edges count.
    """
    bounds = [DELAY + (START_PERIODS + index * WINDOW_PERIODS) * PERIOD - PERIOD / 2
              for index in range(len(WINDOWS) + 1)]
    schedule = [(0.0 if index == 0 else bounds[index], window) for index, window in enumerate(WINDOWS)]
    spans = [(bounds[index] + PERIOD, bounds[index + 1]) for index in range(len(WINDOWS))]
    return schedule, spans


def buffer_deck():
    schedule, spans = code_windows()
    body = ["Vvdd vdd 0 {vdd}", source("qen", "qen", "{vdd}")]
    for tap in range(8):
        body.append(clock(f"p{tap}", f"ph{tap}", "{vdd/2}", DELAY + (tap % 4) * PERIOD / 8, TAP_RAMP,
                          TAP_RESISTANCE, inverted=tap >= 4))
    body += trim_sources(schedule)
    body += [f"xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {' '.join(codes.all_trim_lines())} qen "
             "ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf",
             "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
             "xqdet ck_i ck_q ck_ib ck_qb qen 0 0 vp vn vdd 0 qdet",
             "Cvp vp 0 {0.15f*wire}", "Cvn vn 0 {0.15f*wire}",
             # the prescaler's clock gates, as the dummy taps carry them
             "Ngpdiv vdd ck_div vdd vdd pmos_rvt l=20n nfin=5",
             "Ngndiv 0 ck_div 0 0 nmos_rvt l=20n nfin=6",
             "Cwck_div ck_div 0 {0.3f*wire}"]
    return "\n".join(body), spans, spans[-1][1] + PERIOD / 4


def detector_deck(cases, ramp, presets):
    """One detector a (qsel, delays) case, each on its own ideal clocks, with its filter preset to the
    (vp, vn) of presets."""
    body = ["Vvdd vdd 0 {vdd}", source("en", "en", "{vdd}")]
    initial = []
    for index, ((qsel, (q_delay, ib_delay, qb_delay)), (plus, minus)) in enumerate(zip(cases, presets)):
        starts = {"i": DELAY, "q": DELAY + PERIOD / 4 + q_delay, "ib": DELAY + PERIOD / 2 + ib_delay,
                  "qb": DELAY + 3 * PERIOD / 4 + qb_delay}
        for phase, start in starts.items():
            body.append(clock(f"{phase}{index}", f"{phase}{index}", "{vdd}", start, ramp, CLOCK_RESISTANCE))
        selects = ["{vdd}" if qsel >> bit & 1 else "0" for bit in range(2)]
        body += [source(f"qsel0_{index}", f"qsel0_{index}", selects[0]),
                 source(f"qsel1_{index}", f"qsel1_{index}", selects[1]),
                 f"xqdet{index} i{index} q{index} ib{index} qb{index} en qsel0_{index} qsel1_{index} "
                 f"vp{index} vn{index} vdd 0 qdet",
                 f"Cvp{index} vp{index} 0 {{0.15f*wire}}", f"Cvn{index} vn{index} 0 {{0.15f*wire}}"]
        initial += [f"v(xqdet{index}.mid_p)={plus:.6f}", f"v(xqdet{index}.mid_n)={minus:.6f}",
                    f"v(vp{index})={plus:.6f}", f"v(vn{index})={minus:.6f}"]
    body.append(f".ic {' '.join(initial)}")
    return "\n".join(body)


def comparator_deck(cases, common):
    """One comparator per (vp - vn, offset code, chop) case, each fed through a copy of the detector's output
    filter preset to its level, all deciding on one clock edge."""
    body = ["Vvdd vdd 0 {vdd}"]
    presets = []
    for index, (difference, code, chop) in enumerate(cases):
        body += [f"Vclk{index} clk_src{index} 0 PWL(0 0 {CLOCK_RISE:.4e} 0 {CLOCK_RISE + 30 * PS:.4e} {{vdd}})",
                 f"Rclk{index} clk_src{index} clk{index} 100", f"Cclk{index} clk{index} 0 {{0.6f*wire}}"]
        for side, value in (("p", common + difference / 2), ("n", common - difference / 2)):
            # the two 40 k set resistors of a side in parallel
            body += [f"V{side}{index} {side}src{index} 0 {value:.7f}",
                     f"R{side}set{index} {side}src{index} {side}mid{index} {{20k*rscale}}",
                     f"C{side}mid{index} {side}mid{index} 0 {{160f*cscale}}",
                     f"R{side}out{index} {side}mid{index} {side}in{index} {{40k*rscale}}",
                     f"C{side}out{index} {side}in{index} 0 {{80f*cscale}}"]
            presets += [f"v({side}mid{index})={value:.7f}", f"v({side}in{index})={value:.7f}"]
        body += [source(f"chop{index}", f"chop{index}", "{vdd}" if chop else "0"),
                 f"xcomparator{index} pin{index} nin{index} clk{index} chop{index} "
                 f"{codes.tied(codes.offset_levels(code))} q{index} vdd 0 comparator",
                 f"Cq{index} q{index} 0 1f"]
    body.append(f".ic {' '.join(presets)}")
    return "\n".join(body)


# runs

def measure_buffers(folder, header, netlist, vdd):
    """Buffer figures, the spacing errors of every window, and the 20-80 % rise time of ck_i at code 0."""
    body, spans, stop = buffer_deck()
    saves = [f"v(ck_{phase})" for phase in quadrature.PHASES]
    text = ngspice.deck("quadrature buffers on ideal taps", header, netlist, body,
                        f".tran 1p {stop:.4e} 0 {BUFFER_STEP:.1e}", saves, "buffers.txt", top=False,
                        klu=True)
    wave = ngspice.run(folder, "buffers", text, "buffers.txt")
    rising = {phase: edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2) for phase in quadrature.PHASES}
    windows = [quadrature.spacings(rising, start, stop) for start, stop in spans]
    rise = rise_time(wave["time"], wave["v(ck_i)"], 0.2 * vdd, 0.8 * vdd, *spans[0])
    return buffer_figures(windows), windows, rise


def pin_errors(wave, index, vdd, start, stop):
    rising = {phase: edges.crossings(wave["time"], wave[f"v({phase}{index})"], vdd / 2)
              for phase in quadrature.PHASES}
    return quadrature.spacings(rising, start, stop)


def measure_gain(folder, header, netlist, vdd, rise):
    """Gain and offset at qsel 0, gain at qsel 1, and the detector's output common level.

    Once the filter has settled, the mean currents into each middle node cancel, so vp - vn settles to the
    difference of the set nodes' means. The filters start preset near that level, which leaves the set
    nodes' means off their settled values only by the switches' share of the small preset error, and a
    few periods then suffice.
    """
    ramp = rise / 0.6
    presets = []
    for qsel, (q_delay, ib_delay, qb_delay) in GAIN_CASES:
        nominal = pairing({"i_q": q_delay, "q_ib": ib_delay - q_delay, "ib_qb": qb_delay - ib_delay,
                           "qb_i": -qb_delay}, qsel)
        difference = vdd * nominal / (2 * PERIOD)
        presets.append((vdd / 4 + difference / 2, vdd / 4 - difference / 2))
    body = detector_deck(GAIN_CASES, ramp, presets)
    stop = DELAY + GAIN_PERIODS * PERIOD
    saves = []
    for index in range(len(GAIN_CASES)):
        saves += [f"v(xqdet{index}.set_{side})" for side in ("p1", "p2", "n1", "n2")]
        saves += [f"v({phase}{index})" for phase in quadrature.PHASES]
    text = ngspice.deck("quadrature detector gain on ideal clocks", header, netlist, body,
                        f".tran 1p {stop + PERIOD / 8:.6e} 0 {DETECTOR_STEP:.1e} uic", saves, "gain.txt",
                        top=False)
    wave = ngspice.run(folder, "gain", text, "gain.txt")
    time = wave["time"]

    start = stop - AVERAGED_PERIODS * PERIOD
    sums = {0: [], 1: []}
    levels = {0: [], 1: []}
    commons = []
    for index, (qsel, _) in enumerate(GAIN_CASES):
        sums[qsel].append(pairing(pin_errors(wave, index, vdd, start - PERIOD, stop), qsel))
        means = {side: window_means(time, wave[f"v(xqdet{index}.set_{side})"], start, PERIOD,
                                    AVERAGED_PERIODS)[1].mean() for side in ("p1", "p2", "n1", "n2")}
        levels[qsel].append((means["p1"] + means["p2"] - means["n1"] - means["n2"]) / 2)
        commons.append(sum(means.values()) / 4)
    gain, offset = line(sums[0], levels[0])
    gain_qsel1, offset_qsel1 = line(sums[1], levels[1])
    if not gain > 0 or not gain_qsel1 > 0:
        raise CharacterisationError(f"detector gain {gain:.4g} V/s at qsel 0 and {gain_qsel1:.4g} V/s at qsel 1: "
                                    "vp - vn must rise with P - N")
    figures = {"qdet_gain_v_per_s": gain, "qdet_offset_v": offset}
    details = {"sums": sums, "levels": levels, "gain_qsel1": gain_qsel1, "offset_qsel1": offset_qsel1,
               "common": float(np.mean(commons))}
    return figures, details


def measure_poles(folder, header, netlist, vdd, rise, common):
    """The detector's two poles, from its settling after a start with both sides at the common level."""
    body = detector_deck([POLE_CASE], rise / 0.6, [(common, common)])
    stop = DELAY + POLE_PERIODS * PERIOD
    saves = ["v(vp0)", "v(vn0)"] + [f"v({phase}0)" for phase in quadrature.PHASES]
    text = ngspice.deck("quadrature detector settling on ideal clocks", header, netlist, body,
                        f".tran 1p {stop + PERIOD / 8:.6e} 0 {DETECTOR_STEP:.1e} uic", saves, "poles.txt",
                        top=False, klu=True)
    wave = ngspice.run(folder, "poles", text, "poles.txt")
    time = wave["time"]
    count = POLE_PERIODS - SKIPPED_PERIODS - 1
    sample_times, means = window_means(time, wave["v(vp0)"] - wave["v(vn0)"], DELAY + SKIPPED_PERIODS * PERIOD,
                                       PERIOD, count)
    slow, fast, finals, residual = two_poles(sample_times, [means])
    size = abs(means[-1] - means[0])
    if residual > FIT_RESIDUAL * size:
        raise CharacterisationError(f"the two-pole fit leaves {1e6 * residual:.1f} uV rms against a step of "
                                    f"{1e3 * size:.2f} mV")
    pins = pin_errors(wave, 0, vdd, stop - 2 * PERIOD, stop)
    return ({"qdet_tau1_s": slow, "qdet_tau2_s": fast},
            {"final": finals[0], "residual": residual, "sum": pairing(pins, POLE_CASE[0])})


def measure_comparator(folder, header, netlist, vdd, common):
    runs = []

    def decide(cases, levels):
        name = f"comparator{len(runs)}"
        runs.append(name)
        deck = comparator_deck([(level, code, chop) for level, (code, chop) in zip(levels, cases)], common)
        # the default solver: with KLU a trial near balance was decided the other way at tt. The gain deck,
        # whose common level presets these decks, keeps it too: with that deck on KLU and its qsel 1 cases
        # left out, a decision deck at fast found no operating point at its first time point
        text = ngspice.deck(f"comparator decisions {len(runs)}", header, netlist, deck,
                            f".tran 1p {DECISION_STOP:.4e} 0 {DECISION_STEP:.1e}",
                            [f"v(q{index})" for index in range(len(cases))], f"{name}.txt", top=False)
        wave = ngspice.run(folder, name, text, f"{name}.txt")
        decisions = []
        for index in range(len(cases)):
            value = float(np.interp(DECISION_READ, wave["time"], wave[f"v(q{index})"]))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise CharacterisationError(f"{name}: comparator {index} reads {value:.3f} V, no decision")
            decisions.append(int(value > vdd / 2))
        return decisions

    # the bracket is off centre by a fraction of the final resolution, so that no trial lands on an exact balance
    shift = 0.3 * 2 * SPAN / 2 ** BISECTIONS
    found = search(decide, COMPARATOR_CASES, -SPAN + shift, SPAN + shift, BISECTIONS)
    thresholds = dict(zip(COMPARATOR_CASES, found))
    return comparator_figures(thresholds), thresholds


def measure_all(folder, header, netlist, vdd):
    """Every figure of the models and the details behind them, as lines of 'name = value'."""
    values, windows, rise = measure_buffers(folder, header, netlist, vdd)
    lines = []
    for (trim_iq, trim_i, trim_q), errors in zip(WINDOWS, windows):
        label = f"{trim_iq:+d}_{trim_i:+d}_{trim_q:+d}".replace("+", "p").replace("-", "m")
        for kind, value in skews(errors).items():
            lines.append((f"skew_{kind}_at_{label}_ps", value / PS))
    lines.append(("ck_i_rise_ps", rise / PS))

    gain, found = measure_gain(folder, header, netlist, vdd, rise)
    values.update(gain)
    for qsel in (0, 1):
        for index, (total, level) in enumerate(zip(found["sums"][qsel], found["levels"][qsel])):
            lines += [(f"detector_qsel{qsel}_sum{index}_ps", total / PS),
                      (f"detector_qsel{qsel}_level{index}_mv", 1e3 * level)]
    lines += [("detector_gain_qsel1_v_per_s", found["gain_qsel1"]),
              ("detector_offset_qsel1_mv", 1e3 * found["offset_qsel1"]),
              ("detector_common_v", found["common"])]

    poles, settling = measure_poles(folder, header, netlist, vdd, rise, found["common"])
    values.update(poles)
    expected = values["qdet_gain_v_per_s"] * settling["sum"] + values["qdet_offset_v"]
    lines += [("detector_settled_mv", 1e3 * settling["final"]), ("detector_settled_from_gain_mv", 1e3 * expected),
              ("detector_fit_residual_uv", 1e6 * settling["residual"])]

    comparator, thresholds = measure_comparator(folder, header, netlist, vdd, found["common"])
    values.update(comparator)
    for (code, chop), value in thresholds.items():
        lines.append((f"comparator_threshold_code{code}_chop{chop}_mv", 1e3 * value))
    missing = [name for name in NAMES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacterisationError(f"no value of {', '.join(missing)}")
    return values, lines


def measure(folder, header, netlist, vdd, corner):
    """The models' figures; every detail behind them goes to figures.txt in folder."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"{corner}: no such file {path}")
    folder = ngspice.prepare(folder)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    values, lines = measure_all(folder, header, netlist, vdd)
    text = [f"{name} = {value:.6g}" for name, value in lines] + [f"{name} = {values[name]:.6e}" for name in NAMES]
    (folder / "figures.txt").write_text("\n".join(text) + "\n")
    return {name: values[name] for name in NAMES}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = ngspice.prepare(os.environ["SIGNOFF_DIR"]).resolve()
    values, lines = measure_all(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                float(os.environ["SIGNOFF_VDD"]))
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    for name in NAMES:
        print(f"{name} = {values[name]:.6e}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasureError, CharacterisationError) as error:
        print(f"characterise_quadrature: {error}", file=sys.stderr)
        sys.exit(1)
