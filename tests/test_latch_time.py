"""Known answers for the `latch_time` bench's measurement (benches/latch_time.py): decision
times from piecewise-linear records whose crossings are worked out by hand (unequal in both
orders, so a swapped edge or a worst taken wrongly shows), the input capacitance's unit, and
every way a decision can be wrong or missing; missing and garbled inputs must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import latch_time as lt  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.2
EDGES = (0.75e-6, 1.75e-6, 2.75e-6)    # the deck's clk rises (start of a 0.2 ns ramp)
HIGH = 250e-9


def pwl(points, t):
    """Value at t of a piecewise-linear signal given as [(t, v)], held outside."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def record(delays, signs=(-1, 1, -1), q0=0.0, vsrc_mv=1.0):
    """A record of the deck's three decisions: clk ramps 0 -> VDD in 0.2 ns (50% 0.1 ns after
    each edge), q ramps rail to rail in 0.2 ns starting delays[k] - 0.1 ns after clk's 50% point
    (so its 50% point is exactly delays[k] after clk's); a None delay leaves q where it is."""
    clk = [(0.0, 0.0)]
    for e in EDGES:
        clk += [(e, 0.0), (e + 0.2e-9, VDD), (e + HIGH, VDD), (e + HIGH + 0.2e-9, 0.0)]
    clk.append((3.05e-6, 0.0))
    q = [(0.0, q0)]
    level = q0
    for e, s, d in zip(EDGES, signs, delays):
        if d is None:
            continue
        target = VDD if s > 0 else 0.0
        t50 = e + 0.1e-9 + d
        q += [(t50 - 0.1e-9, level), (t50 + 0.1e-9, target)]
        level = target
    q.append((3.05e-6, level))
    vs = [(0.0, signs[0] * vsrc_mv * 1e-3)]
    for k in (1, 2):
        tc = EDGES[k] - 650e-9
        vs += [(tc, signs[k - 1] * vsrc_mv * 1e-3), (tc + 10e-9, signs[k] * vsrc_mv * 1e-3)]
    vs.append((3.05e-6, signs[2] * vsrc_mv * 1e-3))
    t = sorted({p[0] for p in clk + q + vs})
    return {"time": t, "vdd": [VDD] * len(t), "clk": [pwl(clk, x) for x in t],
            "q": [pwl(q, x) for x in t], "vsrc": [pwl(vs, x) for x in t],
            "vin": [pwl(vs, x) for x in t]}


def decide(rec):
    return lt.decisions(rec["time"], rec["vdd"], rec["clk"], rec["q"], rec["vsrc"])


def write(d, name, cols):
    names = list(cols)
    with open(os.path.join(d, name), "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(cols[names[0]])):
            f.write(" ".join(f"{cols[k][i]:.12e}" for k in names) + "\n")


# ---------------------------------------------------------------- known answers

def test_decision_times_known_answer():
    # +1 mV decided in 1.5 ns, -1 mV in 2.5 ns (the first decision only sets q low)
    dec = decide(record((1.0e-9, 1.5e-9, 2.5e-9)))
    assert [s for s, _ in dec] == [1, -1]
    assert dec[0][1] == pytest.approx(1.5e-9, abs=1e-13)
    assert dec[1][1] == pytest.approx(2.5e-9, abs=1e-13)
    f = lt.figures(dec, 48e-15)
    assert f["t_decide_pos_ns"] == pytest.approx(1.5, abs=1e-4)
    assert f["t_decide_neg_ns"] == pytest.approx(2.5, abs=1e-4)
    assert f["t_decide_ns"] == pytest.approx(2.5, abs=1e-4)
    assert f["cin_ff"] == pytest.approx(48.0, abs=1e-9)


def test_worst_in_both_orders():
    a = lt.figures(decide(record((1.0e-9, 3.0e-9, 1.2e-9))), 20e-15)
    b = lt.figures(decide(record((1.0e-9, 1.2e-9, 3.0e-9))), 20e-15)
    assert a["t_decide_ns"] == pytest.approx(3.0, abs=1e-4)
    assert b["t_decide_ns"] == pytest.approx(3.0, abs=1e-4)
    assert a["t_decide_pos_ns"] == pytest.approx(3.0, abs=1e-4)
    assert b["t_decide_neg_ns"] == pytest.approx(3.0, abs=1e-4)


def test_cli_prints_the_figures(tmp_path):
    write(tmp_path, "latch_time.dat", record((1.0e-9, 1.5e-9, 2.5e-9)))
    write(tmp_path, "latch_cin.dat", {"frequency": [1e6], "cin_f": [48e-15]})
    r = subprocess.run([sys.executable, os.path.join(BENCHES, "latch_time.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(got["t_decide_ns"]) == pytest.approx(2.5, abs=1e-4)
    assert float(got["cin_ff"]) == pytest.approx(48.0, abs=1e-6)


# ---------------------------------------------------------------- wrong or missing decisions

def test_wrong_decision_fails():
    # q stays low through the +1 mV decision
    with pytest.raises(MeasureError, match="wrong decision|already"):
        decide(record((1.0e-9, None, 2.0e-9)))


def test_inverted_decisions_fail():
    # q rises for -1 mV and falls for +1 mV
    rec = record((1.0e-9, 1.5e-9, 2.5e-9), signs=(1, -1, 1), q0=VDD)
    rec["vsrc"] = [-v for v in rec["vsrc"]]
    with pytest.raises(MeasureError):
        decide(rec)


def test_no_transition_fails():
    # q already high before the +1 mV decision: no decision time can be read
    with pytest.raises(MeasureError, match="already"):
        decide(record((None, 1.5e-9, 2.5e-9), q0=VDD))


def test_small_source_fails():
    with pytest.raises(MeasureError, match="not 1 mV"):
        decide(record((1.0e-9, 1.5e-9, 2.5e-9), vsrc_mv=0.1))


def test_missing_edge_fails():
    rec = record((1.0e-9, 1.5e-9, 2.5e-9))
    n = len([t for t in rec["time"] if t < 2.5e-6])
    short = {k: v[:n] for k, v in rec.items()}
    with pytest.raises(MeasureError, match="clk rises"):
        decide(short)


@pytest.mark.parametrize("cin", [0.0, -48e-15, float("nan"), None])
def test_bad_capacitance_fails(cin):
    with pytest.raises(MeasureError):
        lt.figures([(1, 1e-9), (-1, 2e-9)], cin)


# ---------------------------------------------------------------- missing and garbled files

def run_on(d):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "latch_time.py"), str(d)],
                          capture_output=True, text=True)


def test_missing_files_fail(tmp_path):
    r = run_on(tmp_path)
    assert r.returncode != 0 and "missing" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("case", ["latch_time_garbled.dat", "latch_time_no_q.dat"])
def test_garbled_record_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as f:
        (tmp_path / "latch_time.dat").write_text(f.read())
    write(tmp_path, "latch_cin.dat", {"frequency": [1e6], "cin_f": [48e-15]})
    r = run_on(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_missing_cin_fails(tmp_path):
    write(tmp_path, "latch_time.dat", record((1.0e-9, 1.5e-9, 2.5e-9)))
    r = run_on(tmp_path)
    assert r.returncode != 0 and "latch_cin.dat" in r.stderr and r.stdout == ""
