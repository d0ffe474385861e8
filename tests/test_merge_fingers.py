"""The project's extraction joins Magic's fingers back into the schematic's devices."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as merge  # noqa: E402


def merged(fingers_text, schematic_text=None):
    schematic_text = schematic_text or (CASES / "stage_schematic.spice").read_text()
    ports, schematic = merge.read_schematic(schematic_text, "stage")
    fingers, capacitors = merge.read_fingers(fingers_text)
    devices = merge.merge(fingers)
    known = merge.match(devices, schematic, ports)
    return merge.write("stage", ports, devices, capacitors, known)


def cards(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "XC"}


def test_fingers_become_one_device_of_the_schematic():
    found = cards(merged((CASES / "stage_fingers.spice").read_text()))
    assert found["XM1"][:5] == ["out", "in", "mid", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "W=10" in found["XM1"] and "nf=2" in found["XM1"]
    # drain area is the finger areas on out: as of the first finger and ad of the turned one
    assert "ad=8" in found["XM1"] and "as=10" in found["XM1"]
    assert "pd=10" in found["XM1"] and "ps=10" in found["XM1"]
    assert found["XM2"][:4] == ["mid", "vdd", "vss", "vss"]


def test_series_units_and_inner_nets_take_the_schematic_names():
    found = cards(merged((CASES / "stage_fingers.spice").read_text()))
    assert sorted(found["XR1"][:2]) == ["top", "vdd"]
    assert sorted(found["XR2"][:2]) == ["out", "top"]
    assert ["mid", "vss", "3.5e-15"] in found.values()


def test_dummy_and_self_capacitor_are_dropped():
    text = merged((CASES / "stage_fingers.spice").read_text())
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 4
    assert len([line for line in text.splitlines() if line.startswith("C")]) == 2


def test_missing_device_fails():
    fingers = (CASES / "stage_fingers.spice").read_text().replace("X3 ", "* X3 ")
    with pytest.raises(merge.NetlistError, match="missing from the layout"):
        merged(fingers)


def test_wrong_width_fails():
    fingers = (CASES / "stage_fingers.spice").read_text().replace("w=4 l=0.5", "w=8 l=0.5")
    with pytest.raises(merge.NetlistError, match="no schematic device fits"):
        merged(fingers)


def test_garbled_capacitor_fails():
    fingers = (CASES / "stage_fingers.spice").read_text().replace("C0 out in 2f", "C0 out in")
    with pytest.raises(merge.NetlistError):
        merged(fingers)


def test_empty_extraction_fails():
    with pytest.raises(merge.NetlistError, match="no device"):
        merged("* nothing\n")
