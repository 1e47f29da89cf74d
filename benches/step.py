#!/usr/bin/env python3
"""Frequency-step bench: the loop's transistor blocks around the oscillator fitted at the corner, started
1 % fast at zero phase error, against the real-number model started the same way."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spicerun import compare, loop  # noqa: E402
from measure.edges import MeasureError, read_wrdata  # noqa: E402
from spicerun import ngspice  # noqa: E402

PS = 1e-12
OFFSET = 0.01

# early stop: every 10 ns from the first check, the run ends once tau has spanned less than 10 ps over the
# last 110 ns. A span rather than a distance from the mean stops a slow drift from passing, and the extra
# 10 ns keep the measured settling time clear of the final span that measure/step.py asks for.
FIRST_CHECK = 0.25e-6
CHECK_STEP = 10e-9
CHECK_SPAN = 110e-9
CHECK_RANGE = 10.0
# fixed bound where the loop does not settle; the slow corner's filter zero is 1.44 times lower
SETTLE_BOUND = {"tt": 0.75e-6, "slow": 0.95e-6, "fast": 0.75e-6}
MODEL_STOP_US = 1.5

# each pause prints these three messages, which can land inside other lines because ngspice's two
# streams share the log
PAUSE = (re.compile(r"\d+ ?: condition met: stop +when time > [-+.e\d]+"),
         re.compile(r"doAnalyses: pause requested"),
         re.compile(r"(?:run )?simulation interrupted"))
HAZARDS = ("simulation interrupted", "doanalyses: ", "error:")


def early_stop(text, bound):
    """The deck with its run replaced by one that pauses at each check and ends once tau has settled."""
    control = "\n".join([
        f"let check = {FIRST_CHECK:.4e}",
        f"stop when time > {FIRST_CHECK:.4e}",
        "run",
        f"while check < {bound:.4e}",
        f"  let from = check - {CHECK_SPAN:.4e}",
        "  meas tran tau_high MAX v(tau) from=$&from to=$&check",
        "  meas tran tau_low MIN v(tau) from=$&from to=$&check",
        f"  if tau_high - tau_low < {CHECK_RANGE}",
        "    echo settled_at = $&check",
        "    break",
        "  end",
        f"  let check = check + {CHECK_STEP:.4e}",
        "  delete all",
        f"  if check < {bound:.4e}",
        "    stop when time > $&check",
        "  end",
        "  resume",
        "end"])
    if text.count(".control\nrun\n") != 1:
        raise ngspice.SimulationError("the settling deck's control section has changed; the early stop cannot be placed")
    return text.replace(".control\nrun\n", f".control\n{control}\n")


def until_settled(bound):
    """A runner for settling_run with the early stop, which ngspice reports as an interrupted run."""

    def run(folder, name, text, output):
        folder = Path(folder)
        (folder / f"{name}.sp").write_text(early_stop(text, bound))
        log = folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log.open("w"), stderr=subprocess.STDOUT)
        words = log.read_text(errors="replace")
        if "timestep too small" in words.lower():
            raise ngspice.SimulationError(f"{name}: ngspice reported 'timestep too small'; see {log}")
        pauses = [len(pattern.findall(words)) for pattern in PAUSE]
        if len(set(pauses)) != 1:
            raise ngspice.SimulationError(f"{name}: the log's pauses do not match the early stop's; see {log}")
        for pattern in PAUSE:
            words = pattern.sub("", words)
        for hazard in HAZARDS:
            if hazard in words.lower():
                raise ngspice.SimulationError(f"{name}: ngspice reported '{hazard.strip()}'; see {log}")
        if result.returncode != 0 or "run_complete" not in words:
            raise ngspice.SimulationError(f"{name}: ngspice did not finish (exit {result.returncode}); see {log}")
        try:
            return read_wrdata(folder / output)
        except MeasureError as error:
            raise ngspice.SimulationError(f"{name}: {error}") from None

    return run


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, corner, vdd = ngspice.bench_environment()
    target = loop.N * loop.FREF
    low, high = loop.WINDOW_LOW, vdd - loop.WINDOW_HEADROOM

    # band, fit, and the start 1 % fast
    band, coefficients = loop.search_and_fit(folder, header, netlist, vdd)
    vctrl = loop.lock_point(coefficients, target, low, high)
    fast = loop.lock_point(coefficients, (1 + OFFSET) * target, low, high)
    if vctrl is None or fast is None:
        print(f"band {band} does not reach {target / 1e9:.2f} GHz and {OFFSET:.0%} above it inside the window",
              file=sys.stderr)
        return 1
    print(f"vctrl_fit_v = {vctrl:.4f}")
    print(f"vctrl_fast_v = {fast:.4f}")
    fitted = loop.cpu_seconds()
    print(f"fit_cpu_s = {fitted:.0f}")

    # the loop's blocks for the model
    values = compare.model_values(folder / "blocks", header, netlist, vdd, corner, band, coefficients)
    measured = loop.cpu_seconds()
    print(f"blocks_cpu_s = {measured - fitted:.0f}")

    # transistor run: the oscillator's lead at the first ref edge is exactly the buffer's delay, so div
    # arrives with ref there; the behavioural divider gains 1 % of the elapsed time before that
    first_ref = 1 / loop.FREF + values["refbuf_delay_s"]
    start_error = first_ref * (1 + OFFSET) - 1 / loop.FREF
    wave, step = loop.stepped(
        lambda step: loop.settling_run(folder, header, netlist, coefficients, fast, vdd, corner, step,
                                       start_error=start_error, stop=SETTLE_BOUND[corner],
                                       run=until_settled(SETTLE_BOUND[corner])),
        loop.SETTLE_STEPS[corner])
    stamps, errors = loop.detector_errors(wave, vdd)
    settled = loop.cpu_seconds()
    print(f"settle_step_ps = {step / PS:.0f}")
    print(f"settle_stop_ns = {wave['time'][-1] * 1e9:.1f}")
    print(f"transistor_start_error_ps = {errors[0] / PS:.3f}")
    print(f"transistor_cpu_s = {fitted + settled - measured:.0f}")

    # model run from the same start
    model = compare.model_step(folder, values, corner, "frequency", band, fast, errors[0], MODEL_STOP_US, loop.N)
    print(f"model_start_error_ps = {model[1][0] / PS:.3f}")
    print(f"model_cpu_s = {measured - fitted + loop.cpu_seconds() - settled:.0f}")

    result = compare.compare((stamps, errors), model, "frequency")
    print(f"frequency step runs: transistor settle.log, model {compare.MODEL_RUNS['frequency']}.log")
    for line in compare.lines("frequency_step", result):
        print(line)
    print(f"cpu_s = {loop.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
