#!/usr/bin/env python3
"""CPU-seconds of a deck's ngspice process, from the /proc/PID/stat line that the deck prints last."""

import os
import re
import sys
from pathlib import Path

STAT = re.compile(r"\d+ \(ngspice\) [A-Za-z]( -?\d+){20,}")


class LogError(Exception):
    pass


def cpu_seconds(text, ticks):
    """User plus system time of the one ngspice stat line in text, with ticks clock ticks a second."""
    lines = [line.strip() for line in text.split("\n") if STAT.fullmatch(line.strip())]
    if not lines:
        raise LogError("the log holds no /proc stat line of ngspice")
    if len(lines) > 1:
        raise LogError(f"the log holds {len(lines)} /proc stat lines of ngspice, where the deck prints one")
    fields = lines[0].split()

    # utime and stime, fields 14 and 15 of proc(5)
    return (int(fields[13]) + int(fields[14])) / ticks


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        text = log.read_text(errors="replace")
        seconds = cpu_seconds(text, os.sysconf("SC_CLK_TCK"))
    except KeyError:
        print("deck_cpu: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"deck_cpu: {log}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
