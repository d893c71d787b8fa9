"""Hand figures of a poly resistor unit, evaluated from the kit's own model files at tt."""

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .capacitance import FigureError

# MODEL SETS
# signoff simulates with the kit's combined (continuous) models; libs.tech/ngspice holds the older discrete ones.
MODEL_SETS = {
    "combined": {
        "library": "combined/sky130.lib.spice",
        "files": ["combined/continuous/parameters_fet_tt.spice", "combined/continuous/parameters_res_nom.spice",
                  "combined/continuous/models_global.spice", "combined/continuous/models_resistors.spice",
                  "combined/rescap/sky130_fd_pr__model__res.model.spice"],
    },
    "ngspice": {
        "library": "ngspice/sky130.lib.spice",
        "files": ["ngspice/r+c/res_typical__cap_typical__lin.spice"],
        "includes_of": "ngspice/sky130_fd_pr__model__linear.model.spice",
    },
}
TEMPERATURE = 27.0


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict      # name -> expression text, from the .subckt line
    params: dict        # from .param lines inside it
    elements: list      # logical lines of its elements


@dataclass
class UnitResistance:
    body: float         # ohm, resistors whose name holds "body"
    ends: float         # ohm, every other resistor of the chain
    pieces: dict        # element path -> ohm

    @property
    def total(self):
        return self.body + self.ends


# READING
def _logical_lines(path):
    """Lines with '+' continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        text = raw.split(";")[0].rstrip()
        stripped = text.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(text):
    """name = value pairs of a line, where a value runs to the next assignment."""
    marks = list(re.finditer(r"([A-Za-z_]\w*)\s*=\s*", text))
    found = {}
    for index, mark in enumerate(marks):
        stop = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[mark.end():stop].strip()
        if not value:
            raise FigureError(f"kit: '{mark.group(1)} =' has no value in '{text[:80]}'")
        found[mark.group(1).lower()] = value
    return found


def read_models(paths):
    """Global parameters and subcircuits of the files, in order; later values replace earlier ones."""
    params, subckts = {}, {}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            lower = line.lower()
            if lower.startswith(".subckt"):
                head = line.split("=", 1)[0].split()
                ports = [word.lower() for word in head[2:]]
                if "=" in line:
                    ports = ports[:-1]
                current = Subckt(head[1].lower(), ports, assignments(line), {}, [])
                subckts[current.name] = current
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith(".param"):
                (current.params if current else params).update(assignments(line[len(".param"):]))
            elif current is not None and not lower.startswith("."):
                current.elements.append(line)
    return params, subckts


def _section_params(library, section):
    """The .param lines of one .lib section of a library file, its includes left out."""
    params, inside = {}, False
    for line in _logical_lines(library):
        words = line.lower().split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:1] == [".endl"]:
            inside = False
        elif inside and words[:1] == [".param"]:
            params.update(assignments(line[len(".param"):]))
    return params


def model_files(kit_root, model_set):
    """The files of a model set, with those that its linear model file includes for res_xhigh_po."""
    entry = MODEL_SETS[model_set]
    tech = Path(kit_root) / "libs.tech"
    files = [tech / name for name in entry["files"]]
    if "includes_of" in entry:
        parent = tech / entry["includes_of"]
        for line in _logical_lines(parent):
            match = re.match(r'\.include\s+"?([^"\s]+)"?', line, re.I)
            if match and "res_xhigh_po" in match.group(1):
                files.append((parent.parent / match.group(1)).resolve())
    for path in files:
        if not path.is_file():
            raise FigureError(f"kit: {path} does not exist")
    return files


# EXPRESSIONS
def _pwr(base, exponent):
    return math.copysign(abs(base) ** exponent, base)


FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "log": math.log, "exp": math.exp,
             "pow": math.pow, "pwr": _pwr, "tanh": math.tanh, "agauss": lambda *args: 0.0,
             "gauss": lambda *args: 0.0}
ALLOWED = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant, ast.Add, ast.Sub,
           ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


class Scope:
    """Parameters evaluated on demand; a name that a scope does not define is looked up in its parent."""

    def __init__(self, expressions, parent=None):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.parent = parent
        self.values = {}
        self.busy = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.busy:
                raise FigureError(f"kit: parameter {name} depends on itself")
            self.busy.add(name)
            self.values[name] = evaluate(self.expressions[name], self)
            self.busy.discard(name)
            return self.values[name]
        if self.parent is not None:
            return self.parent.value(name)
        if name == "temper":
            return TEMPERATURE
        raise FigureError(f"kit: parameter {name} is not defined")

    def root(self):
        scope = self
        while scope.parent is not None:
            scope = scope.parent
        return scope


def evaluate(text, scope):
    """A SPICE expression with node voltages taken as zero."""
    expression = text.strip().strip("'\"")
    expression = re.sub(r"\bv\s*\([^()]*\)", "0", expression, flags=re.I).replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(expression.lower(), mode="eval")
    except SyntaxError:
        raise FigureError(f"kit: cannot read the expression '{text}'") from None
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED):
            raise FigureError(f"kit: '{text}' holds {type(node).__name__}, which this reader does not evaluate")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS):
            raise FigureError(f"kit: '{text}' calls a function that this reader does not know")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.value(node.id)
        if isinstance(node, ast.UnaryOp):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call):
            return FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args))
        left, right = walk(node.left), walk(node.right)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                      ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
        return operations[type(node.op)]()

    return walk(tree)


# SERIES CHAIN OF A UNIT
def _element_value(line):
    match = re.search(r"\br\s*=\s*", line, re.I)
    if not match:
        raise FigureError(f"kit: resistor '{line[:60]}' gives no r =")
    rest = line[match.end():]
    if rest.startswith("{"):
        depth = 0
        for index, char in enumerate(rest):
            depth += {"{": 1, "}": -1}.get(char, 0)
            if depth == 0:
                return rest[:index + 1]
    return rest.split()[0]


def _resistors(subckt, scope, subckts, prefix, pieces):
    """Resistors of a subcircuit and of those it instantiates, as (node, node, ohm) in its own nodes."""
    edges = []
    for line in subckt.elements:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "r":
            ohm = evaluate(_element_value(line), scope)
            pieces[prefix + words[0].lower()] = ohm
            edges.append((words[1].lower(), words[2].lower(), ohm, prefix + words[0].lower()))
        elif kind == "x":
            head = [word.lower() for word in line.split("=", 1)[0].split()]
            position = next((index for index, word in enumerate(head) if index and word in subckts), None)
            if position is None:
                continue
            child = subckts[head[position]]
            nodes = head[1:position]
            given = {key: str(evaluate(value, scope)) for key, value in assignments(line).items()}
            inner = Scope({**child.defaults, **child.params, **given}, scope.root())
            mapping = dict(zip(child.ports, nodes))
            for first, second, ohm, label in _resistors(child, inner, subckts, prefix + words[0].lower() + ".", pieces):
                edges.append((mapping.get(first, f"{words[0]}.{first}"), mapping.get(second, f"{words[0]}.{second}"),
                              ohm, label))
    return edges


def unit_resistance(kit_root, model_set, model, width, length):
    """Resistance of one unit at tt and zero bias: the chain of the model's resistors from its first
    port to its second, each evaluated from the kit's expressions."""
    if model_set not in MODEL_SETS:
        raise FigureError(f"model set '{model_set}' is none of {', '.join(MODEL_SETS)}")
    files, params, subckts = _kit(kit_root, model_set)
    top = subckts.get(model.lower())
    if top is None:
        raise FigureError(f"kit: no subcircuit {model} in {', '.join(str(path) for path in files)}")
    scope = Scope({**top.defaults, **top.params, "w": repr(width), "l": repr(length)}, Scope(params))
    pieces = {}
    edges = _resistors(top, scope, subckts, "", pieces)
    chain = _chain(edges, top.ports[0], top.ports[1])
    body = sum(ohm for _, _, ohm, label in chain if "body" in label.rsplit(".", 1)[-1])
    ends = sum(ohm for _, _, ohm, label in chain if "body" not in label.rsplit(".", 1)[-1])
    return UnitResistance(body, ends, {label: ohm for _, _, ohm, label in chain})


def _chain(edges, start, stop):
    """The resistors that join start to stop one after another, with no branch."""
    chain, node, left = [], start, list(edges)
    while node != stop:
        step = [edge for edge in left if node in edge[:2]]
        if len(step) != 1:
            raise FigureError(f"kit: node {node} of the resistor's model meets {len(step)} resistors, not one")
        edge = step[0]
        left.remove(edge)
        chain.append(edge)
        node = edge[1] if edge[0] == node else edge[0]
    return chain


def _kit(kit_root, model_set):
    """Files, global parameters at tt and subcircuits of a model set."""
    if model_set not in MODEL_SETS:
        raise FigureError(f"model set '{model_set}' is none of {', '.join(MODEL_SETS)}")
    files = model_files(kit_root, model_set)
    params, subckts = read_models(files)
    params.update(_section_params(Path(kit_root) / "libs.tech" / MODEL_SETS[model_set]["library"], "tt"))
    return files, params, subckts


def temperature_coefficients(kit_root, model_set, model, element):
    """tc1, tc2 and tnom that the kit gives the named resistor of a model's chain, on its own line or on
    its .model card; tnom is None where the kit leaves it out, so ngspice takes 27 C."""
    files, params, subckts = _kit(kit_root, model_set)
    for subckt in subckts.values():
        if subckt.name != model.lower():
            continue
        for line in subckt.elements:
            words = line.split()
            if words[0].lower() != element.lower():
                continue
            found = assignments(line)
            card = words[3] if len(words) > 3 else "r"
            if card.lower() != "r" and "=" not in card and not card.startswith("{"):
                found.update(_model_card(files, card.lower()))
            if "tc1" not in found:
                continue
            scope = Scope({**subckt.defaults, **subckt.params, "w": "1", "l": "1"}, Scope(params))
            return {key: evaluate(found[key], scope) if key in found else None for key in ("tc1", "tc2", "tnom")}
    raise FigureError(f"kit: no resistor {element} with a temperature coefficient under {model} "
                      f"in the {model_set} models")


def temperature_factor(coefficients, temperature):
    """R(temperature) / R(tnom) for a resistor with tc1 and tc2; ngspice's 27 C where tnom is left out."""
    tnom = coefficients["tnom"] if coefficients["tnom"] is not None else 27.0
    delta = temperature - tnom
    return 1 + coefficients["tc1"] * delta + coefficients["tc2"] * delta ** 2


def _model_card(files, name):
    for path in files:
        for line in _logical_lines(path):
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".model" and words[1].lower() == name:
                return assignments(" ".join(words[3:]))
    return {}
