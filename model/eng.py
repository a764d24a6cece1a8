from typing import NamedTuple

import numpy as np
from scipy import signal as scipy_signal

SEED = 20261224
RATE = 100e3  # Hz, 50 samples a period at the 2 kHz spike peak
DURATION = 50e-3  # s
SETTLE = 10e-3  # s, five time constants of the 80 Hz high-pass, and two whole mains periods remain

# AMPLITUDES AT THE STAGE INPUT
LNA_GAIN = 100  # 40 dB assumed for the low-noise amplifier ahead of the stage
BURST_PP = 3e-3  # V; 30 uVpp multi-unit bursts at a tripolar cuff electrode, times LNA_GAIN
MAINS_PP = 4e-3  # V; 40 uVpp of 50 Hz left over by the tripolar cuff's differential pickup, times LNA_GAIN
DRIFT_SLOPE = 40e-3  # V/s; 0.4 mV/s creep of the electrode offset, times LNA_GAIN, 2 mV over the record
MAINS_HZ = 50.0

# BURST SHAPE
# The band edges follow the cuff's ENG spectrum. Below 500 Hz a cuff records mostly muscle activity, and the
# single-fibre spectrum peaks between 1 and 3 kHz, so 500 Hz to 5 kHz keeps the nerve's share.
ENG_BAND = (500.0, 5000.0)  # Hz
BURST_COUNT = 4
FIRST_BURST = 12e-3  # s, after SETTLE so every burst lies in the compared window
BURST_SPACING = 9e-3  # s
BURST_JITTER = 1e-3  # s
BURST_LENGTH = (5e-3, 7e-3)  # s
SPIKES_PER_BURST = 40  # mean of a Poisson count
SPIKE_PEAK_HZ = (1000.0, 3000.0)
SPIKE_SPREAD = 0.5  # sigma of the log-normal spike amplitude


class Record(NamedTuple):
    times: np.ndarray
    burst: np.ndarray
    mains: np.ndarray
    drift: np.ndarray
    total: np.ndarray


def spike(times, peak_hz):
    """Triphasic fibre potential as a cuff sees it, the Ricker wavelet.

    s(t) = (1 - 2 (pi fp t)^2) exp(-(pi fp t)^2), with fp the frequency at which its spectrum peaks. It is the
    negative second derivative of a Gaussian, which is the shape of the second spatial difference that a
    tripolar cuff takes of a passing action potential.
    """
    phase = (np.pi * peak_hz * times) ** 2
    return (1 - 2 * phase) * np.exp(-phase)


def burst_train(times, generator):
    """Multi-unit bursts, band-limited to ENG_BAND and scaled to BURST_PP.

    Each burst has a Poisson number of spikes (mean SPIKES_PER_BURST). A spike's time within a burst of length
    L starting at t0 is t0 + L b, with b drawn from Beta(2, 2), whose density 6 b (1 - b) gives a smooth rise
    and fall of the firing rate. Every spike has its own peak frequency, uniform in SPIKE_PEAK_HZ (fibres of
    different conduction velocity), and a log-normal amplitude. The sum goes through a second-order Butterworth
    band-pass on ENG_BAND forward and backward, so the bursts keep their timing.
    """
    train = np.zeros_like(times)
    for index in range(BURST_COUNT):
        start = FIRST_BURST + index * BURST_SPACING + generator.uniform(-BURST_JITTER, BURST_JITTER)
        length = generator.uniform(*BURST_LENGTH)
        count = generator.poisson(SPIKES_PER_BURST)
        for _ in range(count):
            centre = start + length * generator.beta(2, 2)
            peak_hz = generator.uniform(*SPIKE_PEAK_HZ)
            amplitude = generator.lognormal(0.0, SPIKE_SPREAD)
            train += amplitude * spike(times - centre, peak_hz)

    sections = scipy_signal.butter(2, ENG_BAND, btype="bandpass", fs=RATE, output="sos")
    train = scipy_signal.sosfiltfilt(sections, train)
    return train * BURST_PP / np.ptp(train)


def record(seed=SEED):
    """The synthetic ENG record at the stage input, in volts about VCM.

    total(t) = burst(t) + mains(t) + drift(t), with
    mains(t) = MAINS_PP / 2 sin(2 pi MAINS_HZ t) and drift(t) = DRIFT_SLOPE t.
    Every component starts at zero, so the operating point sees the source at VCM. The electrode drift has a
    period of many seconds, so 50 ms of it is a ramp.
    """
    generator = np.random.default_rng(seed)
    times = np.arange(round(DURATION * RATE)) / RATE
    burst = burst_train(times, generator)
    mains = MAINS_PP / 2 * np.sin(2 * np.pi * MAINS_HZ * times)
    drift = DRIFT_SLOPE * times
    return Record(times, burst, mains, drift, burst + mains + drift)


def filtered(times, signal, response, padding=4):
    """The stage's output for a record, from a linear model of its complex gain.

    y(t) = H(0) x(0) + IFFT[H(f) FFT[x - x(0)]], with H = response(f) in V/V. The input is taken as held at its
    first value x(0) before the record starts, which is the operating point a transient starts from.
    The FFT runs over at least padding times the record. After the record, x - x(0) holds its last value for
    one record and then falls to zero along a raised cosine over another, so neither the drift's ramp nor the
    record's end leaves a step whose ringing would reach back into the record. The rest is zero, and the
    circular convolution is a linear one as long as the response's impulse response has died out within it
    (at least 100 ms at padding 4, against the 2 ms of an 80 Hz high-pass).
    """
    times = np.asarray(times, dtype=float)
    signal = np.asarray(signal, dtype=float)
    step = times[1] - times[0]
    if not np.allclose(np.diff(times), step, rtol=1e-6, atol=0):
        raise ValueError("filtered needs evenly spaced samples")
    if padding < 4:
        raise ValueError("filtered needs a padding of at least 4 records")

    count = len(signal)
    start = signal[0]
    length = 1 << int(np.ceil(np.log2(padding * count)))
    extended = np.zeros(length)
    extended[:count] = signal - start
    extended[count:2 * count] = extended[count - 1]
    extended[2 * count:3 * count] = extended[count - 1] * 0.5 * (1 + np.cos(np.pi * np.arange(count) / count))

    spectrum = np.fft.rfft(extended)
    frequencies = np.fft.rfftfreq(length, step)
    gain = np.asarray(response(frequencies), dtype=complex)
    output = np.fft.irfft(gain * spectrum, n=length)[:count]
    return output + np.real(complex(response(0.0))) * start


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def burst_figures(response, seed=SEED, settle=SETTLE):
    """The model's gain on the bursts and its rejection of the mains and of the drift, in dB.

    Every component is filtered alone, and each gain is rms(output) / rms(input) over the record from settle
    on (40 ms, two whole mains periods).
    burst_gain_db = 20 log10 of the burst's gain.
    mains_rejection_db = burst_gain_db - 20 log10 of the mains' gain.
    drift_rejection_db = burst_gain_db - 20 log10 of the drift's gain, the drift's input being its change
    since the record started (the ramp DRIFT_SLOPE t), because the operating point absorbs the electrode's
    standing offset.
    A stage that passes everything alike rejects nothing (0 dB).
    """
    parts = record(seed)
    window = parts.times >= settle

    def gain_db(component):
        output = filtered(parts.times, component, response)
        return 20 * np.log10(rms(output[window]) / rms(component[window]))

    burst_gain = gain_db(parts.burst)
    return {
        "burst_gain_db": burst_gain,
        "mains_rejection_db": burst_gain - gain_db(parts.mains),
        "drift_rejection_db": burst_gain - gain_db(parts.drift),
    }


def write_pwl(path, times, signal, seed=SEED, writer="model/eng.py", name="VSIG", plus="sig", minus="vcms"):
    """Writes the record as one PWL voltage source for an ngspice include, its dc value the record's first."""
    lines = [
        f"* written by {writer} from the synthetic ENG record of model/eng.py, seed {seed}",
        f"{name} {plus} {minus} dc {signal[0]:.6e} pwl(",
    ]
    lines += [f"+ {time:.9e} {value:.6e}" for time, value in zip(times, signal)]
    lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stand_in_response(frequency):
    """First-order stand-in for the stage, 20 dB with poles at 80 Hz and 7.5 kHz. It is not the stage's model."""
    frequency = np.asarray(frequency, dtype=float)
    return 10 * (1j * frequency / 80) / (1 + 1j * frequency / 80) / (1 + 1j * frequency / 7500)
