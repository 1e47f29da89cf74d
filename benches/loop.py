#!/usr/bin/env python3
"""Closed-loop bench: the band search and ring fit, the settling run on a fitted behavioural oscillator and
the model's response to the same phase step, then ten reference cycles of the whole transistor deck, started
from its own alignment run at the lock voltage that this run finds."""

import argparse
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import edges, lock  # noqa: E402
from measure.edges import MeasureError, read_wrdata  # noqa: E402
from spicerun import codes, compare, ngspice  # noqa: E402
from spicerun.loop import (FILTER_NODE, FREF, N, PS, SETTLE_STEPS, START_ERROR, WINDOW_HEADROOM,  # noqa: E402
                           WINDOW_LOW, cpu_seconds, detector_errors, lock_point, ramp, search_and_fit,
                           settling_run, source, static_inputs, stepped)

# design current of the pump, the scale for a correction of the right sign
ICP = 25e-6

# model runs well past the settling run, so that its own tail gives its final value
MODEL_STOP_US = 1.0

# whole deck
# largest trap steps, tried in turn for the whole session, because the ring's period moves with the step
# (3 ps read the div period 0.055 % longer than 2 ps at tt); the alignment lost the time step at 4 ps at tt
# and at 3 and 2.5 ps at fast
WHOLE_STEPS = {"tt": (3e-12, 2e-12), "slow": (3e-12, 2e-12), "fast": (2e-12, 1e-12)}
RING_ENABLE = 0.1e-9
RESET_RELEASE = 1e-9
# the start kicks vctrl, which settles through the filter for several ns, and the ring takes about 6 ns
# to settle within 0.1 %, so the deck's period is taken from the ring's edges after its third div edge
ALIGN_EDGE = 2
# the ring's edges in the first 2.2 to 2.5 ns of that period read it within 0.003 % of the whole period at
# tt and fast, so the alignment ends there
ALIGN_STOP = 13.5e-9
RING_EDGES = 9
PROBE = 4e-9

# vctrl correction: a charge put on both filter capacitors in proportion, so that vctrl and the integral
# node move together and the ring's phase hardly moves during it
KICK_START = ALIGN_STOP + 20 * PS
KICK_WIDTH = 100 * PS
KICK_EDGE = 10 * PS
KICK = KICK_START + KICK_WIDTH / 2
# the detector is enabled 1.5 ns ahead of the first reference edge, which must follow the kick
DETECTOR_LEAD = 1.5e-9
CYCLE_LEAD = 1.65e-9

CYCLES = 10
# the first cycle's div edge lies this far behind the undithered reference, and must be seen within the
# range; as the loop removes it, the mean div period over the cycles departs from 4 ns by about that error
# over 40 ns (15 ps gave -0.036 % at tt, against the 0.05 % tolerance)
START = 12 * PS
START_RANGE = (10 * PS, 20 * PS)
# the reference alternates late and early, so that every pair of cycles puts points on both sides of the
# charge line's zero; a start error large enough to spread the line alone would move the mean div period
# by nearly the whole tolerance
DITHER = 15 * PS
TAIL = 0.5e-9
# the cycles' pwl points sit this far from the shifted origin: with points within about 30 ps of it the
# whole deck lost the time step at its first point
SHIFT_BASE = 5e-9
SETTLED_TIME = 0.5e-6
SETTLED_SPAN = 100e-9

FILTER_CAPACITORS = ("cintegral", "cripple")


def cycle_edges(first, cycles, dither=0.0):
    """Reference edges of the cycles from first, alternately late and early by dither."""
    count = np.arange(cycles + 1)
    return first + count / FREF + dither * (1 - 2 * (count % 2))


def pulses(argument, edges_at, edge=30 * PS, high=2e-9):
    """A unit pulse train in argument, flat outside, as a behavioural pwl with one pulse a line."""
    lines = [f"+ pwl({argument}, -1,0"]
    for at in edges_at:
        lines.append(f"+ , {at - edge / 2:.6e},0, {at + edge / 2:.6e},1, "
                     f"{at + high - edge / 2:.6e},1, {at + high + edge / 2:.6e},0")
    return lines + ["+ , 1,0)"]


def whole_deck(vctrl, band, offsets):
    """The whole transistor deck started from en with vctrl preset, a reference probe edge for the buffer's
    delay, the cycles' reference and detector enable placed by ref_shift, and the kick's sources.

    ref_shift starts at 1 s, which keeps the cycles' reference low and the detector off until the session
    moves it."""
    offsets = SHIFT_BASE + np.asarray(offsets)
    step_at = offsets[0] - DETECTOR_LEAD
    return "\n".join(static_inputs(band) + [
        "Vref_shift ref_shift 0 1",
        "Bref_in ref_src 0 V={vdd}*(", *pulses("time", [PROBE]), "+ +", *pulses("time - v(ref_shift)", offsets),
        "+ )",
        "Rref_in ref_src ref_in 100", "Cref_in ref_in 0 {0.15f*wire}",
        f"Bpfd_en pfd_en_src 0 V={{vdd}}*pwl(time - v(ref_shift), -1,0, {step_at:.6e},0, "
        f"{step_at + 30 * PS:.6e},1, 1,1)",
        "Rpfd_en pfd_en_src pfd_en 1k", "Cpfd_en pfd_en 0 {0.15f*wire}",
        source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "0"),
        source("qen", "qen", "{vdd}"), source("chop", "chop", "0"),
        ramp("ring_en", "ring_en", RING_ENABLE),
        ramp("rst", "rst", RESET_RELEASE, rising=False),
        "xk ref_in bias_en ring_en pfd_en vhold_en rst band0 band1 band2 band3 p4 s0 s1 "
        f"{codes.centre_trims('vdd', 'vss')} qen vss vss chop {codes.zero_offset('vdd', 'vss')} "
        "ck_i ck_q ck_ib ck_qb div lockwin qerr vctrl vdd vss kunqgen",
        "* the four clocks into the PHY, and the logic's inputs",
        "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
        "Cldiv div 0 1f", "Cllockwin lockwin 0 1f", "Clqerr qerr 0 1f",
        "* vctrl correction, zero outside its window",
        f"Vkick_window kick_window 0 PWL(0 0 {KICK_START:.6e} 0 {KICK_START + KICK_EDGE:.6e} 1 "
        f"{KICK_START + KICK_WIDTH - KICK_EDGE:.6e} 1 {KICK_START + KICK_WIDTH:.6e} 0)",
        "Vkick_zero kick_zero 0 0", "Vkick_vctrl kick_vctrl 0 0",
        f"Bkick_zero 0 xk.xfilter.{FILTER_NODE} I=v(kick_zero)*v(kick_window)",
        "Bkick_vctrl 0 vctrl I=v(kick_vctrl)*v(kick_window)",
        f".ic v(vctrl)={vctrl:.5f} v(xk.xfilter.{FILTER_NODE})={vctrl:.5f}"])


def session(vdd, kvco, start, offsets):
    """Control lines that pause after the alignment, measure the deck's period, kick vctrl to the target,
    place the cycles' reference at the next div edge less start, and end the run after the last cycle."""
    level = vdd / 2
    after = N / (N * FREF)
    return [
        f"stop when time > {ALIGN_STOP:.6e}",
        "run",
        "rusage time",
        f"meas tran ref_probe when v(xk.ref)={level:.6f} rise=1",
        f"meas tran div_edge when v(div)={level:.6f} rise={ALIGN_EDGE + 1} td={RESET_RELEASE:.6e}",
        f"meas tran ring_first when v(ck_i)={level:.6f} rise=1 td=$&div_edge",
        f"meas tran ring_last when v(ck_i)={level:.6f} rise={RING_EDGES} td=$&div_edge",
        f"let align_period = {N}*(ring_last - ring_first)/{RING_EDGES - 1}",
        f"let vctrl_step = ({N * FREF:.6e} - {N}/align_period)/({kvco:.6e})",
        f"let phase = ({KICK:.6e} - div_edge)/align_period",
        "let left = 1 - (phase - floor(phase))",
        f"let next_div = {KICK:.6e} + (left + ceil({CYCLE_LEAD / after:.6f} - left))*{after:.6e}",
        f"let ref_shift = next_div - {start + SHIFT_BASE:.6e} - (ref_probe - {PROBE:.6e})",
        f"let stop_at = ref_shift + {SHIFT_BASE + offsets[-1] + TAIL:.6e}",
        "let kick_zero = @c.xk.xfilter.cintegral[capacitance]*vctrl_step/"
        f"{KICK_WIDTH - KICK_EDGE:.6e}",
        f"let kick_vctrl = @c.xk.xfilter.cripple[capacitance]*vctrl_step/{KICK_WIDTH - KICK_EDGE:.6e}",
        "alter vref_shift dc = ref_shift",
        "alter vkick_zero dc = kick_zero",
        "alter vkick_vctrl dc = kick_vctrl",
        *[f"print {name}" for name in SESSION_VALUES],
        "delete all",
        "stop when time > $&stop_at",
        "resume",
        "rusage time"]


SESSION_VALUES = ("ref_probe", "div_edge", "align_period", "vctrl_step", "next_div", "ref_shift", "stop_at")
WHOLE_SAVES = ["v(xk.ref)", "v(div)", "v(ck_i)", "v(vctrl)", f"v(xk.xfilter.{FILTER_NODE})", "v(pfd_en)", "i(vvdd)"]
# ngspice gives no transient current of a capacitor, so the filter's charge is taken from its
# node voltages and the capacitances that the deck reports
WHOLE_CONTROL = [f"let {name} = @c.xk.xfilter.{name}[capacitance]\necho {name} = $&{name}"
                 for name in FILTER_CAPACITORS]
# the pause at the alignment's end and the one that ends the run each print these
PAUSE_WORDS = ("condition met: stop", "doanalyses: pause requested", "simulation interrupted")
HAZARDS = ("timestep too small", "simulation interrupted", "doanalyses: ", "error:")
ANALYSIS_TIME = "Total analysis time (seconds) ="


def session_deck(name, header, netlist, vctrl, band, vdd, kvco, start, offsets, step):
    body = whole_deck(vctrl, band, offsets)
    longest = ALIGN_STOP + KICK_WIDTH + CYCLE_LEAD + 1 / FREF + offsets[-1] + 2 * TAIL
    text = ngspice.deck(name, header, netlist, body, f".tran 1p {longest:.4e} 0 {step:.1e} uic", WHOLE_SAVES,
                        f"{name}.txt", control=WHOLE_CONTROL, klu=True)
    # the deck opens its control section with a plain run; the session pauses inside it instead
    opening = "\n.control\nrun\n"
    if text.count(opening) != 1:
        raise ngspice.SimulationError(f"{name}: the deck's control section does not open with one run")
    return text.replace(opening, "\n.control\n" + "\n".join(session(vdd, kvco, start, offsets)) + "\n")


def run_session(folder, name, text, output, pauses=2):
    """Run a deck that pauses, and return its waveforms and ngspice's analysis CPU at each pause and at the end.

    The pauses' own messages are counted and taken out; any other sign of an unfinished run fails."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log.open("w"),
                            stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    words = text.lower()
    counts = {pause: words.count(pause) for pause in PAUSE_WORDS}
    for pause in PAUSE_WORDS:
        words = words.replace(pause, "")
    for hazard in HAZARDS:
        if hazard in words:
            raise ngspice.SimulationError(f"{name}: ngspice reported '{hazard.strip()}'; see {log}")
    if any(count != pauses for count in counts.values()):
        raise ngspice.SimulationError(f"{name}: {counts} pause messages where {pauses} of each were expected; "
                                      f"see {log}")
    if result.returncode != 0 or "run_complete" not in words:
        raise ngspice.SimulationError(f"{name}: ngspice did not finish (exit {result.returncode}); see {log}")
    analysis = [float(line.split("=")[1]) for line in text.split("\n") if line.startswith(ANALYSIS_TIME)]
    if len(analysis) != 2:
        raise ngspice.SimulationError(f"{name}: {len(analysis)} analysis times in the log where 2 were expected")
    try:
        wave = read_wrdata(folder / output)
    except MeasureError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    return wave, analysis


def filter_charge(wave, stamps):
    """Charge that the pump has put on the filter's capacitors between successive stamps."""
    integral, ripple = (wave["capacitance"][name] for name in FILTER_CAPACITORS)
    charge = integral * wave[f"v(xk.xfilter.{FILTER_NODE})"] + ripple * wave["v(vctrl)"]
    return np.diff(np.interp(stamps, wave["time"], charge))


def transistor_cycles(folder, header, netlist, vdd, corner, band, vctrl, kvco, settle, settled=False):
    """The alignment and the reference cycles of the whole deck in one session (or the settled run).

    Both parts take the same largest step, because the ring's period moves with it."""
    status, step = stepped(lambda step: aligned_cycles(folder, header, netlist, vdd, band, vctrl, kvco, settle,
                                                       settled, step), WHOLE_STEPS[corner])
    print(f"whole_step_ps = {step / PS:g}")
    return status


def aligned_cycles(folder, header, netlist, vdd, band, vctrl, kvco, settle, settled, step):
    start = START_ERROR if settled else START
    cycles = int(SETTLED_TIME * FREF) if settled else CYCLES
    offsets = cycle_edges(0.0, cycles, 0.0 if settled else DITHER)
    before = cpu_seconds()
    text = session_deck("cycles", header, netlist, vctrl, band, vdd, kvco, start, offsets, step)
    wave, analysis = run_session(folder, "cycles", text, "cycles.txt")
    wave["capacitance"] = {part: ngspice.echoed(folder, "cycles", part) for part in FILTER_CAPACITORS}
    held = {name: ngspice.echoed(folder, "cycles", name) for name in SESSION_VALUES}
    # the session's CPU, split between the alignment and the cycles in the ratio of ngspice's analysis times at
    # the pause and at the end, which count elapsed time and so run long on a loaded machine
    total = cpu_seconds() - before
    share = analysis[0] / analysis[1] if analysis[1] > 0 else float("nan")
    print(f"align_cpu_s = {total * share:.0f}")
    print(f"cycles_cpu_s = {total * (1 - share):.0f}")

    # alignment, again from the waveform: the session's arithmetic must agree
    level = vdd / 2
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], level)
    div = edges.crossings(wave["time"], wave["v(div)"], level)
    ring = edges.crossings(wave["time"], wave["v(ck_i)"], level)
    before_pause = div[(div > RESET_RELEASE) & (div < ALIGN_STOP)]
    if len(before_pause) <= ALIGN_EDGE:
        print(f"the deck gave {len(before_pause)} div edges in {ALIGN_STOP * 1e9:.1f} ns", file=sys.stderr)
        return 1
    probe = ref[ref < ALIGN_STOP]
    if len(probe) != 1:
        print(f"the reference buffer gave {len(probe)} edges for one probe edge", file=sys.stderr)
        return 1
    delay = probe[0] - PROBE
    ring_used = ring[ring > before_pause[ALIGN_EDGE]][:RING_EDGES]
    align = lock.alignment(before_pause[ALIGN_EDGE], ring_used, N, N * FREF, kvco, KICK, CYCLE_LEAD)
    shift = align.next_edge - start - delay - SHIFT_BASE
    # meas keeps seven digits, which leaves the session's period within about 1e-5 of this one
    agree = [abs(held["align_period"] / align.period - 1) < 2e-5, abs(held["vctrl_step"] - align.vctrl_step) < 10e-6,
             abs(held["next_div"] - align.next_edge) < 0.1 * PS, abs(held["ref_shift"] - shift) < 0.1 * PS]
    if not all(agree):
        print(f"the session's alignment {held} disagrees with the waveform's: period {align.period:.6e}, "
              f"step {align.vctrl_step:.6e}, next div edge {align.next_edge:.6e}, shift {shift:.6e}",
              file=sys.stderr)
        return 1
    first = shift + SHIFT_BASE + offsets[0]
    enable = edges.crossings(wave["time"], wave["v(pfd_en)"], level)
    if len(enable) != 1 or not KICK_START + KICK_WIDTH < enable[0] < first:
        print(f"the detector came on at {enable * 1e9} ns, where once between the kick and the first cycle "
              f"at {first * 1e9:.3f} ns was meant", file=sys.stderr)
        return 1
    if wave["time"][-1] < held["stop_at"]:
        print(f"the run ended at {wave['time'][-1] * 1e9:.3f} ns, before the cycles' end", file=sys.stderr)
        return 1
    print(f"align_div_period_ns = {align.period * 1e9:.5f}")
    print(f"vctrl_step_mv = {align.vctrl_step * 1e3:.3f}")
    print(f"vctrl_deck_v = {vctrl + align.vctrl_step:.5f}")

    # cycles
    ref = ref[ref > first + delay - 0.5e-9]
    div = div[div > first + delay - 2e-9]
    stamps, errors = lock.paired_errors(ref, div, 1 / FREF)
    counted = lock.cycle_counts(ring, stamps)
    counts_right = lock.counted_right(counted, N, cycles)
    period_error = lock.period_error(stamps)
    start_error = errors[0] + offsets[0]
    print(f"start_error_ps = {start_error / PS:.3f}")
    print(f"cycles_counted = {len(counted)}")
    print(f"cycles_miscounted = {sum(count != N for count in counted)}")
    print(f"div_period_error_pct = {period_error * 100:.4f}")
    power = lock.power(wave["time"], wave["i(vvdd)"], ref[0], ref[-1], vdd)
    print(f"power_mw = {power * 1e3:.3f}")

    status = 0
    if settled:
        late = errors[-int(SETTLED_SPAN * FREF):]
        spread = np.max(np.abs(late - np.mean(late)))
        print(f"settled_phase_error_ps = {np.mean(late) / PS:.3f}")
        print(f"settled_spread_ps = {spread / PS:.3f}")
        np.savetxt(folder / "settled_errors.txt", np.column_stack([stamps, errors]))
    else:
        # charge per cycle against the phase error of that cycle: the slope is the pump's gain
        # and the zero the static phase error
        windows = np.append(stamps - 1e-9, wave["time"][-1])
        line = lock.charge_line(errors, filter_charge(wave, windows))
        print(f"correction_ua = {line.gain * 1e6:.2f}")
        print(f"static_phase_error_signed_ps = {line.static / PS:.3f}")
        print(f"static_phase_error_ps = {abs(line.static) / PS:.3f}")
        print(f"locked = {int(lock.locked(settle, counts_right, line, ICP, period_error))}")
        if not START_RANGE[0] <= start_error <= START_RANGE[1]:
            print(f"the cycles started {start_error / PS:.1f} ps off where {start / PS:.0f} ps was set",
                  file=sys.stderr)
            status = 1
    print(f"cpu_s = {cpu_seconds():.0f}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settled", action="store_true",
                        help="run the whole transistor deck from the phase error until settled")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    folder, header, netlist, corner, vdd = ngspice.bench_environment()
    target = N * FREF

    # band search, ring fit and lock point
    band, coefficients = search_and_fit(folder, header, netlist, vdd)
    vctrl = lock_point(coefficients, target, WINDOW_LOW, vdd - WINDOW_HEADROOM)
    if vctrl is None:
        print(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window", file=sys.stderr)
        print("locked = 0")
        return 0
    kvco = float(np.polyval(np.polyder(coefficients), vctrl))
    print(f"vctrl_fit_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"fit_cpu_s = {cpu_seconds():.0f}")

    # settling run
    settle = None
    compared = True
    if not arguments.settled:
        wave, step = stepped(lambda step: settling_run(folder, header, netlist, coefficients, vctrl, vdd, corner, step),
                             SETTLE_STEPS[corner])
        print(f"settle_step_ps = {step / PS:.0f}")
        stamps, errors = detector_errors(wave, vdd)
        settle = lock.settling(stamps, errors, errors[0])
        print(f"settle_start_error_ps = {errors[0] / PS:.3f}")
        print(f"settle_phase_error_ps = {settle.mean / PS:.3f}")
        print(f"settle_spread_ps = {settle.spread / PS:.3f}")
        print(f"settle_locked = {int(settle.locked)}")
        print(f"settle_cpu_s = {cpu_seconds():.0f}")
        compared = phase_step_comparison(folder, header, netlist, vdd, corner, band, coefficients, vctrl,
                                         (stamps, errors))

    status = transistor_cycles(folder, header, netlist, vdd, corner, band, vctrl, kvco, settle, arguments.settled)
    return status if compared else 1


def phase_step_comparison(folder, header, netlist, vdd, corner, band, coefficients, vctrl, transistor):
    """The model's response to the settling run's phase step, compared with it; False where it did not run.

    A failure here is reported and the whole deck still runs, so that its figures are not lost, but the bench
    then exits non-zero."""
    start = cpu_seconds()
    try:
        values = compare.model_values(folder / "blocks", header, netlist, vdd, corner, band, coefficients)
        model = compare.model_step(folder, values, corner, "phase", band, vctrl, transistor[1][0], MODEL_STOP_US, N)
        result = compare.compare(transistor, model, "phase")
    except Exception:
        traceback.print_exc()
        print("the model's phase step was not compared", file=sys.stderr)
        return False
    print(f"phase step runs: transistor settle.log, model {compare.MODEL_RUNS['phase']}.log")
    for line in compare.lines("phase_step", result):
        print(line)
    print(f"compare_cpu_s = {cpu_seconds() - start:.0f}")
    return True


if __name__ == "__main__":
    sys.exit(main())
