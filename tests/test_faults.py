"""Named faults, made by script on copies under build/damage/, caught by LVS and by the extracted bench."""
import re

from conftest import ROOT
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
