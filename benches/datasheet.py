# ----------------------------------------------------------------------------
# datasheet.py    datasheet tables from signoff's figure files
# ----------------------------------------------------------------------------

"""Datasheet tables of a block, schematic beside extraction.

    python3 benches/datasheet.py run CONFIG --out DIR
    python3 benches/datasheet.py table CONFIG --schematic DIR --layout FILE --run TEXT [-o FILE]

run keeps the figure file (spec/values.csv) of `signoff sim CONFIG BENCH
--schematic` for every bench of CONFIG in DIR. table reads those files and
the figure file of a whole `signoff run`, and writes one reStructuredText
table with the worst figure of every row at each corner.
"""

import argparse
import csv
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff prints a sigma row as one value at "tt, sigma of 30 samples"
SIGMA_WHERE = re.compile(r"(\S+), sigma of (\d+) samples")

# and a layout figure, the same at every corner, at "the bounding box of driver"
LAYOUT_WHERE = re.compile(r"the bounding box of \S+")


class Sigma(float):
    """A sigma that signoff has already taken over its samples."""


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def configuration(path):
    """(corners, rows, benches) of a signoff configuration and its includes, read
    from the project's root as signoff reads them."""
    path = pathlib.Path(path)
    try:
        top = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    parts = [top]
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append(configuration_part(name))
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    benches = [bench["name"] for part in parts for bench in part.get("bench", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path} names no corner or no row")
    return corners, rows, benches


def configuration_part(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
# Figure files
# ----------------------------------------------------------------------------

def read_values(path, corners):
    """{(row, corner): [values]} of one figure file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"there is no figure file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path} does not start with the header {','.join(HEADER)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise DatasheetError(f"{path}:{number} holds {len(line)} fields, not {len(HEADER)}")
            row, where, value = line[:3]
            sigma = SIGMA_WHERE.fullmatch(where)
            corner = sigma.group(1) if sigma else where.split()[0] if where.split() else ""
            places = list(corners) if LAYOUT_WHERE.fullmatch(where) else [corner]
            if not set(places) <= set(corners):
                raise DatasheetError(f"{path}:{number} is at '{where}', which names no corner of the configuration")
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number} holds '{value}', which is not a number") from None
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number} holds '{value}', which is not a finite number")
            for place in places:
                values.setdefault((row, place), []).append(Sigma(number_value) if sigma else number_value)
    return values


def read_folder(folder, corners):
    """The figure files of one folder, merged."""
    files = sorted(pathlib.Path(folder).glob("*.csv"))
    if not files:
        raise DatasheetError(f"there is no figure file in {folder}")
    merged = {}
    for path in files:
        for key, values in read_values(path, corners).items():
            merged.setdefault(key, []).extend(values)
    return merged


# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

def worst(row, values):
    """The figure that the row is judged by, or (least, greatest) for a row without a bound."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    taken = [value for value in values if isinstance(value, Sigma)]
    if taken and (row.get("statistic") != "sigma" or len(values) != 1):
        raise DatasheetError(f"row {row['name']} mixes a sigma taken by signoff with other values")
    if taken:
        return float(taken[0])
    if row.get("statistic") == "sigma":
        if len(values) < 2:
            raise DatasheetError(f"row {row['name']} needs two values or more for a sigma")
        return statistics.stdev(values)
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        centre = (low + high) / 2.0
        return max(values, key=lambda value: abs(value - centre))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    return (min(values), max(values))


def meets(row, figure):
    if isinstance(figure, tuple):
        return None
    if row.get("statistic") == "sigma" and "max" not in row:
        return None
    low, high = row.get("min"), row.get("max")
    return (low is None or figure >= low) and (high is None or figure <= high)


def number(value):
    return f"{value:.4g}"


def text(figure):
    if isinstance(figure, tuple):
        least, greatest = figure
        return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"
    return number(figure)


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"{number(low)} to {number(high)}"
    elif high is not None:
        words = f"at most {number(high)}"
    elif low is not None:
        words = f"at least {number(low)}"
    else:
        words = "printed"
    if row.get("stretch"):
        words += " (stretch)"
    return words


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(corners, rows, schematic, layout, run):
    lines = [f".. Generated by benches/datasheet.py from {run}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    for corner in corners:
        lines += [f"     - {corner}, schematic", f"     - {corner}, extracted"]
    lines.append("     - Extracted")
    for row in rows:
        name = row["name"]
        samples = row.get("samples")
        label = f"{name} ({samples} samples{', sigma' if row.get('statistic') == 'sigma' else ''})" if samples else name
        lines += [f"   * - {label}", f"     - {limit(row)}", f"     - {row.get('unit', '')}"]
        verdicts = []
        for corner in corners:
            for figures in (schematic, layout):
                values = figures.get((name, corner))
                if values:
                    figure = worst(row, values)
                    lines.append(f"     - {text(figure)}")
                    if figures is layout:
                        verdicts.append(meets(row, figure))
                else:
                    lines.append("     - none")
        if not any((name, corner) in layout for corner in corners):
            status = "not measured"
        elif None in verdicts:
            status = "printed"
        else:
            status = "met" if all(verdicts) else "missed"
        lines.append(f"     - {status}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def run_benches(config, out):
    """Every bench of the configuration on the schematic; a failed run stops."""
    _, _, benches = configuration(config)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = pathlib.Path(config).stem
    for bench in benches:
        # signoff sim exits non-zero on a missed row too, so a run counts as
        # finished when it wrote its figure file and its closing line
        source = pathlib.Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / "values.csv"
        source.unlink(missing_ok=True)
        result = subprocess.run(["signoff", "sim", str(config), bench, "--schematic"], capture_output=True, text=True)
        log = out / f"{bench}.log"
        log.write_text(result.stdout + result.stderr)
        if not source.is_file() or "Not a sign-off" not in result.stdout:
            raise DatasheetError(f"signoff sim {config} {bench} --schematic did not finish, see {log}")
        for line in result.stdout.splitlines():
            if "not measured" in line:
                print(f"datasheet: {bench}: {line}", file=sys.stderr)
        shutil.copyfile(source, out / f"{bench}.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("config")
    run.add_argument("--out", required=True)
    write = commands.add_parser("table")
    write.add_argument("config")
    write.add_argument("--schematic", required=True)
    write.add_argument("--layout", required=True)
    write.add_argument("--run", required=True)
    write.add_argument("-o", "--output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run_benches(arguments.config, arguments.out)
            return 0
        corners, rows, _ = configuration(arguments.config)
        rst = table(corners, rows, read_folder(arguments.schematic, corners),
                    read_values(arguments.layout, corners), arguments.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        pathlib.Path(arguments.output).write_text(rst)
    else:
        sys.stdout.write(rst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
