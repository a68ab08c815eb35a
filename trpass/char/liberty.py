from trpass.char import timing

DELAY = "delay_template_7x7"
POWER = "energy_template_7x7"
PASSIVE = "passive_energy_template_7x1"


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({index(slews)});"]
    if loads is not None:
        lines.append(f"{pad}  index_2 ({index(loads)});")
        rows = [index(row) for row in values]
    else:
        rows = [index(values)]
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {row}{', ' if number_ < len(rows) - 1 else ' '}\\" for number_, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(corner):
    name = corner.library
    slews, loads = timing.SLEWS, timing.LOADS
    lines = [
        f"library ({name}) {{",
        '  comment : "Written by trpass char from the extracted netlists of signoff extract; do not edit";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {number(timing.MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(slews)});",
        f"    index_2 ({index(loads)});",
        "  }",
        f"  power_lut_template ({POWER}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(slews)});",
        f"    index_2 ({index(loads)});",
        "  }",
        f"  power_lut_template ({PASSIVE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({index(slews)});",
        "  }",
    ]
    return lines


def cell(model):
    slews = model["slews"]
    leaks = [entry["value"] for entry in model["leakage"]]
    lines = [f"  cell ({model['cell']}) {{", f"    area : {number(model['area'])};",
             f"    cell_leakage_power : {number(sum(leaks) / len(leaks))};"]
    for entry in model["leakage"]:
        lines += ["    leakage_power () {", f"      value : {number(entry['value'])};",
                  f'      when : "{entry["when"]}";', "    }"]
    for name, output in model["outputs"].items():
        loads = output["loads"]
        lines += [f"    pin ({name}) {{", '      direction : "output";', f'      function : "{output["function"]}";',
                  f"      min_capacitance : {number(loads[0])};", f"      max_capacitance : {number(output['max_capacitance'])};"]
        for arc in output["arcs"]:
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(kind, DELAY, slews, loads, arc[kind], 8)
            lines.append("      }")
        for entry in output["power"]:
            lines += ["      internal_power () {", f'        related_pin : "{entry["related"]}";']
            if entry["when"]:
                lines.append(f'        when : "{entry["when"]}";')
            for kind in ("rise_power", "fall_power"):
                lines += table(kind, POWER, slews, loads, entry[kind], 8)
            lines.append("      }")
        lines.append("    }")
    for name, pin in model["pins"].items():
        rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
        lines += [f"    pin ({name}) {{", '      direction : "input";',
                  f"      max_transition : {number(timing.MAX_TRANSITION)};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
        if "fanout_load" in pin:
            lines.append(f"      fanout_load : {pin['fanout_load']:.3f};")
        if "rise_power" in pin:
            lines.append("      internal_power () {")
            lines += table("rise_power", PASSIVE, slews, None, pin["rise_power"], 8)
            lines += table("fall_power", PASSIVE, slews, None, [0.0] * len(slews), 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(corner, models):
    lines = header(corner)
    for model in models:
        lines += cell(model)
    lines.append("}")
    return "\n".join(lines) + "\n"
