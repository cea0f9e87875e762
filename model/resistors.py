"""Thermal noise of the kit resistors that ngspice leaves silent."""

import ast
import math
import re

BOLTZMANN = 1.38064852e-23

# The body of res_xhigh_po is a resistor whose value depends on its own voltage, which
# ngspice treats as behavioural and gives no noise. A plain resistor of K times its value
# in parallel sees the same transfer and makes 4kT/(K R), so K times its contribution is
# the missing 4kT/R, while it takes only 1/K of the current.
SHADOW_FACTOR = 1e6
SHADOW_PREFIX = "rshadow_"
SILENT_BELOW = 0.5
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")

OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
}


def evaluate(text, names):
    """A parameter value: a number, or an expression in braces of numbers and known names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError as error:
        raise ValueError(f"unparsed parameter value {text!r}") from error
    return _value(tree, names, text)


def _value(node, names, text):
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, names, text), _value(node.right, names, text))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_value(node.operand, names, text)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id.lower() in names:
        return names[node.id.lower()]
    raise ValueError(f"cannot evaluate {text!r}")


def kit_resistors(lines):
    """(line index, name, first node, second node, model, geometry) of every kit resistor.

    The geometry is the model and its evaluated parameters, which defaults of the enclosing
    subcircuit resolve.
    """
    found = []
    defaults = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            defaults = {key.lower(): evaluate(value, {}) for key, value in PARAMETER.findall(line)}
            continue
        if head == ".ends":
            defaults = {}
            continue
        if not head.startswith("x") or len(words) < 5 or not KIT_RESISTOR.match(words[4]):
            continue
        parameters = tuple(sorted((key.lower(), round(evaluate(value, defaults), 6))
                                  for key, value in PARAMETER.findall(" ".join(words[5:]))))
        found.append((index, words[0], words[1], words[2], words[4].lower(), (words[4].lower(),) + parameters))
    return found


def geometries(lines):
    """Distinct resistor geometries of a netlist, in order of first appearance."""
    seen = []
    for *_, geometry in kit_resistors(lines):
        if geometry not in seen:
            seen.append(geometry)
    if not seen:
        raise ValueError("the netlist holds no kit resistor")
    return seen


def instance_text(geometry):
    model, *parameters = geometry
    return " ".join([model] + [f"{key}={value:g}" for key, value in parameters])


def lone_deck(title, header, geometry_list):
    """Every geometry once, in series from a 1 A AC current source, with their noise at 1 Hz."""
    lines = [title, f".include {header}", "ilone 0 n0 dc 0 ac 1"]
    for number, geometry in enumerate(geometry_list):
        bottom = f"n{number + 1}" if number + 1 < len(geometry_list) else "0"
        lines.append(f"xlone{number} n{number} {bottom} 0 {instance_text(geometry)}")
    across = []
    for number in range(len(geometry_list)):
        bottom = f"v(n{number + 1})" if number + 1 < len(geometry_list) else "0"
        across.append(f"let lone_r{number} = mag(v(n{number}) - {bottom})")
        across.append(f"print lone_r{number}")
    lines += [".control", "set num_threads=1", "ac lin 1 1 1"] + across
    # one frequency: the spectrum is the only plot and lists every device's density once
    lines += ["noise v(n0) ilone lin 1 1 1 1", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lone_readings(values, count, temperature_c):
    """(resistance, noise against 4kT/R) of each lone resistor from the deck's printed values."""
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    readings = []
    for number in range(count):
        name = f"lone_r{number}"
        if name not in values or not values[name] > 0 or not math.isfinite(values[name]):
            raise ValueError(f"no resistance for lone resistor {number}")
        resistance = values[name]
        prefix = f".xlone{number}."
        parts = [value for key, value in values.items()
                 if key.startswith("onoise") and prefix in key and not _is_component(key)]
        if not parts:
            raise ValueError(f"no noise listed for lone resistor {number}")
        if any(not math.isfinite(value) or value < 0 for value in parts):
            raise ValueError(f"lone resistor {number} has a noise that is negative or not finite")
        density = sum(value ** 2 for value in parts)
        readings.append((resistance, density / (kt4 * resistance)))
    return readings


def _is_component(name):
    return name.endswith(("_thermal", "_1overf"))


def silent(readings):
    """Which readings lack more than half of 4kT/R."""
    return [ratio < SILENT_BELOW for _, ratio in readings]


def add_shadows(lines, shadows):
    """Lines with a K R plain resistor after every kit resistor whose geometry is in `shadows`
    (geometry: resistance), and the shadows' names."""
    out = list(lines)
    names = []
    for index, name, first, second, _, geometry in reversed(kit_resistors(lines)):
        if geometry not in shadows:
            continue
        shadow = f"{SHADOW_PREFIX}{name.lower()}"
        out.insert(index + 1, f"{shadow} {first} {second} {SHADOW_FACTOR * shadows[geometry]:.9g}")
        names.append(shadow)
    return out, names
