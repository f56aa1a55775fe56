"""isohi_1 extracted test: X = A | ISO (held high while ISO = 1), VPWR domain."""
from flow.characterize.logic_bench import run_cell

SPEC = dict(inputs={"A": "VPWR", "ISO": "VPWR"}, outputs={"X": "VPWR"},
            function=lambda s: {"X": s["A"] | s["ISO"]}, data="A", hold={"ISO": 0},
            isolation_pin="ISO")


def test(netlist, workdir, corner, mag):
    return run_cell(SPEC, "isohi_1", netlist, workdir, corner)
