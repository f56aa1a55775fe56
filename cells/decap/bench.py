"""decap test: capacitance VPWR-VGND of the RC-extracted cell by AC analysis at 1 MHz, VPWR = 1.8 V.

Stated range: the three MOS capacitors have 3.54 um2 of gate (2 x 0.44 x 1.52 + 1.45 x 1.52);
at about 8 fF/um2 of thin oxide plus overlap and wiring we state 20 fF to 45 fF at tt and ss.
"""
from flow.characterize.ngspice import models_line, run, measures

CAP_RANGE_F = (20e-15, 45e-15)


def test(netlist, workdir, corner, mag):
    deck = f"""* decap capacitance, {corner}
{models_line(corner)}.include {netlist}
Vp vp 0 DC 1.8 AC 1
Xd vp 0 vp 0 decap
.control
ac lin 1 1e6 1e6
let cap_f = abs(imag(i(Vp)))/(2*3.14159265*1e6)
print cap_f
echo VUSCEL_END
.endc
.end
"""
    log = run(deck, workdir, f"decap_{corner}")
    c = measures(log)["cap_f"]
    ok = CAP_RANGE_F[0] <= c <= CAP_RANGE_F[1]
    return ok, {"cap_fF": round(c * 1e15, 2), "range_fF": [x * 1e15 for x in CAP_RANGE_F]}
