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
from spicerun import ngspice  # noqa: E402

PS = 1e-12
FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
DELAY = 50 * PS

# buffers
CODES = (16, 32, 48)
CENTRE = 32
# at 4.5 GHz the ring's taps swing from ground to its starved supply, about vdd/2 at every corner, with
# 20-80 % edges of 21 to 23 ps; the ramp below has the same 20-80 % time
TAP_RAMP = 36 * PS
TAP_RESISTANCE = 100
START_PERIODS = 3
CODE_PERIODS = 4
SETTLE_PERIODS = 2
BUFFER_STEP = 2 * PS

# detector
ERRORS = (-8 * PS, 0.0, 8 * PS)
CLOCK_RESISTANCE = 100
DETECTOR_PERIODS = 110
DETECTOR_STEP = 2 * PS
SKIPPED_PERIODS = 2
SPACING_PERIODS = 8
# the fit may leave this share of the largest step unexplained
FIT_RESIDUAL = 0.01

# comparator
SPAN = 20e-3
BISECTIONS = 9
CLOCK_RISE = 0.15e-9
DECISION_READ = 0.45e-9
DECISION_STOP = 0.5e-9
DECISION_STEP = 2 * PS

NAMES = ("quadbuf_spacing_s", "quadbuf_step_s", "quadbuf_pair_skew_s", "qdet_gain_v_per_s", "qdet_offset_v",
         "qdet_tau1_s", "qdet_tau2_s", "comparator_offset_v")


class CharacterisationError(Exception):
    pass


# buffer figures

def buffer_figures(errors):
    """Centre spacing, step per code and pair skew from {code: {'i_q': s, 'ib_qb': s}} at the three codes.

    The model places Q at spacing + skew and Qb at spacing - skew, so the spacing is the mean of the two
    pairs and the skew half their difference.
    """
    missing = [code for code in CODES if code not in errors]
    if missing:
        raise CharacterisationError(f"no spacing at code {', '.join(map(str, missing))}")
    means = {}
    for code in CODES:
        pairs = quadrature.trimmed_pairs(errors[code])
        if not all(math.isfinite(value) for value in pairs):
            raise CharacterisationError(f"spacing at code {code} is not a finite number")
        means[code] = sum(pairs) / 2
    low, high = CODES[0], CODES[-1]
    centre = errors[CENTRE]
    return {"quadbuf_spacing_s": means[CENTRE],
            "quadbuf_step_s": (means[high] - means[low]) / (high - low),
            "quadbuf_pair_skew_s": (centre["i_q"] - centre["ib_qb"]) / 2}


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

def search(decide, chops, low, high, steps):
    """Threshold of vp - vn in each chop state by bisection.

    decide(chops, levels) returns one decision per case, 1 when q is high. Every case must give 0 at
    low and 1 at high, as the model's comparator does with its inputs in either chop state.
    """
    chops = list(chops)
    count = len(chops)
    ends = decide(chops + chops, [low] * count + [high] * count)
    if list(ends) != [0] * count + [1] * count:
        raise CharacterisationError(f"decisions {list(ends)} at {low:+.4f} V and {high:+.4f} V in chop states "
                                    f"{chops} do not turn from 0 to 1")
    lows = np.full(count, float(low))
    highs = np.full(count, float(high))
    for _ in range(steps):
        middles = (lows + highs) / 2
        decisions = np.asarray(decide(chops, list(middles)))
        highs = np.where(decisions == 1, middles, highs)
        lows = np.where(decisions == 1, lows, middles)
    return list((lows + highs) / 2)


def comparator_offset(straight, swapped):
    """The model's offset from the thresholds of vp - vn with chop low and high.

    The model decides vp - vn > offset with chop low and vp - vn > -offset with chop high. A part common to
    both states has no place in it and is left out.
    """
    if not (math.isfinite(straight) and math.isfinite(swapped)):
        raise CharacterisationError("a comparator threshold is not a finite number")
    return (straight - swapped) / 2


# decks

def source(name, node, value, resistance="1k"):
    return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} {resistance}\nC{name} {node} 0 {{0.15f*wire}}"


def clock(name, node, high, delay, ramp, resistance, inverted=False):
    """A 50 % clock at FREQUENCY whose first crossing of half its swing lies at delay + ramp / 2."""
    low, high = (high, "0") if inverted else ("0", high)
    return source(name, node, f"PULSE({low} {high} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                              f"{PERIOD / 2 - ramp:.6e} {PERIOD:.6e})", resistance)


def level(bit, code):
    return "{vdd}" if code >> bit & 1 else "0"


def trim_sources(schedule, edge=20 * PS):
    lines = []
    for bit in range(6):
        points = [f"0 {level(bit, schedule[0][1])}"]
        for (_, before), (at, after) in zip(schedule[:-1], schedule[1:]):
            points += [f"{at:.6e} {level(bit, before)}", f"{at + edge:.6e} {level(bit, after)}"]
        lines.append(source(f"trim{bit}", f"trim{bit}", f"PWL({' '.join(points)})"))
    return lines


def code_windows():
    """Time at which each code is applied and the span in which its edges are measured."""
    schedule, windows = [], []
    for index, code in enumerate(CODES):
        # each step adds one thermometer unit, so no trim capacitor is left floating
        first = DELAY + (START_PERIODS + index * CODE_PERIODS) * PERIOD
        schedule.append((0.0 if index == 0 else first - PERIOD / 2, code))
        windows.append((first + SETTLE_PERIODS * PERIOD - PERIOD / 8, first + CODE_PERIODS * PERIOD - PERIOD / 8))
    return schedule, windows


def buffer_deck():
    schedule, windows = code_windows()
    body = ["Vvdd vdd 0 {vdd}", source("qen", "qen", "{vdd}")]
    for tap in range(8):
        body.append(clock(f"p{tap}", f"ph{tap}", "{vdd/2}", DELAY + (tap % 4) * PERIOD / 8, TAP_RAMP,
                          TAP_RESISTANCE, inverted=tap >= 4))
    body += trim_sources(schedule)
    body += ["xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2 trim3 trim4 trim5 qen "
             "ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf",
             "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
             "xqdet ck_i ck_q ck_ib ck_qb qen vp vn vdd 0 qdet",
             "Cvp vp 0 {0.15f*wire}", "Cvn vn 0 {0.15f*wire}",
             # the prescaler's clock gates, as the dummy taps carry them
             "Ngpdiv vdd ck_div vdd vdd pmos_rvt l=20n nfin=5",
             "Ngndiv 0 ck_div 0 0 nmos_rvt l=20n nfin=6",
             "Cwck_div ck_div 0 {0.3f*wire}"]
    return "\n".join(body), windows, windows[-1][1] + PERIOD / 4


def detector_deck(errors, ramp, common):
    """One detector per spacing error, each on its own ideal clocks, with its filter preset to common."""
    body = ["Vvdd vdd 0 {vdd}", source("en", "en", "{vdd}")]
    presets = []
    for index, error in enumerate(errors):
        late = DELAY + PERIOD / 4 + error
        body += [clock(f"i{index}", f"i{index}", "{vdd}", DELAY, ramp, CLOCK_RESISTANCE),
                 clock(f"ib{index}", f"ib{index}", "{vdd}", DELAY, ramp, CLOCK_RESISTANCE, inverted=True),
                 clock(f"q{index}", f"q{index}", "{vdd}", late, ramp, CLOCK_RESISTANCE),
                 clock(f"qb{index}", f"qb{index}", "{vdd}", late, ramp, CLOCK_RESISTANCE, inverted=True),
                 f"xqdet{index} i{index} q{index} ib{index} qb{index} en vp{index} vn{index} vdd 0 qdet",
                 f"Cvp{index} vp{index} 0 {{0.15f*wire}}", f"Cvn{index} vn{index} 0 {{0.15f*wire}}"]
        presets += [f"v(xqdet{index}.mid_p)={common:.5f}", f"v(xqdet{index}.mid_n)={common:.5f}",
                    f"v(vp{index})={common:.5f}", f"v(vn{index})={common:.5f}"]
    body.append(f".ic {' '.join(presets)}")
    return "\n".join(body), DELAY + DETECTOR_PERIODS * PERIOD


def comparator_deck(cases, common):
    """One comparator per (vp - vn, chop) case, each fed through a copy of the detector's output filter
    preset to its level, all deciding on one clock edge."""
    body = ["Vvdd vdd 0 {vdd}"]
    presets = []
    for index, (difference, chop) in enumerate(cases):
        body += [f"Vclk{index} clk_src{index} 0 PWL(0 0 {CLOCK_RISE:.4e} 0 {CLOCK_RISE + 30 * PS:.4e} {{vdd}})",
                 f"Rclk{index} clk_src{index} clk{index} 100", f"Cclk{index} clk{index} 0 {{0.6f*wire}}"]
        for side, value in (("p", common + difference / 2), ("n", common - difference / 2)):
            body += [f"V{side}{index} {side}src{index} 0 {value:.7f}",
                     f"R{side}set{index} {side}src{index} {side}mid{index} {{20k*rscale}}",
                     f"C{side}mid{index} {side}mid{index} 0 {{160f*cscale}}",
                     f"R{side}out{index} {side}mid{index} {side}in{index} {{40k*rscale}}",
                     f"C{side}out{index} {side}in{index} 0 {{40f*cscale}}"]
            presets += [f"v({side}mid{index})={value:.7f}", f"v({side}in{index})={value:.7f}"]
        body += [source(f"chop{index}", f"chop{index}", "{vdd}" if chop else "0"),
                 f"xcomparator{index} pin{index} nin{index} clk{index} chop{index} q{index} vdd 0 comparator",
                 f"Cq{index} q{index} 0 1f"]
    body.append(f".ic {' '.join(presets)}")
    return "\n".join(body)


# runs

def measure_buffers(folder, header, netlist, vdd):
    """Buffer figures, and the 20-80 % rise time of ck_i at the centre code."""
    body, windows, stop = buffer_deck()
    saves = [f"v(ck_{phase})" for phase in quadrature.PHASES]
    text = ngspice.deck("quadrature buffers on ideal taps", header, netlist, body,
                        f".tran 1p {stop:.4e} 0 {BUFFER_STEP:.1e}", saves, "buffers.txt", top=False)
    wave = ngspice.run(folder, "buffers", text, "buffers.txt")
    rising = {phase: edges.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2) for phase in quadrature.PHASES}
    errors = {code: quadrature.spacings(rising, start, stop) for code, (start, stop) in zip(CODES, windows)}
    start, stop = windows[CODES.index(CENTRE)]
    rise = rise_time(wave["time"], wave["v(ck_i)"], 0.2 * vdd, 0.8 * vdd, start, stop)
    return buffer_figures(errors), errors, rise


def measure_detector(folder, header, netlist, vdd, rise):
    """Detector figures, and the common mode of its output with no spacing error."""
    ramp = rise / 0.6
    body, stop = detector_deck(ERRORS, ramp, vdd / 4)
    saves = []
    for index in range(len(ERRORS)):
        saves += [f"v(vp{index})", f"v(vn{index})"] + [f"v({phase}{index})" for phase in quadrature.PHASES]
    text = ngspice.deck("quadrature detector on ideal clocks", header, netlist, body,
                        f".tran 1p {stop:.6e} 0 {DETECTOR_STEP:.1e}", saves, "detector.txt", top=False)
    wave = ngspice.run(folder, "detector", text, "detector.txt")
    time = wave["time"]

    # spacing errors at the detector's pins over the last periods
    sums, series = [], []
    last = DELAY + (DETECTOR_PERIODS - SPACING_PERIODS) * PERIOD - PERIOD / 8
    for index in range(len(ERRORS)):
        rising = {phase: edges.crossings(time, wave[f"v({phase}{index})"], vdd / 2) for phase in quadrature.PHASES}
        found = quadrature.spacings(rising, last, stop)
        sums.append(found["i_q"] + found["ib_qb"])
        count = DETECTOR_PERIODS - SKIPPED_PERIODS - 1
        sample_times, means = window_means(time, wave[f"v(vp{index})"] - wave[f"v(vn{index})"],
                                           DELAY + SKIPPED_PERIODS * PERIOD, PERIOD, count)
        series.append(means)

    slow, fast, finals, residual = two_poles(sample_times, series)
    largest = max(abs(values[-1] - values[0]) for values in series)
    if residual > FIT_RESIDUAL * largest:
        raise CharacterisationError(f"the two-pole fit leaves {1e6 * residual:.1f} uV rms against a step of "
                                    f"{1e3 * largest:.2f} mV")
    gain, offset = line(sums, finals)
    centre = ERRORS.index(0.0)
    common = (window_means(time, wave[f"v(vp{centre})"] + wave[f"v(vn{centre})"], time[-1] - PERIOD, PERIOD, 1)[1][0]) / 2
    figures = {"qdet_gain_v_per_s": gain, "qdet_offset_v": offset, "qdet_tau1_s": slow, "qdet_tau2_s": fast}
    return figures, {"sums": sums, "finals": finals, "residual": residual, "common": float(common)}


def measure_comparator(folder, header, netlist, vdd, common):
    runs = []

    def decide(chops, levels):
        name = f"comparator{len(runs)}"
        runs.append(name)
        text = ngspice.deck(f"comparator decisions {len(runs)}", header, netlist,
                            comparator_deck(list(zip(levels, chops)), common),
                            f".tran 1p {DECISION_STOP:.4e} 0 {DECISION_STEP:.1e}",
                            [f"v(q{index})" for index in range(len(chops))], f"{name}.txt", top=False)
        wave = ngspice.run(folder, name, text, f"{name}.txt")
        decisions = []
        for index in range(len(chops)):
            value = float(np.interp(DECISION_READ, wave["time"], wave[f"v(q{index})"]))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise CharacterisationError(f"{name}: comparator {index} reads {value:.3f} V, no decision")
            decisions.append(int(value > vdd / 2))
        return decisions

    # the bracket is off centre by a fraction of the final resolution, so that no trial lands on an exact balance
    shift = 0.3 * 2 * SPAN / 2 ** BISECTIONS
    straight, swapped = search(decide, (0, 1), -SPAN + shift, SPAN + shift, BISECTIONS)
    return {"comparator_offset_v": comparator_offset(straight, swapped)}, {"straight": straight, "swapped": swapped}


def measure(folder, header, netlist, vdd, corner):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"{corner}: no such file {path}")
    folder = ngspice.prepare(folder)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    values, _, rise = measure_buffers(folder, header, netlist, vdd)
    detector, found = measure_detector(folder, header, netlist, vdd, rise)
    values.update(detector)
    values.update(measure_comparator(folder, header, netlist, vdd, found["common"])[0])
    missing = [name for name in NAMES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacterisationError(f"{corner}: no value of {', '.join(missing)}")
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = ngspice.prepare(os.environ["SIGNOFF_DIR"]).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, errors, rise = measure_buffers(folder, header, netlist, vdd)
    for code in CODES:
        print(f"spacing_i_q_code{code}_ps = {errors[code]['i_q'] / PS:.4f}")
        print(f"spacing_ib_qb_code{code}_ps = {errors[code]['ib_qb'] / PS:.4f}")
    print(f"ck_i_rise_ps = {rise / PS:.2f}")
    print(f"buffers_cpu_s = {cpu_seconds():.1f}")
    detector, found = measure_detector(folder, header, netlist, vdd, rise)
    values.update(detector)
    for index, error in enumerate(ERRORS):
        print(f"detector_error_sum{index}_ps = {found['sums'][index] / PS:.4f}")
        print(f"detector_final{index}_mv = {1e3 * found['finals'][index]:.4f}")
    print(f"detector_fit_residual_uv = {1e6 * found['residual']:.2f}")
    print(f"detector_common_v = {found['common']:.4f}")
    print(f"detector_cpu_s = {cpu_seconds():.1f}")
    comparator, thresholds = measure_comparator(folder, header, netlist, vdd, found["common"])
    values.update(comparator)
    print(f"comparator_threshold_straight_mv = {1e3 * thresholds['straight']:.4f}")
    print(f"comparator_threshold_swapped_mv = {1e3 * thresholds['swapped']:.4f}")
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
