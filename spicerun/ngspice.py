"""Writing and running ngspice decks for the command benches."""

import os
import subprocess
import threading
from pathlib import Path

from measure.edges import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=12
osdi {model}
"""
OSDI = "asap7/models/osdi/bsimcmg.osdi"


# CPU of each finished run by folder, kept per child because benches run decks from several threads
_spent = {}
_spent_lock = threading.Lock()


class SimulationError(Exception):
    pass


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    model = Path(pdk) / OSDI
    if not model.is_file():
        raise SimulationError(f"no OSDI model at {model}")
    (folder / ".spiceinit").write_text(SPICEINIT.format(model=model))
    return folder


def bench_environment():
    """What signoff gives a command bench: its prepared run folder, header, netlist, corner and supply."""
    folder = prepare(os.environ["SIGNOFF_DIR"]).resolve()
    return (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]))


def deck(title, header, netlist, body, tran, saves, output, top=True, control=(), klu=False):
    """A deck that includes the corner's header and cells, and the top level when asked.

    klu selects the KLU solver, which suits transients only: it breaks .noise."""
    lines = [title, f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {ROOT / 'spice' / 'kunqgen.sp'}")
    lines += [".options method=trap" + (" klu" if klu else ""), body, tran, ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(saves)}", *control,
              "echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def echoed(folder, name, key):
    """A value that the deck's control section echoed as 'key = number'."""
    for line in (Path(folder) / f"{name}.log").read_text(errors="replace").split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == key and words[1] == "=":
            return float(words[2])
    raise SimulationError(f"{name}: the log holds no value of {key}")


def run(folder, name, text, output):
    """Run one deck in folder, and return its waveforms; any sign of an unfinished run fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with _spent_lock:
        where = folder.resolve()
        _spent[where] = _spent.get(where, 0.0) + usage.ru_utime + usage.ru_stime
    words = log.read_text(errors="replace")
    for hazard in ("timestep too small", "simulation interrupted", "doanalyses: ", "error:"):
        if hazard in words.lower():
            raise SimulationError(f"{name}: ngspice reported '{hazard.strip()}'; see {log}")
    if process.returncode != 0 or "run_complete" not in words:
        raise SimulationError(f"{name}: ngspice did not finish (exit {process.returncode}); see {log}")
    try:
        return read_wrdata(folder / output)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def cpu_seconds(folder):
    """User and system time of the runs in folder and below it that this process has finished."""
    folder = Path(folder).resolve()
    with _spent_lock:
        return sum(seconds for where, seconds in _spent.items() if where == folder or folder in where.parents)
