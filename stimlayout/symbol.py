# ----------------------------------------------------------------------------
# symbol.py    xschem symbols for the generated instances
# ----------------------------------------------------------------------------

import re

HEADER     = "v {xschem version=3.4.5 file_version=1.2}"
DIRECTIONS = ("in", "out", "inout")
WORD       = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# drawing grid, in xschem units
PITCH = 20
BODY  = 60
STUB  = 20
PIN   = 2.5
TEXT  = 0.2


def _check(name, pins):
    if not WORD.fullmatch(str(name)):
        raise ValueError(f"{name!r} is not a usable subcircuit name")
    if not pins:
        raise ValueError(f"{name}: a symbol needs at least one pin")

    seen = set()
    for pin in pins:
        if len(pin) != 2:
            raise ValueError(f"{name}: {pin!r} is not a (name, direction) pair")
        pin_name, direction = pin
        if not WORD.fullmatch(str(pin_name)):
            raise ValueError(f"{name}: {pin_name!r} is not a usable pin name")
        if direction not in DIRECTIONS:
            raise ValueError(f"{name}: pin {pin_name} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        # ngspice folds node names to lower case, so DA and da are one port.
        if pin_name.lower() in seen:
            raise ValueError(f"{name}: pin {pin_name} is given twice")
        seen.add(pin_name.lower())


def _sides(pins):
    """Inputs go left, outputs right, and each inout pin to the shorter side."""
    left, right = [], []
    for index, (pin_name, direction) in enumerate(pins):
        if direction == "in" or (direction == "inout" and len(left) <= len(right)):
            left.append((index, pin_name, direction))
        else:
            right.append((index, pin_name, direction))
    return left, right


def _number(value):
    return f"{value:g}"


def symbol_text(name, pins):
    """The .sym text of an xschem symbol that calls subcircuit name with pins in port order."""
    pins = list(pins)
    _check(name, pins)
    left, right = _sides(pins)
    rows = max(len(left), len(right))
    top, bottom = -PITCH, PITCH * rows

    # properties
    # The subcircuit name is written out rather than taken from @symname, so a
    # renamed or relocated copy of the file still calls the right cell.
    # spice_primitive stops xschem from descending into a missing name.sch and
    # writing an empty .subckt of that name, which would shadow the real netlist.
    lines = [
        HEADER,
        "G {}",
        "K {type=subcircuit",
        f'format="@name @pinlist {name}"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    corners = [(-BODY, top), (BODY, top), (BODY, bottom), (-BODY, bottom)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {_number(x0)} {_number(y0)} {_number(x1)} {_number(y1)} {{}}")

    # pins
    # The boxes are written in port order and also carry sim_pinnumber, which
    # xschem sorts @pinlist by when every pin has one.
    placed = []
    for side, members in ((-1, left), (1, right)):
        for row, (index, pin_name, direction) in enumerate(members):
            placed.append((index, side, PITCH * row, pin_name, direction))
    for index, side, y, pin_name, direction in sorted(placed):
        x = side * (BODY + STUB)
        lines.append(f"B 5 {_number(x - PIN)} {_number(y - PIN)} {_number(x + PIN)} {_number(y + PIN)} "
                     f"{{name={pin_name} dir={direction} sim_pinnumber={index + 1}}}")
    for index, side, y, pin_name, direction in sorted(placed):
        lines.append(f"L 4 {_number(side * (BODY + STUB))} {_number(y)} {_number(side * BODY)} {_number(y)} {{}}")
    for index, side, y, pin_name, direction in sorted(placed):
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{pin_name}}} {_number(side * (BODY - 5))} {_number(y - 6)} 0 {flip} {TEXT} {TEXT} {{}}")

    # names
    lines.append(f"T {{@name}} {_number(-BODY)} {_number(top - 16)} 0 0 {TEXT} {TEXT} {{}}")
    lines.append(f"T {{{name}}} 0 {_number(bottom + 4)} 0 0 {TEXT} {TEXT} {{hcenter=true}}")
    return "\n".join(lines) + "\n"
