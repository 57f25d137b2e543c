"""Known answers for the measurements behind `make yield` (sweeps/yield.py, sweeps/yield_post.py):
nearest codes and residues with unequal LSBs (a swapped sign or LSB shows), the model's gain over
one decision, the yield counts and the worst draw in both orders, the latch's trip point on a
synthetic ramp, and the integrated noise of a white density; missing or garbled inputs fail."""
import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SWEEPS = os.path.join(HERE, "..", "sweeps")


def load(name, file):
    spec = importlib.util.spec_from_file_location(name, os.path.join(SWEEPS, file))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


Y = load("yield_sweep", "yield.py")
P = load("yield_post", "yield_post.py")
LSB = 0.5e-3


# ---------------------------------------------------------------- nearest code and residue

@pytest.mark.parametrize("vos_mv,code", [(-1.2, 2), (1.2, -2), (-0.24, 0), (0.24, 0),
                                         (-0.26, 1), (0.26, -1), (-20.0, 31), (20.0, -31),
                                         (-7.6, 15), (-7.8, 16)])
def test_ideal_codes_nearest(vos_mv, code):
    assert int(Y.ideal_codes([vos_mv * 1e-3], LSB, LSB)[0]) == code


def test_ideal_codes_take_each_sign_own_lsb():
    # lp 0.5 mV, ln 0.4 mV: +1.1 mV needs -2.75 units of ln -> -3; -1.1 mV needs 2.2 of lp -> +2
    c = Y.ideal_codes([1.1e-3, -1.1e-3], 0.5e-3, 0.4e-3)
    assert list(c) == [-3, 2]


def test_after_of_uses_the_codes_sign_lsb():
    a = Y.after_of(np.array([1.1e-3, -1.1e-3]), np.array([-3, 2]), 0.5e-3, 0.4e-3)
    assert a[0] == pytest.approx(0.1e-3, abs=1e-12)   # |1.1 - 3 x 0.4|
    assert a[1] == pytest.approx(0.1e-3, abs=1e-12)   # |-1.1 + 2 x 0.5|


def test_gain_over_one_decision():
    # p2 far away: A0 (1 - exp(-p1 t)), p1 = 2 pi GBW / A0: 124.9 at 40 MHz over 500 ns
    p = {"A0": 1e4, "GBW_HZ": 40e6, "FP2_HZ": 1e12}
    assert Y.gain_over(p, 500e-9) == pytest.approx(1e4 * (1 - math.exp(-2 * math.pi * 40e6 / 1e4 * 500e-9)),
                                                    rel=1e-6)
    assert Y.gain_over(p, 500e-9) == pytest.approx(124.9, abs=0.1)


# ---------------------------------------------------------------- yield counts

def rows_of(afters, failed=()):
    rows = []
    for k, a in enumerate(afters):
        vos = -a  # code 0 leaves the raw offset
        rows.append({"index": k, "status": "ok", "vos": vos, "voff": 0.0, "code": 0, "t5": 0,
                     "after": abs(vos), "done_ns": 8600.0})
    for k in failed:
        rows.append({"index": 100 + k, "status": "timeout", "vos": 0.0, "voff": 0.0, "code": 0,
                     "t5": 0, "after": float("nan"), "done_ns": float("nan")})
    return rows


@pytest.mark.parametrize("afters", [[0.1e-3, 0.25e-3, 0.2e-3, 0.24e-3],
                                    [0.24e-3, 0.2e-3, 0.25e-3, 0.1e-3]])
def test_analyse_counts_and_worst_in_both_orders(afters):
    p = {"LSB_P": LSB, "LSB_N": LSB}
    r = Y.analyse(rows_of(afters), p, 0.0, 100.0)
    assert r["yield_0p6"]["count"] == 4
    assert r["yield_0p3"]["count"] == 4
    assert r["worst"]["after"] == pytest.approx(0.25e-3)


def test_analyse_failed_run_is_not_a_pass():
    p = {"LSB_P": LSB, "LSB_N": LSB}
    r = Y.analyse(rows_of([0.1e-3, 0.2e-3], failed=[0]), p, 0.0, 100.0)
    assert r["draws"] == 3
    assert r["yield_0p6"]["count"] == 2
    assert r["yield_0p6"]["pct"] == pytest.approx(200 / 3)
    assert len(r["failures"]) == 1


def test_analyse_limits_split():
    # 0.25 mV meets both limits, 0.35 mV only the binding one, 0.65 mV neither (code 0 rows;
    # an LSB of 2 mV keeps code 0 the nearest code for each)
    p = {"LSB_P": 2e-3, "LSB_N": 2e-3}
    r = Y.analyse(rows_of([0.25e-3, 0.35e-3, 0.65e-3]), p, 0.0, 100.0)
    assert r["yield_0p6"]["count"] == 2
    assert r["yield_0p3"]["count"] == 1


# ---------------------------------------------------------------- latch trip point

def trip_record(d, trip_v, hyst_v=0.0, q_col="vq"):
    """2 MHz clock (50%), vid ramps -2 -> +2 mV over 200 decisions then back; q is taken at
    each rise: high when vid exceeds trip + hyst/2 (up) or trip - hyst/2 (down)."""
    dt = 10e-9
    n_dec = 400
    t = np.arange(0, n_dec * 500e-9, dt)
    k = np.floor(t / 500e-9).astype(int)
    ramp = np.where(k < n_dec // 2, -2e-3 + 4e-3 * k / (n_dec // 2),
                    2e-3 - 4e-3 * (k - n_dec // 2) / (n_dec // 2))
    clk = np.where((t % 500e-9) < 250e-9, 1.2, 0.0)
    q = np.zeros_like(t)
    state = False
    for i in range(len(t)):
        if i and clk[i] > 0.6 >= clk[i - 1]:
            up = k[i] < n_dec // 2
            state = ramp[i] > (trip_v + hyst_v / 2 if up else trip_v - hyst_v / 2)
        q[i] = 1.2 if state else 0.0
    with open(os.path.join(d, "trip.dat"), "w") as f:
        f.write(f"time vid vclk {q_col}\n")
        for row in zip(t, ramp, clk, q):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


@pytest.mark.parametrize("trip_mv", [-0.3, 0.5])
def test_trip_point_and_offset_sign(tmp_path, trip_mv):
    trip_record(str(tmp_path), trip_mv * 1e-3, hyst_v=0.2e-3)
    r = P.trip(str(tmp_path))
    assert r["trip_mv"] == pytest.approx(trip_mv, abs=0.03)
    assert r["latch_offset_mv"] == pytest.approx(-trip_mv, abs=0.03)
    assert r["hysteresis_mv"] == pytest.approx(0.2, abs=0.05)


def test_trip_missing_column_fails(tmp_path):
    trip_record(str(tmp_path), 0.0, q_col="q")
    with pytest.raises(P.PostError):
        P.trip(str(tmp_path))


def test_trip_missing_file_fails(tmp_path):
    with pytest.raises(P.PostError):
        P.trip(str(tmp_path))


# ---------------------------------------------------------------- integrated noise

def test_weighted_rms_of_white_noise():
    # white S through an integrator over t: variance S / (2 t); 1e-16 V^2/Hz, 500 ns: 10 uV
    f = np.logspace(0, 10, 200)
    s = np.full_like(f, 1e-16)
    assert P.weighted_rms(f, s, 500e-9) == pytest.approx(10e-6, rel=0.01)
    # four times the density, twice the rms; twice the time, 1/sqrt(2)
    assert P.weighted_rms(f, 4 * s, 500e-9) == pytest.approx(20e-6, rel=0.01)
    assert P.weighted_rms(f, s, 1e-6) == pytest.approx(10e-6 / math.sqrt(2), rel=0.01)
