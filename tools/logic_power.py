"""Logic supply current at typical, from the synthesised logic and OpenSTA's power report."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VOLTS = 1.8
PERIOD_NS = 41.667
ACTIVITY = 0.1
TOP = "adc_logic"


def estimate(work):
    """Synthesise the whole logic in rtl/ into work and return its current at 24 MHz.

    Booth encoding of the correction's multiplier cuts the synthesis from 80 s to 11 s of CPU and
    the cell count from about 4,000 to 3,300.
    """
    work = Path(work)
    if not LIBERTY.is_file():
        raise SystemExit(f"logic_power: no Liberty at {LIBERTY}")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("logic_power: no SystemVerilog in rtl/")
    netlist = work / "logic_synth.v"
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {TOP}\n"
              f"synth -top {TOP} -flatten -booth\n"
              f"dfflibmap -liberty {LIBERTY}\n"
              f"abc -liberty {LIBERTY}\n"
              f"opt_clean\n"
              f"write_verilog -noattr {netlist}\n")
    (work / "synth.ys").write_text(script)
    run(["yosys", "-q", "-s", str(work / "synth.ys")], work / "synth.log")
    (work / "power.tcl").write_text(power_script(netlist))
    text = run(["sta", "-no_init", "-exit", str(work / "power.tcl")], work / "power.log")
    return parse(text)


def power_script(netlist):
    """OpenSTA commands for the typical power of a netlist, every net at the same activity.

    Give every net ACTIVITY instead of propagating it from the inputs. Propagated through the
    sequencer's counter, the activity left the counter stuck and picked one operand of the
    correction's multiplier, whose XOR trees then gave 0.4 mW or 32 mW for equivalent logic.
    """
    return (f"read_liberty {LIBERTY}\n"
            f"read_verilog {netlist}\n"
            f"link_design {TOP}\n"
            f"create_clock -name lclk -period {PERIOD_NS} [get_ports lclk]\n"
            f"set_power_activity -global -activity {ACTIVITY}\n"
            f"set_load 0.01 [all_outputs]\n"
            f"report_power\n"
            f"exit\n")


def parse(text):
    """Total power from an OpenSTA report_power table, as a current at VOLTS."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not match:
        raise SystemExit("logic_power: report_power printed no Total row")
    try:
        watts = float(match.group(4))
    except ValueError:
        raise SystemExit(f"logic_power: unreadable total {match.group(4)!r}") from None
    if watts <= 0:
        raise SystemExit(f"logic_power: total power {watts} W is not positive")
    return {"power_mw": watts * 1e3, "current_ma": watts / VOLTS * 1e3}


def run(command, log):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise SystemExit(f"logic_power: {command[0]} failed, see {log}")
    return done.stdout


if __name__ == "__main__":
    print(estimate(sys.argv[1] if len(sys.argv) > 1 else "."))
