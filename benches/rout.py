# ----------------------------------------------------------------------------
# rout.py    driver output resistance at 250 uA by .ac impedance
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import driver_bench, rout_study, spice
from stimlayout.driver_bench import BenchError


def report(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main():
    try:
        netlist, header, folder, vdd = driver_bench.signoff_environment("rout")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        figures = rout_study.bench(netlist, header, folder, vdd)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
