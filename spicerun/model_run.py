"""The real-number model's harness: its parameter file and one run of it with its printed figures."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import lock
from measure.edges import MeasureError
from spicerun.harness import HarnessError, prebuilt

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ModelError(Exception):
    pass


def write_params(path, corner, values):
    """The parameter file the models read: the corner, then one name and value a line."""
    lines = [f"corner {corner}"]
    for name in sorted(values):
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ModelError(f"parameter name {name!r} cannot be read by the models")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def checked_harness():
    """The model harness that make built in build/model, once its stamp matches the tree's sources."""
    try:
        return prebuilt("model")
    except HarnessError as error:
        raise ModelError(f"model harness: {error}") from None


def figures_of(text):
    """Every 'name = value' line of a run's output; any other line that looks like a figure fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"unparsed figure line: {line}") from None
            if not math.isfinite(value):
                raise ModelError(f"figure that is not a number: {line}")
            found[match.group(1)] = value
    return found


def run(folder, params, plusargs, name, harness=None):
    """One run of the harness with folder/name.log; its output and its figures. Any failure raises."""
    folder = Path(folder)
    if harness is None:
        harness = checked_harness()
    log = folder / f"{name}.log"
    result = subprocess.run([str(harness), f"+params={Path(params).resolve()}", *plusargs], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ModelError(f"{name}: the model stopped (exit {result.returncode}); see {log}")
    for word in ("%Error", "%Fatal", "Assertion failed"):
        if word in result.stdout:
            raise ModelError(f"{name}: the model reported '{word}'; see {log}")
    return result.stdout, figures_of(result.stdout)


def read_edges(path):
    """ref and div edge times from a harness edge file."""
    ref, div = [], []
    with Path(path).open() as lines:
        for number, line in enumerate(lines, 1):
            words = line.split()
            if len(words) != 2 or words[0] not in ("ref", "div"):
                raise MeasureError(f"{path} line {number} cannot be read: {line.strip()}")
            try:
                (ref if words[0] == "ref" else div).append(float(words[1]))
            except ValueError:
                raise MeasureError(f"{path} line {number} cannot be read: {line.strip()}") from None
    if not ref or not div:
        raise MeasureError(f"{path} holds {len(ref)} ref and {len(div)} div edges")
    return np.array(ref), np.array(div)


def phase_errors(path):
    """Each div edge's time and its offset from the nearest ref edge, as the settling run is measured."""
    return lock.paired_errors(*read_edges(path))
