#!/usr/bin/env python3
# Verilog models with specify delays from the typical Liberty

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Delays are read at the second transition and the second load of each table, or the last where a
# table is smaller
SLEW_INDEX = 1
LOAD_INDEX = 1

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


class LibertyError(Exception):
    pass


# Split Liberty text into tokens, dropping comments and line continuations
def tokens(text):
    position = 0
    found = []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LibertyError(f"unreadable Liberty at character {position}")
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if string is not None:
            found.append(string[1:-1])
        elif mark is not None:
            found.append(mark)
        elif word is not None:
            found.append(word)
    return found


# Parse a group's body into attributes and subgroups
def parse_group(items, position):
    group = {"attributes": {}, "groups": []}
    while position < len(items):
        name = items[position]
        if name == "}":
            return group, position + 1
        if position + 1 >= len(items):
            raise LibertyError(f"Liberty ends after '{name}'")
        mark = items[position + 1]
        if mark == ":":
            end = items.index(";", position + 2) if ";" in items[position + 2:] else -1
            if end < 0:
                raise LibertyError(f"attribute {name} has no ';'")
            group["attributes"][name] = " ".join(items[position + 2:end])
            position = end + 1
        elif mark == "(":
            close = items.index(")", position + 2)
            arguments = [item for item in items[position + 2:close] if item != ","]
            if close + 1 < len(items) and items[close + 1] == "{":
                child, position = parse_group(items, close + 2)
                child.update(kind=name, arguments=arguments)
                group["groups"].append(child)
            else:
                group["attributes"].setdefault(name, []).append(arguments)
                position = close + 2 if close + 1 < len(items) and items[close + 1] == ";" else close + 1
        else:
            raise LibertyError(f"unexpected '{mark}' after '{name}'")
    raise LibertyError("a group is not closed")


def parse(text):
    items = tokens(text)
    if len(items) < 4 or items[0] != "library" or items[1] != "(":
        raise LibertyError("the text is no Liberty library")
    close = items.index(")")
    if items[close + 1] != "{":
        raise LibertyError("the library group has no body")
    library, position = parse_group(items, close + 2)
    library.update(kind="library", arguments=items[2:close])
    return library


def children(group, kind):
    return [child for child in group["groups"] if child["kind"] == kind]


# Read one entry of a table group
def entry(group):
    values = group["attributes"].get("values")
    if not values:
        raise LibertyError(f"table {group['kind']} has no values")
    rows = [[float(number) for number in row.split(",")] for row in values[0]]
    if not rows or not rows[0] or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"table {group['kind']} is empty or ragged")
    return rows[min(SLEW_INDEX, len(rows) - 1)][min(LOAD_INDEX, len(rows[0]) - 1)]


# Collect each cell's path delays as (input, output, rise, fall) in ns
def delays(library):
    result = {}
    for cell in children(library, "cell"):
        paths = []
        for pin in children(cell, "pin"):
            for timing in children(pin, "timing"):
                related = timing["attributes"].get("related_pin")
                if not related:
                    raise LibertyError(f"{cell['arguments'][0]}/{pin['arguments'][0]}: timing without related_pin")
                tables = {child["kind"]: entry(child) for child in timing["groups"]}
                if "cell_rise" not in tables and "cell_fall" not in tables:
                    raise LibertyError(f"{cell['arguments'][0]}: arc {related} to {pin['arguments'][0]} has no delay")
                rise = tables.get("cell_rise", tables.get("cell_fall"))
                fall = tables.get("cell_fall", rise)
                paths.append((related, pin["arguments"][0], rise, fall))
        result[cell["arguments"][0]] = paths
    return result


# Read a cell's model, a phase of a power-clocked cell from its model with PC renamed
def model_text(folder, cell):
    source = os.path.join(folder, f"{cell}.v")
    if os.path.isfile(source):
        with open(source) as handle:
            return source, handle.read()
    match = re.fullmatch(r"(\w+)_(vpc|vpcb)", cell)
    if not match:
        raise LibertyError(f"missing {source}")
    base, phase = match.groups()
    source = os.path.join(folder, f"{base}.v")
    with open(source) as handle:
        text = handle.read()
    text = re.sub(r"\bPC\b", phase.upper(), text)
    renamed = re.sub(rf"^(\s*module\s+){base}\b", rf"\g<1>{cell}", text, flags=re.MULTILINE)
    if renamed == text:
        raise LibertyError(f"{source} holds no module {base}")
    return source, renamed


# Put a specify block before the model's endmodule
def with_specify(model, cell, paths, source, untimed=False):
    if model.count("endmodule") != 1:
        raise LibertyError(f"{source} must hold exactly one module")
    block = ""
    if paths:
        lines = ["", "  // Generated by char/specify.py from the typical Liberty; do not edit", "  specify"]
        lines += [f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});" for related, output, rise, fall in paths]
        lines += ["  endspecify"]
        block = "\n".join(lines) + "\n"
    if untimed:
        head = f"// Written by char/specify.py from {source}, without delays, because the typical Liberty does not hold it yet\n"
    else:
        head = f"// Written by char/specify.py from {source}, with delays in ns from the typical Liberty\n"
    body = model.replace("endmodule", block + "endmodule")
    if "`timescale" not in body:
        head += "`timescale 1ns/1ps\n"
    return head + body


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", default=os.path.join(ROOT, "build", "lib", "drape_typ_1p20V_25C.lib"))
    parser.add_argument("--models", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "verilog"))
    parser.add_argument("--untimed", nargs="*", default=[],
                        help="cells written without specify delays, because the Liberty does not hold them yet")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()

    try:
        with open(arguments.liberty) as handle:
            library = parse(handle.read())
        found = delays(library)
    except (OSError, LibertyError, ValueError) as error:
        print(f"specify: FAIL, {error}")
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    for cell in arguments.cells:
        if cell in arguments.untimed:
            if cell in found:
                print(f"specify: FAIL, {cell} is listed untimed but is in {arguments.liberty}")
                return 1
            paths = []
        elif cell not in found:
            print(f"specify: FAIL, {cell} is not in {arguments.liberty}")
            return 1
        else:
            paths = found[cell]
        try:
            source, model = model_text(arguments.models, cell)
            text = with_specify(model, cell, paths, os.path.relpath(source, ROOT), cell in arguments.untimed)
        except (OSError, LibertyError) as error:
            print(f"specify: FAIL, {error}")
            return 1
        path = os.path.join(arguments.out, f"{cell}.v")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"specify: wrote {path} with {len(paths)} paths" + (", untimed" if cell in arguments.untimed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
