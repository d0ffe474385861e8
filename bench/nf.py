#!/usr/bin/env python3
"""nf: frozen-phase DSB noise figure of the whole mixer at one signoff corner."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nf_estimate as est  # noqa: E402
from ngspice_run import WELLS, WELLS_INSTANCE, BenchError, environment, lo_source, run_ngspice, vector  # noqa: E402

F_RF = 433.92e6
F_LO = 423.22e6
F_IF = F_RF - F_LO
RF_EMF = 12.649e-3

# Frozen phases an LO period, and the grid's offset in steps; --at nf_phases and nf_shift set them
# for the convergence runs, and the row takes the defaults
PHASES = 256
SHIFT = 0.0
STEP = 10e-12
SOURCE_TEMP_C = est.T0 - 273.15

FRONT_CELLS = ("bias", "rf_input", "gm_pair")
# Power-down input, held low in every run of this bench
LOW_PORTS = ("pd",)
SOURCE_RESISTORS = ("rrf_p", "rrf_n")


@dataclass(frozen=True)
class Product:
    """What the bench needs to know of a mixer's top level."""
    top: Path
    subckt: str
    groups: dict              # cell to noise group
    lo_cells: tuple           # the LO path, which the frozen runs replace by sources on the gates
    lo_ports: tuple
    gates: tuple              # switch gate nets of the top level
    outputs: tuple            # (label, IF net p, IF net n); an empty label names no channel
    wells: tuple              # (file, instance line) of the simulation-only follower junctions
    lo_frequency: float = F_LO
    settle: float = 0.3e-6
    if_periods: int = 4
    initial: str = ""         # lines that set the transient's starting state
    held: tuple = ()          # load nets that the frozen runs hold at their running mean level


# The follower junctions sit inside the top level for the noise runs and count with if_buffer
DOUBAL = Product(
    top=Path("spice/doubal.spice"), subckt="doubal",
    groups={cell: cell for cell in ("bias", "rf_input", "gm_pair", "quad", "lo_limiter", "if_buffer")}
    | {"if_buffer_wells": "if_buffer"},
    lo_cells=("lo_limiter",), lo_ports=("lo_p", "lo_n"), gates=("lo_gate_p", "lo_gate_n"),
    outputs=(("", "if_p", "if_n"),), wells=((WELLS, WELLS_INSTANCE),))

FIXTURE_SUPPLY = """\
vsupply supply 0 {vdd}
rsupply supply vdd 0.2 noisy=0
"""


def fixture_load(product):
    lines = []
    for label, net_p, net_n in product.outputs:
        suffix = f"_{label}" if label else ""
        lines += [f"rload{suffix} {net_p} {net_n} 1k noisy=0", f"cload{suffix} {net_p} {net_n} 2p"]
    return "\n".join(lines) + "\n"


def wells_entries(product):
    entries = []
    for _, line in product.wells:
        words = line.split()
        entries.append((words[0], words[1:-1], words[-1]))
    return entries


# Top level

def read_top(product=DOUBAL):
    """Ports and instances (name, nodes, cell) of the product's top subcircuit."""
    path = product.top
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
        if words[0] == ".subckt" and words[1] == product.subckt:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            break
        elif inside and words[0].startswith("x"):
            nodes = ["vss" if node in LOW_PORTS else node for node in words[1:-1]]
            instances.append((words[0], nodes, words[-1]))
        elif inside:
            raise BenchError(f"{path}: the top level holds a line that this bench cannot split: {line}")
    if ports is None or not instances:
        raise BenchError(f"{path} has no .subckt {product.subckt} with instances")
    for name, _, cell in instances:
        if cell not in product.groups:
            raise BenchError(f"{path}: instance {name} is of cell {cell}, which has no noise group")
    nets = {node for _, nodes, _ in instances for node in nodes}
    for net in product.gates + ("gm_p", "gm_n"):
        if net not in nets:
            raise BenchError(f"{path}: no instance connects to net {net}")
    for port in product.lo_ports + tuple(net for _, p, n in product.outputs for net in (p, n)):
        if port not in ports:
            raise BenchError(f"{path}: {product.subckt} has no port {port}")
    return ports, instances + wells_entries(product)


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


# Transient: switch gate voltages, Gm drain level and transient gain

def transient(folder, temp, product=DOUBAL):
    ports, _ = read_top(product)
    window = product.if_periods / F_IF
    stop = product.settle + window
    includes = "\n".join(f'.include "{path}"' for path in dict.fromkeys(path for path, _ in product.wells))
    wells = "\n".join(line for _, line in product.wells)
    outputs = [net for _, net_p, net_n in product.outputs for net in (net_p, net_n)]
    probes = " ".join(outputs + [f"xdut.{net}" for net in product.gates + ("gm_p", "gm_n") + product.held])
    instance_nodes = " ".join("0" if port in ("vss",) + LOW_PORTS else port for port in ports)
    body = f"""\
.include "{product.top.resolve()}"
{includes}

{FIXTURE_SUPPLY}
{rf_source(temp, transient=True)}
{lo_source(product.lo_frequency, product.lo_ports)}
xdut {instance_nodes} {product.subckt}
{wells}
{fixture_load(product)}{product.initial}
.control
set num_threads=1
set filetype=ascii
save {probes}
tran {STEP:.6g} {stop:.6g} {product.settle:.6g} {STEP:.6g}
linearize
write tran.raw {probes}
.endc
"""
    (folder / "tran.raw").unlink(missing_ok=True)
    run_ngspice(folder, "tran", body, "nf")
    plot = est.read_raw(folder / "tran.raw")[-1]
    times = vector(plot, "time", "tran.raw")
    if times.size < 100 or times[0] > product.settle + STEP or times[-1] < stop - STEP:
        raise BenchError(f"tran.raw covers {times[0]:.4g} s to {times[-1]:.4g} s, not the window")

    inside = times >= stop - window - STEP / 2
    phase = np.exp(-2j * np.pi * F_IF * times[inside])
    span = times[inside]
    gains = {}
    for label, net_p, net_n in product.outputs:
        output = vector(plot, net_p, "tran.raw") - vector(plot, net_n, "tran.raw")
        product_wave = output[inside] * phase
        integral = np.sum((product_wave[1:] + product_wave[:-1]) / 2 * np.diff(span))
        amplitude = 2 * abs(integral) / (span[-1] - span[0])
        if not amplitude > 0:
            raise BenchError(f"the transient IF amplitude of {net_p}, {net_n} is zero")
        gains[label] = 20 * math.log10(amplitude / RF_EMF)

    count, shift = phase_grid()
    sample_times = stop - 1 / F_LO + (np.arange(count) + shift) / (count * F_LO)
    gates = [np.interp(sample_times, times, vector(plot, f"xdut.{net}", "tran.raw")) for net in product.gates]
    drain = float(np.mean([vector(plot, f"xdut.gm_{side}", "tran.raw")[inside] for side in "pn"]))
    levels = {net: float(np.mean(vector(plot, f"xdut.{net}", "tran.raw")[inside])) for net in product.held}
    phases = (sample_times - sample_times[0]) * F_LO
    return phases, gates, drain, gains, levels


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


def group_of(name, instances, product=DOUBAL):
    cells = {instance: cell for instance, _, cell in instances}
    found = re.search(r"\.xdut\.([^.]+)\.", name)
    if found:
        if found.group(1) not in cells:
            raise BenchError(f"generator {name} lies in no instance of the top level")
        return product.groups[cells[found.group(1)]]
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


def frozen_phases(folder, temp, ports, instances, gates, product=DOUBAL, held_levels=None):
    count = len(gates[0])
    kept = [entry for entry in instances if entry[2] not in product.lo_cells]
    frozen_ports = [port for port in ports if port not in product.lo_ports + LOW_PORTS] + list(product.gates) + list(product.held)
    names = [net.removeprefix("lo_gate_") for net in product.gates]
    # Element by element: ngspice cuts a long compose line short without an error.
    vectors = "\n".join(f"let gate_{name}_values = vector({count})" for name in names)
    levels = "\n".join(f"let gate_{name}_values[{k}] = {value:.12g}"
                       for name, gate in zip(names, gates) for k, value in enumerate(gate))
    sources = "\n".join(f"vgate_{name} {net} 0 dc {gate[0]:.9g}" for name, net, gate in zip(names, product.gates, gates))
    # A load that conducts for part of the period rests at its running mean, which a static phase
    # would move, so a noiseless 1 H choke holds its DC there and leaves it free at 10.7 MHz.
    for net in product.held:
        sources += f"\nvhold_{net} hold_{net} 0 dc {held_levels[net]:.9g}\nlhold_{net} hold_{net} {net} 1"
    steps = "\n".join(f"  let level_{name} = gate_{name}_values[k]" for name in names)
    alters = "\n".join(f"  alter vgate_{name} dc = level_{name}" for name in names)
    noise = "\n".join(f"  noise v({net_p},{net_n}) vrf_p lin 1 {F_IF:.6g} {F_IF:.6g} 1\n  write {noise_file(label)} all"
                      for label, net_p, net_n in product.outputs)
    outputs = " ".join(net for _, net_p, net_n in product.outputs for net in (net_p, net_n))
    instance_nodes = " ".join("0" if port == "vss" else port for port in frozen_ports)
    includes = "\n".join(f'.include "{path}"' for path in dict.fromkeys(path for path, _ in product.wells))
    body = f"""\
{includes}
{subcircuit(product.subckt + "_frozen", frozen_ports, kept)}
{FIXTURE_SUPPLY}
{rf_source(temp, transient=False)}
{sources}
xdut {instance_nodes} {product.subckt}_frozen
{fixture_load(product)}
.control
set num_threads=1
set filetype=ascii
set appendwrite
{vectors}
{levels}
let k = 0
while k < {count}
{steps}
{alters}
  op
  write op.raw xdut.gm_p xdut.gm_n {" ".join(product.gates)}
  ac lin 1 {F_IF:.6g} {F_IF:.6g}
  write ac.raw {outputs}
{noise}
  destroy all
  let k = k + 1
end
.endc
"""
    raws = ["op.raw", "ac.raw"] + [noise_file(label) for label, _, _ in product.outputs]
    for name in raws:
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, "phases", body, "nf")

    operating = est.read_raw(folder / "op.raw")
    ac = est.read_raw(folder / "ac.raw")
    for name in raws:
        plots = est.read_raw(folder / name)
        if len(plots) != count:
            raise BenchError(f"{name} holds {len(plots)} phases, expected {count}")

    for k, plot in enumerate(operating):
        for net, gate in zip(product.gates, gates):
            if abs(vector(plot, net, "op.raw")[0] - gate[k]) > 1e-9:
                raise BenchError(f"phase {k}: the gate {net} was not set to {gate[k]:.6g} V")
    drains = np.array([[vector(plot, f"xdut.gm_{side}", "op.raw")[0] for side in "pn"] for plot in operating])

    channels = {}
    for label, net_p, net_n in product.outputs:
        transfer = np.array([vector(plot, net_p, "ac.raw")[0] - vector(plot, net_n, "ac.raw")[0] for plot in ac])
        noise_plots = est.read_raw(folder / noise_file(label))
        per_phase = [generators(plot, f"{noise_file(label)} phase {k}") for k, plot in enumerate(noise_plots)]
        names = set(per_phase[0])
        for k, densities in enumerate(per_phase):
            if set(densities) != names:
                raise BenchError(f"phase {k} lists other generators than phase 0")
        contributions = {name: np.array([densities[name][0] for densities in per_phase]) for name in names}
        channels[label] = (transfer, contributions)
    return channels, drains


def noise_file(label):
    return f"noise_{label}.raw" if label else "noise.raw"


def check_source(transfer, contributions, groups):
    """Each source resistor must give |H|^2 4kT0 100 ohm, or the 290 K setting did not take."""
    expected = np.abs(transfer) ** 2 * est.source_density() / 2
    # A channel whose switches are all off has no path from the source: there the ratio is round-off
    # over round-off, so the source noise must only be as negligible as the transfer is
    floor = 1e-6 * np.max(expected)
    reached = expected > floor
    for name, group in groups.items():
        if group == "source" and name.endswith("_thermal"):
            worst = float(np.max(np.abs(contributions[name][reached] / expected[reached] - 1)))
            if worst > 0.02:
                raise BenchError(f"source noise {name} is off |H|^2 4kT0 Rs/2 by {100 * worst:.1f} %")
            stray = float(np.max(contributions[name][~reached], initial=0.0))
            if stray > floor:
                raise BenchError(f"source noise {name} reaches the IF at a phase where its transfer is nil")


# Report

def main(product=DOUBAL):
    folder, temp = environment()
    ports, instances = read_top(product)
    with open(folder / "nf.log", "w") as log:
        lines = report(folder, temp, ports, instances, log, product)
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def channel_name(name, label):
    """Channel i's nf_dsb_db is nf_dsb_i_db: the label goes before the unit."""
    if not label:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{label}_{unit}"


def report(folder, temp, ports, instances, log, product=DOUBAL):
    start = time.monotonic()

    def note(text):
        log.write(f"{time.monotonic() - start:6.1f} s  {text}\n")
        log.flush()

    phases, gates, drain, gains, levels = transient(folder, temp, product)
    for label, gain in gains.items():
        note(f"transient gain {label or 'of the IF'} {gain:.3f} dB")
    note(f"Gm drain mean {drain:.4f} V")
    for net, level in levels.items():
        note(f"load {net} mean {level:.4f} V, held there in the frozen runs")
    for net, gate in zip(product.gates, gates):
        note(f"gate {net} over one LO period: {gate.min():.3f} to {gate.max():.3f} V")

    ratios, low, high = front_end(folder, temp, instances, drain)
    for name in sorted(ratios, key=lambda name: -low[name])[:12]:
        note(f"front ratio {ratios[name]:.4g}  ({low[name]:.3e} -> {high[name]:.3e} A^2/Hz)  {name}")
    sources = [name for name in ratios if group_of(name, instances, product) == "source" and low[name] > 0]
    for name in sources:
        note(f"source ratio {ratios[name]:.4f} (not applied; the signal takes the same path) {name}")

    channels, drains = frozen_phases(folder, temp, ports, instances, gates, product, levels)
    for stem in ("tran", "front", "phases"):
        fallbacks = (folder / f"{stem}.log").read_text(errors="replace").count("Transient op finished")
        if fallbacks:
            note(f"{stem}: {fallbacks} operating points converged only by ngspice's transient fallback")
    note(f"least Gm drain over the phases {drains.min():.4f} V (phase {int(np.argmin(drains.min(axis=1)))})")

    lines = []
    for label, (transfer, contributions) in channels.items():
        groups = {name: group_of(name, instances, product) for name in contributions}
        check_source(transfer, contributions, groups)
        result = est.estimate(phases, transfer, contributions, groups, ratios)
        title = f"channel {label}: " if label else ""
        note(f"{title}c1 {result.c1:.5g}, Gc {result.gain_db:.3f} dB, first-harmonic share {result.first_harmonic_share:.4f}")
        note(f"{title}F {result.factor:.4f} corrected, {result.factor_uncorrected:.4f} uncorrected")
        for name, value in est.largest(result.generator_noise, 15):
            note(f"{title}{100 * value / result.noise:7.3f} %  {name}")
        lines += [(channel_name(name, label), value) for name, value in est.figures(result, gains[label])]
    return lines


def command(product=DOUBAL, title="nf"):
    """Run the bench for a product, exiting non-zero with a one-line reason when it fails."""
    try:
        main(product)
    except (est.EstimateError, BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{title}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command()
