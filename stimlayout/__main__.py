# ----------------------------------------------------------------------------
# __main__.py    build the instances that a signoff configuration lists
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import sys
import tomllib

from . import library, ringcheck
from .magic import MagicError
from .params import ParameterError

# Only a plain word is taken as a file name under the build folder
CELL_NAME = re.compile(r"\w+")


def listed_cells(config):
    """Cell names that a configuration lists, and a line for every entry that names no cell."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        return [], [f"{config}: {error}"]

    names, problems = [], []
    cells = data.get("library", {})
    cells = cells.get("cells", []) if isinstance(cells, dict) else None
    if not isinstance(cells, list):
        problems.append(f"{config}: [library] cells is not a list of cell names")
        cells = []
    for index, entry in enumerate(cells, start=1):
        if isinstance(entry, str):
            names.append(entry)
        else:
            problems.append(f"{config}: [library] cells entry {index} ({entry!r}) is not a cell name")

    tables = data.get("cell", [])
    if not isinstance(tables, list):
        problems.append(f"{config}: cell is not a list of [[cell]] tables")
        tables = []
    for index, table in enumerate(tables, start=1):
        name = table.get("name") if isinstance(table, dict) else None
        if name is None:
            problems.append(f"{config}: [[cell]] table {index} has no name")
        elif not isinstance(name, str):
            problems.append(f"{config}: [[cell]] table {index} has the name {name!r}, which is not a cell name")
        elif name not in names:
            names.append(name)
    return names, problems


def listed_instances(configs):
    """Names and instances of every cell that the configurations list, and a line for every refused entry."""
    names, instances, problems = [], [], []
    for config in configs:
        found, refused = listed_cells(config)
        names += found
        problems += refused
        for name in found:
            try:
                instances.append(library.primitive(name))
            except ParameterError as error:
                problems.append(f"{config}: {name}: {error}")
            except ValueError as error:
                problems.append(f"{config}: {error}")
    return names, instances, problems


def refuse(problems):
    for line in problems:
        print(f"stimlayout: {line}", file=sys.stderr)
    return 1


def check_rings(configs, out):
    """The ring check over the built views of every listed cell with a ring."""
    _, instances, problems = listed_instances(configs)
    if problems:
        return refuse(problems)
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

    # A refused configuration builds nothing and leaves no view of a listed
    # cell from an earlier build, which signoff would read as current.
    names, instances, problems = listed_instances(arguments.config)
    if problems:
        for name in names:
            if CELL_NAME.fullmatch(name):
                library.remove_views(name, arguments.out)
        return refuse(problems)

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
