#!/usr/bin/env python3
# Drawing budget of the library: the units of every cell's drape report, summed, must stay under the limit

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing_table import ReportError, load  # noqa: E402


class BudgetError(Exception):
    pass


# Read one drawn cell's name and units, refusing a report that cannot be read or holds no count
def units_of(path):
    try:
        report = load(path)
    except ReportError as error:
        raise BudgetError(f"{path} is no drape report of a drawn cell: {error}") from error
    units = report.get("units")
    if isinstance(units, bool) or not isinstance(units, (int, float)) or not math.isfinite(units) or units < 0:
        raise BudgetError(f"{path} has no count of units, but {units!r}")
    return str(report["cell"]), float(units)


def check(paths, limit):
    if not paths:
        raise BudgetError("no report given")
    if not math.isfinite(limit) or limit <= 0:
        raise BudgetError(f"the limit {limit} is not a positive count")
    cells = [units_of(path) for path in paths]
    names = [name for name, _ in cells]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise BudgetError(f"the reports name {', '.join(doubled)} more than once")
    total = sum(units for _, units in cells)
    return cells, total, total < limit


def main():
    parser = argparse.ArgumentParser(description="check the library's drawing units against its budget")
    parser.add_argument("--limit", type=float, required=True, help="the budget in units, which the sum must stay under")
    parser.add_argument("reports", nargs="*", help="the drape JSON report of each cell")
    arguments = parser.parse_args()
    try:
        cells, total, within = check(arguments.reports, arguments.limit)
    except BudgetError as error:
        print(f"budget: FAIL, {error}")
        return 1
    for name, units in sorted(cells, key=lambda cell: -cell[1]):
        print(f"budget: {name:24} {units:6.1f} units")
    verdict = "PASS" if within else "FAIL"
    print(f"budget: {verdict}, {len(cells)} cells take {total:.1f} units against a budget under {arguments.limit:g}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
