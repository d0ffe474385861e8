"""Known answers for the frozen-phase noise figure estimator."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import nf  # noqa: E402
import nf_estimate as est  # noqa: E402

CASES = ROOT / "tests" / "cases"
K = 256
PHASES = np.arange(K) / K
KT4 = 4 * est.BOLTZMANN * est.T0
F_IF = 10.7e6
F_RF = 433.92e6

# Noise factor of a noiseless switch sampled at K phases; it tends to pi^2/8 as K grows.
F_IDEAL = (K * math.sin(math.pi / K)) ** 2 / 8


def square(duty=0.5, count=K):
    return np.where(np.arange(count) / count < duty, 1.0, -1.0)


def source_only(transfer):
    density = np.abs(transfer) ** 2 * KT4 * 100
    contributions = {"onoise_rrf_p_thermal": density, "onoise_rrf_n_thermal": density.copy()}
    groups = dict.fromkeys(contributions, "source")
    return contributions, groups


def source_reference(transfer):
    return np.abs(transfer) ** 2 * est.source_density()


# Ideal switch

def test_ideal_switch_gain_and_share():
    transfer = square()
    assert est.conversion_gain(transfer) == pytest.approx(2 / math.pi, rel=1e-4)
    assert est.first_harmonic_share(transfer) == pytest.approx(8 / math.pi ** 2, rel=1e-4)


def test_noiseless_ideal_mixer():
    transfer = square()
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    assert result.factor == pytest.approx(F_IDEAL, rel=1e-9)
    assert result.factor == pytest.approx(math.pi ** 2 / 8, rel=1e-4)
    assert result.nf_db == pytest.approx(0.912, abs=0.002)
    assert result.factor_uncorrected == pytest.approx(result.factor)
    assert result.shares() == {"source": pytest.approx(100.0)}


def test_gain_scales_with_transfer_and_ignores_its_sign():
    transfer = square()
    assert est.conversion_gain(3 * transfer) == pytest.approx(3 * 2 / math.pi, rel=1e-4)
    assert est.first_harmonic(-transfer) == pytest.approx(-est.first_harmonic(transfer))
    # Rectified, the wave has no first harmonic: the sign of H_k must be kept.
    assert est.conversion_gain(np.abs(transfer)) == pytest.approx(0, abs=1e-12)


# Asymmetric switching

@pytest.mark.parametrize("duty", [0.25, 0.375, 0.625])
def test_duty_cycle_first_harmonic(duty):
    count = 4096
    transfer = square(duty, count)
    c1 = est.first_harmonic(transfer)
    assert abs(c1) == pytest.approx(4 / math.pi * math.sin(math.pi * duty), rel=1e-4)
    # High from phase 0 to D, so the fundamental lags by pi D, less half a sample.
    assert np.angle(c1) == pytest.approx(-math.pi * duty + math.pi / count, abs=1e-6)


def test_swapped_edges_flip_the_fundamental():
    count = 4096
    first = square(0.3, count)
    swapped = -np.roll(first, -int(0.3 * count))
    c1, c1_swapped = est.first_harmonic(first), est.first_harmonic(swapped)
    assert abs(c1_swapped) == pytest.approx(abs(c1), rel=1e-9)
    assert c1_swapped / c1 == pytest.approx(-np.exp(2j * math.pi * int(0.3 * count) / count), rel=1e-9)


def test_complex_transfer_keeps_magnitude():
    transfer = square() * np.exp(-0.4j)
    assert est.conversion_gain(transfer) == pytest.approx(2 / math.pi, rel=1e-4)
    assert est.first_harmonic_share(transfer) == pytest.approx(8 / math.pi ** 2, rel=1e-4)


# A channel of the 25 % I/Q mixer: a quarter-period pulse less the same pulse half a period later

def quarter_channel(count=K):
    position = np.arange(count) / count
    return np.where(position < 0.25, 1.0, 0.0) - np.where((position >= 0.5) & (position < 0.75), 1.0, 0.0)


def test_quarter_pulse_channel_known_answer():
    transfer = quarter_channel()
    # 2 (2/pi) sin(pi/4) over 2, against 2/pi for the 50 % quad: 3 dB less
    assert est.conversion_gain(transfer) == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=1e-4)
    assert 20 * math.log10(est.conversion_gain(transfer) / (2 / math.pi)) == pytest.approx(-3.01, abs=0.01)
    # Half the period carries no signal and no source noise, so the share and F match the 50 % switch
    assert est.first_harmonic_share(transfer) == pytest.approx(8 / math.pi ** 2, rel=1e-4)
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    assert result.factor == pytest.approx(math.pi ** 2 / 8, rel=1e-4)


def test_quarter_pulse_output_noise_counts_in_full():
    # A generator after the switches (a load) adds its density whether or not a switch conducts
    transfer = quarter_channel()
    contributions, groups = source_only(transfer)
    load = np.full(K, float(np.mean(contributions["onoise_rrf_p_thermal"])))
    contributions["onoise_r.xdut.xquad.xr1.rbody_thermal"] = load
    groups["onoise_r.xdut.xquad.xr1.rbody_thermal"] = "quad"
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    assert result.factor == pytest.approx(math.pi ** 2 / 8 * 1.5, rel=1e-4)
    assert result.shares()["quad"] == pytest.approx(100 / 3, rel=1e-6)


# Front-end scaling

def gate_resistance(frequency, rg=20e3, cin=10e-12, rs=100.0):
    zs = rs + 1 / (2j * math.pi * frequency * cin)
    return rg * abs(zs) ** 2 / abs(zs + rg) ** 2


def test_input_network_equivalent_resistance():
    assert gate_resistance(F_IF) == pytest.approx(109, rel=0.01)
    assert gate_resistance(F_RF) == pytest.approx(0.56, rel=0.01)


def test_gate_resistor_scaled_to_its_rf_density():
    gm = 6e-3
    name = "onoise_r.xdut.xrf.xr1.rbody_thermal"
    density_if = KT4 * gate_resistance(F_IF) * gm ** 2
    density_rf = KT4 * gate_resistance(F_RF) * gm ** 2
    ratios = est.scaling_ratios({name: density_rf}, {name: density_if})

    # From the gate to the IF the frozen phase passes like the signal: gm, the switch, the load.
    to_output = gm * square() * 650
    transfer = to_output
    contributions, groups = source_only(transfer)
    contributions[name] = KT4 * gate_resistance(F_IF) * to_output ** 2
    groups[name] = "rf_input"
    result = est.estimate(PHASES, transfer, contributions, groups, ratios)

    rf_value = KT4 * gate_resistance(F_RF) * np.mean(to_output ** 2)
    assert result.group_noise["rf_input"] == pytest.approx(rf_value, rel=1e-9)
    assert result.factor == pytest.approx(F_IDEAL * (1 + gate_resistance(F_RF) / 200), rel=1e-6)
    assert result.factor_uncorrected == pytest.approx(F_IDEAL * (1 + gate_resistance(F_IF) / 200), rel=1e-6)


def test_generator_denser_at_if_contributes_its_rf_value():
    name = "onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8.1overf"
    ratios = est.scaling_ratios({name: 1.0}, {name: 10.0})
    assert ratios[name] == pytest.approx(0.1)
    transfer = square()
    contributions, groups = source_only(transfer)
    rf_density = source_reference(transfer)
    contributions[name] = 10 * rf_density
    groups[name] = "gm_pair"
    result = est.estimate(PHASES, transfer, contributions, groups, ratios)
    assert result.group_noise["gm_pair"] == pytest.approx(np.mean(rf_density), rel=1e-9)
    assert result.factor == pytest.approx(2 * F_IDEAL, rel=1e-6)
    assert result.factor_uncorrected == pytest.approx(11 * F_IDEAL, rel=1e-6)


def flicker_case(group):
    """A 1/f generator as loud as the source at 10.7 MHz, ahead of or after an ideal commutator."""
    name = "onoise.m.xdut.generator.1overf"
    transfer = square()
    contributions, groups = source_only(transfer)
    if group in est.FRONT_GROUPS:
        contributions[name] = source_reference(transfer)
    else:
        # After the switch it reaches the IF directly, with no H_k in its path.
        contributions[name] = np.full(K, np.mean(source_reference(transfer)))
    groups[name] = group
    ratios = est.scaling_ratios({name: 1 / F_RF}, {name: 1 / F_IF})
    return est.estimate(PHASES, transfer, contributions, groups, ratios)


def test_flicker_ahead_of_commutator_adds_next_to_nothing():
    result = flicker_case("gm_pair")
    assert result.factor_uncorrected == pytest.approx(2 * F_IDEAL, rel=1e-6)
    assert result.factor / F_IDEAL - 1 == pytest.approx(F_IF / F_RF, rel=1e-6)
    assert result.nf_db - 10 * math.log10(F_IDEAL) < 0.11


def test_flicker_after_commutator_adds_in_full():
    result = flicker_case("if_buffer")
    assert result.factor == pytest.approx(2 * F_IDEAL, rel=1e-6)
    assert result.shares()["if_buffer"] == pytest.approx(50.0)


def test_common_mode_generator_keeps_its_value():
    ratios = est.scaling_ratios({"a": 1.0, "tail": 1e-30}, {"a": 2.0, "tail": 1e-35})
    assert ratios == {"a": 0.5, "tail": 1.0}


# Choosing the largest

def test_largest_in_both_orders():
    assert est.largest({"a": 1.0, "b": 3.0}, 1) == [("b", 3.0)]
    assert est.largest({"b": 3.0, "a": 1.0}, 1) == [("b", 3.0)]
    assert est.largest({"a": 5.0, "b": 3.0, "c": 4.0}) == [("a", 5.0), ("c", 4.0), ("b", 3.0)]


def test_shares_follow_the_larger_group_in_both_orders():
    transfer = square()
    for first, second in (("quad", "if_buffer"), ("if_buffer", "quad")):
        contributions, groups = source_only(transfer)
        level = np.mean(source_reference(transfer))
        contributions["g1"], groups["g1"] = np.full(K, 3 * level), first
        contributions["g2"], groups["g2"] = np.full(K, level), second
        shares = est.estimate(PHASES, transfer, contributions, groups, {}).shares()
        assert shares[first] == pytest.approx(60.0)
        assert shares[second] == pytest.approx(20.0)
        assert shares["source"] == pytest.approx(20.0)


def test_figures_names_and_order():
    transfer = square()
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    names = [name for name, _ in est.figures(result, 5.5)]
    assert names == ["nf_dsb_db", "nf_gc_db", "nf_tran_db", "nf_dsb_uncorrected_db", "gc_db", "gain_tran_db",
                     "share_source_pct"]
    assert dict(est.figures(result, 5.5))["gc_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=1e-3)


def test_noise_figure_takes_the_smaller_gain_in_both_orders():
    transfer = square()
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    gc_db = result.gain_db

    # transient gain 2 dB under Gc: the noise is referred to the transient gain
    lower = dict(est.figures(result, gc_db - 2))
    assert lower["nf_gc_db"] == pytest.approx(result.nf_db)
    assert lower["nf_tran_db"] == pytest.approx(result.nf_db + 2, abs=1e-9)
    assert lower["nf_dsb_db"] == pytest.approx(lower["nf_tran_db"])

    # transient gain 2 dB over Gc: Gc stands
    higher = dict(est.figures(result, gc_db + 2))
    assert higher["nf_tran_db"] == pytest.approx(result.nf_db - 2, abs=1e-9)
    assert higher["nf_dsb_db"] == pytest.approx(result.nf_db)


def test_noise_figure_at_the_frozen_gain_is_unchanged():
    transfer = 3 * square()
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    assert est.factor_at_gain(result, result.gain_db) == pytest.approx(result.factor, rel=1e-12)
    # half the gain is four times the factor, not twice
    assert est.factor_at_gain(result, result.gain_db - 20 * math.log10(2)) == pytest.approx(4 * result.factor)


@pytest.mark.parametrize("gain_db", [math.nan, math.inf, -math.inf])
def test_garbled_transient_gain_fails(gain_db):
    transfer = square()
    contributions, groups = source_only(transfer)
    result = est.estimate(PHASES, transfer, contributions, groups, {})
    with pytest.raises(est.EstimateError, match="reference gain"):
        est.figures(result, gain_db)


# Bad input

def good_input():
    transfer = square()
    contributions, groups = source_only(transfer)
    contributions["gate"] = source_reference(transfer)
    groups["gate"] = "rf_input"
    return [PHASES, transfer, contributions, groups, {"gate": 0.01}]


def test_good_input_runs():
    assert est.estimate(*good_input()).factor > 1


@pytest.mark.parametrize("change, message", [
    (lambda args: args[1].__setitem__(3, np.nan), "transfer is not finite at phase index 3"),
    (lambda args: args[2]["gate"].__setitem__(7, np.nan), "noise of gate is not finite at phase index 7"),
    (lambda args: args[2]["gate"].__setitem__(7, -1e-20), "noise of gate is negative"),
    (lambda args: args.__setitem__(0, np.arange(K) / (2 * K)), "do not cover one LO period"),
    (lambda args: args.__setitem__(0, np.arange(K + 1) / K), "do not cover one LO period"),
    (lambda args: args.__setitem__(0, np.arange(32) / 32), "at least 64"),
    (lambda args: args.__setitem__(1, args[1][:-1]), "transfer has 255 phases"),
    (lambda args: args.__setitem__(1, np.zeros(K)), "transfer is zero"),
    (lambda args: args[4].clear(), "gate (rf_input) is missing from the scaling table"),
    (lambda args: args[3].__setitem__("gate", "lo_buffer"), "gate has no known group"),
    (lambda args: args[2].clear(), "no noise contributions"),
    (lambda args: [args[2].pop(name) for name in list(args[2]) if "rrf" in name], "source resistors are missing"),
    (lambda args: args[2].__setitem__("gate", args[2]["gate"][:10]), "noise of gate has 10 phases"),
])
def test_bad_input_fails_with_a_clear_message(change, message):
    args = good_input()
    change(args)
    with pytest.raises(est.EstimateError, match=message.replace("(", r"\(").replace(")", r"\)")):
        est.estimate(*args)


def test_bad_scaling_input():
    with pytest.raises(est.EstimateError, match="differ between the two frequencies"):
        est.scaling_ratios({"a": 1.0}, {"b": 1.0})
    with pytest.raises(est.EstimateError, match="no density at 10.7 MHz"):
        est.scaling_ratios({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 0.0})
    with pytest.raises(est.EstimateError, match="density of a at 433.92 MHz is nan"):
        est.scaling_ratios({"a": float("nan")}, {"a": 1.0})
    with pytest.raises(est.EstimateError, match="no generators"):
        est.scaling_ratios({}, {})


# ngspice raw files, made from tests/cases/divider.sp at test time

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    done = subprocess.run(["ngspice", "-b", str(CASES / "divider.sp")], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    noise, ac = folder / "noise.raw", folder / "ac.raw"
    assert noise.is_file() and ac.is_file(), "ngspice wrote no raw file for the divider"
    return noise, ac


def _second_value_of(text, name):
    """Line index of the value of vector name in the second plot of an ASCII raw file."""
    lines = text.splitlines()
    plot_starts = [i for i, line in enumerate(lines) if line.startswith("Title:")]
    second = plot_starts[1]
    names = []
    for line in lines[second:]:
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            names.append(fields[1])
        if line.startswith("Values:"):
            values_at = lines.index(line, second)
            break
    return values_at + 1 + names.index(name)


def test_raw_divider_known_answer(divider_raw):
    noise, ac_file = divider_raw
    plots = est.read_raw(noise)
    assert len(plots) == 2
    densities = nf.generators(plots[0], "divider")
    assert sorted(densities) == ["onoise_rload_1overf", "onoise_rload_thermal",
                                 "onoise_rrf_n_1overf", "onoise_rrf_n_thermal",
                                 "onoise_rrf_p_1overf", "onoise_rrf_p_thermal"]
    # 100 ohm source halves held at T0 across a 100 ohm load: one third of each EMF reaches it.
    for side in "pn":
        assert densities[f"onoise_rrf_{side}_thermal"][0] == pytest.approx(KT4 * 100 / 9, rel=1e-6)
    ac = est.read_raw(ac_file)
    transfer = ac[0]["v(if_p)"][0] - ac[0]["v(if_n)"][0]
    assert transfer == pytest.approx(1 / 3, rel=1e-9)


def test_raw_garbled_files_fail(divider_raw, tmp_path):
    text = divider_raw[0].read_text()
    lines = text.splitlines(keepends=True)

    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[:-6]))
    with pytest.raises(est.EstimateError, match="cut off"):
        est.read_raw(cut)

    garbled = list(lines)
    index = _second_value_of(text, "onoise_rload")
    garbled[index] = "\tnan\n"
    nan = tmp_path / "nan.raw"
    nan.write_text("".join(garbled))
    with pytest.raises(est.EstimateError, match="onoise_rload is not finite"):
        est.read_raw(nan)

    with pytest.raises(est.EstimateError, match="cannot read"):
        est.read_raw(CASES / "absent.raw")


def test_raw_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(est.EstimateError, match="is empty"):
        est.read_raw(empty)


def test_generator_groups():
    instances = [("xrf", [], "rf_input"), ("xgm", [], "gm_pair"), ("xbuf", [], "if_buffer")]
    assert nf.group_of("onoise_r.xdut.xrf.xr1.rbody_thermal", instances) == "rf_input"
    assert nf.group_of("onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8.id", instances) == "gm_pair"
    assert nf.group_of("onoise_rrf_n_thermal", instances) == "source"
    with pytest.raises(nf.BenchError, match="belongs to no block"):
        nf.group_of("onoise_rload_thermal", instances)
    with pytest.raises(nf.BenchError, match="no instance"):
        nf.group_of("onoise.m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8.id", instances)


def test_bench_without_signoff_exits_non_zero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "nf.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER names no file" in done.stderr
