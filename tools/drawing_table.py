#!/usr/bin/env python3
"""Drawing benchmark table from drape's JSON reports."""

import json
import sys

STAGES = ("place", "route.negotiate", "route.find", "route")
FIELDS = ("cell", "sites", "width_um", "seconds", "stages", "metal2_shapes", "metal2_strips")


class ReportError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a report but a JSON {type(report).__name__}")
    missing = [field for field in FIELDS if field not in report]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if report.get("result") != "drawn":
        raise ReportError(f"{path}: cell {report['cell']} was not drawn")
    return report


def row(report):
    stages = report["stages"]
    units = sum(stage["deterministic_time"] for stage in stages)
    attempts = max((stage["attempt"] for stage in stages), default=0)

    # the chosen placement is the one the last route stage ran on, on Metal1 or with Metal2 strips
    routes = [stage for stage in stages if stage["stage"] in ("route", "route.metal2")]
    chosen = routes[-1]["attempt"] if routes else None
    status = []
    for name in STAGES:
        found = [stage for stage in stages if stage["stage"] == name and stage["attempt"] == chosen]
        status.append(found[-1]["status"] if found else "-")
    if routes and routes[-1]["stage"] == "route.metal2":
        status.append("| Metal2")
        for name in STAGES[1:]:
            found = [stage for stage in stages if stage["stage"] == name + ".metal2" and stage["attempt"] == chosen]
            status.append(found[-1]["status"] if found else "-")
    bound = routes[-1].get("sites_bound", "-") if routes else "-"
    return [
        report["cell"],
        str(report["sites"]),
        f"{report['width_um']:.2f}",
        str(bound),
        str(report["metal2_shapes"]),
        str(report["metal2_strips"]),
        f"{chosen} of {attempts}" if chosen is not None else "-",
        " ".join(status),
        f"{units:.1f}",
        f"{report['seconds']:.1f}",
    ]


def table(reports):
    header = ["cell", "sites", "width um", "sites bound", "Metal2", "strips", "attempt", "place negotiate find route",
              "units", "wall s"]
    rows = [header] + [row(report) for report in reports]
    widths = [max(len(line[column]) for line in rows) for column in range(len(header))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    total_units = sum(float(line[8]) for line in rows[1:])
    total_seconds = sum(float(line[9]) for line in rows[1:])
    lines.append(f"total: {total_units:.1f} units, {total_seconds:.1f} s of drawing, {len(reports)} cells")
    return "\n".join(lines)


def main(paths):
    if not paths:
        print("drawing_table: give the JSON reports of the cells", file=sys.stderr)
        return 2
    try:
        reports = [load(path) for path in paths]
    except ReportError as error:
        print(f"drawing_table: {error}", file=sys.stderr)
        return 1
    print(table(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
