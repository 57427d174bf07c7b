# ==============================================================================
# test_ota_noise.py
# Input noise estimate against ngspice, and its checks
# ==============================================================================
import dataclasses
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "ota"))

import noise
import size
from noise import (ENTRY, NoiseError, channel_psd, compare, first_stage_nv, input_noise,
                   noise_parameters, read_noise, vdseff, worst)


@pytest.fixture(scope="module")
def tt_27():
    budget = size.load_budget()
    condition, devices, nodes, est, result = noise.at_condition(budget, "tt", 27)
    return budget, condition, devices, nodes, est, result


def scaled_gm(bias, factor):
    return dataclasses.replace(bias, point=dataclasses.replace(bias.point,
                                                               gm=factor * bias.point.gm))


# ------------------------------------------------------------------------------
# The simulation at tt 27 C
# ------------------------------------------------------------------------------

def test_tt_27_agrees_with_the_simulation(tt_27, tmp_path):
    budget = tt_27[0]
    total_nv, parts, result = noise.simulate(budget, "tt", 27, tmp_path)
    error_pct, miss = compare(first_stage_nv(result), total_nv)
    assert miss is None, miss
    assert abs(error_pct) <= noise.TOLERANCE_PCT

    # each large part on its own, so that a wrong referral of one device cannot hide
    for name in ("m2", "m3", "m6"):
        assert result["psd"][name] == pytest.approx(parts[name]["channel"], rel=0.15), name
    total = (total_nv * 1e-9) ** 2
    assert sum(part["flicker"] for part in parts.values()) < 0.1 * total
    assert sum(parts["m1"].values()) < 1e-6 * total


# ------------------------------------------------------------------------------
# The estimate
# ------------------------------------------------------------------------------

def test_shares_add_up(tt_27):
    result = tt_27[5]
    assert sum(result["share"].values()) == pytest.approx(1.0)
    assert (1e9 * math.sqrt(sum(result["psd"].values()))) == pytest.approx(result["vn_nv"])
    assert first_stage_nv(result) < result["vn_nv"]


def test_doubled_gm_raises_that_share(tt_27):
    _, condition, devices, _, est, result = tt_27
    doubled = dict(devices, m6=scaled_gm(devices["m6"], 2.0))
    moved = input_noise(condition, doubled, est)

    # gm enters squared, against gmb and gds that stay
    spec = condition.spec("m6")
    factor = (channel_psd(spec, doubled["m6"], 27) / channel_psd(spec, devices["m6"], 27))
    assert 2.0 < factor < 4.0
    assert moved["psd"]["m6"] == pytest.approx(factor * result["psd"]["m6"])
    for name in ("m2", "m3", "m4", "m5", "r1", "second"):
        assert moved["psd"][name] == pytest.approx(result["psd"][name])
    share = result["share"]["m6"]
    assert moved["share"]["m6"] == pytest.approx(factor * share / (1 + (factor - 1) * share))


def test_a_missing_device_fails(tt_27):
    _, condition, devices, _, est, _ = tt_27
    for name in ("m2", "m6", "m7"):
        with pytest.raises(NoiseError, match=f"no device {name}"):
            input_noise(condition, {k: v for k, v in devices.items() if k != name}, est)


def test_a_missing_or_garbled_estimate_fails(tt_27):
    _, condition, devices, _, est, _ = tt_27
    with pytest.raises(NoiseError, match="gm1_us"):
        input_noise(condition, devices, {k: v for k, v in est.items() if k != "gm1_us"})
    with pytest.raises(NoiseError, match="fold"):
        input_noise(condition, devices, dict(est, fold=math.nan))


@pytest.mark.parametrize("factor", [math.nan, 0.0, -1.0])
def test_a_garbled_device_fails(tt_27, factor):
    _, condition, devices, _, est, _ = tt_27
    with pytest.raises(NoiseError, match="m3"):
        input_noise(condition, dict(devices, m3=scaled_gm(devices["m3"], factor)), est)


def test_worst_in_both_orders(tt_27):
    result = tt_27[5]
    higher = dict(result, vn_nv=result["vn_nv"] + 0.01)
    rows = [("tt", 27, result), ("ss", 125, higher)]
    assert worst(rows)[:2] == ("ss", 125)
    assert worst(rows[::-1])[:2] == ("ss", 125)
    with pytest.raises(NoiseError):
        worst([])


def test_vdseff_follows_vds_and_vdsat():
    assert vdseff(0.0, 0.1, 0.01) == pytest.approx(0.0, abs=1e-15)
    assert vdseff(1.0, 0.1, 0.01) == pytest.approx(0.1, rel=0.02)
    assert vdseff(0.1, 0.1, 0.01) < 0.1


def test_kit_noise_parameters():
    nfet = noise_parameters("nfet_01v8_lvt", 2.0, 5.0)
    assert (nfet["rnoia"], nfet["rnoib"], nfet["delta"]) == (0.912, 0.26, 0.01)
    native = noise_parameters("nfet_03v3_nvt", 0.5, 10.0)
    assert (native["rnoia"], native["rnoib"]) == (0.89, 0.38)

    # the pfet's bins carry length and width terms in delta
    pfet = noise_parameters("pfet_01v8_lvt", 1.5, 5.0)
    assert (pfet["rnoia"], pfet["rnoib"]) == (0.69, 0.34)
    assert pfet["delta"] == pytest.approx(0.0321, abs=5e-4)

    with pytest.raises(NoiseError, match="no model bin"):
        noise_parameters("nfet_01v8_lvt", 100.0, 5.0)
    with pytest.raises(NoiseError, match="no subcircuit"):
        noise_parameters("nokit_nfet", 1.0, 5.0)


# ------------------------------------------------------------------------------
# The comparison's tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, missed", [(1.151, True), (1.149, False), (0.851, False),
                                           (0.849, True), (1.0, False)])
def test_tolerance(ratio, missed):
    error_pct, miss = compare(10.0 * ratio, 10.0)
    assert error_pct == pytest.approx(100 * (ratio - 1))
    assert (miss is not None) == missed


@pytest.mark.parametrize("estimate, simulated", [(10.0, None), (None, 10.0), (10.0, 0.0),
                                                 (10.0, math.nan), (-1.0, 10.0)])
def test_a_missing_figure_is_a_miss(estimate, simulated):
    assert compare(estimate, simulated)[1] is not None


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def output_text(gain=10.0, density=1e-9, drop=None, extra=""):
    """A run's printout in which every instance and both resistors give `density` at the
    input, channel noise only."""
    names = [f"onoise.m.x{instance}_0.msky130_fd_pr__nfet_01v8_lvt.id" for instance in ENTRY]
    names += ["onoise_r1p_thermal", "onoise_r1n_thermal"]
    names = [name for name in names if name != drop]
    total = density * math.sqrt(len(ENTRY) + 2)
    lines = [f"inoise_spectrum = {total:.9e}", f"onoise_spectrum = {gain * total:.9e}"]
    lines += [f"{name} = {gain * density:.9e}" for name in names]
    return "\n".join(lines) + "\n" + extra


def test_a_clean_run_is_read():
    total_nv, parts = read_noise(output_text())
    assert total_nv == pytest.approx(1e9 * 1e-9 * math.sqrt(len(ENTRY) + 2))
    assert parts["m2"]["channel"] == pytest.approx(2e-18)
    assert parts["r1"]["channel"] == pytest.approx(2e-18)
    assert parts["m1"]["channel"] == pytest.approx(1e-18)


@pytest.mark.parametrize("text, match", [
    (output_text().replace("inoise_spectrum", "inoise"), "inoise_spectrum"),
    (output_text().replace("inoise_spectrum = ", "inoise_spectrum = x"), "not a number"),
    (output_text(drop="onoise_r1n_thermal"), "resistors"),
    (output_text(drop="onoise.m.xm6n_0.msky130_fd_pr__nfet_01v8_lvt.id"), "add to"),
    (output_text(extra="onoise.m.xm9p_0.msky130_fd_pr__nfet_01v8_lvt.id = 1e-9\n"),
     "unknown instance"),
    ("", "inoise_spectrum"),
])
def test_a_garbled_run_fails(text, match):
    with pytest.raises(NoiseError, match=match):
        read_noise(text)


def test_the_deck_draws_every_finger(tt_27):
    budget, condition, _, nodes, _, _ = tt_27
    text = noise.deck(budget, condition, nodes)
    for instance, entry in ENTRY.items():
        count = sum(line.startswith(f"x{instance}_") for line in text.splitlines())
        assert count == budget["device"][entry]["fingers"], instance
    assert "noise v(out1p,out1n) vd lin 1 1e+06 1e+06 1" in text
