#!/usr/bin/env python3
"""nf: frozen-phase DSB noise figure of the whole mixer at one signoff corner."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nf_estimate as est  # noqa: E402
from ngspice_run import WELLS, WELLS_INSTANCE, BenchError, environment, lo_source, run_ngspice, vector  # noqa: E402

TOP = Path("spice/doubal.spice")

F_RF = 433.92e6
F_LO = 423.22e6
F_IF = F_RF - F_LO
RF_EMF = 12.649e-3

# Frozen phases an LO period, and the grid's offset in steps; --at nf_phases and nf_shift set them
# for the convergence runs, and the row takes the defaults
PHASES = 256
SHIFT = 0.0
SETTLE = 0.3e-6
IF_PERIODS = 4
STEP = 10e-12
SOURCE_TEMP_C = est.T0 - 273.15

LEAF_GROUPS = {"bias", "rf_input", "gm_pair", "quad", "lo_limiter", "if_buffer"}

# The follower junctions sit inside the top level for the noise runs and count with if_buffer
WELLS_ENTRY = (WELLS_INSTANCE.split()[0], WELLS_INSTANCE.split()[1:-1], WELLS_INSTANCE.split()[-1])
GROUP_OF_CELL = {"if_buffer_wells": "if_buffer"}
FRONT_CELLS = ("bias", "rf_input", "gm_pair")
SOURCE_RESISTORS = ("rrf_p", "rrf_n")

FIXTURE_SUPPLY = """\
vsupply supply 0 {vdd}
rsupply supply vdd 0.2 noisy=0
"""

FIXTURE_LOAD = """\
rload if_p if_n 1k noisy=0
cload if_p if_n 2p
"""

# Top level

def read_top(path):
    """Ports and instances (name, nodes, cell) of the doubal subcircuit."""
    if not path.is_file():
        raise BenchError(f"the top level {path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, instances, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == "doubal":
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            break
        elif inside and words[0].startswith("x"):
            instances.append((words[0], words[1:-1], words[-1]))
        elif inside:
            raise BenchError(f"{path}: the top level holds a line that this bench cannot split: {line}")
    if ports is None or not instances:
        raise BenchError(f"{path} has no .subckt doubal with instances")
    for name, _, cell in instances:
        if cell not in LEAF_GROUPS:
            raise BenchError(f"{path}: instance {name} is of cell {cell}, which has no noise group")
    nets = {node for _, nodes, _ in instances for node in nodes}
    for net in ("lo_gate_p", "lo_gate_n", "gm_p", "gm_n"):
        if net not in nets:
            raise BenchError(f"{path}: no instance connects to net {net}")
    return ports, instances + [WELLS_ENTRY]


def subcircuit(name, ports, instances):
    body = [f"{instance} {' '.join(nodes)} {cell}" for instance, nodes, cell in instances]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


# ngspice

def source_dtemp(temp):
    # ngspice's noise analysis does not honour a resistor's temp= (temp=16.85 makes noise as at
    # 317 K), so the source is held at T0 by dtemp from the corner temperature instead.
    return SOURCE_TEMP_C - temp


def rf_source(temp, transient):
    if transient:
        drive = [f"vrf_p rf_src_p 0 dc 0 sin(0 {RF_EMF / 2} {F_RF})",
                 f"vrf_n rf_src_n 0 dc 0 sin(0 {-RF_EMF / 2} {F_RF})"]
    else:
        drive = ["vrf_p rf_src_p 0 dc 0 ac 0.5", "vrf_n rf_src_n 0 dc 0 ac 0.5 180"]
    dtemp = source_dtemp(temp)
    return "\n".join(drive + [f"rrf_p rf_src_p rf_p 100 dtemp={dtemp:.6g}",
                              f"rrf_n rf_src_n rf_n 100 dtemp={dtemp:.6g}"]) + "\n"


# Transient: quad gate voltages, Gm drain level and transient gain

def transient(folder, temp):
    window = IF_PERIODS / F_IF
    stop = SETTLE + window
    body = f"""\
.include "{TOP.resolve()}"
.include "{WELLS}"

{FIXTURE_SUPPLY}
{rf_source(temp, transient=True)}
{lo_source()}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n doubal
{WELLS_INSTANCE}
{FIXTURE_LOAD}
.control
set num_threads=1
set filetype=ascii
save if_p if_n xdut.lo_gate_p xdut.lo_gate_n xdut.gm_p xdut.gm_n
tran {STEP:.6g} {stop:.6g} {SETTLE:.6g} {STEP:.6g}
linearize
write tran.raw if_p if_n xdut.lo_gate_p xdut.lo_gate_n xdut.gm_p xdut.gm_n
.endc
"""
    (folder / "tran.raw").unlink(missing_ok=True)
    run_ngspice(folder, "tran", body, "nf")
    plot = est.read_raw(folder / "tran.raw")[-1]
    times = vector(plot, "time", "tran.raw")
    if times.size < 100 or times[0] > SETTLE + STEP or times[-1] < stop - STEP:
        raise BenchError(f"tran.raw covers {times[0]:.4g} s to {times[-1]:.4g} s, not the window")

    output = vector(plot, "if_p", "tran.raw") - vector(plot, "if_n", "tran.raw")
    inside = times >= stop - window - STEP / 2
    phase = np.exp(-2j * np.pi * F_IF * times[inside])
    product, span = output[inside] * phase, times[inside]
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(span))
    amplitude = 2 * abs(integral) / (span[-1] - span[0])
    if not amplitude > 0:
        raise BenchError("the transient IF amplitude is zero")
    gain_db = 20 * math.log10(amplitude / RF_EMF)

    count, shift = phase_grid()
    sample_times = stop - 1 / F_LO + (np.arange(count) + shift) / (count * F_LO)
    gates = [np.interp(sample_times, times, vector(plot, f"xdut.lo_gate_{side}", "tran.raw")) for side in "pn"]
    drain = float(np.mean([vector(plot, f"xdut.gm_{side}", "tran.raw")[inside] for side in "pn"]))
    phases = (sample_times - sample_times[0]) * F_LO
    return phases, gates, drain, gain_db


# Front end: density of each generator at the Gm output, at 10.7 MHz and 433.92 MHz

def front_end(folder, temp, instances, drain):
    kept = [entry for entry in instances if entry[2] in FRONT_CELLS]
    front_ports = ["vdd", "vss", "rf_p", "rf_n", "gm_p", "gm_n"]
    body = f"""\
{subcircuit("doubal_front", front_ports, kept)}
{FIXTURE_SUPPLY}
{rf_source(temp, transient=False)}
xdut vdd 0 rf_p rf_n gm_p gm_n doubal_front
vdrain_p gm_p 0 dc {drain:.6g}
vdrain_n gm_n 0 dc {drain:.6g}
hsense_p sense_p 0 vdrain_p 1
hsense_n sense_n 0 vdrain_n 1

.control
set num_threads=1
set filetype=ascii
op
noise v(sense_p,sense_n) vrf_p lin 2 {F_IF:.6g} {F_RF:.6g} 1
setplot noise1
write front.raw all
.endc
"""
    (folder / "front.raw").unlink(missing_ok=True)
    run_ngspice(folder, "front", body, "nf")
    plot = est.read_raw(folder / "front.raw")[-1]
    frequency = vector(plot, "frequency", "front.raw")
    if frequency.size != 2 or not np.allclose(frequency, [F_IF, F_RF], rtol=1e-6):
        raise BenchError(f"front.raw holds frequencies {frequency}, expected {F_IF:g} and {F_RF:g}")
    densities = generators(plot, "front.raw")
    low = {name: values[0] for name, values in densities.items()}
    high = {name: values[1] for name, values in densities.items()}
    return est.scaling_ratios(high, low), low, high


def generators(plot, where):
    """Output density of every elementary generator (V^2/Hz), leaving out per-device totals."""
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    leaves = [name for name in names
              if not any(other != name and other.startswith((name + ".", name + "_")) for other in names)]
    if not leaves:
        raise BenchError(f"{where} holds no per-generator noise")
    densities = {name: np.abs(plot[name]) ** 2 for name in leaves}
    total = np.abs(vector(plot, "onoise_spectrum", where)) ** 2
    summed = sum(densities.values())
    if not np.allclose(summed, total, rtol=1e-3):
        raise BenchError(f"{where}: the generators sum to {summed} V^2/Hz, the total is {total}")
    return densities


def group_of(name, instances):
    cells = {instance: cell for instance, _, cell in instances}
    found = re.search(r"\.xdut\.([^.]+)\.", name)
    if found:
        if found.group(1) not in cells:
            raise BenchError(f"generator {name} lies in no instance of the top level")
        cell = cells[found.group(1)]
        return GROUP_OF_CELL.get(cell, cell)
    if any(re.fullmatch(rf"onoise_{resistor}(_\w+)?", name) for resistor in SOURCE_RESISTORS):
        return "source"
    raise BenchError(f"generator {name} belongs to no block of the mixer; fixture parts must be noiseless")


# Frozen phases

def phase_grid():
    """Phase count and grid offset, from signoff's environment where a run sets them."""
    try:
        # signoff passes every --at value as a float, 256 as 256.0
        count = float(os.environ.get("SIGNOFF_NF_PHASES", PHASES))
        shift = float(os.environ.get("SIGNOFF_NF_SHIFT", SHIFT))
    except ValueError:
        raise BenchError("SIGNOFF_NF_PHASES and SIGNOFF_NF_SHIFT must be numbers") from None
    if count != int(count):
        raise BenchError(f"a grid of {count} phases is no whole number")
    count = int(count)
    if count < 64 or not 0 <= shift < 1:
        raise BenchError(f"a grid of {count} phases shifted by {shift} of a step is outside 64 or more and 0 to 1")
    return count, shift


def frozen_phases(folder, temp, ports, instances, gates):
    count = len(gates[0])
    kept = [entry for entry in instances if entry[2] != "lo_limiter"]
    frozen_ports = [port for port in ports if port not in ("lo_p", "lo_n")] + ["lo_gate_p", "lo_gate_n"]
    # Element by element: ngspice cuts a long compose line short without an error.
    levels = "\n".join(f"let gate_{side}_values[{k}] = {value:.12g}"
                       for side, gate in zip("pn", gates) for k, value in enumerate(gate))
    instance_nodes = " ".join("0" if port == "vss" else port for port in frozen_ports)
    body = f"""\
.include "{WELLS}"
{subcircuit("doubal_frozen", frozen_ports, kept)}
{FIXTURE_SUPPLY}
{rf_source(temp, transient=False)}
vgate_p lo_gate_p 0 dc {gates[0][0]:.9g}
vgate_n lo_gate_n 0 dc {gates[1][0]:.9g}
xdut {instance_nodes} doubal_frozen
{FIXTURE_LOAD}
.control
set num_threads=1
set filetype=ascii
set appendwrite
let gate_p_values = vector({count})
let gate_n_values = vector({count})
{levels}
let k = 0
while k < {count}
  let level_p = gate_p_values[k]
  let level_n = gate_n_values[k]
  alter vgate_p dc = level_p
  alter vgate_n dc = level_n
  op
  write op.raw xdut.gm_p xdut.gm_n lo_gate_p lo_gate_n
  ac lin 1 {F_IF:.6g} {F_IF:.6g}
  write ac.raw if_p if_n
  noise v(if_p,if_n) vrf_p lin 1 {F_IF:.6g} {F_IF:.6g} 1
  write noise.raw all
  destroy all
  let k = k + 1
end
.endc
"""
    for name in ("op.raw", "ac.raw", "noise.raw"):
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, "phases", body, "nf")

    operating = est.read_raw(folder / "op.raw")
    ac = est.read_raw(folder / "ac.raw")
    noise = est.read_raw(folder / "noise.raw")
    for name, plots in (("op.raw", operating), ("ac.raw", ac), ("noise.raw", noise)):
        if len(plots) != count:
            raise BenchError(f"{name} holds {len(plots)} phases, expected {count}")

    for k, plot in enumerate(operating):
        for side, gate in zip("pn", gates):
            if abs(vector(plot, f"lo_gate_{side}", "op.raw")[0] - gate[k]) > 1e-9:
                raise BenchError(f"phase {k}: the quad gate {side} was not set to {gate[k]:.6g} V")
    transfer = np.array([vector(plot, "if_p", "ac.raw")[0] - vector(plot, "if_n", "ac.raw")[0] for plot in ac])

    per_phase = [generators(plot, f"noise.raw phase {k}") for k, plot in enumerate(noise)]
    names = set(per_phase[0])
    for k, densities in enumerate(per_phase):
        if set(densities) != names:
            raise BenchError(f"phase {k} lists other generators than phase 0")
    contributions = {name: np.array([densities[name][0] for densities in per_phase]) for name in names}
    drains = np.array([[vector(plot, f"xdut.gm_{side}", "op.raw")[0] for side in "pn"] for plot in operating])
    return transfer, contributions, drains


def check_source(transfer, contributions, groups):
    """Each source resistor must give |H|^2 4kT0 100 ohm, or the 290 K setting did not take."""
    expected = np.abs(transfer) ** 2 * est.source_density() / 2
    for name, group in groups.items():
        if group == "source" and name.endswith("_thermal"):
            worst = float(np.max(np.abs(contributions[name] / expected - 1)))
            if worst > 0.02:
                raise BenchError(f"source noise {name} is off |H|^2 4kT0 Rs/2 by {100 * worst:.1f} %")


# Report

def main():
    folder, temp = environment()
    ports, instances = read_top(TOP)
    with open(folder / "nf.log", "w") as log:
        lines = report(folder, temp, ports, instances, log)
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def report(folder, temp, ports, instances, log):
    start = time.monotonic()

    def note(text):
        log.write(f"{time.monotonic() - start:6.1f} s  {text}\n")
        log.flush()

    phases, gates, drain, gain_tran_db = transient(folder, temp)
    note(f"transient gain {gain_tran_db:.3f} dB, Gm drain mean {drain:.4f} V")
    note(f"quad gates over one LO period: p {gates[0].min():.3f} to {gates[0].max():.3f} V, "
         f"n {gates[1].min():.3f} to {gates[1].max():.3f} V")

    ratios, low, high = front_end(folder, temp, instances, drain)
    for name in sorted(ratios, key=lambda name: -low[name])[:12]:
        note(f"front ratio {ratios[name]:.4g}  ({low[name]:.3e} -> {high[name]:.3e} A^2/Hz)  {name}")
    sources = [name for name in ratios if group_of(name, instances) == "source" and low[name] > 0]
    for name in sources:
        note(f"source ratio {ratios[name]:.4f} (not applied; the signal takes the same path) {name}")

    transfer, contributions, drains = frozen_phases(folder, temp, ports, instances, gates)
    for stem in ("tran", "front", "phases"):
        fallbacks = (folder / f"{stem}.log").read_text(errors="replace").count("Transient op finished")
        if fallbacks:
            note(f"{stem}: {fallbacks} operating points converged only by ngspice's transient fallback")
    note(f"least Gm drain over the phases {drains.min():.4f} V (phase {int(np.argmin(drains.min(axis=1)))})")
    groups = {name: group_of(name, instances) for name in contributions}
    check_source(transfer, contributions, groups)

    result = est.estimate(phases, transfer, contributions, groups, ratios)
    note(f"c1 {result.c1:.5g}, Gc {result.gain_db:.3f} dB, first-harmonic share {result.first_harmonic_share:.4f}")
    note(f"F {result.factor:.4f} corrected, {result.factor_uncorrected:.4f} uncorrected")
    for name, value in est.largest(result.generator_noise, 15):
        note(f"{100 * value / result.noise:7.3f} %  {name}")
    return est.figures(result, gain_tran_db)


if __name__ == "__main__":
    try:
        main()
    except (est.EstimateError, BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"nf: {error}", file=sys.stderr)
        sys.exit(1)
