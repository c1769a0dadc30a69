# ----------------------------------------------------------------------------
# blocks.py    block cell names to generators, and their views
# ----------------------------------------------------------------------------

import json
import pathlib
import re

from stimlayout import library, magic

from .driver import Driver
from .ota import Ota
from .trim_layout import Trim

TCL = pathlib.Path(__file__).parent / "tcl"
BLOCKS = {"ota": Ota}
NAMED = {"driver": Driver, "trim": Trim}


class BlockError(RuntimeError):
    pass


def block(name):
    """The generator parameters that a block cell name stands for."""
    if name in NAMED:
        return NAMED[name].from_name(name)
    for prefix, kind in BLOCKS.items():
        if name.startswith(prefix + "_"):
            return kind.from_name(name)
    raise ValueError(f"{name!r} names no block ({', '.join(BLOCKS)})")


def is_block(name):
    return name in NAMED or any(name.startswith(prefix + "_") for prefix in BLOCKS)


def draw_script(instance, gds_path):
    module = type(instance).__module__.rsplit(".", 1)[-1]
    return "\n".join([
        *(f"source {{{magic.TCL / name}.tcl}}" for name in ["common", *instance.tcl_modules()]),
        *(f"source {{{path}}}" for path in sorted(TCL.glob("*.tcl"))),
        f"stimlayout::build {module} {{{magic.tcl_dict(instance.tcl_parameters())}}} {{{gds_path}}}",
    ])


def views(name, out):
    """The library's views of a cell that a block has: GDS, ring description and LVS netlist."""
    paths = library.views(name, out)
    return {key: paths[key] for key in ("gds", "rings", "spice")}


def remove_views(name, out):
    for path in views(name, out).values():
        path.unlink(missing_ok=True)


def schematic(instance, out):
    """The block's xschem netlist under out, with its subcircuit renamed to the cell's name."""
    source = pathlib.Path(out) / "spice" / instance.schematic
    if not source.is_file():
        raise BlockError(f"no schematic netlist {source}; run make netlists first")
    text = source.read_text()
    head = re.compile(rf"(?im)^\.subckt\s+{re.escape(instance.schematic_cell)}(\s)")
    if len(head.findall(text)) != 1:
        raise BlockError(f"{source} holds no single .subckt {instance.schematic_cell}")
    return head.sub(lambda match: f".subckt {instance.name}{match.group(1)}", text)


def build(instance, out):
    """Write the GDS, ring description and LVS netlist of one block under out."""
    name = instance.name
    paths = views(name, out)
    netlist = schematic(instance, out)
    if hasattr(instance, "from_schematic"):
        instance = instance.from_schematic(netlist)

    # A block named as its own schematic keeps the netlist that xschem wrote
    if name == instance.schematic_cell:
        paths.pop("spice")
    for path in paths.values():
        path.unlink(missing_ok=True)
        path.parent.mkdir(parents=True, exist_ok=True)
    magic.run(draw_script(instance, paths["gds"].resolve()), pathlib.Path(out) / "magic" / name)
    if not paths["gds"].is_file():
        raise magic.MagicError(f"magic wrote no {paths['gds']}")
    paths["rings"].write_text(json.dumps({"cell": name, "rings": instance.rings()}, indent=2) + "\n")
    if "spice" in paths:
        paths["spice"].write_text(netlist)
    return paths
