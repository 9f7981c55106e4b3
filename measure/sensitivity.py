"""Sensitivity estimate for square-law detection, from .noise densities and a transient conversion gain."""
import math

SNR_DB = 12.0


def port_amplitude(p_dbm):
    """Peak port voltage of a matched 50 ohm port: half the EMF 2 sqrt(100 P)."""
    return math.sqrt(100 * 1e-3 * 10 ** (p_dbm / 10))


def snr_db(p_dbm, gain, k, n0, b_if, b_v, detector_noise_v2):
    """Step over the noise of the sampled difference, in dB.

    gain: port voltage to the detector's differential input amplitude A. k: step = k A^2 / 2.
    n0: one-sided noise density at the detector input (V^2/Hz) over the IF band of noise bandwidth b_if.
    b_v: detector noise bandwidth. detector_noise_v2: the detector's own output noise, integrated.
    """
    amplitude = gain * port_amplitude(p_dbm)
    step = k * amplitude ** 2 / 2
    variance = k ** 2 * (2 * amplitude ** 2 * n0 * b_v + 2 * n0 ** 2 * b_if * b_v)
    difference = 2 * variance + 2 * detector_noise_v2
    if difference <= 0:
        raise ValueError("the noise variance must be positive")
    return 10 * math.log10(step ** 2 / difference)


def sensitivity_dbm(gain, k, n0, b_if, b_v, detector_noise_v2, low=-120.0, high=0.0):
    for name, value in (("gain", gain), ("k", k), ("n0", n0), ("b_if", b_if), ("b_v", b_v)):
        if not value > 0 or math.isinf(value):
            raise ValueError(f"{name} must be a positive number, not {value}")
    if detector_noise_v2 < 0:
        raise ValueError("detector noise must not be negative")
    args = (gain, k, n0, b_if, b_v, detector_noise_v2)
    if snr_db(high, *args) < SNR_DB or snr_db(low, *args) >= SNR_DB:
        raise ValueError(f"the sensitivity lies outside {low:g} to {high:g} dBm")
    for _ in range(80):
        middle = (low + high) / 2
        if snr_db(middle, *args) >= SNR_DB:
            high = middle
        else:
            low = middle
    return high
