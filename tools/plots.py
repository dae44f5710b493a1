"""Datasheet plots from an adc_dc run folder and a model run folder; written by this script."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import adc_dc, vcd  # noqa: E402

COLUMNS = ["outp", "outn", "ph1e", "ph2e", "vinp", "vinn", "vrefp", "vrefn", "isup"]


def load(folder):
    table = np.loadtxt(Path(folder) / "analog.txt")
    data = {"time": table[:, 0]}
    for column, name in enumerate(COLUMNS):
        data[name] = table[:, 2 * column + 1]
    changes = {name.split(".", 1)[1]: events for name, events in vcd.read(Path(folder) / "logic.vcd").items()}
    return data, changes


def residue_plot(data, changes, conversion, path):
    """Differential residue through one conversion, with its sampling and hold instants."""
    starts = [when for when, level in changes["samp11_d"] if level == "1"]
    begin, end = starts[conversion], starts[conversion + 1]
    window = (data["time"] >= begin) & (data["time"] <= end)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot((data["time"][window] - begin) * 1e9, data["outp"][window] - data["outn"][window], lw=0.8)
    axis.axhline(0.25, color="grey", lw=0.5, ls="--")
    axis.axhline(-0.25, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("time from conversion start (ns)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("Residue through one conversion, tt")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def error_plot(rows, path):
    """Corrected code error of each DC level and calibration conversion."""
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    levels = [row.get("vin", row.get("known")) for row in rows]
    errors = [row["error_lsb"] for row in rows]
    kinds = [row["kind"] for row in rows]
    for kind, marker in (("vin", "o"), ("x2_pos", "^"), ("x2_neg", "v"), ("half", "s")):
        picked = [(level, error) for level, error, this in zip(levels, errors, kinds) if this == kind]
        if picked:
            axis.plot(*zip(*picked), marker, label=kind)
    axis.axhline(2, color="red", lw=0.6)
    axis.axhline(-2, color="red", lw=0.6)
    axis.set_xlabel("input (units of Vref)")
    axis.set_ylabel("error (LSB)")
    axis.set_ylim(-2.5, 2.5)
    axis.set_title("Corrected error at tt, coefficients from the MDAC block")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def model_curves(folder):
    path = Path(folder) / "model_curves.json"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    curves = json.loads(path.read_text())
    for key in ("spectrum_dbfs", "dnl_lsb", "inl_lsb", "calibration"):
        if key not in curves:
            raise SystemExit(f"plots: {path} has no {key}")
    return curves


def spectrum_plot(curves, corner, path):
    """Output spectrum of the -1 dBFS sine after calibration."""
    spectrum = curves["spectrum_dbfs"]["after"]
    if not spectrum:
        raise SystemExit("plots: no spectrum after calibration")
    frequency = np.arange(len(spectrum)) / (2 * (len(spectrum) - 1)) * 2.0
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency, spectrum, lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Spectrum of a -1 dBFS sine after calibration, model at {corner}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def linearity_plot(curves, corner, path):
    """DNL and INL from the ramp, before and after calibration."""
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for axis, key, label in ((axes[0], "dnl_lsb", "DNL (LSB)"), (axes[1], "inl_lsb", "INL (LSB)")):
        for when, colour in (("before", "tab:orange"), ("after", "tab:blue")):
            values = curves[key][when]
            if values:
                axis.plot(np.arange(1, len(values) + 1), values, lw=0.5, color=colour, label=f"{when} calibration")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Ramp linearity, model at {corner}")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def convergence_plot(curves, corner, path):
    """Wb and Wf against calibration conversions."""
    calibration = curves["calibration"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(calibration["conversion"], calibration["wb"], lw=0.8, label="Wb")
    axis.plot(calibration["conversion"], calibration["wf"], lw=0.8, label="Wf")
    axis.set_xlabel("calibration conversion")
    axis.set_ylabel("coefficient")
    axis.set_title(f"Calibration from Wb = Wf = 1/2, model at {corner}")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="an adc_dc run folder holding analog.txt, logic.vcd and conversions.json")
    parser.add_argument("model", help="a model run folder holding model_curves.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    data, changes = load(options.folder)
    rows = json.loads((Path(options.folder) / "conversions.json").read_text())["rows"]
    if len(rows) != len(adc_dc.CAL_KINDS) + len(adc_dc.LEVELS):
        raise SystemExit(f"plots: {options.folder} holds {len(rows)} conversions")
    curves = model_curves(options.model)
    out = Path(options.out)
    print("plots: writing residue.png and dc_errors.png")
    residue_plot(data, changes, len(adc_dc.CAL_KINDS), out / "residue.png")
    error_plot(rows, out / "dc_errors.png")
    print("plots: writing spectrum.png, linearity.png and calibration.png")
    spectrum_plot(curves, options.corner, out / "spectrum.png")
    linearity_plot(curves, options.corner, out / "linearity.png")
    convergence_plot(curves, options.corner, out / "calibration.png")


if __name__ == "__main__":
    main()
