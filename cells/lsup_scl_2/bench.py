"""lsup_scl_2 extracted test: up-shifter, A at VDDL level -> X at VPWR level, X = A."""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VDDL"}, outputs={"X": "VPWR"},
            function=lambda s: {"X": s["A"]}, data="A", level_shifter="LH",
            state_scale=2)      # extracted ss delay ~60 ns > 60 % of the 80 ns state


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "lsup_scl_2", netlist, workdir, corner)
