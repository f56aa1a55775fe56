"""`make report`: reports/upshifters.md, reports/clamps_and_downshifters.md, reports/comparison.md
from measured data (see flow/report/compare.py). Cells that are not built yet are listed as missing."""
from pathlib import Path

from flow.report.compare import KIT_AREA, kit_rows, load, our_rows, table

ROOT = Path(__file__).resolve().parents[2]
UP = ["lsup_scl_1", "lsup_scl_2", "lsup_scl_4", "lsup_cc_1", "lsup_cc_2", "lsup_mir_1", "lsupiso_1"]
DOWN = ["lsdn_1", "lsdn_2", "isolo_1", "isohi_1", "scldly_1"]
KIT_UP = ["lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_isowell_tap_2", "lpflow_lsbuf_lh_isowell_tap_4"]
KIT_ISO = ["lpflow_inputiso0n_1", "lpflow_inputiso1p_1", "lpflow_isobufsrc_1"]
NOTE = ("All numbers are measured: ngspice on the Magic R+C extracted netlist of our cells and on the kit's "
        "netlists (`sky130_fd_sc_hd.spice`) with the same bench (flow/characterize/logic_bench.py): input "
        "crossing at half of its own supply (VDDL/2 or VPWR/2), output at half of its own; energy per cycle "
        "over one 0->1->0 input cycle; static current per input state = supply current averaged over the last "
        "15 % of each 30 ns (tt) / 80 ns (ss) input state, so a slow node still settling shows up (the DC leakage "
        "per state is in the Liberty files); states in the order 0, 1 / 00, 01, 11, 10 for the inputs as "
        "listed in the cell's bench. n/m also marks a supply the cell does not have. tt: 25 C; ss: -40 C; VPWR 1.80 V. 'fails' = the output "
        "did not reach 10 %/90 % of its supply. n/m = not measured.")


def built(cells):
    return [c for c in cells if (ROOT / "build" / c / "signoff.json").exists()]


def missing(cells):
    gone = [c for c in cells if c not in built(cells)]
    return f"\nNot built yet (no sign-off data): {', '.join(gone)}.\n" if gone else ""


def upshifters():
    cells = built(UP)
    md = ["# Up-shifters", "", NOTE, "", table(our_rows(cells) + kit_rows(KIT_UP)), missing(UP), "",
          "## Area of each _1 cell beside the kit's lsbuf_1 (35.03 um2)", ""]
    for c in cells:
        if c.endswith("_1"):
            s = load(f"build/{c}/signoff.json")
            md.append(f"- {c}: {s['area']:.2f} um2 ({s['area'] / KIT_AREA[KIT_UP[0]]:.2f} x kit lsbuf_1)")
    for png in sorted((ROOT / "reports").glob("transfer_*.png")):
        md += ["", f"![{png.stem}]({png.name})"]
    return "\n".join(md) + "\n"


def clamps():
    cells = built(DOWN)
    md = ["# Down-shifters, isolation clamps and the low-swing delay stage", "", NOTE, "",
          table(our_rows([c for c in cells if c != "scldly_1"]) + kit_rows(KIT_ISO)), missing(DOWN)]
    s = load("build/scldly_1/signoff.json")
    if s:
        md += ["", "## scldly_1 (differential, low swing)", ""]
        for corner, d in s["checks"]["extracted_test"]["corners"].items():
            md.append(f"- {corner}: " + ", ".join(f"{k}={v}" for k, v in d.items() if not isinstance(v, (dict, list))))
    return "\n".join(md) + "\n"


def main():
    out = ROOT / "reports"
    out.mkdir(exist_ok=True)
    (out / "upshifters.md").write_text(upshifters())
    (out / "clamps_and_downshifters.md").write_text(clamps())
    print("wrote reports/upshifters.md, reports/clamps_and_downshifters.md")


if __name__ == "__main__":
    main()
