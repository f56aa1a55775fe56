"""Write the Vuscel Liberty file of one corner from characterization data (deterministic text).

data: {cell: {"area", "spec", "kind", "arcs": [{"arc": (in, out, fixed, unate), "table": [...]}],
              "leakage": [...], "cin": {pin: pF}}}
"""
from flow.characterize.charlib import LOADS_PF, SLEWS_NS, SLEWS_VDDL_NS, SLEW_HI, SLEW_LO
from flow.characterize.ngspice import CORNERS


def lib_name(corner):
    model, temp, vpwr, vddl = CORNERS[corner]
    t = f"n{-temp}" if temp < 0 else f"{temp:03d}"
    return f"vuscel__{model}_{t}C_{vpwr:.2f}".replace(".", "v") + f"_vddl{vddl:.2f}".replace(".", "v")


def fmt(v):
    return f"{v:.6g}"


def row(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def table(name, template, values_slews):
    """values: 5x5, [slew][load]; the slews of this arc's input pin"""
    values, slews = values_slews
    rows = ", \\\n".join("          " + row(r) for r in values)
    return (f"        {name} (\"{template}\") {{\n"
            f"          index_1({row(slews)});\n          index_2({row(LOADS_PF)});\n"
            f"          values( \\\n{rows});\n        }}\n")


def grid(tab, key):
    by = {(r["slew"], r["load"]): r[key] for r in tab}
    slews = sorted({r["slew"] for r in tab})
    return [[by[(s, c)] for c in LOADS_PF] for s in slews], slews


def pg_pins(ports):
    out = []
    for p in ports:
        if p in ("VPWR", "VDDL"):
            bias = '\n      related_bias_pin : "VPB";' if p == "VPWR" and "VPB" in ports else ""
            main = '\n      std_cell_main_rail : true;' if p == "VPWR" else ""
            out.append(f'    pg_pin ("{p}") {{\n      pg_type : "primary_power";\n      voltage_name : "{p}";{main}{bias}\n    }}\n')
        elif p == "VGND":
            out.append('    pg_pin ("VGND") {\n      pg_type : "primary_ground";\n      voltage_name : "VGND";\n    }\n')
        elif p == "VPB":
            out.append('    pg_pin ("VPB") {\n      pg_type : "nwell";\n      physical_connection : "device_layer";\n      voltage_name : "VPB";\n    }\n')
        elif p == "VNB":
            out.append('    pg_pin ("VNB") {\n      pg_type : "pwell";\n      physical_connection : "device_layer";\n      voltage_name : "VNB";\n    }\n')
    return "".join(out)


def vfunc(spec, out):
    """Liberty function string of an output from the spec's truth table (sum of products)."""
    ins = list(spec["inputs"])
    import itertools
    terms = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        st = dict(zip(ins, bits))
        if spec["function"](st)[out]:
            terms.append("(" + "&".join(p if b else f"!{p}" for p, b in st.items()) + ")")
    return "|".join(terms) if terms else "0"


def cell_text(cell, d, corner):
    model, temp, vpwr, vddl = CORNERS[corner]
    lv = {"VPWR": vpwr, "VDDL": vddl}
    spec, ports = d["spec"], d["ports"]
    lines = [f'  cell ("{cell}") {{\n    area : {fmt(d["area"])};\n']
    if d["kind"] == "physical":
        lines.append("    dont_touch : true;\n    dont_use : true;\n")
        lines.append(pg_pins(ports))
        lines.append("  }\n")
        return "".join(lines)
    if d["kind"] == "untimed":
        lines.append(f"    /* {d['note']} */\n")
        lines.append(pg_pins(ports))
        for p, sup in spec["inputs"].items():
            lines.append(f'    pin ("{p}") {{\n      direction : input;\n      related_power_pin : "{sup}";\n'
                         f'      related_ground_pin : "VGND";\n    }}\n')
        for o, sup in spec["outputs"].items():
            lines.append(f'    pin ("{o}") {{\n      direction : output;\n      function : "{vfunc(spec, o)}";\n'
                         f'      related_power_pin : "{sup}";\n      related_ground_pin : "VGND";\n'
                         f'      power_down_function : "!{sup} + VGND";\n    }}\n')
        lines.append("  }\n")
        return "".join(lines)
    leak = d["leakage"]
    total = [sum(v for k, v in st.items() if k != "state") for st in leak]
    lines.append(f"    cell_leakage_power : {fmt(sum(total) / len(total))};\n")
    for st in leak:
        when = "&".join(p if b else f"!{p}" for p, b in st["state"].items())
        for s in ("VPWR", "VDDL"):
            if s in st:
                lines.append(f'    leakage_power () {{\n      value : {fmt(st[s])};\n      when : "{when}";\n'
                             f'      related_pg_pin : "{s}";\n    }}\n')
    ls = spec.get("level_shifter")
    if ls:
        lines.append(f'    is_level_shifter : true;\n    level_shifter_type : {ls};\n')
        vi = lv[spec["inputs"][spec["data"]]]
        vo = lv[list(spec["outputs"].values())[0]]
        lines.append(f"    input_voltage_range ({fmt(vi)}, {fmt(vi)});\n"
                     f"    output_voltage_range ({fmt(vo)}, {fmt(vo)});\n")
    if spec.get("isolation_pin"):
        lines.append("    is_isolation_cell : true;\n")
    lines.append(pg_pins(ports))
    for p, sup in spec["inputs"].items():
        lines.append(f'    pin ("{p}") {{\n      direction : input;\n      capacitance : {fmt(d["cin"][p])};\n'
                     f'      related_power_pin : "{sup}";\n      related_ground_pin : "VGND";\n')
        if ls and p == spec["data"]:
            lines.append(f'      level_shifter_data_pin : true;\n      input_signal_level : "{sup}";\n')
        if spec.get("isolation_pin") == p:
            lines.append("      isolation_cell_enable_pin : true;\n")
            if ls:
                lines.append("      level_shifter_enable_pin : true;\n")
        elif spec.get("isolation_pin"):
            lines.append("      isolation_cell_data_pin : true;\n")
        lines.append("    }\n")
    for o, sup in spec["outputs"].items():
        pd = f"!{sup} + VGND"
        lines.append(f'    pin ("{o}") {{\n      direction : output;\n      function : "{vfunc(spec, o)}";\n'
                     f'      related_power_pin : "{sup}";\n      related_ground_pin : "VGND";\n'
                     f'      power_down_function : "{pd}";\n      max_capacitance : {fmt(max(LOADS_PF))};\n')
        for a in d["arcs"]:
            (inp, out, fixed, unate), tab = a["arc"], a["table"]
            if out != o:
                continue
            lines.append(f'      timing () {{\n        related_pin : "{inp}";\n        timing_sense : {unate};\n'
                         f'        timing_type : combinational;\n')
            lines.append(table("cell_rise", "del_5x5", grid(tab, "rise_delay")))
            lines.append(table("rise_transition", "del_5x5", grid(tab, "rise_transition")))
            lines.append(table("cell_fall", "del_5x5", grid(tab, "fall_delay")))
            lines.append(table("fall_transition", "del_5x5", grid(tab, "fall_transition")))
            lines.append("      }\n")
            lines.append(f'      internal_power () {{\n        related_pin : "{inp}";\n')
            lines.append(table("rise_power", "pwr_5x5", grid(tab, "rise_energy")))
            lines.append(table("fall_power", "pwr_5x5", grid(tab, "fall_energy")))
            lines.append("      }\n")
        lines.append("    }\n")
    lines.append("  }\n")
    return "".join(lines)


def write(corner, data, path):
    model, temp, vpwr, vddl = CORNERS[corner]
    name = lib_name(corner)
    head = f"""/* Vuscel library, corner {model} {temp} C, VPWR {vpwr} V, VDDL {vddl} V.
   Characterized by flow/characterize (ngspice on Magic R+C extracted netlists).
   Delays: input at 50 % of its own supply (VDDL/2 for VDDL-level pins) to output at 50 % of its own
   supply. Transitions: 20-80 % of the pin's supply. Internal power: energy per transition in pJ,
   supply energy less C*V^2 delivered to the load on a rising output. */
library ("{name}") {{
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vpwr};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : {int(SLEW_LO * 100)};
  slew_upper_threshold_pct_rise : {int(SLEW_HI * 100)};
  slew_lower_threshold_pct_fall : {int(SLEW_LO * 100)};
  slew_upper_threshold_pct_fall : {int(SLEW_HI * 100)};
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_max_transition : {max(max(SLEWS_NS), max(SLEWS_VDDL_NS[corner]))};
  voltage_map (VPWR, {vpwr});
  voltage_map (VDDL, {vddl});
  voltage_map (VGND, 0);
  voltage_map (VPB, {vpwr});
  voltage_map (VNB, 0);
  operating_conditions ("{name}") {{
    process : 1;
    temperature : {temp};
    voltage : {vpwr};
  }}
  default_operating_conditions : "{name}";
  lu_table_template ("del_5x5") {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({row(SLEWS_NS)});
    index_2 ({row(LOADS_PF)});
  }}
  power_lut_template ("pwr_5x5") {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({row(SLEWS_NS)});
    index_2 ({row(LOADS_PF)});
  }}
"""
    body = "".join(cell_text(c, data[c], corner) for c in sorted(data))
    text = head + body + "}\n"
    with open(path, "w") as f:
        f.write(text)
    return text
