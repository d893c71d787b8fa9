"""A signed-off block's netlist holds only kit devices, our own primitives and subcircuits defined beside them."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..primitives.catalog import CELLS

KIT_PREFIX = "sky130_fd_pr__"
PRIMITIVES = frozenset(spec.name.lower() for spec in CELLS)
RAW_ELEMENTS = {
    "R": "resistor", "C": "capacitor", "L": "inductor", "V": "voltage source", "I": "current source",
    "E": "voltage-controlled voltage source", "F": "current-controlled current source",
    "G": "voltage-controlled current source", "H": "current-controlled voltage source",
    "B": "behavioural source", "K": "inductor coupling", "D": "diode", "Q": "bipolar transistor",
    "M": "MOSFET", "S": "voltage-controlled switch", "W": "current-controlled switch",
    "T": "transmission line", "A": "XSPICE code model",
}
CARDS = (".subckt", ".ends", ".end", ".param", ".global")
MISSING_SYMBOL = "IS MISSING !!!!"     # xschem's comment in place of an instance whose symbol it did not find
OPENING = {"'": "'", '"': '"', "{": "}", "(": ")"}
UNCLOSED = {"'": "quote", '"': "quote", "}": "brace", ")": "parenthesis"}


class NetlistError(ValueError):
    pass


@dataclass
class Token:
    text: str
    line: int           # physical line it was read from


@dataclass
class Statement:
    line: int           # first physical line
    tokens: list


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict        # lower-case name -> text
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subcircuits: list = field(default_factory=list)
    loose: list = field(default_factory=list)       # instances outside every .subckt
    problems: list = field(default_factory=list)    # (line, message) of what a block may not hold


# READING
def _strip_comment(text):
    """The text before an inline comment (';', or '$' or '//' after a blank), outside quotes and braces."""
    closing = []
    for index, char in enumerate(text):
        if closing:
            if char == closing[-1]:
                closing.pop()
            elif char in OPENING and closing[-1] not in "'\"":
                closing.append(OPENING[char])
            continue
        if char in OPENING:
            closing.append(OPENING[char])
        elif char == ";":
            return text[:index]
        elif char in "$/" and (index == 0 or text[index - 1] in " \t"):
            if char == "$" or text[index:index + 2] == "//":
                return text[:index]
    return text


def _split(text, line, where):
    """Tokens of one physical line; quotes, braces and parentheses keep their blanks."""
    if any(not (char.isprintable() and char.isascii()) and char != "\t" for char in text):
        raise NetlistError(f"{where}:{line}: cannot parse a line with control or non-ASCII characters")
    tokens, current, closing = [], "", []
    for char in text:
        if closing:
            current += char
            if char == closing[-1]:
                closing.pop()
            elif char in OPENING and closing[-1] not in "'\"":
                closing.append(OPENING[char])
        elif char in OPENING:
            current += char
            closing.append(OPENING[char])
        elif char in ")}":
            raise NetlistError(f"{where}:{line}: cannot parse '{text.strip()[:60]}': '{char}' closes nothing")
        elif char in " \t":
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if closing:
        raise NetlistError(f"{where}:{line}: cannot parse '{text.strip()[:60]}': a {UNCLOSED[closing[-1]]} is never "
                           "closed")
    if current:
        tokens.append(current)
    return [Token(token, line) for token in tokens]


def _join_assignments(tokens):
    """'w = 4', 'w= 4' and 'w =4' as the one token 'w=4'."""
    joined = []
    for token in tokens:
        if joined and (token.text.startswith("=") or joined[-1].text.endswith("=")):
            joined[-1] = Token(joined[-1].text + token.text, joined[-1].line)
        else:
            joined.append(token)
    return joined


def statements(path):
    """Logical lines of a netlist, comments dropped and '+' continuations joined, each token with its line."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such file")
    if not path.is_file():
        raise NetlistError(f"{path}: not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read it ({error})") from None
    if not text.strip():
        raise NetlistError(f"{path}: the file is empty")

    found = []
    for line, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped).strip()
        if body.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{line}: a continuation line with nothing to continue")
            found[-1].tokens.extend(_split(body[1:], line, path))
            continue
        if body:
            found.append(Statement(line, _split(body, line, path)))
    for statement in found:
        statement.tokens = _join_assignments(statement.tokens)
    return found


def _params(tokens, owner, path):
    params = {}
    for token in tokens:
        name, _, value = token.text.partition("=")
        if not name or not value:
            raise NetlistError(f"{path}:{token.line}: cannot parse the parameter '{token.text}' of {owner}")
        if name.lower() in params:
            raise NetlistError(f"{path}:{token.line}: {owner} sets '{name}' twice")
        params[name.lower()] = value
    return params


def _positional(statement, path):
    """The tokens before the first parameter, and the parameters, of a statement whose order is
    name, positional fields, then name=value pairs."""
    tokens = statement.tokens
    first = next((index for index, token in enumerate(tokens) if "=" in token.text), len(tokens))
    owner = tokens[0].text
    for token in tokens[first:]:
        if "=" not in token.text:
            where = "" if token.line == statement.line else f" (continued from line {statement.line})"
            raise NetlistError(f"{path}:{token.line}: '{token.text}' follows the parameters of {owner}{where}")
    return [token.text for token in tokens[1:first]], _params(tokens[first:], owner, path)


def read(path):
    """The subcircuits and instances of a netlist; raises NetlistError on what it cannot parse."""
    path = Path(path)
    netlist = Netlist(path)
    open_stack = []
    for statement in statements(path):
        head = statement.tokens[0].text
        keyword = head.lower()
        where = f"{path}:{statement.line}"
        if keyword.startswith("."):
            if keyword not in CARDS:
                raise NetlistError(f"{where}: '{head}' is no card of a block netlist (only "
                                   f"{', '.join(CARDS)})")
            if keyword == ".end":
                break
            if keyword == ".subckt":
                fields, _ = _positional(statement, path)
                if not fields:
                    raise NetlistError(f"{where}: .subckt without a name")
                if len(set(fields[1:])) != len(fields) - 1:
                    raise NetlistError(f"{where}: .subckt {fields[0]} names a port twice")
                open_stack.append(Subcircuit(fields[0], fields[1:], statement.line))
            elif keyword == ".ends":
                if not open_stack:
                    raise NetlistError(f"{where}: .ends with no .subckt open")
                closed = open_stack.pop()
                names = [token.text for token in statement.tokens[1:]]
                if names and names[0].lower() != closed.name.lower():
                    raise NetlistError(f"{where}: .ends {names[0]} closes .subckt {closed.name}")
                netlist.subcircuits.append(closed)
            continue

        letter = head[0].upper()
        if not head[0].isalpha():
            raise NetlistError(f"{where}: cannot parse '{' '.join(token.text for token in statement.tokens)[:60]}'")
        if letter in RAW_ELEMENTS:
            netlist.problems.append((statement.line, f"{head} is an ideal or raw element ({RAW_ELEMENTS[letter]})"))
            continue
        if letter != "X":
            netlist.problems.append((statement.line, f"{head} is no subcircuit instance"))
            continue
        fields, params = _positional(statement, path)
        if len(fields) < 2:
            raise NetlistError(f"{where}: {head} needs at least one node and its subcircuit")
        instance = Instance(head, fields[:-1], fields[-1], params, statement.line)
        (open_stack[-1].instances if open_stack else netlist.loose).append(instance)

    for line, text in enumerate(path.read_text().splitlines(), 1):
        if text.lstrip().startswith("*") and MISSING_SYMBOL in text:
            name = text.lstrip("* ").split()[0]
            netlist.problems.append((line, f"{name}: xschem found no symbol for it and wrote a comment instead"))
    if open_stack:
        raise NetlistError(f"{path}:{open_stack[-1].line}: .subckt {open_stack[-1].name} has no .ends")
    if not netlist.subcircuits:
        raise NetlistError(f"{path}: no .subckt")
    return netlist


# CHECK
def allowed_model(model, defined, extra):
    name = model.lower()
    return name.startswith(KIT_PREFIX) or name in PRIMITIVES or name in defined or name in extra


def check(path, allowed=()):
    """(ok, lines): one line for each element that is not allowed, or the reason the file cannot be checked."""
    try:
        netlist = read(path)
    except NetlistError as error:
        return False, [str(error)]
    defined = {subcircuit.name.lower() for subcircuit in netlist.subcircuits}
    extra = {name.lower() for name in allowed}
    problems = list(netlist.problems)
    instances = netlist.loose + [item for subcircuit in netlist.subcircuits for item in subcircuit.instances]
    for instance in instances:
        if not allowed_model(instance.model, defined, extra):
            problems.append((instance.line, f"{instance.name}: subcircuit {instance.model} is neither a kit device, "
                                            "one of our primitives nor defined in the file"))
    if problems:
        return False, [f"{path}:{line}: {message}" for line, message in sorted(problems)]
    names = " ".join(subcircuit.name for subcircuit in netlist.subcircuits)
    return True, [f"{path}: {len(instances)} instances in {names}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.checks.ideal", description=__doc__)
    parser.add_argument("netlists", nargs="+", help="SPICE netlists to check")
    parser.add_argument("--allow", nargs="*", default=[], metavar="SUBCKT",
                        help="further subcircuits that an instance may name")
    args = parser.parse_intermixed_args(argv)

    failed = []
    for path in args.netlists:
        ok, lines = check(path, args.allow)
        for line in lines:
            print(line)
        if not ok:
            failed.append(path)
    if failed:
        print(f"IDEAL FAIL: {len(failed)} of {len(args.netlists)} netlists ({' '.join(failed)})")
        return 1
    print(f"IDEAL PASS: {len(args.netlists)} of {len(args.netlists)} netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
