"""Whole-converter DC bench: coefficients from the MDAC block, then one transistor-level run."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import correction, logic_power, schedule, vcd  # noqa: E402
from tools.usage import cpu_seconds  # noqa: E402

PERIOD = schedule.PERIOD
FIRST_EDGE = 10e-9
CAL_CONVERSIONS = 4

# Eight DC levels in units of Vref: full scale, and either side of both thresholds
LEVELS = (0.95, -0.95, 0.26, 0.24, -0.24, -0.26, 0.6, -0.45)

# Simulator settings shared by the block run and the whole-circuit run
# KLU and bypass keep the whole run near 7 CPU-minutes; reltol 1e-4 or Gear integration doubles it.
OPTIONS = ".option reltol=1e-3 klu bypass=1"
MAX_STEP = 2e-9

# Forced time points from 3.5 to 12.5 ns into every phase 2, where the comparator strobe and the
# logic clock snap out of their RC delays through Schmitt triggers. Across a 2 ns step the snap
# lands anywhere in the step and the StrongARM latches can stay unresolved.
GUIDE_START = 3.5e-9
GUIDE_SPAN = 9e-9
GUIDE_STEP = 0.5e-9

# Clocks of OTA reset ahead of the block run's first case, as the sequencer settles after PD.
# The extracted MDAC's common mode starts 0.4 V low and takes about 400 ns to reach VCM; read
# at once, the x2 gain came out 0.2 % under the whole circuit's at ss_cold and ss_hot.
BLOCK_WARMUP = 10

# Calibration conversions in the sequencer's order, with their known inputs
CAL_KINDS = (("x2_pos", 0.25), ("x2_neg", -0.25), ("x2_zero", 0.0), ("half", 0.5))

# Conversion j samples in bench clocks 17 + 12 j (phase 2) and 18 + 12 j (phase 1), once the
# sequencer's 16 clocks of settling after PD have passed
FIRST_SAMPLE_CLOCK = 17

# The logic captures each decision on the falling logic clock edge after it and stores it on the
# next rising edge. The correction sums the digits as they are stored and finishes in the clock
# after the last one, so a code comes out three clocks after the conversion's last decision.
CODE_LATENCY = 3

LOGIC_OUTPUTS = ("run_d", "first0_d", "samp0_d", "samp11_d", "rst_d", "calmode_d",
                 "selp_d", "seln_d", "selz_d", "selh_d", "valid_d", "caldone_d")
CODE_NODES = tuple(f"code{bit}_d" for bit in range(9, -1, -1))
COEFFICIENT_UNIT = 2 ** -18


def main():
    started = time.time()
    corner = environment()
    levels = chosen_levels(os.environ.get("ADC_DC_LEVELS"))
    work = Path(corner["dir"])
    print(f"adc_dc: corner {corner['name']}, working in {work}", file=sys.stderr)
    netlist = Path(corner["netlist"]).read_text(errors="replace")
    print(f"adc_dc: MDAC from its {mdac_source(netlist)}", file=sys.stderr)

    gains = block_coefficients(work, corner)
    wb, wf = correction.coefficients(gains["gain_zero"], gains["gain_dac"])
    print(f"adc_dc: block gains {gains}", file=sys.stderr)
    build_logic(work, wb, wf)

    check_cosim_delay()
    run = whole_circuit(work, corner, levels)
    result = judge(run, wb, wf, levels)
    logic = logic_power.estimate(work)

    analog_ma = run["supply_ma"]
    figures = {
        "max_error_lsb": result["max_error_lsb"],
        "level_error_lsb": result["level_error_lsb"],
        "cal_error_lsb": result["cal_error_lsb"],
        "code_difference": result["code_difference"],
        "offset_lsb": result["offset_lsb"],
        "wb": wb,
        "wf": wf,
        "x2_gain_block": gains["gain_zero"],
        "x2_gain_circuit": result["x2_gain_circuit"],
        "x2_gain_gap_pct": gain_gap_pct(gains["gain_zero"], result["x2_gain_circuit"]),
        "analog_ma": analog_ma,
        "logic_ma": logic["current_ma"],
        "supply_ma": analog_ma + logic["current_ma"],
        "logic_gap_min_ns": run["logic_gap_ns"],
        "decision_margin_ns": run["decision_margin_ns"],
        "clocks": clock_count(levels),
        "cpu_s": cpu_seconds(),
        "wall_s": time.time() - started,
    }
    for index, row in enumerate(result["rows"]):
        print(f"adc_dc: conversion {index} {row}", file=sys.stderr)
    (work / "conversions.json").write_text(json.dumps({"rows": result["rows"], "figures": figures}, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def environment():
    names = {"name": "SIGNOFF_CORNER", "dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER",
             "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD", "vrefp": "SIGNOFF_VREFP",
             "vrefn": "SIGNOFF_VREFN"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SystemExit(f"adc_dc: not run by signoff, missing {' '.join(missing)}")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "vrefp", "vrefn"):
        corner[key] = float(corner[key])
    return corner


def build_logic(work, wb, wf):
    """Build the whole logic for Icarus with the block's coefficients as its reset values."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("adc_dc: no SystemVerilog in rtl/")
    command = ["iverilog", "-g2012", f"-Padc_logic.CAL_CONVERSIONS={CAL_CONVERSIONS}",
               f"-Padc_logic.WB_INIT={coefficient_word(wb)}", f"-Padc_logic.WF_INIT={coefficient_word(wf)}",
               "-s", "adc_logic", "-o", str(work / "adc_logic.vvp")] + sources
    subprocess.run(command, check=True)


def coefficient_word(value):
    """A coefficient in the logic's fixed point, units of 2^-18."""
    if not 0 < value < 1:
        raise ValueError(f"coefficient out of range: {value}")
    return round(value / COEFFICIENT_UNIT)


def ngspice(work, deck, name):
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise SystemExit(f"adc_dc: ngspice failed in {name}, see {log}")
    return text


def header(corner):
    # ngspice keeps the first definition of a subcircuit, so an extracted mdac in the netlist
    # stands in for the schematic one that mdac.spice and adc.spice bring in after it.
    return (f".include {corner['header']}\n.include {corner['netlist']}\n"
            f".include {ROOT / 'spice' / 'mdac.spice'}\n")


def mdac_source(text):
    """Say whether a netlist's mdac is the flat extracted one or the schematic built on mdac_array."""
    found = re.search(r"^\s*\.subckt\s+mdac\s(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not found:
        raise SystemExit("adc_dc: the netlist defines no mdac")
    return "schematic" if re.search(r"\bmdac_array\b", found.group(1), re.I) else "extracted layout"


def block_coefficients(work, corner):
    """Stage gains from the MDAC block: x2 gain at +-Vref/4 and DAC gain at +-Vref/2.

    The block runs with the converter's own clock generator and switch decode, and the
    sequencer's mode bits come from sources. Ideal control edges gave an x2 gain 0.25 % below
    the whole circuit's at ff_cold.
    """
    vref = corner["vrefp"] - corner["vrefn"]
    vcm = (corner["vrefp"] + corner["vrefn"]) / 2
    vdd = corner["vdd"]
    cases = ((0.25, True), (-0.25, True), (0.5, False), (-0.5, False))
    clocks = [(11, True)] * BLOCK_WARMUP + [(index, x2) for _, x2 in cases for index in (11, 0, 1)]
    stop = FIRST_EDGE + (len(clocks) + 0.9) * PERIOD

    lines = ["* MDAC coefficient run", header(corner), f".include {ROOT / 'spice' / 'clockgen.spice'}",
             f".include {ROOT / 'spice' / 'comparators.spice'}"]
    lines.append(f"vsup vdd 0 {vdd}")
    lines.append(f"vrp vrefp_s 0 {corner['vrefp']}\nrrp vrefp_s vrefp 2\ncrp vrefp 0 10n")
    lines.append(f"vrn vrefn_s 0 {corner['vrefn']}\nrrn vrefn_s vrefn 2\ncrn vrefn 0 10n")
    lines.append(f"vclk clk_s 0 pulse(0 {vdd} {FIRST_EDGE:.4e} 100p 100p {PERIOD / 2 - 100e-12:.5e} {PERIOD:.5e})")
    lines.append("rclk clk_s clk 50")
    for name, text in schedule.mode_pwl(clocks, vdd, FIRST_EDGE).items():
        lines.append(f"v{name} {name}_s 0 pwl({text})\nr{name} {name}_s {name} 2k")
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcm + sign * cases[0][0] * vref / 2)]
        for number, (level, _) in enumerate(cases[1:], start=1):
            # Step VIN while the OTA is reset and C1 and C2 track it. The extracted VIN wiring
            # couples into the MDAC, and a step at the end of the previous case's amplify phase
            # took 1.5 to 2.4 mV from its held residue.
            begin = FIRST_EDGE + (BLOCK_WARMUP + 3 * number + 0.25) * PERIOD
            points += [(begin, points[-1][1]), (begin + 1e-9, vcm + sign * level * vref / 2)]
        text = " ".join(f"{when:.5e} {value:.6f}" for when, value in points)
        lines.append(f"vin{side} vin{side}_s 0 pwl({text})\nrin{side} vin{side}_s vin{side} 50")
    lines.append("xclk clk ph1 ph2 ph1e ph2e lclk vdd 0 clockgen")
    lines.append("xdec ph1 ph2 ph1e ph2e run first0 samp0 samp11 rst calmode qh qhb ql"
                 " smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst"
                 " cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk vdd 0 decode")
    lines.append("vpd pd 0 0")
    lines.append("xbias pd ib1 ib2 vcmi vdd 0 bias")
    # Wire estimates of the top level
    lines.append("cw_ib1 ib1 0 50f\ncw_ib2 ib2 0 50f\ncw_vcmi vcmi 0 150f\ncw_vcm vcm 0 50f")
    lines.append("cw_outp outp 0 30f\ncw_outn outn 0 30f\ncw_lclk lclk 0 20f")
    lines.append("cw_ph1 ph1 0 30f\ncw_ph2 ph2 0 30f\ncw_ph1e ph1e 0 30f\ncw_ph2e ph2e 0 30f")
    lines.append("xcal vrefp vrefn 0 0 0 0 calp caln thp thn vcm vdd 0 caldac")
    lines.append("xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out"
                 " dacp dacn dacz chtrk chhold orst ib1 outp outn vdd 0 mdac")
    # The comparators and their selectors as in the converter, so that their kick on the held
    # residue is part of the gains; D1 is +1 and -1 for the +-Vref/2 cases
    lines.append("xcmp outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb"
                 " cmpclk qh qhb ql qlb vdd 0 comparators")
    probes = ["v(outp)", "v(outn)", "v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)", "v(ph1e)", "v(ph2e)"]
    lines.append(".save " + " ".join(probes))
    lines += transient(stop)
    lines.append("wrdata block.txt " + " ".join(probes))
    lines.append(".endc\n.end\n")
    ngspice(work, "\n".join(lines), "mdac_block")

    table = np.loadtxt(work / "block.txt")
    if table.ndim != 2 or table.shape[1] != 2 * len(probes):
        raise SystemExit("adc_dc: block.txt does not hold the probed vectors")
    data = {"time": table[:, 0]}
    for column, name in enumerate(["outp", "outn", "vinp", "vinn", "vrefp", "vrefn", "ph1e", "ph2e"]):
        data[name] = table[:, 2 * column + 1]
    return block_gains(data, vdd, len(cases))


def block_gains(data, vdd, count):
    """x2 and DAC gains from the block run: cases of clocks 11, 0 and 1, read in clock 1's phase 2."""
    ph1e_falls = crossings(data["time"], data["ph1e"], vdd / 2, falling=True)
    ph2e_falls = crossings(data["time"], data["ph2e"], vdd / 2, falling=True)
    out = []
    inp = []
    for number in range(count):
        sampled = FIRST_EDGE + (BLOCK_WARMUP + 3 * number + 1) * PERIOD
        held = FIRST_EDGE + (BLOCK_WARMUP + 3 * number + 2.5) * PERIOD
        sample_at = [when for when in ph1e_falls if when > sampled]
        hold_at = [when for when in ph2e_falls if when > held]
        if not sample_at or not hold_at:
            raise SystemExit(f"adc_dc: block case {number} has no sampling or hold edge")
        sample_at, hold_at = sample_at[0], hold_at[0] - 0.2e-9
        vref_pins = interp(data, "vrefp", hold_at) - interp(data, "vrefn", hold_at)
        out.append((interp(data, "outp", hold_at) - interp(data, "outn", hold_at)) / vref_pins)
        inp.append((interp(data, "vinp", sample_at) - interp(data, "vinn", sample_at)) / vref_pins)
    gain_zero = (out[0] - out[1]) / (inp[0] - inp[1])
    gain_dac = (gain_zero * (inp[2] - inp[3]) - (out[2] - out[3])) / 2
    return {"gain_zero": gain_zero, "gain_dac": gain_dac, "offset": (out[0] + out[1]) / 2}


def whole_circuit(work, corner, levels):
    """One transistor-level run: four calibration conversions, then the DC levels."""
    vref = corner["vrefp"] - corner["vrefn"]
    vcm = (corner["vrefp"] + corner["vrefn"]) / 2
    vdd = corner["vdd"]
    stop = FIRST_EDGE + (clock_count(levels) + CODE_LATENCY + 0.9) * PERIOD

    lines = ["* Cyclic ADC DC levels", header(corner), f".include {ROOT / 'spice' / 'adc.spice'}"]
    lines.append(f"vsup vsup 0 {vdd}\nrsup vsup vdd 1")
    lines.append(f"vrp vrefp_s 0 {corner['vrefp']}\nrrp vrefp_s vrefp 2\ncrp vrefp 0 10n")
    lines.append(f"vrn vrefn_s 0 {corner['vrefn']}\nrrn vrefn_s vrefn 2\ncrn vrefn 0 10n")
    lines.append(f"vclk clk_s 0 pulse(0 {vdd} {FIRST_EDGE:.4e} 100p 100p {PERIOD / 2 - 100e-12:.5e} {PERIOD:.5e})")
    lines.append("rclk clk_s clk 50")
    # A 0.3 ns PD pulse resets the sequencer and stops the bias, which the sequencer waits for.
    # CAL rises inside the pulse and stays high past the sequencer's settling, which takes it as
    # a request once its reset ends.
    lines.append(f"vpd pd_s 0 pwl(0 0 1n 0 1.1n {vdd} 1.3n {vdd} 1.4n 0)\nrpd pd_s pd 1k")
    lines.append(f"vcal cal_s 0 pwl(0 0 1.0n 0 1.2n {vdd} 1000n {vdd} 1000.2n 0)\nrcal cal_s cal 1k")
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcm + sign * levels[0] * vref / 2)]
        for number, level in enumerate(levels):
            conversion = CAL_CONVERSIONS + number
            begin = FIRST_EDGE + (FIRST_SAMPLE_CLOCK + 12 * conversion - 6) * PERIOD
            points += [(begin, points[-1][1]), (begin + 1e-9, vcm + sign * level * vref / 2)]
        text = " ".join(f"{when:.5e} {value:.6f}" for when, value in points)
        lines.append(f"vin{side} vin{side}_s 0 pwl({text})\nrin{side} vin{side}_s vin{side} 50")
    pins = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    lines.append(f"xadc vinp vinn vrefp vrefn clk pd cal {pins} valid caldone vdd 0 adc")
    lines += [f"ccode{bit} code{bit} 0 10f" for bit in range(10)]
    lines.append("cvalid valid 0 10f\nccaldone caldone 0 10f")
    probes = ["v(xadc.outp)", "v(xadc.outn)", "v(xadc.ph1e)", "v(xadc.ph2e)", "v(vinp)", "v(vinn)",
              "v(vrefp)", "v(vrefn)", "i(vsup)", "v(xadc.qh)", "v(xadc.ql)", "v(xadc.lclk)",
              "v(xadc.calp)", "v(xadc.caln)"]
    lines.append(".save " + " ".join(probes))
    lines += transient(stop)
    lines.append("rusage totcputime")
    lines.append("wrdata analog.txt " + " ".join(probes))
    digital = " ".join(f"xadc.{name}" for name in LOGIC_OUTPUTS + CODE_NODES)
    lines.append(f"eprvcd {digital} > logic.vcd")
    lines.append(".endc\n.end\n")
    ngspice(work, "\n".join(lines), "adc_dc_run")

    table = np.loadtxt(work / "analog.txt")
    if table.ndim != 2 or table.shape[1] != 2 * len(probes):
        raise SystemExit("adc_dc: analog.txt does not hold the probed vectors")
    data = {"time": table[:, 0]}
    for column, name in enumerate(["outp", "outn", "ph1e", "ph2e", "vinp", "vinn", "vrefp", "vrefn", "isup",
                                   "qh", "ql", "lclk", "calp", "caln"]):
        data[name] = table[:, 2 * column + 1]
    changes = vcd.read(work / "logic.vcd")
    changes = {name.split(".", 1)[1]: events for name, events in changes.items()}
    for name in LOGIC_OUTPUTS + CODE_NODES:
        if name not in changes:
            raise SystemExit(f"adc_dc: logic.vcd has no {name}")
    lclk_falls = crossings(data["time"], data["lclk"], vdd / 2, falling=True)

    rising = [when for when, level in changes["samp11_d"] if level == "1"]
    if len(rising) < CAL_CONVERSIONS + len(levels) + 1:
        raise SystemExit(f"adc_dc: only {len(rising)} conversion starts seen")
    ph1e_falls = crossings(data["time"], data["ph1e"], vdd / 2, falling=True)
    ph2e_falls = crossings(data["time"], data["ph2e"], vdd / 2, falling=True)
    conversions = []
    for start, end in zip(rising, rising[1:]):
        kind = conversion_kind(changes, end - 1e-9)
        word = digit_word(data, lclk_falls, end, vdd, x2=kind.startswith("x2"))
        sample_at = [t for t in ph1e_falls if t > start][1]
        hold_at = [t for t in ph2e_falls if t > start][3] - 0.2e-9
        vin = (interp(data, "vinp", sample_at) - interp(data, "vinn", sample_at))
        level = (interp(data, "calp", sample_at) - interp(data, "caln", sample_at))
        vref_pins = interp(data, "vrefp", sample_at) - interp(data, "vrefn", sample_at)
        residue = interp(data, "outp", hold_at) - interp(data, "outn", hold_at)
        sampled = vin if kind == "vin" else level
        conversions.append({"kind": kind, "word": word, "vin": vin / vref_pins, "sampled": sampled / vref_pins,
                            "residue": residue / vref_pins, "start": start, "end": end})
    attach_codes(conversions, codes_at_valid(changes))

    first_level = conversions[CAL_CONVERSIONS]["start"]
    last_level = conversions[CAL_CONVERSIONS + len(levels) - 1]["end"]
    window = (data["time"] >= first_level) & (data["time"] <= last_level)
    supply_ma = -np.trapezoid(data["isup"][window], data["time"][window]) / (last_level - first_level) * 1e3

    phase_edges = np.sort(np.concatenate([
        crossings(data["time"], data["ph1e"], vdd / 2, falling=True),
        crossings(data["time"], data["ph1e"], vdd / 2, falling=False),
        crossings(data["time"], data["ph2e"], vdd / 2, falling=True),
        crossings(data["time"], data["ph2e"], vdd / 2, falling=False)]))
    logic_edges = [when for name in LOGIC_OUTPUTS for when, _ in changes[name][1:]
                   if when > 5e-9]

    # Judge the decisions from the first conversion's start to the last one's eleventh capture
    decisions = np.concatenate([crossings(data["time"], data[name], vdd / 2, falling=falling)
                                for name in ("qh", "ql") for falling in (True, False)])
    judged = decisions[(decisions > rising[0]) & (decisions < rising[-1] + PERIOD / 2)]
    ph2e_rises = crossings(data["time"], data["ph2e"], vdd / 2, falling=False)
    return {"conversions": conversions, "supply_ma": supply_ma,
            "logic_gap_ns": smallest_gap(logic_edges, phase_edges) * 1e9,
            "decision_margin_ns": decision_margin(judged, ph2e_rises, lclk_falls) * 1e9}


def transient(stop):
    """Control lines of a transient run, the same for the block and the whole circuit."""
    # XSPICE devices drop trtol to 1 unless told otherwise, which triples the time points
    return [OPTIONS, step_guide(stop), ".control", "set xtrtol=7", f"tran 0.2n {stop:.5e} 0 {MAX_STEP:.3e}"]


def step_guide(stop):
    """A source whose corners make ngspice step finely through every strobe and logic-clock edge.

    It drives only its own resistor.
    """
    points = [(0.0, 0.0)]
    clock = 0
    while FIRST_EDGE + clock * PERIOD + schedule.PH2_RISE + GUIDE_START + GUIDE_SPAN < stop:
        begin = FIRST_EDGE + clock * PERIOD + schedule.PH2_RISE + GUIDE_START
        count = round(GUIDE_SPAN / GUIDE_STEP)
        points += [(begin + step * GUIDE_STEP, 1e-3 * (step % 2)) for step in range(count + 1)]
        clock += 1
    text = " ".join(f"{when:.5e} {level:g}" for when, level in points)
    return f"vguide guide 0 pwl({text})\nrguide guide 0 1meg"


def clock_count(levels):
    return FIRST_SAMPLE_CLOCK + 12 * (CAL_CONVERSIONS + len(levels))


def chosen_levels(text):
    """DC levels in units of Vref: the bench's eight, or a comma-separated list."""
    if text is None or not text.strip():
        return LEVELS
    try:
        levels = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise SystemExit(f"adc_dc: ADC_DC_LEVELS is not a list of numbers: {text!r}")
    if not all(-1 < level < 1 for level in levels):
        raise SystemExit(f"adc_dc: ADC_DC_LEVELS must lie inside +-1 Vref: {text!r}")
    return levels


def check_cosim_delay():
    """The logic's co-simulation delay must cover the largest transient step."""
    text = (ROOT / "spice" / "adc.spice").read_text()
    found = re.search(r"^\.model adc_logic d_cosim .*\bdelay=([0-9.]+)([pn])\b", text, re.M)
    if not found:
        raise SystemExit("adc_dc: spice/adc.spice sets no d_cosim delay for the logic")
    delay = float(found.group(1)) * {"p": 1e-12, "n": 1e-9}[found.group(2)]
    if delay < MAX_STEP:
        raise SystemExit(f"adc_dc: d_cosim delay {delay:.3g} s is shorter than the {MAX_STEP:.3g} s step")
    return delay


def digit_word(data, lclk_falls, end, vdd, x2=False):
    """The 22-bit digit word of a conversion, rebuilt from the comparators' latches.

    The logic captures each decision on the falling logic clock edge in the phase 1 after it. The
    conversion's last decision is captured on the first falling edge after samp11 rises, and D1 ten
    falling edges earlier. x2 mode forces D1 to 0, as the logic does.
    """
    falls = np.sort(np.asarray(lclk_falls, dtype=float))
    last = int(np.searchsorted(falls, end))
    if last >= len(falls) or falls[last] - end > PERIOD:
        raise SystemExit(f"adc_dc: no falling logic clock edge within a clock after {end:.4e}")
    if last < 10:
        raise SystemExit(f"adc_dc: fewer than eleven falling logic clock edges up to {falls[last]:.4e}")
    word = 0
    for number, when in enumerate(falls[last - 10:last + 1]):
        high = interp(data, "qh", when) > vdd / 2
        low = interp(data, "ql", when) > vdd / 2
        if number == 0 and x2:
            high, low = False, True
        word = 4 * word + 2 * high + low
    return word


def codes_at_valid(changes):
    """CODE as it stands just after each rising edge of VALID, with the edge's time."""
    codes = []
    for when, level in changes["valid_d"]:
        if level != "1":
            continue
        value = 0
        for name in CODE_NODES:
            bit = vcd.value_at(changes[name], when + 0.5e-9)
            if bit not in "01":
                raise SystemExit(f"adc_dc: {name} is {bit} at VALID {when:.4e}")
            value = 2 * value + int(bit)
        codes.append((when, value))
    return codes


def attach_codes(conversions, codes):
    """Give each VIN conversion the code that VALID strobes CODE_LATENCY clocks after its end."""
    for when, value in codes:
        owners = [conversion for conversion in conversions
                  if abs(when - conversion["end"] - CODE_LATENCY * PERIOD) < PERIOD / 2]
        if len(owners) != 1 or owners[0]["kind"] != "vin":
            raise SystemExit(f"adc_dc: VALID at {when:.4e} belongs to no VIN conversion")
        owners[0]["code"] = value


def conversion_kind(changes, when):
    selected = [name for name in ("selp_d", "seln_d", "selz_d", "selh_d")
                if vcd.value_at(changes[name], when) == "1"]
    calmode = vcd.value_at(changes["calmode_d"], when)
    if calmode == "0" and not selected:
        return "vin"
    if calmode == "1" and len(selected) == 1:
        return {"selp_d": "x2_pos", "seln_d": "x2_neg", "selz_d": "x2_zero", "selh_d": "half"}[selected[0]]
    raise SystemExit(f"adc_dc: unclear conversion kind at {when:.4e}: calmode {calmode}, {selected}")


def judge(run, wb, wf, levels=LEVELS):
    """Errors of the logic's codes for the DC levels, and of the calibration conversions.

    The calibration conversions and a reference code for each level are corrected here from the
    stored digits with the block's coefficients and the zero conversion's offset.
    """
    conversions = run["conversions"][:CAL_CONVERSIONS + len(levels)]
    expected = [kind for kind, _ in CAL_KINDS] + ["vin"] * len(levels)
    kinds = [conversion["kind"] for conversion in conversions]
    if kinds != expected:
        raise SystemExit(f"adc_dc: conversion order {kinds}, expected {expected}")
    for conversion in conversions:
        conversion["estimate"] = correction.estimate(correction.digits_from_word(conversion["word"]), wb, wf)
    offset = conversions[2]["estimate"]

    rows = []
    cal_errors = []
    for conversion, (kind, level) in zip(conversions[:CAL_CONVERSIONS], CAL_KINDS):
        error = correction.error_lsb(conversion["estimate"] - offset, level)
        rows.append({"kind": kind, "known": level, "estimate": conversion["estimate"] - offset, "error_lsb": error})
        if kind != "x2_zero":
            cal_errors.append(abs(error))
    level_errors = []
    differences = []
    for conversion in conversions[CAL_CONVERSIONS:]:
        if "code" not in conversion:
            raise SystemExit(f"adc_dc: no VALID code for the conversion of {conversion['vin']:.4f} Vref")
        error = conversion["code"] - correction.CODES / 2 * (1 + conversion["vin"])
        reference = correction.code(conversion["estimate"] - offset)
        rows.append({"kind": "vin", "vin": conversion["vin"], "code": conversion["code"],
                     "reference_code": reference, "error_lsb": error})
        level_errors.append(abs(error))
        differences.append(abs(conversion["code"] - reference))
    # The calibration DAC's own levels, as sampled, so that its ratio error stays out of the gain
    x2_gain = ((conversions[0]["residue"] - conversions[1]["residue"])
               / (conversions[0]["sampled"] - conversions[1]["sampled"]))
    return {"rows": rows, "max_error_lsb": max(level_errors + cal_errors),
            "level_error_lsb": max(level_errors), "cal_error_lsb": max(cal_errors),
            "offset_lsb": offset * correction.CODES / 2, "x2_gain_circuit": x2_gain,
            "code_difference": max(differences)}


def gain_gap_pct(block, circuit):
    """Distance of the circuit's x2 gain from the block's, in percent of the block's."""
    if block <= 0 or circuit <= 0:
        raise ValueError(f"x2 gains must be positive: {block}, {circuit}")
    return abs(circuit - block) / block * 100


def crossings(times, values, level, falling):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    above = values > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def smallest_gap(edges, references):
    """Smallest distance from any edge to the nearest reference edge."""
    if len(edges) == 0 or len(references) == 0:
        raise ValueError("no edges to compare")
    references = np.sort(np.asarray(references))
    edges = np.asarray(edges)
    place = np.clip(np.searchsorted(references, edges), 1, len(references) - 1)
    gaps = np.minimum(np.abs(edges - references[place - 1]), np.abs(edges - references[place]))
    return float(gaps.min())


def decision_margin(decisions, phase_starts, clock_falls):
    """Smallest lead of a comparator output edge over the falling logic clock edge that stores it.

    An edge belongs to the phase 2 that began last before it, and the logic captures it on the first
    falling clock edge after that phase 2 begins. An edge that comes after that clock edge, in the
    next phase 1, gives a negative lead.
    """
    if len(decisions) == 0 or len(phase_starts) == 0 or len(clock_falls) == 0:
        raise ValueError("no comparator decisions, phase 2 starts or logic clock edges to compare")
    starts = np.sort(np.asarray(phase_starts, dtype=float))
    falls = np.sort(np.asarray(clock_falls, dtype=float))
    decisions = np.asarray(decisions, dtype=float)
    owner = np.searchsorted(starts, decisions, side="right") - 1
    if (owner < 0).any():
        raise ValueError("a comparator edge comes before the first phase 2")
    store = np.searchsorted(falls, starts[owner], side="right")
    if (store >= len(falls)).any():
        raise ValueError("a comparator edge has no falling logic clock edge after its phase 2")
    return float((falls[store] - decisions).min())


def interp(data, name, when):
    return float(np.interp(when, data["time"], data[name]))


if __name__ == "__main__":
    main()
