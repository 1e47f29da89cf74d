#!/usr/bin/env python3
"""Closed-loop bench: the band search and ring fit, the settling run on a fitted behavioural oscillator and
the model's response to the same phase step, then four reference cycles of the whole transistor deck started
at its own lock voltage."""

import argparse
import resource
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import compare  # noqa: E402
from measure import edges, lock  # noqa: E402
from spicerun import codes, ngspice  # noqa: E402

FREF = 250e6
N = 18
PROGRAM = {"p4": 1, "s1": 1, "s0": 0}
PS = 1e-12
# design current of the pump, the scale for a correction of the right sign
ICP = 25e-6

# ring runs: search and fit
WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
RING_STOP = 5e-9
RING_SETTLE = 3e-9
# 4 ps steps read the ring's period 0.3 % long against 1 ps, which moves only the fit's lock voltage,
# and the whole deck finds its own
RING_STEPS = (4e-12, 2e-12)

# settling run
START_ERROR = 250 * PS
# the filter's zero sets the slowest tail, and it moves down by a factor of 1.44 at slow (rscale and cscale)
SETTLE_TIME = {"tt": 0.55e-6, "slow": 0.65e-6, "fast": 0.55e-6}
# largest trap steps, each tried in turn: the detector loses the time step now and then with longer
# ones (4 and 5 ps on the ff models at -40 C, 5 ps once and 10 ps always at tt)
SETTLE_STEPS = {"tt": (4e-12, 2e-12), "slow": (5e-12, 2e-12), "fast": (3e-12, 2e-12)}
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

FILTER_NODE = "zero"
FILTER_CAPACITORS = ("cintegral", "cripple")


def source(name, node, level):
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {node} 1k\nC{name} {node} 0 {{0.15f*wire}}"


def static_inputs(band, trim=32):
    lines = ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for bit in range(4):
        lines.append(source(f"band{bit}", f"band{bit}", "{vdd}" if band >> bit & 1 else "0"))
    for bit in range(6):
        lines.append(source(f"trim{bit}", f"trim{bit}", "{vdd}" if trim >> bit & 1 else "0"))
    for name, value in PROGRAM.items():
        lines.append(source(name, name, "{vdd}" if value else "0"))
    return lines


def ramp(name, node, at, rising=True, edge=30 * PS):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return (f"V{name} {name}_src 0 PWL(0 {low} {at:.6e} {low} {at + edge:.6e} {high})\n"
            f"R{name} {name}_src {node} 1k\nC{name} {node} 0 {{0.15f*wire}}")


def clock(node, edges_at, edge=30 * PS, high=2e-9):
    """A reference through 100 ohm whose rising edges fall at the given times."""
    points = ["0 0"]
    for at in edges_at:
        points += [f"{at - edge / 2:.6e} 0", f"{at + edge / 2:.6e} {{vdd}}",
                   f"{at + high - edge / 2:.6e} {{vdd}}", f"{at + high + edge / 2:.6e} 0"]
    return f"Vref_in ref_src 0 PWL({' '.join(points)})\nRref_in ref_src {node} 100\nCref_in {node} 0 {{0.15f*wire}}"


# ring and its buffers

def ring_frequency(folder, header, netlist, name, band, vctrl, vdd):
    """Frequency of ck_i, with vctrl from the bias block's hold divider where vctrl is None."""
    if vctrl is None:
        control = [source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "{vdd}"),
                   "xbias bias_en nbias pbias vhold_en vctrl vdd vss bias",
                   "Cnbias nbias 0 {0.3f*wire}", "Cpbias pbias 0 {0.3f*wire}",
                   f".ic v(vctrl)={0.39 * vdd:.4f}"]
    else:
        control = [f"Vctrl vctrl_src 0 {vctrl:.4f}", "Rctrl vctrl_src vctrl 1k", f".ic v(vctrl)={vctrl:.4f}"]
    body = "\n".join(static_inputs(band) + control + [
        "Cctrl vctrl 0 1p",
        ramp("en", "en", 0.1e-9), source("qen", "qen", "{vdd}"),
        "xring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring",
        f"xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {codes.centre_trims('vdd', 'vss')} qen "
        "ck_i ck_q ck_ib ck_qb ck_div vdd vss quadbuf",
        "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f", "Clck_div ck_div 0 0.5f",
        *[f"C{net} {net} 0 {{0.15f*wire}}" for net in
          ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "ck_div")]])

    def run(step):
        text = ngspice.deck(name, header, netlist, body, f".tran 1p {RING_STOP:.3e} 0 {step:.1e} uic",
                            ["v(ck_i)", "v(vctrl)"], f"{name}.txt", top=False)
        return ngspice.run(folder, name, text, f"{name}.txt")

    wave, _ = stepped(run, RING_STEPS)
    rising = edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2)
    rising = rising[rising > RING_SETTLE]
    if len(rising) < 4:
        raise ngspice.SimulationError(f"{name}: ck_i gave {len(rising)} edges after {RING_SETTLE * 1e9:.0f} ns")
    level = edges.time_mean(wave["time"], wave["v(vctrl)"], RING_SETTLE, wave["time"][-1])
    return 1 / edges.period(rising), level


def lock_point(coefficients, target, low, high):
    grid = np.linspace(low, high, 2001)
    error = np.polyval(coefficients, grid) - target
    hits = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if not len(hits):
        return None
    return float(grid[hits[0]])


def search_and_fit(folder, header, netlist, vdd):
    """Band search at the hold voltage by the logic's rule, then the ring's quadratic fit over the window."""
    target = N * FREF

    def at_hold(code):
        frequency, level = ring_frequency(folder, header, netlist, f"band{code:02d}", code, None, vdd)
        holds[code] = level
        return frequency

    holds = {}
    band, searched = lock.band_search(at_hold, target)
    for code in sorted(searched):
        print(f"search_band{code:02d}_ghz = {searched[code] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vhold_v = {holds[band]:.4f}")
    print(f"search_cpu_s = {cpu_seconds():.0f}")

    points = [WINDOW_LOW, holds[band], vdd - WINDOW_HEADROOM]
    frequencies = [ring_frequency(folder, header, netlist, "fit_low", band, WINDOW_LOW, vdd)[0], searched[band],
                   ring_frequency(folder, header, netlist, "fit_high", band, vdd - WINDOW_HEADROOM, vdd)[0]]
    for name, frequency in zip(("low", "hold", "high"), frequencies):
        print(f"fit_{name}_ghz = {frequency / 1e9:.4f}")
    return band, np.polyfit(points, frequencies, 2)


# settling run

def stepped(run, steps):
    """Run with each largest step in turn until one finishes; any other failure stops at once."""
    for step, smaller in zip(steps, steps[1:] + (None,)):
        try:
            return run(step), step
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error) or smaller is None:
                raise
            print(f"note: {error}; again with steps of {smaller / PS:.0f} ps at most", file=sys.stderr)


def settling_run(folder, header, netlist, coefficients, vctrl, vdd, corner, step, start_error=START_ERROR, stop=None,
                 run=ngspice.run):
    """Transistor reference buffer, detector, pump, bias and filter around a fitted oscillator.

    The oscillator starts start_error behind the reference, at the frequency that vctrl gives."""
    c2, c1, c0 = coefficients
    frequency = f"({c0:.6e} + {c1:.6e}*v(vctrl) + {c2:.6e}*v(vctrl)*v(vctrl))"
    stop = SETTLE_TIME[corner] if stop is None else stop
    ref_edges = np.arange(1, int(stop * FREF) + 2) / FREF
    # the supply rises over 100 ps, because a step from zero with uic loses the time step
    body = "\n".join(["Vvdd vdd 0 PWL(0 0 100p {vdd})", "Vvss vss 0 0",
        clock("ref_in", ref_edges),
        "xrefbuf ref_in ref vdd vss refbuf",
        "xpfd ref div pfd_en up upb dn dnb lockwin vdd vss pfd",
        "xpump up upb dn dnb nbias pbias vctrl vdd vss pump",
        "xbias bias_en nbias pbias vhold_en vctrl vdd vss bias",
        "xfilter vctrl vdd vss filter",
        source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "0"),
        ramp("pfd_en", "pfd_en", 0.5e-9),
        "* fitted oscillator and divider: tau is the divided clock's lead in ps",
        f"Btau 0 tau I={frequency}/{N * FREF:.6e} - 1",
        "Ctau tau 0 1p", "Rtau tau 0 1e12",
        f"Bdiv div_src 0 V={{vdd}}/2*(1+tanh(40*sin(2*pi*{FREF:.6e}*(time + v(tau)*1e-12))))",
        "Rdiv div_src div 100",
        *[f"C{net} {net} 0 {{0.15f*wire}}" for net in ("ref", "div", "up", "upb", "dn", "dnb", "nbias", "pbias")],
        "Cvctrl vctrl 0 {0.6f*wire}",
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.{FILTER_NODE})={vctrl:.5f} v(tau)={-start_error / PS:.3f}"])
    text = ngspice.deck("settling run", header, netlist, body, f".tran 2p {stop:.4e} 0 {step:.1e} uic",
                        ["v(ref)", "v(div)", "v(vctrl)", "v(tau)"], "settle.txt", top=False)
    return run(folder, "settle", text, "settle.txt")


def detector_errors(wave, vdd):
    """Phase error at each div edge of the settling run, against ref at the detector."""
    ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    return lock.paired_errors(ref, div, 1 / FREF)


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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
