"""ngspice sessions of the command benches, run inside a signoff run folder."""

import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.MULTILINE)


LO_FREQUENCY = 423.22e6

# -5 dBm available from 100 ohm differential, unless signoff passes another level
LO_EMF = 0.503

# p-well junctions of the followers, which the compared netlists leave out
WELLS = Path(__file__).resolve().parents[1] / "spice" / "if_buffer_wells.spice"
WELLS_INSTANCE = "xwells vdd if_p if_n if_buffer_wells"


class BenchError(RuntimeError):
    """A simulation failed or gave output that cannot be used."""


def environment():
    """Run folder and corner temperature from signoff's variables, after checking the header."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if [float(value) for value in found] != [temp]:
        raise BenchError(f"the corner header sets .temp {found}, SIGNOFF_TEMP is {temp}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, temp


def run_ngspice(folder, stem, body, title, timeout=1500):
    """Run one deck in the work folder, with the corner header and the cells, and return its log."""
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(f"* {title} {stem}\n.include \"{header}\"\n.include \"{netlist}\"\n\n{body}\n.end\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {stem}: {reason}; see {log}")
    return text


def vector(plot, name, where):
    for key in (name, f"v({name})"):
        if key in plot:
            return plot[key]
    raise BenchError(f"{where} has no vector {name}")


def lo_emf():
    """Peak differential LO EMF in volts: signoff's --at lo_emf reaches a command bench as SIGNOFF_LO_EMF."""
    text = os.environ.get("SIGNOFF_LO_EMF")
    if text is None:
        return LO_EMF
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_LO_EMF is not a number: {text!r}") from None
    if not 0 < value < 10:
        raise BenchError(f"SIGNOFF_LO_EMF of {value} V is no LO level")
    return value


def lo_source(frequency=LO_FREQUENCY, nodes=("lo_p", "lo_n")):
    """The LO as every whole-mixer bench drives it, from 100 ohm differential."""
    emf = lo_emf()
    node_p, node_n = nodes
    return (f"vlo_p lo_src_p 0 dc 0 sin(0 {emf / 2:.8g} {frequency:.8g})\n"
            f"vlo_n lo_src_n 0 dc 0 sin(0 {-emf / 2:.8g} {frequency:.8g})\n"
            f"rlo_p lo_src_p {node_p} 50\n"
            f"rlo_n lo_src_n {node_n} 50\n")
