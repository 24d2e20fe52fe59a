# Block GDS from the routed DEF

import os
import sys

import pya


def fail(message):
    print(f"gds: {message}", file=sys.stderr)
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail(f"-rd {name}=... is missing")
    return value


design = argument("design")
def_path = argument("def")
lef_paths = [os.path.abspath(path) for path in argument("lefs").split()]
cell_paths = argument("cells").split()
map_path = argument("map")
out_path = argument("out")

for path in [def_path, map_path] + lef_paths + cell_paths:
    if not os.path.isfile(path):
        fail(f"missing {path}")

# Read the DEF on the kit's layers
# Macros are read as empty cells, so that the drawn GDS of every cell fills
# them and no LEF abstract reaches the block.
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map_path
config.lef_files = lef_paths
config.read_lef_with_def = False
config.macro_resolution_mode = 2
config.produce_cell_outlines = False
layout = pya.Layout()
layout.read(def_path, options)
top = layout.cell(design)
if top is None:
    fail(f"{def_path} holds no cell {design}")
print(f"gds: read {def_path}")

# Fill the macros with the drawn cells
drawn = set()
for path in cell_paths:
    cell_layout = pya.Layout()
    cell_layout.read(path)
    tops = list(cell_layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    name = tops[0].name
    target = layout.cell(name)
    if target is None:
        print(f"gds: {name} is not placed in {design}")
        continue
    if not target.is_ghost_cell() and not target.is_empty():
        fail(f"{name} already holds shapes before its GDS is read")
    target.clear()
    target.copy_tree(tops[0])
    target.ghost_cell = False
    drawn.add(name)
    print(f"gds: {name} from {path}")

# Check that every placed cell is drawn or a via
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index() or cell.name.startswith("VIA_"):
        continue
    if cell.name not in drawn:
        fail(f"cell {cell.name} has no drawn GDS")
    if cell.is_empty():
        fail(f"cell {cell.name} is empty")

# Check that no two cell outlines overlap, which a misread orientation would cause
outline = layout.find_layer(189, 4)
if outline is None:
    fail("the cells hold no prBoundary outline")
boxes = []
for inst in top.each_inst():
    if inst.cell.name.startswith("VIA_"):
        continue
    box = inst.cell.bbox_per_layer(outline).transformed(inst.cplx_trans)
    if box.empty():
        fail(f"{inst.cell.name} has no prBoundary outline")
    boxes.append((box, inst.cell.name))
boxes.sort(key=lambda item: (item[0].left, item[0].bottom))
for index, (box, name) in enumerate(boxes):
    for other, other_name in boxes[index + 1:]:
        if other.left >= box.right:
            break
        if box.overlaps(other):
            fail(f"{name} at {box} overlaps {other_name} at {other}")
print(f"gds: {len(boxes)} cell outlines, none overlapping")

# Check a label on every port
# The DEF reader writes each pin on the layer's pin purpose (datatype 2) and its
# name on the text purpose (datatype 25), which is where LVS looks for ports.
with open(def_path) as def_file:
    def_text = def_file.read()
if "\nPINS " not in def_text:
    fail(f"{def_path} has no PINS section")
section = def_text[def_text.index("\nPINS "):def_text.index("\nEND PINS")]
ports = [line.split()[1] for line in section.splitlines() if line.strip().startswith("- ")]
labelled = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    pin_layer = layout.find_layer(info.layer, 2)
    if pin_layer is None:
        continue
    pins = pya.Region(top.shapes(pin_layer))
    for text in pya.Texts(top.shapes(index)).interacting(pins).each():
        labelled[text.string] = f"{info.layer}/{info.datatype}"
for port in ports:
    if port not in labelled:
        fail(f"port {port} has no label on a pin shape")
    print(f"gds: port {port} labelled on {labelled[port]}")

layout.write(out_path)
print(f"gds: wrote {out_path}")
