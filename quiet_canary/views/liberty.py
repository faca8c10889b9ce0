import json
import re
import statistics
import sys
from pathlib import Path

from ..cells import CELLS
from ..corner import specified
from ..rules import PROJECT

GENERATOR = "python -m quiet_canary.views.liberty"
LIBRARY = "qu_hv"
MAX_TRANSITION = 2.5                         # ns, the last slew of the tables


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def values(table, indent):
    if not isinstance(table, list):
        return [f'{indent}values ("{number(table)}");']
    rows = table if isinstance(table[0], list) else [table]
    lines = [f"{indent}values ( \\"]
    for k, entries in enumerate(rows):
        lines.append(f"{indent}  {row(entries)}{', ' if k < len(rows) - 1 else ''}\\")
    lines[-1] = lines[-1][:-1] + ");"
    return lines


def group(name, template, table, indent):
    return [f"{indent}{name} ({template}) {{", *values(table, indent + "  "), f"{indent}}}"]


def area(cell, lef_folder):
    text = (Path(lef_folder) / f"{cell}.lef").read_text()
    found = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not found:
        raise ValueError(f"{cell}.lef has no SIZE")
    if len(found) > 1:
        raise ValueError(f"{cell}.lef has {len(found)} SIZE lines")
    return float(found[0][0]) * float(found[0][1])


# TEMPLATES
def names(record):
    """Template names of a record's axes; a single constraint slew gives scalar constraints.
    Loads scale with the drive, so the load tables of a drive above 1 carry it in their name."""
    slews, loads, constraint = record["slews"], record["loads"], record["constraint_slews"]
    drive = record.get("drive")
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise ValueError(f"record of {record.get('cell', 'a cell')} has no drive of 1 or more ({drive!r})")
    suffix = "" if drive == 1 else f"_drive{drive}"
    return {"delay": f"delay_{len(slews)}x{len(loads)}{suffix}",
            "constraint": "scalar" if len(constraint) == 1 else f"constraint_{len(constraint)}x{len(constraint)}",
            "pin_energy": f"energy_{len(record['energy_slews'])}",
            "energy": f"energy_{len(slews)}x{len(loads)}{suffix}"}


def templates(record):
    slews, loads, constraint = record["slews"], record["loads"], record["constraint_slews"]
    name = names(record)
    found = {
        name["delay"]: ["  lu_table_template ({}) {{",
                        "    variable_1 : input_net_transition;",
                        "    variable_2 : total_output_net_capacitance;",
                        f"    index_1 ({row(slews)});",
                        f"    index_2 ({row(loads)});",
                        "  }"],
        name["pin_energy"]: ["  power_lut_template ({}) {{",
                             "    variable_1 : input_transition_time;",
                             f"    index_1 ({row(record['energy_slews'])});",
                             "  }"],
        name["energy"]: ["  power_lut_template ({}) {{",
                         "    variable_1 : input_transition_time;",
                         "    variable_2 : total_output_net_capacitance;",
                         f"    index_1 ({row(slews)});",
                         f"    index_2 ({row(loads)});",
                         "  }"],
    }
    if name["constraint"] != "scalar":
        found[name["constraint"]] = ["  lu_table_template ({}) {{",
                                     "    variable_1 : constrained_pin_transition;",
                                     "    variable_2 : related_pin_transition;",
                                     f"    index_1 ({row(constraint)});",
                                     f"    index_2 ({row(constraint)});",
                                     "  }"]
    return {key: [lines[0].format(key), *lines[1:]] for key, lines in found.items()}


def header(corner, records):
    defined = {}
    for cell, record in records.items():
        for key, lines in templates(record).items():
            if defined.setdefault(key, lines) != lines:
                raise ValueError(f"{cell} was characterised on other axes than {key} of the rest of the library")
    return [
        f"library ({LIBRARY}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        *[f"  {name}_threshold_pct_{edge} : 50;" for name in ("input", "output") for edge in ("rise", "fall")],
        *[f"  slew_{end}_threshold_pct_{edge} : {pct};" for end, pct in (("lower", 20), ("upper", 80))
          for edge in ("rise", "fall")],
        "  slew_derate_from_library : 0.6;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  default_max_transition : {MAX_TRANSITION:g};",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        *[line for lines in defined.values() for line in lines],
    ]


# CELLS
def leakage_lines(spec, leakage):
    """cell_leakage_power, the mean over the states, and one leakage_power group for each state.
    A cell without inputs has one state and nothing for a when to name, so it has
    cell_leakage_power alone."""
    lines = [f"    cell_leakage_power : {number(statistics.fmean(leakage.values()))};"]
    if not any(direction == "input" for direction in spec.directions.values()):
        if len(leakage) != 1:
            raise ValueError(f"{spec.name} has no inputs but {len(leakage)} leakage states")
        return lines
    for condition, value in leakage.items():
        if not condition.strip():
            raise ValueError(f"{spec.name}: a leakage state has no condition")
        lines += ["    leakage_power () {", f'      when : "{condition}";', f"      value : {number(value)};",
                  "    }"]
    return lines


def cell(spec, record, lef_folder):
    loads = record["loads"]
    if record.get("drive") != spec.drive:
        raise ValueError(f"{spec.name} has drive {spec.drive}, but its record has {record.get('drive')!r}")
    lines = [f"  cell ({spec.name}) {{", f"    area : {number(area(spec.name, lef_folder))};"]
    if spec.dont_use:
        lines.append("    dont_use : true;")
    lines += leakage_lines(spec, record["leakage"])
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for flop in spec.flip_flops:
        lines += [f"    ff ({flop.name}, {flop.name}N) {{", f'      clocked_on : "{flop.clocked_on}";',
                  f'      next_state : "{flop.next_state}";']
        if flop.clear:
            lines.append(f'      clear : "{flop.clear}";')
        lines.append("    }")

    clocks = {flop.clocked_on for flop in spec.flip_flops}
    for pin, direction in spec.directions.items():
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if direction == "input":
            lines += input_pin(pin, record, pin in clocks)
        else:
            lines += output_pin(spec, pin, record, loads)
        lines.append("    }")
    lines.append("  }")
    return lines


def input_pin(pin, record, clock):
    found = record["pins"][pin]
    template = names(record)
    lines = []
    if clock:
        lines.append("      clock : true;")
    rise, fall = found["rise_capacitance"], found["fall_capacitance"]
    lines += [f"      capacitance : {number(max(rise, fall))};",
              f"      rise_capacitance : {number(rise)};",
              f"      fall_capacitance : {number(fall)};",
              f"      max_transition : {MAX_TRANSITION:g};"]
    for constraint in record["constraints"]:
        if constraint["pin"] != pin:
            continue
        lines += ["      timing () {", f'        related_pin : "{constraint["related"]}";',
                  f"        timing_type : {constraint['type']};"]
        for name, table in constraint["tables"].items():
            if template["constraint"] == "scalar":
                table = table[0][0]
            lines += group(name, template["constraint"], table, "        ")
        lines.append("      }")
    if pin in record["widths"]:
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for name, value in record["widths"][pin].items():
            lines += group(name, "scalar", value, "        ")
        lines.append("      }")
    if "rise_power" in found:
        for name in ("rise_power", "fall_power"):
            if not isinstance(found[name], list) or len(found[name]) != len(record["energy_slews"]):
                raise ValueError(f"pin {pin}: {name} needs one value for each slew of its energy table")
        lines += ["      internal_power () {",
                  *group("rise_power", template["pin_energy"], found["rise_power"], "        "),
                  *group("fall_power", template["pin_energy"], found["fall_power"], "        "), "      }"]
    return lines


def output_pin(spec, pin, record, loads):
    template = names(record)
    lines = [f'      function : "{spec.function[pin]}";', f"      max_capacitance : {number(loads[-1])};"]
    for arc in record["arcs"]:
        if arc["pin"] != pin:
            continue
        lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
        if ("when" in arc) != ("sdf_cond" in arc):
            raise ValueError(f"{spec.name} pin {pin}: an arc from {arc['related']} has only one of when and sdf_cond")
        if "when" in arc:
            lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["sdf_cond"]}";']
        lines += [f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['type']};"]
        for name, table in arc["tables"].items():
            lines += group(name, template["delay"], table, "        ")
        lines.append("      }")
    for arc in record["arcs"]:
        if arc["pin"] != pin or not arc["power"]:
            continue
        lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
        for name, table in arc["power"].items():
            lines += group(name, template["energy"], table, "        ")
        lines.append("      }")
    return lines


def write(corner, records, lef_folder, path, source):
    specs = {spec.name: spec for spec in CELLS}
    lines = [f"/* Generated by {GENERATOR} from {source} */", *header(corner, records)]
    for name, record in records.items():
        lines += cell(specs[name], record, lef_folder)
    lines += ["}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in specified():
        records = {}
        for spec in CELLS:
            path = out / "char" / corner.name / f"{spec.name}.json"
            if spec.function:
                if not path.is_file():
                    raise SystemExit(f"no characterisation record {path}")
                records[spec.name] = json.loads(path.read_text())
        write(corner, records, out / "lef", out / "lib" / f"{LIBRARY}_{corner.name}.lib",
              f"ngspice runs on build/extracted, records in build/char/{corner.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
