"""The Verilator builds that make leaves in build/, and the check that each was built from the tree's sources."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: folder whose make builds it, binary, make target of the project's Makefile
BUILDS = {
    "model": ("model", "build/model/model_tb", "make model"),
    "logic": ("tb", "build/logic/logic_tb", "make logic"),
}


class HarnessError(Exception):
    pass


def stamp_of(binary):
    binary = Path(binary)
    return binary.with_name(binary.name + ".sources")


def make_environment():
    """This process's environment less what a make above it passes down (its flags, -n among them, and jobserver)."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def manifest(directory, variables=()):
    """What make in directory would write in the stamp now: the tool, the flags and each source's digest."""
    try:
        result = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(directory), "manifest", *variables],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=make_environment())
    except OSError as error:
        raise HarnessError(f"make could not be run for {directory}: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise HarnessError(f"make -C {directory} manifest failed (exit {result.returncode}): {result.stderr.strip()}")
    return result.stdout


def subject(line):
    """What a stamp line is about: tool, flags or the source's path."""
    key, _, rest = line.partition(" ")
    return key if key in ("tool", "flags") else rest.strip()


def checked(directory, binary, rebuild, variables=()):
    """binary, once the stamp that make wrote beside it equals the manifest of the sources in directory now."""
    binary = Path(binary)
    stamp = stamp_of(binary)
    if not binary.is_file():
        raise HarnessError(f"{binary} is missing: build it with {rebuild} before the bench")
    if not stamp.is_file():
        raise HarnessError(f"{binary} has no stamp {stamp.name}, so its sources are unknown: rebuild it with {rebuild}")
    built = stamp.read_text().splitlines()
    now = manifest(directory, variables).splitlines()
    if built != now:
        changed = sorted({subject(line) for line in set(built) ^ set(now)})
        raise HarnessError(f"{binary} was built from other sources or flags than the tree's "
                           f"(differ: {', '.join(changed)}): rebuild it with {rebuild}")
    return binary


def prebuilt(name):
    """The project's own build of name (model or logic), checked against the tree."""
    directory, binary, rebuild = BUILDS[name]
    return checked(ROOT / directory, ROOT / binary, rebuild)
