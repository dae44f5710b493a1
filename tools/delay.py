#!/usr/bin/env python3
# Delay and regeneration tables from the SKY130 models

import argparse
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tools import gmid  # noqa: E402

INVERTER_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
LATCH_WIDTHS_UM = [1.0, 2.0, 3.0, 6.0]
LATCH_LOAD_FF = 5.0
FANOUT = 4
EDGE_PS = 100
IMBALANCE_V = 0.005
COLUMNS = ["cell", "w_um", "load", "tpd_rise_ps", "tpd_fall_ps", "tpd_worst_ps", "tau_ps"]


def crossing(time, value, level, direction, after=None):
    """Return the first time at or after `after` where value crosses level in direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length vectors of two points or more")
    above = value >= level
    if direction == "rise":
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    for k in edges:
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        t = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or t >= after:
            return float(t)
    raise ValueError(f"no {direction} crossing of {level:g}" +
                     ("" if after is None else f" after {after:g}"))


def delay(time, trigger, target, trigger_level, target_level, trigger_edge, target_edge,
          after=None):
    """Return the time from a trigger crossing to the next target crossing."""
    start = crossing(time, trigger, trigger_level, trigger_edge, after)
    return crossing(time, target, target_level, target_edge, start) - start


def regeneration_tau(time, difference, low, high):
    """Return the exponential time constant of |difference| growing from low to high."""
    magnitude = np.abs(np.asarray(difference, dtype=float))
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    t_low = crossing(time, magnitude, low, "rise")
    t_high = crossing(time, magnitude, high, "rise", t_low)
    return (t_high - t_low) / math.log(high / low)


def worst(*values):
    """Return the largest of the values, refusing anything that is not finite."""
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"values that are not finite: {values}")
    return max(values)


def read_wrdata(path, names):
    """Read an ngspice wrdata file with vector names; return time and the named columns."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no simulation output")
    table = gmid.read_sweep(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{path}: no columns {missing}")
    return next(iter(table.values())), {name: table[name] for name in names}


def mos(name, drain, gate, source, body, device, width):
    """Return one MOS instance line with single-finger junction areas."""
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def pmos_latch(name, drain, gate, width):
    """Return the LVT PMOS of a latch, which needs L = 0.35 um."""
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={width:g} l=0.35 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def inverter(tag, width, node_in, node_out):
    """Return a regular-Vt inverter with a PMOS twice the NMOS."""
    return [mos(f"xn{tag}", node_out, node_in, "0", "0", "nfet_01v8", width),
            mos(f"xp{tag}", node_out, node_in, "vdd", "vdd", "pfet_01v8", 2 * width)]


def table_deck(corner, data_file):
    """Return a deck with every inverter chain and latch of the table, side by side."""
    vdd = corner["vdd"]
    stop_ns = 6.0
    lines = ["* delay table", gmid.model_header(corner), f"vsupply vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 1n 0 {1 + EDGE_PS / 1000:.3f}n {vdd})"]
    saved = ["v(in)"]
    initial = []
    for k, width in enumerate(INVERTER_WIDTHS_UM):
        # Shape the edge with one stage, then load the measured stage with FANOUT copies
        lines += inverter(f"s{k}", width, "in", f"a{k}")
        lines += inverter(f"m{k}", width, f"a{k}", f"y{k}")
        for j in range(FANOUT):
            lines += inverter(f"l{k}_{j}", width, f"y{k}", f"z{k}_{j}")
        saved += [f"v(a{k})", f"v(y{k})"]
    for k, width in enumerate(LATCH_WIDTHS_UM):
        left, right = f"p{k}", f"q{k}"
        lines += [mos(f"xln{k}", left, right, "0", "0", "nfet_01v8_lvt", width),
                  mos(f"xrn{k}", right, left, "0", "0", "nfet_01v8_lvt", width),
                  pmos_latch(f"xlp{k}", left, right, width),
                  pmos_latch(f"xrp{k}", right, left, width),
                  f"cl{k} {left} 0 {LATCH_LOAD_FF}f", f"cr{k} {right} 0 {LATCH_LOAD_FF}f"]
        initial += [f"v({left})={vdd / 2 + IMBALANCE_V / 2:.5f}",
                    f"v({right})={vdd / 2 - IMBALANCE_V / 2:.5f}"]
        saved += [f"v({left})", f"v({right})"]
    lines.append(".ic " + " ".join(initial))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran 1p {stop_ns}n uic",
              f"wrdata {data_file} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, time, columns):
    """Return table rows from one corner's waveforms."""
    vdd = corner["vdd"]
    rows = []
    for k, width in enumerate(INVERTER_WIDTHS_UM):
        a, y = columns[f"v(a{k})"], columns[f"v(y{k})"]
        # Input a falls first (output rises), then the chain settles
        rise = delay(time, a, y, vdd / 2, vdd / 2, "fall", "rise")
        rows.append({"cell": "inverter", "w_um": width, "load": f"fo{FANOUT}",
                     "tpd_rise_ps": rise * 1e12, "tpd_fall_ps": math.nan,
                     "tpd_worst_ps": math.nan, "tau_ps": math.nan})
    for k, width in enumerate(LATCH_WIDTHS_UM):
        difference = columns[f"v(p{k})"] - columns[f"v(q{k})"]
        tau = regeneration_tau(time, difference, 0.02, 0.2)
        rows.append({"cell": "latch", "w_um": width, "load": f"{LATCH_LOAD_FF:g}f",
                     "tpd_rise_ps": math.nan, "tpd_fall_ps": math.nan,
                     "tpd_worst_ps": math.nan, "tau_ps": tau * 1e12})
    return rows


def simulate(corner, deck_text, names):
    """Run one deck through ngspice and return its waveforms."""
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        data_file = pathlib.Path(work) / "wave.txt"
        deck = pathlib.Path(work) / "table.sp"
        deck.write_text(deck_text.replace("DATAFILE", str(data_file)))
        # Run inside the scratch folder, where ngspice leaves its model warnings file
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=work)
        if result.returncode != 0 or not data_file.exists():
            tail = "\n".join(result.stdout.splitlines()[-10:] + result.stderr.splitlines()[-10:])
            raise RuntimeError(f"ngspice failed at {corner['name']}:\n{tail}")
        return read_wrdata(data_file, names)


def run_corner(name, out_dir):
    """Simulate one corner's rising and falling inputs and write its table."""
    corner = gmid.read_corner(name)
    names = (["v(in)"] + [f"v({n}{k})" for k in range(len(INVERTER_WIDTHS_UM)) for n in "ay"]
             + [f"v({n}{k})" for k in range(len(LATCH_WIDTHS_UM)) for n in "pq"])
    deck = table_deck(corner, "DATAFILE")
    time, columns = simulate(corner, deck, names)
    rows = measure(corner, time, columns)

    # Rerun with a falling input for the output's falling edge
    vdd = corner["vdd"]
    falling = deck.replace(f"pwl(0 0 1n 0 {1 + EDGE_PS / 1000:.3f}n {vdd})",
                           f"pwl(0 {vdd} 1n {vdd} {1 + EDGE_PS / 1000:.3f}n 0)")
    time, columns = simulate(corner, falling, names)
    for k, _ in enumerate(INVERTER_WIDTHS_UM):
        fall = delay(time, columns[f"v(a{k})"], columns[f"v(y{k})"], vdd / 2, vdd / 2,
                     "rise", "fall")
        rows[k]["tpd_fall_ps"] = fall * 1e12
        rows[k]["tpd_worst_ps"] = worst(rows[k]["tpd_rise_ps"], rows[k]["tpd_fall_ps"])

    return gmid.write_table(out_dir / f"delay_{name}.csv", COLUMNS, rows, 4)


def main():
    parser = argparse.ArgumentParser(description="Write inverter delay and latch "
                                     "regeneration tables of the SKY130 core devices.")
    parser.add_argument("corners", nargs="*", default=["tt", "ss_hot", "ss_cold", "ff_cold"])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()
    for name in args.corners:
        print(f"delay: simulating {name}", flush=True)
        path = run_corner(name, args.out)
        print(f"delay: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
