"""Known answers for the `pinbias` figures of benches/measure.py (the pins' input current, review
Y1): a record whose last 0.4 us holds 2.0 nA out of inp and 1.5 nA out of inn after a start-up
at 10 and 9 nA, so a wrong window, a factor of 2 or a swapped difference shows; the pins in both
orders; a missing column and a garbled line must fail."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")


def run_case(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "pinbias.dat")
    return m.pinbias(str(tmp_path))


def test_known_answer(tmp_path):
    f = run_case(tmp_path, "pinbias_good.dat")
    assert f["ib_p_na"] == pytest.approx(2.0, abs=1e-9)
    assert f["ib_n_na"] == pytest.approx(1.5, abs=1e-9)
    assert f["ib_mean_na"] == pytest.approx(1.75, abs=1e-9)
    assert f["ib_diff_na"] == pytest.approx(0.5, abs=1e-9)
    # 0.5 nA x 500 ns / 0.5 pF = 0.5 mV
    assert f["conv_offset_uv"] == pytest.approx(500.0, rel=1e-9)


def test_pins_in_both_orders(tmp_path):
    src = os.path.join(CASES, "pinbias_good.dat")
    with open(src) as fin, open(tmp_path / "pinbias.dat", "w") as fout:
        head = fin.readline().split()
        fout.write(" ".join([head[0], head[2], head[1]]) + "\n")
        for line in fin:
            a = line.split()
            fout.write(" ".join([a[0], a[2], a[1]]) + "\n")
    # the header names the columns: swapping the columns and their names changes nothing
    f = m.pinbias(str(tmp_path))
    assert f["ib_p_na"] == pytest.approx(2.0, abs=1e-9)
    assert f["ib_diff_na"] == pytest.approx(0.5, abs=1e-9)
    # a record with inn the larger gives the same magnitude of difference
    with open(src) as fin, open(tmp_path / "pinbias.dat", "w") as fout:
        fout.write(fin.readline())
        for line in fin:
            a = line.split()
            fout.write(" ".join([a[0], a[2], a[1]]) + "\n")
    g = m.pinbias(str(tmp_path))
    assert g["ib_p_na"] == pytest.approx(1.5, abs=1e-9)
    assert g["ib_diff_na"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("name", ["pinbias_garbled.dat", "pinbias_no_inn.dat"])
def test_bad_input_fails(tmp_path, name):
    with pytest.raises(m.MeasureError):
        run_case(tmp_path, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.pinbias(str(tmp_path))
