#!/usr/bin/env python3
"""Model bench: every block measured in its cell at the corner, the parameter file written from it, the
models with the logic run from reset at N = 12 to 18, and the jitter estimate at N = 12 and 18."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spicerun import (characterise_blocks, characterise_noise, characterise_quadrature,  # noqa: E402
                     characterise_ring, model_run)
from measure.edges import MeasureError  # noqa: E402
from spicerun import ngspice  # noqa: E402

DIVIDES = range(12, 19)
# reset to calibration done takes about 3 us at tt; a run that has not finished by then has failed
STOP_US = 20.0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, corner, vdd = ngspice.bench_environment()

    try:
        harness = model_run.checked_harness()
    except model_run.ModelError as error:
        print(error, file=sys.stderr)
        return 1

    # blocks in their cells, each in a folder of its own; they share nothing, so they run side by side, which
    # shortens the bench's wall time and leaves its CPU time as it was
    parts = (("blocks", characterise_blocks), ("quadrature", characterise_quadrature), ("ring", characterise_ring))
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = {name: pool.submit(part.measure, folder / name, header, netlist, vdd, corner) for name, part in parts}
        values = {}
        for name, job in jobs.items():
            found = job.result()
            overlap = set(found) & set(values)
            if overlap:
                raise RuntimeError(f"{name} measured {sorted(overlap)} again")
            values.update(found)
    for name, _ in parts:
        print(f"{name}_cpu_s = {ngspice.cpu_seconds(folder / name):.0f}")
    for name in characterise_quadrature.NAMES:
        print(f"{name} = {values[name]:.6e}")
    params = folder / "params.txt"
    model_run.write_params(params, corner, values)

    # from reset, every N; nothing else runs meanwhile, so the children's time is theirs
    before = cpu_seconds()
    worst = None
    misses = []
    locks = {}
    for n in DIVIDES:
        _, figures = model_run.run(folder, params, ["+mode=reset", f"+n={n}", f"+stop_us={STOP_US}",
                                                       f"+trace={folder / f'trace_n{n}.txt'}"],
                                   f"reset_n{n}", harness=harness)
        time_us = figures["lock_time_us"]
        settled = figures["in_window"] == 1 and not any(figures[flag] for flag in
                                                         ("fail_band", "fail_lock", "fail_trim"))
        print(f"lock_time_n{n}_us = {time_us:.4f}")
        print(f"band_n{n} = {figures['band']:.0f}")
        print(f"vctrl_lock_n{n}_v = {figures['vctrl_lock_v']:.4f}")
        locks[n] = (int(figures["band"]), figures["vctrl_lock_v"])
        if time_us < 0 or not settled:
            misses.append(n)
            print(f"miss: N = {n} did not finish calibration inside the control window "
                  f"(lock_time_us {time_us}, in_window {figures['in_window']:.0f}, fail_band "
                  f"{figures['fail_band']:.0f}, fail_lock {figures['fail_lock']:.0f}, "
                  f"fail_trim {figures['fail_trim']:.0f})", file=sys.stderr)
            time_us = STOP_US
        worst = time_us if worst is None else max(worst, time_us)
    print(f"unsettled = {len(misses)}")
    print(f"lock_time_us = {worst:.4f}")
    print(f"reset_cpu_s = {cpu_seconds() - before:.0f}")

    # jitter at the bands and lock voltages the logic kept. An N that never settled has no lock to estimate
    # it at, so the estimate is left out there and on a failure, and the jitter row fails while the lock rows
    # are still judged.
    unlocked = [n for n in characterise_noise.DIVIDES if n in misses]
    noise = {}
    if unlocked:
        print(f"jitter: no estimate: the model did not settle at N = {', '.join(map(str, unlocked))}",
              file=sys.stderr)
    else:
        try:
            noise = characterise_noise.measure(folder / "noise", header, netlist, vdd, corner, values,
                                               {n: locks[n] for n in characterise_noise.DIVIDES})
        except (characterise_noise.NoiseError, ngspice.SimulationError, MeasureError) as error:
            print(f"jitter: no estimate: {error}", file=sys.stderr)
    for name, value in noise.items():
        print(f"{name} = {value:.6g}")
    print(f"noise_cpu_s = {ngspice.cpu_seconds(folder / 'noise'):.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
