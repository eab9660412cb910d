# ==============================================================
# liberty.py  Liberty writer and reader of the row cells
# ==============================================================

import dataclasses
import re

# Library units; energies are in capacitance times voltage squared
TIME     = 1e-9
CAP      = 1e-12
ENERGY   = 1e-12
LEAKAGE  = 1e-12


class LibertyError(Exception):
    pass


# --------------------------------------------------------------
# Writer
# --------------------------------------------------------------

def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table(kind, template, rows, scale, indent, index=None):
    """A table group; rows is a list of rows, or one row for a 1-D template."""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    for k, values in enumerate(index or []):
        lines.append(f'{pad}  index_{k + 1} ("{values}");')
    lines.append(f"{pad}  values ( \\")
    body = [f'{pad}    "{numbers(row, scale)}"' for row in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(name, corner, slews, loads, comment):
    slew_index, load_index = numbers(slews, TIME), numbers(loads, CAP)
    return [
        f"library ({name}) {{",
        f'  comment : "{comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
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
        "  lu_table_template (delay_3x3) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slew_index}");',
        f'    index_2 ("{load_index}");',
        "  }",
        "  power_lut_template (energy_3x3) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slew_index}");',
        f'    index_2 ("{load_index}");',
        "  }",
        "  power_lut_template (energy_3) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{slew_index}");',
        "  }",
        "  lu_table_template (width_3) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{slew_index}");',
        "  }",
    ]


def divider_cell(name, area, figures, active, max_load):
    """An ff group that toggles on the active clock edge, its outputs buffered from the state."""
    edge = "falling_edge" if active == "fall" else "rising_edge"
    clocked = "!CLK" if active == "fall" else "CLK"
    quiet = "rise" if active == "fall" else "fall"
    lines = [f"  cell ({name}) {{", f"    area : {area:.6g};"]
    leaks = figures.leakage
    lines.append(f"    cell_leakage_power : {sum(leaks.values()) / len(leaks) / LEAKAGE:.6g};")
    for (clock, state), watts in sorted(leaks.items()):
        when = f"{'' if clock else '!'}CLK & {'' if state else '!'}Q"
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts / LEAKAGE:.6g};", "    }"]
    lines += [
        "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
        "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
        "    ff (IQ, IQN) {", f'      clocked_on : "{clocked}";', '      next_state : "IQN";', "    }",
        "    pin (CLK) {",
        "      direction : input;",
        "      clock : true;",
        '      related_power_pin : "VDD";',
        '      related_ground_pin : "VSS";',
        f"      capacitance : {(figures.capacitance['rise'] + figures.capacitance['fall']) / 2 / CAP:.6g};",
        f"      rise_capacitance : {figures.capacitance['rise'] / CAP:.6g};",
        f"      fall_capacitance : {figures.capacitance['fall'] / CAP:.6g};",
        f"      min_period : {figures.period / TIME:.6g};",
        "      timing () {",
        '        related_pin : "CLK";',
        "        timing_type : min_pulse_width;",
    ]
    lines += table("rise_constraint", "width_3", [figures.width["high"]], TIME, 8)
    lines += table("fall_constraint", "width_3", [figures.width["low"]], TIME, 8)
    lines += ["      }", "      internal_power () {"]
    lines += table(f"{quiet}_power", "energy_3", [figures.clock_energy[quiet]], ENERGY, 8)
    lines += ["      }", "    }"]
    for pin, function in (("Q", "IQ"), ("QN", "IQN")):
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      function : "{function}";',
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
            f"      max_capacitance : {max_load / CAP:.6g};",
            "      timing () {",
            '        related_pin : "CLK";',
            f"        timing_type : {edge};",
            "        timing_sense : non_unate;",
        ]
        for kind, group in (("cell_{}", "delay"), ("{}_transition", "transition")):
            for sense in ("rise", "fall"):
                lines += table(kind.format(sense), "delay_3x3", getattr(figures, group)[pin, sense], TIME, 8)
        lines += ["      }", "      internal_power () {", '        related_pin : "CLK";']
        for sense in ("rise", "fall"):
            lines += table(f"{sense}_power", "energy_3x3", figures.energy[pin, sense], ENERGY, 8)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def library(name, corner, slews, loads, cells, comment):
    """cells: Liberty lines of each cell, from divider_cell."""
    lines = header(name, corner, slews, loads, comment)
    for cell in cells:
        lines += cell
    lines.append("}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
# Reader
# --------------------------------------------------------------

@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} {name or ''} groups")
        return found[0]

    def numbers(self, key):
        text = self.attributes.get(key)
        if text is None:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has no {key}")
        words = re.findall(r"[^\s,\"]+", " ".join(text) if isinstance(text, list) else text)
        try:
            return [float(word) for word in words]
        except ValueError:
            raise LibertyError(f"{key} of {self.kind} {' '.join(self.names)} is not all numbers") from None


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    found, at = [], 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"cannot read the Liberty text at character {at}")
        word = match[0]
        if word.strip() and not word.startswith("/*") and word != "\\\n":
            found.append(word)
        at = match.end()
    return found


def read(text):
    """The library group of a Liberty text."""
    words, at = tokens(text), 0

    def statement(parent):
        nonlocal at
        name = words[at]
        if at + 1 >= len(words):
            raise LibertyError(f"the text ends after {name}")
        if words[at + 1] == ":":
            if at + 3 >= len(words) or words[at + 3] != ";":
                raise LibertyError(f"attribute {name} does not end in ;")
            parent.attributes[name] = words[at + 2].strip('"')
            at += 4
            return
        if words[at + 1] != "(":
            raise LibertyError(f"{name} is followed by {words[at + 1]}")
        at += 2
        arguments = []
        while at < len(words) and words[at] != ")":
            if words[at] != ",":
                arguments.append(words[at].strip('"'))
            at += 1
        at += 1
        if at < len(words) and words[at] == "{":
            group = Group(name, arguments)
            at += 1
            while at < len(words) and words[at] != "}":
                statement(group)
            if at >= len(words):
                raise LibertyError(f"group {name} is not closed")
            at += 1
            parent.groups.append(group)
        elif at < len(words) and words[at] == ";":
            parent.attributes[name] = arguments
            at += 1
        else:
            raise LibertyError(f"{name} (...) is followed by neither a group nor ;")

    top = Group("file", [])
    while at < len(words):
        statement(top)
    return top.one("library")
