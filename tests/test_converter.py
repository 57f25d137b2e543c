"""benches/measure.py converter (the IP as a converter's integrator, benches/converter.sp):
known answers on synthetic records, code walks with known wrong steps both ways, missing and
garbled input; and the deck's copy of the top netlist held to spice/pegged_ota.sp.

The records in tests/cases/converter_*.dat are made by make_record() below (an ideal first-order
modulator around an amplifier of gain A whose pins' offset is zero(code) = raw + LSB code, less
the step once it is on); test_cases_are_reproducible holds the files to it."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

T = 500e-9                       # clk period
VDD = 1.2
NAMES = ["vdd", "vcm", "done", "bgbusy", "rst", "ph2", "bit", "vod", "vid", "vsc", "vstep",
         "vref", "t5", "t4", "t3", "t2", "t1", "t0"]


def R(k):
    """The k-th clk rise, as in benches/converter.sp."""
    return 100e-9 + k * T


class Wave:
    """A piecewise-constant signal with 1 ns ramps between levels."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def set(self, t, v):
        last = self.pts[-1]
        if t <= last[0]:
            raise ValueError("events out of order")
        if v != last[1]:
            self.pts += [(t, last[1]), (t + 1e-9, v)]

    def at(self, t):
        p = self.pts
        if t <= p[0][0]:
            return p[0][1]
        for (ta, va), (tb, vb) in zip(p, p[1:]):
            if ta <= t <= tb:
                return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
        return p[-1][1]


def make_record(c):
    """A converter.dat of the bench's schedule from a case c (dict): done at R(17); windows
    (W0 cycles, with the held code after each: c['walk']); conversions (the W0 cycle of the
    window that starts each, 4 periods); the step c['vs'] at c['tstep']. The integrator follows
    vod_k = vod_(k-1) + r (-u_k vref - vid_k - e), vid_k = zero + vod_k / A (r = Cs/Ci)."""
    r, vref, A, e = c.get("r", 0.5), 0.3, c["A"], c["e"]
    lsb, raw, vs, tstep = c["lsb"], c["raw"], c["vs"], c["tstep"]
    w = {n: Wave(0.0) for n in NAMES}
    w["vdd"], w["vcm"], w["vref"], w["vsc"] = Wave(VDD), Wave(0.6), Wave(vref), Wave(0.6004)
    w["rst"] = Wave(VDD)
    events = []                                   # (time, name, value)

    def code_bits(t, code):
        mag = abs(code)
        events.append((t, "t5", VDD if code > 0 else 0.0))
        for k in range(5):
            events.append((t, f"t{k}", VDD if mag >> k & 1 else 0.0))

    def zero(code, t):
        return raw + lsb * code - (vs if t > tstep else 0.0)

    events.append((R(17) + 1e-9, "done", VDD))
    code = c["code0"]
    code_bits(1e-9, code)
    events.append((tstep, "vstep", vs))
    held_at = {}                                   # W0 cycle -> the held code during its conversion
    for m0, after in zip(c["windows"], c["walk"]):
        events.append((R(m0) + 2e-9, "bgbusy", VDD))
        code_bits(R(m0) + 3e-9, code + (1 if code <= 0 else -1))   # a trial on the pins
        events.append((R(m0 + 2) + 3e-9, "bgbusy", 0.0))
        code_bits(R(m0 + 2) + 4e-9, after)
        code = after
        held_at[m0] = code
    u = 1
    for m0 in c["convs"]:
        code = held_at[m0]
        events.append((R(m0 + 2) + 150e-9, "rst", 0.0))
        vod = 0.0002
        events.append((R(m0 + 2) + 160e-9, "vod", vod))
        events.append((R(m0 + 2) + 160e-9, "vid", zero(code, R(m0)) + vod / A))
        events.append((R(m0 + 2) + 170e-9, "bit", VDD if u > 0 else 0.0))
        for k in range(4):
            rk = R(m0 + 3 + k)
            z = zero(code, rk)
            events.append((rk + 5e-9, "ph2", VDD))
            vod = (vod + r * (-u * vref - z - e)) / (1 + r / A)
            events.append((rk + 15e-9, "vod", vod))
            events.append((rk + 15e-9, "vid", z + vod / A))
            events.append((rk + 233e-9, "ph2", 0.0))
            u = 1 if vod > 0 else -1
            events.append((rk + 400e-9, "bit", VDD if u > 0 else 0.0))
        events.append((R(m0 + 3 + 4) - 5e-9, "rst", VDD))
    for t, n, v in sorted(events, key=lambda x: x[0]):
        w[n].set(t, v)
    t_end = c["t_end"]
    grid = sorted({0.0, t_end} | {p[0] for x in w.values() for p in x.pts if p[0] < t_end})
    rows = [" ".join(["time"] + NAMES)]
    for t in grid:
        rows.append(" ".join(f"{x:.10g}" for x in [t] + [w[n].at(t) for n in NAMES]))
    return "\n".join(rows) + "\n"


# Windows as the bench runs them: conversion 1's at R(18), then 14 back to back from R(25), the
# last one conversion 2's
WINDOWS = [18] + [25 + 3 * j for j in range(14)]
BASE = {"A": 2000.0, "e": 20e-6, "lsb": 0.45e-3, "tstep": 12.575e-6, "t_end": 35.6e-6,
        "windows": WINDOWS, "convs": [18, 64]}

# two conversions before the step (windows at R(18) and R(25)), then 14 windows from R(32)
PRE2 = dict(BASE, windows=[18, 25] + [32 + 3 * j for j in range(14)], convs=[18, 25, 71],
            tstep=16.075e-6, t_end=39.1e-6)

# the bench's schedule (benches/converter.sp): the step right after done, 9 windows back to back
# from R(18), the last one the only conversion's
SINGLE = dict(BASE, windows=[18 + 3 * j for j in range(9)], convs=[42], tstep=8.70e-6,
              t_end=24.6e-6)

CASES_DEF = {
    # the bench's schedule: pins' offset -0.05 mV at code 0; the step +0.69 mV (the pins' offset
    # falls to -0.74 mV at 0); nearest code +2 (+0.16 mV; +1 reads -0.29 mV), reached at the 8th
    # window (+1 at the 4th), held at the 9th; no conversion before the step
    "single": dict(SINGLE, raw=-0.05e-3, vs=0.69e-3, code0=0,
                   walk=[0, 0, 0, 1, 1, 1, 1, 2, 2]),
    # the known answer: pins' offset +0.10 mV at code 1; the step -0.675 mV (the pins' offset
    # rises 0.675 mV, to 0.775 mV at code 1); nearest code -1 (-0.125 mV), reached at the 9th
    # window (0 at the 5th); with e = 20 uV of charge the converter's offset is -0.105 mV
    "known": dict(BASE, raw=0.10e-3 - 0.45e-3, vs=-0.675e-3, code0=1,
                  walk=[1] + [1] * 4 + [0] * 4 + [-1] * 6),
    # step +0.675 mV: -0.05 mV at code -1 becomes -0.725 mV, nearest +1 (+0.175 mV); a wrong
    # step down at the 2nd window after the step, back up at the 4th, 0 at the 8th, +1 at the 12th
    "walk_up": dict(BASE, raw=-0.05e-3 + 0.45e-3, vs=0.675e-3, code0=-1,
                    walk=[-1] + [-1, -2, -2, -1, -1, -1, -1, 0, 0, 0, 0, 1, 1, 1]),
    # the mirror: step -0.675 mV from +0.05 mV at code 1; a wrong step up at the 3rd window
    "walk_down": dict(BASE, raw=0.05e-3 - 0.45e-3, vs=-0.675e-3, code0=1,
                      walk=[1] + [1, 1, 2, 1, 1, 1, 1, 0, 0, 0, 0, -1, -1, -1]),
    # a move before the step from code 0 (+0.05 mV: far from the band's edge) down to -1: one
    # wrong step; two conversions before the step read it; after the step (+0.45 mV: -0.85 mV
    # at -1) the code stops at 0 (-0.40 mV), one short of the nearest (+1): a second wrong step
    "pre_move": dict(PRE2, raw=0.05e-3, vs=0.45e-3, code0=0,
                     walk=[0, -1] + [-1] * 4 + [0] * 10),
    # a move before the step from code 0 at -0.26 mV (within 0.05 mV of the band's edge, 0.225)
    # up to +1 (+0.19 mV): excused; the step -0.45 mV (-0.26 mV at 1) then moves it to 0 (+0.19)
    "pre_excused": dict(PRE2, raw=-0.26e-3, vs=-0.45e-3, code0=0,
                        walk=[0, 1] + [1] * 4 + [0] * 10),
}


def broken(name):
    """The known record with its bit column left out, or with one field garbled."""
    rows = make_record(CASES_DEF["known"]).splitlines()
    if name == "no_bit":
        k = rows[0].split().index("bit")
        rows = [" ".join(w for i, w in enumerate(r.split()) if i != k) for r in rows]
    else:
        w = rows[100].split()
        w[7] = w[7][:4] + "x" + w[7][5:]
        rows[100] = " ".join(w)
    return "\n".join(rows) + "\n"


def case_path(name):
    return os.path.join(CASES, f"converter_{name}.dat")


def run(tmp_path, name):
    with open(case_path(name)) as f:
        text = f.read()
    (tmp_path / "converter.dat").write_text(text)
    return m.converter(str(tmp_path))


@pytest.mark.parametrize("name", sorted(CASES_DEF) + ["no_bit", "garbled"])
def test_cases_are_reproducible(name):
    want = make_record(CASES_DEF[name]) if name in CASES_DEF else broken(name)
    with open(case_path(name)) as f:
        assert f.read() == want


def test_known_answer(tmp_path):
    r = run(tmp_path, "known")
    # the last conversion's readings after phases 1..4: vod -149.7, +0.342, -149.6, +0.485 mV,
    # bits +1 -1 +1 -1; between the readings after phases 1 and 3 the bits sum to zero, so the
    # balanced input is the mean of vid + e over phases 2 and 3: zero(-1) + e + mean(vod) / A
    # = -0.125 + 0.020 + (0.342 - 149.568) / 2 / 2000 mV = -0.1423 mV
    assert r["offset_mv"] == pytest.approx(0.1423, abs=1e-4)
    assert r["offset_sign"] == -1
    # less the finite gain's share: the input error at zero output, zero(-1) + e
    assert r["offset_zero_mv"] == pytest.approx(0.105, abs=1e-4)
    assert r["offset_zero_sign"] == -1
    assert r["offset_ip_mv"] == pytest.approx(0.125, abs=1e-4)
    assert r["offset_ip_sign"] == -1
    assert r["offset_ip_pre_mv"] == pytest.approx(0.100, abs=1e-4)
    assert r["offset_ip_pre_sign"] == 1
    assert r["lsb_mv"] == pytest.approx(0.45, abs=1e-4)
    assert r["gain_db"] == pytest.approx(66.0206, abs=0.01)
    assert r["step_mv"] == pytest.approx(0.675, abs=1e-6)
    assert (r["code_pre_mag"], r["code_pre_sign"]) == (1, 1)
    assert (r["code_post_mag"], r["code_post_sign"]) == (1, -1)
    assert (r["wrong_steps"], r["track_windows"], r["track_ok"]) == (0, 9, 1)
    assert r["windows_after_step"] == 14
    # the mean summing-node difference carries the finite gain's share but no charge error
    assert r["offset_sum_mv"] == pytest.approx(0.1623, abs=1e-4)


def test_bench_schedule(tmp_path):
    r = run(tmp_path, "single")
    assert (r["wrong_steps"], r["track_windows"], r["track_ok"]) == (0, 8, 1)
    assert (r["code_pre_mag"], r["code_post_mag"], r["code_post_sign"]) == (0, 2, 1)
    assert r["offset_ip_mv"] == pytest.approx(0.16, abs=1e-4) and r["offset_ip_sign"] == 1
    assert r["windows_after_step"] == 9
    # no conversion before the step: no pre-step figures, the nominal LSB
    assert "offset_pre_mv" not in r and "offset_ip_pre_mv" not in r
    assert r["lsb_mv"] == pytest.approx(m.CONV_LSB_NOM * 1e3, abs=1e-9)


@pytest.mark.parametrize("name, wrong, track, ok", [
    ("walk_up", 1, 12, 0), ("walk_down", 1, 12, 0), ("pre_move", 2, 5, 0),
    ("pre_excused", 0, 5, 1)])
def test_code_walks(tmp_path, name, wrong, track, ok):
    r = run(tmp_path, name)
    assert (r["wrong_steps"], r["track_windows"], r["track_ok"]) == (wrong, track, ok)
    assert r["lsb_mv"] == pytest.approx(0.45, abs=1e-4)


def test_walk_directions(tmp_path):
    up, down = run(tmp_path, "walk_up"), run(tmp_path, "walk_down")
    assert (up["code_post_mag"], up["code_post_sign"]) == (1, 1)
    assert (down["code_post_mag"], down["code_post_sign"]) == (1, -1)
    assert up["offset_ip_mv"] == pytest.approx(0.175, abs=1e-4) and up["offset_ip_sign"] == 1
    assert down["offset_ip_mv"] == pytest.approx(0.175, abs=1e-4)
    assert down["offset_ip_sign"] == -1


@pytest.mark.parametrize("last, ok", [(14, 1), (15, 0)])
def test_tracking_bound(tmp_path, last, ok):
    # the known case's 2 LSB, the second move at window `last` after the step: (2K - 1) 2 = 14
    # windows are allowed
    c = dict(CASES_DEF["known"], windows=WINDOWS + [67], convs=[18, 67], t_end=37.1e-6,
             walk=[1] + [1] * 6 + [0] * (last - 7) + [-1] * (16 - last))
    (tmp_path / "converter.dat").write_text(make_record(c))
    r = m.converter(str(tmp_path))
    assert (r["wrong_steps"], r["track_windows"], r["track_ok"]) == (0, last, ok)


@pytest.mark.parametrize("order", [0, 1])
def test_residue_picks_balanced_bits(order):
    # a record whose true Cs/Ci is 0.5 (1 + 1e-3): the pair of readings whose bits sum to zero
    # leaves the ratio's error out; any other pair would carry 1e-3 of vref / 2 = 150 uV
    r_true, A, zero, vref = 0.5 * 1.001, 5000.0, 0.2e-3, 0.3
    vod, us = [0.0002], []
    u = 1 if order else -1
    for _ in range(6):
        vod.append((vod[-1] + r_true * (-u * vref - zero)) / (1 + r_true / A))
        us.append(u)
        u = 1 if vod[-1] > 0 else -1
    v = vod[1:]
    res = m.conv_residue(v, [zero + x / A for x in v], us, [vref] * 6)
    assert sum(us[res["a"] + 1:res["b"] + 1]) == 0
    assert res["offset0"] == pytest.approx(zero, abs=1e-6)


def test_residue_needs_a_pattern():
    with pytest.raises(m.MeasureError):
        m.conv_residue([1e-3] * 5, [1e-4] * 5, [1, -1, 1, -1, 1], [0.3] * 5)
    with pytest.raises(m.MeasureError):
        m.conv_residue([0.1, -0.05, 0.1], [0.0] * 3, [1, -1, 1], [0.3] * 3)


def test_missing_column_fails(tmp_path):
    with open(case_path("no_bit")) as f:
        (tmp_path / "converter.dat").write_text(f.read())
    with pytest.raises(m.MeasureError):
        m.converter(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    with open(case_path("garbled")) as f:
        (tmp_path / "converter.dat").write_text(f.read())
    with pytest.raises(m.MeasureError):
        m.converter(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.converter(str(tmp_path))


def test_no_step_fails(tmp_path):
    c = dict(CASES_DEF["known"], vs=0.0)
    (tmp_path / "converter.dat").write_text(make_record(c))
    with pytest.raises(m.MeasureError):
        m.converter(str(tmp_path))


# ---------------------------------------------------------------- the deck

def subckt(path, name):
    lines, on = [], False
    with open(os.path.join(ROOT, path)) as f:
        for ln in f:
            ln = ln.rstrip()
            if ln.startswith(f".subckt {name} "):
                on = True
            if on:
                lines.append(ln)
            if on and ln.startswith(".ends"):
                break
    assert lines and lines[-1].startswith(".ends"), f"no subckt {name} in {path}"
    return lines


def test_step_copy_follows_the_top_netlist():
    # benches/converter.sp defines its own copy of the top netlist with the offset step in the
    # core's gp; every line but the marked ones (a "* STEP:" comment and the line after it) must
    # equal spice/pegged_ota.sp's, so the bench simulates the IP as it is
    top = subckt("spice/pegged_ota.sp", "pegged_ota")
    copy = subckt("benches/converter.sp", "pegged_ota_step")
    kept, marked, skip = [], [], False
    for ln in copy:
        if ln.startswith("* STEP:"):
            skip = True
            continue
        if skip:
            marked.append(ln)
            skip = False
            continue
        kept.append(ln.replace(".subckt pegged_ota_step ", ".subckt pegged_ota ")
                    .replace(".ends pegged_ota_step", ".ends pegged_ota"))
    xcore = [ln for ln in top if ln.startswith("Xcore ")]
    assert len(xcore) == 1
    assert kept == [ln for ln in top if not ln.startswith("Xcore ")]
    assert len(marked) == 2
    assert marked[0] == xcore[0].replace(" gp gn ", " gpc gn ")
    assert marked[1].split()[:3] == ["Vstep", "gpc", "gp"]


def test_deck_capacitors_are_units():
    # measure.py takes Cs/Ci = CONV_CS_OVER_CI: Cs one unit, Ci two units of the same size
    caps = {}
    with open(os.path.join(ROOT, "benches/converter.sp")) as f:
        for ln in f:
            w = ln.split()
            if w and w[0].upper().startswith("XC") and "cap_cmim" in w:
                caps[w[0].upper()] = (tuple(w[1:3]), tuple(sorted(x for x in w[4:] if "=" in x)))
    sizes = {v[1] for v in caps.values()}
    assert len(caps) == 6 and len(sizes) == 1
    ends = sorted(v[0] for v in caps.values())
    assert ends.count(("inp", "outn")) == 2 and ends.count(("inn", "outp")) == 2
    assert ends.count(("tp", "bp")) == 1 and ends.count(("tn", "bn")) == 1
    assert m.CONV_CS_OVER_CI == 0.5
