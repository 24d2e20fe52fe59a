# Liberty writer


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(kind, template, rows, slews, loads, indent):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise ValueError(f"{kind} has {len(rows)} rows of {[len(row) for row in rows]} entries against an index of "
                         f"{len(slews)} by {len(loads)}")
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews)}");',
             f'{pad}  index_2 ("{numbers(loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{numbers(row)}"' + (", \\" if index < len(rows) - 1 else " \\")
              for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# Write a state as a Liberty condition
def condition(levels):
    return "&".join(pin if value else f"!{pin}" for pin, value in sorted(levels.items()))


def cell_lines(name, cell, tables):
    lines = [f"  cell ({name}) {{", f"    area : {cell['area']:.4f};"]
    leakage = cell.get("leakage", [])
    if leakage:
        lines.append(f"    cell_leakage_power : {sum(power for _, power in leakage) / len(leakage):.6g};")
        for levels, power in leakage:
            lines += ["    leakage_power () {", f"      value : {power:.6g};"]
            if levels:
                lines.append(f'      when : "{condition(levels)}";')
            lines.append("    }")
    else:
        lines.append("    cell_leakage_power : 0;")

    # Latches of cells that hold their outputs
    latches = cell.get("latches")
    if latches:
        for state in sorted(key for key in latches if key != "enable"):
            lines += [f"    latch ({state}, {state}N) {{", f'      enable : "{latches["enable"]}";',
                      f'      data_in : "{latches[state]}";', "    }"]

    # Outputs with their arcs
    for output, function in cell["outputs"].items():
        lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{function}";']
        for arc in (arc for arc in cell.get("arcs", []) if arc["to"] == output):
            kind = "combinational" if arc["edges"] == "both" else "combinational_rise"
            lines += ["      timing () {", f'        related_pin : "{arc["from"]}";',
                      f"        timing_sense : {arc['sense']};", f"        timing_type : {kind};"]
            measured = arc["tables"]
            shape = arc.get("table", "cmos")
            slews, loads = tables[shape]
            for table_name, key in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"),
                                    ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
                if key in measured:
                    lines += table(table_name, f"delay_{shape}", measured[key], slews, loads, 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{arc["from"]}";']
            for table_name, key in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                if key in measured:
                    lines += table(table_name, f"energy_{shape}", measured[key], slews, loads, 8)
            lines.append("      }")
        lines.append("    }")

    # Inputs with their capacitance
    for pin in cell["inputs"]:
        measured = cell["capacitance"].get(pin)
        if measured is None:
            raise ValueError(f"{name}: no capacitance measured for {pin}")
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {(measured['rise'] + measured['fall']) / 2:.6g};",
                  f"      rise_capacitance : {measured['rise']:.6g};",
                  f"      fall_capacitance : {measured['fall']:.6g};"]
        if pin == cell.get("precharge"):
            lines.append("      clock : true;")
        lines.append("    }")
    lines.append("  }")
    return lines


# Write a whole library for one corner
def write_library(name, corner, cells, tables):
    lines = ["/* Written by char/characterise.py from ngspice runs on the extracted cells; do not edit */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1, pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {corner['temp']:g};",
             f"  nom_voltage : {corner['vdd']:g};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {corner['temp']:g};",
             f"    voltage : {corner['vdd']:g};",
             "  }",
             f"  default_operating_conditions : {name};",
             ]
    for shape, (slews, loads) in tables.items():
        for kind, template in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
            first = "input_net_transition" if template == "delay" else "input_transition_time"
            lines += [f"  {kind} ({template}_{shape}) {{",
                      f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{numbers(slews)}");',
                      f'    index_2 ("{numbers(loads)}");',
                      "  }"]
    for cell_name in sorted(cells):
        lines += cell_lines(cell_name, cells[cell_name], tables)
    lines.append("}")
    return "\n".join(lines) + "\n"
