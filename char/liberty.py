"""Liberty writer for the characterised cells, one library per corner."""

from dataclasses import dataclass, field

# Supply ranges that the specification gives VDDL and VDD, each 10 % about its design point
VDDL_RANGE = (0.36, 0.44)
VDD_RANGE = (1.08, 1.32)

MAX_LOAD_PF = 0.3


@dataclass
class Arc:
    slews: tuple
    loads: tuple
    tables: dict  # name -> rows over slews of values over loads


@dataclass
class CellData:
    name: str
    area: float
    shifts: bool
    input: str
    output: str
    leakage_low_pw: float
    leakage_high_pw: float
    rise_capacitance: tuple  # mean, least, greatest, in pF
    fall_capacitance: tuple
    arc: Arc
    template: str = ""


@dataclass
class Library:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    generator: str
    cells: list = field(default_factory=list)


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, arc, indent):
    pad = " " * indent
    rows = arc.tables[name]
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index(arc.slews)});",
             f"{pad}  index_2 ({index(arc.loads)});",
             f"{pad}  values ( \\"]
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {index(row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def templates(cell_data):
    arc = cell_data.arc
    name = cell_data.template
    lines = []
    for kind, prefix in (("lu_table_template", "delay"), ("power_lut_template", "power")):
        variables = ["input_transition_time", "total_output_net_capacitance"] if kind == "power_lut_template" \
            else ["input_net_transition", "total_output_net_capacitance"]
        lines += [f"  {kind} ({prefix}_{name}) {{",
                  f"    variable_1 : {variables[0]};",
                  f"    variable_2 : {variables[1]};",
                  f"    index_1 ({index(arc.slews)});",
                  f"    index_2 ({index(arc.loads)});",
                  "  }"]
    return lines


def cell_lines(data):
    arc = data.arc
    mean_leakage = (data.leakage_low_pw + data.leakage_high_pw) / 2
    lines = [f"  cell ({data.name}) {{",
             f"    area : {number(data.area)};",
             f"    cell_leakage_power : {number(mean_leakage)};",
             "    leakage_power () {",
             f"      value : {number(data.leakage_low_pw)};",
             f'      when : "!{data.input}";',
             "    }",
             "    leakage_power () {",
             f"      value : {number(data.leakage_high_pw)};",
             f'      when : "{data.input}";',
             "    }"]
    if data.shifts:
        lines += ["    is_level_shifter : true;",
                  "    level_shifter_type : LH;",
                  f"    input_voltage_range ({number(VDDL_RANGE[0])}, {number(VDDL_RANGE[1])});",
                  f"    output_voltage_range ({number(VDD_RANGE[0])}, {number(VDD_RANGE[1])});"]
    lines += ["    pg_pin (VDD) {",
              "      voltage_name : VDDH;",
              "      pg_type : primary_power;",
              "    }"]
    if data.shifts:
        lines += ["    pg_pin (VDDL) {",
                  "      voltage_name : VDDL;",
                  "      pg_type : primary_power;",
                  "    }"]
    lines += ["    pg_pin (VSS) {",
              "      voltage_name : VSS;",
              "      pg_type : primary_ground;",
              "    }"]

    # Input pin
    rise, fall = data.rise_capacitance, data.fall_capacitance
    lines += [f"    pin ({data.input}) {{",
              "      direction : input;",
              f"      related_power_pin : {'VDDL' if data.shifts else 'VDD'};",
              "      related_ground_pin : VSS;"]
    if data.shifts:
        lines += ["      input_signal_level : VDDL;",
                  "      level_shifter_data_pin : true;"]
    lines += [f"      capacitance : {number((rise[0] + fall[0]) / 2)};",
              f"      rise_capacitance : {number(rise[0])};",
              f"      rise_capacitance_range ({number(rise[1])}, {number(rise[2])});",
              f"      fall_capacitance : {number(fall[0])};",
              f"      fall_capacitance_range ({number(fall[1])}, {number(fall[2])});",
              f"      max_transition : {number(arc.slews[-1])};",
              "    }"]

    # Output pin and its arc
    down = "!VDD + !VDDL + VSS" if data.shifts else "!VDD + VSS"
    lines += [f"    pin ({data.output}) {{",
              "      direction : output;",
              f'      function : "{data.input}";',
              "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f'      power_down_function : "{down}";',
              f"      max_capacitance : {number(arc.loads[-1])};",
              "      timing () {",
              f'        related_pin : "{data.input}";',
              "        timing_sense : positive_unate;",
              "        timing_type : combinational;"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(name, f"delay_{data.template}", arc, 8)
    lines += ["      }",
              "      internal_power () {",
              f'        related_pin : "{data.input}";']
    for name in ("rise_power", "fall_power"):
        lines += table(name, f"power_{data.template}", arc, 8)
    lines += ["      }", "    }", "  }"]
    return lines


def write(library):
    lines = [f"/* {library.name}: generated by {library.generator}. Do not edit; rerun the generator. */",
             "",
             f"library ({library.name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  capacitive_load_unit (1, pf);',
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
             "  default_max_transition : 2.5074;",
             f"  default_max_capacitance : {number(MAX_LOAD_PF)};",
             "  default_input_pin_cap : 0.006;",
             "  default_output_pin_cap : 0;",
             "  default_inout_pin_cap : 0.006;",
             "  default_fanout_load : 1;",
             "  default_cell_leakage_power : 0;",
             "  default_leakage_power_density : 0;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(library.temp)};",
             f"  nom_voltage : {number(library.vdd)};",
             f"  voltage_map (VDDH, {number(library.vdd)});",
             f"  voltage_map (VDDL, {number(library.vddl)});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({library.name}) {{",
             "    process : 1;",
             f"    temperature : {number(library.temp)};",
             f"    voltage : {number(library.vdd)};",
             "  }",
             f"  default_operating_conditions : {library.name};"]
    for data in library.cells:
        lines += templates(data)
    for data in library.cells:
        lines += cell_lines(data)
    lines += ["}", ""]
    return "\n".join(lines)
