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


def test_mode_bits_follow_the_conversion():
    assert schedule.mode_bits(0, True) == {"run": False, "first0": False, "samp0": True,
                                           "samp11": False, "rst": True, "calmode": False}
    assert schedule.mode_bits(1, True)["first0"] and not schedule.mode_bits(1, False)["first0"]
    assert schedule.mode_bits(10, False)["run"] and not schedule.mode_bits(11, False)["run"]


def test_mode_pwl_sets_each_clock_in_the_phase_2_before_it():
    lines = schedule.mode_pwl([(11, False), (0, False), (1, True)], 1.8, 10e-9)
    points = [float(item) for item in lines["run"].split()]
    times, levels = points[0::2], points[1::2]
    # run rises for the third clock, set in the second clock's phase 2
    rise = 10e-9 + 1.5 * schedule.PERIOD + schedule.MODE_DELAY
    assert levels[-1] == 1.8 and times[-2] == pytest.approx(rise) and times[-1] > rise
    assert 10e-9 + schedule.PERIOD < rise < 10e-9 + 2 * schedule.PERIOD
    first0 = [float(item) for item in lines["first0"].split()][1::2]
    assert first0[-1] == 1.8
    assert [float(item) for item in lines["samp0"].split()][1::2][-1] == 0.0


def test_mode_pwl_rejects_a_bad_index():
    with pytest.raises(ValueError):
        schedule.mode_pwl([(12, False)], 1.8, 10e-9)
