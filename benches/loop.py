#!/usr/bin/env python3
"""Closed-loop bench: the settling run on a fitted behavioural oscillator, then ten reference
cycles of the whole transistor deck started in lock."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from loop import ngspice  # noqa: E402
from measure import edges  # noqa: E402

FREF = 250e6
N = 18
PROGRAM = {"p4": 1, "s1": 1, "s0": 0}
PS = 1e-12

# band that the search keeps for 4.5 GHz, from the ring bench at each corner
BAND = {"tt": 11, "slow": 15, "fast": 5}

WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
FIT_POINTS = 3
# the bank and header take about 6 ns from power-up to settle within 0.1 %
FIT_SETTLE = 6e-9
START_ERROR = 250 * PS
SETTLE_TIME = 0.8e-6
# the ff models at -40 C lose the time step at the reference input with trap steps of 5 ps
SETTLE_STEP = {"fast": 2e-12}
LOCK_SPAN = 200e-9
LOCK_BAND = 2 * PS
CYCLES = 10
STEP = 30 * PS
SETTLED_TIME = 0.5e-6
SETTLED_SPAN = 100e-9
ICP = 25e-6


def source(name, node, level):
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {node} 1k\nC{name} {node} 0 {{0.15f*wire}}"


def static_inputs(band, trim=32):
    lines = [f"Vvdd vdd 0 {{vdd}}", "Vvss vss 0 0"]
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


def clock(node, edges_at, edge=30 * PS, high=2e-9, park_low=True):
    """A reference through 100 ohm whose rising edges fall at the given times."""
    points = ["0 0"]
    for at in edges_at:
        points += [f"{at - edge / 2:.6e} 0", f"{at + edge / 2:.6e} {{vdd}}",
                   f"{at + high - edge / 2:.6e} {{vdd}}", f"{at + high + edge / 2:.6e} 0"]
    return f"Vref_in ref_src 0 PWL({' '.join(points)})\nRref_in ref_src {node} 100\nCref_in {node} 0 {{0.15f*wire}}"


def ring_fit(folder, header, netlist, band, vdd):
    """Frequency of the preset band against vctrl, from the ring and its buffers on transistors."""
    points = np.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, FIT_POINTS)
    frequencies = []
    for index, vctrl in enumerate(points):
        body = "\n".join(static_inputs(band) + [
            f"Vctrl vctrl_src 0 {vctrl:.4f}", "Rctrl vctrl_src vctrl 1k", "Cctrl vctrl 0 1p",
            ramp("en", "en", 0.1e-9), source("qen", "qen", "{vdd}"),
            "xring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring",
            "xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2 trim3 trim4 trim5 qen "
            "ck_i ck_q ck_ib ck_qb ck_div vdd vss quadbuf",
            "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f", "Clck_div ck_div 0 0.5f",
            *[f"C{net} {net} 0 {{0.15f*wire}}" for net in
              ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "ck_div")]])
        text = ngspice.deck(f"ring fit {index}", header, netlist, body, ".tran 1p 8n 0 1p uic",
                            ["v(ck_i)"], f"fit{index}.txt", top=False)
        wave = ngspice.run(folder, f"fit{index}", text, f"fit{index}.txt")
        rising = edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2)
        rising = rising[rising > FIT_SETTLE]
        frequencies.append(1 / edges.period(rising))
    frequencies = np.array(frequencies)
    coefficients = np.polyfit(points, frequencies, 2)
    return points, frequencies, coefficients


def lock_point(coefficients, target, low, high):
    grid = np.linspace(low, high, 2001)
    error = np.polyval(coefficients, grid) - target
    hits = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if not len(hits):
        return None
    return float(grid[hits[0]])


def settling_run(folder, header, netlist, coefficients, vctrl, vdd, corner):
    """Transistor reference buffer, detector, pump, bias and filter around a fitted oscillator."""
    c2, c1, c0 = coefficients
    frequency = f"({c0:.6e} + {c1:.6e}*v(vctrl) + {c2:.6e}*v(vctrl)*v(vctrl))"
    ref_edges = np.arange(1, int(SETTLE_TIME * FREF) + 2) / FREF
    body = "\n".join(static_inputs(0)[:2] + [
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
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.{FILTER_NODE})={vctrl:.5f} v(tau)={-START_ERROR / PS:.3f}"])
    step = SETTLE_STEP.get(corner, 5e-12)
    text = ngspice.deck("settling run", header, netlist, body, f".tran 2p {SETTLE_TIME:.4e} 0 {step:.1e} uic",
                        ["v(ref)", "v(div)", "v(vctrl)", "v(tau)"], "settle.txt", top=False)
    return ngspice.run(folder, "settle", text, "settle.txt")


FILTER_NODE = "zero"
FILTER_CAPACITORS = ("cintegral", "cripple")
PREFIX = 2e-9
RING_ENABLE = 0.2e-9
RESET_RELEASE = 3e-9


def whole_deck(ref_edges, pfd_enable, vctrl, band):
    """The whole transistor deck, with the ring started from en and vctrl preset."""
    inputs = static_inputs(band)
    return "\n".join(inputs + [
        clock("ref_in", ref_edges),
        source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "0"),
        source("qen", "qen", "{vdd}"), source("chop", "chop", "0"),
        ramp("ring_en", "ring_en", RING_ENABLE),
        ramp("rst", "rst", RESET_RELEASE, rising=False),
        ramp("pfd_en", "pfd_en", pfd_enable) if pfd_enable else source("pfd_en", "pfd_en", "0"),
        "xk ref_in bias_en ring_en pfd_en vhold_en rst band0 band1 band2 band3 p4 s0 s1 "
        "trim0 trim1 trim2 trim3 trim4 trim5 qen chop ck_i ck_q ck_ib ck_qb div lockwin qerr vctrl vdd vss kunqgen",
        "* the four clocks into the PHY, and the logic's inputs",
        "Cli ck_i 0 20f", "Clq ck_q 0 20f", "Clib ck_ib 0 20f", "Clqb ck_qb 0 20f",
        "Cldiv div 0 1f", "Cllockwin lockwin 0 1f", "Clqerr qerr 0 1f",
        f".ic v(vctrl)={vctrl:.5f} v(xk.xfilter.{FILTER_NODE})={vctrl:.5f}"])


WHOLE_SAVES = ["v(xk.ref)", "v(div)", "v(ck_i)", "v(vctrl)", f"v(xk.xfilter.{FILTER_NODE})", "i(vvdd)"]
# ngspice gives no transient current of a capacitor, so the filter's charge is taken from its
# node voltages and the capacitances that the deck reports
WHOLE_CONTROL = [f"let {name} = @c.xk.xfilter.{name}[capacitance]\necho {name} = $&{name}"
                 for name in FILTER_CAPACITORS]


def run_whole(folder, header, netlist, name, ref_edges, pfd_enable, vctrl, band, stop):
    body = whole_deck(ref_edges, pfd_enable, vctrl, band)
    text = ngspice.deck(name, header, netlist, body, f".tran 1p {stop:.4e} 0 1p uic", WHOLE_SAVES, f"{name}.txt",
                        control=WHOLE_CONTROL)
    wave = ngspice.run(folder, name, text, f"{name}.txt")
    wave["capacitance"] = {part: ngspice.echoed(folder, name, part) for part in FILTER_CAPACITORS}
    return wave


def div_edges(wave, vdd):
    return edges.crossings(wave["time"], wave["v(div)"], vdd / 2)


def counts(wave, vdd, div):
    clock = edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2)
    return [int(np.sum((clock > start) & (clock <= stop))) for start, stop in zip(div[:-1], div[1:])]


def filter_charge(wave, stamps):
    """Charge that the pump has put on the filter's capacitors between successive stamps."""
    integral, ripple = (wave["capacitance"][name] for name in FILTER_CAPACITORS)
    charge = integral * wave[f"v(xk.xfilter.{FILTER_NODE})"] + ripple * wave["v(vctrl)"]
    return np.diff(np.interp(stamps, wave["time"], charge))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settled", action="store_true",
                        help="run the whole transistor deck from the phase error until settled")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    folder = ngspice.prepare(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = BAND[corner]
    target = N * FREF

    # ring fit and lock point
    points, frequencies, coefficients = ring_fit(folder, header, netlist, band, vdd)
    for vctrl, frequency in zip(points, frequencies):
        print(f"fit_{vctrl * 1000:.0f}mv_ghz = {frequency / 1e9:.4f}")
    vctrl = lock_point(coefficients, target, WINDOW_LOW, vdd - WINDOW_HEADROOM)
    if vctrl is None:
        print(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window", file=sys.stderr)
        return 1
    kvco = np.polyval(np.polyder(coefficients), vctrl)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"fit_cpu_s = {cpu_seconds():.0f}")

    # settling run
    settled_offset = 0.0
    settle_locked = False
    if not arguments.settled:
        wave = settling_run(folder, header, netlist, coefficients, vctrl, vdd, corner)
        ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2)
        div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
        errors = edges.phase_errors(ref, div)
        stamps = div[-len(errors):]
        late = errors[stamps > stamps[-1] - LOCK_SPAN]
        spread = np.max(np.abs(late - np.mean(late)))
        settled_offset = float(np.mean(late))
        settle_locked = spread <= LOCK_BAND
        print(f"settle_phase_error_ps = {settled_offset / PS:.3f}")
        print(f"settle_spread_ps = {spread / PS:.3f}")
        print(f"settle_locked = {int(settle_locked)}")
        print(f"settle_cpu_s = {cpu_seconds():.0f}")

    # alignment: the whole deck with the detector off shows where div's edges fall
    probe = np.array([8e-9, 12e-9])
    wave = run_whole(folder, header, netlist, "align", probe, 0, vctrl, band, 13e-9)
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], vdd / 2)
    buffer_delay = ref[0] - probe[0]
    div = div_edges(wave, vdd)
    div = div[div > RESET_RELEASE]
    if len(div) < 2:
        print("the divider gave fewer than two edges after reset", file=sys.stderr)
        return 1
    period = div[1] - div[0]
    print(f"align_div_period_ns = {period * 1e9:.5f}")
    print(f"align_cpu_s = {cpu_seconds():.0f}")

    # ten cycles in lock, the reference stepped early after five
    start_error = START_ERROR if arguments.settled else 0.0
    cycles = int(SETTLED_TIME * FREF) if arguments.settled else CYCLES
    first = div[1] - settled_offset - start_error
    ref_at = first + np.arange(cycles + 1) / FREF
    if not arguments.settled:
        ref_at[CYCLES // 2 + 1:] -= STEP
    stop = ref_at[-1] + 0.5e-9
    wave = run_whole(folder, header, netlist, "cycles", ref_at - buffer_delay, first - 1.5e-9, vctrl, band, stop)
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], vdd / 2)
    ref = ref[ref > first - 0.5e-9]
    div = div_edges(wave, vdd)
    div = div[div > first - 2e-9]
    errors = edges.phase_errors(ref, div)
    counted = counts(wave, vdd, div)
    good_count = len(counted) >= cycles - 1 and all(count == N for count in counted)
    print(f"cycles_counted = {len(counted)}")
    print(f"cycles_miscounted = {sum(count != N for count in counted)}")

    stamps = ref - 1e-9
    charge = filter_charge(wave, stamps)
    power = -edges.time_mean(wave["time"], wave["i(vvdd)"], ref[0], ref[-1]) * vdd
    print(f"power_mw = {power * 1e3:.3f}")

    if arguments.settled:
        late = errors[-int(SETTLED_SPAN * FREF):]
        spread = np.max(np.abs(late - np.mean(late)))
        print(f"settled_phase_error_ps = {np.mean(late) / PS:.3f}")
        print(f"settled_spread_ps = {spread / PS:.3f}")
        print(f"locked = {int(spread <= LOCK_BAND and good_count)}")
        np.savetxt(folder / "settled_errors.txt", np.column_stack([div[-len(errors):], errors]))
    else:
        # charge per cycle against the phase error of that cycle: its slope is the pump's gain
        # and its zero the static phase error
        phases = errors[:len(charge)]
        slope, offset = np.polyfit(phases, charge[:len(phases)], 1)
        right_sign = slope < -0.3 * ICP
        static = -offset / slope
        print(f"correction_ua = {-slope * 1e6:.2f}")
        print(f"static_phase_error_ps = {abs(static) / PS:.3f}")
        print(f"locked = {int(settle_locked and good_count and right_sign and kvco < 0)}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
