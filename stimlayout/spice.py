# ----------------------------------------------------------------------------
# spice.py    batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ----------------------------------------------------------------------------
# Run limits, by count
# ----------------------------------------------------------------------------

# Newton iterations of an operating point (itl1), of a DC sweep point or
# stepping attempt (itl2) and of a time point (itl4), and the source steps
# (itl6) tried when an operating point fails.
#
# gminsteps stays at 1, ngspice's adaptive gmin stepping. Its every attempt
# takes at most itl2 iterations, and it gives up once repeated failures have
# shrunk its step to nothing. A fixed count of gmin steps does not find the
# driver's operating point with its gate floating at gmin 1e-15.
ITL1         = 100
ITL2         = 50
ITL4         = 10
GMIN_STEPS   = 1
SOURCE_STEPS = 10

# Points of one analysis (accepted time points, sweep or frequency points),
# ten times the most that a testbench of the project takes
POINTS = 200000

STOPPED            = re.compile(r"condition met: stop\s+after\s+(\d+)")
ABORTED            = re.compile(r"simulation\(s\) aborted")
NO_OPERATING_POINT = re.compile(r"(?i)operating point could not be simulated")
STEP_TOO_SMALL     = re.compile(r"(?i)timestep too small")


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


# Passive corner names of the kit's parameter files and of its rescap files
PARAMETER_NAMES = {"nom": "nom", "low": "low", "high": "high"}
RESCAP_NAMES = {"nom": "typical", "low": "low", "high": "high"}


def corner_header(at, error=SpiceError):
    """Models of one corner with its passive corners, laid out as signoff lays out its own header.
    A corner or a kit that gives no such models raises error."""
    kit = kit_models().parent
    if at.res not in PARAMETER_NAMES or at.cap not in PARAMETER_NAMES:
        raise error(f"corner {at.name} has an unknown passive corner ({at.res}, {at.cap})")
    rescap = f"res_{RESCAP_NAMES[at.res]}__cap_{RESCAP_NAMES[at.cap]}"
    files = [
        f"continuous/parameters_fet_{at.process}.spice",
        f"continuous/parameters_res_{PARAMETER_NAMES[at.res]}.spice",
        f"continuous/parameters_cap_{PARAMETER_NAMES[at.cap]}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                          "capacitors")),
        f"corners/{at.process}.spice",
        f"corners/{at.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    if missing := [name for name in files if not (kit / name).is_file()]:
        raise error(f"the kit at {kit} has no {', '.join(missing)}")
    parameters = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                  "mismatch_factor=1")
    return "\n".join([f"* {at.name}", *(f".param {line}" for line in parameters),
                      *(f'.include "{kit / name}"' for name in files),
                      f".temp {at.temp:g}", f".param vdd={at.vdd:g}", ""])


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


def limited(text, points=POINTS):
    """The deck with the run limits and one thread set after its title.

    The stop is put in a control block of its own ahead of the deck's, so it
    holds for every analysis, whether run from a dot card or from a control block.
    """
    title, _, body = text.partition("\n")
    return "\n".join([
        title,
        f".options itl1={ITL1} itl2={ITL2} itl4={ITL4} gminsteps={GMIN_STEPS} itl6={SOURCE_STEPS}",
        ".control",
        "set num_threads = 1",
        f"stop after {points}",
        ".endc",
        body,
    ])


def limit_reached(log):
    """The limit that a run's log shows was reached, or None."""
    if stop := STOPPED.search(log):
        return f"the limit of {stop[1]} points in one analysis"
    if not ABORTED.search(log):
        return None
    if NO_OPERATING_POINT.search(log):
        return (f"the operating-point limits (itl1 = {ITL1} and itl2 = {ITL2} iterations, "
                f"adaptive gmin stepping, itl6 = {SOURCE_STEPS} source steps)")
    if STEP_TOO_SMALL.search(log):
        return f"the least time step, with itl4 = {ITL4} iterations a time point"
    return None


def run_log(text, folder, name="bench.sp", points=POINTS):
    """Run a deck with ngspice -b in folder and return its log, which is also written beside it.

    The run is bounded by the counts above, never by time. A run that
    reaches one raises SpiceError naming it.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(limited(text, points))

    # The start-up file is looked for in the run folder, so that a
    # ~/.spiceinit cannot change the run.
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)

    if limit := limit_reached(log):
        raise SpiceError(f"ngspice reached {limit} on {deck}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}: {log[-400:]}")
    return log


def run(text, folder, required=(), name="bench.sp", points=POINTS):
    """Run a deck with ngspice -b in folder and return its figures.

    A non-zero exit, a line that mentions an error and a required figure
    that is not printed all raise SpiceError.
    """
    log = run_log(text, folder, name, points)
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


def post_main(program, measure, errors, argv=None):
    """Main of a bench's post command. measure(folder) gives {figure: value} from the run folder, which is
    the first argument or $SIGNOFF_DIR, and each figure is printed as a "name = value" line."""
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = measure(folder)
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
