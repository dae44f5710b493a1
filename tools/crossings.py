"""Crossing corners: the sign-off configuration rewritten for corners outside CI."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cyclic_adc.toml"
LIMITS = ROOT / "signoff" / "cyclic_adc.limits.toml"
OUT = Path("build/crossings")
REFERENCES = "params = { vrefp = 1.4, vrefn = 0.4 }"

# Crossings of process, supply, temperature and passives that the four sign-off corners leave out
CROSSINGS = (
    ("ss_cold_rlow", "ss", 1.71, -40, "low"),
    ("ff_hot_lv_rlow", "ff", 1.71, 85, "low"),
    ("ff_hot_lv_rhigh", "ff", 1.71, 85, "high"),
    ("sf_cold", "sf", 1.71, -40, None),
    ("sf_hot", "sf", 1.71, 85, None),
    ("fs_cold", "fs", 1.71, -40, None),
    ("fs_hot", "fs", 1.71, 85, None),
)


# Each block's shortest bench, the static residue transfer and the whole circuit
BENCHES = ("ota_loop", "mdac_settling", "residue_transfer", "comparator", "caldac_levels",
           "bias_startup", "clockgen", "dac_timing", "adc_dc")


def blocks(text):
    """Split TOML text into a preamble and blocks that each start at a table header."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return parts[0], parts[1:]


def header(block):
    return block.split("\n", 1)[0].strip()


def corner_text(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    lines.append(REFERENCES)
    return "\n".join(lines) + "\n\n"


def kept_row(block, benches):
    """A row stays when it is judged at every corner by a bench of this configuration."""
    row = tomllib.loads(block)["spec"][0]
    bench = row["figure"].split(".", 1)[0]
    return "corners" not in row and "samples" not in row and bench in benches


def rewrite(config_text, limits_text, crossings=CROSSINGS):
    """Return the crossing configuration and its limits file as text."""
    benches = {bench["name"] for bench in tomllib.loads(config_text).get("bench", [])} & set(BENCHES)
    if not benches:
        raise SystemExit("crossings: the configuration has no benches")

    preamble, parts = blocks(limits_text)
    limits = preamble
    for part in parts:
        if header(part) == "[[corner]]":
            continue
        if header(part) == "[[spec]]" and not kept_row(part, benches):
            continue
        limits += part
    limits += "".join(corner_text(*crossing) for crossing in crossings)

    preamble, parts = blocks(config_text)
    if 'include = "signoff/cyclic_adc.limits.toml"' not in preamble:
        raise SystemExit("crossings: the configuration does not include the locked limits")
    config = preamble.replace("signoff/cyclic_adc.limits.toml", str(OUT / "crossings.limits.toml"))
    for part in parts:
        if header(part) == "[[fault]]":
            continue
        if header(part) == "[[bench]]" and tomllib.loads(part)["bench"][0]["name"] not in benches:
            continue
        if header(part) == "[[spec]]" and not kept_row(part, benches):
            continue
        config += part
    return config, limits


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    config, limits = rewrite(CONFIG.read_text(), LIMITS.read_text())
    (OUT / "crossings.limits.toml").write_text(limits)
    (OUT / "crossings.toml").write_text(config)
    print(f"crossings: {len(CROSSINGS)} corners written to {OUT}", flush=True)

    # Run every bench at every crossing; a missed row is a result here, an error is not
    done = subprocess.run(["signoff", "run", str(OUT / "crossings.toml")])
    if done.returncode not in (0, 1):
        raise SystemExit(f"crossings: signoff stopped with exit {done.returncode}")
    table = ROOT / "build" / "signoff" / "crossings" / "spec" / "table.md"
    if not table.exists():
        raise SystemExit(f"crossings: no results table at {table}")
    shutil.copy(table, OUT / "table.md")
    print(f"crossings: results in {OUT / 'table.md'}")


if __name__ == "__main__":
    sys.exit(main())
