import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_top

CASE = ROOT / "tests" / "cases" / "noise_shares.txt"


def test_device_totals_only():
    shares = noise_top.device_shares(CASE.read_text().splitlines())
    assert set(shares) == {"xdut.xcore.xch.xmaa", "xdut.xcore.xch.xmab", "xdut.xbuf.xm1a", "xdut.xgain.xrg"}
    assert shares["xdut.xcore.xch.xmab"] == pytest.approx(16e-12)


def test_blocks_add_in_power():
    blocks = noise_top.block_shares(noise_top.device_shares(CASE.read_text().splitlines()))
    assert blocks["core"] ** 0.5 == pytest.approx(5e-6, rel=1e-9)
    assert blocks["gain"] ** 0.5 == pytest.approx(2e-6, rel=1e-9)
    assert blocks["buffer"] ** 0.5 == pytest.approx(1e-6, rel=1e-9)


def test_order_does_not_matter():
    lines = CASE.read_text().splitlines()
    forward = noise_top.block_shares(noise_top.device_shares(lines))
    backward = noise_top.block_shares(noise_top.device_shares(lines[::-1]))
    assert forward == backward


def run_post(tmp_path, text):
    (tmp_path / "noise_shares.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_top.py")],
                          env=env, capture_output=True, text=True)


def test_listing_prints_blocks(tmp_path):
    result = run_post(tmp_path, CASE.read_text())
    assert result.returncode == 0
    assert "noise_core_uvrms = 5" in result.stdout


def test_garbled_listing_fails(tmp_path):
    result = run_post(tmp_path, "inoise_total_n.xdut.xcore.xch.xmaa = \nnothing here\n")
    assert result.returncode != 0


def test_one_garbled_share_fails():
    lines = CASE.read_text().splitlines()
    lines[2] = "inoise_total_n.xdut.xcore.xch.xmab.nsg13_lv_pmos = 4.0e-0x6"
    with pytest.raises(ValueError):
        noise_top.device_shares(lines)


def test_missing_listing_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_top.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_array_instances():
    assert noise_top.block_of("xch0") == "core"
    assert noise_top.block_of("xbias") == "core"
    assert noise_top.block_of("xvcm") == "driver"
    assert noise_top.block_of("xgain0") == "gain"
    assert noise_top.block_of("xbuf12") == "other_channels"
    assert noise_top.block_of("xcore") == "core"
