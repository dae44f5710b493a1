import pytest

from tools import icarus


def test_figures_are_read_by_name():
    text = "logic: ramp\nfailures = 0\nunknown_outputs = 3\nwb_error_lsb = 0.5\n"
    assert icarus.figure(text, "failures") == 0
    assert icarus.figure(text, "unknown_outputs") == 3
    assert icarus.figure(text, "wb_error_lsb") == pytest.approx(0.5)


@pytest.mark.parametrize("text", ["", "failures = x\n", "failures = 1\nfailures = 0\n", "failures: 0\n",
                                  "unknown_failures = 0\n"])
def test_missing_duplicated_or_garbled_figure_fails(text):
    with pytest.raises(SystemExit):
        icarus.figure(text, "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(SystemExit):
        icarus.compile_bench([tmp_path / "none.sv"], "none", tmp_path / "none.vvp")
