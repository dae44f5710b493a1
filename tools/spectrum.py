"""Converter measurements: coherent-sine SNDR, sine fit, and DNL and INL from a ramp histogram."""

import math

import numpy as np

BITS = 10
CODES = 1 << BITS


def _codes(codes, least):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"expected a list of at least {least} codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("codes hold a value that is not a finite number")
    return values


def _check_coherent(count, cycles):
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not a tone below Nyquist")
    if math.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples repeat codes; choose coprime numbers")


def sndr(codes, cycles):
    """SNDR in dB of a coherently sampled sine with `cycles` periods in the record.

    Everything but DC and the tone's own bin counts as noise and distortion, so the record
    must hold whole periods and no window is applied.
    """
    values = _codes(codes, 64)
    _check_coherent(values.size, cycles)
    ac = values - values.mean()
    total = float(np.mean(ac ** 2))
    if total <= 0:
        raise ValueError("codes do not change, so there is no tone")
    spectrum = np.fft.rfft(ac)
    signal = 2 * abs(spectrum[int(cycles)]) ** 2 / values.size ** 2
    rest = total - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def power_spectrum_dbfs(codes):
    """One-sided power spectrum in dB of a full-scale sine's power, DC removed, no window."""
    values = _codes(codes, 64)
    ac = values - values.mean()
    power = np.abs(np.fft.rfft(ac)) ** 2 / values.size ** 2
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    full_scale = (CODES / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sine_fit(codes, cycles):
    """Amplitude and mean of a coherent sine by least squares at its known frequency, in codes."""
    values = _codes(codes, 64)
    _check_coherent(values.size, cycles)
    phase = 2 * np.pi * cycles * np.arange(values.size) / values.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(values.size)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return {"amplitude": float(math.hypot(a, b)), "mean": float(mean)}


def offset_lsb(fit):
    """Distance of a zero-mean sine's mean code from mid-scale, in LSB."""
    return fit["mean"] - CODES / 2


def gain_error_pct(fit, amplitude):
    """Fitted amplitude against that of the input, `amplitude` in units of Vref."""
    if amplitude <= 0:
        raise ValueError(f"input amplitude must be positive, got {amplitude}")
    return (fit["amplitude"] / (amplitude * CODES / 2) - 1) * 100


def histogram_linearity(codes):
    """DNL and INL in LSB from the codes of a slow ramp that overdrives both ends.

    The end codes take the overdrive and are left out. DNL is each inner code's count against
    the mean inner count. INL is each transition's place against the straight line through the
    first and last transitions.
    """
    values = _codes(codes, CODES)
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}")
    counts = np.bincount(values.astype(int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes, so the end transitions are unknown")
    inner = counts[1:-1].astype(float)
    if inner.sum() == 0:
        raise ValueError("no codes between the end codes")
    dnl = inner / inner.mean() - 1
    transitions = np.concatenate([[0.0], np.cumsum(inner / inner.mean())])
    inl = transitions - np.arange(transitions.size)
    return {"dnl": dnl, "inl": inl, "missing": int(np.count_nonzero(inner == 0))}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])
