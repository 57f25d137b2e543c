"""Known answers for benches/ref_vr.py (trim_ref's DC bench): figures worked out by hand, tight
enough to catch a factor of 2 or a swapped sign; the drain difference in both orders; missing
and garbled inputs must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import ref_vr  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
NAMES = ["vcm", "vb", "da", "db", "idac", "vb1", "ihold1", "vb2", "ihold2"]


def good(**kw):
    """A row near the tt operating point: V_R 1% above 2 vcm / 19, da 20 mV above db,
    idac 1.8 uA, gm 30 nA/mV between the forced points (the holding source takes less as the
    drive grows)."""
    r = {"vcm": 0.6, "vb": 0.6 - 1.01 * 2 * 0.6 / 19, "da": 0.75, "db": 0.73,
         "idac": 1.8e-6, "vb1": 0.599, "ihold1": 1.77e-6, "vb2": 0.598, "ihold2": 1.74e-6}
    r.update(kw)
    return r


def write(d, r, names=NAMES, name="ref_vr.dat"):
    path = os.path.join(d, name)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        f.write(" ".join(f"{r[k]:.12e}" for k in names) + "\n")
    return path


def run(d):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "ref_vr.py"), str(d)],
                          capture_output=True, text=True)


def test_known_answer():
    f = ref_vr.figures(good())
    assert f["vr_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["drain_mv"] == pytest.approx(20.0, abs=1e-6)
    assert f["idac_ua"] == pytest.approx(1.8, abs=1e-9)
    # gm = 0.03 uA / 1 mV = 30 uS; 1.8 uA / 30 uS = 60 mV
    assert f["vr_eff_mv"] == pytest.approx(60.0, rel=1e-9)


def test_vr_below_and_above_ratio():
    # V_R 1% under the ratio reads 1% too (the figure is a magnitude)
    f = ref_vr.figures(good(vb=0.6 - 0.99 * 2 * 0.6 / 19))
    assert f["vr_err_pct"] == pytest.approx(1.0, abs=1e-6)


def test_slipped_tap_halves_vr():
    # the gates one unit below vcm: V_R = vcm / 19, 50% off
    f = ref_vr.figures(good(vb=0.6 - 0.6 / 19))
    assert f["vr_err_pct"] == pytest.approx(50.0, abs=1e-6)
    # the other way, three units: 50% over
    f = ref_vr.figures(good(vb=0.6 - 3 * 0.6 / 19))
    assert f["vr_err_pct"] == pytest.approx(50.0, abs=1e-6)


def test_ratio_scales_with_vcm():
    vcm = 0.5
    f = ref_vr.figures(good(vcm=vcm, vb=vcm - 2 * vcm / 19))
    assert f["vr_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("da,db", [(0.75, 0.70), (0.70, 0.75)])
def test_drain_difference_both_orders(da, db):
    assert ref_vr.figures(good(da=da, db=db))["drain_mv"] == pytest.approx(50.0, abs=1e-6)


def test_forced_slope_must_be_positive():
    with pytest.raises(MeasureError):
        ref_vr.figures(good(ihold2=1.77e-6))         # a vb or da that the force did not reach
    with pytest.raises(MeasureError):
        ref_vr.figures(good(ihold1=1.74e-6, ihold2=1.77e-6))   # slope of the wrong sign
    with pytest.raises(MeasureError):
        ref_vr.figures(good(vb1=0.598, vb2=0.599))   # the forced points swapped


def test_script_prints_figures(tmp_path):
    write(tmp_path, good())
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    figs = dict(line.split(" = ") for line in p.stdout.strip().splitlines())
    assert set(figs) == {"vr_err_pct", "drain_mv", "idac_ua", "vr_eff_mv"}
    assert float(figs["vr_err_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(figs["vr_eff_mv"]) == pytest.approx(60.0, rel=1e-4)


def test_missing_file_fails(tmp_path):
    p = run(tmp_path)
    assert p.returncode != 0 and "missing data file" in p.stderr


def test_two_rows_fail(tmp_path):
    path = write(tmp_path, good())
    with open(path, "a") as f:
        f.write(" ".join(f"{good()[k]:.12e}" for k in NAMES) + "\n")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("case", ["ref_vr_short_row.dat", "ref_vr_no_vb2.dat"])
def test_garbled_cases_fail(tmp_path, case):
    with open(os.path.join(CASES, case)) as f:
        body = f.read()
    with open(os.path.join(tmp_path, "ref_vr.dat"), "w") as f:
        f.write(body)
    assert run(tmp_path).returncode != 0


def test_nan_fails(tmp_path):
    path = write(tmp_path, good())
    with open(path) as f:
        lines = f.read().splitlines()
    fields = lines[1].split()
    fields[1] = "nan"
    with open(path, "w") as f:
        f.write(lines[0] + "\n" + " ".join(fields) + "\n")
    assert run(tmp_path).returncode != 0
