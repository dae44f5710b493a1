"""Behavioural cyclic stage for tests: V(k) = (1 - efg)[(2 + em) V(k-1) - (1 + em) D(k)]."""


def convert(vin, efg, em, offset=0.0, first_zero=False):
    """Digits D1..D11 of one conversion, comparators at +-1/4."""
    digits = []
    value = vin + offset
    for stage in range(11):
        decision = 1 if value > 0.25 else (-1 if value < -0.25 else 0)
        if stage == 0 and first_zero:
            decision = 0
        digits.append(decision)
        if stage < 10:
            value = (1 - efg) * ((2 + em) * value - (1 + em) * decision)
    return digits


def word(digits):
    """The sequencer's 22-bit digit word, D1 in the top bits."""
    result = 0
    for decision in digits:
        high, low = {1: (1, 1), 0: (0, 1), -1: (0, 0)}[decision]
        result = (result << 2) | (high << 1) | low
    return result


def true_coefficients(efg, em):
    return 1 / ((1 - efg) * (2 + em)), (1 + em) / (2 + em)
