"""lsupiso_1 extracted test: X = A & !ISO (X clamped to 0 while ISO = 1); A at VDDL level, ISO and X
at VPWR level (low-to-high shifter with isolation).

state_scale 4 (120 ns states at tt, 320 ns at ss): the extracted cell's slowest delay is ~87 ns at
ss/-40 C (more than half of the default 80 ns state), and while isolated with A = 1 the floating
pair/mirror nodes discharge slowly, so the isolated static current only settles after ~100-300 ns.
"""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VDDL", "ISO": "VPWR"}, outputs={"X": "VPWR"},
            function=lambda s: {"X": s["A"] & (1 - s["ISO"])}, data="A", hold={"ISO": 0},
            level_shifter="LH", isolation_pin="ISO", state_scale=4)


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "lsupiso_1", netlist, workdir, corner)
