#!/usr/bin/env python3
"""Closed-loop bench: the band search and ring fit, the settling run on a fitted behavioural oscillator and
the model's response to the same phase step, then four reference cycles of the whole transistor deck started
at its own lock voltage."""

import argparse
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import edges, lock  # noqa: E402
from spicerun import codes, compare, ngspice  # noqa: E402
from spicerun.loop import (FILTER_NODE, FREF, N, PS, SETTLE_STEPS, START_ERROR, WINDOW_HEADROOM,  # noqa: E402
                           WINDOW_LOW, clock, cpu_seconds, detector_errors, lock_point, ramp, search_and_fit,
                           settling_run, source, static_inputs, stepped)

# design current of the pump, the scale for a correction of the right sign
ICP = 25e-6

# model runs well past the settling run, so that its own tail gives its final value
MODEL_STOP_US = 1.0

# whole deck
# largest trap steps, tried in turn for the alignment run and the cycles together, because the ring's
# period moves with the step (3 ps read the div period 0.055 % longer than 2 ps at tt); the alignment
# run lost the time step at 4 ps at tt and at 3 and 2.5 ps at fast
WHOLE_STEPS = {"tt": (3e-12, 2e-12), "slow": (3e-12, 2e-12), "fast": (2e-12, 1e-12)}
RING_ENABLE = 0.1e-9
RESET_RELEASE = 1e-9
# the start kicks vctrl, which settles through the filter for several ns, and the ring takes about 6 ns
# to settle within 0.1 %, so the deck's period is taken from its third div period and the cycles
# start there
ALIGN_EDGE = 2
# the ring's edges in the first 2.2 to 2.5 ns of that period read it within 0.003 % of the whole period at
# tt and fast, so the alignment run ends there
ALIGN_STOP = 13.5e-9
ALIGN_RING_EDGES = 8
# four cycles keep three points at one sign of the dither and two at the other, and the first four of ten
# at tt gave the static phase error within 0.04 ps and the gain within 0.07 uA of all ten
CYCLES = 4
# the reference alternates early and late, so that the cycles span two phase errors while the mean
# reference period stays exactly 4 ns
DITHER = 15 * PS
SETTLED_TIME = 0.5e-6
SETTLED_SPAN = 100e-9

FILTER_CAPACITORS = ("cintegral", "cripple")


# whole transistor deck

def whole_deck(ref_edges, pfd_enable, vctrl, band):
    """The whole transistor deck, with the ring started from en and vctrl preset."""
    return "\n".join(static_inputs(band) + [
        clock("ref_in", ref_edges),
        source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "0"),
        source("qen", "qen", "{vdd}"), source("chop", "chop", "0"),
        ramp("ring_en", "ring_en", RING_ENABLE),
        ramp("rst", "rst", RESET_RELEASE, rising=False),
        ramp("pfd_en", "pfd_en", pfd_enable) if pfd_enable else source("pfd_en", "pfd_en", "0"),
        "xk ref_in bias_en ring_en pfd_en vhold_en rst band0 band1 band2 band3 p4 s0 s1 "
        f"{codes.centre_trims('vdd', 'vss')} qen vss vss chop {codes.zero_offset('vdd', 'vss')} "
        "ck_i ck_q ck_ib ck_qb div lockwin qerr vctrl vdd vss kunqgen",
        "* the four clocks into the PHY, and the logic's inputs",
        "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
        "Cldiv div 0 1f", "Cllockwin lockwin 0 1f", "Clqerr qerr 0 1f",
        f".ic v(vctrl)={vctrl:.5f} v(xk.xfilter.{FILTER_NODE})={vctrl:.5f}"])


WHOLE_SAVES = ["v(xk.ref)", "v(div)", "v(ck_i)", "v(vctrl)", f"v(xk.xfilter.{FILTER_NODE})", "i(vvdd)"]
# ngspice gives no transient current of a capacitor, so the filter's charge is taken from its
# node voltages and the capacitances that the deck reports
WHOLE_CONTROL = [f"let {name} = @c.xk.xfilter.{name}[capacitance]\necho {name} = $&{name}"
                 for name in FILTER_CAPACITORS]


def run_whole(folder, header, netlist, name, ref_edges, pfd_enable, vctrl, band, stop, step):
    body = whole_deck(ref_edges, pfd_enable, vctrl, band)
    text = ngspice.deck(name, header, netlist, body, f".tran 1p {stop:.4e} 0 {step:.1e} uic", WHOLE_SAVES,
                        f"{name}.txt", control=WHOLE_CONTROL)
    wave = ngspice.run(folder, name, text, f"{name}.txt")
    wave["capacitance"] = {part: ngspice.echoed(folder, name, part) for part in FILTER_CAPACITORS}
    return wave


def filter_charge(wave, stamps):
    """Charge that the pump has put on the filter's capacitors between successive stamps."""
    integral, ripple = (wave["capacitance"][name] for name in FILTER_CAPACITORS)
    charge = integral * wave[f"v(xk.xfilter.{FILTER_NODE})"] + ripple * wave["v(vctrl)"]
    return np.diff(np.interp(stamps, wave["time"], charge))


def cycle_edges(first, cycles, dither=0.0):
    """Reference edges of the cycles from first, alternately late and early by dither."""
    count = np.arange(cycles + 1)
    return first + count / FREF + dither * (1 - 2 * (count % 2))


def transistor_cycles(folder, header, netlist, vdd, corner, band, vctrl, kvco, settle, settled=False):
    """The alignment run, then the reference cycles of the whole deck (or the settled run).

    Both runs take the same largest step, because the ring's period moves with it."""
    status, step = stepped(lambda step: aligned_cycles(folder, header, netlist, vdd, band, vctrl, kvco, settle,
                                                       settled, step), WHOLE_STEPS[corner])
    print(f"whole_step_ps = {step / PS:g}")
    return status


def aligned_cycles(folder, header, netlist, vdd, band, vctrl, kvco, settle, settled, step):
    target = N * FREF
    settled_offset = settle.mean if settle else 0.0

    # alignment: the whole deck with the detector off gives its own lock voltage and div's edges
    probe = np.array([4e-9])
    wave = run_whole(folder, header, netlist, "align", probe, 0, vctrl, band, ALIGN_STOP, step)
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], vdd / 2)
    buffer_delay = ref[0] - probe[0]
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    div = div[div > RESET_RELEASE]
    ring = edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2)
    ring = ring[ring > div[ALIGN_EDGE]] if len(div) > ALIGN_EDGE else ring[:0]
    if len(ring) < ALIGN_RING_EDGES:
        print(f"the deck gave {len(div)} div edges and {len(ring)} ck_i edges after div edge {ALIGN_EDGE} "
              f"in {ALIGN_STOP * 1e9:.1f} ns", file=sys.stderr)
        return 1
    period = N * edges.period(ring)
    deck_vctrl = vctrl + (target - N / period) / kvco
    print(f"align_div_period_ns = {period * 1e9:.5f}")
    print(f"vctrl_deck_v = {deck_vctrl:.5f}")
    print(f"align_cpu_s = {cpu_seconds():.0f}")

    # cycles in lock
    start_error = START_ERROR if settled else 0.0
    cycles = int(SETTLED_TIME * FREF) if settled else CYCLES
    # div's edges move with the whole deck's period, counted from the ring's start
    first = RING_ENABLE + (div[ALIGN_EDGE] - RING_ENABLE) * (1 / FREF) / period - settled_offset - start_error
    ref_at = cycle_edges(first, cycles, 0.0 if settled else DITHER)
    stop = ref_at[-1] + 0.5e-9
    wave = run_whole(folder, header, netlist, "cycles", ref_at - buffer_delay, first - 1.5e-9, deck_vctrl, band,
                     stop, step)
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], vdd / 2)
    ref = ref[ref > first - 0.5e-9]
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    div = div[div > first - 2e-9]
    stamps, errors = lock.paired_errors(ref, div, 1 / FREF)
    counted = lock.cycle_counts(edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2), stamps)
    counts_right = lock.counted_right(counted, N, cycles)
    period_error = lock.period_error(stamps)
    print(f"cycles_counted = {len(counted)}")
    print(f"cycles_miscounted = {sum(count != N for count in counted)}")
    print(f"div_period_error_pct = {period_error * 100:.4f}")
    power = lock.power(wave["time"], wave["i(vvdd)"], ref[0], ref[-1], vdd)
    print(f"power_mw = {power * 1e3:.3f}")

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
        print(f"static_phase_error_ps = {abs(line.static) / PS:.3f}")
        print(f"locked = {int(lock.locked(settle, counts_right, line, ICP, period_error))}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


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
