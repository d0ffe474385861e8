#!/usr/bin/env python3
"""model: the real-number model's parameters from block runs at one corner, its IIP3 and its gain error.

With --fits-only the whole-mixer transient is left out: the LO takes its nominal duty and edge, which
move the model's gain but not its input-referred intercept, and only the IIP3 figures are printed."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
import nf_estimate as est  # noqa: E402
from ngspice_run import WELLS, WELLS_INSTANCE, BenchError, environment, lo_source, run_ngspice, vector  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "doubal.spice"
PROBES = (ROOT / "bench" / "gm_probes.spice", ROOT / "bench" / "quad_probes.spice")
MODEL = ROOT / "model" / "doubal.sv"
TESTBENCH = ROOT / "model" / "doubal_tb.sv"

F_RF = 433.92e6
F_LO = 423.22e6
F_IF = F_RF - F_LO
GAIN_DBM = -40.0
TWO_TONE_DBM = -34.0

# The fit covers the peak gate voltage of the two tones with a little room
FIT_MARGIN = 1.1
SWEEP_SPAN = 0.12
SWEEP_STEP = 1e-3
WIDE_SPAN = 0.6
WIDE_STEP = 10e-3
LOAD_FIT_HIGHEST = 100e6

# LO of the fits-only run, in place of the transient's figures (52 % and 50 to 74 ps at the corners)
NOMINAL_DUTY = 0.52
NOMINAL_EDGE = 60e-12

# Both quad gates start high, so the follower coupling starts at its running charge
SETTLE = 0.2e-6
IF_PERIODS = 4
STEP = 10e-12
LO_PERIODS = 8

# 236 points an LO period; the closed-form checks of the testbench hold to 0.001 dB at this step
MODEL_STEP = 10e-12

FIXTURE_LOAD = """\
rload if_p if_n 1k
cload if_p if_n 2p
"""

# The quad's sources take the Gm pair's drains through 0 V sense sources; the LO gates are held
# with lo_gate_p at vdd, so the pair sees the quad and RL as in one half of the LO period.
CORE = f"""\
xbias vdd vss vss vbn vbp vcm vbuf bias
vsense_gm vdd vdd_gm dc 0
xgm vdd_gm vss gate_p gate_n vbn vbp drain_p drain_n gm_pair
vsense_p gm_p drain_p dc 0
vsense_n gm_n drain_n dc 0
elo lo_gate_p vss vdd vss 1
vlo lo_gate_n vss dc 0
xquad vdd vss gm_p gm_n lo_gate_p lo_gate_n mix_p mix_n quad
xbuf vdd vss vss vbn vbuf mix_p mix_n if_p if_n if_buffer
{WELLS_INSTANCE}
"""


def gm_sources(netlist):
    """Source net of the gate_p and of the gate_n devices in the gm_pair netlist that signoff gives.

    Drawn, the nets keep their labels, but a short across RE merges them into the tail, so the probes
    and the operating point take the names from the netlist instead of assuming src_p and src_n."""
    lines, seen = [], set()

    def read(path):
        if path in seen or not path.is_file():
            raise BenchError(f"netlist {path} is missing or included twice")
        seen.add(path)
        for line in path.read_text(errors="replace").splitlines():
            found = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?', line)
            if found:
                read((path.parent / found.group(1)).resolve())
            elif line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    read(Path(netlist).resolve())
    sources, inside = {"gate_p": set(), "gate_n": set()}, False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "gm_pair"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "xm" and len(words) > 5 and "nfet" in " ".join(words[5:6]):
            drain, gate, source = words[1:4]
            if gate in sources:
                side = "out_p" if gate == "gate_p" else "out_n"
                if side not in (drain, source):
                    raise BenchError(f"gm_pair device {words[0]} on {gate} reaches neither {side} nor its source")
                sources[gate].add(source if drain == side else drain)
    if not inside:
        raise BenchError(f"{netlist} holds no gm_pair subcircuit")
    for gate, nets in sources.items():
        if len(nets) != 1:
            raise BenchError(f"the gm_pair devices on {gate} have sources on {sorted(nets) or 'no net'}")
    return sources["gate_p"].pop(), sources["gate_n"].pop()


def probes(source_p, source_n):
    text = "".join(path.read_text() for path in PROBES)
    for label, net in (("src_p", source_p), ("src_n", source_n)):
        if f"xdut.xgm.{label}" not in text:
            raise BenchError(f"{PROBES[0]} no longer refers to xdut.xgm.{label}")
        text = text.replace(f"xdut.xgm.{label}", f"xdut.xgm.{net}")
    return text


def blocks_deck(source_p, source_n):
    """DC sweep of the Gm pair into the held quad, the input network at the RF, the load and buffer."""
    return f"""\
.include "{WELLS}"
.subckt model_sweep vdd vss sweep
egate_p gate_p vcm sweep vss 0.5
egate_n gate_n vcm sweep vss -0.5
{CORE}{FIXTURE_LOAD}.ends model_sweep

.subckt model_input vdd vss rf_p rf_n
xrf rf_p rf_n vcm gate_p gate_n vss rf_input
{CORE}{FIXTURE_LOAD}.ends model_input

.subckt model_load vdd vss mix_p mix_n
vgate_p gate_p vcm dc 0
vgate_n gate_n vcm dc 0
{CORE}{FIXTURE_LOAD}.ends model_load

vsupply_sweep supply_sweep 0 {{vdd}}
vsweep sweep 0 dc 0
xdut supply_sweep 0 sweep model_sweep
{probes(source_p, source_n)}

vsupply_input supply_input 0 {{vdd}}
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100
xinput supply_input 0 rf_p rf_n model_input

* 1 A differential into the load nodes: +0.5 A into mix_p, 0.5 A out of mix_n
vsupply_load supply_load 0 {{vdd}}
iload_p 0 mix_p dc 0 ac 0.5
iload_n 0 mix_n dc 0 ac 0.5 180
xload supply_load 0 mix_p mix_n model_load

.control
set num_threads=1
set filetype=ascii
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
write op.raw @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[gm] @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[gmbs] @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[id] xdut.xgm.{source_p} xdut.xgm.tail v.xdut.vsense_p#branch v.xdut.vsense_n#branch v.xdut.vsense_gm#branch
ac lin 1 {F_RF:.8g} {F_RF:.8g}
write rf.raw xinput.gate_p xinput.gate_n xinput.mix_p xinput.mix_n v.xinput.vsense_p#branch v.xinput.vsense_n#branch
ac lin 1 {F_IF:.8g} {F_IF:.8g}
write if.raw mix_p mix_n xload.if_p xload.if_n
ac dec 20 1e6 1e10
write load.raw mix_p mix_n
dc vsweep -{SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}
write sweep.raw sweep v.xdut.vsense_p#branch v.xdut.vsense_n#branch xdut.gm_p xdut.gm_n
dc vsweep -{WIDE_SPAN} {WIDE_SPAN} {WIDE_STEP}
write sweep_wide.raw sweep v.xdut.vsense_p#branch v.xdut.vsense_n#branch xdut.gm_p xdut.gm_n
.endc
"""


def transient_deck(source_p, source_n):
    """The whole mixer at -40 dBm, as the conv bench drives it, with the quad's steering probed."""
    stop = SETTLE + IF_PERIODS / F_IF
    emf = fit.emf_peak(GAIN_DBM)
    return f"""\
.include "{TOP}"
.include "{WELLS}"
{probes(source_p, source_n)}

vsupply supply 0 {{vdd}}
rsupply supply vdd 0.2
vrf_p rf_src_p 0 dc 0 sin(0 {emf / 2:.8g} {F_RF:.8g})
vrf_n rf_src_n 0 dc 0 sin(0 {-emf / 2:.8g} {F_RF:.8g})
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100
{lo_source()}
xdut vdd 0 0 rf_p rf_n lo_p lo_n if_p if_n doubal
{WELLS_INSTANCE}
{FIXTURE_LOAD}
.ic v(xdut.lo_gate_p)={{vdd}} v(xdut.lo_gate_n)={{vdd}}
.control
set num_threads=1
set filetype=ascii
save if_p if_n xdut.lo_gate_p xdut.lo_gate_n @m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id]
tran {STEP:.6g} {stop:.8g} {SETTLE:.6g} {STEP:.6g}
linearize
let steering = (@m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] - @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id]) / (@m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id])
write tran.raw if_p if_n xdut.lo_gate_p xdut.lo_gate_n steering
.endc
"""


# Block runs

def run_blocks(folder, sources):
    names = ("op", "rf", "if", "load", "sweep", "sweep_wide")
    for name in names:
        (folder / f"{name}.raw").unlink(missing_ok=True)
    run_ngspice(folder, "blocks", blocks_deck(*sources), "model")
    plots = {name: est.read_raw(folder / f"{name}.raw") for name in names}
    for name, found in plots.items():
        if len(found) != 1:
            raise BenchError(f"{name}.raw holds {len(found)} plots, expected one")
    return {name: found[0] for name, found in plots.items()}


def operating_point(plot, source_p):
    def scalar(name):
        return float(np.real(vector(plot, name, "op.raw")[0]))

    probe = "@m.xprobe_gm_p.msky130_fd_pr__nfet_01v8"
    gm, gmb, drain = scalar(f"{probe}[gm]"), scalar(f"{probe}[gmbs]"), scalar(f"{probe}[id]")
    degeneration = (scalar(f"xdut.xgm.{source_p}") - scalar("xdut.xgm.tail")) / drain
    return {"gm": gm, "gmb": gmb, "id": drain, "re": degeneration,
            "quad_ma": 1e3 * scalar("i(v.xdut.vsense_p)"), "bleed_ma": 1e3 * scalar("i(v.xdut.vsense_gm)") / 2}


def sweep_fit(plot, gate_gain):
    sweep = np.real(vector(plot, "sweep", "sweep.raw"))
    current = np.real(vector(plot, "i(v.xdut.vsense_p)", "sweep.raw") - vector(plot, "i(v.xdut.vsense_n)", "sweep.raw"))
    peak = 2 * gate_gain * fit.emf_peak(TWO_TONE_DBM)
    return fit.fit_odd(sweep, current, FIT_MARGIN * peak)


def sweep_table(plot):
    sweep = np.real(vector(plot, "sweep", "sweep_wide.raw"))
    current = np.real(vector(plot, "i(v.xdut.vsense_p)", "sweep_wide.raw")
                      - vector(plot, "i(v.xdut.vsense_n)", "sweep_wide.raw"))
    return np.column_stack([sweep, current])


def input_network(plot):
    gate = complex(vector(plot, "xinput.gate_p", "rf.raw")[0] - vector(plot, "xinput.gate_n", "rf.raw")[0])
    current = complex(vector(plot, "i(v.xinput.vsense_p)", "rf.raw")[0] - vector(plot, "i(v.xinput.vsense_n)", "rf.raw")[0])
    mix = complex(vector(plot, "xinput.mix_p", "rf.raw")[0] - vector(plot, "xinput.mix_n", "rf.raw")[0])
    if gate == 0:
        raise BenchError("the input network passes nothing to the gates at the RF")
    return gate, current / gate, mix / gate


def load_and_buffer(load_plot, if_plot):
    frequency = np.real(vector(load_plot, "frequency", "load.raw"))
    impedance = vector(load_plot, "mix_p", "load.raw") - vector(load_plot, "mix_n", "load.raw")
    resistance, pole = fit.one_pole(frequency, impedance, LOAD_FIT_HIGHEST)
    mix = complex(vector(if_plot, "mix_p", "if.raw")[0] - vector(if_plot, "mix_n", "if.raw")[0])
    output = complex(vector(if_plot, "xload.if_p", "if.raw")[0] - vector(if_plot, "xload.if_n", "if.raw")[0])
    if mix == 0:
        raise BenchError("the load run gives no voltage at the load nodes")
    return resistance, pole, output / mix, np.interp(F_RF, frequency, impedance)


# Whole-mixer transient

def run_transient(folder, sources):
    (folder / "tran.raw").unlink(missing_ok=True)
    run_ngspice(folder, "tran", transient_deck(*sources), "model")
    plot = est.read_raw(folder / "tran.raw")[-1]
    times = np.real(vector(plot, "time", "tran.raw"))
    stop = SETTLE + IF_PERIODS / F_IF
    if times.size < 100 or times[0] > SETTLE + STEP or times[-1] < stop - STEP:
        raise BenchError(f"tran.raw covers {times[0]:.4g} s to {times[-1]:.4g} s, not the window")
    output = np.real(vector(plot, "if_p", "tran.raw") - vector(plot, "if_n", "tran.raw"))
    window = times >= stop - IF_PERIODS / F_IF - STEP / 2
    amplitude = fit.fourier_amplitude(times[window], output[window], F_IF)
    gain_db = 20 * math.log10(amplitude / fit.emf_peak(GAIN_DBM))
    last = times >= stop - LO_PERIODS / F_LO
    duty, edge = fit.lo_timing(times[last], np.real(vector(plot, "steering", "tran.raw"))[last], 1 / F_LO)
    return gain_db, duty, edge


# Icarus

def run_model(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    overrides = [f"-Pdoubal_tb.{name}={value:.10g}" for name, value in parameters.items()]
    (folder / "model.params").write_text("\n".join(overrides) + "\n")
    image = folder / "doubal_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *overrides, str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    with open(folder / "model.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1200)
    text = (folder / "model.log").read_text(errors="replace")
    if done.returncode != 0 or "model check = PASS" not in text:
        raise BenchError(f"the model testbench failed (exit {done.returncode}); see {folder / 'model.log'}")
    found = {}
    for name in ("gain_db", "iip3_dbm"):
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"the model testbench printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"the model testbench printed {name} = {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"the model testbench printed {name} = {values[0]}")
    return found


# Report

def report(folder, log, fits_only=False):
    start = time.monotonic()

    def note(text):
        log.write(f"{time.monotonic() - start:6.1f} s  {text}\n")
        log.flush()

    # stderr reaches the user as each run starts, where stdout holds only the figures
    def starting(run):
        line = f"model: {time.monotonic() - start:6.1f} s  starting {run}"
        print(line, file=sys.stderr, flush=True)
        note(f"starting {run}")

    sources = gm_sources(os.environ["SIGNOFF_NETLIST"])
    note(f"Gm device sources on {sources[0]} and {sources[1]}")
    starting("the block runs (operating point, input and load ac runs, Gm sweeps) in one ngspice session")
    plots = run_blocks(folder, sources)
    op = operating_point(plots["op"], sources[0])
    gate, rf_geff, rf_mix = input_network(plots["rf"])
    gate_gain = abs(gate)
    gm_fit = sweep_fit(plots["sweep"], gate_gain)
    geff_op = fit.degenerated_geff(op["gm"], op["gmb"], op["re"])
    slope_ratio = fit.check_slope(gm_fit.a1, geff_op)
    gm_device = fit.device_gm(gm_fit.a1, op["gmb"] / op["gm"], op["re"])
    resistance, pole, buffer, load_rf = load_and_buffer(plots["load"], plots["if"])
    np.savetxt(folder / "sweep.csv", sweep_table(plots["sweep_wide"]), header="gate_v delta_i_a", fmt="%.9e")
    note(f"input network {gate_gain:.4f} at {math.degrees(np.angle(gate)):.2f} deg")
    note(f"op: gm {1e3 * op['gm']:.4g} mS, gmb {1e3 * op['gmb']:.4g} mS, id {1e3 * op['id']:.4g} mA, "
         f"RE {op['re']:.2f} ohm, quad {op['quad_ma']:.3f} mA, bleed {op['bleed_ma']:.3f} mA")
    note(f"fit over +/-{1e3 * gm_fit.fit_range:.1f} mV, {gm_fit.points} points, order {fit.FIT_ORDER}: "
         f"a {', '.join(f'{a:.5g}' for a in gm_fit.coefficients)}, residual {100 * gm_fit.residual:.3g} %")
    note(f"Geff at the operating point {1e3 * geff_op:.4g} mS, fitted slope over it {slope_ratio:.4f}")
    note(f"Geff at the RF into the quad {1e3 * abs(rf_geff):.4g} mS, to the loads "
         f"{1e3 * abs(rf_mix / load_rf):.4g} mS")
    note(f"load {resistance:.2f} ohm a side, pole {pole / 1e6:.1f} MHz; buffer {abs(buffer):.4f} at "
         f"{math.degrees(np.angle(buffer)):.2f} deg")

    # The fits-only run also leaves out the model's level sweep, which only the two-tone plot reads
    if fits_only:
        gain_tran_db, duty, edge = None, NOMINAL_DUTY, NOMINAL_EDGE
        note(f"no transient: nominal LO duty {duty:.4f}, edge {1e12 * edge:.1f} ps")
    else:
        starting(f"the whole-mixer transient ({1e6 * (SETTLE + IF_PERIODS / F_IF):.2f} us at {1e12 * STEP:.0f} ps)")
        gain_tran_db, duty, edge = run_transient(folder, sources)
        note(f"transistor gain {gain_tran_db:.3f} dB; quad steering duty {duty:.4f}, edge {1e12 * edge:.1f} ps")

    parameters = {
        "IN_GAIN": gate_gain, "IN_PHASE_DEG": math.degrees(np.angle(gate)),
        "GM_A1": gm_fit.coefficients[0], "GM_A3": gm_fit.coefficients[1], "GM_A5": gm_fit.coefficients[2],
        "LO_DUTY": duty, "LO_EDGE": edge, "LOAD_R": resistance, "LOAD_POLE": pole,
        "BUF_GAIN": abs(buffer), "BUF_PHASE_DEG": math.degrees(np.angle(buffer)),
        "GAIN_DBM": GAIN_DBM, "TWO_TONE_DBM": TWO_TONE_DBM, "SWEEP": 0 if fits_only else 1, "STEP": MODEL_STEP,
    }
    starting("the model in Icarus (one tone for gain, two tones for IIP3)")
    model = run_model(folder, parameters)
    note(f"model gain {model['gain_db']:.3f} dB, IIP3 {model['iip3_dbm']:.3f} dBm")

    if fits_only:
        return [
            ("iip3_dbm", model["iip3_dbm"]),
            ("iip3_fit_dbm", fit.iip3_dbm(gm_fit, gate_gain, TWO_TONE_DBM)),
            ("gm_over_id", gm_device / op["id"]),
            ("fit_residual_pct", 100 * gm_fit.residual),
        ]
    return [
        ("iip3_dbm", model["iip3_dbm"]),
        ("gain_error_db", abs(model["gain_db"] - gain_tran_db)),
        ("gain_model_db", model["gain_db"]),
        ("gain_tran_db", gain_tran_db),
        ("iip3_fit_dbm", fit.iip3_dbm(gm_fit, gate_gain, TWO_TONE_DBM)),
        ("gm_over_id", gm_device / op["id"]),
        ("fit_residual_pct", 100 * gm_fit.residual),
        ("geff_fit_ms", 1e3 * gm_fit.a1),
        ("geff_op_ms", 1e3 * geff_op),
        ("lo_duty", duty),
        ("lo_edge_ps", 1e12 * edge),
    ]


def main():
    fits_only = sys.argv[1:] == ["--fits-only"]
    if sys.argv[1:] and not fits_only:
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; the one option is --fits-only")
    folder, _ = environment()
    with open(folder / "model_bench.log", "w") as log:
        lines = report(folder, log, fits_only)
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, est.EstimateError, BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
