"""Liberty lint of our own for what OpenSTA does not check: supplies and level-shifter/isolation
attributes.  usage: python -m flow.liberty.lint LIB...   (exit 1 on any finding)"""
import re
import sys
from pathlib import Path


def parse(text):
    """Nested groups -> dict(name, args, attrs{}, groups[]); enough for our own Liberty files."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group(name, args):
        nonlocal pos
        g = {"name": name, "args": args, "attrs": {}, "groups": []}
        while pos < len(tokens):
            t = tokens[pos]
            if t == "}":
                pos += 1
                return g
            key = t
            pos += 1
            if tokens[pos] == ":":
                val = tokens[pos + 1].strip('"')
                pos += 2
                if tokens[pos] == ";":
                    pos += 1
                g["attrs"][key] = val
            elif tokens[pos] == "(":
                pos += 1
                a = []
                while tokens[pos] != ")":
                    if tokens[pos] != ",":
                        a.append(tokens[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(tokens) and tokens[pos] == "{":
                    pos += 1
                    g["groups"].append(group(key, a))
                else:
                    if pos < len(tokens) and tokens[pos] == ";":
                        pos += 1
                    g["attrs"].setdefault(key, a)
                    g["attrs"].setdefault("_complex", []).append((key, a))
        return g

    top = group("root", [])
    return top["groups"][0]


def sub(g, name):
    return [x for x in g["groups"] if x["name"] == name]


def lint(path):
    lib = parse(Path(path).read_text())
    errs = []
    vmap = {a[0] for k, a in lib["attrs"].get("_complex", []) if k == "voltage_map"}
    for v in ("VPWR", "VDDL", "VGND"):
        if v not in vmap:
            errs.append(f"voltage_map {v} missing")
    for cell in sub(lib, "cell"):
        name = cell["args"][0]
        pg = {p["args"][0]: p["attrs"] for p in sub(cell, "pg_pin")}
        if pg.get("VPWR", {}).get("std_cell_main_rail") != "true":
            errs.append(f"{name}: VPWR is not std_cell_main_rail")
        if pg.get("VGND", {}).get("pg_type") != "primary_ground":
            errs.append(f"{name}: VGND not primary_ground")
        pins = {p["args"][0]: p for p in sub(cell, "pin")}
        if not pins:
            continue   # physical cell: area and pg_pins only
        for n, p in pins.items():
            rp = p["attrs"].get("related_power_pin")
            if rp not in pg:
                errs.append(f"{name}/{n}: related_power_pin {rp} is not a pg_pin")
            if p["attrs"].get("direction") == "output" and "power_down_function" not in p["attrs"]:
                errs.append(f"{name}/{n}: no power_down_function")
        is_ls = cell["attrs"].get("is_level_shifter") == "true"
        domains = {p["attrs"].get("related_power_pin") for p in pins.values()}
        if len(domains) > 1 and not is_ls:
            errs.append(f"{name}: pins in two supply domains but not is_level_shifter")
        if is_ls:
            t = cell["attrs"].get("level_shifter_type")
            if t not in ("LH", "HL", "HL_LH"):
                errs.append(f"{name}: level_shifter_type {t}")
            for a in ("input_voltage_range", "output_voltage_range"):
                if a not in cell["attrs"]:
                    errs.append(f"{name}: {a} missing")
            data = [n for n, p in pins.items() if p["attrs"].get("level_shifter_data_pin") == "true"]
            if not data:
                errs.append(f"{name}: no level_shifter_data_pin")
            for n in data:
                lvl = pins[n]["attrs"].get("input_signal_level")
                if lvl != pins[n]["attrs"].get("related_power_pin"):
                    errs.append(f"{name}/{n}: input_signal_level {lvl} differs from related_power_pin")
            outs = [p for p in pins.values() if p["attrs"].get("direction") == "output"]
            ins = [pins[n] for n in data]
            if outs and ins and t in ("LH", "HL"):
                vi = float(cell["attrs"]["input_voltage_range"][0])
                vo = float(cell["attrs"]["output_voltage_range"][0])
                if (t == "LH") != (vo > vi):
                    errs.append(f"{name}: level_shifter_type {t} but input {vi} V, output {vo} V")
        if cell["attrs"].get("is_isolation_cell") == "true":
            if not any(p["attrs"].get("isolation_cell_enable_pin") == "true" for p in pins.values()):
                errs.append(f"{name}: isolation cell without isolation_cell_enable_pin")
    return errs


if __name__ == "__main__":
    bad = 0
    for f in sys.argv[1:]:
        e = lint(f)
        print(f"LINT {f}: {'ok' if not e else 'FAIL'}")
        for x in e:
            print("  " + x)
        bad += len(e)
    sys.exit(1 if bad else 0)
