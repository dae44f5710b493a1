import pytest

from tools import logic_power

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.05e-04   3.12e-06   1.24e-09   1.08e-04  94.5%
----------------------------------------------------------------
Total                  1.08e-04   6.11e-06   2.02e-09   1.8e-04 100.0%
"""


def test_total_power_to_current():
    result = logic_power.parse(REPORT)
    assert result["power_mw"] == pytest.approx(0.18)
    assert result["current_ma"] == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["", REPORT.replace("Total ", "Sum "), REPORT.replace("1.8e-04", "n/a"),
                                  REPORT.replace("1.8e-04", "0.0")])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(SystemExit):
        logic_power.parse(text)


def test_every_net_gets_the_activity():
    print("logic_power: one activity of 0.1 on every net, none propagated from the inputs")
    script = logic_power.power_script("logic_synth.v")
    assert "set_power_activity -global -activity 0.1\n" in script
    assert "-input" not in script
    assert "create_clock -name lclk -period 41.667 " in script
