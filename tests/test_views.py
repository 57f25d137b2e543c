"""Known answers for the datasheet's views in benches/measure.py (noise, rejection, swing): each
signal has a figure worked out in closed form, tight enough to catch a factor of 2, a swapped
edge or a swapped sign; where the code picks a worst, unequal values are given in both orders;
missing and garbled inputs must fail."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402


from test_measure import write  # noqa: E402  (the data-file writer the measurement tests share)


def logspace(a, b, per_dec=20):
    n = int((b - a) * per_dec) + 1
    return [10 ** (a + (b - a) * i / (n - 1)) for i in range(n)]


# ---------------------------------------------------------------- noise

def noise_files(d, sw=10e-9, fc=0.0, a0=1000.0, fp=50e3, f=None):
    """An amplifier A0 / (1 + j f / fp) whose input noise density is sw sqrt(1 + fc / f)
    (white plus 1/f with corner fc); noise_out.dat holds it at the output."""
    f = f or logspace(0, 9)
    g = [a0 / abs(complex(1, x / fp)) for x in f]
    vin = [sw * math.sqrt(1 + fc / x) for x in f]
    write(d, "noise_ac.dat", {"frequency": f, "hmag": g})
    write(d, "noise_out.dat", {"frequency": f, "onoise": [a * b for a, b in zip(vin, g)]})
    return math.sqrt(a0 ** 2 - 1) * fp  # the unity-gain frequency


def test_noise_white(tmp_path):
    # 10 nV/rtHz flat, unity crossing at 49.99975 MHz: 10 nV x sqrt(fu - 1 Hz) = 70.71 uV
    fu = noise_files(str(tmp_path))
    r = m.noise(str(tmp_path))
    assert r["vn_1khz_nv"] == pytest.approx(10.0, rel=1e-6)
    assert r["vn_1mhz_nv"] == pytest.approx(10.0, rel=1e-6)
    assert r["ugbw_mhz"] == pytest.approx(fu / 1e6, rel=2e-3)
    assert r["vn_1hz_ugb_uv"] == pytest.approx(10e-3 * math.sqrt(fu - 1), rel=2e-3)


def test_noise_flicker_corner(tmp_path):
    # 1/f corner at 10 kHz: density 10 sqrt(11) nV at 1 kHz, 10 sqrt(1.01) at 1 MHz;
    # integral sw^2 ((fu - 1) + fc ln fu), the 1/f part exact between points
    fu = noise_files(str(tmp_path), fc=1e4)
    r = m.noise(str(tmp_path))
    assert r["vn_1khz_nv"] == pytest.approx(10 * math.sqrt(11), rel=1e-4)
    assert r["vn_1mhz_nv"] == pytest.approx(10 * math.sqrt(1.01), rel=1e-4)
    want = 10e-9 * math.sqrt((fu - 1) + 1e4 * math.log(fu))
    assert r["vn_1hz_ugb_uv"] == pytest.approx(want * 1e6, rel=2e-3)


def test_noise_pure_flicker(tmp_path):
    # density^2 = K / f with K = (1 uV)^2 Hz: integral K ln(fu / 1 Hz), each piece exactly 1/f
    f = logspace(0, 9)
    g = [1000 / abs(complex(1, x / 5e4)) for x in f]
    write(str(tmp_path), "noise_ac.dat", {"frequency": f, "hmag": g})
    write(str(tmp_path), "noise_out.dat",
          {"frequency": f, "onoise": [1e-6 / math.sqrt(x) * a for x, a in zip(f, g)]})
    r = m.noise(str(tmp_path))
    fu = math.sqrt(1000 ** 2 - 1) * 5e4
    assert r["vn_1khz_nv"] == pytest.approx(1e3 / math.sqrt(1e3), rel=1e-6)
    assert r["vn_1hz_ugb_uv"] == pytest.approx(math.sqrt(math.log(fu)), rel=1e-3)


def test_noise_is_referred_through_the_gain(tmp_path):
    # the same input noise behind twice the gain: same input figures, a higher crossing
    noise_files(str(tmp_path), a0=2000.0, fp=25e3)
    r = m.noise(str(tmp_path))
    assert r["vn_1mhz_nv"] == pytest.approx(10.0, rel=1e-6)
    assert r["ugbw_mhz"] == pytest.approx(50.0, rel=2e-3)


def test_noise_sweep_above_1hz_fails(tmp_path):
    noise_files(str(tmp_path), f=logspace(1, 9))
    with pytest.raises(m.MeasureError):
        m.noise(str(tmp_path))


def test_noise_frequencies_differ_fails(tmp_path):
    noise_files(str(tmp_path))
    f = logspace(0, 9, 21)
    write(str(tmp_path), "noise_out.dat", {"frequency": f, "onoise": [1e-6] * len(f)})
    with pytest.raises(m.MeasureError):
        m.noise(str(tmp_path))


def test_noise_missing_output_noise_fails(tmp_path):
    noise_files(str(tmp_path))
    os.remove(tmp_path / "noise_out.dat")
    with pytest.raises(m.MeasureError):
        m.noise(str(tmp_path))


def test_noise_garbled_fails(tmp_path):
    noise_files(str(tmp_path))
    with open(tmp_path / "noise_out.dat", "a") as f:
        f.write("1e9 nan\n")
    with pytest.raises(m.MeasureError):
        m.noise(str(tmp_path))


# ---------------------------------------------------------------- rejection

def rejection_file(d, sup0=0.1, cm0=0.01, f=None):
    """adm = 1000 / (1 + jf/50 kHz); asup = sup0 |1 + jf/100 kHz|; acm = cm0, flat."""
    f = f or logspace(0, 7, 10)
    write(d, "rejection.dat", {
        "frequency": f,
        "adm": [1000 / abs(complex(1, x / 5e4)) for x in f],
        "asup": [sup0 * abs(complex(1, x / 1e5)) for x in f],
        "acm": [cm0] * len(f)})


def test_rejection_known_answer(tmp_path):
    rejection_file(str(tmp_path))
    r = m.rejection(str(tmp_path))
    # DC: 1000 / 0.1 and 1000 / 0.01 (the first point, 1 Hz: within 2e-9 dB of DC)
    assert r["adm_dc_db"] == pytest.approx(60.0, abs=1e-3)
    assert r["psrr_dc_db"] == pytest.approx(80.0, abs=1e-3)
    assert r["cmrr_dc_db"] == pytest.approx(100.0, abs=1e-3)
    # 1 MHz: |adm| = 1000 / sqrt(401), |asup| = 0.1 sqrt(101)
    adm = 1000 / math.sqrt(401)
    assert r["psrr_1mhz_db"] == pytest.approx(20 * math.log10(adm / (0.1 * math.sqrt(101))), abs=1e-3)
    assert r["cmrr_1mhz_db"] == pytest.approx(20 * math.log10(adm / 0.01), abs=1e-3)


@pytest.mark.parametrize("sup0,cm0", [(0.1, 0.01), (0.01, 0.1)])
def test_rejection_paths_not_swapped(tmp_path, sup0, cm0):
    rejection_file(str(tmp_path), sup0, cm0)
    r = m.rejection(str(tmp_path))
    assert r["psrr_dc_db"] == pytest.approx(60 - 20 * math.log10(sup0), abs=1e-3)
    assert r["cmrr_dc_db"] == pytest.approx(60 - 20 * math.log10(cm0), abs=1e-3)


def test_rejection_sweep_from_1khz_fails(tmp_path):
    rejection_file(str(tmp_path), f=logspace(3, 7, 10))
    with pytest.raises(m.MeasureError):
        m.rejection(str(tmp_path))


def test_rejection_zero_path_fails(tmp_path):
    rejection_file(str(tmp_path), sup0=0.0)
    with pytest.raises(m.MeasureError):
        m.rejection(str(tmp_path))


def test_rejection_missing_column_fails(tmp_path):
    f = logspace(0, 7, 10)
    write(str(tmp_path), "rejection.dat", {"frequency": f, "adm": [1e3] * len(f),
                                           "asup": [1e-3] * len(f)})
    with pytest.raises(m.MeasureError):
        m.rejection(str(tmp_path))


def test_rejection_garbled_fails(tmp_path):
    rejection_file(str(tmp_path))
    with open(tmp_path / "rejection.dat", "a") as f:
        f.write("1e8 1.0 abc 1e-3\n")
    with pytest.raises(m.MeasureError):
        m.rejection(str(tmp_path))


# ---------------------------------------------------------------- swing

def swing_sweep(lp, ln, a0=2000.0, vos=30e-6, step=2e-6, span=1.6e-3):
    """vod = L tanh(a0 (vid - vos) / L), L = lp above balance and ln below: the gain at
    balance is a0 on both sides and falls to 10^(-6/20) of it where tanh^2 = 1 - 10^(-0.3),
    at vod = +-L sqrt(1 - 10^(-0.3)) = +-0.70627 L."""
    n = int(round(2 * span / step)) + 1
    vid = [-span + i * step for i in range(n)]
    vod = []
    for x in vid:
        u = a0 * (x - vos)
        L = lp if u >= 0 else ln
        vod.append(L * math.tanh(u / L))
    return {"vsweep": [x / 2 for x in vid], "vid": vid, "vod": vod}


def slew_file(d, rise, fall, top=1.2, bottom=-1.2, end=4.2e-6):
    """Source edges at 0.3, 1.6 and 2.9 us (-0.2 <-> +0.2 V); the output starts at bottom and
    ramps at `rise` V/s to top, at `fall` V/s to bottom, at `rise` back to top."""
    dt = 1e-9
    t = [i * dt for i in range(int(end / dt) + 1)]
    vin, vout = [], []
    for x in t:
        if x < 0.3e-6:
            vi, vo = -0.2, bottom
        elif x < 1.6e-6:
            vi, vo = 0.2, min(top, bottom + rise * (x - 0.3e-6))
        elif x < 2.9e-6:
            vi, vo = -0.2, max(bottom, top - fall * (x - 1.6e-6))
        else:
            vi, vo = 0.2, min(top, bottom + rise * (x - 2.9e-6))
        vin.append(vi)
        vout.append(vo)
    write(d, "slew.dat", {"time": t, "vin": vin, "vout": vout})


K6 = math.sqrt(1 - 10 ** -0.3)  # 0.70627


@pytest.mark.parametrize("lp,ln", [(1.0, 0.8), (0.8, 1.0)])
def test_swing_smaller_side_doubled(tmp_path, lp, ln):
    write(str(tmp_path), "swing.dat", swing_sweep(lp, ln))
    slew_file(str(tmp_path), 40e6, 40e6)
    r = m.swing(str(tmp_path))
    assert r["swing_hi_v"] == pytest.approx(K6 * lp, rel=2e-3)
    assert r["swing_lo_v"] == pytest.approx(-K6 * ln, rel=2e-3)
    assert r["swing_vpp"] == pytest.approx(2 * K6 * 0.8, rel=2e-3)
    assert r["gain_bal_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)


@pytest.mark.parametrize("rise,fall", [(40e6, 25e6), (25e6, 40e6)])
def test_swing_slew_slower_edge(tmp_path, rise, fall):
    write(str(tmp_path), "swing.dat", swing_sweep(1.0, 1.0))
    slew_file(str(tmp_path), rise, fall)
    r = m.swing(str(tmp_path))
    assert r["slew_vpus"] == pytest.approx(25.0, rel=0.01)
    assert r["slew_rise_vpus"] == pytest.approx(rise / 1e6, rel=0.01)
    assert r["slew_fall_vpus"] == pytest.approx(fall / 1e6, rel=0.01)
    assert r["clip_hi_v"] == pytest.approx(1.2, abs=1e-6)
    assert r["clip_lo_v"] == pytest.approx(-1.2, abs=1e-6)


def test_swing_inverted_amplifier_fails(tmp_path):
    cols = swing_sweep(1.0, 1.0)
    cols["vod"] = [-v for v in cols["vod"]]
    write(str(tmp_path), "swing.dat", cols)
    slew_file(str(tmp_path), 40e6, 40e6)
    with pytest.raises(m.MeasureError):
        m.swing(str(tmp_path))


def test_swing_sweep_too_narrow_fails(tmp_path):
    # +-0.2 mV at a gain of 2000 never leaves the linear range
    write(str(tmp_path), "swing.dat", swing_sweep(1.0, 1.0, span=0.2e-3))
    slew_file(str(tmp_path), 40e6, 40e6)
    with pytest.raises(m.MeasureError):
        m.swing(str(tmp_path))


def test_swing_without_slew_record_fails(tmp_path):
    write(str(tmp_path), "swing.dat", swing_sweep(1.0, 1.0))
    with pytest.raises(m.MeasureError):
        m.swing(str(tmp_path))


def test_swing_garbled_fails(tmp_path):
    write(str(tmp_path), "swing.dat", swing_sweep(1.0, 1.0))
    slew_file(str(tmp_path), 40e6, 40e6)
    with open(tmp_path / "swing.dat", "a") as f:
        f.write("0.1 0.2\n")
    with pytest.raises(m.MeasureError):
        m.swing(str(tmp_path))


@pytest.mark.parametrize("bench", ["noise", "rejection", "swing"])
def test_views_missing_files_fail_on_the_command_line(tmp_path, bench):
    assert m.main(["measure.py", bench, str(tmp_path)]) == 1
