"""Filler test: the extracted cell has no devices, and its four ports VPWR, VGND, VPB, VNB stay separate."""
import re
from pathlib import Path


def test(netlist, workdir, corner, mag):
    text = Path(netlist).read_text()
    sub = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M)
    ports = sub.group(1).split() if sub else []
    devices = [ln for ln in text.splitlines() if ln[:1] and ln[0] in "XMxm"]
    ok = not devices and sorted(ports) == sorted(["VPWR", "VGND", "VPB", "VNB"])
    return ok, {"devices": len(devices), "ports": ports}
