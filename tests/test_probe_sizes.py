"""The benches' copies of mixer devices must keep the sizes of the cells they stand for."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
BENCH = ROOT / "bench"
CASES = ROOT / "tests" / "cases"

SIZE_KEYS = ("w", "l", "nf")

# (bench file, instance in it, cell netlist, device in it)
COPIES = [
    ("gm_probes.spice", "xprobe_gm_p", "gm_pair", "xm1"),
    ("gm_probes.spice", "xprobe_gm_n", "gm_pair", "xm2"),
    ("quad_probes.spice", "xprobe_quad_1", "quad", "xm1"),
    ("quad_probes.spice", "xprobe_quad_2", "quad", "xm2"),
    ("quad_probes.spice", "xprobe_quad_3", "quad", "xm3"),
    ("quad_probes.spice", "xprobe_quad_4", "quad", "xm4"),
    ("bias_start.sp", "xprobe_tail", "gm_pair", "xm3"),
    ("bias_start.sp", "xprobe_bleed", "gm_pair", "xmb1"),
    ("gm_geff.sp", "xreplica", "bias", "xmrc"),
    ("gm_geff.sp", "xre_replica", "bias", "xrre"),
    ("gm_geff.sp", "xtail_replica", "bias", "xrtl"),
    ("gm_geff.sp", "xdiode_p", "bias", "xmpd"),
    ("gm_geff.sp", "xdiode_n", "bias", "xmref"),
]


def instances(path):
    """Name to (model, {w, l, nf}) of every X line, with continuation lines joined."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run make netlist first")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(re.findall(r"(?i)\b(w|l|nf)\s*=\s*([0-9.eE+-]+)", line))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes.setdefault("nf", 1.0)
        found[words[0].lower()] = (model, sizes)
    return found


def size_of(path, name):
    table = instances(path)
    if name not in table:
        raise KeyError(f"{path.name} has no instance {name}")
    model, sizes = table[name]
    missing = [key for key in ("w", "l") if key not in sizes]
    if missing:
        raise ValueError(f"{name} in {path.name} gives no {', '.join(missing)}")
    return model, {key: sizes[key] for key in SIZE_KEYS}


@pytest.mark.parametrize("bench, copy, cell, device", COPIES)
def test_bench_copy_matches_its_cell(bench, copy, cell, device):
    assert size_of(BENCH / bench, copy) == size_of(BUILD / f"{cell}.spice", device)


def test_a_drifted_copy_is_seen():
    case = CASES / "probe_drift.spice"
    cell = size_of(case, "xm1")
    assert size_of(case, "xprobe_good") == cell
    assert size_of(case, "xprobe_wide") != cell
    assert size_of(case, "xprobe_wide")[1]["w"] == 240


def test_missing_copy_fails():
    with pytest.raises(KeyError, match="xprobe_gone"):
        size_of(CASES / "probe_drift.spice", "xprobe_gone")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        size_of(tmp_path / "absent.spice", "xm1")


def test_copy_without_sizes_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* garbled\nxprobe d g 0 0 sky130_fd_pr__nfet_01v8 nf=2\n")
    with pytest.raises(ValueError, match="gives no w, l"):
        size_of(garbled, "xprobe")
