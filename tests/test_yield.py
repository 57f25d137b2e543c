"""Known answers for the measurements behind `make yield` (sweeps/yield.py, sweeps/yield_post.py):
nearest codes and residues with unequal LSBs (a swapped sign or LSB shows), the model's gain over
one decision, the yield counts and the worst draw in both orders, each die's LSB (the trim runs'
spread, the draws, the bench's per-die LSB in both orders), the latch's trip point on a
synthetic ramp, and the integrated noise of a white density; missing or garbled inputs fail."""
import importlib.util
import math
import os
import subprocess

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

def rows_of(afters, failed=(), lsb=LSB):
    rows = []
    for k, a in enumerate(afters):
        vos = -a  # code 0 leaves the raw offset
        rows.append({"index": k, "status": "ok", "vos": vos, "voff": 0.0, "lsb_p": lsb, "lsb_n": lsb,
                     "code": 0, "t5": 0, "after": abs(vos), "done_ns": 8600.0})
    for k in failed:
        rows.append({"index": 100 + k, "status": "timeout", "vos": 0.0, "voff": 0.0, "lsb_p": lsb,
                     "lsb_n": lsb, "code": 0, "t5": 0, "after": float("nan"), "done_ns": float("nan")})
    return rows


@pytest.mark.parametrize("afters", [[0.1e-3, 0.25e-3, 0.2e-3, 0.24e-3],
                                    [0.24e-3, 0.2e-3, 0.25e-3, 0.1e-3]])
def test_analyse_counts_and_worst_in_both_orders(afters):
    r = Y.analyse(rows_of(afters), 0.0, 100.0)
    assert r["yield_0p6"]["count"] == 4
    assert r["yield_0p3"]["count"] == 4
    assert r["worst"]["after"] == pytest.approx(0.25e-3)


def test_analyse_failed_run_is_not_a_pass():
    r = Y.analyse(rows_of([0.1e-3, 0.2e-3], failed=[0]), 0.0, 100.0)
    assert r["draws"] == 3
    assert r["yield_0p6"]["count"] == 2
    assert r["yield_0p6"]["pct"] == pytest.approx(200 / 3)
    assert len(r["failures"]) == 1


def test_analyse_limits_split():
    # 0.25 mV meets both limits, 0.35 mV only the binding one, 0.65 mV neither (code 0 rows;
    # an LSB of 2 mV keeps code 0 the nearest code for each)
    r = Y.analyse(rows_of([0.25e-3, 0.35e-3, 0.65e-3], lsb=2e-3), 0.0, 100.0)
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

# ---------------------------------------------------------------- each die's LSB

SIX = [0.44, 0.46, 0.45, 0.47, 0.43, 0.45]     # mean 0.45, sum of squares 0.001: sigma sqrt(2e-4)


@pytest.mark.parametrize("values", [SIX, SIX[::-1]])
def test_lsb_spread_known_answer_both_orders(values):
    r = Y.lsb_spread(values)
    assert r["mean"] == pytest.approx(0.45, rel=1e-9)
    assert r["sigma"] == pytest.approx(math.sqrt(0.001 / 5), rel=1e-9)   # n - 1, not n
    assert r["sigma_lo"] == pytest.approx(math.sqrt(0.001 / 5) * math.sqrt(5 / 12.833), rel=1e-6)
    assert r["sigma_hi"] == pytest.approx(math.sqrt(0.001 / 5) * math.sqrt(5 / 0.8312), rel=1e-6)


@pytest.mark.parametrize("values", [[0.45], [0.45] * 6, [0.45, float("nan"), 0.46, 0.44, 0.45, 0.45],
                                    [0.45, -0.46, 0.44, 0.45, 0.45, 0.45], [0.45, 0.0, 0.44, 0.45, 0.46, 0.45]])
def test_lsb_spread_garbled_fails(values):
    with pytest.raises(Y.YieldError):
        Y.lsb_spread(values)


def write_trim_runs(base, corner, lsbs, text=None):
    for n, v in enumerate(lsbs, 1):
        d = os.path.join(base, f"{corner}_sample_{n}")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(text if text and n == 3 else f"range_mv = {31 * v:.6g}\nshift_pos_mv = {31 * v:.6g}\n"
                    f"shift_neg_mv = {-31 * v:.6g}\nlsb_mv = {v:.6g}\n")


def test_read_trim_runs_known_answer(tmp_path):
    base = str(tmp_path)
    write_trim_runs(base, "ss_hot", SIX)
    write_trim_runs(base, "tt", SIX[::-1])
    r = Y.read_trim_runs(base, ["tt", "ss_hot"])
    assert r["ss_hot"]["lsb_mv"] == SIX
    assert r["tt"]["lsb_mv"] == SIX[::-1]
    assert r["ss_hot"]["range_mv"][3] == pytest.approx(31 * 0.47, rel=1e-5)
    assert Y.has_sample_runs(base)


@pytest.mark.parametrize("text", ["range_mv = 13.9\nlsb_mv = 0.4x5\n",     # garbled figure
                                  "range_mv = 13.9\n",                     # no lsb_mv
                                  "lsb_mv = 0.45\n"])                      # no range_mv
def test_read_trim_runs_garbled_fails(tmp_path, text):
    write_trim_runs(str(tmp_path), "tt", SIX, text=text)
    with pytest.raises(Y.YieldError):
        Y.read_trim_runs(str(tmp_path), ["tt"])


def test_read_trim_runs_missing_sample_fails(tmp_path):
    write_trim_runs(str(tmp_path), "tt", SIX[:5])
    with pytest.raises(Y.YieldError):
        Y.read_trim_runs(str(tmp_path), ["tt"])
    with pytest.raises(Y.YieldError):                 # a corner with no runs at all
        Y.read_trim_runs(str(tmp_path), ["ss_hot"])


def test_has_sample_runs_needs_mismatch_runs(tmp_path):
    assert not Y.has_sample_runs(str(tmp_path / "none"))
    os.makedirs(tmp_path / "tt")                       # a nominal run only
    assert not Y.has_sample_runs(str(tmp_path))
    os.makedirs(tmp_path / "tt_sample_1")
    assert Y.has_sample_runs(str(tmp_path))


@pytest.mark.parametrize("lp,ln", [(0.5e-3, 0.4e-3), (0.4e-3, 0.5e-3)])
def test_die_lsbs_split_in_the_nominal_ratio(lp, ln):
    # sigma 0: every die at the mean 0.45 mV, split 0.5 : 0.4 (or 0.4 : 0.5) as the nominal is
    p, n = Y.die_lsbs(np.random.default_rng(1), 0.45, 0.0, 3, lp, ln)
    assert p == pytest.approx([lp] * 3, rel=1e-12)
    assert n == pytest.approx([ln] * 3, rel=1e-12)


def test_die_lsbs_spread_known_answer():
    # 20000 dies, mean 0.45 mV, sigma 0.02 mV: the draws' mean and sigma within 1%
    p, n = Y.die_lsbs(np.random.default_rng(7), 0.45, 0.02, 20000, 0.46e-3, 0.44e-3)
    m = (p + n) / 2
    assert np.mean(m) == pytest.approx(0.45e-3, rel=0.001)
    assert np.std(m) == pytest.approx(0.02e-3, rel=0.02)
    assert np.all(p / n == pytest.approx(0.46 / 0.44, rel=1e-12))


def test_die_lsbs_bad_input_fails():
    with pytest.raises(Y.YieldError):
        Y.die_lsbs(np.random.default_rng(1), 0.45, 0.01, 3, 0.0, 0.45e-3)
    with pytest.raises(Y.YieldError):                 # a draw at or below zero
        Y.die_lsbs(np.random.default_rng(1), -0.45, 0.01, 3, 0.45e-3, 0.45e-3)


def die_row(k, vos, lsb, code):
    return {"index": k, "status": "ok", "vos": vos, "voff": 0.0, "lsb_p": lsb, "lsb_n": lsb,
            "code": code, "t5": int(code > 0), "after": abs(vos + code * lsb), "done_ns": 8600.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_analyse_takes_each_dies_lsb(order):
    # -1.1 mV: the nearest code is +2 at 0.5 mV (0.1 mV left) and +3 at 0.4 mV (0.1 mV left);
    # read at one die's LSB the other's code would be off nearest and its residue wrong
    rows = [die_row(0, -1.1e-3, 0.5e-3, 2), die_row(1, -1.1e-3, 0.4e-3, 3)]
    r = Y.analyse([rows[k] for k in order], 0.0, 100.0)
    assert r["nearest_code"]["codes_differ"] == 0
    assert r["nearest_code"]["half_lsb_mv"] == pytest.approx(0.25)
    assert r["nearest_code"]["half_lsb_min_mv"] == pytest.approx(0.20)
    assert r["worst"]["after"] == pytest.approx(0.1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_analyse_rounding_boundary_at_each_dies_lsb(order):
    # die B (0.4 mV): its 2|3 boundary is at -(3 x 0.4 - 0.5 x 0.4) = -1.0 mV; at -0.995 mV it
    # keeps +3 where the nearest is +2, 5 uV from that boundary, inside the decision's error
    # (6 x 0.1 mV / 100 + 1 uV = 7 uV). At die A's 0.5 mV the nearest boundary would be 245 uV off.
    rows = [die_row(0, -1.1e-3, 0.5e-3, 2), die_row(1, -0.995e-3, 0.4e-3, 3)]
    r = Y.analyse([rows[k] for k in order], 0.1e-3, 100.0)
    assert r["nearest_code"]["codes_differ"] == 1
    assert r["nearest_code"]["differ_max_dist_uv"] == pytest.approx(5.0, abs=1e-6)
    assert r["nearest_code"]["beyond_bound"] == []


def test_analyse_wrong_lsb_in_a_row_fails():
    row = die_row(0, -1.1e-3, 0.5e-3, 2)
    row["lsb_p"] = 0.4e-3                              # the after no longer matches the row's LSB
    with pytest.raises(Y.YieldError):
        Y.analyse([row], 0.0, 100.0)


NOMINAL = {"A0": 1400.0, "GBW_HZ": 40e6, "FP2_HZ": 120e6, "CIN_F": 0.5e-12, "SR_VPUS": 60.0,
           "VOD_MAX": 1.0, "VOD_MIN": -1.0, "LSB_P": 0.45e-3, "LSB_N": 0.45e-3}
@pytest.mark.parametrize("dies", [[0.5e-3, 0.4e-3, 0.45e-3], [0.4e-3, 0.45e-3, 0.5e-3]])
def test_bench_calibrates_each_die_at_its_own_lsb(tmp_path, dies):
    # -7.1 mV: 14.2 LSB at 0.5 mV, 15.8 at 0.45 mV, 17.75 at 0.4 mV -> codes +14, +16, +18
    # (the model's parameters stay 0.45 mV); a die left at the nominal or the previous draw's
    # LSB shows as a wrong code. A die with 0.5 mV for positive codes and 0.4 mV for negative
    # ones: -7.1 mV -> +14, +7.1 mV -> -18 (its two LSBs swapped would give +18 and -14).
    want = {0.5e-3: 14, 0.45e-3: 16, 0.4e-3: 18}
    draws = [(k, -7.1e-3, 0.0, lsb, lsb) for k, lsb in enumerate(dies)]
    draws += [(9, 7.1e-3, 0.0, 0.5e-3, 0.4e-3), (10, -7.1e-3, 0.0, 0.5e-3, 0.4e-3)]
    rows = Y.run_bench("t", NOMINAL, 0.0, 1, draws, d=str(tmp_path))
    assert [r["code"] for r in rows] == [want[lsb] for lsb in dies] + [-18, 14]
    for r in rows:
        lsb = r["lsb_p"] if r["code"] > 0 else r["lsb_n"]
        assert r["status"] == "ok"
        assert r["after"] == pytest.approx(abs(r["vos"] + r["code"] * lsb), abs=1e-12)
        assert r["after"] <= lsb / 2


# Icarus is one of the project's tools: without it these fail, never skip
@pytest.mark.parametrize("line", ["0 -7.1e-3 0.0 0.45e-3",          # four fields
                                  "0 -7.1e-3 0.0 0.45e-3 x",        # a field not a number
                                  "0 -7.1e-3 0.0 0.45e-3 0.0",      # an LSB of zero
                                  "0 -7.1e-3 0.0 -0.45e-3 0.45e-3"])  # a negative LSB
def test_bench_garbled_or_bad_draw_fails(tmp_path, line):
    vvp = str(tmp_path / "t.vvp")
    r = subprocess.run(Y.compile_cmd(NOMINAL, 0.0, 1, vvp), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    fin, fout = tmp_path / "t.draws", tmp_path / "t.out"
    fin.write_text("# index vos voff lsb_p lsb_n\n1 -7.1e-3 0.0 0.45e-3 0.45e-3\n" + line + "\n")
    r = subprocess.run(["vvp", "-n", vvp, f"+draws={fin}", f"+out={fout}"], capture_output=True,
                       text=True, cwd=tmp_path)
    assert r.returncode != 0
    assert "# end" not in fout.read_text()
