# Tests for the gm/ID table generator

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import gmid  # noqa: E402


def square_law(vth=0.5, k=1e-4, cgg=20e-15):
    vgs = np.arange(0.0, 1.8001, 0.005)
    current = np.where(vgs > vth, k * (vgs - vth) ** 2, 0.0)
    gds = np.full_like(vgs, 1e-6)
    return vgs, current, gds, np.full_like(vgs, cgg), np.full_like(vgs, 0.1)


def test_square_law_gm_id():
    vgs, current, gds, cgg, vdsat = square_law()
    rows = gmid.device_table(vgs, current, gds, cgg, vdsat, 10.0)
    checked = 0
    for row in rows:
        overdrive = row["vgs_v"] - 0.5
        if 0.1 <= overdrive <= 1.2:
            expected = 2 / overdrive
            assert row["gm_id_per_v"] == pytest.approx(expected, rel=0.05)
            checked += 1
    assert checked > 100


def test_current_density_and_ft():
    vgs, current, gds, cgg, vdsat = square_law()
    rows = gmid.device_table(vgs, current, gds, cgg, vdsat, 10.0)
    row = min(rows, key=lambda r: abs(r["vgs_v"] - 1.0))
    # 1e-4 * 0.5^2 = 25 uA over 10 um, gm = 2 * 1e-4 * 0.5 = 100 uS
    assert row["id_per_w_ua_um"] == pytest.approx(2.5, rel=0.01)
    assert row["ft_ghz"] == pytest.approx(1e-4 / (2 * math.pi * 20e-15) / 1e9, rel=0.02)
    assert row["gm_gds"] == pytest.approx(100, rel=0.02)


def test_pmos_sign_is_ignored():
    vgs, current, gds, cgg, vdsat = square_law()
    nmos = gmid.device_table(vgs, current, gds, cgg, vdsat, 10.0)
    pmos = gmid.device_table(-vgs, -current, -gds, cgg, vdsat, 10.0)
    assert [r["gm_id_per_v"] for r in nmos] == pytest.approx([r["gm_id_per_v"] for r in pmos])


def test_interpolate_both_directions():
    rows = [{"device": "nfet_01v8", "l_um": "0.5", "gm_id_per_v": str(g), "vgs_v": str(v)}
            for g, v in ((20, 0.4), (10, 0.6), (5, 0.9))]
    assert gmid.interpolate(rows, "nfet_01v8", 0.5, 15, "vgs_v") == pytest.approx(0.5)
    assert gmid.interpolate(list(reversed(rows)), "nfet_01v8", 0.5, 7.5, "vgs_v") == pytest.approx(0.75)
    with pytest.raises(ValueError):
        gmid.interpolate(rows, "nfet_01v8", 0.5, 40, "vgs_v")
    with pytest.raises(ValueError):
        gmid.interpolate(rows, "pfet_01v8", 0.5, 10, "vgs_v")


def test_read_sweep_good(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep a b\n0 1 2\n0.1 3 4\n0.2 5 6\n")
    table = gmid.read_sweep(path)
    assert list(table) == ["v-sweep", "a", "b"]
    assert table["b"][2] == 6


@pytest.mark.parametrize("text", [
    "",
    "v-sweep a\n0 1\n",
    "v-sweep a b\n0 1 2\n0.1 x 4\n0.2 5 6\n",
    "v-sweep a b\n0 1\n0.1 3\n0.2 5\n",
    "v-sweep a b\n0 1 2\n0.1 nan 4\n0.2 5 6\n",
])
def test_read_sweep_garbled(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        gmid.read_sweep(path)


def test_read_sweep_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_sweep(tmp_path / "none.txt")


def test_failed_simulator_raises(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout="error", stderr="")
    monkeypatch.setattr(gmid.subprocess, "run", failing)
    with pytest.raises(RuntimeError):
        gmid.run_corner("tt", tmp_path)


def test_garbled_simulator_output_raises(tmp_path, monkeypatch):
    def garbling(command, **kwargs):
        deck = pathlib.Path(command[-1])
        (deck.parent / "sweep.txt").write_text("v-sweep\n0\n1\n2\n")
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")
    monkeypatch.setattr(gmid.subprocess, "run", garbling)
    with pytest.raises(ValueError):
        gmid.run_corner("tt", tmp_path)


def test_unknown_corner():
    with pytest.raises(ValueError):
        gmid.read_corner("nowhere")
