"""Figures of the reference buffer, detector, pump, bias, filter and divider for the real-number model,
measured on the transistor cells at one corner."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spicerun.loop import FREF, N, PROGRAM, WINDOW_HEADROOM, WINDOW_LOW, ramp, source, stepped  # noqa: E402
from measure import edges  # noqa: E402
from spicerun import codes, ngspice  # noqa: E402

PS = 1e-12

# pump grid and hold source
PUMP_POINTS = 8
PUMP_MARGIN = 0.05
HOLD_SWING = 0.01

# detector runs
CYCLE = 2.0e-9
FIRST_EDGE = 1e-9
ENABLE = 0.3e-9
EDGE = 30 * PS
# the lockwin read falls this long before the next cycle's first edge
READ_LEAD = 0.1e-9
COARSE_OFFSETS = np.arange(100, 601, 50) * PS
# one refinement of nine points places each lockwin threshold within 5 ps, a few per cent of the window
FINE_POINTS = 9
REFINE_RUNS = 1
# without the lock window, one on-time cycle between two others gives every delay
SHORT_CYCLES = 3
# 2 ps steps and 2 ns cycles read every delay within 0.1 ps of 1 ps steps and 2.5 ns cycles at tt, at
# 0.37 of the cost
DETECTOR_STEPS = (2e-12, 1e-12)

# divider runs
DIVIDER_RELEASE = 0.5e-9
DELAY_PERIODS = 3
COUNT_PERIODS = 5
FMAX_LIST = (12e9, 10e9, 8e9, 6e9)
DIVIDER_STEPS = (2e-12, 1e-12)


class CharacteriseError(Exception):
    pass


# waveform measurements

def rising(time, wave, level, after=-np.inf, what="signal"):
    """Rising crossings of level after a given time; none at all fails."""
    found = edges.crossings(time, wave, level)
    found = found[found > after]
    if not len(found):
        raise CharacteriseError(f"{what} has no rising crossing of {level:.4f} V after {after * 1e9:.3f} ns")
    return found


def falling(time, wave, level, after=-np.inf, what="signal"):
    found = edges.crossings(time, wave, level, rising=False)
    found = found[found > after]
    if not len(found):
        raise CharacteriseError(f"{what} has no falling crossing of {level:.4f} V after {after * 1e9:.3f} ns")
    return found


def delays(causes, effects, what="effect"):
    """Delay from each cause edge to the first effect edge after it and before the next cause."""
    causes = np.asarray(causes, float)
    effects = np.asarray(effects, float)
    if not len(causes):
        raise CharacteriseError(f"no cause edges for the {what} delay")
    found = []
    for cause, bound in zip(causes, np.append(causes[1:], np.inf)):
        following = effects[(effects > cause) & (effects < bound)]
        if not len(following):
            raise CharacteriseError(f"no {what} edge follows the cause edge at {cause * 1e9:.4f} ns")
        found.append(following[0] - cause)
    return np.array(found)


def latency(causes, effect, what="effect"):
    """Delay to an effect edge from the latest cause edge before it."""
    causes = np.asarray(causes, float)
    earlier = causes[causes < effect]
    if not len(earlier):
        raise CharacteriseError(f"no cause edge precedes the {what} edge at {effect * 1e9:.4f} ns")
    return effect - earlier[-1]


def pulse_width(time, wave, level, after=-np.inf, what="pulse"):
    """Width of the first high pulse that starts after a given time."""
    start = rising(time, wave, level, after, what)[0]
    return falling(time, wave, level, start, what)[0] - start


def reset_pulse(time, up, dn, level, after=-np.inf):
    """Time from the later of the two rising outputs until both have fallen, on average."""
    up_rise = rising(time, up, level, after, "up")[0]
    dn_rise = rising(time, dn, level, after, "dn")[0]
    up_fall = falling(time, up, level, up_rise, "up")[0]
    dn_fall = falling(time, dn, level, dn_rise, "dn")[0]
    return (up_fall + dn_fall) / 2 - max(up_rise, dn_rise)


def threshold(offsets, flags, what="lockwin"):
    """Offset at which flags change from all clear to all set, halfway between the nearest two."""
    offsets = np.asarray(offsets, float)
    flags = np.asarray(flags, bool)
    if len(offsets) != len(flags) or not len(offsets):
        raise CharacteriseError(f"{what}: {len(offsets)} offsets against {len(flags)} flags")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if flags.all() or not flags.any():
        state = "set" if flags.any() else "clear"
        raise CharacteriseError(f"{what}: every offset from {offsets[0] / PS:.1f} to {offsets[-1] / PS:.1f} ps "
                                f"leaves the flag {state}")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise CharacteriseError(f"{what}: the flag clears again above {offsets[first] / PS:.1f} ps")
    return (offsets[first - 1] + offsets[first]) / 2, (offsets[first - 1], offsets[first])


def lockwin_delay(offset, delay, reset):
    """Sample delay that makes the model flag from the given offset on.

    The model's late output rises delay after its own edge and falls reset after the other edge's output,
    so at an offset of delta it is still high at delay + delta + reset."""
    return offset + delay + reset


def hold_resistance(level_a, current_a, level_b, current_b):
    """Source resistance from two loads; current is taken out of the hold node."""
    if not np.all(np.isfinite([level_a, current_a, level_b, current_b])):
        raise CharacteriseError("the hold source gave a level or current that is not a number")
    if current_a == current_b:
        raise CharacteriseError("the hold source gave the same current at both loads")
    resistance = -(level_a - level_b) / (current_a - current_b)
    if resistance <= 0:
        raise CharacteriseError(f"the hold source gave a resistance of {resistance:.1f} ohm")
    return resistance


def pump_magnitudes(up, dn):
    """Magnitudes of the pump's currents out of vctrl into the forcing source: up must sink and dn source."""
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise CharacteriseError(f"a pump current is not a number: up {up}, dn {dn}")
    if np.any(up >= 0):
        raise CharacteriseError(f"the pump's up current does not sink at every point: {up}")
    if np.any(dn <= 0):
        raise CharacteriseError(f"the pump's dn current does not source at every point: {dn}")
    return -up, dn


def counts_right(div_edges, input_period, n, periods):
    """Whether the first periods of div, taken in turn, each hold n input periods."""
    div_edges = np.asarray(div_edges, float)
    if len(div_edges) < periods + 1:
        return False
    ratios = np.diff(div_edges[:periods + 1]) / input_period
    return bool(np.all(np.abs(ratios - n) < 0.25))


# decks

def pulse_train(name, node, edges_at, high, edge=EDGE):
    """Rising edges at the given times through 100 ohm, each pulse high for a fixed time."""
    points = ["0 0"]
    for at in edges_at:
        points += [f"{at - edge / 2:.6e} 0", f"{at + edge / 2:.6e} {{vdd}}",
                   f"{at + high - edge / 2:.6e} {{vdd}}", f"{at + high + edge / 2:.6e} 0"]
    return (f"V{name} {name}_src 0 PWL({' '.join(points)})\nR{name} {name}_src {node} 100\n"
            f"C{name} {node} 0 {{0.15f*wire}}")


def wires(nets, each="0.3f"):
    return [f"C{net} {net} 0 {{{each}*wire}}" for net in nets]


def static_deck(header, netlist, corner, vdd):
    """Bias, pump and filter with vctrl forced: the hold source first, then the pump at each point."""
    grid = pump_grid(vdd)
    body = "\n".join([
        "Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
        "Vbias_en bias_en 0 {vdd}", "Vvhold_en vhold_en 0 {vdd}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "xpump up upb dn dnb nbias pbias vctrl vdd vss pump",
        "xbias bias_en nbias pbias vhold_en vctrl vdd vss bias",
        "xfilter vctrl vdd vss filter",
        *wires(["nbias", "pbias"]),
        "* open while the hold's level is read, 1 ohm for the loads",
        f"Vctrl vctrl_src 0 {vdd / 2:.4f}", "Rctrl vctrl_src vctrl 1e12"])
    control = ["let supply = v(vdd)[0]", "echo supply = $&supply",
               "let filter_r = @r.xfilter.rzero[resistance]", "echo filter_r = $&filter_r",
               "let filter_c1 = @c.xfilter.cintegral[capacitance]", "echo filter_c1 = $&filter_c1",
               "let filter_c2 = @c.xfilter.cripple[capacitance]", "echo filter_c2 = $&filter_c2",
               "let hold_open = v(vctrl)[0]", "echo hold_open = $&hold_open",
               "alter rctrl = 1"]
    # the loads are kept as shell variables, because each operating point opens a plot of its own
    for tag, sign in (("a", -1), ("b", 1)):
        control += [f"let hold_load = hold_open + {sign * HOLD_SWING}", f'set hold_load_{tag} = "$&hold_load"']
    for tag in ("a", "b"):
        control += [f"alter vctrl dc = $hold_load_{tag}", "op",
                    f"let hold_v_{tag} = v(vctrl)", f"echo hold_v_{tag} = $&hold_v_{tag}",
                    f"let hold_i_{tag} = i(vctrl)", f"echo hold_i_{tag} = $&hold_i_{tag}"]
    control.append("alter vvhold_en dc = 0")

    # pump points as a sweep from the top of the grid down, each point starting from the one before
    # Separate operating points found no solution for four of the eight points at ss, 0.665 V and -40 C
    # (xpump.sink_mid), and an upward sweep failed at its first point.
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    for side, other in (("up", "dn"), ("dn", "up")):
        control += [f"alter v{side} dc = {vdd:.6f}", f"alter v{side}b dc = 0",
                    f"alter v{other} dc = 0", f"alter v{other}b dc = {vdd:.6f}",
                    f"dc vctrl {grid[-1]:.6f} {grid[0] - step / 2:.6f} {-step:.6f}",
                    f"let {side}_current = i(vctrl)", f"let {side}_level = v(vctrl_src)",
                    f"let {side}_points = length({side}_current)", f"echo pump_{side}_points = $&{side}_points"]
        for k in range(len(grid)):
            place = len(grid) - 1 - k
            control += [f"let pump_{side}_{k} = {side}_current[{place}]", f"echo pump_{side}_{k} = $&pump_{side}_{k}",
                        f"let pump_{side}_at_{k} = {side}_level[{place}]",
                        f"echo pump_{side}_at_{k} = $&pump_{side}_at_{k}"]
    # ngspice.run reads a waveform, so the hold's open level comes from a short transient at its
    # operating point, and the loads and pump points follow as operating points
    # The default solver is kept: with KLU these operating points needed gmin stepping at tt (singular
    # matrix in xbias and xpump), for the same figures.
    return ngspice.deck(f"loop blocks, static points at {corner}", header, netlist, body,
                        ".tran 1p 20p", ["v(vctrl)"], "static.txt", top=False, control=control)


def pump_grid(vdd):
    return np.linspace(PUMP_MARGIN, vdd - PUMP_MARGIN, PUMP_POINTS)


def static_figures(folder, header, netlist, vdd, corner):
    wave = ngspice.run(folder, "static", static_deck(header, netlist, corner, vdd), "static.txt")
    echo = {key: ngspice.echoed(folder, "static", key) for key in
            ("supply", "filter_r", "filter_c1", "filter_c2", "hold_open",
             "hold_v_a", "hold_i_a", "hold_v_b", "hold_i_b")}
    if abs(echo["supply"] - vdd) > 1e-4:
        raise CharacteriseError(f"the header's supply is {echo['supply']:.4f} V, the corner's {vdd:.4f} V")
    drift = np.ptp(wave["v(vctrl)"])
    if drift > 1e-4:
        raise CharacteriseError(f"the open hold level moved by {drift * 1e3:.2f} mV in its transient")
    grid = pump_grid(vdd)
    for side in ("up", "dn"):
        points = ngspice.echoed(folder, "static", f"pump_{side}_points")
        levels = [ngspice.echoed(folder, "static", f"pump_{side}_at_{k}") for k in range(len(grid))]
        if points != len(grid) or max(abs(level - point) for level, point in zip(levels, grid)) > 1e-5:
            raise CharacteriseError(f"the {side} sweep ran {points:g} points at {levels}, not the grid {list(grid)}")
    up, dn = pump_magnitudes([ngspice.echoed(folder, "static", f"pump_up_{k}") for k in range(len(grid))],
                             [ngspice.echoed(folder, "static", f"pump_dn_{k}") for k in range(len(grid))])
    values = {"hold_v": echo["hold_open"],
              "hold_r_ohm": hold_resistance(echo["hold_v_a"], echo["hold_i_a"], echo["hold_v_b"], echo["hold_i_b"]),
              "filter_r_ohm": echo["filter_r"], "filter_c1_f": echo["filter_c1"], "filter_c2_f": echo["filter_c2"],
              "pump_points": len(grid)}
    for k, level in enumerate(grid):
        values[f"pump_vctrl_v_{k}"] = float(level)
        values[f"pump_up_a_{k}"] = float(up[k])
        values[f"pump_dn_a_{k}"] = float(dn[k])
    return values


def detector_run(folder, header, netlist, corner, vdd, name, offsets):
    """Reference buffer, detector and pump, one reference cycle for each offset of div_in after ref_in."""
    offsets = np.asarray(offsets, float)
    ref_at = FIRST_EDGE + np.arange(len(offsets)) * CYCLE
    body = "\n".join([
        "Vvdd vdd 0 PWL(0 0 100p {vdd})", "Vvss vss 0 0",
        pulse_train("ref_in", "ref_in", ref_at, CYCLE / 2),
        pulse_train("div_in", "div_in", ref_at + offsets, CYCLE / 2),
        "xrefbuf ref_in ref vdd vss refbuf",
        "* div through a second reference buffer, so that both detector inputs have the same edge",
        "xdivbuf div_in div vdd vss refbuf",
        "xpfd ref div pfd_en up upb dn dnb lockwin vdd vss pfd",
        "xpump up upb dn dnb nbias pbias vctrl vdd vss pump",
        "xbias bias_en nbias pbias vhold_en vctrl vdd vss bias",
        source("bias_en", "bias_en", "{vdd}"), source("vhold_en", "vhold_en", "0"),
        ramp("pfd_en", "pfd_en", ENABLE),
        f"Vctrl vctrl_src 0 {(WINDOW_LOW + vdd - WINDOW_HEADROOM) / 2:.4f}", "Rctrl vctrl_src vctrl 10",
        "* the comparator on ref, its inputs at the detector's common mode through the detector's output",
        f"xcomparator vp vn ref chop {codes.zero_offset('vdd', 'vss')} qerr vdd vss comparator", source("chop", "chop", "0"),
        "Vvp vp_src 0 0.2", "Rvp vp_src vp {40k*rscale}", "Cvp vp 0 {80f*cscale}",
        "Vvn vn_src 0 0.201", "Rvn vn_src vn {40k*rscale}", "Cvn vn 0 {80f*cscale}",
        "* the logic's input on lockwin and qerr",
        "Cllockwin lockwin 0 1f", "Clqerr qerr 0 1f", "Cref ref 0 {0.6f*wire}",
        "Cvctrl vctrl 0 {0.6f*wire}", *wires(["div", "up", "upb", "dn", "dnb", "nbias", "pbias"])])
    stop = ref_at[-1] + CYCLE

    def run(step):
        text = ngspice.deck(f"loop blocks, detector at {corner}", header, netlist, body,
                            f".tran 0.5p {stop:.4e} 0 {step:.1e} uic",
                            ["v(ref_in)", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(lockwin)"], f"{name}.txt",
                            top=False, klu=True)
        return ngspice.run(folder, name, text, f"{name}.txt")

    wave, _ = stepped(run, DETECTOR_STEPS)
    time = wave["time"]
    level = vdd / 2
    ref = rising(time, wave["v(ref)"], level, FIRST_EDGE / 2, "ref")
    div = rising(time, wave["v(div)"], level, FIRST_EDGE / 2 + min(offsets.min(), 0), "div")
    if len(ref) != len(offsets) or len(div) != len(offsets):
        raise CharacteriseError(f"{name}: {len(ref)} ref and {len(div)} div edges for {len(offsets)} cycles")

    # lockwin read just before each next cycle's first edge
    read = np.append(ref_at[1:] + np.minimum(offsets[1:], 0), stop) - READ_LEAD
    flags = np.interp(read, time, wave["v(lockwin)"]) > level
    return wave, ref, div, flags


def timing_figures(wave, ref, div, level):
    """Buffer delay over every cycle, and the detector's delays and reset pulse in the second, where div is
    on time."""
    time = wave["time"]
    buffer = delays(rising(time, wave["v(ref_in)"], level, FIRST_EDGE / 2, "ref_in"), ref, "ref")
    # the third cycle's edges bound the second's, so that a missing output is not read a cycle late
    up_delay = delays(ref[1:3], rising(time, wave["v(up)"], level, ref[1] - CYCLE / 4, "up"), "up")[0]
    dn_delay = delays(div[1:3], rising(time, wave["v(dn)"], level, div[1] - CYCLE / 4, "dn"), "dn")[0]
    reset = reset_pulse(time, wave["v(up)"], wave["v(dn)"], level, min(ref[1], div[1]) - CYCLE / 4)
    values = {"refbuf_delay_s": float(np.mean(buffer)), "pfd_delay_s": (up_delay + dn_delay) / 2,
              "pfd_reset_s": reset}
    return values, {"pfd_up_delay_s": up_delay, "pfd_dn_delay_s": dn_delay}


def detector_figures(folder, header, netlist, vdd, corner, lock_window=True):
    """Delays of the buffer and detector, and where asked the lock window's sample delay."""
    level = vdd / 2
    if not lock_window:
        wave, ref, div, _ = detector_run(folder, header, netlist, corner, vdd, "detector_short",
                                         np.zeros(SHORT_CYCLES))
        return timing_figures(wave, ref, div, level)

    offsets = np.concatenate([[0.0, 0.0], COARSE_OFFSETS, -COARSE_OFFSETS])
    wave, ref, div, flags = detector_run(folder, header, netlist, corner, vdd, "detector", offsets)
    values, details = timing_figures(wave, ref, div, level)
    skew = div[1] - ref[1]

    # lockwin thresholds, div late and early, refined about the coarse step
    seen = {"late": ([], []), "early": ([], [])}

    def record(offsets, ref, div, flags):
        for side, sign in (("late", 1), ("early", -1)):
            pick = sign * offsets >= 0
            seen[side][0].extend(sign * (div - ref)[pick])
            seen[side][1].extend(flags[pick])

    record(offsets, ref, div, flags)
    for refinement in range(REFINE_RUNS):
        targets = [np.array([0.0])]
        for side, sign in (("late", 1), ("early", -1)):
            _, (clear, flagged) = threshold(*seen[side], f"lockwin with div {side}")
            targets.append(sign * np.linspace(clear, flagged, FINE_POINTS + 2)[1:-1] - skew)
        offsets = np.concatenate(targets)
        _, ref, div, flags = detector_run(folder, header, netlist, corner, vdd, f"detector_fine{refinement + 1}",
                                          offsets)
        record(offsets, ref, div, flags)
    late, _ = threshold(*seen["late"], "lockwin with div late")
    early, _ = threshold(*seen["early"], "lockwin with div early")

    values["pfd_lockwin_s"] = lockwin_delay((late + early) / 2, values["pfd_delay_s"], values["pfd_reset_s"])
    details.update({"lockwin_late_s": late, "lockwin_early_s": early})
    return values, details


# divider

def divider_run(folder, header, netlist, corner, vdd, name, frequency, periods):
    """Prescaler and counters at N = 18 from a clock of the given frequency, div loaded by the detector."""
    stop = DIVIDER_RELEASE + (periods + 1.5) * N / frequency
    body = "\n".join([
        "Vvdd vdd 0 PWL(0 0 100p {vdd})", "Vvss vss 0 0",
        "* ck_div from a rounded square through a stage like the ring buffer's divider tap",
        f"Bck ck_src 0 V={{vdd}}/2*(1+tanh(4*sin(2*pi*{frequency:.6e}*time)))", "Rck ck_src ck_in 100",
        "Nckinp ck_mid ck_in vdd vdd pmos_lvt l=20n nfin=1", "Nckinn ck_mid ck_in vss vss nmos_lvt l=20n nfin=1",
        "Nckdrvp ck_div ck_mid vdd vdd pmos_lvt l=20n nfin=4", "Nckdrvn ck_div ck_mid vss vss nmos_lvt l=20n nfin=4",
        *[source(pin, pin, "{vdd}" if level else "0") for pin, level in PROGRAM.items()],
        ramp("rst", "rst", DIVIDER_RELEASE, rising=False),
        "xprescaler ck_div mc prescaled vdd vss prescaler",
        "xcounters prescaled p4 s0 s1 rst mc div vdd vss counters",
        "* the detector as div's load, held off",
        "Vref_tie ref_tie 0 0", "Vpfd_en pfd_en 0 0",
        "xpfd ref_tie div pfd_en up upb dn dnb lockwin vdd vss pfd",
        "Cck_in ck_in 0 {0.15f*wire}", "Cck_mid ck_mid 0 {0.15f*wire}",
        *wires(["ck_div", "mc", "prescaled", "div"])])

    def run(step):
        text = ngspice.deck(f"divider at {frequency / 1e9:g} GHz, {corner}", header, netlist, body,
                            f".tran 0.5p {stop:.4e} 0 {step:.1e} uic",
                            ["v(ck_div)", "v(prescaled)", "v(div)"], f"{name}.txt", top=False, klu=True)
        return ngspice.run(folder, name, text, f"{name}.txt")

    wave, _ = stepped(run, DIVIDER_STEPS)
    # the first div period after reset may be short
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    return wave, div[div > DIVIDER_RELEASE][1:]


def divider_figures(folder, header, netlist, vdd, corner):
    level = vdd / 2
    wave, div = divider_run(folder, header, netlist, corner, vdd, "divider_delay", N * FREF, DELAY_PERIODS)
    if not len(div):
        raise CharacteriseError(f"div gave no edge after its first period at {N * FREF / 1e9:g} GHz")
    time = wave["time"]
    clock = rising(time, wave["v(ck_div)"], level, what="ck_div")
    prescaled = rising(time, wave["v(prescaled)"], level, what="prescaled")
    # each div edge from the prescaler edge that clocked the counters, and that from its ck_div edge
    delay = [latency(clock, edge - latency(prescaled, edge, "div"), "prescaled") + latency(prescaled, edge, "div")
             for edge in div]

    fmax = None
    for frequency in FMAX_LIST:
        _, div = divider_run(folder, header, netlist, corner, vdd, f"divider_{frequency / 1e9:g}ghz", frequency,
                             COUNT_PERIODS + 1)
        if counts_right(div, 1 / frequency, N, COUNT_PERIODS):
            fmax = frequency
            break
    if fmax is None:
        raise CharacteriseError(f"the divider miscounts at every frequency of {[f / 1e9 for f in FMAX_LIST]} GHz")
    return {"divider_delay_s": float(np.mean(delay)), "divider_fmax_hz": fmax}


# entry points

def measure_loop(folder, header, netlist, vdd, corner, lock_window=True):
    """The loop's blocks; without lock_window, the short detector run that the loop alone needs."""
    folder = ngspice.prepare(folder)
    values = {"vdd_v": vdd}
    values.update(static_figures(folder, header, netlist, vdd, corner))
    detector, details = detector_figures(folder, header, netlist, vdd, corner, lock_window)
    values.update(detector)
    write_figures(folder / "details.txt", details)
    return values


def measure(folder, header, netlist, vdd, corner):
    values = measure_loop(folder, header, netlist, vdd, corner)
    values.update(divider_figures(Path(folder), header, netlist, vdd, corner))
    return values


def write_figures(path, values):
    Path(path).write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        values = measure_loop(folder, header, netlist, vdd, corner)
        print(f"loop_cpu_s = {cpu_seconds():.1f}")
        values.update(divider_figures(folder, header, netlist, vdd, corner))
    except (CharacteriseError, ngspice.SimulationError) as error:
        print(f"characterise_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print((folder / "details.txt").read_text(), end="")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
