import pytest

from tools import schedule


def test_amplify_clock_switches():
    on = schedule.switch_intervals(1, 1, False, 0.0)
    assert on["dacp"] and not on["dacn"] and not on["dacz"]
    assert on["amp"] == [(schedule.PH1_RISE, schedule.PH1_FALL)]
    assert on["dacp"] == on["amp"]
    assert on["chtrk"][0][1] < on["dacp"][0][1]
    assert on["c1out"][0][0] > on["amp"][0][1]
    assert on["tops"] == [(schedule.PH2_RISE, schedule.PH2E_FALL)]


def test_sampling_clocks():
    late = schedule.switch_intervals(11, 0, True, 0.0)
    early = schedule.switch_intervals(0, 0, True, 0.0)
    assert late["smpcal"] and early["smpcal"] and not late["smp"]
    assert early["tops"][0][1] < early["smpcal"][0][1]
    assert not early["amp"] and early["rst"]


def test_phases_do_not_overlap():
    edges = schedule.phases(0.0)
    assert edges["ph1"][1] < edges["ph2"][0]
    assert edges["ph2"][1] < schedule.PERIOD + edges["ph1"][0]
    assert edges["ph1e"][1] == pytest.approx(edges["ph1"][1] - 0.3e-9)


def test_pwl_levels():
    text = schedule.pwl([(1e-9, 2e-9)], 1.8, 5e-9)
    values = [float(word) for word in text.split()]
    assert values[:2] == [0.0, 0.0]
    assert values[-1] == 0.0 and values[-2] == 5e-9
    assert max(values[1::2]) == 1.8


@pytest.mark.parametrize("bad", [
    lambda: schedule.switch_intervals(12, 0, False, 0.0),
    lambda: schedule.switch_intervals(1, 2, False, 0.0),
    lambda: schedule.pwl([(1e-9, 2e-9), (1.5e-9, 3e-9)], 1.8, 5e-9),
])
def test_bad_schedule_fails(bad):
    with pytest.raises(ValueError):
        bad()
