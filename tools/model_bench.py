"""Model bench: block decks at the corner, then the real-number model in Icarus."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import icarus, model_decks, spectrum, transfer_fit  # noqa: E402
from tools.usage import cpu_seconds  # noqa: E402

# Conversions of the Icarus run; the sine is -1 dBFS with 127 periods in 4096 samples
SINE_SAMPLES = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE = 10 ** (-1 / 20)
RAMP_BEFORE = 8192
RAMP_AFTER = 32768
RAMP_SPAN = 1.05
GUARD = 8
MODEL_SEED = 1

# Phases of model/model_bench.sv
PHASES = {"sine_before": 1, "ramp_before": 2, "calibration": 3, "sine_after": 4, "ramp_after": 5}

WAVES = ("outp", "outn", "vinp", "vinn", "vrefp", "vrefn")
TRACE_EVERY = 8


def main():
    started = time.time()
    corner = environment()
    work = Path(corner["dir"])
    say(f"corner {corner['name']}, working in {work}")

    transfer = transfer_parameters(work, corner)
    check = x2_check(work, corner)
    thresholds = comparator_thresholds(work, corner)
    levels = calibration_levels(work, corner)
    mismatch = capacitor_mismatch(work, corner)
    noise = noise_estimate(work, corner, transfer["settled"]["later"]["gain"])
    parameters = model_parameters(transfer, thresholds, levels, mismatch, noise)
    for name, value in parameters.items():
        say(f"parameter {name} = {value:.9g}")

    run = run_model(work, parameters, check)
    results = {phase: converted(run["codes"], phase) for phase in ("before", "after")}
    gains = gain_agreement(check, run["gain_out"])

    figures = {
        "sndr_db": results["after"]["sndr_db"],
        "dnl_lsb": results["after"]["dnl_lsb"],
        "inl_lsb": results["after"]["inl_lsb"],
        "offset_lsb": results["after"]["offset_lsb"],
        "gain_error_pct": results["after"]["gain_error_pct"],
        "missing_codes": results["after"]["missing_codes"],
        "sndr_before_db": results["before"]["sndr_db"],
        "dnl_before_lsb": results["before"]["dnl_lsb"],
        "inl_before_lsb": results["before"]["inl_lsb"],
        "offset_before_lsb": results["before"]["offset_lsb"],
        "gain_error_before_pct": results["before"]["gain_error_pct"],
        "missing_codes_before": results["before"]["missing_codes"],
        "x2_gain_error_pct": gains["error_pct"],
        "x2_gain_error_first_pct": gains["first"]["error_pct"],
        "x2_gain_error_later_pct": gains["later"]["error_pct"],
        "x2_gain_transistor_first": gains["first"]["transistor"],
        "x2_gain_model_first": gains["first"]["model"],
        "x2_gain_transistor_later": gains["later"]["transistor"],
        "x2_gain_model_later": gains["later"]["model"],
        "noise_estimate_uv": noise["input_uv"],
        "noise_amplify_estimate_uv": noise["amplify_uv"],
        "noise_hold_estimate_uv": noise["hold_uv"],
        "settling_ppm": transfer["settling"] * 1e6,
        "fit_residual_lsb": transfer["residual"] * 512,
        "cap_mismatch_pct": mismatch * 100,
        "wb": run["wb"],
        "wf": run["wf"],
        "cpu_s": cpu_seconds(),
        "wall_s": time.time() - started,
    }
    say(f"noise {noise['input_uv']:.1f} uV rms a cycle at the stage input is an estimate from .noise")
    write_curves(work, corner, results, run, noise)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    names = {"name": "SIGNOFF_CORNER", "dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER",
             "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP",
             "vrefp": "SIGNOFF_VREFP", "vrefn": "SIGNOFF_VREFN"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SystemExit(f"model: not run by signoff, missing {' '.join(missing)}")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "temp", "vrefp", "vrefn"):
        corner[key] = float(corner[key])
    return corner


def ngspice(work, deck, name):
    """Run one deck in the work folder and return its log; any error fails the bench."""
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    say(f"ngspice {path.name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses|Timestep too small", text, re.M):
        raise SystemExit(f"model: ngspice failed in {name}, see {log}")
    return text


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SystemExit(f"model: the {deck} deck printed no {', '.join(missing)}")
    return [values[name] for name in names]


def transfer_parameters(work, corner):
    """Static transfer of the first and later cycles, and the settling share, from the extracted MDAC."""
    deck, conversions = model_decks.mdac_deck("MDAC residue transfer for the model", corner,
                                              model_decks.fit_plan(), True, "transfer.txt")
    ngspice(work, deck, "transfer")
    readings = model_decks.mdac_readings(model_decks.read_waves(work / "transfer.txt", WAVES), conversions)

    # The last conversion's last clock amplifies two clock periods longer
    last = readings[-1]
    share = transfer_fit.settling_share(last["residues"][-2], last["captured"][-1], last["late"])

    first, later = model_decks.transfer_points(readings[1:-1])
    fits = {"first": transfer_fit.fit_cycle(first), "later": transfer_fit.fit_cycle(later)}
    settled = {kind: transfer_fit.settled(fit, share, kind == "first") for kind, fit in fits.items()}
    for kind, fit in fits.items():
        say(f"{kind} cycles: gain {fit['gain']:.6f}, DAC gain {fit['dac']:.6f}, "
            f"peak residual {fit['peak_residual'] * 512:.4f} LSB over {len(first if kind == 'first' else later)} points")
    say(f"settling share {share:.3g} of a {last['late'] - last['residues'][-2]:+.3f} Vref step")
    residual = max(fit["peak_residual"] for fit in fits.values())
    return {"fits": fits, "settled": settled, "settling": share, "residual": residual}


def x2_check(work, corner):
    """x2-mode cycles at levels and in cycles that the fit did not see."""
    deck, conversions = model_decks.mdac_deck("MDAC x2 cycles for the model check", corner,
                                              model_decks.check_plan(), False, "check.txt")
    ngspice(work, deck, "check")
    readings = model_decks.mdac_readings(model_decks.read_waves(work / "check.txt", WAVES), conversions)
    first, later = model_decks.x2_points(readings[1:])
    say(f"x2 check: {len(first)} first-cycle and {len(later)} later-cycle points")
    return {"first": first, "later": later}


def comparator_thresholds(work, corner):
    values = model_decks.read_values(ngspice(work, model_decks.comparator_deck(corner), "comparators"))
    names = [f"threshold_{name}" for name, *_ in model_decks.SEARCHES]
    found = need(values, names + ["vref_pins"], "comparator")
    vref = found[-1]
    thresholds = {name: value / vref for (name, *_), value in zip(model_decks.SEARCHES, found)}
    for name, value in thresholds.items():
        say(f"threshold {name.replace('_', ' ')} {value * 1000:+.2f} mVref")
    return thresholds


def calibration_levels(work, corner):
    values = model_decks.read_values(ngspice(work, model_decks.caldac_deck(corner), "caldac"))
    try:
        levels, spread = model_decks.caldac_levels(values)
    except ValueError as problem:
        raise SystemExit(f"model: {problem}") from None
    nominal = {"pos": 0.25, "neg": -0.25, "zero": 0.0, "half": 0.5}
    for name, value in levels.items():
        say(f"calibration level {name} {value:+.6f} Vref, {(value - nominal[name]) * 1e6:+.1f} ppm of Vref off")
    say(f"levels differ by up to {spread * 1e6:.1f} ppm of Vref between the two presets")
    return levels


def capacitor_mismatch(work, corner):
    values = model_decks.read_values(ngspice(work, model_decks.capacitor_deck(corner), "capacitors"))
    try:
        mismatch = model_decks.cap_mismatch(values)
    except ValueError as problem:
        raise SystemExit(f"model: {problem}") from None
    say(f"C1/C2 mismatch draw {mismatch * 100:+.4f} %")
    return mismatch


def noise_estimate(work, corner, gain):
    """Input-referred noise of one cycle, an estimate from .noise in the amplify and hold configurations."""
    ngspice(work, model_decks.noise_deck(corner), "noise")
    totals = {}
    for name in ("amp", "hold", "bias"):
        path = work / f"noise_{name}.txt"
        if not path.exists():
            raise SystemExit(f"model: the noise deck wrote no {path.name}")
        try:
            values = model_decks.read_noise(path)
        except ValueError as problem:
            raise SystemExit(f"model: {problem}") from None
        if "onoise_total" not in values or not values["onoise_total"] > 0:
            raise SystemExit(f"model: {path.name} holds no positive onoise_total")
        totals[name] = values
    poly = model_decks.poly_share(totals["bias"])
    if not poly > 0:
        raise SystemExit("model: poly resistors make no noise in .noise, so the estimate would leave them out")
    amplify = totals["amp"]["onoise_total"]
    hold = totals["hold"]["onoise_total"]
    referred = math.sqrt(hold ** 2 + (amplify / gain) ** 2)
    for name in ("amp", "hold"):
        for device, value in model_decks.largest_contributors(totals[name], 3):
            say(f".noise {name}: {device} {value * 1e6:.1f} uV")
    say(f".noise: poly resistors give {poly * 100:.1f} % of the noise power on VCMI")
    return {"amplify_uv": amplify * 1e6, "hold_uv": hold * 1e6, "input_uv": referred * 1e6, "input_v": referred,
            "poly_share": poly}


def model_parameters(transfer, thresholds, levels, mismatch, noise):
    """Parameters of model/stage_model.sv in units of Vref."""
    parameters = {}
    for kind, suffix in (("first", "FIRST"), ("later", "LATER")):
        fit = transfer["settled"][kind]
        parameters[f"GAIN_IN_{suffix}"] = fit["gain"]
        parameters[f"GAIN_DAC_{suffix}"] = fit["dac"]
        parameters[f"OFFSET_{suffix}"] = fit["offset"]
        parameters[f"DAC_OFFSET_{suffix}"] = fit["dac_offset"]
        parameters[f"BOW2_{suffix}"] = fit["bow2"]
        parameters[f"BOW3_{suffix}"] = fit["bow3"]
    parameters["SETTLING"] = transfer["settling"]
    parameters["CAP_MISMATCH"] = mismatch
    parameters["THRESHOLD_HIGH"] = thresholds["later_high"]
    parameters["THRESHOLD_LOW"] = thresholds["later_low"]
    parameters["THRESHOLD_HIGH_FIRST"] = thresholds["first_high"]
    parameters["THRESHOLD_LOW_FIRST"] = thresholds["first_low"]
    parameters["LEVEL_POS"] = levels["pos"]
    parameters["LEVEL_NEG"] = levels["neg"]
    parameters["LEVEL_ZERO"] = levels["zero"]
    parameters["LEVEL_HALF"] = levels["half"]
    parameters["NOISE_RMS"] = noise["input_v"]
    return parameters


def run_model(work, parameters, check):
    """Build the model bench with the corner's parameters, run it, and read what it wrote."""
    settings = dict(parameters, SEED=MODEL_SEED, SINE_SAMPLES=SINE_SAMPLES, SINE_CYCLES=SINE_CYCLES,
                    SINE_AMPLITUDE=SINE_AMPLITUDE, RAMP_BEFORE=RAMP_BEFORE, RAMP_AFTER=RAMP_AFTER,
                    RAMP_SPAN=RAMP_SPAN, GUARD=GUARD)
    say("iverilog model bench")
    icarus.compile_bench([ROOT / "model" / "model_bench.sv"] + icarus.MODEL + icarus.LOGIC, "model_bench",
                         work / "model.vvp", {name: format_parameter(value) for name, value in settings.items()},
                         log=work / "iverilog.log")

    with open(work / "gain_in.txt", "w") as handle:
        for first, points in ((1, check["first"]), (0, check["later"])):
            for x, _ in points:
                handle.write(f"{first} {x:.12f}\n")
    say("vvp model bench")
    ran = subprocess.run(["vvp", "-n", str(work / "model.vvp"), "+codes=codes.txt", "+trace=trace.txt",
                          "+gain_in=gain_in.txt", "+gain_out=gain_out.txt"],
                         cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        if line.startswith("model_bench:"):
            say(line.split(":", 1)[1].strip())
    if ran.returncode != 0 or "model_bench: done" not in ran.stdout:
        raise SystemExit(f"model: the model bench did not finish, see {work / 'vvp.log'}")

    codes = read_table(work / "codes.txt", 2, "codes")
    trace = read_table(work / "trace.txt", 3, "calibration trace")
    gain_out = read_table(work / "gain_out.txt", 3, "gain")
    return {"codes": codes, "trace": trace, "gain_out": gain_out, "wb": float(trace[-1, 1]), "wf": float(trace[-1, 2])}


def format_parameter(value):
    return str(value) if isinstance(value, int) else f"{value:.12e}"


def read_table(path, columns, name):
    if not path.exists():
        raise SystemExit(f"model: the model bench wrote no {name} file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise SystemExit(f"model: {path.name} is garbled: {problem}") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise SystemExit(f"model: {path.name} does not hold {columns} columns")
    return table


def phase_codes(codes, name, count=None):
    """Codes that arrived in one phase, less the guard conversions at its start."""
    chosen = codes[codes[:, 0] == PHASES[name], 1][GUARD:]
    if count is not None:
        if chosen.size < count:
            raise SystemExit(f"model: {name} gave {chosen.size} codes, fewer than {count}")
        chosen = chosen[:count]
    return chosen


def converted(codes, phase):
    """SNDR, offset and gain from the sine, DNL and INL from the ramp, of one phase.

    A ramp that misses an end code leaves DNL and INL unmeasured, and they are not printed.
    """
    sine = phase_codes(codes, f"sine_{phase}", SINE_SAMPLES)
    ramp = phase_codes(codes, f"ramp_{phase}")
    try:
        fit = spectrum.sine_fit(sine, SINE_CYCLES)
        result = {"sndr_db": spectrum.sndr(sine, SINE_CYCLES),
                  "offset_lsb": spectrum.offset_lsb(fit),
                  "gain_error_pct": spectrum.gain_error_pct(fit, SINE_AMPLITUDE),
                  "spectrum_db": spectrum.power_spectrum_dbfs(sine)}
    except ValueError as problem:
        raise SystemExit(f"model: {phase} calibration: {problem}") from None
    say(f"{phase} calibration: SNDR {result['sndr_db']:.2f} dB, offset {result['offset_lsb']:+.3f} LSB, "
        f"gain {result['gain_error_pct']:+.3f} %")
    try:
        linearity = spectrum.histogram_linearity(ramp)
    except ValueError as problem:
        say(f"{phase} calibration: DNL and INL not measured, {problem}")
        return dict(result, dnl_lsb=None, inl_lsb=None, missing_codes=None, dnl=None, inl=None)
    result.update({"dnl_lsb": abs(spectrum.worst(linearity["dnl"])),
                   "inl_lsb": abs(spectrum.worst(linearity["inl"])),
                   "missing_codes": linearity["missing"], "dnl": linearity["dnl"], "inl": linearity["inl"]})
    say(f"{phase} calibration: DNL {result['dnl_lsb']:.3f} LSB, INL {result['inl_lsb']:.3f} LSB, "
        f"{result['missing_codes']} missing codes")
    return result


def gain_agreement(check, gain_out):
    """x2 gain of the model's stage against that of the transistor check, first and later cycles."""
    found = {}
    for first, kind in ((1, "first"), (0, "later")):
        rows = gain_out[gain_out[:, 0] == first]
        points = check[kind]
        if rows.shape[0] != len(points) or not np.allclose(rows[:, 1], [x for x, _ in points], atol=1e-9):
            raise SystemExit(f"model: the model's {kind}-cycle residues do not match the check's inputs")
        transistor = transfer_fit.line_gain(points)
        model = transfer_fit.line_gain(rows[:, 1:3])
        found[kind] = {"transistor": transistor, "model": model,
                       "error_pct": transfer_fit.gain_error_pct(model, transistor)}
        say(f"x2 gain, {kind} cycles: transistors {transistor:.6f}, model {model:.6f}, "
            f"{found[kind]['error_pct']:.4f} %")
    worst, error = transfer_fit.worst_error_pct({kind: value["error_pct"] for kind, value in found.items()})
    return dict(found, error_pct=error, worst=worst)


def write_curves(work, corner, results, run, noise):
    """Spectra, DNL and INL, and the calibration's coefficients against conversions, for plots."""
    trace = run["trace"][::TRACE_EVERY]
    curves = {
        "corner": corner["name"],
        "source": "real-number model in Icarus, parameters from block simulations at this corner",
        "sine": {"samples": SINE_SAMPLES, "cycles": SINE_CYCLES, "amplitude_dbfs": -1.0},
        "spectrum_dbfs": {phase: np.round(results[phase]["spectrum_db"], 3).tolist() for phase in results},
        "dnl_lsb": {phase: curve(results[phase]["dnl"]) for phase in results},
        "inl_lsb": {phase: curve(results[phase]["inl"]) for phase in results},
        "calibration": {"conversion": trace[:, 0].astype(int).tolist(),
                        "wb": trace[:, 1].tolist(), "wf": trace[:, 2].tolist()},
        "noise_estimate_from_dot_noise_uv": round(noise["input_uv"], 2),
    }
    (work / "model_curves.json").write_text(json.dumps(curves))
    say(f"curves in {work / 'model_curves.json'}")


def curve(values):
    return None if values is None else np.round(values, 4).tolist()


if __name__ == "__main__":
    main()
