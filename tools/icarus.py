"""Icarus Verilog runs and the figures that benches print."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = [ROOT / "rtl" / name for name in ("sequencer.sv", "correction.sv", "lms.sv", "adc_logic.sv")]
MODEL = [ROOT / "model" / name for name in ("stage_model.sv", "adc_model.sv")]


def compile_bench(sources, top, output, parameters=None, defines=(), log=None):
    """Build a vvp image of top from sources, with top-level parameter overrides."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    for name in defines:
        command.append(f"-D{name}")
    command += [str(path) for path in sources]
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise SystemExit(f"icarus: missing source {' '.join(missing)}")
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        Path(log).write_text(done.stdout)
    if done.returncode != 0 or not Path(output).is_file():
        raise SystemExit(f"icarus: iverilog failed for {top}, see {log}\n{done.stdout[-2000:]}")


def run(image, log=None):
    """Run a vvp image and return what it printed."""
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise SystemExit(f"icarus: vvp {image} exited with {done.returncode}, see {log}")
    return done.stdout


def figure(text, name):
    """The one integer or real value that a bench printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"icarus: expected one '{name} = ...' line, found {len(found)}")
    try:
        return int(found[0])
    except ValueError:
        pass
    try:
        return float(found[0])
    except ValueError:
        raise SystemExit(f"icarus: '{name}' is not a number: {found[0]!r}") from None
