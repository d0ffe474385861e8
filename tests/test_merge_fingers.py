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


def merged_coupling(fingers_text):
    ports, schematic = merge.read_schematic((CASES / "coupling_schematic.spice").read_text(), "coupling")
    fingers, capacitors = merge.read_fingers(fingers_text)
    devices = merge.merge(fingers)
    known = merge.match(devices, schematic, ports)
    return merge.write("coupling", ports, devices, capacitors, known)


def test_mim_cap_and_narrow_resistor_keep_their_sizes():
    found = cards(merged_coupling((CASES / "coupling_fingers.spice").read_text()))
    assert found["XC1"] == ["in", "gate", "sky130_fd_pr__cap_mim_m3_1", "w=20", "l=20"]
    assert found["XR1"][:3] == ["bias", "gate", "vss"] or found["XR1"][:3] == ["gate", "bias", "vss"]
    assert "sky130_fd_pr__res_high_po_0p69" in found["XR1"]


def test_mim_cap_with_plates_swapped_fails():
    fingers = (CASES / "coupling_fingers.spice").read_text().replace("X0 in gate", "X0 gate in")
    with pytest.raises(merge.NetlistError):
        merged_coupling(fingers)


def test_mim_cap_of_another_size_fails():
    fingers = (CASES / "coupling_fingers.spice").read_text().replace("l=20 w=20", "l=20 w=10")
    with pytest.raises(merge.NetlistError, match="no schematic device fits"):
        merged_coupling(fingers)


TOP = """* one stage under a level of our own
.subckt top vdd vss in out
xone vdd vss in out stage
.ends
"""


def merged_top(fingers_text, top_text=TOP):
    ports, schematic = merge.read_hierarchy([top_text, (CASES / "stage_schematic.spice").read_text()], "top")
    fingers, capacitors = merge.read_fingers(fingers_text)
    devices = merge.merge(fingers)
    known = merge.match(devices, schematic, ports)
    return merge.write("top", ports, devices, capacitors, known)


def test_level_above_is_flattened_through_its_leaf():
    found = {line.split()[0]: line.split()[1:] for line in merged_top((CASES / "stage_fingers.spice").read_text()).splitlines()
             if line[:1] in "xC"}
    assert found["xone_XM1"][:5] == ["out", "in", "xone_mid", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "W=10" in found["xone_XM1"] and "nf=2" in found["xone_XM1"]
    assert sorted(found["xone_XR1"][:2]) == ["vdd", "xone_top"]


def test_instance_with_wrong_node_count_fails():
    with pytest.raises(merge.NetlistError, match="3 nodes"):
        merged_top((CASES / "stage_fingers.spice").read_text(), TOP.replace("in out stage", "out stage"))
