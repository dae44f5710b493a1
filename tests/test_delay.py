import math

import numpy as np
import pytest

from tools import delay


def rc_step(rc, start=1e-9, stop=20e-9, points=20001):
    time = np.linspace(0.0, stop, points)
    step = (time >= start).astype(float)
    output = np.where(time >= start, 1.0 - np.exp(-(time - start) / rc), 0.0)
    return time, step, output


def test_rc_step_delay_is_0p69_rc():
    for rc in (0.5e-9, 2e-9):
        time, step, output = rc_step(rc)
        measured = delay.delay(time, step, output, 0.5, 0.5, "rise", "rise")
        print(f"RC {rc * 1e9:g} ns: delay {measured * 1e9:.4f} ns")
        assert measured == pytest.approx(math.log(2) * rc, rel=0.05)


def test_wrong_edge_is_not_taken():
    # A falling edge through the level comes before the rising one
    time = np.linspace(0.0, 10e-9, 1001)
    value = np.where(time < 2e-9, 0.8, np.where(time < 6e-9, 0.1, 0.9))
    assert delay.crossing(time, value, 0.5, "fall") == pytest.approx(2e-9, abs=2e-11)
    assert delay.crossing(time, value, 0.5, "rise") == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(ValueError):
        delay.crossing(time, value, 0.95, "rise")


def test_trigger_after_target_is_refused():
    time, step, output = rc_step(1e-9)
    with pytest.raises(ValueError):
        delay.delay(time, step, output, 0.5, 0.5, "rise", "fall")


def test_regeneration_tau_known_answer():
    tau = 30e-12
    time = np.linspace(0.0, 1e-9, 10001)
    difference = -1e-3 * np.exp(time / tau)
    assert delay.regeneration_tau(time, difference, 0.02, 0.2) == pytest.approx(tau, rel=0.01)


def test_worst_in_both_orders():
    assert delay.worst(40.0, 55.0) == 55.0
    assert delay.worst(55.0, 40.0) == 55.0
    with pytest.raises(ValueError):
        delay.worst(40.0, math.nan)


def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay.read_wrdata(tmp_path / "absent.txt", ["v(y0)"])


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(y0)\n0 0\n1e-9 oops\n2e-9 1\n")
    with pytest.raises(ValueError):
        delay.read_wrdata(path, ["v(y0)"])
    path.write_text("time v(y0)\n0 0 5\n1e-9 1 5\n2e-9 1 5\n")
    with pytest.raises(ValueError):
        delay.read_wrdata(path, ["v(y0)"])
    path.write_text("time v(a0)\n0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(ValueError):
        delay.read_wrdata(path, ["v(y0)"])


def test_well_formed_output_reads(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(y0)\n0 0\n1e-9 0.5\n2e-9 1\n")
    time, columns = delay.read_wrdata(path, ["v(y0)"])
    assert time[-1] == pytest.approx(2e-9)
    assert columns["v(y0)"][1] == pytest.approx(0.5)
