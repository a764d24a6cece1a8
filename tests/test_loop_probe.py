import math
import re
import shutil

import numpy as np
import pytest

from bench_control import bench_deck, control_block, run_figures

BENCHES = ["loop_pm", "buffer_pm", "gain_pm"]

GAIN = 1000.0
POLE_1 = 10.0
POLE_2 = 20e3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def loop_gain(gain, frequency):
    return gain / ((1 + 1j * frequency / POLE_1) * (1 + 1j * frequency / POLE_2))


def expected_margin(gain):
    frequency = np.logspace(0, 7, 200001)
    loop = loop_gain(gain, frequency)
    crossing = np.argmax(np.abs(loop) < 1)
    return frequency[crossing], 180 + math.degrees(np.angle(loop[crossing]))


def sweep_start(deck):
    match = re.search(r"^\s*ac dec 50 (\S+) \S+$", deck, re.M)
    assert match, "no ac sweep in the bench"
    return float(match.group(1))


def probe_nodes(deck):
    match = re.search(r"^VPROBE (\S+) (\S+) dc 0 ac \{vprobe\}$", deck, re.M)
    assert match, "no probe in the bench"
    return match.group(1), match.group(2)


def known_loop(bench, gain, tmp_path, imbalance=0.0, reference=0.03):
    """The bench's own probe and control block around an inverting two-pole loop of known return ratio."""
    deck = bench_deck(bench)
    receiving, driving = probe_nodes(deck)
    netlist = f"""known loop through the {bench} probe
.param vprobe=1 iprobe=0
EAMP first 0 {receiving} 0 {-gain}
RPOLE1 first second 1k
CPOLE1 second 0 {1 / (2 * math.pi * 1e3 * POLE_1)}
EBUF third 0 second 0 1
RPOLE2 third {driving} 1k
CPOLE2 {driving} 0 {1 / (2 * math.pi * 1e3 * POLE_2)}
CIN {receiving} 0 1p
VCOMMON vcm 0 {0.5 + reference}
VREPLICA vd 0 0.5
VREFERENCE vr 0 {0.5 + imbalance}
VHIGHPASS x vcm dc 0
VPROBE {receiving} {driving} dc 0 ac {{vprobe}}
IPROBE 0 {receiving} dc 0 ac {{iprobe}}
.option keepopinfo
{control_block(deck)}
.end
"""
    return run_figures(tmp_path, bench, netlist, timeout=120)


@pytest.mark.parametrize("bench", BENCHES)
def test_known_margin(bench, tmp_path):
    returncode, figures = known_loop(bench, GAIN, tmp_path)
    crossing, margin = expected_margin(GAIN)
    assert returncode == 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=0.02)
    start = sweep_start(bench_deck(bench))
    assert figures["loop_start_db"] == pytest.approx(20 * math.log10(abs(loop_gain(GAIN, start))), abs=0.1)


@pytest.mark.parametrize("bench", BENCHES)
def test_doubled_gain_is_seen(bench, tmp_path):
    _, figures = known_loop(bench, 2 * GAIN, tmp_path)
    crossing, margin = expected_margin(GAIN)
    assert figures["ugb_hz"] > 1.5 * crossing
    assert figures["pm_deg"] < margin - 5


@pytest.mark.parametrize("bench", BENCHES)
def test_no_crossing_fails(bench, tmp_path):
    returncode, figures = known_loop(bench, 0.5, tmp_path)
    assert returncode != 0 or "pm_deg" not in figures


@pytest.mark.parametrize("bench", BENCHES)
def test_unbalanced_loop_fails(bench, tmp_path):
    returncode, figures = known_loop(bench, GAIN, tmp_path, imbalance=0.02)
    assert returncode != 0
    assert "pm_deg" not in figures


@pytest.mark.parametrize("bench", BENCHES)
def test_reference_down_fails(bench, tmp_path):
    # a transient op that never started leaves VD, VR and VCM together
    returncode, figures = known_loop(bench, GAIN, tmp_path, reference=0.0)
    assert returncode != 0
    assert "pm_deg" not in figures
