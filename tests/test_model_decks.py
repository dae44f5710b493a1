import numpy as np
import pytest

from tools import model_decks, schedule

CORNER = {"header": "/tmp/header.spice", "netlist": "/tmp/netlist.spice"}


def test_check_plan_is_x2_and_in_range():
    print("model_decks: x2 check conversions start at D1 = 0 and keep the residue within +-1")
    plan = model_decks.check_plan()
    assert plan[0] == (0.0, [0])
    for level, digits in plan[1:]:
        assert level in model_decks.CHECK_LEVELS and digits[0] == 0
        assert len(digits) == model_decks.CHECK_CYCLES
        value = level
        for digit in digits:
            if digit == 0:
                assert abs(value) <= model_decks.X2_LIMIT or value == level
            value = 2 * value - digit
            assert abs(value) <= 1
    fitted = {level for level, _ in model_decks.fit_plan()}
    assert not fitted & set(model_decks.CHECK_LEVELS)


def test_settling_clock_is_stretched():
    print("model_decks: the settling clock amplifies STRETCH longer and its hold moves with it")
    plan = [(0.0, [0]), model_decks.SETTLE_CONVERSION]
    intervals, conversions, stop = model_decks.timeline(plan, stretch_last=True)
    last = conversions[-1]
    assert last["late_at"] - last["capture_at"][-1] == pytest.approx(model_decks.STRETCH)
    gap = last["held_at"][-1] - last["held_at"][-2]
    assert gap == pytest.approx(schedule.PERIOD + model_decks.STRETCH)
    longest = max(end - begin for begin, end in intervals["ph1"])
    assert longest == pytest.approx(schedule.PH1_FALL - schedule.PH1_RISE + model_decks.STRETCH)
    _, plain, plain_stop = model_decks.timeline(plan, stretch_last=False)
    assert stop - plain_stop == pytest.approx(model_decks.STRETCH)
    assert "late_at" not in plain[-1]


def test_stretch_refuses_an_interval_across_the_clock():
    with pytest.raises(ValueError):
        model_decks.stretched({"ph1": [(0.0, schedule.PERIOD)]}, 0.0, 1e-9)


def test_readings_and_points_from_waves():
    print("model_decks: readings in units of Vref, points paired with their digits")
    plan = [(0.5, [1, 0])]
    _, conversions, stop = model_decks.timeline(plan, stretch_last=False)
    time = np.linspace(0, stop, 20001)
    held = conversions[0]["held_at"]
    out = np.where(time < held[0] + 1e-9, 0.02, 0.04)
    data = {"time": time, "vinp": 1.15 + 0 * time, "vinn": 0.65 + 0 * time, "vrefp": 1.4 + 0 * time,
            "vrefn": 0.4 + 0 * time, "outp": 0.9 + out / 2, "outn": 0.9 - out / 2}
    readings = model_decks.mdac_readings(data, conversions)
    assert readings[0]["input"] == pytest.approx(0.5)
    assert readings[0]["residues"] == pytest.approx([0.02, 0.04])
    first, later = model_decks.transfer_points(readings)
    assert first == [(pytest.approx(0.5), pytest.approx(0.02), 1)]
    assert later == [(pytest.approx(0.02), pytest.approx(0.04), 0)]
    x2_first, x2_later = model_decks.x2_points(readings)
    assert x2_first == [] and len(x2_later) == 1


def test_caldac_levels_average_both_presets():
    print("model_decks: calibration levels, mean of both presets and their spread")
    values = {f"level_{k}": value for k, value in enumerate((0.2501, -0.2499, 0.0, 0.4998, 0.2503, -0.2497, 0.0002, 0.5))}
    levels, spread = model_decks.caldac_levels(values)
    assert levels["pos"] == pytest.approx(0.2502)
    assert levels["neg"] == pytest.approx(-0.2498)
    assert levels["half"] == pytest.approx(0.4999)
    assert spread == pytest.approx(0.0002)
    del values["level_7"]
    with pytest.raises(ValueError):
        model_decks.caldac_levels(values)


def test_cap_mismatch_sign_and_missing_value():
    print("model_decks: C1/C2 - 1 from the capacitor deck")
    values = {"c1p_f": 5.01e-13, "c2p_f": 5.0e-13, "c1n_f": 5.0e-13, "c2n_f": 5.0e-13}
    assert model_decks.cap_mismatch(values) == pytest.approx(0.001)
    values["c2n_f"] = 5.01e-13
    assert model_decks.cap_mismatch(values) == pytest.approx((0.002 - 0.01 / 5.01) / 2, rel=1e-3)
    del values["c1p_f"]
    with pytest.raises(ValueError):
        model_decks.cap_mismatch(values)


def test_noise_vectors_and_poly_share(tmp_path):
    print("model_decks: .noise vectors read by name, poly share and largest devices")
    names = ["onoise_total", "onoise_total_r.xa.xbias.xr1.rbody", "onoise_total_r.xa.xbias.xr1.rbody_thermal",
             "onoise_total.m.xa.xota.xm1.msky130_fd_pr__pfet_01v8", "onoise_total_r.xa.rsrc"]
    values = [5e-4, 3e-4, 3e-4, 4e-4, 1e-6]
    path = tmp_path / "noise.txt"
    path.write_text(" ".join(f"frequency {name}" for name in names) + "\n"
                    + " ".join(f"0 {value}" for value in values) + "\n")
    read = model_decks.read_noise(path)
    assert read["onoise_total"] == 5e-4
    assert model_decks.poly_share(read) == pytest.approx(0.36)
    top = model_decks.largest_contributors(read, 2)
    assert top == [("xa.xota.xm1.msky130_fd_pr__pfet_01v8", 4e-4), ("xa.xbias.xr1.rbody", 3e-4)]
    path.write_text("frequency onoise_total\n0 nan?\n")
    with pytest.raises(ValueError):
        model_decks.read_noise(path)
    path.write_text("")
    with pytest.raises(ValueError):
        model_decks.read_noise(path)
    with pytest.raises(ValueError):
        model_decks.poly_share({"onoise_total": 0.0})


def test_values_by_name():
    print("model_decks: 'name = number' lines, the last of a name kept")
    text = "threshold_first_high = 0.251\nnoise\nvref_pins = 0.9992\nthreshold_first_high = 0.252\nx = y\n"
    assert model_decks.read_values(text) == {"threshold_first_high": 0.252, "vref_pins": 0.9992}


def test_decks_name_their_inputs():
    print("model_decks: every deck includes the corner's header and netlist")
    decks = [model_decks.comparator_deck(CORNER), model_decks.caldac_deck(CORNER), model_decks.capacitor_deck(CORNER),
             model_decks.noise_deck(CORNER), model_decks.mdac_deck("t", CORNER, model_decks.check_plan(), False, "x.txt")[0]]
    for deck in decks:
        assert f".include {CORNER['header']}" in deck and f".include {CORNER['netlist']}" in deck
        assert "set num_threads=1" in deck
    assert "MC_MM_SWITCH=1" in decks[0] and "MC_MM_SWITCH=1" not in decks[4]
    assert "klu" not in decks[3]
