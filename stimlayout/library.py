# ----------------------------------------------------------------------------
# library.py    instance names to primitives, and their views
# ----------------------------------------------------------------------------

import pathlib

from . import magic, symbol
from .matched_pair import MatchedPair

PRIMITIVES = {
    "matched_pair": MatchedPair,
}


def primitive(name):
    """The parameter set that a cell name stands for."""
    for prefix, kind in PRIMITIVES.items():
        if name.startswith(prefix + "_"):
            return kind.from_name(name)
    raise ValueError(f"{name!r} names no primitive of the library ({', '.join(PRIMITIVES)})")


def draw_script(instance, gds_path):
    generator = magic.TCL / f"{_module(instance)}.tcl"
    return "\n".join([
        f"source {{{magic.TCL / 'common.tcl'}}}",
        f"source {{{generator}}}",
        f"stimlayout::build {_module(instance)} {{{magic.tcl_dict(instance.tcl_parameters())}}} {{{gds_path}}}",
    ])


def _module(instance):
    return type(instance).__module__.rsplit(".", 1)[-1]


def build(instance, out):
    """Write the netlist, symbol and GDS of one instance under out."""
    out = pathlib.Path(out)
    name = instance.name
    paths = {kind: out / kind / f"{name}.{suffix}" for kind, suffix in (("spice", "spice"), ("sym", "sym"), ("gds", "gds"))}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
    magic.run(draw_script(instance, paths["gds"].resolve()), out / "magic" / name)
    if not paths["gds"].is_file():
        raise magic.MagicError(f"magic wrote no {paths['gds']}")
    paths["spice"].write_text(instance.netlist())
    paths["sym"].write_text(symbol.symbol_text(name, instance.pins()))
    return paths
