"""OpenSTA on a routed block: the kit's tt Liberty and ours (build/lib if present, else lib/), the
block's routed netlist (logic instances, written by pnr.tcl), a clock on port clk (virtual if the block
has none), inputs/outputs constrained to it, report_checks overall and through every instance of a
Vuscel cell.  A Vuscel instance whose cell has no Liberty timing entry yet is listed as untimed.

usage: python -m flow.pnr.sta <block>     (after flow.pnr.block) -> build/blocks/<block>/sta.rpt
"""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PERIOD_NS = 200.0       # the up-shifters take tens of ns at VDDL 0.5 V
PHYSICAL = {"tap", "decap", "fill_1", "fill_2", "fill_4"}


def liberty_cells(lib):
    """Cells of a Liberty file that have at least one timing arc."""
    text = Path(lib).read_text()
    out = set()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    for i, (pos, name) in enumerate(starts):
        end = starts[i + 1][0] if i + 1 < len(starts) else len(text)
        if re.search(r"^\s*timing\s*\(", text[pos:end], re.M):
            out.add(name)
    return out


def instances(netlist, masters):
    return [(i, m) for m, i in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\(", Path(netlist).read_text(), re.M)
            if m in masters]


def run(block, pdk_root):
    from flow.pnr.block import library_cells, liberty_dir
    work = ROOT / "build/blocks" / block
    design = re.search(r"set design (\S+)", (ROOT / "blocks" / block / "config.tcl").read_text()).group(1)
    netlist = work / f"{design}.v"
    ours_lib = liberty_dir() / "vuscel__tt_025C_1v80_vddl0v50.lib"
    ours = library_cells() - PHYSICAL
    timed = liberty_cells(ours_lib) & ours
    insts = instances(netlist, ours)
    ports = re.search(r"^module\s+\w+\s*\(([^;]*)\);", netlist.read_text(), re.M | re.S).group(1)
    has_clk = "clk" in [p.strip() for p in ports.split(",")]
    tcl = [f"read_liberty {pdk_root}/{KIT_LIB}", f"read_liberty {ours_lib}", f"read_verilog {netlist}",
           f"link_design {design}",
           (f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]" if has_clk
            else f"create_clock -name clk -period {PERIOD_NS}"),
           "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports -quiet clk]]",
           "set_output_delay 0 -clock clk [all_outputs]",
           'puts "=== report_checks (worst path)"', "report_checks -path_delay max -fields {slew cap}",
           "report_checks -path_delay min"]
    for inst, master in insts:
        if master in timed:
            tcl += [f'puts "=== THROUGH {inst} ({master})"',
                    f"report_checks -path_delay max -fields {{slew cap}} -through "
                    f"[get_pins -of_objects [get_cells {{{inst}}}] -filter \"direction == output\"]"]
        else:
            tcl.append(f'puts "=== UNTIMED {inst} ({master}): no timing arcs in {ours_lib.name}"')
    tcl.append('puts "=== END"')
    script = work / "sta.tcl"
    script.write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    rpt = work / "sta.rpt"
    rpt.write_text(f"# OpenSTA on build/blocks/{block}/{design}.v\n# liberty: {pdk_root}/{KIT_LIB}\n"
                   f"# liberty: {ours_lib}\n# clock: clk period {PERIOD_NS} ns"
                   f"{'' if has_clk else ' (virtual)'}\n" + out)
    return summarize(out, insts, timed, ours_lib, p.returncode)


def summarize(out, insts, timed, ours_lib, rc):
    sections = re.split(r"^=== ", out, flags=re.M)
    through = {}
    for s in sections[1:]:
        m = re.match(r"THROUGH (\S+) \((\w+)\)", s)
        if m:
            # a path through the instance: its output pin appears on a timed line with its master
            found = "No paths found" not in s and re.search(
                rf"^[\s\d.-]+[\^v] {re.escape(m.group(1))}/\w+ \({m.group(2)}\)$", s, re.M)
            slack = re.search(r"^\s+(-?[\d.]+)\s+slack", s, re.M)
            through[m.group(1)] = {"master": m.group(2), "path": bool(found),
                                   "slack_ns": float(slack.group(1)) if slack else None}
    errors = re.findall(r"^.*\bError\b.*$", out, re.M)
    black = re.findall(r"Creating black box for (\S+)\.", out)
    untimed = sorted({m for _, m in insts if m not in timed})
    # only instances of our cells that have no Liberty entry yet may be black boxes
    allowed = {i for i, m in insts if m not in timed}
    bad_black = [b for b in black if b not in allowed]
    # every instance of a timed Vuscel cell must lie on a reported path (a block whose cells all
    # lack timing arcs passes here; tests ask for paths where they expect them)
    missing = sorted(i for i, m in insts if m in timed and i not in through)
    finished = bool(re.search(r"^=== END$", out, re.M))
    ok = (rc == 0 and finished and not errors and not bad_black and not missing
          and all(t["path"] for t in through.values()))
    return {"ok": ok, "liberty": str(ours_lib), "errors": errors[:10], "finished": finished, "missing_sections": missing[:10], "black_boxes": black[:20], "unexpected_black_boxes": bad_black[:10],
            "paths_through": {k: v for k, v in sorted(through.items())},
            "n_through_ok": sum(t["path"] for t in through.values()),
            "untimed_cells": untimed}


if __name__ == "__main__":
    import os
    r = run(sys.argv[1], os.environ.get("PDK_ROOT", "/opt/pdk"))
    print(json.dumps(r, indent=1))
    sys.exit(0 if r["ok"] else 1)
