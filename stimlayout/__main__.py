# ----------------------------------------------------------------------------
# __main__.py    build the instances that a signoff configuration lists
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import tomllib

from . import library, ringcheck
from .magic import MagicError
from .params import ParameterError


def listed_cells(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = list(data.get("library", {}).get("cells", []))
    cells += [cell["name"] for cell in data.get("cell", []) if cell.get("name") not in cells]
    return cells


def check_rings(configs, out):
    """The ring check over the built views of every listed cell with a ring."""
    try:
        instances = [library.primitive(name) for config in configs for name in listed_cells(config)]
    except (ValueError, ParameterError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"stimlayout: {error}", file=sys.stderr)
        return 1
    files = []
    for instance in instances:
        if hasattr(instance, "rings"):
            gds = os.path.join(out, "gds", f"{instance.name}.gds")
            files += [gds, gds.removesuffix(".gds") + ".rings.json"]
    if not files:
        print("stimlayout: no listed cell holds a ring", file=sys.stderr)
        return 1
    return ringcheck.main(files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stimlayout")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write GDS, netlist and symbol of every listed cell")
    build.add_argument("config", nargs="+")
    build.add_argument("--out", default="build")
    build.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    rings = commands.add_parser("check-rings", help="run the ring check on every listed cell that holds a ring")
    rings.add_argument("config", nargs="+")
    rings.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)
    if arguments.command == "check-rings":
        return check_rings(arguments.config, arguments.out)

    try:
        instances = [library.primitive(name) for config in arguments.config for name in listed_cells(config)]
    except (ValueError, ParameterError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"stimlayout: {error}", file=sys.stderr)
        return 1

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        jobs = {pool.submit(library.build, instance, arguments.out): instance for instance in instances}
        for job in concurrent.futures.as_completed(jobs):
            try:
                paths = job.result()
                print(f"built {jobs[job].name}: {paths['gds']}")
            except (MagicError, OSError) as error:
                failed += 1
                print(f"stimlayout: {jobs[job].name}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
