import numpy as np
import pytest

from tools import transfer_fit

TRUE = {"gain": 1.993, "bow2": 0.0012, "bow3": -0.0021, "dac": 0.9951, "offset": 0.0005,
        "dac_offset": -0.0003}


def points(fit, noise=0.0):
    rng = np.random.default_rng(3)
    table = [(x, 0) for x in (-0.45, -0.3, -0.2, 0.0, 0.15, 0.4)]
    for x in (0.3, 0.55, 0.8, 0.95):
        table += [(x, 1), (-x, -1)]
    return [(x, transfer_fit.residue(fit, x, d) + rng.normal(0, noise), d) for x, d in table]


def test_fit_returns_the_coefficients():
    print("transfer_fit: coefficients of a known transfer")
    fit = transfer_fit.fit_cycle(points(TRUE))
    for name, value in TRUE.items():
        assert fit[name] == pytest.approx(value, abs=1e-9), name
    assert fit["peak_residual"] < 1e-9


def test_dac_sign_and_residual():
    print("transfer_fit: D = +1 lowers the residue; noise shows in the residual")
    assert transfer_fit.residue(TRUE, 0.5, 1) < transfer_fit.residue(TRUE, 0.5, 0)
    fit = transfer_fit.fit_cycle(points(TRUE, noise=1e-4))
    assert fit["dac"] == pytest.approx(TRUE["dac"], abs=3e-4)
    assert 1e-4 < fit["peak_residual"] < 5e-4


def test_fit_refuses_bad_points():
    print("transfer_fit: missing digit, too few points, garbled value")
    table = points(TRUE)
    with pytest.raises(ValueError):
        transfer_fit.fit_cycle([row for row in table if row[2] != -1])
    with pytest.raises(ValueError):
        transfer_fit.fit_cycle(table[:6])
    table[2] = (table[2][0], float("nan"), 0)
    with pytest.raises(ValueError):
        transfer_fit.fit_cycle(table)
    with pytest.raises(ValueError):
        transfer_fit.fit_cycle([(0.1, 0.2, 2)] * 10)


def test_settled_coefficients():
    print("transfer_fit: settling removed from first and later cycles")
    share = 0.002
    first_read = {name: value * (1 - share) for name, value in TRUE.items()}
    assert transfer_fit.settled(first_read, share, first=True)["gain"] == pytest.approx(TRUE["gain"], rel=1e-12)
    later_read = dict(first_read, gain=TRUE["gain"] * (1 - share) + share)
    later = transfer_fit.settled(later_read, share, first=False)
    assert later["gain"] == pytest.approx(TRUE["gain"], rel=1e-12)
    assert later["dac"] == pytest.approx(TRUE["dac"], rel=1e-12)
    with pytest.raises(ValueError):
        transfer_fit.settled(TRUE, -0.1, first=True)


def test_settling_share_sign():
    print("transfer_fit: settling share of a falling and a rising step")
    assert transfer_fit.settling_share(0.3, -0.3993, -0.4) == pytest.approx(0.001, rel=1e-9)
    assert transfer_fit.settling_share(-0.3, 0.3993, 0.4) == pytest.approx(0.001, rel=1e-9)
    assert transfer_fit.settling_share(0.3, -0.4007, -0.4) == pytest.approx(-0.001, rel=1e-9)
    with pytest.raises(ValueError):
        transfer_fit.settling_share(0.3, 0.31, 0.32)


def test_line_gain_and_error():
    print("transfer_fit: x2 gain and its error")
    x = np.array([-0.4, -0.1, 0.2, 0.4])
    assert transfer_fit.line_gain(np.column_stack([x, 1.9931 * x + 0.002])) == pytest.approx(1.9931, rel=1e-12)
    assert transfer_fit.gain_error_pct(1.994, 1.993) == pytest.approx(0.0501756, rel=1e-5)
    assert transfer_fit.gain_error_pct(1.992, 1.993) == pytest.approx(0.0501756, rel=1e-5)
    with pytest.raises(ValueError):
        transfer_fit.line_gain(np.column_stack([x * 0.1, x]))
    with pytest.raises(ValueError):
        transfer_fit.gain_error_pct(-1.99, 1.99)


def test_worst_error_in_either_order():
    print("transfer_fit: worst of the first and later gain errors, both orders")
    assert transfer_fit.worst_error_pct({"first": 0.01, "later": 0.03}) == ("later", 0.03)
    assert transfer_fit.worst_error_pct({"later": 0.03, "first": 0.01}) == ("later", 0.03)
    assert transfer_fit.worst_error_pct({"later": 0.01, "first": 0.03}) == ("first", 0.03)
    with pytest.raises(ValueError):
        transfer_fit.worst_error_pct({})
