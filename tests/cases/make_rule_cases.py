#!/usr/bin/env python3
# Rule reader test cases
import json
import os
import re
import sys

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.join(here, "..", "..", "src", "rules", "rules.cpp")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
decks = os.path.join(kit, "libs.tech", "klayout", "tech", "drc", "rule_decks")
out = os.path.join(here, "rules")

# Take the needed rule and layer names from the reader itself, so the cases
# cannot drift from the list it checks.
with open(source) as handle:
    text = handle.read()
needed_rules = re.findall(r'\{"(\w+)", RuleKind::\w+\}', text)
layer_block = re.search(r"kNeededLayers = \{(.*?)\};", text, re.S)
if not needed_rules or not layer_block:
    sys.exit("make_rule_cases: cannot find kNeededRules or kNeededLayers in " + source)
needed_layers = re.findall(r'"(\w+)"', layer_block.group(1))

# read the kit deck
with open(os.path.join(decks, "sg13g2_tech_default.json")) as handle:
    kit_rules = json.load(handle)["drc_rules"]
with open(os.path.join(decks, "layers_def.drc")) as handle:
    kit_layers = handle.read().splitlines()

def subset(**changes):
    rules = {"grid": kit_rules["grid"]}
    for name in needed_rules:
        rules[name] = kit_rules[name]
    for name, value in changes.items():
        if value is None:
            del rules[name]
        else:
            rules[name] = value
    return {"drc_rules": rules}

def write(name, content):
    path = os.path.join(out, name)
    with open(path, "w") as handle:
        handle.write(content)
    print("make_rule_cases: wrote " + os.path.relpath(path, here))

def write_json(name, document):
    write(name, json.dumps(document, indent=2) + "\n")

def layer_lines(skip):
    lines = []
    for name in needed_layers:
        if name == skip:
            continue
        pattern = re.compile(r"^\s*" + name + r"\s*=\s*(get_polygons|labels)\(")
        matches = [line for line in kit_layers if pattern.match(line)]
        if len(matches) != 1:
            sys.exit("make_rule_cases: layer %s is defined %d times in the kit" % (name, len(matches)))
        lines.append(matches[0])
    return "\n".join(lines) + "\n"

os.makedirs(out, exist_ok=True)

# check the kit values the cases rely on
if kit_rules["grid"] != 0.005 or kit_rules["M1_b"] != 0.18:
    sys.exit("make_rule_cases: kit grid or M1_b is not the expected 0.005 and 0.18 um")

# write the rule files
write_json("on_grid.json", subset(M1_b=0.185))
write_json("off_grid.json", subset(M1_b=0.181))
write_json("no_value.json", subset(V1_a="No value"))
write_json("missing_rule.json", subset(Gat_a=None))
truncated = json.dumps(subset(), indent=2)
write("not_json.json", truncated[: len(truncated) // 2] + "\n")

# write the layer files
write("layers_complete.drc", layer_lines(None))
write("layers_missing_via1.drc", layer_lines("via1_drw"))
