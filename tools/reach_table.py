#!/usr/bin/env python3
# Reach set table

import argparse
import json
import os
import re
import struct
import sys

HEADER = ["netlist", "devices", "sites", "sites bound", "Metal2 shapes", "Metal2 strips", "units", "wall s",
          "result", "drc", "lvs"]
LAYER = re.compile(r"^\s*metal2_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)


class ReachError(Exception):
    pass


def read_json(path, what):
    try:
        with open(path) as handle:
            content = json.load(handle)
    except OSError as error:
        raise ReachError(f"{what} {path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReachError(f"{what} {path}: not JSON ({error.msg})") from error
    if not isinstance(content, dict):
        raise ReachError(f"{what} {path}: not a JSON object")
    return content


def metal2_layer(path):
    try:
        with open(path) as handle:
            found = LAYER.search(handle.read())
    except OSError as error:
        raise ReachError(f"layer definitions {path}: cannot read ({error.strerror})") from error
    if found is None:
        raise ReachError(f"layer definitions {path}: no metal2_drw layer")
    return int(found.group(1)), int(found.group(2))


# Count the instances of one subcircuit, continuation lines joined
def devices(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReachError(f"netlist {path}: cannot read ({error.strerror})") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return count
        elif inside and keyword[0] in "xm":
            count += 1
    raise ReachError(f"netlist {path}: no complete .subckt {cell}")


# Read the rectangles of one layer from a GDS stream
def rectangles(path, layer):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ReachError(f"layout {path}: cannot read ({error.strerror})") from error
    found = []
    position = 0
    element = None
    ended = False
    while position < len(data):
        if position + 4 > len(data):
            raise ReachError(f"layout {path}: cut off in a record header")
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise ReachError(f"layout {path}: record of {length} bytes at byte {position}")
        payload = data[position + 4:position + length]
        position += length
        if kind == 0x08:
            element = {}
        elif element is not None and kind in (0x0D, 0x0E):
            element[kind] = struct.unpack(">h", payload[:2])[0]
        elif element is not None and kind == 0x10:
            element["xy"] = struct.unpack(f">{len(payload) // 4}i", payload)
        elif kind == 0x11:
            if element is not None and (element.get(0x0D), element.get(0x0E)) == layer:
                found.append(box(path, element.get("xy", ())))
            element = None
        elif kind == 0x04:
            ended = True
            break
    if not ended:
        raise ReachError(f"layout {path}: no end of library")
    return found


def box(path, xy):
    xs, ys = xy[0::2], xy[1::2]
    corners = set(zip(xs, ys))
    left, right, bottom, top = min(xs, default=0), max(xs, default=0), min(ys, default=0), max(ys, default=0)
    if corners != {(left, bottom), (left, top), (right, bottom), (right, top)} or left == right or bottom == top:
        raise ReachError(f"layout {path}: a Metal2 boundary that is not a rectangle")
    return left, bottom, right, top


# Count the connected pieces that rectangles form where they overlap or abut
def strips(boxes):
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(boxes)):
        for second in range(first + 1, len(boxes)):
            a, b = boxes[first], boxes[second]
            if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                parent[root(first)] = root(second)
    return len({root(index) for index in range(len(boxes))})


# Gather one check's items of a cell, by its own name and the names below it
def verdict(signoff, check, cell):
    checks = signoff.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get(check), dict):
        raise ReachError(f"signoff report has no {check} section")
    items = checks[check].get("items")
    if not isinstance(items, list):
        raise ReachError(f"signoff report's {check} section has no items")
    statuses = [item.get("status") for item in items
                if isinstance(item, dict) and (item.get("name") == cell or str(item.get("name")).startswith(cell + "/"))]
    if not statuses:
        raise ReachError(f"signoff report's {check} section has no item of {cell}")
    if any(status != "pass" for status in statuses):
        return next(str(status) for status in statuses if status != "pass")
    return "pass"


def judged(signoff, cell):
    checks = signoff.get("checks")
    for check in ("drc", "lvs"):
        section = checks.get(check) if isinstance(checks, dict) else None
        items = section.get("items") if isinstance(section, dict) else None
        if isinstance(items, list) and any(isinstance(item, dict) and item.get("name") == cell for item in items):
            return True
    return False


def number(report, path, field):
    value = report.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReachError(f"report {path}: {field} is missing or not a number")
    return value


def route_stages(report, path):
    stages = report.get("stages", [])
    if not isinstance(stages, list) or not all(isinstance(stage, dict) for stage in stages):
        raise ReachError(f"report {path}: stages are not a list of entries")
    return [stage for stage in stages if stage.get("stage") in ("route", "route.metal2")]


def failure_text(failure):
    text = f"failed in {failure.get('stage', '?')}"
    if "solver_stage" in failure:
        text += f" ({failure['solver_stage']} {failure.get('status', '?')})"
    return text


# Build one netlist's row, with the failure message apart
def row(name, netlists, runs, signoff, layer):
    folder = os.path.join(runs, name)
    count = devices(os.path.join(netlists, name + ".spice"), name)
    status_path = os.path.join(folder, "drape.exit")
    try:
        with open(status_path) as handle:
            status = int(handle.read().strip())
    except (OSError, ValueError) as error:
        raise ReachError(f"{name}: no readable exit status in {status_path}") from error
    report_path = os.path.join(folder, name + ".json")
    report = read_json(report_path, "report")
    if report.get("cell") != name:
        raise ReachError(f"report {report_path}: cell {report.get('cell')}, not {name}")
    seconds = f"{number(report, report_path, 'seconds'):.1f}"
    layout = os.path.join(folder, name + ".gds")

    if report.get("result") == "failed":
        failure = report.get("failure")
        if not isinstance(failure, dict) or "message" not in failure:
            raise ReachError(f"report {report_path}: failed with no failure message")
        if status == 0:
            raise ReachError(f"{name}: report failed but drape exited 0")
        if os.path.exists(layout):
            raise ReachError(f"{name}: drape failed but left {layout}")
        if signoff is not None and judged(signoff, name):
            raise ReachError(f"{name}: signoff judged a cell that drape did not draw")
        routes = route_stages(report, report_path)
        units = f"{number(report, report_path, 'units'):.1f}" if "units" in report else "-"
        line = [name, str(count), "-", str(routes[-1].get("sites_bound", "-")) if routes else "-", "-", "-",
                units, seconds, failure_text(failure), "-", "-"]
        return line, failure["message"]

    if report.get("result") != "drawn":
        raise ReachError(f"report {report_path}: result {report.get('result')}")
    sites, shapes, units = (number(report, report_path, field) for field in ("sites", "metal2_shapes", "units"))
    if status != 0:
        raise ReachError(f"{name}: report drawn but drape exited {status}")
    if signoff is None:
        raise ReachError(f"{name}: drawn, and no signoff report")
    routes = route_stages(report, report_path)
    if not routes:
        raise ReachError(f"report {report_path}: drawn with no route stage")
    result = "drawn, Metal2 stage" if routes[-1]["stage"] == "route.metal2" else "drawn"
    line = [name, str(count), str(sites), str(routes[-1].get("sites_bound", "-")), str(shapes),
            str(strips(rectangles(layout, layer))), f"{units:.1f}", seconds, result,
            verdict(signoff, "drc", name), verdict(signoff, "lvs", name)]
    return line, None


def table(rows):
    widths = [max(len(line[column]) for line in rows) for column in range(len(HEADER))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows)


def main(arguments):
    parser = argparse.ArgumentParser(prog="reach_table", description="Tabulate the drawn and judged reach set.")
    parser.add_argument("--netlists", required=True, help="folder of the reach netlists")
    parser.add_argument("--runs", required=True, help="folder with one drape run per netlist")
    parser.add_argument("--signoff", required=True, help="signoff's report.json of the reach set")
    parser.add_argument("--layers", required=True, help="the kit deck's layer definitions")
    parser.add_argument("--tap", help="tap cell whose drc and lvs are printed too")
    parser.add_argument("names", nargs="+", help="netlists to tabulate")
    options = parser.parse_args(arguments)

    errors = []
    try:
        layer = metal2_layer(options.layers)
    except ReachError as error:
        print(f"reach_table: {error}", file=sys.stderr)
        return 1
    try:
        signoff = read_json(options.signoff, "signoff report")
    except ReachError as error:
        errors.append(str(error))
        signoff = None

    # Tabulate every netlist, an unusable run as an error row
    rows = [HEADER]
    messages = []
    for name in options.names:
        try:
            line, message = row(name, options.netlists, options.runs, signoff, layer)
        except ReachError as error:
            errors.append(str(error))
            line, message = [name] + ["-"] * 7 + ["error", "error", "error"], None
        rows.append(line)
        if message is not None:
            messages.append(f"{name}: {message}")
    print(table(rows))

    # Sum the set and give the tap's verdict
    drawn = [line for line in rows[1:] if line[8].startswith("drawn")]
    judged = [line for line in drawn if line[9] == "pass" and line[10] == "pass"]
    units = sum(float(line[6]) for line in rows[1:] if line[6] != "-")
    seconds = sum(float(line[7]) for line in rows[1:] if line[7] != "-")
    print(f"total: {len(rows) - 1} netlists, {len(drawn)} drawn, {len(judged)} passed drc and lvs, "
          f"{units:.1f} units, {seconds:.1f} s of drawing")
    if options.tap and signoff is not None:
        try:
            print(f"tap {options.tap}: drc {verdict(signoff, 'drc', options.tap)}, "
                  f"lvs {verdict(signoff, 'lvs', options.tap)}")
        except ReachError as error:
            errors.append(str(error))
    if signoff is not None:
        print(f"signoff verdict: {signoff.get('verdict', 'none given')}")
    for message in messages:
        print(message)
    for error in errors:
        print(f"reach_table: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
