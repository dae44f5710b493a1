import numpy as np
import pytest

from tests import stage
from tools import adc_dc, correction

EFG, EM, OFFSET = 0.0015, -0.002, 0.003


def synthetic_run(efg=EFG, em=EM, swap_cal=False, level_error=0.0, coefficients=None):
    """Conversions as the whole-circuit run reports them, from the behavioural stage.

    Each level's code is what the logic gives with `coefficients` loaded (the true ones unless
    given) and the offset of its zero conversion.
    """
    wb, wf = coefficients or stage.true_coefficients(efg, em)
    conversions = []
    for kind, level in adc_dc.CAL_KINDS:
        if swap_cal and kind in ("x2_pos", "x2_neg"):
            level = -level
        first_zero = kind.startswith("x2")
        digits = stage.convert(level, efg, em, OFFSET, first_zero)
        sampled = level * (1 + level_error)
        residue = (1 - efg) * (2 + em) * (sampled + OFFSET)
        conversions.append({"kind": kind, "word": stage.word(digits), "vin": 0.0, "sampled": sampled,
                            "residue": residue})
    offset = correction.estimate(correction.digits_from_word(conversions[2]["word"]), wb, wf)
    for level in adc_dc.LEVELS:
        digits = stage.convert(level, efg, em, OFFSET)
        code = correction.code(correction.estimate(digits, wb, wf) - offset)
        conversions.append({"kind": "vin", "word": stage.word(digits), "vin": level, "sampled": level,
                            "residue": 0.0, "code": code})
    return {"conversions": conversions}


def test_true_coefficients_pass():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(), wb, wf)
    assert result["max_error_lsb"] < 1
    assert result["offset_lsb"] == pytest.approx(OFFSET * 512, abs=0.6)
    assert result["x2_gain_circuit"] == pytest.approx((1 - EFG) * (2 + EM), rel=1e-9)


def test_x2_gain_divides_by_the_sampled_levels():
    result = adc_dc.judge(synthetic_run(level_error=0.002), *stage.true_coefficients(EFG, EM))
    assert result["x2_gain_circuit"] == pytest.approx((1 - EFG) * (2 + EM), rel=1e-9)


# Listed miss: at +-0.95 FS a 0.5 % Wb error shifts the estimate by about 1.9 LSB before
# rounding, so the +-2 LSB row cannot see it; signoff/pending carries the case.
@pytest.mark.xfail(strict=True, reason="with 0.5 % in Wb the DC-level figure reaches only 1.4 to 1.6 LSB")
def test_half_percent_error_in_wb_fails_the_row():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(coefficients=(wb * 1.005, wf)), wb * 1.005, wf)
    assert result["max_error_lsb"] > 2


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_one_percent_error_in_wb_fails_the_row(factor):
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(coefficients=(wb * factor, wf)), wb * factor, wf)
    assert result["max_error_lsb"] > 2


def test_crossed_calibration_selects_fail():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(swap_cal=True), wb, wf)
    assert result["cal_error_lsb"] > 100


def test_wrong_conversion_order_fails():
    run = synthetic_run()
    run["conversions"][0], run["conversions"][1] = run["conversions"][1], run["conversions"][0]
    with pytest.raises(SystemExit):
        adc_dc.judge(run, 0.5, 0.5)


def test_crossings_direction_and_place():
    times = np.linspace(0, 10e-9, 1001)
    wave = np.where((times > 2e-9) & (times < 6e-9), 1.8, 0.0)
    assert adc_dc.crossings(times, wave, 0.9, falling=False) == pytest.approx([2.005e-9], abs=2e-11)
    assert adc_dc.crossings(times, wave, 0.9, falling=True) == pytest.approx([6.005e-9], abs=2e-11)


def test_smallest_gap_in_either_order():
    assert adc_dc.smallest_gap([10e-9, 30e-9], [0.0, 12e-9, 50e-9]) == pytest.approx(2e-9)
    assert adc_dc.smallest_gap([0.0, 12e-9, 50e-9], [10e-9, 30e-9]) == pytest.approx(2e-9)
    assert adc_dc.smallest_gap([5e-9], [0.0, 20e-9]) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        adc_dc.smallest_gap([], [1e-9])


def test_conversion_kind_reads_the_selects():
    low, high = [(0.0, "0")], [(0.0, "1")]
    changes = {"calmode_d": high, "selp_d": low, "seln_d": high, "selz_d": low, "selh_d": low}
    assert adc_dc.conversion_kind(changes, 1e-9) == "x2_neg"
    changes["selp_d"] = high
    with pytest.raises(SystemExit):
        adc_dc.conversion_kind(changes, 1e-9)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        adc_dc.environment()


def test_gain_gap_is_symmetric_and_in_percent():
    assert adc_dc.gain_gap_pct(2.0, 2.002) == pytest.approx(0.1)
    assert adc_dc.gain_gap_pct(2.0, 1.998) == pytest.approx(0.1)
    assert adc_dc.gain_gap_pct(1.99, 1.99) == 0


def test_gain_gap_rejects_a_missing_gain():
    with pytest.raises(ValueError):
        adc_dc.gain_gap_pct(0.0, 1.99)


@pytest.mark.parametrize("text", ["0.5,abc", "1.2", "0.3,,0.1"])
def test_garbled_levels_fail(text):
    with pytest.raises(SystemExit):
        adc_dc.chosen_levels(text)


def test_levels_default_and_override():
    assert adc_dc.chosen_levels(None) == adc_dc.LEVELS
    assert adc_dc.chosen_levels("0.1, -0.35") == (0.1, -0.35)
    assert adc_dc.clock_count(adc_dc.LEVELS) == 161


def test_cosim_delay_covers_the_step():
    assert adc_dc.check_cosim_delay() >= adc_dc.MAX_STEP


def block_waveforms(gain, dac, offset, swap_phases=False):
    """Block-run vectors with known gains: four cases of three clocks each."""
    period = adc_dc.PERIOD
    first = adc_dc.FIRST_EDGE + adc_dc.BLOCK_WARMUP * period
    time = np.linspace(0, first + 13 * period, 80001)
    data = {"time": time, "vrefp": np.full_like(time, 1.4), "vrefn": np.full_like(time, 0.4)}
    phase = (time - first) % period
    ph1e = np.where(phase < period / 2 - 0.6e-9, 1.8, 0.0)
    ph2e = np.where((phase > period / 2 + 0.6e-9) | (phase < 0.3e-9), 1.8, 0.0)
    data["ph1e"], data["ph2e"] = (ph2e, ph1e) if swap_phases else (ph1e, ph2e)
    vin = np.zeros_like(time)
    vod = np.zeros_like(time)
    levels = (0.25, -0.25, 0.5, -0.5)
    outs = (gain * 0.25 + offset, -gain * 0.25 + offset, gain * 0.5 - dac, -gain * 0.5 + dac)
    for number in range(4):
        span = (time >= first + 3 * number * period) & (time < first + (3 * number + 3) * period)
        vin[span] = levels[number]
        held = (time >= first + (3 * number + 2) * period) & (time < first + (3 * number + 3.2) * period)
        vod[held] = outs[number]
    data["vinp"], data["vinn"] = 0.9 + vin / 2, 0.9 - vin / 2
    data["outp"], data["outn"] = 0.9 + vod / 2, 0.9 - vod / 2
    return data


def test_block_gains_known_answer():
    gains = adc_dc.block_gains(block_waveforms(1.99, 0.997, 0.001), 1.8, 4)
    assert gains["gain_zero"] == pytest.approx(1.99, rel=1e-6)
    assert gains["gain_dac"] == pytest.approx(0.997, rel=1e-6)
    assert gains["offset"] == pytest.approx(0.001, abs=1e-9)


def test_block_gains_with_swapped_phases_are_wrong():
    gains = adc_dc.block_gains(block_waveforms(1.99, 0.997, 0.001, swap_phases=True), 1.8, 4)
    assert abs(gains["gain_zero"] - 1.99) > 0.1


def test_block_gains_without_edges_fail():
    data = block_waveforms(1.99, 0.997, 0.0)
    data["ph2e"] = np.zeros_like(data["time"])
    with pytest.raises(SystemExit):
        adc_dc.block_gains(data, 1.8, 4)


def test_step_guide_corners_fall_in_phase_2():
    stop = adc_dc.FIRST_EDGE + 3.5 * adc_dc.PERIOD
    line = adc_dc.step_guide(stop).split("\n")[0]
    values = [float(item) for item in line[line.index("(") + 1:line.index(")")].split()]
    times = values[0::2][1:]
    per_clock = round(adc_dc.GUIDE_SPAN / adc_dc.GUIDE_STEP) + 1
    assert len(times) == 3 * per_clock
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for when in times:
        into = (when - adc_dc.FIRST_EDGE) % adc_dc.PERIOD
        assert adc_dc.PERIOD / 2 + 4e-9 < into < adc_dc.PERIOD


SCHEMATIC_MDAC = """.subckt mdac vinp vinn outp outn vdd vss
xarray vinp vinn sump sumn outp outn vdd vss mdac_array
xota sumn sump outp outn vdd vss ota
.ends mdac
"""

EXTRACTED_MDAC = """* mdac, extracted
.subckt mdac vinp vinn outp outn vdd vss
X0 outp xota_vbpc xota_pp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5
Cw0 outp vss 1e-15
.ends
.subckt mdac_array_spare a b
.ends mdac_array_spare
"""


def test_mdac_source_tells_schematic_from_extracted():
    assert adc_dc.mdac_source(SCHEMATIC_MDAC) == "schematic"
    assert adc_dc.mdac_source(EXTRACTED_MDAC) == "extracted layout"


def test_mdac_source_needs_an_mdac():
    with pytest.raises(SystemExit):
        adc_dc.mdac_source(".subckt ota a b\n.ends ota\n")


# Clocks rise at 10 ns and every PERIOD after; phase 2 starts half a clock later, the logic clock
# rises 9 ns into phase 2 and falls 9 ns into the next phase 1
CLOCK_RISES = [10e-9 + number * adc_dc.PERIOD for number in range(4)]
PHASE2_STARTS = [when + adc_dc.PERIOD / 2 for when in CLOCK_RISES]
LCLK_RISES = [when + 9e-9 for when in PHASE2_STARTS]
LCLK_FALLS = [when + 9e-9 for when in CLOCK_RISES]


def test_decision_margin_known_lead_over_the_falling_edge():
    print("decision_margin: decisions 5 and 8 ns into phase 2, stored 9 ns into the next phase 1")
    decisions = [PHASE2_STARTS[0] + 5e-9, PHASE2_STARTS[1] + 8e-9]
    lead = adc_dc.PERIOD / 2 + 9e-9 - 8e-9
    assert adc_dc.decision_margin(decisions, PHASE2_STARTS, LCLK_FALLS) == pytest.approx(lead)
    assert adc_dc.decision_margin(decisions[::-1], PHASE2_STARTS, LCLK_FALLS) == pytest.approx(lead)


def test_decision_margin_against_each_logic_clock_edge():
    decisions = [PHASE2_STARTS[1] + 8e-9]
    assert adc_dc.decision_margin(decisions, PHASE2_STARTS, LCLK_RISES) == pytest.approx(1e-9)
    assert adc_dc.decision_margin(decisions, PHASE2_STARTS, LCLK_FALLS) > 20e-9


def test_decision_margin_edges_in_phase_1_either_side_of_the_falling_edge():
    print("decision_margin: output edges 6 and 10 ns into phase 1, around the 9 ns capture")
    early = CLOCK_RISES[2] + 6e-9
    late = CLOCK_RISES[2] + 10e-9
    assert adc_dc.decision_margin([early], PHASE2_STARTS, LCLK_FALLS) == pytest.approx(3e-9)
    assert adc_dc.decision_margin([early, late], PHASE2_STARTS, LCLK_FALLS) == pytest.approx(-1e-9)
    assert adc_dc.decision_margin([late, early], PHASE2_STARTS, LCLK_FALLS) == pytest.approx(-1e-9)


def test_decision_margin_without_edges_fails():
    with pytest.raises(ValueError):
        adc_dc.decision_margin([], PHASE2_STARTS, LCLK_FALLS)
    with pytest.raises(ValueError):
        adc_dc.decision_margin([PHASE2_STARTS[1] + 5e-9], [], LCLK_FALLS)
    with pytest.raises(ValueError):
        adc_dc.decision_margin([PHASE2_STARTS[1] + 5e-9], PHASE2_STARTS, [])


def test_decision_margin_needs_a_phase_2_and_a_storing_edge():
    with pytest.raises(ValueError):
        adc_dc.decision_margin([CLOCK_RISES[0] + 2e-9], PHASE2_STARTS, LCLK_FALLS)
    with pytest.raises(ValueError):
        adc_dc.decision_margin([PHASE2_STARTS[3] + 5e-9], PHASE2_STARTS, LCLK_FALLS)


def test_logic_codes_are_the_figure():
    wb, wf = stage.true_coefficients(EFG, EM)
    run = synthetic_run()
    run["conversions"][adc_dc.CAL_CONVERSIONS + 1]["code"] += 3
    result = adc_dc.judge(run, wb, wf)
    assert result["level_error_lsb"] > 2.5
    assert result["code_difference"] == 3


def test_a_level_without_a_code_fails():
    run = synthetic_run()
    del run["conversions"][-1]["code"]
    with pytest.raises(SystemExit):
        adc_dc.judge(run, *stage.true_coefficients(EFG, EM))


def test_coefficient_word_in_units_of_2_to_the_18():
    assert adc_dc.coefficient_word(0.5) == 1 << 17
    assert adc_dc.coefficient_word(0.50130) == round(0.50130 * 262144)
    with pytest.raises(ValueError):
        adc_dc.coefficient_word(1.2)


def latch_waves(vdd, rises, falls, digits):
    """qh and ql holding each digit around its falling edge and -1 around every rising edge."""
    time = np.linspace(0, falls[-1] + adc_dc.PERIOD, 40001)
    qh = np.zeros_like(time)
    ql = np.zeros_like(time)
    for when, decision in zip(falls, digits):
        if decision is None:
            continue
        span = (time > when - 5e-9) & (time < when + 5e-9)
        qh[span] = vdd if decision == 1 else 0.0
        ql[span] = vdd if decision >= 0 else 0.0
    assert not any(np.interp(when, time, ql) > vdd / 2 for when in rises)
    return {"time": time, "qh": qh, "ql": ql}


def test_digit_word_reads_the_latches_at_the_falling_edges():
    print("digit_word: D1..D11 held around the falling edges, -1 around the rising ones")
    vdd = 1.8
    period = adc_dc.PERIOD
    rises = [10e-9 + number * period for number in range(14)]
    falls = [when + 21e-9 for when in rises]
    # samp11 rises 2.1 ns after the rising edge of clock 10; D11 is captured on the next fall
    digits = [None, None, 1, 0, -1, 1] + [0] * 6 + [1, -1]
    data = latch_waves(vdd, rises, falls, digits)
    end = rises[12] + 2.1e-9
    word = adc_dc.digit_word(data, falls, end, vdd)
    assert correction.digits_from_word(word) == [1, 0, -1, 1] + [0] * 6 + [1]
    word = adc_dc.digit_word(data, falls, end, vdd, x2=True)
    assert correction.digits_from_word(word) == [0, 0, -1, 1] + [0] * 6 + [1]
    assert correction.digits_from_word(adc_dc.digit_word(data, rises, end, vdd)) != [1, 0, -1, 1] + [0] * 6 + [1]


def test_digit_word_without_its_edges_fails():
    vdd = 1.8
    rises = [10e-9 + number * adc_dc.PERIOD for number in range(14)]
    falls = [when + 21e-9 for when in rises]
    data = latch_waves(vdd, rises, falls, [0] * 14)
    with pytest.raises(SystemExit):
        adc_dc.digit_word(data, falls[:12], rises[12] + 2.1e-9, vdd)
    with pytest.raises(SystemExit):
        adc_dc.digit_word(data, falls[5:], rises[12] + 2.1e-9, vdd)
    with pytest.raises(SystemExit):
        adc_dc.digit_word(data, falls[:12] + falls[13:], rises[12] + 2.1e-9, vdd)


def valid_changes(code, garbled=False):
    changes = {"valid_d": [(0.0, "0"), (100e-9, "1"), (141e-9, "0")]}
    for bit, name in enumerate(adc_dc.CODE_NODES):
        level = "1" if code >> (9 - bit) & 1 else "0"
        changes[name] = [(0.0, "x" if garbled and bit == 4 else "0"), (100e-9, "x" if garbled and bit == 4 else level)]
    return changes


def test_codes_at_valid_known_answer_and_garbled_bit():
    assert adc_dc.codes_at_valid(valid_changes(0b1000000101)) == [(100e-9, 517)]
    with pytest.raises(SystemExit):
        adc_dc.codes_at_valid(valid_changes(517, garbled=True))


def test_attach_codes_by_latency():
    print("attach_codes: VALID three clocks after the conversion's end")
    end = 200e-9
    conversions = [{"kind": "x2_zero", "end": end - 12 * adc_dc.PERIOD}, {"kind": "vin", "end": end}]
    adc_dc.attach_codes(conversions, [(end + 3 * adc_dc.PERIOD + 2e-9, 600)])
    assert conversions[1]["code"] == 600 and "code" not in conversions[0]
    with pytest.raises(SystemExit):
        adc_dc.attach_codes(conversions, [(end + 2 * adc_dc.PERIOD + 2e-9, 600)])
    with pytest.raises(SystemExit):
        adc_dc.attach_codes(conversions, [(end + 2e-9, 600)])
