"""Block decks that give the model its parameters at one corner, and the readers of their results."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import schedule, transfer_deck  # noqa: E402

FIRST_EDGE = 2e-9
READ_BEFORE_HOLD = 0.2e-9
MAX_STEP = 0.25e-9

# The settling clock's amplify phase is this much longer than a normal one
STRETCH = 2 * schedule.PERIOD

# Settling conversion: 0.65 gives D1 = +1 and a residue of 0.3, which D = +1 takes to -0.4
SETTLE_CONVERSION = (0.65, [1, 1])

# x2 checks: first-cycle levels between the fit's, and later x2 cycles up to the fifth
CHECK_LEVELS = (-0.37, -0.14, 0.07, 0.33)
CHECK_CYCLES = 5
X2_LIMIT = 0.45

CAP_UNIT = 7.75
CAP_UNITS = 4
SEARCH_STEPS = 9
SEARCH_SPAN = 0.064

# Threshold searches: name, selector path, comparator output, sign of the threshold
SEARCHES = (("first_high", "vin", "qh", 1), ("first_low", "vin", "ql", -1),
            ("later_high", "res", "qh", 1), ("later_low", "res", "ql", -1))

NOISE_START = 1e4
NOISE_STOP = 1e11


def header(corner, mismatch=False):
    """Kit models, corner and cells from signoff, then the schematic levels above the cells."""
    # ngspice keeps the first definition of a subcircuit, so the extracted mdac in the netlist
    # stands in for the schematic one that mdac.spice brings in after it.
    lines = [f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {ROOT / 'spice' / 'mdac.spice'}",
             f".include {ROOT / 'spice' / 'comparators.spice'}"]
    if mismatch:
        lines.append("* the kit's mismatch, drawn from the corner's fixed seed")
        lines.append(".param MC_MM_SWITCH=1")
    return lines


def check_plan():
    """Conversions of the x2 check: D1 = 0, then x2 wherever the residue allows it.

    The first conversion only lets the common mode settle, as in the fit's plan.
    """
    plan = [(0.0, [0])]
    for level in CHECK_LEVELS:
        digits = [0]
        value = 2 * level
        for _ in range(CHECK_CYCLES - 1):
            digit = 0 if abs(value) <= X2_LIMIT else (1 if value > 0 else -1)
            digits.append(digit)
            value = 2 * value - digit
        plan.append((level, digits))
    return plan


def fit_plan():
    """Conversions of the transfer fit, the residue_transfer bench's own, then the settling one."""
    return transfer_deck.conversions() + [SETTLE_CONVERSION]


def stretched(spans, start, extra):
    """Control intervals of a clock whose amplify phase lasts `extra` longer."""
    middle = start + schedule.PERIOD / 2
    out = {}
    for name, items in spans.items():
        out[name] = []
        for begin, end in items:
            if begin >= middle:
                out[name].append((begin + extra, end + extra))
            elif end <= middle:
                out[name].append((begin, end + extra))
            else:
                raise ValueError(f"{name} spans the middle of the clock")
    return out


def timeline(plan, stretch_last):
    """Control intervals and reading instants of a run of conversions.

    A conversion is clocks 11 and 0, then one amplify clock a digit. With stretch_last the
    last clock of the run amplifies STRETCH longer, for the settling reading.
    """
    intervals = {name: [] for name in schedule.CONTROLS}
    conversions = []
    start = FIRST_EDGE
    for number, (level, digits) in enumerate(plan):
        record = {"level": level, "digits": list(digits), "held_at": [], "capture_at": []}
        for index in [11, 0] + list(range(1, len(digits) + 1)):
            digit = digits[index - 1] if index >= 1 and index <= 10 else 0
            spans = schedule.switch_intervals(index, digit, False, start)
            last = stretch_last and number == len(plan) - 1 and index == len(digits)
            extra = STRETCH if last else 0.0
            if last:
                spans = stretched(spans, start, extra)
                record["late_at"] = start + extra + schedule.PH1E_FALL
            for name, items in spans.items():
                intervals[name] += items
            if index == 11:
                record["step_at"] = start
            elif index == 0:
                record["sample_at"] = start + schedule.PH1E_FALL
            else:
                record["capture_at"].append(start + schedule.PH1E_FALL)
                record["held_at"].append(start + extra + schedule.PH2E_FALL - READ_BEFORE_HOLD)
            start += schedule.PERIOD + extra
        conversions.append(record)
    return intervals, conversions, start + 1e-9


def mdac_deck(title, corner, plan, stretch_last, data_file):
    """Transient deck of the extracted MDAC running the planned conversions."""
    intervals, conversions, stop = timeline(plan, stretch_last)
    steps = [(record["step_at"], record["level"]) for record in conversions]
    lines = [f"* {title}"] + header(corner) + [
        "", "vdd vdd 0 {vdd}", "",
        "* references and common modes",
        "vrp vrp_s 0 {vrefp}", "rrp vrp_s vrefp 50", "crp vrefp 0 10n",
        "vrn vrn_s 0 {vrefn}", "rrn vrn_s vrefn 50", "crn vrefn 0 10n",
        "vcm vcm_s 0 {(vrefp+vrefn)/2}", "rcm vcm_s vcm 2k", "ccm vcm 0 2p",
        "vcp calp_s 0 {(vrefp+vrefn)/2}", "rcp calp_s calp 100",
        "vcn caln_s 0 {(vrefp+vrefn)/2}", "rcn caln_s caln 100", "",
        "* bias block, running, and its wires to the MDAC",
        "vpd pd 0 0", "xbias pd ibias ib2 vcmi vdd 0 bias", "cw_ibias ibias 0 50f", "cw_vcmi vcmi 0 100f", "",
        "* input levels through 50 ohm, one a conversion",
        f"vip vip_s 0 {transfer_deck.input_pwl(steps, 1)}", "rip vip_s vinp 50",
        f"vin vin_s 0 {transfer_deck.input_pwl(steps, -1)}", "rin vin_s vinn 50", "",
        "* controls as the decode drives them, 100 ps edges through 500 ohm"]
    for name in schedule.CONTROLS:
        lines.append(f"v{name} {name}_s 0 {transfer_deck.control_pwl(intervals[name], stop)}")
        lines.append(f"r{name} {name}_s {name} 500")
    lines += ["",
              "xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out",
              "+ dacp dacn dacz chtrk chhold rst ibias outp outn vdd 0 mdac", "",
              "* two comparator inputs of 20 fF and 30 fF wire per output",
              "cop outp 0 70f", "con outn 0 70f", "",
              ".control", "set num_threads=1",
              "save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn)",
              f"tran 0.1n {stop * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n",
              f"wrdata {data_file} v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn)",
              ".endc", ".end", ""]
    return "\n".join(lines), conversions


def read_waves(path, names):
    """Columns of a wrdata file as a dict of arrays, with 'time'."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(names) or table.shape[0] < 10:
        raise ValueError(f"{path} does not hold the {len(names)} saved vectors")
    data = {"time": table[:, 0]}
    for column, name in enumerate(names):
        data[name] = table[:, 2 * column + 1]
    return data


def mdac_readings(data, conversions):
    """Sampled input and held residues of every conversion, in units of Vref at the pins."""
    def at(name, when):
        return float(np.interp(when, data["time"], data[name]))

    def vref(when):
        return at("vrefp", when) - at("vrefn", when)

    out = []
    for record in conversions:
        sample = record["sample_at"]
        reading = {"level": record["level"], "digits": record["digits"],
                   "input": (at("vinp", sample) - at("vinn", sample)) / vref(sample),
                   "residues": [(at("outp", when) - at("outn", when)) / vref(when) for when in record["held_at"]],
                   "captured": [(at("outp", when) - at("outn", when)) / vref(when) for when in record["capture_at"]]}
        if "late_at" in record:
            when = record["late_at"]
            reading["late"] = (at("outp", when) - at("outn", when)) / vref(when)
        out.append(reading)
    return out


def transfer_points(readings):
    """(x, residue, digit) points of the first and of the later cycles."""
    first, later = [], []
    for reading in readings:
        inputs = [reading["input"]] + reading["residues"][:-1]
        for cycle, (x, y, d) in enumerate(zip(inputs, reading["residues"], reading["digits"])):
            (first if cycle == 0 else later).append((x, y, d))
    return first, later


def x2_points(readings):
    """(x, residue) points of the first and later cycles that ran in x2 mode."""
    first, later = transfer_points(readings)
    return ([(x, y) for x, y, d in first if d == 0], [(x, y) for x, y, d in later if d == 0])


def comparator_deck(corner):
    """Both comparators behind their selectors, four threshold searches by bisection.

    The first digit is decided on VIN through its selector and the later ones on the held
    residue through theirs, with the threshold string of the calibration DAC and the kit's
    mismatch.
    """
    lines = ["* Comparator thresholds behind their selectors"] + header(corner, mismatch=True) + [
        "", "vsup vdd 0 {vdd}",
        "vrp vrefp_s 0 {vrefp}", "rrp vrefp_s vrefp 2", "crp vrefp 0 10n",
        "vrn vrefn_s 0 {vrefn}", "rrn vrefn_s vrefn 2", "crn vrefn 0 10n",
        "xcal vrefp vrefn 0 0 0 0 calp caln thp thn vcm vdd 0 caldac", "",
        "* strobe with real edges through the driver",
        "vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 19.5n 41.667n)", "rclk clk_s cmpclk 100", "",
        "* held residue through the OTA's output in hold, and VIN through its source onto C1 and C2",
        "vresp resp_s 0 dc {(vrefp+vrefn)/2}", "rresp resp_s outp 1k", "cresp outp 0 1p",
        "vresn resn_s 0 dc {(vrefp+vrefn)/2}", "rresn resn_s outn 1k", "cresn outn 0 1p",
        "vvinp vinp_s 0 dc {(vrefp+vrefn)/2}", "rvinp vinp_s vinp 50", "cvinp vinp 0 1p",
        "vvinn vinn_s 0 dc {(vrefp+vrefn)/2}", "rvinn vinn_s vinn 50", "cvinn vinn 0 1p", "",
        "* selector lines, set for each search",
        "vres res_s 0 dc 0", "rres res_s cmpres 500", "vresb resb_s 0 dc {vdd}", "rresb resb_s cmpresb 500",
        "vvin vin_s 0 dc 0", "rvin vin_s cmpvin 500", "vvinb vinb_s 0 dc {vdd}", "rvinb vinb_s cmpvinb 500",
        "vcal cal_s 0 dc 0", "rcal cal_s cmpcal 500", "vcalb calb_s 0 dc {vdd}", "rcalb calb_s cmpcalb 500", "",
        "xcmp outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk",
        "+ qh qhb ql qlb vdd 0 comparators", "",
        "* decode load on each output",
        ".subckt loadinv a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        ".ends"]
    for name in ("qh", "qhb", "ql", "qlb"):
        lines += [f"xl{name}{k} {name} l{name}{k} vdd 0 loadinv" for k in range(2)]
        lines.append(f"cw{name} {name} 0 10f")
    # Declare the search state before the operating point, so that it lives in the constant
    # plot and survives each run's destroy.
    state = ("vsupply", "vref_pins", "vmid", "nominal", "low", "high", "mid", "side", "step", "decided")
    lines += ["", ".control", "set num_threads=1"] + [f"let {name} = 0" for name in state]
    lines += [f"let threshold_{name} = 0" for name, *_ in SEARCHES]
    lines += ["op", "let vsupply = v(vdd)", "let vref_pins = v(vrefp) - v(vrefn)", "let vmid = v(vcm)",
              "let nominal = v(thp) - v(thn)", "destroy"]
    for name, path, output, sign in SEARCHES:
        source = "vvin" if path == "vin" else "vres"
        other = "vres" if path == "vin" else "vvin"
        lines += [f"* search {name.replace('_', ' ')}",
                  f"alter {source} dc = $&vsupply", f"alter {source}b dc = 0",
                  f"alter {other} dc = 0", f"alter {other}b dc = $&vsupply",
                  f"let low = {sign} * nominal - {SEARCH_SPAN}", f"let high = {sign} * nominal + {SEARCH_SPAN}",
                  "let step = 0", f"while step < {SEARCH_STEPS}",
                  "  let mid = (low + high) / 2",
                  "  let side = vmid + mid / 2", f"  alter {source}p dc = $&side",
                  "  let side = vmid - mid / 2", f"  alter {source}n dc = $&side",
                  "  tran 0.1n 14n 0 0.2n", f"  meas tran qread find v({output}) at=13n", "  let decided = qread",
                  "  if decided > vsupply / 2", "    let high = mid", "  else", "    let low = mid", "  end",
                  "  destroy", "  let step = step + 1", "end",
                  f"let threshold_{name} = (low + high) / 2",
                  f"alter {source}p dc = $&vmid", f"alter {source}n dc = $&vmid"]
    for name, *_ in SEARCHES:
        lines.append(f'echo "threshold_{name} = $&threshold_{name}"')
    lines += ['echo "vref_pins = $&vref_pins"', ".endc", ".end", ""]
    return "\n".join(lines)


def caldac_deck(corner):
    """Calibration levels sampled onto 1 pF per side after a preset of either sign, with mismatch."""
    lines = ["* Calibration DAC levels with the kit's mismatch"] + header(corner, mismatch=True) + [
        "", "vddd vddd 0 {vdd}",
        "* references through the pin and board decoupling",
        "vrp vrps 0 {vrefp}", "vrn vrns 0 {vrefn}", "rrp vrps vrefp 50", "rrn vrns vrefn 50",
        "crp vrefp 0 1n", "crn vrefn 0 1n", "",
        "* select k from 145 ns to 205 ns of conversions k and k + 4",
        ".subckt selpulse out params: first=0",
        "vs src 0 pulse(0 {vdd} {first*500n+145n} 100p 100p 60n 2u)", "rs src out 100", ".ends",
        "xsp selp selpulse first=0", "xsn seln selpulse first=1",
        "xsz selz selpulse first=2", "xsh selh selpulse first=3",
        "xdut vrefp vrefn selp seln selz selh calp caln thp thn vcm vddd 0 caldac",
        "cthp thp 0 20f", "cthn thn 0 20f", "cvcm vcm 0 100f", "",
        "* sampling gates as in the MDAC",
        ".subckt tgate a b on onb vdd vss",
        "xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58", ".ends",
        "* track 155 to 195 ns of each conversion, preset 100 to 140 ns",
        "vtrk trks 0 pulse(0 {vdd} 155n 100p 100p 40n 500n)", "vtrkb trkbs 0 pulse({vdd} 0 155n 100p 100p 40n 500n)",
        "vpre pres 0 pulse(0 {vdd} 100n 100p 100p 40n 500n)", "vpreb prebs 0 pulse({vdd} 0 100n 100p 100p 40n 500n)",
        "rtrk trks trk 100", "rtrkb trkbs trkb 100", "rpre pres pre 100", "rpreb prebs preb 100",
        "xswp calp cp trk trkb vddd 0 tgate", "xswn caln cn trk trkb vddd 0 tgate",
        "* residue preset, -1 V for the first four conversions and +1 V for the next four",
        "vpsp psp 0 pwl(0 0.4 1.99u 0.4 2u 1.4)", "vpsn psn 0 pwl(0 1.4 1.99u 1.4 2u 0.4)",
        "xprep psp cp pre preb vddd 0 tgate", "xpren psn cn pre preb vddd 0 tgate",
        "* C1 and C2 on each side",
        "xc1p cp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7", "xc2p cp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7",
        "xc1n cn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7", "xc2n cn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7",
        "", ".control", "set num_threads=1",
        "save v(cp) v(cn) v(vrefp) v(vrefn)", "tran 1n 4u",
        "let sampled = v(cp) - v(cn)", "let reference = v(vrefp) - v(vrefn)", "let k = 0", "while k < 8",
        "  let tread = k * 500n + 194.9n", "  meas tran vdiff find sampled at=$&tread",
        "  meas tran vref find reference at=$&tread", "  let ratio = vdiff / vref",
        '  echo "level_$&k = $&ratio"', "  let k = k + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def caldac_levels(values):
    """LEVEL_POS, LEVEL_NEG, LEVEL_ZERO and LEVEL_HALF as the mean of both presets, and the spread."""
    names = ("pos", "neg", "zero", "half")
    levels, spread = {}, 0.0
    for index, name in enumerate(names):
        pair = [values.get(f"level_{index}"), values.get(f"level_{index + 4}")]
        if any(value is None for value in pair):
            raise ValueError(f"the calibration DAC deck printed no level {index} or {index + 4}")
        levels[name] = (pair[0] + pair[1]) / 2
        spread = max(spread, abs(pair[0] - pair[1]))
    return levels, spread


def capacitor_deck(corner):
    """C1 and C2 of each side as the drawn 125 fF units, with the kit's mismatch, read by AC current."""
    lines = ["* C1 and C2 units with the kit's mismatch"] + header(corner, mismatch=True) + [
        "", "vac top 0 dc 0 ac 1"]
    for side in ("p", "n"):
        for name in ("c1", "c2"):
            lines += [f"x{name}{side}{k} top {name}{side} sky130_fd_pr__cap_mim_m3_1 w={CAP_UNIT} l={CAP_UNIT}"
                      for k in range(CAP_UNITS)]
            lines.append(f"vm{name}{side} {name}{side} 0 dc 0")
    lines += ["", ".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for side in ("p", "n"):
        for name in ("c1", "c2"):
            lines.append(f"let {name}{side} = mag(i(vm{name}{side})) / (2 * pi * 1e6)")
            lines.append(f'echo "{name}{side}_f = $&{name}{side}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cap_mismatch(values):
    """Change of C1/C2 - 1, the mean of both sides."""
    try:
        sides = [values[f"c1{side}_f"] / values[f"c2{side}_f"] - 1 for side in ("p", "n")]
    except KeyError as missing:
        raise ValueError(f"the capacitor deck printed no {missing}") from None
    return sum(sides) / 2


def noise_deck(corner):
    """.noise of the stage in the amplify and in the hold configuration, from the schematic.

    The amplify output is what CH holds, across CH. The hold output is what C1 and C2 sample,
    averaged. Noiseless resistors of 1 Gohm and a linear servo set the operating point of the
    floating summing nodes and of the common mode, far below the band.
    """
    # KLU breaks .noise, so the deck asks for the sparse solver.
    lines = ["* MDAC noise in the amplify and hold configurations"] + header(corner) + [
        ".option sparse", "",
        ".subckt noise_stage outp outn vdd amp=0 c1out=0 c2out=0 dacz=0 chtrk=0 chhold=0 tops=0 ph1=0 ph2=0",
        "vrp vrp_s 0 {vrefp}", "rrp vrp_s vrefp 50", "crp vrefp 0 10n",
        "vrn vrn_s 0 {vrefn}", "rrn vrn_s vrefn 50", "crn vrefn 0 10n",
        "vcm vcm_s 0 {(vrefp+vrefn)/2}", "rcm vcm_s vcm 2k", "ccm vcm 0 2p",
        "vpd pd 0 0", "xbias pd ibias ib2 vcmi vdd 0 bias", "cw_ibias ibias 0 50f", "cw_vcmi vcmi 0 100f"]
    for name in ("amp", "c1out", "c2out", "dacz", "chtrk", "chhold", "tops", "ph1", "ph2"):
        lines += [f"v{name} {name}_s 0 {{{name}*vdd}}", f"r{name} {name}_s {name} 2k"]
    lines += ["voff off_s 0 0", "roff off_s off 2k",
              "xarray vcm vcm vcm vcm vrefp vrefn vcm vcmi off off tops amp c1out c2out",
              "+ off off dacz chtrk chhold off sump sumn outp outn vdd 0 mdac_array",
              "xota sumn sump outp outn vcmfb vcmref vcmi ibias vdd 0 ota",
              "xcmfb outp outn vcm vcmref vcmfb ph1 ph2 vdd 0 cmfb",
              "cop outp 0 70f", "con outn 0 70f",
              "rdp sump vcmi 1g noisy=0", "rdn sumn vcmi 1g noisy=0",
              "ecmp cmhalf 0 outp vcm 0.5", "ecmn cmerr cmhalf outn vcm 0.5",
              "rcf cmerr cmflt 1g noisy=0", "ccf cmflt 0 1",
              "esv srv vcmref cmflt 0 100", "rsv srv vcmfb 1g noisy=0",
              ".ends noise_stage", "",
              "vsup vdd 0 {vdd}",
              "xamp a_outp a_outn vdd noise_stage amp=1 c2out=1 dacz=1 chtrk=1 ph1=1",
              "xhold h_outp h_outn vdd noise_stage c1out=1 c2out=1 chhold=1 tops=1 ph2=1",
              "* what CH holds, and the mean of what C1 and C2 sample, by linear probes",
              "eamp1 amp1 0 a_outp xamp.xarray.chbp 1", "eamp amp_held amp1 xamp.xarray.chbn a_outn 1",
              "ehold1 hold1 0 xhold.xarray.c1bp xhold.xarray.c1bn 0.5",
              "ehold2 hold2 hold1 xhold.xarray.c2bp xhold.xarray.c2bn 0.5",
              "ehold hold_sampled hold2 xhold.xarray.topn xhold.xarray.topp 1",
              "vnin nin 0 dc 0 ac 1", "",
              ".control", "set num_threads=1", "set wr_vecnames"]
    # VCMI is single-ended, so the bias block's poly resistors show there
    for name, node, stop in (("amp", "amp_held", NOISE_STOP), ("hold", "hold_sampled", NOISE_STOP),
                             ("bias", "xamp.vcmi", 1e9)):
        lines += [f"noise v({node}) vnin dec 20 {NOISE_START:g} {stop:g} 1", f"wrdata noise_{name}.txt all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


POLY = re.compile(r"^onoise_total_r\..*\.r(body|head)$")
DEVICE = re.compile(r"^onoise_total(_r\.[^ ]*[^_]|\.m\.[^ ]*\.msky130_fd_pr__[np]fet_01v8(_lvt)?)$")


def read_noise(path):
    """Integrated noise vectors of a .noise run, from wrdata with vector names."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path} holds no noise vectors")
    names, numbers = lines[0].split()[1::2], lines[1].split()[1::2]
    if not names or len(names) != len(numbers):
        raise ValueError(f"{path} does not pair its names with values")
    try:
        return {name: float(number) for name, number in zip(names, numbers)}
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None


def contributions(values):
    """Integrated output noise of each device, rms, from a .noise run's 'print all'."""
    return {name: value for name, value in values.items()
            if DEVICE.match(name) and not name.endswith(("_thermal", "_1overf"))}


def poly_share(values):
    """Share of the output noise power that the poly resistors give."""
    total = values.get("onoise_total", 0.0)
    if not total > 0:
        raise ValueError("no positive onoise_total")
    poly = sum(value ** 2 for name, value in values.items() if POLY.match(name))
    return poly / total ** 2


def largest_contributors(values, count):
    """The devices that give the most output noise, largest first."""
    found = sorted(contributions(values).items(), key=lambda item: -item[1])
    return [(name.split(".", 1)[1].removeprefix("m."), value) for name, value in found[:count]]


VALUE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)\s*$")


def read_values(text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    return values
