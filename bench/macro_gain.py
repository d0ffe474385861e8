#!/usr/bin/env python3
"""macro_gain: conv's -40 dBm gain on the macro's extraction and on its cells, side by side in one transient."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import ERRORS, WELLS, BenchError, environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "doubal.spice"
CELLS = ("bias", "rf_input", "gm_pair", "quad", "lo_limiter", "if_buffer")

# The sources, loads, window and Fourier of bench/conv.sp at its -40 dBm tone
RF_EMF = 12.649e-3
LO_EMF = 0.503
F_RF = 433.92e6
F_LO = 423.22e6
F_IF = F_RF - F_LO

MIXER = """\
rsupply_{tag} supply vdd_{tag} 0.2
vrf_p_{tag} rf_src_p_{tag} 0 dc 0 sin(0 {rf_half:.8g} {f_rf:.8g})
vrf_n_{tag} rf_src_n_{tag} 0 dc 0 sin(0 {rf_minus:.8g} {f_rf:.8g})
rrf_p_{tag} rf_src_p_{tag} rf_p_{tag} 100
rrf_n_{tag} rf_src_n_{tag} rf_n_{tag} 100
vlo_p_{tag} lo_src_p_{tag} 0 dc 0 sin(0 {lo_half:.8g} {f_lo:.8g})
vlo_n_{tag} lo_src_n_{tag} 0 dc 0 sin(0 {lo_minus:.8g} {f_lo:.8g})
rlo_p_{tag} lo_src_p_{tag} lo_p_{tag} 50
rlo_n_{tag} lo_src_n_{tag} lo_n_{tag} 50
xdut_{tag} vdd_{tag} 0 0 rf_p_{tag} rf_n_{tag} lo_p_{tag} lo_n_{tag} if_p_{tag} if_n_{tag} {subckt}
xwells_{tag} vdd_{tag} if_p_{tag} if_n_{tag} if_buffer_wells
rload_{tag} if_p_{tag} if_n_{tag} 1k
cload_{tag} if_p_{tag} if_n_{tag} 2p
"""

FOURIER = """\
let v_if = v(if_p_{tag}) - v(if_n_{tag})
let in_phase = 2*mean(v_if*cos(omega_if*t_window))
let quadrature = 2*mean(v_if*sin(omega_if*t_window))
let gain_{tag} = 20*log10(sqrt(in_phase^2 + quadrature^2)/{rf_emf:.8g})
echo "gain_{tag} = $&gain_{tag}"
"""


def macro_copy(folder):
    """The macro's netlist from signoff, renamed so that it stands beside the level over the cells."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if len(re.findall(r"(?im)^\.subckt\s+doubal\s", text)) != 1:
        raise BenchError(f"no single .subckt doubal in {os.environ['SIGNOFF_NETLIST']}")
    renamed = re.sub(r"(?im)^(\.subckt\s+)doubal(\s)", r"\1doubal_macro\2", text)
    renamed = re.sub(r"(?im)^\.ends\s+doubal\s*$", ".ends doubal_macro", renamed)
    path = folder / "doubal_macro.spice"
    path.write_text(renamed)
    return path


def deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = [ROOT / "build" / "layout" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise BenchError(f"cell extractions missing: {' '.join(missing)}")
    includes = [header, macro_copy(folder), *cells, TOP, WELLS]
    values = dict(rf_half=RF_EMF / 2, rf_minus=-RF_EMF / 2, f_rf=F_RF, lo_half=LO_EMF / 2, lo_minus=-LO_EMF / 2,
                  f_lo=F_LO, rf_emf=RF_EMF)
    lines = ["* macro_gain: the macro's extraction and its cells under one tone"]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["", "vsupply supply 0 {vdd}"]
    lines += [MIXER.format(tag=tag, subckt=subckt, **values) for tag, subckt in (("macro", "doubal_macro"), ("cells", "doubal"))]
    lines += [".control", "set num_threads=1",
              "save if_p_macro if_n_macro if_p_cells if_n_cells",
              "* the follower coupling settles from the operating point first",
              "tran 10p 1.5738u 1.2u", "linearize",
              "let t_window = time - time[0]", f"let omega_if = 2*pi*{F_IF:.8g}"]
    lines += [FOURIER.format(tag=tag, **values) for tag in ("macro", "cells")]
    lines += [".endc", ".end", ""]
    path = folder / "macro_gain.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(folder, path):
    log = folder / "macro_gain.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=1500)
    text = log.read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed: {reason}; see {log}")
    gains = {}
    for tag in ("macro", "cells"):
        found = re.findall(rf"^gain_{tag} = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"no gain of the {tag} in {log}")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"gain of the {tag} is {value}")
        gains[tag] = value
    return gains


def main():
    folder, _ = environment()
    gains = simulate(folder, deck(folder))
    print(f"gain_macro_db = {gains['macro']:.6g}")
    print(f"gain_cells_db = {gains['cells']:.6g}")
    print(f"gain_difference_db = {gains['macro'] - gains['cells']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"macro_gain: {error}", file=sys.stderr)
        sys.exit(1)
