import pytest

from tools import vcd

GOOD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! x.run_d $end
$var wire 1 " x.dig0 $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#2000000
1!
1"
#5000000
0!
"""


def test_reads_times_and_values(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(GOOD)
    changes = vcd.read(path)
    assert changes["x.run_d"] == [(0.0, "0"), (pytest.approx(2e-9), "1"), (pytest.approx(5e-9), "0")]
    assert vcd.value_at(changes["x.run_d"], 3e-9) == "1"
    assert vcd.value_at(changes["x.run_d"], 6e-9) == "0"
    assert vcd.value_at(changes["x.dig0"], 1e-9) == "x"


def test_timescale_in_ps(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(GOOD.replace("1 fs", "10 ps"))
    assert vcd.read(path)["x.run_d"][1][0] == pytest.approx(2e-5)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("$timescale 1 fs $end\n", ""),
    GOOD.replace("1!\n", "7!\n"),
    GOOD.replace("#5000000", "#5000000\nrubbish"),
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "a.vcd"
    path.write_text(text)
    with pytest.raises(ValueError):
        vcd.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        vcd.read(tmp_path / "none.vcd")
