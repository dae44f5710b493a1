import math

import numpy as np
import pytest

from tools import spectrum

SAMPLES = 4096
CYCLES = 127
PHASE = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES


def quantize(values):
    return np.clip(np.round(512 * (1 + values)), 0, 1023)


def ramp_codes(transitions, span=1.02, count=200000):
    """Codes of a fine ramp through a converter with the given transition levels."""
    ramp = np.linspace(-span, span, count)
    return np.searchsorted(np.asarray(transitions), ramp)


IDEAL_TRANSITIONS = (np.arange(1, 1024) - 0.5) / 512 - 1


def test_ideal_ten_bit_sine_at_minus_one_dbfs():
    print("spectrum: ideal 10-bit quantizer, -1 dBFS tone")
    value = spectrum.sndr(quantize(10 ** (-1 / 20) * np.sin(PHASE)), CYCLES)
    assert value == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.4)


def test_known_noise_and_known_harmonic():
    print("spectrum: tone with Gaussian noise, then with one harmonic")
    noise = np.random.default_rng(5).normal(0, 4, SAMPLES)
    value = spectrum.sndr(512 + 400 * np.sin(PHASE) + noise, CYCLES)
    assert value == pytest.approx(10 * math.log10(400 ** 2 / 2 / 16), abs=0.2)
    harmonic = spectrum.sndr(512 + 400 * np.sin(PHASE) + 4 * np.sin(2 * PHASE + 0.3), CYCLES)
    assert harmonic == pytest.approx(40.0, abs=0.01)


def test_spectrum_scale_and_tone_bin():
    print("spectrum: -1 dBFS tone in its own bin")
    power = spectrum.power_spectrum_dbfs(512 + 512 * 10 ** (-1 / 20) * np.sin(PHASE))
    assert int(np.argmax(power)) == CYCLES
    assert power[CYCLES] == pytest.approx(-1.0, abs=0.01)


def test_sndr_refuses_bad_records():
    print("spectrum: records that cannot give an SNDR")
    tone = 512 + 400 * np.sin(PHASE)
    with pytest.raises(ValueError):
        spectrum.sndr(tone, 128)
    with pytest.raises(ValueError):
        spectrum.sndr(tone, SAMPLES // 2 + 1)
    with pytest.raises(ValueError):
        spectrum.sndr(tone[:10], 3)
    garbled = tone.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr(garbled, CYCLES)
    with pytest.raises(ValueError):
        spectrum.sndr(np.full(SAMPLES, 512.0), CYCLES)


def test_sine_fit_offset_sign_and_gain():
    print("spectrum: sine fit offset and gain")
    fit = spectrum.sine_fit(509 + 400 * np.sin(PHASE + 0.7), CYCLES)
    assert spectrum.offset_lsb(fit) == pytest.approx(-3.0, abs=1e-9)
    assert spectrum.gain_error_pct(fit, 400 / 512) == pytest.approx(0.0, abs=1e-9)
    assert spectrum.gain_error_pct(fit, 200 / 512) == pytest.approx(100.0, abs=1e-6)
    high = spectrum.sine_fit(515 + 400 * np.sin(PHASE), CYCLES)
    assert spectrum.offset_lsb(high) == pytest.approx(3.0, abs=1e-9)


def test_ideal_ramp_is_linear():
    print("spectrum: ideal ramp histogram")
    result = spectrum.histogram_linearity(ramp_codes(IDEAL_TRANSITIONS))
    assert result["missing"] == 0
    assert np.max(np.abs(result["dnl"])) < 0.05
    assert np.max(np.abs(result["inl"])) < 0.05


def test_wide_and_missing_code():
    print("spectrum: one code two LSB wide, the next one missing")
    transitions = IDEAL_TRANSITIONS.copy()
    # code 300 spans from transition 300 to transition 302, so code 301 has no width
    transitions[300] = transitions[301]
    result = spectrum.histogram_linearity(ramp_codes(transitions))
    assert result["missing"] == 1
    assert result["dnl"][300 - 1] == pytest.approx(1.0, abs=0.05)
    assert result["dnl"][301 - 1] == pytest.approx(-1.0, abs=1e-9)
    assert result["inl"][301 - 1] == pytest.approx(1.0, abs=0.05)
    assert abs(result["inl"][302 - 1]) < 0.05


def test_bowed_transfer_gives_its_inl():
    print("spectrum: bowed transfer, 0.8 LSB at mid-scale")
    index = np.arange(1023)
    bow = 0.8 * (1 - ((index - 511) / 511) ** 2)
    result = spectrum.histogram_linearity(ramp_codes(IDEAL_TRANSITIONS + bow / 512))
    assert spectrum.worst(result["inl"]) == pytest.approx(0.8, abs=0.05)


def test_worst_keeps_sign_in_either_order():
    print("spectrum: worst of unequal values, both orders")
    assert spectrum.worst([0.5, -0.8]) == -0.8
    assert spectrum.worst([-0.8, 0.5]) == -0.8
    assert spectrum.worst([0.8, -0.5]) == 0.8
    assert spectrum.worst([-0.5, 0.8]) == 0.8
    with pytest.raises(ValueError):
        spectrum.worst([])


def test_histogram_refuses_bad_ramps():
    print("spectrum: ramps that cannot give DNL")
    short = ramp_codes(IDEAL_TRANSITIONS, span=0.9)
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(short)
    codes = ramp_codes(IDEAL_TRANSITIONS).astype(float)
    codes[5] = 3.5
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(codes)
    codes[5] = 1024
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(codes)
