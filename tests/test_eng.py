import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import eng  # noqa: E402
import eng_run  # noqa: E402

GAIN = 10.0
CORNER_HZ = 80.0


def flat(frequency):
    return GAIN * np.ones_like(np.asarray(frequency, dtype=float))


def high_pass(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return GAIN * (1j * frequency / CORNER_HZ) / (1 + 1j * frequency / CORNER_HZ)


# RECORD

def test_same_seed_same_record():
    first, second = eng.record(), eng.record()
    for name in eng.Record._fields:
        assert np.array_equal(getattr(first, name), getattr(second, name))


def test_other_seed_other_bursts():
    assert not np.allclose(eng.record(1).burst, eng.record(2).burst)


def test_components_add_to_total():
    parts = eng.record()
    assert np.array_equal(parts.total, parts.burst + parts.mains + parts.drift)


def test_amplitudes_and_input_range():
    parts = eng.record()
    assert np.ptp(parts.burst) == pytest.approx(eng.BURST_PP)
    assert np.ptp(parts.mains) == pytest.approx(eng.MAINS_PP, rel=1e-3)
    assert parts.drift[-1] == pytest.approx(eng.DRIFT_SLOPE * parts.times[-1])
    assert np.ptp(parts.total) < 20e-3
    assert abs(parts.total[0]) < 1e-9


def test_bursts_lie_after_settling():
    parts = eng.record()
    early = parts.times < eng.SETTLE
    assert np.max(np.abs(parts.burst[early])) < 1e-3 * eng.BURST_PP


def test_burst_band():
    parts = eng.record()
    spectrum = np.abs(np.fft.rfft(parts.burst)) ** 2
    frequencies = np.fft.rfftfreq(len(parts.burst), 1 / eng.RATE)
    inside = (frequencies >= eng.ENG_BAND[0]) & (frequencies <= eng.ENG_BAND[1])
    assert spectrum[inside].sum() > 0.9 * spectrum.sum()


# MODEL OUTPUT

def test_flat_response_scales_the_record():
    parts = eng.record()
    assert np.allclose(eng.filtered(parts.times, parts.total, flat), GAIN * parts.total, atol=1e-12)


def test_uneven_times_refused():
    times = np.array([0.0, 1e-5, 3e-5, 4e-5])
    with pytest.raises(ValueError):
        eng.filtered(times, np.zeros(4), flat)


def test_sine_reaches_its_steady_state():
    parts = eng.record()
    frequency = 1000.0
    sine = 1e-3 * np.sin(2 * np.pi * frequency * parts.times)
    gain = eng.stand_in_response(frequency)
    expected = 1e-3 * abs(gain) * np.sin(2 * np.pi * frequency * parts.times + np.angle(gain))
    output = eng.filtered(parts.times, sine, eng.stand_in_response)
    window = parts.times >= eng.SETTLE
    assert np.max(np.abs(output[window] - expected[window])) < 2e-3 * np.max(np.abs(expected))


def test_drift_does_not_wrap_onto_the_start():
    # A high-pass answers a ramp starting at zero with G s tau (1 - exp(-t / tau)), which is zero at t = 0.
    parts = eng.record()
    output = eng.filtered(parts.times, parts.drift, high_pass)
    tau = 1 / (2 * np.pi * CORNER_HZ)
    expected = GAIN * eng.DRIFT_SLOPE * tau * (1 - np.exp(-parts.times / tau))
    assert abs(output[0]) < 1e-3 * expected[-1]
    assert np.max(np.abs(output - expected)) < 0.01 * expected[-1]


# FIGURES

def test_flat_response_figures():
    figures = eng.burst_figures(flat)
    assert figures["burst_gain_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["mains_rejection_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["drift_rejection_db"] == pytest.approx(0.0, abs=1e-9)


def test_high_pass_rejection():
    figures = eng.burst_figures(high_pass)
    assert figures["burst_gain_db"] == pytest.approx(20.0, abs=0.2)

    mains_gain_db = 20 * np.log10(abs(high_pass(eng.MAINS_HZ)))
    assert figures["mains_rejection_db"] == pytest.approx(figures["burst_gain_db"] - mains_gain_db, abs=0.05)

    # the ramp's output settles to G s tau, against its own rms over the window
    parts = eng.record()
    window = parts.times >= eng.SETTLE
    tau = 1 / (2 * np.pi * CORNER_HZ)
    drift_gain_db = 20 * np.log10(GAIN * tau / eng.rms(parts.times[window]))
    assert figures["drift_rejection_db"] == pytest.approx(figures["burst_gain_db"] - drift_gain_db, abs=0.05)
    assert figures["drift_rejection_db"] > 20


# PWL AND COMPARISON

def test_pwl_include(tmp_path):
    parts = eng.record()
    path = tmp_path / "eng_input.inc"
    eng.write_pwl(path, parts.times, parts.total, writer="benches/eng_run.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* written by benches/eng_run.py")
    assert lines[1].startswith("VSIG sig vcms dc ")
    assert lines[1].endswith("pwl(")
    assert lines[-1] == "+ )"
    points = np.array([[float(field) for field in line[1:].split()] for line in lines[2:-1]])
    assert np.allclose(points[:, 0], parts.times, rtol=1e-8, atol=0)
    assert np.allclose(points[:, 1], parts.total, rtol=1e-6, atol=1e-12)
    assert np.all(np.diff(points[:, 0]) > 0)


def test_relative_error():
    times = np.arange(1000) / eng.RATE
    transistors = np.sin(2 * np.pi * 1000 * times)
    window = times >= 0
    assert eng_run.relative_error(transistors, transistors, window) == 0
    assert eng_run.relative_error(1.1 * transistors, transistors, window) == pytest.approx(0.1)
