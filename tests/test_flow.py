import shutil
import sys
from pathlib import Path

import pytest

from tools import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Worst slacks over the corners
def test_worst_slacks_from_either_corner():
    figures = flow.corner_figures(case("corners.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.7619)
    assert figures["hold_slack_ns"] == pytest.approx(0.1101)
    assert figures["max_slew_violations"] == 1
    assert figures["antenna_violations"] == 2


def test_worst_slacks_with_the_corners_swapped():
    figures = flow.corner_figures(case("corners_swapped.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.7619)
    assert figures["hold_slack_ns"] == pytest.approx(0.1101)
    assert figures["corners"]["slow"]["setup_slack_ns"] == pytest.approx(1.6170)


def test_negative_slack_is_the_worst():
    figures = flow.corner_figures(case("corners_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)
    assert figures["max_capacitance_violations"] == 3


@pytest.mark.parametrize("old, new", [
    ("fast hold_slack_ns 0.1101", ""),
    ("slow setup_slack_ns 0.7619", "slow setup_slack_ns n/a"),
    ("slow setup_slack_ns 0.7619", "slow setup_slack_ns 1e30"),
    ("slow setup_slack_ns 0.7619", "slow setup_slack_ns nan"),
    ("antenna_violations 2", ""),
    ("antenna_violations 2", "antenna_violations -2"),
    ("max_slew_violations 1", "max_slew_violations 1\nmax_slew_violations 0"),
    ("fast setup_slack_ns 1.6170", "typical setup_slack_ns 1.6170"),
])
def test_missing_or_garbled_corner_report_fails(old, new):
    text = case("corners.rpt").replace(old, new)
    with pytest.raises(SystemExit):
        flow.corner_figures(text)


def test_empty_corner_report_fails():
    with pytest.raises(SystemExit):
        flow.corner_figures("")


# Routing violations
def test_routing_violations_listed_and_logged():
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_clean_routing():
    assert flow.route_violations("", case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("", "route.log"),
    ("route_drc.rpt", "route_clean.log"),
])
def test_routing_report_and_log_disagree(report, log):
    with pytest.raises(SystemExit):
        flow.route_violations(case(report) if report else "", case(log))


def test_routing_log_without_count_fails():
    with pytest.raises(SystemExit):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# Cells and area
def test_cells_less_fill_and_tap():
    usage = flow.cell_usage(case("final_report.log"))
    assert usage["cells"] == 559
    assert usage["area_um2"] == pytest.approx(12876.10 - 7279.48 - 215.21)


@pytest.mark.parametrize("old, new", [
    ("Cell type report:", "Cell report:"),
    ("  Total                                  1979   12876.10", ""),
    ("  Total                                  1979   12876.10", "  Total                                  many   12876.10"),
])
def test_missing_or_garbled_cell_report_fails(old, new):
    with pytest.raises(SystemExit):
        flow.cell_usage(case("final_report.log").replace(old, new))


# Die
def test_die_size_from_def():
    assert flow.die_size(case("final.def")) == ("adc_logic", pytest.approx(223.63), pytest.approx(180.5))


def test_def_without_die_area_fails():
    with pytest.raises(SystemExit):
        flow.die_size(case("final.def").replace("DIEAREA", "DIE"))


# Whole collection
def lay_out(tmp_path):
    folders = {name: tmp_path / name for name in ("results", "logs", "reports")}
    for folder in folders.values():
        folder.mkdir()
    shutil.copy(CASES / "corners.rpt", folders["reports"] / "6_corners.rpt")
    shutil.copy(CASES / "route_drc.rpt", folders["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "route.log", folders["logs"] / "5_2_route.log")
    shutil.copy(CASES / "final_report.log", folders["logs"] / "6_report.log")
    shutil.copy(CASES / "power.rpt", folders["reports"] / "6_power.rpt")
    shutil.copy(CASES / "activity.rpt", folders["reports"] / "6_activity.rpt")
    shutil.copy(CASES / "final.def", folders["results"] / "6_final.def")
    return folders


def test_collect_sums_the_violations(tmp_path):
    figures = flow.collect(lay_out(tmp_path))
    assert figures["violations"] == 3 + 1 + 2
    assert figures["setup_slack_ns"] == pytest.approx(0.7619)
    assert figures["hold_slack_ns"] == pytest.approx(0.1101)
    assert figures["power_mw"] == pytest.approx(0.36)
    assert figures["current_ma"] == pytest.approx(0.2)
    assert figures["cells"] == 559


@pytest.mark.parametrize("missing", ["reports/6_corners.rpt", "reports/5_route_drc.rpt",
                                     "logs/6_report.log", "reports/6_power.rpt", "reports/6_activity.rpt"])
def test_collect_fails_on_a_missing_report(tmp_path, missing):
    lay_out(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(SystemExit):
        flow.collect({name: tmp_path / name for name in ("results", "logs", "reports")})


def test_garbled_power_report_fails(tmp_path):
    folders = lay_out(tmp_path)
    path = folders["reports"] / "6_power.rpt"
    path.write_text(path.read_text().replace("3.600000e-04", "-nan"))
    with pytest.raises(SystemExit):
        flow.collect(folders)


# Failing steps
def test_failing_step_stops_the_flow(tmp_path):
    command = [sys.executable, "-c", "print('scripts/flow.sh 5_2_route detail_route'); raise SystemExit(2)"]
    with pytest.raises(SystemExit, match="route failed"):
        flow.run(command, tmp_path / "step.log", {}, "route")
    assert "5_2_route" in (tmp_path / "step.log").read_text()


def test_no_output_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        flow.parse_arguments([])


# Typical power
def test_total_power_and_current():
    power = flow.typical_power(case("power.rpt"))
    assert power["power_mw"] == pytest.approx(0.36)
    assert power["current_ma"] == pytest.approx(0.2)


@pytest.mark.parametrize("old, new", [("Total ", "Sum "), ("3.600000e-04", "n/a"),
                                      ("3.600000e-04", "0.000000e+00"), ("3.600000e-04", "inf")])
def test_missing_or_garbled_power_fails(old, new):
    with pytest.raises(SystemExit):
        flow.typical_power(case("power.rpt").replace(old, new))


ANNOTATION = "vcd         13642\nunannotated     0\n"


def test_activity_annotation_counts_the_vcd_pins():
    assert flow.activity_annotation(ANNOTATION) == 13642


@pytest.mark.parametrize("text", ["", "vcd 13642\n", ANNOTATION.replace("13642", "0"),
                                  ANNOTATION.replace("unannotated     0", "unannotated     12"),
                                  ANNOTATION.replace("13642", "many")])
def test_activity_annotation_missing_partial_or_garbled_fails(text):
    with pytest.raises(SystemExit):
        flow.activity_annotation(text)
