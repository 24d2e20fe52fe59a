#!/usr/bin/env python3
# Dense block netlist

import argparse
import random

PHASES = ("vpc", "vpcb")

# Master of each power-clocked kind, its data inputs, and whether it has mode lines
KINDS = {
    "pal": ("drape_pal_inv", ("A",), False),
    "lpal": ("drape_lpal_inv", ("A",), True),
    "and2": ("drape_lpal_and2", ("A", "B"), True),
    "xor2": ("drape_lpal_xor2", ("A", "B"), True),
}


def build(seed, counts, inv, levels):
    generator = random.Random(seed)
    inputs, outputs, wires, lines = [], [], [], []

    # Deal the power-clocked gates into levels of alternating phase
    gates = {phase: [] for phase in PHASES}
    for kind, count in counts.items():
        for index in range(count):
            gates[PHASES[index % 2]].append(kind)
    for phase in PHASES:
        generator.shuffle(gates[phase])
    level_gates = [[] for _ in range(levels)]
    for phase_index, phase in enumerate(PHASES):
        own_levels = list(range(phase_index, levels, 2))
        for index, kind in enumerate(gates[phase]):
            level_gates[own_levels[index % len(own_levels)]].append(kind)

    # Wire each level from the one before. The first inputs read its gates in turn, so that none is read
    # twice before every one is read once, and a second input reads the gate next in that turn.
    read = set()
    previous = []
    section_size = (levels + 1) // 2
    for level, kinds in enumerate(level_gates):
        phase = PHASES[level % 2]
        mode = f"mode{level // section_size}"
        if mode not in inputs and any(KINDS[kind][2] for kind in kinds):
            inputs += [mode, f"{mode}_n"]
        drivers = list(previous)
        generator.shuffle(drivers)
        current = []
        for index, kind in enumerate(kinds):
            name = f"{kind}_{level}_{index}"
            master, data_pins, has_mode = KINDS[kind]
            pins = []
            for offset, pin in enumerate(data_pins):
                if drivers:
                    driver = drivers[(index + offset) % len(drivers)]
                    read.add(driver)
                    true_in, false_in = f"{driver}_y", f"{driver}_yn"
                    if generator.random() < 0.5:
                        true_in, false_in = false_in, true_in
                else:
                    true_in, false_in = f"in{index}{pin.lower() if offset else ''}", \
                        f"in{index}{pin.lower() if offset else ''}_n"
                    inputs += [true_in, false_in]
                pins += [f".{pin}({true_in})", f".{pin}_N({false_in})"]
            wires += [f"{name}_y", f"{name}_yn"]
            if has_mode:
                pins += [f".MODE({mode})", f".MODE_N({mode}_n)"]
            pins += [f".{phase.upper()}({phase.upper()})", f".Y({name}_y)", f".Y_N({name}_yn)"]
            lines.append(f"  {master}_{phase} {name} ({', '.join(pins)});")
            current.append(name)
        previous = current

    # Make every unread gate's rails block outputs
    for level, kinds in enumerate(level_gates):
        for index in range(len(kinds)):
            name = f"{kinds[index]}_{level}_{index}"
            if name not in read:
                for net in (f"{name}_y", f"{name}_yn"):
                    wires.remove(net)
                    outputs.append(net)

    # Chain CMOS inverters from pins
    chain = 0
    made = 0
    while made < inv:
        length = min(generator.randint(3, 8), inv - made)
        net = f"b{chain}"
        inputs.append(net)
        for stage in range(length):
            out = f"c{chain}_{stage}"
            if stage == length - 1:
                outputs.append(out)
            else:
                wires.append(out)
            lines.append(f"  drape_inv_1 inv{chain}_{stage} (.A({net}), .Y({out}));")
            net = out
        made += length
        chain += 1
    return inputs, outputs, wires, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=21)
    parser.add_argument("--pal", type=int, default=80)
    parser.add_argument("--lpal", type=int, default=36)
    parser.add_argument("--and2", type=int, default=12)
    parser.add_argument("--xor2", type=int, default=12)
    parser.add_argument("--inv", type=int, default=50)
    parser.add_argument("--levels", type=int, default=14)
    parser.add_argument("--name", default="dense")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    if arguments.levels < 2 or arguments.levels % 2:
        parser.error("levels must be even and at least 2")

    counts = {"pal": arguments.pal, "lpal": arguments.lpal, "and2": arguments.and2, "xor2": arguments.xor2}
    inputs, outputs, wires, lines = build(arguments.seed, counts, arguments.inv, arguments.levels)
    ports = [f"  input  {net}" for net in ["VPC", "VPCB"] + inputs] + [f"  output {net}" for net in outputs]
    with open(arguments.out, "w") as handle:
        handle.write(f"// Dense block, written by tests/cases/dense/make_dense.py --seed {arguments.seed}"
                     f" --pal {arguments.pal} --lpal {arguments.lpal} --and2 {arguments.and2} --xor2 {arguments.xor2}"
                     f" --inv {arguments.inv}"
                     f" --levels {arguments.levels}\n\n")
        handle.write(f"module {arguments.name} (\n" + ",\n".join(ports) + "\n);\n\n")
        for net in wires:
            handle.write(f"  wire {net};\n")
        handle.write("\n" + "\n".join(lines) + "\n\nendmodule\n")
    print(f"dense: {len(lines)} lines, {len(inputs) + 2} inputs, {len(outputs)} outputs, written to {arguments.out}")


if __name__ == "__main__":
    main()
