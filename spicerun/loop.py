"""The closed loop's runs that the loop and step benches share: the band search and ring fit, and the
settling run on the fitted oscillator."""

import resource
import sys

import numpy as np

from measure import edges, lock
from spicerun import codes, ngspice

FREF = 250e6
N = 18
PROGRAM = {"p4": 1, "s1": 1, "s0": 0}
PS = 1e-12

# ring runs: search and fit
WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.35
# periods from 1.5 to 3.5 ns agree within 0.1 % with those from 3 to 5 ns at tt, slow and fast
RING_STOP = 3.5e-9
RING_SETTLE = 1.5e-9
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

FILTER_NODE = "zero"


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
                            ["v(ck_i)", "v(vctrl)"], f"{name}.txt", top=False, klu=True)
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
    # the default solver: with KLU the first step limit lost its time step at fast (loop) and at tt (step), and
    # the rerun at 2 ps cost more than KLU saved
    text = ngspice.deck("settling run", header, netlist, body, f".tran 2p {stop:.4e} 0 {step:.1e} uic",
                        ["v(ref)", "v(div)", "v(vctrl)", "v(tau)"], "settle.txt", top=False)
    return run(folder, "settle", text, "settle.txt")


def detector_errors(wave, vdd):
    """Phase error at each div edge of the settling run, against ref at the detector."""
    ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    return lock.paired_errors(ref, div, 1 / FREF)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
