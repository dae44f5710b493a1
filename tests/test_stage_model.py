import re
import subprocess

import pytest

from tools import icarus, model_bench, transfer_fit

FIRST = {"gain": 1.9927, "bow2": 0.0012, "bow3": -0.0021, "dac": 0.9952, "offset": 0.0004, "dac_offset": -0.0003}
LATER = {"gain": 1.9933, "bow2": -0.0008, "bow3": 0.0015, "dac": 0.9949, "offset": -0.0002, "dac_offset": 0.0001}
SETTLING = 0.002
THRESHOLDS = {"first_high": 0.30, "first_low": -0.20, "later_high": 0.20, "later_low": -0.30}
LEVELS = {"pos": 0.251, "neg": -0.249, "zero": 0.001, "half": 0.502}
INPUTS = (-0.9, -0.4, 0.0, 0.27, 0.45, 0.8)

# A conversion of three cycles on VIN, then one x2 calibration conversion at the +Vref/4 level
BENCH = """`timescale 1ns/1ps
module stage_probe;
    logic lclk = 1'b1, run = 1'b0, first0 = 1'b0, samp0 = 1'b0, calmode = 1'b0;
    logic selp = 1'b0, dh, dl;
    real vin = 0.27;
    stage_model #(PARAMETERS) stage (.lclk(lclk), .vin(vin), .run(run), .first0(first0), .samp0(samp0),
        .calmode(calmode), .selp(selp), .seln(1'b0), .selz(1'b0), .selh(1'b0), .dh(dh), .dl(dl));
    task automatic clock();
        #10 lclk = 1'b0;
        #10 lclk = 1'b1;
        $display("held %.12f %0d %0d", stage.held, dh, dl);
    endtask
    initial begin
RESIDUES
        samp0 = 1'b1;
        clock();
        samp0 = 1'b0;
        run = 1'b1;
        repeat (3) clock();
        run = 1'b0;
        samp0 = 1'b1;
        calmode = 1'b1;
        selp = 1'b1;
        clock();
        samp0 = 1'b0;
        run = 1'b1;
        first0 = 1'b1;
        clock();
        $finish;
    end
endmodule
"""


def probe(tmp_path):
    transfer = {"settled": {"first": FIRST, "later": LATER}, "settling": SETTLING}
    noise = {"input_v": 0.0}
    parameters = model_bench.model_parameters(transfer, THRESHOLDS, LEVELS, 0.0, noise)
    text = BENCH.replace("PARAMETERS", ", ".join(f".{name}({value!r})" for name, value in parameters.items()))
    lines = []
    for x in INPUTS:
        for d in (-1, 0, 1):
            lines.append(f'        $display("residue 1 {d} %.12f %.12f", {x!r}, stage.residue({x!r}, {d}, 1, 0.0));')
            lines.append(f'        $display("residue 0 {d} %.12f %.12f", {x!r}, stage.residue({x!r}, {d}, 0, {x!r}));')
    text = text.replace("RESIDUES", "\n".join(lines))
    source = tmp_path / "stage_probe.sv"
    source.write_text(text)
    icarus.compile_bench([source] + icarus.MODEL[:1], "stage_probe", tmp_path / "probe.vvp", log=tmp_path / "build.log")
    done = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], capture_output=True, text=True, check=True)
    return done.stdout


def read_lines(text, tag):
    return [[float(item) for item in line.split()[1:]] for line in text.splitlines() if line.startswith(tag + " ")]


def with_settling(fit, x, d, first):
    final = transfer_fit.residue(fit, x, d)
    start = 0.0 if first else x
    return final + SETTLING * (start - final)


def test_model_residue_follows_the_fitted_equation(tmp_path):
    print("stage_model: residue function against the fit's equation, first and later cycles")
    rows = read_lines(probe(tmp_path), "residue")
    assert len(rows) == 2 * 3 * len(INPUTS)
    for first, d, x, y in rows:
        fit = FIRST if first else LATER
        assert y == pytest.approx(with_settling(fit, x, int(d), bool(first)), abs=1e-10), (first, d, x)


def test_conversion_uses_first_thresholds_then_later_ones(tmp_path):
    print("stage_model: first digit on the first-digit thresholds, x2 calibration on the level")
    held = read_lines(probe(tmp_path), "held")
    assert held[0][0] == pytest.approx(0.27)
    assert held[0][1:] == [0, 1]
    value = with_settling(FIRST, 0.27, 0, True)
    assert held[1][0] == pytest.approx(value, abs=1e-10)
    digit = 1 if value > THRESHOLDS["later_high"] else (-1 if value <= THRESHOLDS["later_low"] else 0)
    assert digit == 1 and held[1][1:] == [1, 1]
    assert held[2][0] == pytest.approx(with_settling(LATER, value, digit, False), abs=1e-10)
    assert held[4][0] == pytest.approx(LEVELS["pos"])
    assert held[5][0] == pytest.approx(with_settling(FIRST, LEVELS["pos"], 0, True), abs=1e-10)


def test_parameters_name_every_stage_parameter():
    print("stage_model: every parameter that the bench sets exists in the model")
    text = (icarus.MODEL[0]).read_text()
    declared = set(re.findall(r"parameter\s+(?:real|int)\s+(\w+)", text))
    transfer = {"settled": {"first": FIRST, "later": LATER}, "settling": SETTLING}
    names = model_bench.model_parameters(transfer, THRESHOLDS, LEVELS, 0.0, {"input_v": 1e-4})
    assert set(names) <= declared
