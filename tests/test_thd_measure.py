import shutil

import pytest

from bench_control import bench_deck, control_block, run_figures

GAIN = 10.0
AMPLITUDE = 0.01  # at IN, for 0.1 V of fundamental out

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measure(tmp_path, law, imbalance=0.0, reference=0.03):
    """The thd bench's own control block on a memoryless stage out = law(v(in))."""
    netlist = f"""known distortion through the thd measurement
VSIG sig 0 dc 0 ac 1 sin(0 10m 200)
RSIG sig in 10k
BSTAGE out 0 v = {law}
RLOAD out 0 1meg
VCOMMON vcm 0 {0.5 + reference}
VSUPPLY vdd 0 1.2
.subckt replica_loop
VD vd 0 0.5
VR vr 0 {0.5 + imbalance}
VHIGHPASS x 0 {0.5 + reference}
VCONTROL vctl 0 0.3
.ends
XDUT replica_loop
.option keepopinfo
{control_block(bench_deck("thd"))}
.end
"""
    return run_figures(tmp_path, "thd", netlist, timeout=300)


def test_third_harmonic(tmp_path):
    # out = a x + b x^3 has a third harmonic of b A^3 / 4 over a fundamental of a A + 3 b A^3 / 4
    cubic = 4 * 0.01 * GAIN / AMPLITUDE ** 2
    third = cubic * AMPLITUDE ** 3 / 4
    fundamental = GAIN * AMPLITUDE + 3 * third
    # The cube is written out because ngspice evaluates x^3 of a negative x as |x|^3.
    returncode, figures = measure(tmp_path, f"{GAIN}*v(in) + {cubic}*v(in)*v(in)*v(in)")
    assert returncode == 0
    assert figures["thd_pct"] == pytest.approx(100 * third / fundamental, rel=0.02)
    assert figures["vout_pp_mv"] == pytest.approx(2000 * fundamental, rel=0.02)


def test_second_harmonic(tmp_path):
    square = 2 * 0.005 * GAIN / AMPLITUDE
    returncode, figures = measure(tmp_path, f"{GAIN}*v(in) + {square}*v(in)^2")
    assert returncode == 0
    assert figures["thd_pct"] == pytest.approx(0.5, rel=0.02)


def test_clean_stage_reads_near_zero(tmp_path):
    returncode, figures = measure(tmp_path, f"{GAIN}*v(in)")
    assert returncode == 0
    assert figures["thd_pct"] < 0.01


def test_unbalanced_loop_fails(tmp_path):
    returncode, figures = measure(tmp_path, f"{GAIN}*v(in)", imbalance=0.02)
    assert returncode != 0
    assert "thd_pct" not in figures


def test_reference_down_fails(tmp_path):
    returncode, figures = measure(tmp_path, f"{GAIN}*v(in)", reference=0.0)
    assert returncode != 0
    assert "thd_pct" not in figures
