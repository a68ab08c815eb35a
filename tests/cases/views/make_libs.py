from pathlib import Path

HERE = Path(__file__).parent

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_STEP = (0.01, 0.1)        # ns per slew row, per load column
ENERGY_STEP = (0.0001, 0.001)   # pJ per slew row, per load column

CORNERS = {
    "typ": {"library": "trpass_typ_1p20V_25C", "voltage": 1.2, "temperature": 25, "process": 1,
            "delay": 1, "energy": 1, "capacitance": 1, "leakage": 1},
    "slow": {"library": "trpass_slow_1p08V_125C", "voltage": 1.08, "temperature": 125, "process": 1,
             "delay": 2, "energy": 1.5, "capacitance": 1.1, "leakage": 10},
}

# ARCS
# (output, related pin, when, sense, rise ns, fall ns) at the typical corner; each
# table is its base plus the steps above, slews are three times the delays and
# the internal energy in pJ is the delay in ns over 50
SINGLE = [
    ("X", "A", "!B", "positive_unate", 0.10, 0.20),
    ("X", "A", "B", "negative_unate", 0.12, 0.14),
    ("X", "B", "!A", "positive_unate", 0.11, 0.13),
    ("X", "B", "A", "negative_unate", 0.13, 0.16),
]

DUAL = [
    ("X", "A", "!B&B_N", "positive_unate", 0.10, 0.20),
    ("X", "A", "B&!B_N", "negative_unate", 0.12, 0.14),
    ("X", "A_N", "!B&B_N", "negative_unate", 0.15, 0.25),
    ("X", "A_N", "B&!B_N", "positive_unate", 0.17, 0.19),
    ("X", "B", "!A&A_N", "positive_unate", 0.11, 0.13),
    ("X", "B", "A&!A_N", "negative_unate", 0.13, 0.16),
    ("X", "B_N", "!A&A_N", "negative_unate", 0.16, 0.18),
    ("X", "B_N", "A&!A_N", "positive_unate", 0.18, 0.21),
    ("X_N", "A", "!B&B_N", "negative_unate", 0.25, 0.12),
    ("X_N", "A", "B&!B_N", "positive_unate", 0.14, 0.11),
    ("X_N", "A_N", "!B&B_N", "positive_unate", 0.24, 0.15),
    ("X_N", "A_N", "B&!B_N", "negative_unate", 0.16, 0.13),
    ("X_N", "B", "!A&A_N", "negative_unate", 0.12, 0.14),
    ("X_N", "B", "A&!A_N", "positive_unate", 0.15, 0.17),
    ("X_N", "B_N", "!A&A_N", "positive_unate", 0.13, 0.10),
    ("X_N", "B_N", "A&!A_N", "negative_unate", 0.11, 0.26),
]

EVERY_OPERATOR = [
    ("X", "A", "B&!C&!D", "positive_unate", 0.30, 0.40),
]

# CELLS
# name: (area, inputs as (pin, rise pF, fall pF, fanout_load), leakage states in pW, arcs, functions)
CELLS = {
    "xor2_case_1": (
        14.5152,
        [("A", 0.002, 0.0021, None), ("B", 0.003, 0.0031, None)],
        [("!A&!B", 50), ("A&!B", 60), ("!A&B", 70), ("A&B", 80)],
        SINGLE,
        {"X": "(A^B)"},
    ),
    "xor2_dual_1": (
        21.7728,
        [("A", 0.002, 0.0021, 1), ("A_N", 0.0022, 0.0023, 1),
         ("B", 0.003, 0.0031, None), ("B_N", 0.0032, 0.0033, None)],
        [("!A&A_N&!B&B_N", 100), ("A&!A_N&!B&B_N", 110), ("!A&A_N&B&!B_N", 120), ("A&!A_N&B&!B_N", 130)],
        DUAL,
        {"X": "(A^B)", "X_N": "!(A^B)"},
    ),
    "every_op_1": (
        10.0,
        [("A", 0.001, 0.001, None), ("B", 0.001, 0.001, None),
         ("C", 0.001, 0.001, None), ("D", 0.001, 0.001, None)],
        [("!A&!B&!C&!D", 10)],
        EVERY_OPERATOR,
        {"X": "(A ^ !B & C') | D + A * B C"},
    ),
}

FILES = {
    "lib/trpass_typ_1p20V_25C.lib": ("typ", ["xor2_case_1", "xor2_dual_1"]),
    "lib/trpass_slow_1p08V_125C.lib": ("slow", ["xor2_case_1", "xor2_dual_1"]),
    "ops.lib": ("typ", ["every_op_1"]),
}


def number(value):
    return f"{round(value, 6):g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(kind, template, base, step, indent):
    pad = " " * indent
    values = [[base + step[0] * i + step[1] * j for j in range(len(LOADS))] for i in range(len(SLEWS))]
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({row(SLEWS)});",
             f"{pad}  index_2 ({row(LOADS)});",
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row(line)}" + (", \\" if n < len(values) - 1 else " \\") for n, line in enumerate(values)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(corner):
    c = CORNERS[corner]
    return [
        f"/* Made-up {corner} corner for the view tests, written by tests/cases/views/make_libs.py. */",
        f"library ({c['library']}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  nom_process : {c['process']};",
        f"  nom_temperature : {c['temperature']};",
        f"  nom_voltage : {c['voltage']};",
        f"  operating_conditions ({c['library']}) {{",
        f"    process : {c['process']};",
        f"    temperature : {c['temperature']};",
        f"    voltage : {c['voltage']};",
        "  }",
        "  power_lut_template (POWER_7x7ds1) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEWS)});",
        f"    index_2 ({row(LOADS)});",
        "  }",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEWS)});",
        f"    index_2 ({row(LOADS)});",
        "  }",
        "  power_lut_template (passive_POWER_7x1ds1) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({row(SLEWS)});",
        "  }",
        f"  default_operating_conditions : {c['library']};",
    ]


def cell(name, corner):
    c = CORNERS[corner]
    area, inputs, states, arc_list, functions = CELLS[name]
    mean = sum(value for _, value in states) / len(states)
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(mean * c['leakage'])};"]
    for when, value in states:
        lines += ["    leakage_power () {", f"      value : {number(value * c['leakage'])};",
                  f'      when : "{when}";', "    }"]

    for output, function in functions.items():
        lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{function}";',
                  f"      max_capacitance : {0.31 if output.endswith('_N') else 0.3};"]
        for arc_output, related, when, sense, rise, fall in arc_list:
            if arc_output != output:
                continue
            rise, fall = rise * c["delay"], fall * c["delay"]
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;",
                      f'        when : "{when}";']
            lines += table("cell_rise", "TIMING_DELAY_7x7ds1", rise, DELAY_STEP, 8)
            lines += table("rise_transition", "TIMING_DELAY_7x7ds1", 3 * rise, DELAY_STEP, 8)
            lines += table("cell_fall", "TIMING_DELAY_7x7ds1", fall, DELAY_STEP, 8)
            lines += table("fall_transition", "TIMING_DELAY_7x7ds1", 3 * fall, DELAY_STEP, 8)
            lines += ["      }"]
        for arc_output, related, when, sense, rise, fall in arc_list:
            if arc_output != output:
                continue
            scale = c["energy"] / 50
            lines += ["      internal_power () {", f'        related_pin : "{related}";', f'        when : "{when}";']
            lines += table("rise_power", "POWER_7x7ds1", rise * scale, ENERGY_STEP, 8)
            lines += table("fall_power", "POWER_7x7ds1", fall * scale, ENERGY_STEP, 8)
            lines += ["      }"]
        lines += ["    }"]

    for pin, rise, fall, fanout in inputs:
        rise, fall = rise * c["capacitance"], fall * c["capacitance"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";', "      max_transition : 2.5074;",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
        if fanout is not None:
            lines += [f"      fanout_load : {number(fanout)};", "      internal_power () {"]
            for kind in ("rise_power", "fall_power"):
                lines += [f"        {kind} (passive_POWER_7x1ds1) {{", f"          index_1 ({row(SLEWS)});",
                          f"          values ({row([0.001 + 0.0001 * i for i in range(len(SLEWS))])});",
                          "        }"]
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


def main():
    for path, (corner, names) in FILES.items():
        lines = header(corner)
        for name in names:
            lines += cell(name, corner)
        lines += ["}", ""]
        (HERE / path).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
