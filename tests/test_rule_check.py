import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402

SCRIPT = ROOT / "layout" / "rule_check.py"
TOP = rule_layouts.TOP


def check(gds, top=TOP, pdk_root=None):
    env = dict(os.environ)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds), top], capture_output=True, text=True,
                         env=env, timeout=120)
    figures = dict(line.split(" = ", 1) for line in run.stdout.splitlines())
    return run, figures


def number(figures, name):
    return float(figures[name])


def place(figures, name):
    return [float(value) for value in figures[name].split()]


# MEASURED FIGURES

def test_passing_layout(tmp_path):
    run, figures = check(rule_layouts.passing(tmp_path / "pass.gds"))
    assert run.returncode == 0, run.stdout + run.stderr

    assert figures["lu_b"] == "PASS"
    assert number(figures, "lu_b_worst_um") == pytest.approx(16.643, abs=0.02)
    assert place(figures, "lu_b_worst_at_um") == pytest.approx([15.0, 10.0], abs=0.01)

    assert number(figures, "m1_e_min_space_um") == pytest.approx(0.25, abs=0.001)
    assert number(figures, "m2_e_min_space_um") == pytest.approx(0.24, abs=0.001)
    assert number(figures, "m3_f_min_space_um") == pytest.approx(0.60, abs=0.001)
    assert number(figures, "tm2_br_min_space_um") == pytest.approx(5.0, abs=0.001)
    assert not [name for name, value in figures.items() if value.startswith("FAIL")]


def test_each_rule_missed(tmp_path):
    run, figures = check(rule_layouts.missing(tmp_path / "miss.gds"))
    assert run.returncode == 1, run.stdout + run.stderr

    assert figures["lu_b"] == "FAIL"
    assert number(figures, "lu_b_worst_um") == pytest.approx(22.672, abs=0.02)
    assert number(figures, "lu_b_ties") == 1

    expected = {"m1_e": 0.19, "m2_f": 0.50, "m3_e": 0.23, "m4_e": 0.22, "m5_e": 0.23}
    for name, space in expected.items():
        assert figures[name] == "FAIL"
        assert number(figures, f"{name}_min_space_um") == pytest.approx(space, abs=0.001)
    assert figures["m2_e"].startswith("PASS")

    assert figures["tm2_br"].startswith("NONE")
    assert number(figures, "tm2_br_wide_lines") == 0


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_of_two_misses(tmp_path, larger_first):
    run, figures = check(rule_layouts.two_misses(tmp_path / "two.gds", larger_first))
    assert run.returncode == 1, run.stdout + run.stderr
    slot = 0 if larger_first else 100

    assert number(figures, "lu_b_worst_um") == pytest.approx(rule_layouts.LARGER_LU_B_UM, abs=0.01)
    assert place(figures, "lu_b_worst_at_um")[0] == pytest.approx(slot + 1 + rule_layouts.LARGER_LU_B_UM,
                                                                  abs=0.01)

    assert number(figures, "m1_e_min_space_um") == pytest.approx(rule_layouts.LARGER_M1_GAP_UM, abs=0.001)
    assert place(figures, "m1_e_at_um")[0] == pytest.approx(slot + 1.09, abs=0.001)


# INPUTS THAT CANNOT BE READ

def test_truncated_gds_fails(tmp_path):
    gds = rule_layouts.passing(tmp_path / "cut.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    run, figures = check(gds)
    assert run.returncode == 2
    assert "cannot read" in run.stderr
    assert "lu_b" not in figures


def test_missing_top_cell_fails(tmp_path):
    run, figures = check(rule_layouts.passing(tmp_path / "pass.gds"), top="hp_core")
    assert run.returncode == 2
    assert "no cell hp_core" in run.stderr
    assert not figures


def test_missing_kit_fails(tmp_path):
    run, figures = check(rule_layouts.passing(tmp_path / "pass.gds"), pdk_root=tmp_path / "nokit")
    assert run.returncode == 2
    assert not figures
