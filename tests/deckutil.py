# ----------------------------------------------------------------------------
# deckutil.py    parameters, options and sources of a deck
# ----------------------------------------------------------------------------

import ast
import operator
import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?|\.\d+)(e[-+]?\d+)?(meg|[fpnumkg])?(?!\w)", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class DeckError(Exception):
    """A deck line that the helpers cannot read."""


def statements(text):
    """The deck's lines with continuations joined and comments dropped, after its title."""
    lines = []
    for line in text.splitlines()[1:]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def evaluate(expression, names):
    """The value of a SPICE expression, with or without braces, from numbers with scale suffixes and names."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = NUMBER.sub(lambda match: repr(float(match[1] + (match[2] or "")) * SCALE.get((match[3] or "").lower(), 1)),
                      text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise DeckError(f"cannot evaluate {expression!r}")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError:
        raise DeckError(f"cannot parse {expression!r}") from None


def parameters(text, **given):
    """{name: value} of the deck's .param lines in order, with given values in place of the deck's."""
    names = {}
    for line in statements(text):
        if match := re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*(.+)", line):
            name = match[1].lower()
            names[name] = given[name] if name in given else evaluate(match[2], names)
    return names


def csparams(text, names):
    """{name: value} of the deck's .csparam lines, evaluated with names."""
    found = {}
    for line in statements(text):
        if match := re.fullmatch(r"(?i)\.csparam\s+(\w+)\s*=\s*(.+)", line):
            found[match[1].lower()] = evaluate(match[2], names)
    return found


def options(text):
    """{name: value} of the deck's .option lines, values as written."""
    found = {}
    for line in statements(text):
        if re.match(r"(?i)\.options?\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = value
    return found


def element(text, name):
    """The line of one element, looked up by name."""
    for line in statements(text):
        fields = line.split(None, 1)
        if fields[0].lower() == name.lower():
            return line
    raise DeckError(f"no element {name}")


def pwl(text, name, names):
    """(nodes, [(time, value)]) of a pwl source, its points evaluated with names."""
    line = element(text, name)
    match = re.fullmatch(r"(?i)\S+\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)", line)
    if not match:
        raise DeckError(f"{name} is not a pwl source: {line}")
    tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", match[3])
    if len(tokens) % 2:
        raise DeckError(f"{name} has an odd number of pwl values")
    values = [evaluate(token, names) for token in tokens]
    return (match[1], match[2]), list(zip(values[::2], values[1::2]))


def pulses(points):
    """(rise start, rise end, fall start, fall end, top) of each pulse of a pwl from zero."""
    found = []
    for (t0, v0), (t1, v1), (t2, v2), (t3, v3) in zip(points, points[1:], points[2:], points[3:]):
        if v0 == 0 and v1 != 0 and v2 == v1 and v3 == 0:
            found.append((t0, t1, t2, t3, v1))
    return found


# ----------------------------------------------------------------------------
# Runs with a stand-in driver
# ----------------------------------------------------------------------------

def with_stand_in(deck, stand_in, overrides=(), replace=()):
    """The deck's text with a stand-in driver included, .param overrides before .end and lines replaced."""
    title, body = Path(deck).read_text().split("\n", 1)
    for old, new in replace:
        if old not in body:
            raise DeckError(f"{old!r} is not in {deck}")
        body = body.replace(old, new)
    lines = "".join(f".param {name} = {value}\n" for name, value in overrides)
    body = re.sub(r"(?m)^\.end$", lambda match: lines + ".end", body)
    return f'{title}\n.include "{stand_in}"\n{body}'
