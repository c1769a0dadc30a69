# ----------------------------------------------------------------------------
# library.py    instance names to primitives, and their views
# ----------------------------------------------------------------------------

import json
import pathlib

from . import magic, symbol
from .cascoded_mirror import CascodedMirror
from .guarded import Guarded
from .matched_pair import MatchedPair
from .mim_array import MimArray
from .nwell_ring import NwellRing
from .ptap_ring import PtapRing
from .resistor_array import ResistorArray

PRIMITIVES = {
    "matched_pair": MatchedPair,
    "ptap_ring": PtapRing,
    "nwell_ring": NwellRing,
    "guarded": Guarded,
    "cascoded_mirror": CascodedMirror,
    "mim_array": MimArray,
    "resistor_array": ResistorArray,
}


def primitive(name):
    """The parameter set that a cell name stands for."""
    for prefix, kind in PRIMITIVES.items():
        if name.startswith(prefix + "_"):
            return kind.from_name(name)
    raise ValueError(f"{name!r} names no primitive of the library ({', '.join(PRIMITIVES)})")


def generator_script(module, parameters, gds_path, modules=None):
    """Magic script that checks and draws one parameter set (a Tcl dict) and writes its GDS."""
    return "\n".join([
        *(f"source {{{magic.TCL / name}.tcl}}" for name in ["common", *(modules or [module])]),
        f"stimlayout::build {module} {{{parameters}}} {{{gds_path}}}",
    ])


def draw_script(instance, gds_path):
    modules = getattr(instance, "tcl_modules", lambda: [_module(instance)])()
    return generator_script(_module(instance), magic.tcl_dict(instance.tcl_parameters()), gds_path, modules)


def _module(instance):
    return type(instance).__module__.rsplit(".", 1)[-1]


def views(name, out):
    """Paths of the views that a build writes for one cell under out."""
    out = pathlib.Path(out)
    return {
        "spice": out / "spice" / f"{name}.spice",
        "sym":   out / "sym" / f"{name}.sym",
        "gds":   out / "gds" / f"{name}.gds",
        "rings": out / "gds" / f"{name}.rings.json",
    }


def remove_views(name, out):
    """Remove every view of one cell under out, so that none is left from an earlier build."""
    for path in views(name, out).values():
        path.unlink(missing_ok=True)


def build(instance, out):
    """Write the netlist, symbol and GDS of one instance under out."""
    name = instance.name
    paths = views(name, out)
    remove_views(name, out)
    rings = paths.pop("rings")
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    magic.run(draw_script(instance, paths["gds"].resolve()), pathlib.Path(out) / "magic" / name)
    if not paths["gds"].is_file():
        raise magic.MagicError(f"magic wrote no {paths['gds']}")
    paths["spice"].write_text(instance.netlist())
    paths["sym"].write_text(symbol.symbol_text(name, instance.pins()))
    if hasattr(instance, "rings"):
        paths["rings"] = rings
        rings.write_text(json.dumps({"cell": name, "rings": instance.rings()}, indent=2) + "\n")
    return paths
