"""Gain figures of a run at a fixed trim code."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.results import main_guard, report  # noqa: E402
from measure.sparams import sparameter_figures  # noqa: E402


def measure(folder):
    figures = sparameter_figures(os.path.join(folder, "sparams.dat"))
    for name in ("s21_6g5_db", "s21_min_db", "sdd11_max_db"):
        report(name, figures[name])


if __name__ == "__main__":
    main_guard(measure)
