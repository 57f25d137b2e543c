"""Known answers for benches/measure.py: each signal below has a figure worked out by hand
or in closed form, tight enough to catch a factor of 2, a swapped edge or a swapped sign;
where the code picks a worst, unequal values are given in both orders; missing and garbled
inputs must fail."""
import cmath
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write(d, name, cols):
    names = list(cols)
    n = len(cols[names[0]])
    with open(os.path.join(d, name), "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(n):
            f.write(" ".join(f"{cols[k][i]:.12e}" for k in names) + "\n")


def logspace(a, b, per_dec=50):
    n = int((b - a) * per_dec) + 1
    return [10 ** (a + (b - a) * i / (n - 1)) for i in range(n)]


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("fname,bench", [("garbled_step.dat", "step"),
                                         ("headerless_step.dat", "step"),
                                         ("short_row_ac.dat", "ac"),
                                         ("nan_power.dat", "power"),
                                         ("short_row_cmstep.dat", "cmstep")])
def test_garbled_files_fail(tmp_path, fname, bench):
    shutil.copy(os.path.join(CASES, fname), tmp_path / f"{bench}.dat")
    with pytest.raises(m.MeasureError):
        m.BENCHES[bench](str(tmp_path))


@pytest.mark.parametrize("bench", sorted(m.BENCHES))
def test_missing_file_fails(tmp_path, bench):
    with pytest.raises(m.MeasureError):
        m.BENCHES[bench](str(tmp_path))


def test_missing_column_fails(tmp_path):
    write(tmp_path, "power.dat", {"time": [0, 1e-6], "vdd": [1.2, 1.2]})
    with pytest.raises(m.MeasureError):
        m.power(str(tmp_path))


def test_cli_exit_codes(tmp_path):
    assert m.main(["measure.py", "power", str(tmp_path)]) == 1
    assert m.main(["measure.py", "nobench", str(tmp_path)]) == 2


# ---------------------------------------------------------------- ac

def cont_phase(h):
    """Continuous phase in degrees, as ngspice's cph gives it."""
    ph, prev = [], 0.0
    for x in h:
        p = math.degrees(cmath.phase(x))
        p -= 360.0 * round((p - prev) / 360.0)
        ph.append(p)
        prev = p
    return ph


def ac_cols(f, h, core=None, inp=None):
    """ac.dat columns: source-to-output h, the core's own transfer (default: h) and the input
    network's transfer (default: one pole at 180 MHz)."""
    core = core or h
    inp = inp or [1 / complex(1, x / 180e6) for x in f]
    return {"frequency": f, "hmag": [abs(x) for x in h], "hph": cont_phase(h),
            "cmag": [abs(x) for x in core], "cph": cont_phase(core),
            "imag": [abs(x) for x in inp], "iph": cont_phase(inp)}


def test_ac_single_pole(tmp_path):
    # H = 1000 / (1 + j f / 50 kHz): 60 dB, unity crossing at sqrt(1000^2 - 1) x 50 kHz
    f = logspace(0, 9, 40)
    h = [1000 / complex(1, x / 5e4) for x in f]
    core = [two_pole(x, 1000.0, 5e4, 200e6) for x in f]
    write(tmp_path, "ac.dat", ac_cols(f, h, core))
    r = m.ac(str(tmp_path))
    assert r["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert r["ugbw_mhz"] == pytest.approx(49.99975, rel=2e-3)
    assert r["pm_open_deg"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("fnd", [150e6, 50e6])
def test_ac_open_loop_margin(tmp_path, fnd):
    # a second pole at fnd: margin = 180 - atan(fu/50k) - atan(fu/fnd) at the crossing fu
    f = logspace(0, 9, 80)
    h = [1000 / (complex(1, x / 5e4) * complex(1, x / fnd)) for x in f]
    write(tmp_path, "ac.dat", ac_cols(f, h))
    r = m.ac(str(tmp_path))
    fu = r["ugbw_mhz"] * 1e6
    assert abs(h[0]) * 1 == pytest.approx(1000, rel=1e-6)
    want = 180 - math.degrees(math.atan(fu / 5e4) + math.atan(fu / fnd))
    assert r["pm_open_deg"] == pytest.approx(want, abs=0.5)
    assert (r["pm_open_deg"] > 60) == (fnd > 100e6)


@pytest.mark.parametrize("ratio", [3.0, 6.0])
@pytest.mark.parametrize("fin", [180e6, 90e6])
def test_ac_nondominant_pole_from_the_core(tmp_path, ratio, fin):
    # core: 1000 / ((1 + jf/50k)(1 + jf/fnd)) with fnd = ratio x 50 MHz; the source-to-output
    # transfer adds the input pole fin, which must not move the core's figures. The -135 deg
    # point lies where atan(f/50k) + atan(f/fnd) = 135 deg: f = fnd (1 + 1.4e-3) nearly.
    f = logspace(0, 10, 100)
    fnd = ratio * 50e6
    core = [two_pole(x, 1000.0, 5e4, fnd) for x in f]
    inp = [1 / complex(1, x / fin) for x in f]
    write(tmp_path, "ac.dat", ac_cols(f, [a * b for a, b in zip(core, inp)], core, inp))
    r = m.ac(str(tmp_path))
    lo, hi = 1e6, 1e10  # the core's unity crossing, by bisection
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid, 1000.0, 5e4, fnd)) > 1 else (lo, mid)
    assert r["ugbw_core_mhz"] == pytest.approx(lo / 1e6, rel=3e-3)
    assert r["p2_mhz"] == pytest.approx(fnd / 1e6, rel=5e-3)
    assert r["p2_ratio"] == pytest.approx(fnd / lo, rel=6e-3)
    assert r["f_in_mhz"] == pytest.approx(fin / 1e6, rel=5e-3)
    assert r["ugbw_mhz"] < r["ugbw_core_mhz"]


def test_ac_core_phase_never_at_135_fails(tmp_path):
    # a one-pole core never lags 135 deg: no non-dominant pole to read, which must fail
    f = logspace(0, 9, 40)
    h = [1000 / complex(1, x / 5e4) for x in f]
    write(tmp_path, "ac.dat", ac_cols(f, h, h))
    with pytest.raises(m.MeasureError):
        m.ac(str(tmp_path))


def test_ac_inverted_core_fails(tmp_path):
    # a core transfer of the wrong sign starts at 180 deg: refused, never read as a pole
    f = logspace(0, 9, 40)
    h = [two_pole(x, 1000.0, 5e4, 150e6) for x in f]
    write(tmp_path, "ac.dat", ac_cols(f, h, [-x for x in h]))
    with pytest.raises(m.MeasureError):
        m.ac(str(tmp_path))


# ---------------------------------------------------------------- loop (Tian's probe)

def probe_runs(A, zo, zi):
    """Solve the probe circuit: a source -A*v(y) behind zo drives node x; node y is loaded by
    zi; the probe Vi runs from x to y and Ii injects into x. Returns (vx1, ix1, vx2, ix2)."""
    out = []
    for va, ia in ((1, 0), (0, 1)):
        # v_y = v_x - va; i = v_y / zi; (-A v_y - v_x)/zo + ia - v_y/zi = 0
        # => v_x (-A - 1)/zo - v_x/zi + va (A/zo + 1/zi) + ia = 0
        vx = (va * (A / zo + 1 / zi) + ia) / ((A + 1) / zo + 1 / zi)
        out += [vx, (vx - va) / zi]
    return out


def two_pole(f, a0, p1, p2):
    return a0 / (complex(1, f / p1) * complex(1, f / p2))


@pytest.mark.parametrize("p2", [60e6, 200e6])
def test_tian_recovers_return_ratio_and_margin(tmp_path, p2):
    zo, zi = 2e3, 50e3
    f = logspace(0, 10, 200)
    cols = {k: [] for k in ("frequency", "vx1r", "vx1i", "ix1r", "ix1i",
                            "vx2r", "vx2i", "ix2r", "ix2i")}
    true_T = []
    for x in f:
        A = two_pole(x, 1000.0, 50e3, p2)
        vx1, ix1, vx2, ix2 = probe_runs(A, zo, zi)
        T = m.tian_loop_gain(vx1, ix1, vx2, ix2)
        assert T == pytest.approx(A * zi / (zi + zo), rel=1e-9)
        true_T.append(A * zi / (zi + zo))
        cols["frequency"].append(x)
        for n, v in (("vx1", vx1), ("ix1", ix1), ("vx2", vx2), ("ix2", ix2)):
            cols[n + "r"].append(v.real)
            cols[n + "i"].append(v.imag)
    write(tmp_path, "loop_dm.dat", cols)
    fc, pm = m.loop_file(str(tmp_path / "loop_dm.dat"))
    # closed form: |T(fc)| = 1, PM = 180 - atan(fc/p1) - atan(fc/p2)
    lo, hi = 1e5, 1e10
    g = 1000.0 * zi / (zi + zo)
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if g / (math.hypot(1, mid / 50e3) * math.hypot(1, mid / p2)) > 1:
            lo = mid
        else:
            hi = mid
    pm_true = 180 - math.degrees(math.atan(lo / 50e3) + math.atan(lo / p2))
    assert fc == pytest.approx(lo, rel=5e-3)
    assert pm == pytest.approx(pm_true, abs=0.3)


def test_loop_positive_feedback_has_negative_margin(tmp_path):
    # T = -A: 180 deg at DC, +90 deg past the first pole, about +63 deg at the crossing near
    # 50 MHz: as a lag that is -297 deg, a margin of -117 deg, which fails any row
    f = logspace(0, 10, 200)
    T = [-two_pole(x, 1000.0, 50e3, 1e8) for x in f]
    fc, pm = m.phase_margin(f, T)
    assert pm < -100


def test_loop_inner_positive_path_margin(tmp_path):
    # a return ratio that is negative real in mid-band (an inner positive loop, one RHP pole)
    # and crosses 1 at -114 deg: the margin is 66 deg
    f = logspace(2, 9, 300)
    fc_true = 1e7
    # build T = k * exp(j*phi(f)) with |T| = fc/f above 1e5 and phi from -180 to -114 at fc
    T = []
    for x in f:
        mag = 50.0 if x < 2e5 else 50.0 * 2e5 / x
        phi = -180.0 + 66.0 * min(1.0, math.log10(max(x, 1e5) / 1e5) / 2.0)
        T.append(cmath.rect(mag, math.radians(phi)))
    fc, pm = m.phase_margin(f, T)
    assert fc == pytest.approx(fc_true, rel=0.02)
    assert pm == pytest.approx(66.0, abs=0.5)


def test_loop_reports_both_margins(tmp_path):
    # DM loop with a far second pole, CM loop with a near one: each file gives its own margin
    # the DM file also holds the core's own transfer (hcr, hci), here with its pole at 300 MHz
    for name, p2 in (("loop_dm.dat", 300e6), ("loop_cm.dat", 40e6)):
        cols = {k: [] for k in ("frequency", "vx1r", "vx1i", "ix1r", "ix1i",
                                "vx2r", "vx2i", "ix2r", "ix2i", "hcr", "hci")}
        for x in logspace(0, 10, 100):
            vals = probe_runs(two_pole(x, 1000.0, 50e3, p2), 2e3, 50e3)
            cols["frequency"].append(x)
            for n, v in zip(("vx1", "ix1", "vx2", "ix2"), vals):
                cols[n + "r"].append(v.real)
                cols[n + "i"].append(v.imag)
            h = two_pole(x, 2000.0, 50e3, 300e6)
            cols["hcr"].append(h.real)
            cols["hci"].append(h.imag)
        write(tmp_path, name, cols)
    r = m.loop(str(tmp_path))
    assert r["pm_diff_deg"] > 75 and r["pm_cm_deg"] < 60
    assert r["p2_loop_mhz"] == pytest.approx(300.0, rel=5e-3)
    assert r["p2_loop_ratio"] == pytest.approx(r["p2_loop_mhz"] / r["fc_diff_mhz"], rel=1e-9)
    assert 5 < r["p2_loop_ratio"] < 12  # crossing near 48 MHz (1000 x 50k x 50/52)


# ---------------------------------------------------------------- step

def step_record(tau_rise, tau_fall):
    # vin steps -0.2 -> +0.2 V at 50 ns and back at 450 ns (1 ns edges); vout = -vin through
    # a first-order lag: 0.1% settling = tau ln(1000) after the edge's middle (+0.5 ns ramp)
    t = [i * 0.1e-9 for i in range(8501)]
    vin, vout = [], []
    for x in t:
        if x < 50e-9:
            vi, vo = -0.2, 0.2
        elif x < 450e-9:
            vi = min(0.2, -0.2 + 0.4 * (x - 50e-9) / 1e-9)
            vo = -0.2 + 0.4 * math.exp(-max(0.0, x - 50.5e-9) / tau_rise)
        else:
            vi = max(-0.2, 0.2 - 0.4 * (x - 450e-9) / 1e-9)
            vo = 0.2 - 0.4 * math.exp(-max(0.0, x - 450.5e-9) / tau_fall)
        vin.append(vi)
        vout.append(vo)
    return {"time": t, "vin": vin, "vout": vout}


@pytest.mark.parametrize("tr,tf", [(10e-9, 5e-9), (5e-9, 10e-9)])
def test_step_worst_of_both_directions(tmp_path, tr, tf):
    write(tmp_path, "step.dat", step_record(tr, tf))
    r = m.step(str(tmp_path))
    assert r["t_settle_ns"] == pytest.approx(10 * math.log(1000), abs=0.3)
    assert r["t_settle_rise_ns"] == pytest.approx(tr * 1e9 * math.log(1000), abs=0.3)
    assert r["t_settle_fall_ns"] == pytest.approx(tf * 1e9 * math.log(1000), abs=0.3)


def test_step_unsettled_record_fails(tmp_path):
    write(tmp_path, "step.dat", step_record(150e-9, 5e-9))
    with pytest.raises(m.MeasureError):
        m.step(str(tmp_path))


# ---------------------------------------------------------------- cmstep

def cmstep_record(dev_rise, dev_fall, vf_rise=1.211, vf_fall=1.207):
    """The source sum steps 1.2 -> 1.4 V at 100 ns and back at 600 ns (1 ns edges, mid-level
    at 100.5 and 600.5 ns); V(outp)+V(outn) is its final value plus dev(t - mid-level time)."""
    t = [i * 0.1e-9 for i in range(11001)]
    vin, vout = [], []
    for x in t:
        if x < 100e-9:
            vi, vo = 1.2, vf_fall
        elif x < 600e-9:
            vi = min(1.4, 1.2 + 0.2 * (x - 100e-9) / 1e-9)
            vo = vf_rise + (dev_rise(x - 100.5e-9) if x >= 100.5e-9 else vf_fall - vf_rise)
        else:
            vi = max(1.2, 1.4 - 0.2 * (x - 600e-9) / 1e-9)
            vo = vf_fall + (dev_fall(x - 600.5e-9) if x >= 600.5e-9 else vf_rise - vf_fall)
        vin.append(vi)
        vout.append(vo)
    return {"time": t, "vin": vin, "vout": vout}


def decay(a, tau):
    return lambda s: a * math.exp(-s / tau)


@pytest.mark.parametrize("tr,tf", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_cmstep_settling_worst_of_both_edges(tmp_path, tr, tf):
    # a 10 mV deviation decaying with tau: inside 1 mV after tau ln(10) (46.05 / 92.10 ns)
    write(tmp_path, "cmstep.dat", cmstep_record(decay(10e-3, tr), decay(-10e-3, tf)))
    r = m.cmstep(str(tmp_path))
    assert r["t_settle_cm_ns"] == pytest.approx(40 * math.log(10), abs=0.2)
    assert r["t_settle_cm_rise_ns"] == pytest.approx(tr * 1e9 * math.log(10), abs=0.2)
    assert r["t_settle_cm_fall_ns"] == pytest.approx(tf * 1e9 * math.log(10), abs=0.2)
    assert r["cm_lobes"] == 1
    assert r["cm_peak_mv"] == pytest.approx(10.0, abs=0.05)


def test_cmstep_counts_ringing_lobes(tmp_path):
    # 10 mV e^(-t/100 ns) cos(2 pi 10 MHz t): extrema every 50 ns of 10, 6.07, 3.68, 2.23,
    # 1.35, 0.82 mV with alternating signs: five lobes outside 1 mV, the last one ending
    # between the fifth extremum (200 ns) and the next zero (225 ns)
    ring = lambda s: 10e-3 * math.exp(-s / 100e-9) * math.cos(2 * math.pi * 10e6 * s)
    write(tmp_path, "cmstep.dat", cmstep_record(ring, decay(-10e-3, 20e-9)))
    r = m.cmstep(str(tmp_path))
    assert r["cm_lobes"] == 5
    assert 200 < r["t_settle_cm_rise_ns"] < 225
    assert r["t_settle_cm_ns"] == r["t_settle_cm_rise_ns"]


def test_cmstep_overshoot_is_a_second_lobe(tmp_path):
    # -8 mV decaying fast, +3 mV decaying slower: a dip, then a hump of the other sign
    both = lambda s: -8e-3 * math.exp(-s / 5e-9) + 3e-3 * (1 - math.exp(-s / 5e-9)) * math.exp(-s / 60e-9)
    write(tmp_path, "cmstep.dat", cmstep_record(both, decay(2e-3, 10e-9)))
    r = m.cmstep(str(tmp_path))
    assert r["cm_lobes"] == 2


def test_cmstep_still_moving_fails(tmp_path):
    write(tmp_path, "cmstep.dat", cmstep_record(decay(10e-3, 300e-9), decay(-10e-3, 20e-9)))
    with pytest.raises(m.MeasureError):
        m.cmstep(str(tmp_path))


def test_cmstep_one_edge_fails(tmp_path):
    cols = cmstep_record(decay(10e-3, 20e-9), decay(-10e-3, 20e-9))
    n = sum(1 for x in cols["time"] if x < 590e-9)
    write(tmp_path, "cmstep.dat", {k: v[:n] for k, v in cols.items()})
    with pytest.raises(m.MeasureError):
        m.cmstep(str(tmp_path))


# ---------------------------------------------------------------- headroom

@pytest.mark.parametrize("order", [0, 1])
def test_headroom_least_margin(tmp_path, order):
    devs = [("m1", 0.30, 0.20), ("tail", 0.15, 0.10)]  # margins 100 mV and 50 mV
    if order:
        devs.reverse()
    cols = {}
    for n, vds, vdsat in devs:
        cols["vds_" + n], cols["vdsat_" + n] = [vds], [vdsat]
    write(tmp_path, "headroom.dat", cols)
    assert m.headroom(str(tmp_path))["sat_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_headroom_replicas_follow_the_core():
    # benches/headroom.sp reads each vdss from a replica of the core's device (it probes nets only);
    # a replica of another size or kind would read another vdss
    root = os.path.join(HERE, "..")

    def devices(path, names):
        out = {}
        with open(os.path.join(root, path)) as f:
            for ln in f:
                w = ln.split()
                if w and w[0].upper() in names:
                    out[w[0].upper()] = (w[5], sorted(x for x in w[6:] if "=" in x))
        return out
    core = devices("spice/ota_core.sp", {"XM1T", "XM2T", "XM5"})
    rep = devices("benches/headroom.sp", {"XR1T", "XR2T", "XR5"})
    assert len(core) == 3 and len(rep) == 3
    for c, r in (("XM1T", "XR1T"), ("XM2T", "XR2T"), ("XM5", "XR5")):
        assert rep[r] == core[c], f"{r} in benches/headroom.sp is not a copy of {c}"


def test_headroom_negative_margin(tmp_path):
    write(tmp_path, "headroom.dat", {"vds_m1": [0.08], "vdsat_m1": [0.10]})
    assert m.headroom(str(tmp_path))["sat_margin_mv"] == pytest.approx(-20.0, abs=1e-6)


# ---------------------------------------------------------------- startup

@pytest.mark.parametrize("taus", [(0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6)])
def test_startup_time(tmp_path, taus):
    # outputs rise from 0 toward 0.6 V from t = 1 us with time constants 0.1 and 0.2 us:
    # within 5 mV when 0.6 exp(-(t-1us)/tau) = 5 mV, t = 1 us + tau ln(120)
    t = [i * 1e-9 for i in range(4001)]
    cols = {"time": t, "vdd": [1.2] * len(t), "vcm": [0.6] * len(t)}
    for n, tau in zip(("outp", "outn"), taus):
        cols[n] = [0.0 if x < 1e-6 else 0.6 - 0.6 * math.exp(-(x - 1e-6) / tau) for x in t]
    write(tmp_path, "startup.dat", cols)
    r = m.startup(str(tmp_path))
    assert r["t_start_us"] == pytest.approx(1 + 0.2 * math.log(120), abs=0.003)


def test_startup_stuck_output_fails(tmp_path):
    t = [i * 1e-9 for i in range(4001)]
    write(tmp_path, "startup.dat", {"time": t, "vcm": [0.6] * len(t),
                                    "outp": [1.2] * len(t), "outn": [0.6] * len(t)})
    with pytest.raises(m.MeasureError):
        m.startup(str(tmp_path))


# ---------------------------------------------------------------- power

def power_record(means):
    """One record of benches/power.sp: each code's current is mean - 100 uA over the first
    half of 1-2 us and mean + 100 uA over the second, so its time average is the mean."""
    t = [1e-6 + i * 1e-9 for i in range(1001)]
    cols = {"time": t, "vdd": [1.2] * len(t)}
    for key, mu in means.items():
        cols["idd_" + key] = [mu - 100e-6 if x < 1.5e-6 else mu + 100e-6 for x in t]
    return cols


@pytest.mark.parametrize("means", [
    {"pos": 520e-6, "neg": 500e-6, "zero": 480e-6},
    {"pos": 480e-6, "neg": 520e-6, "zero": 500e-6},
    {"pos": 500e-6, "neg": 480e-6, "zero": 520e-6}])
def test_power_worst_code(tmp_path, means):
    # the code that draws most sets the figure: 520 uA x 1.2 V = 0.624 mW, whichever it is
    write(tmp_path, "power.dat", power_record(means))
    r = m.power(str(tmp_path))
    assert r["power_mw"] == pytest.approx(0.624, rel=2e-3)
    for key, mu in means.items():
        assert r[f"idd_{key}_ua"] == pytest.approx(mu * 1e6, rel=2e-3)


def test_power_wrong_sign_fails(tmp_path):
    write(tmp_path, "power.dat", power_record({"pos": 500e-6, "neg": -500e-6, "zero": 500e-6}))
    with pytest.raises(m.MeasureError):
        m.power(str(tmp_path))


def test_power_missing_code_fails(tmp_path):
    # the old single-current record (one code, outputs railed) is not a power record any more
    t = [1e-6, 2e-6]
    write(tmp_path, "power.dat", {"time": t, "vdd": [1.2, 1.2], "idd": [5e-4, 5e-4]})
    with pytest.raises(m.MeasureError):
        m.power(str(tmp_path))


# ---------------------------------------------------------------- trim

@pytest.mark.parametrize("vp,vn", [(14e-3, -10e-3), (12e-3, -12e-3)])
def test_trim_range_is_smaller_shift(tmp_path, vp, vn):
    # from vos0 = 1 mV: shifts +13/-11 and +11/-13; range 11 mV either way
    write(tmp_path, "trim.dat", {"vos0": [1e-3], "vosp": [vp], "vosn": [vn]})
    r = m.trim(str(tmp_path))
    assert r["range_mv"] == pytest.approx(11.0, abs=1e-6)
    assert r["lsb_mv"] == pytest.approx(24 / 62, abs=1e-6)


def test_trim_reversed_sign_is_negative(tmp_path):
    write(tmp_path, "trim.dat", {"vos0": [0.0], "vosp": [-13e-3], "vosn": [13e-3]})
    r = m.trim(str(tmp_path))
    assert r["range_mv"] == pytest.approx(-13.0, abs=1e-6)
    assert r["shift_pos_mv"] < 0 < r["shift_neg_mv"]


# ---------------------------------------------------------------- cal

def cal_record(vb, va, residues, code_bits, t_pg=3e-6, t_done=12.7e-6):
    """Loop closed 0-2.5 us and 13.5-16 us; pg rises at t_pg; eq pulses of 250 ns every 1 us
    from 5.5 us; done rises at t_done."""
    dt = 2e-9
    t = [i * dt for i in range(int(16e-6 / dt) + 1)]
    eq_falls = [5.75e-6 + k * 1e-6 for k in range(len(residues))]
    cols = {k: [] for k in ("time", "vdd", "pg", "done", "eqg", "loopc", "vid", "vod",
                            "t0", "t1", "t2", "t3", "t4", "t5")}
    for x in t:
        cols["time"].append(x)
        cols["vdd"].append(1.2)
        cols["pg"].append(1.2 if x >= t_pg else 0.0)
        cols["done"].append(1.2 if x >= t_done else 0.0)
        cols["eqg"].append(1.2 if any(f - 250e-9 <= x < f for f in eq_falls) else 0.0)
        closed = x < 2.5e-6 or 13.5e-6 <= x
        cols["loopc"].append(1.2 if closed else 0.0)
        cols["vid"].append(vb if x < 2.5e-6 else va)
        vod = 0.0
        for f, r in zip(eq_falls, residues):
            if f - 300e-9 <= x < f + 500e-9:
                # 0.5 mV (sign of r) left through the equalised interval, then a ramp that
                # reaches the residue 15 ns after the release
                vod = math.copysign(0.5e-3, r) + (r - math.copysign(0.5e-3, r)) * min(
                    1.0, max(0.0, x - f) / 15e-9)
        cols["vod"].append(vod)
        for k in range(6):
            cols[f"t{k}"].append(1.2 * code_bits[k] if x >= t_done else 0.0)
    return cols


@pytest.mark.parametrize("res", [[1e-3, -4e-3, 2e-3], [2e-3, 1e-3, 4e-3]])
def test_cal_figures(tmp_path, res):
    bits = [1, 0, 1, 0, 0, 1]  # t0..t5: sign 1, magnitude 5
    write(tmp_path, "cal.dat", cal_record(-5e-3, 0.2e-3, res, bits))
    r = m.cal(str(tmp_path))
    assert r["offset_before_mv"] == pytest.approx(5.0, rel=1e-3)
    assert r["offset_before_sign"] == -1
    assert r["offset_after_mv"] == pytest.approx(0.2, rel=1e-3)
    assert r["offset_after_sign"] == 1
    assert r["t_done_us"] == pytest.approx(9.7, abs=0.005)
    assert r["eq_out20_mv"] == pytest.approx(4.0, rel=0.02)
    assert r["eq_step_mv"] == pytest.approx(0.5, rel=0.02)
    assert r["decisions"] == 3
    assert r["code_mag"] == 5 and r["code_sign"] == 1


def test_cal_without_done_fails(tmp_path):
    cols = cal_record(1e-3, 1e-4, [1e-3], [0] * 6, t_done=20e-6)
    write(tmp_path, "cal.dat", cols)
    with pytest.raises(m.MeasureError):
        m.cal(str(tmp_path))


# ---------------------------------------------------------------- model bench (model_ac, slew, settle_error)

def model_ac_record(a0=1000.0, gbw=50e6, fp2=500e6, cin=0.8e-12, rs=1e3):
    """Two-pole core A0 / ((1 + s/p1)(1 + s/p2)), p1 = gbw / a0, and an input network of rs
    into cin; hmag/hph are the core through that network."""
    f = logspace(0, 9.3, 60)
    cols = {k: [] for k in ("frequency", "hmag", "hph", "cmag", "cph", "imag", "iph")}
    p1 = gbw / a0
    a = [a0 / ((1 + 1j * x / p1) * (1 + 1j * x / fp2)) for x in f]
    h = [1 / (1 + 1j * 2 * math.pi * x * rs * cin) for x in f]
    cols["frequency"] = f
    cols["cmag"], cols["cph"] = [abs(z) for z in a], m.unwrap_deg(a)
    cols["imag"], cols["iph"] = [abs(z) for z in h], m.unwrap_deg(h)
    cols["hmag"] = [abs(x * y) for x, y in zip(a, h)]
    cols["hph"] = [u + v for u, v in zip(cols["cph"], cols["iph"])]
    return cols


def test_model_ac_known_answer(tmp_path):
    write(tmp_path, "ac.dat", model_ac_record())
    r = m.model_ac(str(tmp_path))
    assert r["gain_db"] == pytest.approx(60.0, abs=0.01)
    # at fu / 3 (about 16.6 MHz) f |A| = gbw / sqrt(1 + (f / fp2)^2) = 49.97 MHz
    assert r["gbw_mhz"] == pytest.approx(49.97, abs=0.1)
    assert r["ugbw_core_mhz"] == pytest.approx(50 / math.sqrt(1.01), abs=0.2)
    assert r["p2_mhz"] == pytest.approx(500, rel=0.02)
    assert r["cin_ff"] == pytest.approx(800, rel=0.01)


def test_model_ac_reads_gbw_below_the_zero(tmp_path):
    # a zero at 3x the bandwidth lifts |A| near fu; the gbw read at fu / 3 stays near 50 MHz
    # while the unity crossing moves out
    cols = model_ac_record()
    z = [1 + 1j * x / 150e6 for x in cols["frequency"]]
    cols["cmag"] = [a * abs(w) for a, w in zip(cols["cmag"], z)]
    write(tmp_path, "ac.dat", cols)
    r = m.model_ac(str(tmp_path))
    assert r["ugbw_core_mhz"] > 52
    assert r["gbw_mhz"] == pytest.approx(50 * abs(1 + 1j * r["ugbw_core_mhz"] / 3 / 150), rel=0.02)


def test_model_ac_missing_column_fails(tmp_path):
    cols = model_ac_record()
    del cols["imag"]
    write(tmp_path, "ac.dat", cols)
    with pytest.raises(m.MeasureError):
        m.model_ac(str(tmp_path))


def slew_record(rise, fall, top=1.0, bottom=-1.0, end=4.2e-6):
    """Source edges at 0.3, 1.6 and 2.9 us (1 ns, -0.2 <-> +0.2 V); the output ramps from 0 at
    `rise` V/s to top, then at `fall` V/s to bottom, then at `rise` back to top."""
    dt = 1e-9
    t = [i * dt for i in range(int(end / dt) + 1)]
    vin, vout = [], []
    for x in t:
        if x < 0.3e-6:
            vi, vo = -0.2, 0.0
        elif x < 1.6e-6:
            vi, vo = 0.2, min(top, rise * (x - 0.3e-6))
        elif x < 2.9e-6:
            vi, vo = -0.2, max(bottom, top - fall * (x - 1.6e-6))
        else:
            vi, vo = 0.2, min(top, bottom + rise * (x - 2.9e-6))
        vin.append(vi)
        vout.append(vo)
    return {"time": t, "vin": vin, "vout": vout}


@pytest.mark.parametrize("rise,fall", [(40e6, 30e6), (30e6, 40e6)])
def test_slew_slower_of_both_swings(tmp_path, rise, fall):
    write(tmp_path, "slew.dat", slew_record(rise, fall))
    r = m.slew(str(tmp_path))
    assert r["slew_vpus"] == pytest.approx(30.0, rel=0.01)
    assert r["slew_rise_vpus"] == pytest.approx(rise / 1e6, rel=0.01)
    assert r["slew_fall_vpus"] == pytest.approx(fall / 1e6, rel=0.01)
    assert r["vod_max"] == pytest.approx(1.0, abs=1e-6)
    assert r["vod_min"] == pytest.approx(-1.0, abs=1e-6)


def test_slew_unequal_limits(tmp_path):
    write(tmp_path, "slew.dat", slew_record(40e6, 40e6, top=0.9, bottom=-1.1))
    r = m.slew(str(tmp_path))
    assert r["vod_max"] == pytest.approx(0.9, abs=1e-6)
    assert r["vod_min"] == pytest.approx(-1.1, abs=1e-6)


def test_slew_output_not_at_its_limit_fails(tmp_path):
    # 1.5 V/us: the output never reaches its limit within an edge's interval
    write(tmp_path, "slew.dat", slew_record(1.5e6, 1.5e6))
    with pytest.raises(m.MeasureError):
        m.slew(str(tmp_path))


def test_slew_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.slew(str(tmp_path))


@pytest.mark.parametrize("tm,tc", [([50e-9, 60e-9], [55e-9, 50e-9]),
                                   ([60e-9, 50e-9], [50e-9, 55e-9])])
def test_settle_error_worst_edge(tm, tc):
    # |50-55|/55 = 9.1%, |60-50|/50 = 20%: the worst edge, in either order
    assert m.settle_error(tm, tc) == pytest.approx(20.0, abs=1e-9)


def test_settle_error_model_slower_counts_too():
    assert m.settle_error([66e-9], [60e-9]) == pytest.approx(10.0, abs=1e-9)


def test_settle_error_mismatched_edges_fail():
    with pytest.raises(m.MeasureError):
        m.settle_error([50e-9], [50e-9, 60e-9])
