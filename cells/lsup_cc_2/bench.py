"""lsup_cc_2 extracted test: up-shifter, A at VDDL level -> X at VPWR level, X = A.

The extracted delays are about 20 ns (tt) and 130 ns (ss), so each input state lasts
state_scale x the bench's 30 ns (tt) / 80 ns (ss), keeping every state well over 2x the slowest delay.
"""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VDDL"}, outputs={"X": "VPWR"},
            function=lambda s: {"X": s["A"]}, data="A", level_shifter="LH", state_scale=4)


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "lsup_cc_2", netlist, workdir, corner)
