import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, equations, mismatch, rawfile  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# RC BAND-PASS WITH A KNOWN CORNER

def band_pass(frequency, f_low, f_high):
    """RC high-pass at f_low times RC low-pass at f_high."""
    s = 1j * np.asarray(frequency)
    return (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def exact_corner(f_low, f_high):
    """Where the band-pass falls 3 dB below its own 1 kHz value, solved to machine precision."""
    level = abs(band_pass(1000.0, f_low, f_high)) / math.sqrt(2)
    return brentq(lambda frequency: abs(band_pass(frequency, f_low, f_high)) - level, 1.0, 1000.0, xtol=1e-12)


def sampled(f_low, f_high):
    frequency = np.logspace(0, 5, 251)  # 50 points a decade, as the response bench sweeps
    return frequency, np.abs(band_pass(frequency, f_low, f_high))


def test_corner_matches_a_known_rc_band_pass():
    frequency, magnitude = sampled(80.0, 7500.0)
    assert equations.corner(frequency, magnitude) == pytest.approx(exact_corner(80.0, 7500.0), rel=2e-3)


def test_corner_of_twice_the_rc_is_half():
    frequency, magnitude = sampled(80.0, 7500.0)
    once = equations.corner(frequency, magnitude)
    frequency, magnitude = sampled(40.0, 7500.0)
    twice = equations.corner(frequency, magnitude)
    assert twice == pytest.approx(exact_corner(40.0, 7500.0), rel=2e-3)
    assert twice / once == pytest.approx(0.5, rel=5e-3)


def test_corner_needs_a_rise_below_the_reference():
    frequency = np.logspace(0, 5, 251)
    with pytest.raises(ValueError):
        equations.corner(frequency, np.ones_like(frequency))


def test_model_corner_counts_the_high_pass_loss_at_1khz():
    # With the low-pass far away, the corner is exactly where |H_hp(f)| = |H_hp(1 kHz)| / sqrt(2).
    r_eq, c_x = 1 / (2 * math.pi * 320.0 * 20e-12), 20e-12
    predicted = equations.model_corner(r_eq, c_x, c_x, 1.0, 1e12)
    assert predicted == pytest.approx(exact_corner(320.0, 1e12), rel=1e-3)
    assert predicted < 0.95 * 320.0


# YIELD COUNTER

@pytest.mark.parametrize("values", [(55, 100), (100, 55), (170, 100), (100, 170)])
def test_share_inside_counts_both_bounds_and_every_value(values):
    assert equations.share_inside(values) == 0.5


def test_share_inside_of_nothing_fails():
    with pytest.raises(ValueError):
        equations.share_inside([])


def test_normal_share_is_half_at_a_bound():
    assert equations.normal_share(160.0, 5.0) == pytest.approx(0.5, abs=1e-9)
    assert equations.normal_share(60.0, 5.0) == pytest.approx(0.5, abs=1e-9)


# AGREEMENT

@pytest.mark.parametrize("predicted", [90.0, 110.0])
def test_fc_error_is_the_absolute_percentage(predicted):
    assert equations.fc_error_pct(predicted, 100.0) == 10.0


# EQUATIONS

def test_g_is_the_weak_inversion_ratio():
    assert equations.g(1e-6) == pytest.approx(1.0, rel=1e-6)
    assert equations.g(1.29) == pytest.approx((1 - math.exp(-1.29)) / 1.29, rel=1e-12)


def test_law_correction_turns_the_ideal_resistor_into_the_measured_one():
    units, r_ref, current, x, conductance = 4, 160e3, 1.69e-9, 1.29, 83.5e-9
    voltage = x * 0.0267
    copy_ratio = voltage / (current * r_ref)
    ideal = equations.r_eq_ideal(units, copy_ratio, r_ref, x)
    law = equations.law_correction(conductance, current, voltage, x)
    assert ideal * law == pytest.approx(2 * units / conductance, rel=1e-12)


def test_loop_sensitivity_is_the_derivative_of_u_t_one_minus_e_minus_x():
    ut, x, step = 0.0267, 1.29, 1e-7

    def log_r(offset):
        return math.log(ut * (1 - math.exp(-(x * ut + offset) / ut)))

    derivative = (log_r(step) - log_r(-step)) / (2 * step)
    assert equations.loop_sensitivity(x, ut) == pytest.approx(derivative, rel=1e-6)


# MISMATCH

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=1 method=gear
"""


def test_mismatch_header_swaps_every_section_and_sets_the_seed():
    swapped = bench.mismatch_header(HEADER, 1007)
    assert "mos_tt_mismatch" in swapped and "res_typ_mismatch" in swapped and "cap_typ_mismatch" in swapped
    assert swapped.count("_mismatch") == 4 and "seed=1007" in swapped and "hbt_typ\n" in swapped


def test_mismatch_header_without_a_section_fails():
    with pytest.raises(bench.SimulationError):
        bench.mismatch_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), 1007)


def test_pelgrom_groups_follow_the_schematic():
    coefficients = {"nmos": (3.9e-3, 0.0), "pmos": (2.2e-3, 0.0)}
    found = mismatch.devices(ROOT / "cells" / "hp_core.spice")
    replica = mismatch.sigma_vt(coefficients, mismatch.group(found, mismatch.REPLICA))
    pair = mismatch.sigma_vt(coefficients, mismatch.group(found, mismatch.PAIR))
    assert replica == pytest.approx(2.2e-3 / math.sqrt(80))
    assert pair == pytest.approx(2.2e-3 / math.sqrt(40))
    assert mismatch.loop_offset(coefficients, ROOT / "cells" / "loop_ota.spice") == pytest.approx(0.375e-3, rel=0.01)


# RAW FILES AS THE MODEL READS THEM

def test_truncated_raw_file_fails_in_the_model(tmp_path):
    whole = (CASES / "rc_binary.rawdata").read_bytes()
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "blocks.raw").write_bytes(whole[: len(whole) - 100])
    with pytest.raises(rawfile.RawFileError):
        bench.read(folder, "blocks.raw")
