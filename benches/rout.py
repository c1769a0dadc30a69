# ----------------------------------------------------------------------------
# rout.py    driver output resistance at 250 uA by .ac impedance
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import driver_bench, rout_study


def report(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main():
    return driver_bench.command_main("rout", rout_study.bench, report)


if __name__ == "__main__":
    sys.exit(main())
