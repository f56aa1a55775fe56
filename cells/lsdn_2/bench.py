"""lsdn_2 extracted test: down-shifter, A at VPWR level -> X at VDDL level, X = A."""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VPWR"}, outputs={"X": "VDDL"},
            function=lambda s: {"X": s["A"]}, data="A", level_shifter="HL",
            window_ns={"tt": 120, "ss": 600})   # characterization window: slow 0.5 V output at 40 fF


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "lsdn_2", netlist, workdir, corner)
