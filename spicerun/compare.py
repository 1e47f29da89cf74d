"""Model against transistors: the parameter file of the loop alone around a fitted oscillator, the model's
step response from the harness, and the figures of both."""

from dataclasses import dataclass

import numpy as np

from measure import step
from measure.edges import MeasureError
from spicerun import ngspice

PS = 1e-12
MODES = {"phase": "phase_step", "frequency": "freq_step"}
MODEL_RUNS = {kind: f"model_{mode}" for kind, mode in MODES.items()}
# the settling run's divider is a behavioural one on the oscillator's phase, with no latency and no
# speed limit, so the model's ring starts at once and its divider has neither delay nor limit
IDEAL_DIVIDER = {"ring_start_s": 0.0, "divider_delay_s": 0.0, "divider_fmax_hz": 1e12}
# the harness places its first div edge on the requested phase; more than this apart means it did not
START_TOLERANCE = 2 * PS


def loop_values(measured, band, coefficients):
    """Parameter values of the loop alone: the measured blocks, the fitted band and an ideal divider."""
    c2, c1, c0 = (float(value) for value in coefficients)
    values = dict(measured)
    for name, value in (("c0", c0), ("c1", c1), ("c2", c2)):
        values[f"ring_{name}_b{band:02d}"] = value
    values.update(IDEAL_DIVIDER)
    return values


# the model modules are imported where they are used, so that a bench whose model part cannot run still
# runs its transistor part

def model_values(folder, header, netlist, vdd, corner, band, coefficients):
    from spicerun import characterise_blocks

    # the step modes leave the lock window out, so the short detector run serves
    ngspice.prepare(folder)
    measured = characterise_blocks.measure_loop(folder, header, netlist, vdd, corner, lock_window=False)
    return loop_values(measured, band, coefficients)


def model_step(folder, values, corner, kind, band, vctrl, start_error, stop_us, ratio):
    """Run the harness from vctrl with its first div edge start_error after ref; the phase errors of its run."""
    from spicerun import model_run

    name = MODEL_RUNS[kind]
    params = folder / f"{name}.params"
    edges = folder / f"{name}.edges"
    model_run.write_params(params, corner, values)
    model_run.run(folder, params, [f"+mode={MODES[kind]}", f"+n={ratio}", f"+band={band}", f"+vctrl={vctrl:.6f}",
                                   f"+phase_ps={start_error / PS:.3f}", f"+stop_us={stop_us:g}", f"+edges={edges}"],
                  name)
    stamps, errors = model_run.phase_errors(edges)
    if abs(errors[0] - start_error) > START_TOLERANCE:
        raise MeasureError(f"{name}: the first phase error is {errors[0] / PS:.2f} ps, "
                           f"not the {start_error / PS:.2f} ps asked for")
    return stamps, errors


def first_comparison(stamps, errors):
    """Time of the first comparison at the detector, the earlier of the first div edge and its ref edge."""
    return min(stamps[0], stamps[0] - errors[0])


def response(stamps, errors, kind):
    stamps = np.asarray(stamps, float)
    errors = np.asarray(errors, float)
    if not len(stamps):
        raise MeasureError("step: no phase error to measure")
    return step.response(stamps, errors, first_comparison(stamps, errors), kind)


@dataclass(frozen=True)
class Comparison:
    kind: str
    transistor: step.Response
    model: step.Response

    @property
    def error_pct(self):
        return step.error_pct(self.transistor, self.model)


def compare(transistor, model, kind):
    """Comparison of two runs, each given as (stamps, errors) from its first comparison on.

    The final value and so the settling time depend on how long a run lasts, and the transistor run is the
    shorter, so the model is judged over the same span."""
    stamps, errors = (np.asarray(values, float) for values in model)
    span = np.asarray(transistor[0], float)[-1]
    kept = stamps <= span
    return Comparison(kind, response(*transistor, kind), response(stamps[kept], errors[kept], kind))


def lines(prefix, comparison):
    """The figures as printed by a bench: the error, then peak, settling time and final value of each run."""
    out = [f"{prefix}_error_pct = {comparison.error_pct:.2f}"]
    for name, figure in (("transistor", comparison.transistor), ("model", comparison.model)):
        out += [f"{prefix}_peak_{name}_ps = {figure.peak / PS:.2f}",
                f"{prefix}_settle_{name}_ns = {figure.settle * 1e9:.1f}",
                f"{prefix}_final_{name}_ps = {figure.final / PS:.2f}"]
    return out
