#!/usr/bin/env python3
# gm/ID tables from the SKY130 models

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cyclic_adc.limits.toml"
DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS_UM = {"nfet_01v8": [0.15, 0.3, 0.5, 1.0], "pfet_01v8": [0.15, 0.3, 0.5, 1.0],
              "nfet_01v8_lvt": [0.15, 0.3, 0.5, 1.0], "pfet_01v8_lvt": [0.35, 0.5, 1.0]}
WIDTH_UM = 10.0
VDS = 0.9
VGS_STEP = 0.005
COLUMNS = ["device", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v",
           "gm_gds", "ft_ghz", "vdsat_v"]
RESCAP = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def read_corner(name):
    """Return the corner entry of that name from the limits file."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise ValueError(f"no corner {name!r} in {LIMITS}")


def model_header(corner):
    """Return the model include lines for one corner."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res_word, res_file = RESCAP[corner.get("res")]
    cap_word, cap_file = RESCAP[corner.get("cap")]
    rescap = f"res_{res_file}__cap_{cap_file}"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    for name in [f"parameters_fet_{process}", f"parameters_res_{res_word}",
                 f"parameters_cap_{cap_word}", "models_global", "models_fet"]:
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/rescap/{rescap}.spice")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines)


def instance(device, length):
    """Return the instance name of one swept device."""
    return f"x{device}_{int(round(length * 1000))}"


def vector_names(device, length):
    """Return the saved vector names of one device, keyed by quantity."""
    inst = instance(device, length)
    model = f"@m.{inst}.msky130_fd_pr__{device}"
    return {"id": f"i(v{inst[1:]})", "gds": f"{model}[gds]",
            "cgg": f"{model}[cgg]", "vdsat": f"{model}[vdsat]"}


def sweep_deck(corner, data_file):
    """Return an ngspice deck that sweeps every device against one gate source."""
    lines = ["* gm/ID sweep", model_header(corner), "vg gn 0 0", "eg gp 0 gn 0 -1"]
    saved = []
    for device in DEVICES:
        sign = -1 if device.startswith("p") else 1
        gate = "gp" if sign < 0 else "gn"
        for length in LENGTHS_UM[device]:
            inst = instance(device, length)
            drain = f"d{inst[1:]}"
            area = WIDTH_UM * 0.29
            lines.append(f"v{inst[1:]} {drain} 0 {sign * VDS}")
            lines.append(f"{inst} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} "
                         f"l={length} nf=1 ad={area:.3f} as={area:.3f} "
                         f"pd={2 * WIDTH_UM + 0.58:.2f} ps={2 * WIDTH_UM + 0.58:.2f}")
            saved.extend(vector_names(device, length).values())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"dc vg 0 1.8 {VGS_STEP}",
              f"wrdata {data_file} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Read a wrdata file into a dict of numpy columns; raise on anything malformed."""
    text = pathlib.Path(path).read_text().split("\n")
    rows = [line.split() for line in text if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: too few lines")
    header = rows[0]
    try:
        values = np.array([[float(item) for item in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: not a number table ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: values[:, index] for index, name in enumerate(header)}


def device_table(vgs, drain_current, gds, cgg, vdsat, width_um):
    """Return table rows (dicts) from one device's swept quantities, magnitudes only."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    current = np.abs(np.asarray(drain_current, dtype=float))
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    gm = np.gradient(current, vgs)
    gds = np.abs(np.asarray(gds, dtype=float))[order]
    cgg = np.abs(np.asarray(cgg, dtype=float))[order]
    vdsat = np.abs(np.asarray(vdsat, dtype=float))[order]
    # Keep the strong side of the gm/ID peak, where leakage no longer matters
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, gm / current, 0.0)
    peak = int(np.argmax(ratio))
    rows = []
    for k in range(peak, len(vgs)):
        if current[k] <= 0 or gm[k] <= 0:
            continue
        gm_id = gm[k] / current[k]
        if not 2.0 <= gm_id <= 30.0:
            continue
        rows.append({"vgs_v": vgs[k], "id_per_w_ua_um": current[k] / width_um * 1e6,
                     "gm_id_per_v": gm_id,
                     "gm_gds": gm[k] / gds[k] if gds[k] > 0 else math.inf,
                     "ft_ghz": gm[k] / (2 * math.pi * cgg[k]) / 1e9 if cgg[k] > 0 else math.inf,
                     "vdsat_v": vdsat[k]})
    return rows


def interpolate(rows, device, length, gm_id, column):
    """Return one column at a gm/ID by linear interpolation in a table."""
    points = sorted((float(row["gm_id_per_v"]), float(row[column])) for row in rows
                    if row["device"] == device and math.isclose(float(row["l_um"]), length))
    if not points:
        raise ValueError(f"no rows for {device} at L = {length} um")
    xs, ys = zip(*points)
    if not xs[0] <= gm_id <= xs[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {xs[0]:.1f} to {xs[-1]:.1f}")
    return float(np.interp(gm_id, xs, ys))


def run_corner(name, out_dir):
    """Simulate one corner and write its table; return the csv path."""
    corner = read_corner(name)
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        data_file = pathlib.Path(work) / "sweep.txt"
        deck = pathlib.Path(work) / "sweep.sp"
        deck.write_text(sweep_deck(corner, data_file))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0 or not data_file.exists():
            tail = "\n".join(result.stdout.splitlines()[-10:] + result.stderr.splitlines()[-10:])
            raise RuntimeError(f"ngspice failed at {name}:\n{tail}")
        sweep = read_sweep(data_file)
    table = []
    for device in DEVICES:
        for length in LENGTHS_UM[device]:
            names = vector_names(device, length)
            missing = [vec for vec in names.values() if vec not in sweep]
            if missing:
                raise ValueError(f"sweep output lacks {missing}")
            rows = device_table(sweep["v-sweep"], *(sweep[names[q]] for q in
                                                    ("id", "gds", "cgg", "vdsat")), WIDTH_UM)
            if not rows:
                raise ValueError(f"{device} L = {length}: no usable points")
            for row in rows:
                row.update(device=device, l_um=length)
            table.extend(rows)
    return write_table(out_dir / f"gmid_{name}.csv", COLUMNS, table, 5)


def write_table(path, columns, rows, digits):
    """Write rows of a table as CSV, floats to a number of significant digits."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.{digits}g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return path


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of the SKY130 core devices.")
    parser.add_argument("corners", nargs="*", default=["tt", "ss_hot", "ss_cold", "ff_cold"])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "tables")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print one interpolated row from an existing table")
    args = parser.parse_args()

    # Look up one point
    if args.lookup:
        device, length, gm_id = args.lookup[0], float(args.lookup[1]), float(args.lookup[2])
        for name in args.corners:
            with open(args.out / f"gmid_{name}.csv") as handle:
                rows = list(csv.DictReader(handle))
            values = {column: interpolate(rows, device, length, gm_id, column)
                      for column in COLUMNS[2:]}
            print(name, device, f"L={length}", " ".join(f"{k}={v:.4g}" for k, v in values.items()))
        return 0

    # Sweep each corner
    for name in args.corners:
        print(f"gmid: sweeping {name}", flush=True)
        path = run_corner(name, args.out)
        print(f"gmid: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
