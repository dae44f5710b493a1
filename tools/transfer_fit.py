"""Fits of the stage's static residue transfer, and the x2 gain comparison."""

import numpy as np

NAMES = ("gain", "bow2", "bow3", "dac", "offset", "dac_offset")


def _points(points, least):
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < least:
        raise ValueError(f"expected at least {least} (input, residue, digit) points, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a transfer point is not a finite number")
    if not np.all(np.isin(table[:, 2], (-1, 0, 1))):
        raise ValueError("digits must be -1, 0 or 1")
    return table


def fit_cycle(points):
    """Residue = gain x + bow2 x^2 + bow3 x^3 - dac d + offset + dac_offset d^2, by least squares.

    points are (x, residue, d) in units of Vref. Every digit must be present, and there must be
    two points more than unknowns, so that the residual says something.
    """
    table = _points(points, len(NAMES) + 2)
    x, y, d = table.T
    for digit in (-1, 0, 1):
        if not np.any(d == digit):
            raise ValueError(f"no point with digit {digit}, so the DAC terms are unknown")
    basis = np.column_stack([x, x ** 2, x ** 3, -d, np.ones_like(x), d ** 2])
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ solution
    fit = dict(zip(NAMES, (float(value) for value in solution)))
    fit["peak_residual"] = float(np.max(np.abs(residual)))
    return fit


def residue(fit, x, d):
    """Residue of a fitted cycle at input x and digit d, settling left out."""
    return (fit["gain"] * x + fit["bow2"] * x ** 2 + fit["bow3"] * x ** 3 - fit["dac"] * d
            + fit["offset"] + fit["dac_offset"] * d ** 2)


def settled(fit, settling, first):
    """Coefficients of the fully settled cycle from a fit of the one read at the real clock.

    The read residue is final + settling (start - final), where the first cycle starts from the
    reset output (0) and a later one from its own input, so the later gain carries settling too.
    """
    if not -0.01 <= settling < 0.5:
        raise ValueError(f"settling share {settling} is out of range")
    scale = 1 / (1 - settling)
    out = {name: fit[name] * scale for name in NAMES}
    if not first:
        out["gain"] = (fit["gain"] - settling) * scale
    return out


def settling_share(start, early, late):
    """Share of the step from `start` still to go at `early`, taking `late` as the final value."""
    step = late - start
    if abs(step) < 0.1:
        raise ValueError(f"step of {step:.4g} Vref is too small to read settling from")
    return (late - early) / step


def line_gain(points):
    """Slope of residue against input by least squares, over x2-mode points (x, residue)."""
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3:
        raise ValueError(f"expected at least three (input, residue) points, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a gain point is not a finite number")
    x, y = table.T
    if np.ptp(x) < 0.2:
        raise ValueError(f"inputs span only {np.ptp(x):.3g} Vref, too little for a gain")
    return float(np.polyfit(x, y, 1)[0])


def gain_error_pct(model, transistor):
    """Distance of the model's gain from the transistors', in percent of the transistors'."""
    if model <= 0 or transistor <= 0:
        raise ValueError(f"gains must be positive: {model}, {transistor}")
    return abs(model - transistor) / transistor * 100


def worst_error_pct(errors):
    """Largest of several gain errors, with the name of the one that sets it."""
    if not errors:
        raise ValueError("no gain errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]
