"""Datasheet plots from an adc_dc run folder."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="an adc_dc run folder holding analog.txt, logic.vcd and conversions.json")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    data, changes = load(options.folder)
    rows = json.loads((Path(options.folder) / "conversions.json").read_text())["rows"]
    if len(rows) != len(adc_dc.CAL_KINDS) + len(adc_dc.LEVELS):
        raise SystemExit(f"plots: {options.folder} holds {len(rows)} conversions")
    print("plots: writing residue.png and dc_errors.png")
    residue_plot(data, changes, len(adc_dc.CAL_KINDS), Path(options.out) / "residue.png")
    error_plot(rows, Path(options.out) / "dc_errors.png")


if __name__ == "__main__":
    main()
