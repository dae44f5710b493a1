import pytest

from tools import lms_bench

BAND = 2.0 ** -12


def rows_from(kinds, wb_errors, wf_errors):
    return [{"kind": kind, "wb": 0.5 + wb * BAND, "wf": 0.5 + wf * BAND, "offset": 0.0}
            for kind, wb, wf in zip(kinds, wb_errors, wf_errors)]


def test_true_coefficients():
    wb, wf = lms_bench.true_coefficients(0.02, 0.01)
    assert wb == pytest.approx(1 / (0.98 * 2.01), rel=1e-12)
    assert wf == pytest.approx(1.01 / 2.01, rel=1e-12)
    assert lms_bench.true_coefficients(0.02, -0.01)[1] == pytest.approx(0.99 / 1.99, rel=1e-12)


def test_settling_counts_the_update_that_last_enters():
    assert lms_bench.settled_after([5, 3, 0.5, 2, 0.9, 0.2]) == 5
    assert lms_bench.settled_after([-3, -0.5]) == 2
    assert lms_bench.settled_after([0.5, 0.2]) == 0
    assert lms_bench.settled_after([0.5, 2]) is None


def test_each_coefficient_counts_its_own_updates():
    kinds = [1, 2, 3, 4, 1, 2, 3, 4]
    rows = rows_from(kinds, [3, 2, 2, 2, 0.5, 0.2, 0.2, 0.2], [0, 0, 0, -4, -4, -4, -4, 0.3])
    result = lms_bench.judge(0.0, 0.0, rows, len(rows))
    assert result["wb_error"] == pytest.approx(0.2)
    assert result["wf_error"] == pytest.approx(0.3)
    assert result["wb_samples"] == 3
    assert result["wf_samples"] == 2
    assert result["conversions"] == 8


def test_a_coefficient_that_ends_outside_counts_past_the_calibration():
    rows = rows_from([1, 2, 3, 4], [0.1, 0.1, 0.1, 0.1], [0, 0, 0, 1.5])
    result = lms_bench.judge(0.0, 0.0, rows, 4)
    assert result["wf_samples"] == 5
    assert result["wb_samples"] == 0


def test_worst_case_in_either_order():
    first = {"wb_error": 0.3, "wf_error": -0.9, "wb_samples": 100, "wf_samples": 900, "conversions": 1800}
    second = {"wb_error": -0.7, "wf_error": 0.2, "wb_samples": 2000, "wf_samples": 50, "conversions": 4000}
    for results in ([first, second], [second, first]):
        figures = lms_bench.worst(results)
        assert figures["wb_error_lsb"] == pytest.approx(0.7)
        assert figures["wf_error_lsb"] == pytest.approx(0.9)
        assert figures["samples"] == 2000
        assert figures["conversions"] == 4000


GOOD = """calibration 2
update 1 1 131072 131072 0
update 2 2 131080 131072 -3
done 2
"""


def test_parse_reads_the_updates():
    length, rows = lms_bench.parse(GOOD)
    assert length == 2
    assert [row["kind"] for row in rows] == [1, 2]
    assert rows[1]["wb"] == pytest.approx(131080 / 2 ** 18)
    assert rows[1]["offset"] == pytest.approx(-3 / 2 ** 18)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("calibration 2\n", ""),
    GOOD.replace("done 2\n", ""),
    GOOD.replace("done 2", "done 3"),
    GOOD.replace("calibration 2", "calibration 3"),
    GOOD.replace("131080", "13108x"),
    GOOD.replace("update 2 2", "update 3 2"),
    GOOD.replace("update 2 2", "update 2 7"),
    GOOD.replace("done 2\n", "calibration did not complete after 2 updates\n"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(SystemExit):
        lms_bench.parse(text)


def test_no_case_fails():
    with pytest.raises(SystemExit):
        lms_bench.worst([])
