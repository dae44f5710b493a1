"""Residue transfer deck writer."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import schedule  # noqa: E402

DECK = ROOT / "benches" / "residue_transfer.sp"
FIRST_EDGE = 2e-9
LATER_CYCLES = 3
STEP = 0.25e-9

# Inputs in units of Vref, first-cycle digit forced to 0 (x2) or set by the thresholds
X2_LEVELS = (-0.45, -0.2, 0.15, 0.4)
NORMAL_LEVELS = (-0.95, -0.6, -0.35, 0.55, 0.8)
GROUP = {1: "p", -1: "n", 0: "z"}


def digit_for(value, prefer_x2):
    """Digit that keeps the next residue within +-1, x2 where the swing allows it."""
    if prefer_x2 and abs(value) <= 0.45:
        return 0
    if abs(value) >= 0.25:
        return 1 if value > 0 else -1
    return 0


def conversions():
    """Input level and digit list of every conversion, settling run first."""
    plan = [(0.0, [0])]
    levels = [(level, True) for level in X2_LEVELS] + [(level, False) for level in NORMAL_LEVELS]
    levels.sort(key=lambda item: item[0] * (1 if item[1] else -1))
    for number, (level, x2) in enumerate(levels):
        digits = [0 if x2 else digit_for(level, False)]
        value = 2 * level - digits[0]
        for cycle in range(LATER_CYCLES):
            digit = digit_for(value, (number + cycle) % 2 == 0)
            digits.append(digit)
            value = 2 * value - digit
            if abs(value) > 1:
                raise ValueError(f"residue {value} out of range at level {level}")
        plan.append((level, digits))
    return plan


def timeline(plan):
    """Control intervals, sampling instants and residue readings of the whole run."""
    intervals = {name: [] for name in schedule.CONTROLS}
    samples, readings, input_steps = [], [], []
    clock = 0
    for number, (level, digits) in enumerate(plan):
        indices = [11, 0] + list(range(1, len(digits) + 1))
        held = []
        for index in indices:
            start = FIRST_EDGE + clock * schedule.PERIOD
            digit = digits[index - 1] if 1 <= index <= 10 else 0
            for name, spans in schedule.switch_intervals(index, digit, False, start).items():
                intervals[name] += spans
            if index == 11:
                input_steps.append((start, level))
            if index == 0:
                samples.append(start + schedule.PH1E_FALL)
            if 1 <= index <= 10:
                held.append(start + schedule.PH2E_FALL - 0.2e-9)
            clock += 1
        readings.append(held)
    stop = FIRST_EDGE + clock * schedule.PERIOD
    return intervals, samples, readings, input_steps, stop


def control_pwl(spans, stop):
    """PWL text of one control, high at the deck's own supply."""
    pairs = schedule.pwl(spans, 1.0, stop).split()
    points = []
    for when, level in zip(pairs[0::2], pairs[1::2]):
        points.append(f"{float(when) * 1e9:.3f}n {'{vdd}' if float(level) else '0'}")
    return wrap(points)


def input_pwl(steps, sign):
    """PWL text of one input side, stepping at the start of each conversion."""
    points = []
    for when, level in steps:
        value = f"{{(vrefp+vrefn)/2{'+' if sign * level >= 0 else '-'}{abs(level):g}*(vrefp-vrefn)/2}}"
        points.append(f"{when * 1e9:.3f}n {points[-1].split()[1] if points else value}")
        points.append(f"{(when + 1e-9) * 1e9:.3f}n {value}")
    return wrap(points)


def wrap(points, width=90):
    lines, line = [], "pwl("
    for point in points:
        if len(line) + len(point) + 1 > width:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + point
    lines.append(line + ")")
    return "\n".join(lines)


def curves(plan):
    """Points of the four curves as (x name, y name, digit)."""
    found = {"first_x2": [], "first_normal": [], "later_x2": [], "later_normal": []}
    for number, (level, digits) in enumerate(plan):
        if number == 0:
            continue
        names = [f"in{number}"] + [f"r{number}_{cycle}" for cycle in range(1, len(digits) + 1)]
        for cycle, digit in enumerate(digits):
            kind = ("first_" if cycle == 0 else "later_") + ("x2" if digit == 0 else "normal")
            found[kind].append((names[cycle], names[cycle + 1], digit))
    return found


def fit_lines(name, points):
    """Control lines fitting one slope and one intercept per digit, and the peak residual."""
    lines = [f"* fit {name.replace('_', ' ')}"]
    groups = sorted({digit for _, _, digit in points})
    numerator, denominator = [], []
    for digit in groups:
        tag = f"{name}_{GROUP[digit]}"
        members = [(x, y) for x, y, d in points if d == digit]
        lines.append(f"let {tag}_x = vector({len(members)})")
        lines.append(f"let {tag}_y = vector({len(members)})")
        for index, (x, y) in enumerate(members):
            lines.append(f"let {tag}_x[{index}] = {x}")
            lines.append(f"let {tag}_y[{index}] = {y}")
        lines.append(f"let {tag}_dx = {tag}_x - mean({tag}_x)")
        lines.append(f"let {tag}_dy = {tag}_y - mean({tag}_y)")
        numerator.append(f"mean({tag}_dx * {tag}_dy) * length({tag}_x)")
        denominator.append(f"mean({tag}_dx * {tag}_dx) * length({tag}_x)")
    lines.append(f"let gain_{name} = ({' + '.join(numerator)}) / ({' + '.join(denominator)})")
    peaks = []
    for digit in groups:
        tag = f"{name}_{GROUP[digit]}"
        lines.append(f"let {tag}_c = mean({tag}_y) - gain_{name} * mean({tag}_x)")
        lines.append(f"let {tag}_peak = vecmax(abs({tag}_dy - gain_{name} * {tag}_dx))")
        peaks.append(f"{tag}_peak")
    worst = peaks[0]
    for index, peak in enumerate(peaks[1:]):
        lines.append(f"let {name}_peak{index} = ({worst} + {peak} + abs({worst} - {peak})) / 2")
        worst = f"{name}_peak{index}"
    lines.append(f"let fit_{name} = {worst} / gain_{name} * 512")
    if len(groups) > 1:
        lines.append(f"let dac_{name} = ({name}_n_c - {name}_p_c) / 2")
    return lines


def deck():
    plan = conversions()
    intervals, samples, readings, steps, stop = timeline(plan)
    found = curves(plan)
    out = ["* MDAC static residue transfer, first and later cycles",
           "* Written by tools/transfer_deck.py, so change the script and rerun it.",
           ".include spice/mdac.spice", "", "vdd vdd 0 {vdd}", "",
           "* references and common modes",
           "vrp vrp_s 0 {vrefp}", "rrp vrp_s vrefp 50", "crp vrefp 0 10n",
           "vrn vrn_s 0 {vrefn}", "rrn vrn_s vrefn 50", "crn vrefn 0 10n",
           "vcm vcm_s 0 {(vrefp+vrefn)/2}", "rcm vcm_s vcm 2k", "ccm vcm 0 2p",
           "vcp calp_s 0 {(vrefp+vrefn)/2}", "rcp calp_s calp 100",
           "vcn caln_s 0 {(vrefp+vrefn)/2}", "rcn caln_s caln 100", "",
           "* bias block, running, and its wires to the MDAC", "vpd pd 0 0", "xbias pd ibias ib2 vcmi vdd 0 bias",
           "cw_ibias ibias 0 50f", "cw_vcmi vcmi 0 100f", "",
           "* input levels through 50 ohm, one a conversion",
           f"vip vip_s 0 {input_pwl(steps, 1)}", "rip vip_s vinp 50",
           f"vin vin_s 0 {input_pwl(steps, -1)}", "rin vin_s vinn 50", "",
           "* controls as the decode drives them, 100 ps edges through 500 ohm"]
    for name in schedule.CONTROLS:
        out.append(f"v{name} {name}_s 0 {control_pwl(intervals[name], stop)}")
        out.append(f"r{name} {name}_s {name} 500")
    out += ["",
            "xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out",
            "+ dacp dacn dacz chtrk chhold rst ibias outp outn vdd 0 mdac", "",
            "* two comparator inputs of 20 fF and 30 fF wire per output",
            "cop outp 0 70f", "con outn 0 70f", "",
            ".control", "set num_threads=1",
            "save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn)",
            f"tran 0.1n {stop * 1e9:.3f}n 0 {STEP * 1e9:g}n", "",
            "* read inputs and held residues in units of Vref",
            "let vod = v(outp) - v(outn)", "let vid = v(vinp) - v(vinn)",
            "let vref = v(vrefp) - v(vrefn)",
            f"meas tran vref_pins find vref at={readings[1][0] * 1e9:.3f}n"]
    for number in range(1, len(plan)):
        out.append(f"meas tran in{number} find vid at={samples[number] * 1e9:.3f}n")
        out.append(f"let in{number} = in{number} / vref_pins")
        for cycle, when in enumerate(readings[number], start=1):
            out.append(f"meas tran r{number}_{cycle} find vod at={when * 1e9:.3f}n")
            out.append(f"let r{number}_{cycle} = r{number}_{cycle} / vref_pins")
    out.append("")
    for name, points in found.items():
        out += fit_lines(name, points) + [""]
    out += ["* first against later",
            "let diff_x2 = abs(gain_later_x2 / gain_first_x2 - 1) * 100",
            "let diff_normal = abs(gain_later_normal / gain_first_normal - 1) * 100",
            "let diff_dac = abs(dac_later_normal / dac_first_normal - 1) * 100",
            "let diff_gain = (diff_x2 + diff_normal + abs(diff_x2 - diff_normal)) / 2",
            "let diff_all = (diff_gain + diff_dac + abs(diff_gain - diff_dac)) / 2",
            "let fit_first = (fit_first_x2 + fit_first_normal + abs(fit_first_x2 - fit_first_normal)) / 2",
            "let fit_later = (fit_later_x2 + fit_later_normal + abs(fit_later_x2 - fit_later_normal)) / 2",
            "let fit_all = (fit_first + fit_later + abs(fit_first - fit_later)) / 2"]
    for name in ("gain_first_x2", "gain_later_x2", "gain_first_normal", "gain_later_normal",
                 "dac_first_normal", "dac_later_normal", "fit_first_x2", "fit_later_x2",
                 "fit_first_normal", "fit_later_normal"):
        label = name.replace("fit_", "fit_error_") + ("_lsb" if name.startswith("fit") else "")
        out.append(f'echo "{label} = $&{name}"')
    out += ['echo "gain_difference_x2_pct = $&diff_x2"',
            'echo "gain_difference_normal_pct = $&diff_normal"',
            'echo "dac_difference_pct = $&diff_dac"',
            'echo "gain_difference_pct = $&diff_all"',
            'echo "fit_error_lsb = $&fit_all"',
            ".endc", ".end", ""]
    return "\n".join(out)


def main():
    print(f"transfer_deck: writing {DECK.relative_to(ROOT)}")
    for level, digits in conversions():
        print(f"transfer_deck: level {level:+.2f} digits {digits}")
    DECK.write_text(deck())


if __name__ == "__main__":
    main()
