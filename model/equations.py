import math

import numpy as np
from scipy.special import ndtr

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15

BAND_LOW_HZ = 60.0  # the specification's high-pass window
BAND_HIGH_HZ = 160.0
REFERENCE_HZ = 1000.0  # the response bench reads f_low 3 dB below the gain here


def thermal_voltage(temp_c):
    """U_T = k T / q, in volts."""
    return BOLTZMANN * (temp_c + CELSIUS) / CHARGE


# PSEUDO-RESISTOR

def g(x):
    """g(x) = (1 - e^-x) / x.

    A weak-inversion channel carries I = I0 (1 - e^-x) at x = V_DS / U_T, so its small-signal resistance at zero
    drain voltage, U_T / I0, is g(x) times its large-signal resistance V_DS / I at x.
    """
    return -math.expm1(-x) / x


def r_eq_ideal(units, copy_ratio, r_ref, x):
    """R_eq = 2 S K Rref g(x).

    The replica of S parallel units carries Ib / K at V_DS = x U_T = Ib Rref, and the resistor is two units in
    series at zero drain voltage.
    """
    return 2 * units * copy_ratio * r_ref * g(x)


def law_correction(replica_conductance, replica_current, replica_voltage, x):
    """kappa_law = (I_rep / (G0 V_rep)) / g(x).

    G0 is the replica's measured conductance at zero drain voltage. The ratio is 1 for a channel in weak
    inversion, and the replica runs near moderate inversion, where the drain law saturates more slowly.
    """
    return replica_current / (replica_conductance * replica_voltage) / g(x)


def gate_offset(follower_offset, tracking_gain, x_offset):
    """dV_GW = dV_fol + (a - 1) V_XM.

    The pair's gate-to-well voltage departs from the replica's by the followers' own offset dV_fol
    (V_GPAIR - V_GREP with both gates' followers on VCM), and by the share of M's offset that the follower
    of gain a does not pass on. M sits halfway between X and VCM, so V_XM is half of X's offset.
    """
    return follower_offset + (tracking_gain - 1) * x_offset / 2


def tracking_correction(gate_to_well_offset, slope):
    """kappa_track = exp(dV_GW / (n U_T)).

    A higher gate-to-well voltage turns the PMOS pair down by e per n U_T, which the replica's gate
    slope gives directly.
    """
    return math.exp(gate_to_well_offset / slope)


# RESPONSE

def high_pass(frequency, r_eq, c_x, c_hp):
    """H_hp = (C_hp / C_X) s R_eq C_X / (1 + s R_eq C_X): C_hp into X, which R_eq returns to VCM."""
    s_rc = 2j * np.pi * np.asarray(frequency) * r_eq * c_x
    return c_hp / c_x * s_rc / (1 + s_rc)


def low_pass(frequency, gain, f_high):
    """H_lp = A0 / (1 + j f / f_h): the buffer and the gain stage as one pole."""
    return gain / (1 + 1j * np.asarray(frequency) / f_high)


def response(frequency, r_eq, c_x, c_hp, gain, f_high):
    """Whole stage from IN to OUT: H = H_hp H_lp."""
    return high_pass(frequency, r_eq, c_x, c_hp) * low_pass(frequency, gain, f_high)


def corner(frequency, magnitude, reference_hz=REFERENCE_HZ):
    """Lower -3 dB corner: the first frequency where the magnitude rises through its value at
    reference_hz divided by sqrt(2), interpolated on log frequency as the response bench reads it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise ValueError("corner: frequency and magnitude must be equal 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or not (frequency[0] < reference_hz < frequency[-1]):
        raise ValueError("corner: frequency must rise through the reference")
    level = np.interp(np.log(reference_hz), np.log(frequency), magnitude) / math.sqrt(2)
    below = magnitude < level
    if not below[0]:
        raise ValueError("corner: the response starts above its corner level")
    rising = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(rising) == 0 or frequency[rising[0] + 1] > reference_hz:
        raise ValueError("corner: no corner below the reference")
    index = rising[0]
    fraction = (level - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def upper_corner(frequency, magnitude, reference_hz=REFERENCE_HZ):
    """Upper -3 dB corner: the last fall through the reference value divided by sqrt(2)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = np.interp(np.log(reference_hz), np.log(frequency), magnitude) / math.sqrt(2)
    above = magnitude >= level
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falling) == 0 or frequency[falling[-1]] < reference_hz:
        raise ValueError("upper corner: no corner above the reference")
    index = falling[-1]
    fraction = (level - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def model_corner(r_eq, c_x, c_hp, gain, f_high):
    """f_low_pred: where the model's whole response falls 3 dB below its own 1 kHz value."""
    frequency = np.logspace(0, 4, 4001)
    return corner(frequency, np.abs(response(frequency, r_eq, c_x, c_hp, gain, f_high)))


def fc_error_pct(predicted, simulated):
    """100 |predicted - simulated| / simulated."""
    if simulated <= 0:
        raise ValueError("fc_error_pct: the simulated corner must be positive")
    return 100 * abs(predicted - simulated) / simulated


# SPREAD AND YIELD

def loop_sensitivity(x, ut):
    """d ln R_eq / d V_os = 1 / (U_T (e^x - 1)), per volt of loop offset on the replica's V_DS.

    With I_rep fixed, R_eq follows V_rep g(x) = U_T (1 - e^-x).
    """
    return 1 / (ut * math.expm1(x))


def copy_sensitivity(x):
    """d ln R_eq / d ln I_copy = x / (e^x - 1): the copy of Ib into Rref moves V_rep and hence x."""
    return x / math.expm1(x)


def share_inside(values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Yield counter: the share of values inside [low, high]."""
    values = list(values)
    if not values:
        raise ValueError("share_inside: no values")
    return sum(1 for value in values if low <= value <= high) / len(values)


def normal_share(mean, sigma, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Share of a normal population N(mean, sigma) inside [low, high]."""
    if sigma <= 0:
        raise ValueError("normal_share: sigma must be positive")
    return float(ndtr((high - mean) / sigma) - ndtr((low - mean) / sigma))


# NOISE

def band_rms(frequency, density, low=100.0, high=5000.0, points=400):
    """sqrt of the integral of density^2 from low to high, with the density interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError("band_rms: the density does not cover the band")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def input_noise(frequency, x_current, x_voltage, r_eq, c_x, c_hp):
    """Input-referred density of a noise current into X and a noise voltage at X.

    A current i into X meets the same impedance as the signal current s C_hp v_in, so it refers to the
    input as i / (2 pi f C_hp). A voltage at X refers through the high-pass, v / |H_hp|.
    """
    frequency = np.asarray(frequency, dtype=float)
    from_current = np.asarray(x_current) / (2 * np.pi * frequency * c_hp)
    from_voltage = np.asarray(x_voltage) / np.abs(high_pass(frequency, r_eq, c_x, c_hp))
    return from_current, from_voltage
