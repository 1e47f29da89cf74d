"""Trim and offset codes as the levels of quadbuf's and the comparator's control lines."""

TRIMS = ("trim_iq", "trim_i", "trim_q")
# quadbuf's port groups
GROUPS = (("trim_iq", False), ("trim_i", False), ("trim_q", False))
UNITS = 7
BINARY = 4
OFFSET_BITS = 7
OFFSET_LIMIT = (1 << OFFSET_BITS) - 1


def trim_lines(trim, complement=False):
    """Names of one group's lines in quadbuf's port order: units u1 to u7, then binary b0 to b3 (nu and nb
    for the complement)."""
    prefix = "n" if complement else ""
    return ([f"{trim}_{prefix}u{unit}" for unit in range(1, UNITS + 1)]
            + [f"{trim}_{prefix}b{bit}" for bit in range(BINARY)])


def all_trim_lines():
    return [line for trim, complement in GROUPS for line in trim_lines(trim, complement)]


def trim_levels(code, complement=False):
    """Line levels (0 or 1) of a two's-complement code from -64 to 63, in the order of trim_lines. The
    complement drives the switches with 127 less the code's switch count."""
    if not -64 <= code <= 63:
        raise ValueError(f"trim code {code} is outside -64 to 63")
    switches = 63 - code if complement else code + 64
    units, binary = switches >> BINARY, switches & ((1 << BINARY) - 1)
    return [int(unit <= units) for unit in range(1, UNITS + 1)] + [binary >> bit & 1 for bit in range(BINARY)]


def all_trim_levels(trim_iq, trim_i, trim_q):
    """Levels of quadbuf's trim ports, in the order of all_trim_lines."""
    chosen = {"trim_iq": trim_iq, "trim_i": trim_i, "trim_q": trim_q}
    return [level for trim, complement in GROUPS for level in trim_levels(chosen[trim], complement)]


def offset_lines():
    return [f"os_pb{bit}" for bit in range(OFFSET_BITS)] + [f"os_nb{bit}" for bit in range(OFFSET_BITS)]


def offset_levels(code):
    """Active-low line levels of an offset code from -127 to 127, in the order of offset_lines."""
    if not -OFFSET_LIMIT <= code <= OFFSET_LIMIT:
        raise ValueError(f"offset code {code} is outside -{OFFSET_LIMIT} to {OFFSET_LIMIT}")
    positive, negative = max(code, 0), max(-code, 0)
    return ([1 - (positive >> bit & 1) for bit in range(OFFSET_BITS)]
            + [1 - (negative >> bit & 1) for bit in range(OFFSET_BITS)])


def tied(levels, high="vdd", low="0"):
    """Levels written as supply nets, for a block whose codes stay fixed."""
    return " ".join(high if level else low for level in levels)


def centre_trims(high="vdd", low="0"):
    """quadbuf's 90 trim ports tied at code 0 of all three codes."""
    return tied(all_trim_levels(0, 0, 0), high, low)


def zero_offset(high="vdd", low="0"):
    """The comparator's 14 offset ports tied at code 0."""
    return tied(offset_levels(0), high, low)


def trim_pwl(schedule, edge):
    """Each trim line's PWL text, stepping at each (time, (trim_iq, trim_i, trim_q)) of the schedule, the
    first at time zero; a step takes the given edge time. Returns (line, PWL(...)) pairs."""
    levels = [all_trim_levels(*window) for _, window in schedule]
    found = []
    for index, name in enumerate(all_trim_lines()):
        values = ["{vdd}" if row[index] else "0" for row in levels]
        points = [f"0 {values[0]}"]
        for (at, _), before, after in zip(schedule[1:], values[:-1], values[1:]):
            points += [f"{at:.6e} {before}", f"{at + edge:.6e} {after}"]
        found.append((name, f"PWL({' '.join(points)})"))
    return found
