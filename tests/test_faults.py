"""Named faults, made by script on copies under build/damage/, caught by LVS and by the extracted bench."""
import re

import pytest

from conftest import LOGIC, ROOT
from flow.signoff import signoff
from test_damage import DAMAGE, damaged_copy


def swap_labels(a, b):
    def edit(text):
        text = re.sub(rf"^(flabel .* ){a}$", r"\1@@SWAP@@", text, flags=re.M)
        text = re.sub(rf"^(flabel .* ){b}$", rf"\g<1>{a}", text, flags=re.M)
        return text.replace("@@SWAP@@", b)
    return edit


def test_isolo_a_and_iso_swapped():
    src = damaged_copy("isolo_1", "isolo_1_swap", swap_labels("A", "ISO"))
    r = signoff("isolo_1", celldir=src, work=DAMAGE / "isolo_1_swap" / "work", corners=("tt",))
    c = r["checks"]
    assert not c["lvs"]["ok"], c["lvs"]
    assert not c["extracted_test"]["ok"], c["extracted_test"]
    assert c["magic_drc_abut"]["ok"], "the swap must not be a DRC fault"


def scl2_pair_swapped(_text):
    """lsup_scl_2 with A and A_N swapped at the differential pair: both pair gate contacts are
    removed, A_N is re-routed to the MDP strap and A to the MDN strap (met2 over the band)."""
    from flow.layout.gen import load_generator
    from template.devices import via_m1_m2, wire
    from template.maglayout import u
    from template.scl_layout import pc

    L = load_generator("lsup_scl_2").build()
    yq = 4.26
    for x in (1.30, 4.25):
        L.rects["polycont"].remove((u(x - 0.085), u(yq - 0.085), u(x + 0.085), u(yq + 0.085)))
    for r in [r for r in L.rects["metal2"] if r[3] > u(4.5) and r[0] >= u(2.2)]:
        L.rects["metal2"].remove(r)
    L.rect("met2", 2.30, 2.07, 2.50, yq)
    pc(L, 2.35, yq)
    L.contact("mcon", 2.35, yq)
    via_m1_m2(L, 2.35, yq)
    L.contact("mcon", 1.30, yq)
    via_m1_m2(L, 1.30, yq)
    pc(L, 3.0, yq)
    L.contact("mcon", 3.0, yq)
    via_m1_m2(L, 3.0, yq)
    wire(L, "met2", [(1.30, yq), (1.30, 5.0), (3.0, 5.0), (3.0, yq)], 0.2)
    return L.text()


def test_scl2_a_and_a_n_swapped_at_the_pair():
    if "lsup_scl_2" not in LOGIC:
        pytest.skip("lsup_scl_2 is not signed off yet")
    src = damaged_copy("lsup_scl_2", "scl2_swap", scl2_pair_swapped)
    r = signoff("lsup_scl_2", celldir=src, work=DAMAGE / "scl2_swap" / "work", corners=("tt",))
    c = r["checks"]
    assert c["magic_drc_abut"]["ok"] and c["klayout_drc"]["ok"], "the swap must be DRC-clean"
    assert not c["lvs"]["ok"], c["lvs"]
    assert not c["extracted_test"]["ok"], c["extracted_test"]


def cc1_tail_cut(text):
    """lsup_cc_1 with the tail-source node cut: the only mcon joining MTAIL's drain to the FT wiring."""
    head, rest = text.split("<< viali >>\n", 1)
    return head + "<< viali >>\n" + rest.replace("rect 802 83 836 117\n", "", 1)


def test_cc1_tail_source_node_cut():
    if "lsup_cc_1" not in LOGIC:
        pytest.skip("lsup_cc_1 is not signed off in CI yet")
    src = damaged_copy("lsup_cc_1", "cc1_tailcut", cc1_tail_cut)
    r = signoff("lsup_cc_1", celldir=src, work=DAMAGE / "cc1_tailcut" / "work", corners=("tt",))
    c = r["checks"]
    assert not c["lvs"]["ok"], c["lvs"]
    assert not c["extracted_test"]["ok"], c["extracted_test"]
