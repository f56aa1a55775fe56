"""lsup_mir_1 extracted test: X = A, A at VDDL level, X at VPWR level (low-to-high shifter).

state_scale 4 (120 ns states at tt, 320 ns at ss): the extracted cell's slowest delay is ~67 ns at
ss/-40 C (more than half of the default 80 ns state), and the Wilson mirror's output current decays
slowly after X rises, so the static current with A=1 is only settled after ~100-300 ns.
"""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VDDL"}, outputs={"X": "VPWR"}, function=lambda s: {"X": s["A"]}, data="A",
            level_shifter="LH", state_scale=4)


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "lsup_mir_1", netlist, workdir, corner)
