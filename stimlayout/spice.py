# ----------------------------------------------------------------------------
# spice.py    batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 300


class SpiceError(Exception):
    """ngspice failed, reported an error, or left out a figure."""


def kit_models():
    """The kit's combined model library, for .lib with a process section."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no kit models at {path}")
    return path


def figures(log):
    """Every "name = number" line of a log as {name: [values]}, names in lower case."""
    found = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                raise SpiceError(f"{match[1]} is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{match[1]} is not finite: {line.strip()}")
            found.setdefault(match[1].lower(), []).append(value)
    return found


def run_log(text, folder, name="bench.sp", timeout=TIMEOUT_S):
    """Run a deck with ngspice -b in folder and return its log, which is also written beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)

    # The start-up file is looked for in the run folder, so that a
    # ~/.spiceinit cannot change the run.
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        raise SpiceError(f"ngspice ran over {timeout} s on {deck}") from expired
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)

    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}: {log[-400:]}")
    return log


def run(text, folder, required=(), name="bench.sp", timeout=TIMEOUT_S):
    """Run a deck with ngspice -b in folder and return its figures.

    A non-zero exit, a line that mentions an error and a required figure
    that is not printed all raise SpiceError.
    """
    log = run_log(text, folder, name, timeout)
    deck = pathlib.Path(folder) / name
    errors = [line for line in log.splitlines() if "error" in line.lower() and not FIGURE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported on {deck}: {errors[:3]}")

    found = figures(log)
    if missing := [figure for figure in required if figure not in found]:
        raise SpiceError(f"no figure {', '.join(missing)} in the log of {deck}")
    return found


def with_models(text, *includes, section="tt", temp=27):
    """A deck with the kit's models of one section, its includes and a temperature after its title."""
    title, body = text.split("\n", 1)
    header = [title, f'.lib "{kit_models()}" {section}', *(f'.include "{path}"' for path in includes), f".temp {temp}"]
    return "\n".join([*header, body])
