"""Digital correction of the cyclic stage's digits."""

CODES = 1024
STAGES = 10


def digit(high, low):
    """Signed digit from the two comparator outputs (thermometer code)."""
    if high not in (0, 1) or low not in (0, 1):
        raise ValueError(f"comparator outputs must be 0 or 1, got {high}, {low}")
    if high and not low:
        raise ValueError("high comparator set while the low one is clear")
    return high + low - 1


def digits_from_word(word):
    """D1..D11 from the sequencer's 22-bit digit word, D1 in the top two bits."""
    if not 0 <= word < 1 << 22:
        raise ValueError(f"digit word out of range: {word}")
    return [digit((word >> (21 - 2 * k)) & 1, (word >> (20 - 2 * k)) & 1) for k in range(STAGES + 1)]


def estimate(digits, wb, wf):
    """Input estimate in units of Vref from D1..D11 and the two coefficients."""
    if len(digits) != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} digits, got {len(digits)}")
    if any(d not in (-1, 0, 1) for d in digits):
        raise ValueError(f"digits must be -1, 0 or 1: {digits}")
    if not (0.3 < wb < 0.7 and 0.3 < wf < 0.7):
        raise ValueError(f"coefficients out of range: wb={wb}, wf={wf}")
    total = sum(wf * wb ** k * d for k, d in enumerate(digits[:STAGES]))
    return total + wb ** STAGES * digits[STAGES] / 2


def code(value):
    """Offset-binary output code of an input estimate in units of Vref."""
    return min(CODES - 1, max(0, round(CODES / 2 * (1 + value))))


def error_lsb(value, reference):
    """Distance of an estimate from the true input, in LSB of the output code."""
    return (value - reference) * CODES / 2


def code_error_lsb(value, reference):
    """Distance of the rounded code from the ideal code of the true input, in LSB."""
    return code(value) - CODES / 2 * (1 + reference)


def coefficients(gain_zero, gain_dac):
    """Wb and Wf from the stage's x2 gain and its DAC gain, both in units of Vref.

    The stage gives V = gain_zero * Vin - gain_dac * D, so gain_zero = (1 - efg)(2 + em)
    and gain_dac = (1 - efg)(1 + em).
    """
    if gain_zero <= 0 or gain_dac <= 0:
        raise ValueError(f"stage gains must be positive: {gain_zero}, {gain_dac}")
    return 1 / gain_zero, gain_dac / gain_zero
