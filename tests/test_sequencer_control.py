from tools import control_trace


def test_control_lines_keep_their_clocks():
    recorded = [line.strip() for line in control_trace.CASE.read_text().splitlines()
                if line.strip() and not line.startswith("#")]
    now = control_trace.trace(control_trace.ROOT / "rtl" / "sequencer.sv")
    assert len(now) == len(recorded)
    changed = [(old, new) for old, new in zip(recorded, now) if old != new]
    assert not changed, f"{len(changed)} clocks differ, first {changed[0]}"


def test_trace_sees_every_calibration_kind():
    recorded = [line.split()[1] for line in control_trace.CASE.read_text().splitlines()
                if line.strip() and not line.startswith("#")]
    assert {"10001", "10010", "10100", "11000"} <= {bits[5:] for bits in recorded}
    assert any(bits[1] == "1" for bits in recorded)
