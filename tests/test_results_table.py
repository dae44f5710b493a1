import pytest

from tools import results_table

VALUES = """row,where,value,unit,netlist
dc_levels,tt,0.45,LSB,extracted
dc_levels,ff_cold,0.88,LSB,extracted
dc_levels_mismatch,tt sample 1,0.8,LSB,extracted
dc_levels_mismatch,tt sample 2,0.59,LSB,extracted
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_corners_land_in_their_columns(tmp_path):
    lines = results_table.table(results_table.read(write(tmp_path, VALUES)))
    assert lines[2] == "| dc_levels | 0.45 |  |  | 0.88 | LSB | extracted |"


def test_samples_give_their_span_in_either_order(tmp_path):
    lines = results_table.table(results_table.read(write(tmp_path, VALUES)))
    assert lines[3].startswith("| dc_levels_mismatch, 2 samples at tt | 0.59 to 0.8 |")
    swapped = VALUES.replace("sample 1,0.8", "sample 1,0.59").replace("sample 2,0.59", "sample 2,0.8")
    lines = results_table.table(results_table.read(write(tmp_path, swapped)))
    assert lines[3].startswith("| dc_levels_mismatch, 2 samples at tt | 0.59 to 0.8 |")


def test_statistic_rows_keep_their_label(tmp_path):
    text = VALUES + 'caldac_match,"tt, 3sigma of 30 samples",-0.013,%,schematic\n' \
        + 'caldac_match,"tt, 3sigma of 30 samples",0.039,%,schematic\n'
    lines = results_table.table(results_table.read(write(tmp_path, text)))
    assert lines[4].startswith("| caldac_match, tt, 3sigma of 30 samples | -0.013 to 0.039 |")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read(write(tmp_path, VALUES.replace("0.88", "n/a")))


def test_other_columns_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read(write(tmp_path, VALUES.replace("netlist", "source")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", str(tmp_path / "none.csv")])


def test_source_column_from_the_rows_benches(tmp_path):
    origin = results_table.sources(results_table.ROOT / "signoff" / "cyclic_adc.toml")
    assert origin["dc_levels"] == "whole circuit, extracted MDAC"
    assert origin["sndr"].startswith("model")
    assert origin["switch_ron"] == "schematic"
    lines = results_table.table(results_table.read(write(tmp_path, VALUES)), origin=origin)
    assert lines[0].endswith("| Unit | Source |")
    assert lines[2].endswith("| LSB | whole circuit, extracted MDAC |")


def test_row_without_a_source_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.table(results_table.read(write(tmp_path, VALUES)), origin={"dc_levels": "x"})


def test_bench_without_a_source_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[[spec]]\nname = "speed"\nfigure = "nobench.speed"\nmax = 1\n')
    with pytest.raises(ValueError):
        results_table.sources(config)
