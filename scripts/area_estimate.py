#!/usr/bin/env python3
"""Estimate the analog area of kunqgen from its pre-layout netlists. This is an estimate from device fins
and capacitor values, not a layout."""

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# kit pitches (ASAP7 design rule manual)
FIN_PITCH_NM = 27.0  # FIN Design Rules, FIN.S.1, exact vertical fin pitch
GATE_PITCH_NM = 54.0  # GATE Design Rules, GATE.S.1, exact horizontal gate pitch

# Each fin is given one gate pitch by one fin pitch, and the fins are taken to cover a quarter of the
# transistors' area. Counted this way, the kit's 7.5-track cells cover 20 % (INVx1_ASAP7_75t_R, 6 fins in
# 0.162 x 0.270 um) and 40 % (INVx4_ASAP7_75t_R, 24 fins in 0.324 x 0.270 um) of their outline. Analog
# blocks also carry dummies, guard rings and matched routing.
TRANSISTOR_FILL = 0.25

# The kit has no capacitor device, so a MOM stack in the lower metals is assumed, with room kept
# around each array for its wiring.
CAPACITOR_DENSITY_FF_UM2 = 2.0
CAPACITOR_FILL = 0.75

# nominal corner; only these names may appear in a value besides subcircuit parameters
GLOBALS = {"rscale": 1.0, "cscale": 1.0, "wire": 1.0}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*")
IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: '{text}'")
    value = float(match.group(1) + (match.group(2) or ""))
    return value * SCALE.get(match.group(3), 1.0)


def parse(text):
    """The expression tree of a value as written in the netlist (number, {expression} or 'expression')."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    if not text.strip():
        raise NetlistError("empty value")

    words = []
    position = 0
    while position < len(text):
        character = text[position]
        if character.isalpha() or character == "_":
            match = IDENTIFIER.match(text, position)
            words.append(match.group(0))
        elif character.isdigit() or (character == "." and text[position + 1:position + 2].isdigit()):
            match = NUMBER.match(text, position)
            words.append(repr(number(match.group(0))))
        else:
            words.append(character)
            position += 1
            continue
        position = match.end()
    try:
        return ast.parse("".join(words), mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the value '{text}'") from None


def names(text):
    return {node.id for node in ast.walk(parse(text)) if isinstance(node, ast.Name)}


def evaluate(text, scope):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"unknown name '{node.id}' in '{text}'")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            except (ZeroDivisionError, OverflowError):
                raise NetlistError(f"cannot evaluate '{text}'") from None
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise NetlistError(f"cannot read the value '{text}'")

    return walk(parse(text))


def statements(path):
    """Logical lines of a netlist with their line numbers, continuations joined and comments dropped."""
    joined = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{line_number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([line_number, line])
    return joined


def split_parameters(words, where):
    plain = []
    parameters = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise NetlistError(f"{where}: cannot read '{word}'")
            parameters[name] = value
        elif parameters:
            raise NetlistError(f"{where}: '{word}' follows the parameters")
        else:
            plain.append(word)
    return plain, parameters


def read_netlists(paths):
    """Every subcircuit in the files: ports, default parameters and elements."""
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        current = None
        for line_number, line in statements(path):
            where = f"{path}:{line_number}"
            words = re.sub(r"\s*=\s*", "=", line).split()
            card = words[0]
            if card == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current['name']}")
                ports, defaults = split_parameters(words[1:], where)
                if not ports:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = ports.pop(0)
                if name in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {name} defined twice")
                current = {"name": name, "ports": ports, "defaults": defaults, "elements": []}
            elif card == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif card == ".end":
                break
            elif current is None:
                raise NetlistError(f"{where}: '{card}' outside a subcircuit")
            elif card[0] in "nmxcr":
                current["elements"].append((where, words))
            else:
                raise NetlistError(f"{where}: element '{card}' is not a transistor, instance, capacitor or "
                                   f"resistor")
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit in " + ", ".join(str(path) for path in paths))
    return subcircuits


def empty_tally():
    return {"transistors": 0, "fins": 0, "capacitance": 0.0, "wire_capacitance": 0.0, "resistance": 0.0}


def add(total, part):
    for key in total:
        total[key] += part[key]


def scope_of(circuit, parameters):
    scope = dict(GLOBALS)
    for key, value in circuit["defaults"].items():
        scope[key] = evaluate(value, GLOBALS)
    scope.update(parameters)
    return scope


def tally(subcircuits, name, parameters, stack=()):
    """Transistors, fins, drawn and wire-load capacitance and resistance of one instance of a subcircuit."""
    if name in stack:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    circuit = subcircuits[name]
    return tally_elements(subcircuits, circuit["elements"], scope_of(circuit, parameters), stack + (name,))


def tally_elements(subcircuits, elements, scope, stack):
    total = empty_tally()
    for where, words in elements:
        card = words[0]
        plain, values = split_parameters(words[1:], where)
        if card[0] in "nm":
            if len(plain) != 5:
                raise NetlistError(f"{where}: a transistor needs four nodes and a model")
            if "nfin" not in values:
                raise NetlistError(f"{where}: transistor {card} has no nfin")
            fins = evaluate(values["nfin"], scope)
            if fins < 1 or fins != int(fins):
                raise NetlistError(f"{where}: transistor {card} has nfin = {fins:g}")
            total["transistors"] += 1
            total["fins"] += int(fins)
        elif card[0] in "cr":
            if len(plain) != 3:
                raise NetlistError(f"{where}: {card} needs two nodes and a value")
            value = evaluate(plain[2], scope)
            if value <= 0:
                raise NetlistError(f"{where}: {card} = {value:g}")
            if card[0] == "r":
                total["resistance"] += value
            elif "wire" in names(plain[2]):
                # the estimated load of a wire, not a drawn capacitor
                total["wire_capacitance"] += value
            else:
                total["capacitance"] += value
        else:
            if len(plain) < 2:
                raise NetlistError(f"{where}: instance {card} names no subcircuit")
            child = plain[-1]
            if child not in subcircuits:
                raise NetlistError(f"{where}: subcircuit {child} is not defined")
            ports = subcircuits[child]["ports"]
            if len(plain) - 1 != len(ports):
                raise NetlistError(f"{where}: instance {card} has {len(plain) - 1} nodes, {child} has "
                                   f"{len(ports)} ports")
            unknown = set(values) - set(subcircuits[child]["defaults"])
            if unknown:
                raise NetlistError(f"{where}: {child} has no parameter {', '.join(sorted(unknown))}")
            passed = {key: evaluate(value, scope) for key, value in values.items()}
            add(total, tally(subcircuits, child, passed, stack))
    return total


def area_um2(part, density=CAPACITOR_DENSITY_FF_UM2):
    transistors = part["fins"] * FIN_PITCH_NM * GATE_PITCH_NM * 1e-6 / TRANSISTOR_FILL
    capacitors = part["capacitance"] * 1e15 / density / CAPACITOR_FILL
    return transistors, capacitors


def estimate(paths, top="kunqgen", density=CAPACITOR_DENSITY_FF_UM2):
    """Rows of (block, tally, transistor area, capacitor area): one for each instance in the top level, one
    for the top level's own elements where it has any, then the total."""
    subcircuits = read_netlists(paths)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} among the netlists")
    circuit = subcircuits[top]
    scope = scope_of(circuit, {})

    rows = []
    own = []
    for element in circuit["elements"]:
        where, words = element
        if words[0][0] == "x":
            part = tally_elements(subcircuits, [element], scope, (top,))
            rows.append((split_parameters(words[1:], where)[0][-1], part))
        else:
            own.append(element)
    part = tally_elements(subcircuits, own, scope, (top,))
    if part["transistors"] or part["capacitance"] or part["resistance"]:
        rows.append((f"{top} (own elements)", part))

    total = tally(subcircuits, top, {})
    rows.append(("total", total))
    return [(block, part, *area_um2(part, density)) for block, part in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", type=Path,
                        help="netlist files (default: every .sp file in spice/)")
    parser.add_argument("--top", default="kunqgen")
    parser.add_argument("--density", type=float, default=CAPACITOR_DENSITY_FF_UM2,
                        help="capacitor density in fF/um2 (default %(default)s)")
    options = parser.parse_args(argv)
    paths = options.netlists or sorted((ROOT / "spice").glob("*.sp"))
    if options.density <= 0:
        parser.error("the density must be positive")

    try:
        rows = estimate(paths, options.top, options.density)
    except (NetlistError, OSError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1

    print(f"Estimated analog area of {options.top}, pre-layout, at the nominal corner (an estimate, not a layout)")
    print(f"transistors: fins x {FIN_PITCH_NM:g} nm fin pitch x {GATE_PITCH_NM:g} nm gate pitch "
          f"/ {TRANSISTOR_FILL:g} fill")
    print(f"capacitors: {options.density:g} fF/um2 (MOM stack, assumed) / {CAPACITOR_FILL:g} fill")
    print("wire loads and resistors are not counted")
    print()
    header = f"{'block':<24}{'devices':>8}{'fins':>7}{'C (pF)':>10}{'R (kohm)':>10}" \
             f"{'fins (um2)':>12}{'C (um2)':>11}{'area (um2)':>12}"
    print(header)
    for block, part, transistors, capacitors in rows:
        if block == "total":
            print("-" * len(header))
        print(f"{block:<24}{part['transistors']:>8d}{part['fins']:>7d}{part['capacitance'] * 1e12:>10.3f}"
              f"{part['resistance'] * 1e-3:>10.1f}{transistors:>12.1f}{capacitors:>11.1f}"
              f"{transistors + capacitors:>12.1f}")
    total = rows[-1]
    print()
    print(f"wire loads not counted: {total[1]['wire_capacitance'] * 1e15:.2f} fF")
    print(f"total area estimate: {(total[2] + total[3]) * 1e-6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
