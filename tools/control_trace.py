"""Control-line trace of a sequencer, which the transistor-level bench depends on clock by clock."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import icarus  # noqa: E402

BENCH = ROOT / "tb" / "control_tb.sv"
CASE = ROOT / "tests" / "cases" / "sequencer_control.txt"


def trace(sequencer):
    """Lines 'clock bits' of run, first0, samp0, samp11, rst, calmode, selp, seln, selz, selh."""
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "control.vvp"
        icarus.compile_bench([sequencer, BENCH], "control_tb", image, log=Path(work) / "build.log")
        text = icarus.run(image)
    lines = [line for line in text.splitlines() if line and line[0].isdigit()]
    if not lines:
        raise SystemExit("control_trace: the bench printed no trace")
    return lines


def main():
    """Write the case file from the sequencer at a given commit."""
    commit = sys.argv[1] if len(sys.argv) > 1 else "5f2ae66"
    source = subprocess.run(["git", "show", f"{commit}:rtl/sequencer.sv"], cwd=ROOT, check=True,
                            stdout=subprocess.PIPE, text=True).stdout
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "sequencer.sv"
        path.write_text(source)
        lines = trace(path)
    header = (f"# Control lines of rtl/sequencer.sv at commit {commit}, one line a clock: clock, then run first0\n"
              f"# samp0 samp11 rst calmode selp seln selz selh. Written by tools/control_trace.py from\n"
              f"# tb/control_tb.sv.\n")
    CASE.write_text(header + "\n".join(lines) + "\n")
    print(f"control_trace: {len(lines)} clocks written to {CASE}")


if __name__ == "__main__":
    main()
