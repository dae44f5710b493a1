import tomllib

import pytest

from tools import crossings

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ota_loop.gain_db"
min = 60

[[spec]]
name = "current"
figure = "ota_loop.current_ma"
max = 3
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "spread"
figure = "ota_loop.gain_db"
min = 60
samples = 4

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 55
"""

CONFIG = """include = "signoff/cyclic_adc.limits.toml"

[[bench]]
name = "ota_loop"
deck = "benches/ota_loop.sp"

[[bench]]
name = "switch_ron"
deck = "benches/switch_ron.sp"

[[spec]]
name = "ron"
figure = "switch_ron.ron_max_ohm"
max = 500

[[spec]]
name = "own"
figure = "ota_loop.phase_deg"
min = 45

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:gain"
"""


def test_rewrite_keeps_corner_rows_of_own_benches():
    config, limits = crossings.rewrite(CONFIG, LIMITS)
    rows = [row["name"] for row in tomllib.loads(limits)["spec"]]
    assert rows == ["gain"]
    own = [row["name"] for row in tomllib.loads(config)["spec"]]
    assert own == ["own"]
    assert "fault" not in tomllib.loads(config)
    assert [bench["name"] for bench in tomllib.loads(config)["bench"]] == ["ota_loop"]


def test_rewrite_replaces_the_corners():
    _, limits = crossings.rewrite(CONFIG, LIMITS)
    corners = tomllib.loads(limits)["corner"]
    assert [corner["name"] for corner in corners] == [name for name, *_ in crossings.CROSSINGS]
    hot = next(corner for corner in corners if corner["name"] == "ff_hot_lv_rhigh")
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"], hot["cap"]) == ("ff", 1.71, 85, "high", "high")
    cold = next(corner for corner in corners if corner["name"] == "sf_cold")
    assert "res" not in cold and cold["params"]["vrefp"] == 1.4


def test_rewrite_points_at_its_own_limits():
    config, _ = crossings.rewrite(CONFIG, LIMITS)
    assert tomllib.loads(config)["include"] == "build/crossings/crossings.limits.toml"


def test_config_without_the_locked_include_fails():
    with pytest.raises(SystemExit):
        crossings.rewrite(CONFIG.replace("signoff/cyclic_adc.limits.toml", "other.toml"), LIMITS)


def test_config_without_benches_fails():
    with pytest.raises(SystemExit):
        crossings.rewrite('include = "signoff/cyclic_adc.limits.toml"\n', LIMITS)


def test_garbled_row_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.rewrite(CONFIG, LIMITS.replace('min = 60\n\n[[spec]]\nname = "current"', 'min = \n\n[[spec]]\nname = "current"'))
