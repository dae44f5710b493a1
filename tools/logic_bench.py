"""Logic bench: the self-checking bench around the model, and the reset test on RTL and gates."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import icarus  # noqa: E402

BENCH = ROOT / "tb" / "logic_tb.sv"
RESET = ROOT / "tb" / "reset_tb.sv"
STAGE = ROOT / "model" / "stage_model.sv"

# The gate-level reset test needs a short calibration, so the netlist is built for one
RESET_CAL_CONVERSIONS = 8


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    print(f"logic: working in {work}", file=sys.stderr)

    print("logic: self-checking bench around the model", file=sys.stderr)
    icarus.compile_bench(icarus.LOGIC + icarus.MODEL + [BENCH], "logic_tb", work / "logic_tb.vvp",
                         log=work / "logic_tb.build.log")
    text = icarus.run(work / "logic_tb.vvp", log=work / "logic_tb.log")
    report_lines(text, "logic")
    failures = icarus.figure(text, "failures")

    print("logic: reset test on the RTL", file=sys.stderr)
    icarus.compile_bench(icarus.LOGIC + [STAGE, RESET], "reset_tb", work / "reset_rtl.vvp",
                         log=work / "reset_rtl.build.log")
    text = icarus.run(work / "reset_rtl.vvp", log=work / "reset_rtl.log")
    report_lines(text, "reset")
    unknown_rtl = icarus.figure(text, "unknown_outputs")

    print("logic: reset test on the Yosys netlist", file=sys.stderr)
    gates = synthesise(work)
    icarus.compile_bench([gates, STAGE, RESET], "reset_tb", work / "reset_gates.vvp", defines=["GATES"],
                         log=work / "reset_gates.build.log")
    text = icarus.run(work / "reset_gates.vvp", log=work / "reset_gates.log")
    report_lines(text, "reset")
    unknown_gates = icarus.figure(text, "unknown_outputs")

    print(f"logic: unknown outputs {unknown_rtl} on the RTL, {unknown_gates} on the gates", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def synthesise(work):
    """Generic gates from Yosys, so that unknowns travel through real muxes and not through if."""
    netlist = work / "adc_logic_gates.v"
    sources = " ".join(str(path) for path in icarus.LOGIC)
    script = (f"read_slang {sources} --top adc_logic -G CAL_CONVERSIONS={RESET_CAL_CONVERSIONS}\n"
              "synth -top adc_logic -flatten -noabc\n"
              f"write_verilog -noattr {netlist}\n")
    (work / "gates.ys").write_text(script)
    log = work / "gates.log"
    with open(log, "w") as handle:
        done = subprocess.run(["yosys", "-q", "-s", str(work / "gates.ys")], stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not netlist.is_file():
        raise SystemExit(f"logic: yosys failed, see {log}")
    return netlist


def report_lines(text, prefix):
    for line in text.splitlines():
        if line.startswith((f"{prefix}:", "FAIL")):
            print(line, file=sys.stderr)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    main()
