"""The project's own configurations against the locked files and against each other.

signoff/include/blocks.toml types in the five corners for the drawn blocks' configurations
(trim_dac, trim_ref, sa_latch); they must stay equal to the corners of the locked files. Every
block that signoff/pegged_ota.toml simulates from a layout must have its Magic script, its own
configuration of kind analog and no estimated wire load left in its schematic; the
configurations outside CI (sweeps/*.toml) simulate the same drawn blocks."""
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LOCKED = ["signoff/ota_core.limits.toml", "signoff/pegged_ota.limits.toml"]
KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")


def load(rel):
    with open(os.path.join(ROOT, rel), "rb") as f:
        return tomllib.load(f)


def corners(doc, rel):
    cs = doc.get("corner")
    if not cs:
        raise AssertionError(f"{rel}: no [[corner]] tables")
    return [tuple(c.get(k) for k in KEYS) for c in cs]


@pytest.mark.parametrize("locked", LOCKED)
def test_block_corners_equal_locked(locked):
    ours = load("signoff/include/blocks.toml")
    assert ours["kind"] == "analog"
    assert ours["kit"] == load(locked)["kit"]
    assert corners(ours, "blocks.toml") == corners(load(locked), locked)


def drawn_cells():
    """Cells that the whole circuit's configuration simulates from a layout."""
    doc = load("signoff/pegged_ota.toml")
    return sorted(c["name"] for c in doc.get("cell", []) if c.get("layout"))


def test_drawn_cells_listed():
    cells = drawn_cells()
    assert "ota_core" in cells, "the core is drawn since stage 2"


@pytest.mark.parametrize("cell", drawn_cells())
def test_drawn_block_has_script_config_and_no_wire_loads(cell):
    assert os.path.isfile(os.path.join(ROOT, "layout", f"{cell}.tcl")), f"no layout/{cell}.tcl"
    conf = load(f"signoff/{cell}.toml")
    inc = conf.get("include")
    kind = conf.get("kind") or (load(inc).get("kind") if inc else None)
    assert kind == "analog", f"signoff/{cell}.toml is not of kind analog"
    assert cell in conf["library"]["cells"]
    with open(os.path.join(ROOT, "spice", f"{cell}.sp")) as f:
        body = f.read()
    assert not re.search(r"^\s*X\S*\s.*\bcparasitic\b", body, re.M | re.I), \
        f"spice/{cell}.sp still carries estimated wire loads (cparasitic)"


def test_corner_mismatch_is_seen(tmp_path):
    # a known wrong answer: one corner's supply changed must not compare equal
    ours = load("signoff/include/blocks.toml")
    bad = [dict(c) for c in ours["corner"]]
    bad[1]["vdd"] = 1.2
    assert corners({"corner": bad}, "x") != corners(load(LOCKED[0]), LOCKED[0])


def test_missing_corners_fail():
    with pytest.raises(AssertionError):
        corners({}, "empty.toml")


@pytest.mark.parametrize("sweep", ["sweeps/crossings.toml", "sweeps/latch.toml"])
def test_sweeps_simulate_the_same_drawn_blocks(sweep):
    # the runs outside CI must simulate the same extracted blocks as the whole circuit's
    # configuration, or their tables would quietly mix schematic and layout figures
    doc = load(sweep)
    ours = {c["name"]: c.get("layout") for c in doc.get("cell", []) if c.get("layout")}
    theirs = {c["name"]: c.get("layout")
              for c in load("signoff/pegged_ota.toml").get("cell", []) if c.get("layout")}
    assert ours == theirs, f"{sweep}: drawn cells {sorted(ours)} against {sorted(theirs)}"
