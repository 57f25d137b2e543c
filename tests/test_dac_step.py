"""Known answers for the `dac_step` bench's measurement (benches/dac_step.py): the MSB step in
LSB of the mean unit, the worse of the two signs (unequal values in both orders), a sign slip
reading about one LSB of error, and missing or garbled inputs failing."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, BENCHES)
import dac_step as d  # noqa: E402
from measure import MeasureError  # noqa: E402

U = 0.19e-6   # a unit, A


def row(n15, n16, n31, p31o, p15, p16, p31, n31o):
    return {k: [v] for k, v in zip(d.COLUMNS, (n15, n16, n31, p31o, p15, p16, p31, n31o))}


def test_step_known_answer():
    # 15 units, then 16 units plus half a unit: a step of 1.5 LSB (a factor of 2 shows)
    s, unit = d.step_lsb(15 * U, 16.5 * U, 31 * U, 0.0)
    assert s == pytest.approx(1.5)
    assert unit == pytest.approx(U)


def test_step_negative_when_edge_swapped():
    # code 16 below code 15 (the step read the wrong way round) is a negative step, not a good one
    s, _ = d.step_lsb(16 * U, 15 * U, 31 * U, 0.0)
    assert s == pytest.approx(-1.0)


def test_worst_sign_both_orders():
    a = d.figures(row(15 * U, 16.2 * U, 31 * U, 0, 15 * U, 15.9 * U, 31 * U, 0))
    b = d.figures(row(15 * U, 15.9 * U, 31 * U, 0, 15 * U, 16.2 * U, 31 * U, 0))
    assert a["step_err_lsb"] == pytest.approx(0.2)
    assert b["step_err_lsb"] == pytest.approx(0.2)
    assert a["step_pos_lsb"] == pytest.approx(1.2)
    assert b["step_neg_lsb"] == pytest.approx(1.2)


def test_sign_slip_reads_an_lsb_of_error():
    # the codes sink from the other side: the read side carries only leakage, in the switch
    # widths' ratio (16 : 15 : 31 units' worth), the other side all of code 31
    leak = 1e-12
    f = d.figures(row(15 * leak, 16 * leak, 31 * leak, 31 * U,
                      15 * leak, 16 * leak, 31 * leak, 31 * U))
    assert f["step_err_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_no_current_fails():
    with pytest.raises(MeasureError):
        d.step_lsb(0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1e-6"])
def test_garbled_value_fails(bad):
    with pytest.raises(MeasureError):
        d.step_lsb(15 * U, bad, 31 * U, 0.0)


def test_missing_column_fails():
    t = row(15 * U, 16 * U, 31 * U, 0, 15 * U, 16 * U, 31 * U, 0)
    del t["p16"]
    with pytest.raises(MeasureError):
        d.figures(t)


def run(dirpath):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dac_step.py"), dirpath],
                          capture_output=True, text=True)


def test_cli_known_answer(tmp_path):
    (tmp_path / "dac_step.dat").write_text(open(os.path.join(CASES, "dac_step_good.dat")).read())
    r = run(str(tmp_path))
    assert r.returncode == 0, r.stderr
    figs = dict(ln.split(" = ") for ln in r.stdout.strip().splitlines())
    # unit 5.89 uA / 31 = 0.19 uA; steps 1.0 (t5 = 1) and 1.5 LSB (t5 = 0)
    assert float(figs["step_pos_lsb"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figs["step_neg_lsb"]) == pytest.approx(1.5, abs=1e-4)
    assert float(figs["step_err_lsb"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figs["unit_na"]) == pytest.approx(190.0, rel=1e-3)


def test_cli_missing_file_fails(tmp_path):
    assert run(str(tmp_path)).returncode != 0


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "dac_step.dat").write_text(open(os.path.join(CASES, "dac_step_garbled.dat")).read())
    assert run(str(tmp_path)).returncode != 0
