"""Phase noise and jitter of the loop at one corner, estimated from the ring's impulse sensitivity and the
.noise of every source at its operating point (ngspice has no periodic noise analysis, and its devices are
silent in transient). The kit's model cards carry no noise parameters, so every flicker term is
BSIM-CMG's default."""

import datetime
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spicerun.characterise_ring import loaded_ring
from spicerun.loop import FREF
from measure import edges, noise_budget
from measure.jitter import BAND
from spicerun import ngspice

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
DIVIDES = (18, 12)
TAP_NAMES = [f"p{k}" for k in range(8)]
TAPS = len(TAP_NAMES)

# impulse sensitivity
KICK_NODE = "p2"
KICKS = 20
KICK_CHARGE = 0.25e-15
# 1/e half-width of each Gaussian kick
KICK_WIDTH = 3 * PS
# the halved run repeats the first kicks, one in each quarter of the cycle
HALVED = 4
# halving the kicks must halve their shifts within this share
LINEARITY = 0.1
# the ring settles within a period of a kick, so three periods between kicks leave two of clean edges
KICK_SPACING = 3
SETTLE_PERIODS = 1.0
ENABLE = 0.1e-9
# kicks from 0.8 ns, less than three periods after the start at 3 GHz, left the edge fit 45 fs off
START_PERIODS = 8
# edges read from this many periods ahead of the first kick
SETTLED_BEFORE = 3
# vring is still settling from the start when the kicks begin, which moves the period by about 0.003 %
# over the run at tt; without these terms the fit puts that drift into the kicks' steps (halved kicks read
# 0.54 of the full ones at tt, and the cube alone left 0.45 at slow, where powers up to five read 0.49)
DRIFT_POWERS = (2, 3, 4, 5)
# 100 steps a period read the ISF's mean and rms within 1.5 % of 200 steps at tt (band 11, 4.5 GHz),
# at half the cost
STEPS_PER_PERIOD = 100
# the lock voltage from the band's quadratic must give the carrier within this share (band 0 at fast
# ran 0.95 % slow)
CARRIER_TOLERANCE = 0.02
FIT_RESIDUAL = 0.05
# the model's loop and the band's quadratic must agree on the lock voltage
LOCK_AGREEMENT = 0.02

# .noise sweeps; white and flicker are fitted below 10 MHz, because the pump's spectrum at the held vctrl
# rises above about 20 MHz
SWEEP = "dec 5 1e3 1e7"
SPECTRUM_POINTS_PER_DECADE = 20
STAGE_FIT_RESIDUAL = 0.05


class NoiseError(Exception):
    pass


# netlist

def subckt_devices(netlist, name):
    """Transistor lines of the first definition of a subcircuit, as (name, d, g, s, b, rest)."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return devices
        if inside and words[0][0] in "Nn" and len(words) >= 6:
            devices.append((words[0], *words[1:5], " ".join(words[5:])))
    raise NoiseError(f"{netlist}: no complete subcircuit {name}")


def selects_klu(text):
    """Whether a deck's options lines (.options or option in its control section) name KLU."""
    return any(re.match(r"\s*\.?options?\b", line, re.I) and re.search(r"\bklu\b", line, re.I)
               for line in text.split("\n"))


def driving(devices, node):
    """Devices whose drain or source is node."""
    found = [device for device in devices if node in (device[1], device[3])]
    if not found:
        raise NoiseError(f"no device drives {node}")
    return found


def header_devices(devices, taps):
    """The ring's header: devices on vring gated by no tap, and those behind them on their own nets."""
    chosen = [d for d in devices if "vring" in (d[1], d[3]) and d[2] not in taps]
    inner = {net for d in chosen for net in (d[1], d[3])} - {"vring", "vdd", "vss"}
    chosen += [d for d in devices if d not in chosen and inner & {d[1], d[3]}]
    if not chosen:
        raise NoiseError("the ring has no header devices on vring")
    return chosen


def device_lines(devices):
    return [f"{name} {d} {g} {s} {b} {rest}" for name, d, g, s, b, rest in devices]


def corner_kelvin(header):
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1]) + 273.15
    raise NoiseError(f"{header} sets no .temp")


# loop figures from the block characterisation

def lock_voltage(values, band, frequency):
    """vctrl at which the band's quadratic gives frequency, inside or next to the control window."""
    c0, c1, c2 = (values[f"ring_{name}_b{band:02d}"] for name in ("c0", "c1", "c2"))
    low, high = values["ring_window_low_v"], values["ring_window_high_v"]
    roots = np.roots([c2, c1, c0 - frequency])
    roots = [float(r.real) for r in roots if abs(r.imag) < 1e-9 and low - 0.1 <= r.real <= high + 0.1]
    if len(roots) != 1:
        raise NoiseError(f"band {band} reaches {frequency / 1e9:g} GHz at {len(roots)} voltages near its window")
    level = roots[0]
    return level, abs(c1 + 2 * c2 * level)


def pump_current(values, level):
    points = int(values["pump_points"])
    grid = [values[f"pump_vctrl_v_{k}"] for k in range(points)]
    up = np.interp(level, grid, [values[f"pump_up_a_{k}"] for k in range(points)])
    dn = np.interp(level, grid, [values[f"pump_dn_a_{k}"] for k in range(points)])
    return float((up + dn) / 2)


# impulse sensitivity run

def kick_plan(period, halved=False):
    """Time and charge of every kick. The first few phases are spread over a quarter cycle each, and the
    halved run repeats only those, at the same times, so that each halved kick meets the ring at exactly the
    phase of its full one."""
    spread = KICKS // HALVED
    order = [(index % HALVED) * spread + index // HALVED for index in range(KICKS)]
    count = HALVED if halved else KICKS
    times = np.array([START_PERIODS * period + ENABLE + (index * KICK_SPACING + order[index] / KICKS) * period
                      for index in range(count)])
    return times, np.full(count, KICK_CHARGE / 2 if halved else KICK_CHARGE)


def isf_deck(header, netlist, band, level, period, halved):
    times, charges = kick_plan(period, halved)
    pulses = " + ".join(f"{charge / (KICK_WIDTH * math.sqrt(math.pi)):.6e}*exp(-((time-{at:.6e})/{KICK_WIDTH:.3e})^2)"
                        for at, charge in zip(times, charges))
    stop = times[-1] + KICK_SPACING * period
    step = period / STEPS_PER_PERIOD
    body = "\n".join([
        "Vvdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {level:.6f}",
        f"Ven en 0 PWL(0 0 {ENABLE:.3e} 0 {ENABLE + 25 * PS:.3e} {{vdd}})",
        *[f"Vband{bit} band{bit} 0 {{{band >> bit & 1}*vdd}}" for bit in range(4)],
        *loaded_ring(),
        "* Gaussian charge kicks into one tap, which set no breakpoints in the run",
        f"Bkick 0 {KICK_NODE} I = {pulses}"])
    saves = [f"v({tap})" for tap in TAP_NAMES] + ["v(ck_i)", "v(xring.vring)"]
    name = "isf_halved" if halved else "isf"
    text = ngspice.deck(f"ring impulse sensitivity, band {band}", header, netlist, body,
                        f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", saves, f"{name}.txt", top=False,
                        klu=True)
    return name, text


def tap_trains(wave, first_kick, period):
    """Rising and falling crossings of every tap at the middle of its own swing before the kicks."""
    time = wave["time"]
    clean = (time > first_kick - 2 * period) & (time < first_kick - 3 * KICK_WIDTH)
    trains = []
    for tap in TAP_NAMES:
        values = wave[f"v({tap})"]
        level = (values[clean].max() + values[clean].min()) / 2
        for rising in (True, False):
            found = edges.crossings(time, values, level, rising=rising)
            trains.append(found[found > first_kick - SETTLED_BEFORE * period])
    return trains


def kick_shifts(trains, times, period):
    """Edge shift after each kick, from one least-squares fit of every clean edge: an offset for each edge
    train, one period, a step at each kick and a slow drift."""
    span = times[-1] - times[0] + KICK_SPACING * period
    steps = len(trains) + 1 + len(DRIFT_POWERS)

    # edges are counted in the ring's own period, which may be a per cent off the asked one, and over
    # sixty periods that would miscount
    before = trains[0][trains[0] < times[0] - 3 * KICK_WIDTH]
    if len(before) < 2:
        raise NoiseError("the ring gave fewer than two edges before its first kick")
    own = float(np.median(np.diff(before)))
    if abs(own / period - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1 / own / 1e9:.3f} GHz, not near {1 / period / 1e9:.3f} GHz")

    rows, observed = [], []
    for index, train in enumerate(trains):
        if len(train) < 2:
            raise NoiseError("a tap gave no edges around the kicks")
        for edge in train:
            if np.any((edge > times - 3 * KICK_WIDTH) & (edge < times + SETTLE_PERIODS * period)):
                continue
            row = np.zeros(steps + len(times))
            row[index] = 1
            row[len(trains)] = round((edge - train[0]) / own)
            row[len(trains) + 1:steps] = ((edge - times[0]) / span) ** np.array(DRIFT_POWERS)
            row[steps:] = edge > times
            rows.append(row)
            observed.append(edge)
    rows, observed = np.array(rows), np.array(observed)
    if len(observed) < 2 * rows.shape[1]:
        raise NoiseError(f"{len(observed)} clean edges for {rows.shape[1]} unknowns")
    solution = np.linalg.lstsq(rows, observed, rcond=None)[0]
    residual = float(np.std(observed - rows @ solution))
    return solution[steps:], float(solution[len(trains)]), residual


def tap_phase(rising, at, period):
    before = rising[rising < at - 3 * KICK_WIDTH]
    if not len(before):
        raise NoiseError(f"no ck_i edge before the kick at {at * 1e9:.4f} ns")
    return ((at - before[-1]) / period) % 1.0


def ring_isf(wave, halved_wave, n, band, level, vdd, stage_nets):
    """Phase, phase shift per coulomb (rad/C) and the stage's bias at each kick, and the mean vring; the
    halved run, where there is one, checks that the kicks are small."""
    carrier = n * FREF
    period = 1 / carrier
    times, charges = kick_plan(period)
    shifts, measured, residual = kick_shifts(tap_trains(wave, times[0], period), times, period)
    if abs(measured / period - 1) > CARRIER_TOLERANCE:
        raise NoiseError(f"band {band} at {level:.4f} V runs at {1 / measured / 1e9:.4f} GHz, "
                         f"not {carrier / 1e9:g} GHz")
    spread = float(np.sqrt(np.mean(shifts ** 2)))
    if residual > FIT_RESIDUAL * spread:
        raise NoiseError(f"the edge fit leaves {residual * 1e15:.1f} fs rms against kick shifts of "
                         f"{spread * 1e15:.1f} fs rms")
    linearity = None
    if halved_wave is not None:
        halved_times, _ = kick_plan(period, halved=True)
        halved, _, _ = kick_shifts(tap_trains(halved_wave, halved_times[0], period), halved_times, period)
        paired = shifts[:HALVED]
        linearity = float(np.dot(paired, halved) / np.dot(paired, paired)) / 0.5
        if abs(linearity - 1) > LINEARITY:
            raise NoiseError(f"halving the kick scales its shift by {linearity / 2:.3f}, not 0.5: the kicks "
                             f"are not small")

    # bias of the kicked tap's stage over the last clean period before the kicks
    saves = {net: f"v({net})" if net in TAP_NAMES else f"v(xring.{net})" for net in stage_nets}
    missing = [save for save in saves.values() if save not in wave]
    if missing:
        raise NoiseError(f"the impulse run saved no {missing}")
    rising = edges.crossings(wave["time"], wave["v(ck_i)"], vdd / 2)
    clean = rising[rising < times[0] - 3 * KICK_WIDTH]
    if len(clean) < 3:
        raise NoiseError("the ring gave fewer than three edges before its first kick")
    phases = np.array([tap_phase(rising, at, measured) for at in times])
    order = np.argsort(phases)
    phases = phases[order]
    sensitivity = 2 * math.pi * shifts[order] / (measured * charges[order])
    bias = [{net: float(np.interp(clean[-2] + phase * measured, wave["time"], wave[save]))
             for net, save in saves.items()} for phase in phases]
    span = (wave["time"] >= clean[-2]) & (wave["time"] <= clean[-1])
    vring = float(np.trapezoid(wave["v(xring.vring)"][span], wave["time"][span]) / (clean[-1] - clean[-2]))
    return {"period": measured, "phases": phases, "sensitivity": sensitivity, "bias": bias, "vring": vring,
            "linearity": linearity, "residual": residual}


def cycle_mean(phases, values):
    """Mean over one cycle of samples at rising phases in [0, 1), trapezoids closed around the cycle."""
    phases = np.append(phases, phases[0] + 1.0)
    values = np.append(values, values[0])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(phases)))


# .noise runs with one node held by a source whose current is the output

def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two frequencies")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if data.shape[1] != len(lines[0]) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: columns do not match {lines[0]}")
    return {name: data[:, column] for column, name in enumerate(lines[0])}


def fit_white_flicker(frequencies, density, what):
    """A + B/f fitted to a one-sided density, each point weighted by its own level."""
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if np.any(density <= 0):
        raise NoiseError(f"{what}: a noise density is not positive")
    rows = np.column_stack([1 / density, 1 / (frequencies * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    model = white + flicker / frequencies
    worst = float(np.max(np.abs(model / density - 1)))
    if white < 0 or flicker < 0 or worst > STAGE_FIT_RESIDUAL:
        raise NoiseError(f"{what}: white plus 1/f noise misses the .noise spectrum by {worst * 100:.1f} %")
    return float(white), float(flicker)


def held_noise(folder, name, header, netlist, lines, cases, input_source="vdummy", echoes=()):
    """Current noise through the source vsense that holds one node, for each case of source values.

    Each case is a dict of source name to dc value. Returns, for each case, the held current, the white and
    1/f parts of the output density (A^2/Hz) and of the density referred to input_source, and the echoed
    expressions."""
    body = [*lines, "Hsense sense 0 vsense 1"]
    if input_source == "vdummy":
        body += ["Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k"]
    body = "\n".join(body)
    control = []
    for index, case in enumerate(cases):
        control += [f"alter {source} dc = {value:.6f}" for source, value in case.items()]
        control += ["op", f"let held_{index} = i(vsense)", f"echo held_{index} = $&held_{index}"]
        for expression_index, expression in enumerate(echoes):
            control += [f"let echo_{index}_{expression_index} = {expression}",
                        f"echo echo_{index}_{expression_index} = $&echo_{index}_{expression_index}"]
        control += [f"noise v(sense) {input_source} {SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_{index}.txt onoise_spectrum inoise_spectrum"]
    text = ngspice.deck(name, header, netlist, body, ".tran 1p 5p", ["v(sense)"], f"{name}_op.txt", top=False,
                        control=control)
    # the default sparse solver: KLU breaks .noise. Only an options line selects it; a folder's name in an
    # include line may hold the letters
    if selects_klu(text):
        raise NoiseError(f"{name}: the noise deck must not select KLU")
    ngspice.run(folder, name, text, f"{name}_op.txt")
    found = []
    for index in range(len(cases)):
        columns = read_columns(Path(folder) / f"{name}_{index}.txt")
        frequency = columns["frequency"]
        entry = {"current": ngspice.echoed(folder, name, f"held_{index}"),
                 "output": fit_white_flicker(frequency, columns["onoise_spectrum"] ** 2, f"{name} case {index}"),
                 "input": fit_white_flicker(frequency, columns["inoise_spectrum"] ** 2, f"{name} case {index}"),
                 "echo": [ngspice.echoed(folder, name, f"echo_{index}_{k}") for k in range(len(echoes))]}
        found.append(entry)
    return found


def supplies(vdd):
    return [f"Vvdd vdd 0 {vdd:.6f}", "Vvss vss 0 0"]


def held_sources(nets, node, values):
    lines = [f"V{net} {net} 0 dc {values[net]:.6f}" for net in nets if net not in (node, "vdd", "vss")]
    return lines + [f"Vsense {node} 0 dc {values[node]:.6f}"]


def stage_cases(nets, node, biases):
    return [{("vsense" if net == node else f"v{net}"): bias[net] for net in nets if net not in ("vdd", "vss")}
            for bias in biases]


def nets_of(devices):
    return sorted({net for device in devices for net in device[1:5]})


# one source at a time

def ring_source(folder, header, netlist, stage, isf, vdd):
    """Phase density of the free-running ring from its stage's noise at every kick phase."""
    nets = nets_of(stage)
    biases = isf["bias"]
    lines = [*supplies(vdd), *held_sources(nets, KICK_NODE, biases[0]), *device_lines(stage)]
    found = held_noise(folder, "ring_stage", header, netlist, lines, stage_cases(nets, KICK_NODE, biases))
    white = np.array([entry["output"][0] for entry in found])
    flicker = np.array([entry["output"][1] for entry in found])
    sensitivity = isf["sensitivity"]

    # the densities follow the bias round the cycle: white noise counts through the sensitivity's rms,
    # flicker only through its mean
    white_term = cycle_mean(isf["phases"], sensitivity ** 2 * white)
    flicker_term = cycle_mean(isf["phases"], sensitivity * np.sqrt(flicker)) ** 2
    detail = {"isf_rms_rad_per_fc": math.sqrt(cycle_mean(isf["phases"], sensitivity ** 2)) * 1e-15,
              "isf_mean_rad_per_fc": cycle_mean(isf["phases"], sensitivity) * 1e-15,
              "isf_fit_residual_fs": isf["residual"] * 1e15}
    if isf["linearity"] is not None:
        detail["isf_linearity"] = isf["linearity"]

    # the other taps see the same sensitivity shifted in phase, each from a stage of its own
    def density(frequencies):
        return TAPS * (white_term + flicker_term / frequencies) / (2 * math.pi * frequencies) ** 2
    return density, detail


def header_source(folder, header, netlist, devices, level, vring, vdd):
    """The header's noise referred to vctrl, V^2/Hz."""
    lines = [*supplies(vdd), f"Vctrl vctrl 0 dc {level:.6f} ac 1", f"Vsense vring 0 dc {vring:.6f}",
             *device_lines(devices)]
    (entry,) = held_noise(folder, "header", header, netlist, lines, [{}], input_source="vctrl")
    white, flicker = entry["input"]
    detail = {"header_current_ua": abs(entry["current"]) * 1e6}
    return (lambda frequencies: white + flicker / frequencies), detail


def pump_sources(folder, header, netlist, level, vdd, duty):
    """Pump and bias noise into vctrl with both switches on, each weighted by the switches' on-time."""
    on = [*supplies(vdd), "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
          "xpump up upb dn dnb nbias pbias vctrl vdd vss pump",
          "Cnbias nbias 0 {0.3f*wire}", "Cpbias pbias 0 {0.3f*wire}", f"Vsense vctrl 0 dc {level:.6f}"]
    (whole,) = held_noise(folder, "pump_bias", header, netlist,
                          [*on, "Vbias_en bias_en 0 {vdd}", "Vvhold_en vhold_en 0 0",
                           "xbias bias_en nbias pbias vhold_en vctrl vdd vss bias"],
                          [{}], echoes=("v(nbias)", "v(pbias)"))
    nbias, pbias = whole["echo"]
    (alone,) = held_noise(folder, "pump", header, netlist,
                          [*on, f"Vnbias nbias 0 dc {nbias:.6f}", f"Vpbias pbias 0 dc {pbias:.6f}"], [{}])
    if abs(alone["current"] - whole["current"]) > 1e-3 * abs(whole["current"]) + 1e-9:
        raise NoiseError(f"the pump with its bias held carries {alone['current']:.4e} A, "
                         f"with the bias block {whole['current']:.4e} A")
    pump_white, pump_flicker = alone["output"]
    bias_white = whole["output"][0] - pump_white
    bias_flicker = whole["output"][1] - pump_flicker
    if bias_white < -1e-3 * pump_white or bias_flicker < -1e-3 * pump_flicker:
        raise NoiseError("the pump is quieter with its bias block than with its bias held")

    # white noise gated at duty keeps duty of its density; the gated 1/f part near dc keeps duty squared,
    # and its images around the reference harmonics are left out
    def weighted(white, flicker):
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        return lambda frequencies: duty * white + duty ** 2 * flicker / frequencies
    return weighted(pump_white, pump_flicker), weighted(bias_white, bias_flicker), \
        {"pump_on_noise_pa_per_rthz": math.sqrt(pump_white) * 1e12}


def edge_source(folder, name, header, netlist, stages, vdd, delay):
    """Phase density at the detector's input from the edge jitter of a chain of stages.

    Each stage is (devices, output node, input levels); its output is held at mid-supply with its input at
    the rail that drives the edge, and the chain's delay is shared equally between its stages."""
    white_variance, flicker_scale = 0.0, 0.0
    share = delay / len(stages)
    for index, (devices, node, inputs) in enumerate(stages):
        values = dict(inputs, vdd=vdd, vss=0.0, **{node: vdd / 2})
        nets = nets_of(devices)
        missing = [net for net in nets if net not in values]
        if missing:
            raise NoiseError(f"{name} stage {node}: no level for {missing}")
        lines = [*supplies(vdd), *held_sources(nets, node, values), *device_lines(devices)]
        (entry,) = held_noise(folder, f"{name}_{index}", header, netlist, lines, [{}])
        current = abs(entry["current"])
        if current <= 0:
            raise NoiseError(f"{name} stage {node} drives no current at mid-supply")
        white, flicker = entry["output"]
        white_variance += white * share / (2 * current ** 2)
        flicker_scale += (share / current) ** 2 * flicker

    def density(frequencies):
        return (2 * math.pi * FREF) ** 2 * (2 * white_variance / FREF + flicker_scale / frequencies)
    return density, {f"{name}_edge_jitter_fs": math.sqrt(white_variance) * 1e15}


# the corner's estimate

def frequency_grid():
    low, high = BAND
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), round(decades * SPECTRUM_POINTS_PER_DECADE) + 1)


def write_spectra(path, corner, n, band, level, result):
    names = list(result.levels)
    lines = ["# phase noise L(f) in dBc/Hz by source at the ring's output, model estimate from .noise and ISF",
             "# sensitivities; BSIM-CMG default flicker, because the kit's model cards carry no noise parameters",
             f"# corner {corner}, N = {n}, carrier {n * FREF / 1e9:g} GHz, band {band}, vctrl {level:.4f} V",
             f"# run {os.path.relpath(Path(path).resolve().parent.parent, ROOT)}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
             "frequency_hz total " + " ".join(names)]
    for index, frequency in enumerate(result.frequencies):
        levels = [result.total_levels[index]] + [result.levels[name][index] for name in names]
        lines.append(f"{frequency:.6e} " + " ".join(f"{level:.3f}" for level in levels))
    Path(path).write_text("\n".join(lines) + "\n")


def measure(folder, header, netlist, vdd, corner, values, locks):
    """Jitter at each N of DIVIDES, by source; locks maps N to the band the logic kept and the model's
    lock voltage."""
    folder = ngspice.prepare(folder)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    kelvin = corner_kelvin(header)
    ring = subckt_devices(netlist, "ring")
    stage = driving(ring, KICK_NODE)
    stage_nets = [net for net in nets_of(stage) if net not in ("vdd", "vss")]
    if "vring" not in stage_nets:
        raise NoiseError(f"the stage driving {KICK_NODE} does not hang from vring")
    header_set = header_devices(ring, TAP_NAMES)
    duty = values["pfd_reset_s"] * FREF
    if not 0 < duty < 0.5:
        raise NoiseError(f"the reset pulse of {values['pfd_reset_s'] / PS:.1f} ps gives an on-time of {duty}")

    # reference buffer and divider edges, the same at every N
    refbuf = subckt_devices(netlist, "refbuf")
    counters = subckt_devices(netlist, "counters")
    refbuf_density, refbuf_detail = edge_source(
        folder, "refbuf", header, netlist,
        [(driving(refbuf, "mid"), "mid", {"ref_in": vdd}), (driving(refbuf, "ref"), "ref", {"mid": 0.0})],
        vdd, values["refbuf_delay_s"])
    # the whole divider delay is counted against its output buffer, which overstates that buffer's share;
    # the TSPC stages ahead of it have no static bias point of their own
    divider_density, divider_detail = edge_source(
        folder, "divider", header, netlist,
        [(driving(counters, "divb"), "divb", {"q1": vdd}), (driving(counters, "div"), "div", {"divb": 0.0})],
        vdd, values["divider_delay_s"])

    frequencies = frequency_grid()

    # the impulse runs, the halved one at the first N only, two at a time
    operating = {}
    for n in DIVIDES:
        band, model_level = locks[n]
        level, kvco = lock_voltage(values, band, n * FREF)
        if abs(level - model_level) > LOCK_AGREEMENT:
            raise NoiseError(f"N = {n}: band {band} reaches {n * FREF / 1e9:g} GHz at {level:.4f} V, but the "
                             f"model locked at {model_level:.4f} V")
        operating[n] = (band, level, kvco, ngspice.prepare(folder / f"n{n}"))
    runs = [(n, halved) for n in DIVIDES for halved in (False, True) if not halved or n == DIVIDES[0]]
    with ThreadPoolExecutor(2) as pool:
        jobs = {}
        for n, halved in runs:
            band, level, _, where = operating[n]
            name, text = isf_deck(header, netlist, band, level, 1 / (n * FREF), halved)
            jobs[n, halved] = pool.submit(ngspice.run, where, name, text, f"{name}.txt")
        waves = {key: job.result() for key, job in jobs.items()}

    def one(n):
        band, level, kvco, where = operating[n]
        isf = ring_isf(waves[n, False], waves.get((n, True)), n, band, level, vdd, stage_nets)
        ring_density, detail = ring_source(where, header, netlist, stage, isf, vdd)
        header_density, more = header_source(where, header, netlist, header_set, level, isf["vring"], vdd)
        detail.update(more)
        pump_density, bias_density, more = pump_sources(where, header, netlist, level, vdd, duty)
        detail.update(more)
        loop = noise_budget.Loop(icp=pump_current(values, level), resistance=values["filter_r_ohm"],
                                 c1=values["filter_c1_f"], c2=values["filter_c2_f"], kvco=kvco, n=n)
        resistor = noise_budget.resistor_density(loop.resistance, kelvin)
        sources = {"ring": ("oscillator_phase", ring_density(frequencies)),
                   "header": ("control_voltage", header_density(frequencies)),
                   "pump": ("control_current", pump_density(frequencies)),
                   "bias": ("control_current", bias_density(frequencies)),
                   "resistor": ("resistor_voltage", np.full_like(frequencies, resistor)),
                   "refbuf": ("input_phase", refbuf_density(frequencies)),
                   "divider": ("input_phase", divider_density(frequencies))}
        result = noise_budget.budget(loop, sources, n * FREF, frequencies)
        write_spectra(folder / f"phase_noise_n{n}.txt", corner, n, band, level, result)
        detail.update({"vctrl_v": level, "kvco_ghz_per_v": kvco / 1e9, "icp_ua": loop.icp * 1e6})
        return result, detail

    found = {n: one(n) for n in DIVIDES}

    figures = {}
    for n, (result, detail) in found.items():
        figures[f"jitter_n{n}_ps"] = result.total_jitter / PS
        for name, value in detail.items():
            figures[f"{name}_n{n}"] = value
    worst, total = noise_budget.worst({n: found[n][0].total_jitter for n in DIVIDES})
    figures["jitter_rms_ps"] = total / PS
    figures["jitter_worst_n"] = worst
    for name, value in found[worst][0].jitter.items():
        figures[f"jitter_{name}_ps"] = value / PS
    figures.update(refbuf_detail)
    figures.update(divider_detail)
    return figures
