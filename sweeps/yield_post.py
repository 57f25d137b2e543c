#!/usr/bin/env python3
"""Figures of the runs behind the calibration yield (sweeps/latch.toml, `make yield`).

Run by signoff after each run of a deck (post = "python3 sweeps/yield_post.py MODE"), in the
project's root; reads the data files the deck wrote in $SIGNOFF_DIR and prints "name = value".
Anything it cannot read or decide is an error (exit 1), never a figure.

    trip         latch_trip.sp: the latch's trip point on a rising and a falling ramp
    latch_noise  latch_noise.sp: the latch's input-referred noise per decision (estimate)
    amp_noise    amp_noise.sp: the amplifier's input-referred noise per decision (estimate)

    python3 sweeps/yield_post.py MODE [DIR]      DIR defaults to $SIGNOFF_DIR
"""
import math
import os
import sys

import numpy as np

# one decision of trim_sar at 2 MHz: eq falls, the amplifier integrates open loop for one
# clock period, lclk rises (rtl/trim_sar.sv R5; model/yield_tb.sv measures it, and
# sweeps/yield.py holds it to this figure)
T_DECISION = 500e-9
# below this, noise is taken as independent from one decision to the next all the same
# (slower noise acts as a drifting offset; counting it per decision errs high)
F_LOW = 1e3


class PostError(Exception):
    pass


def read_table(path):
    """A wrdata file (wr_singlescale, wr_vecnames): {name: array}. A complex scale (ac, noise)
    is written as two columns under one name; the real part is kept."""
    if not os.path.isfile(path):
        raise PostError(f"missing data file {path}")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 2:
        raise PostError(f"{path}: no data rows")
    names = lines[0]
    rows = lines[1:]
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise PostError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PostError(f"{path}: a field is not a number")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: nan or inf in the data")
    if width == len(names):
        cols = {n: data[:, k] for k, n in enumerate(names)}
    elif width == 2 * len(names):      # every vector complex: real, imaginary
        cols = {n: data[:, 2 * k] for k, n in enumerate(names)}
    elif width == len(names) + 1:      # complex scale, real vectors
        cols = {names[0]: data[:, 0], **{n: data[:, k + 1] for k, n in enumerate(names[1:], 1)}}
    else:
        raise PostError(f"{path}: {width} columns for {len(names)} names")
    return cols


def col(tab, name, path):
    if name not in tab:
        raise PostError(f"{path}: no column {name!r} (has {', '.join(tab)})")
    return tab[name]


def rises(t, y, level):
    """Times where y crosses level upward, interpolated."""
    k = np.where((y[:-1] < level) & (y[1:] >= level))[0]
    return t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])


def trip(d):
    p = os.path.join(d, "trip.dat")
    tab = read_table(p)
    t, vid, clk, q = (col(tab, n, p) for n in ("time", "vid", "vclk", "vq"))
    vdd = float(np.max(clk))
    if vdd < 0.9:
        raise PostError(f"{p}: the clock never reaches a logic high ({vdd:.3g} V)")
    edges = rises(t, clk, vdd / 2)
    if len(edges) < 10:
        raise PostError(f"{p}: {len(edges)} clock rises")
    period = float(np.median(np.diff(edges)))
    # a decision: vid at the clock's rise, q read just before the next rise
    edges = edges[edges + 0.9 * period <= t[-1]]
    v = np.interp(edges, t, vid)
    qv = np.interp(edges + 0.9 * period, t, q)
    if np.any((qv > 0.2 * vdd) & (qv < 0.8 * vdd)):
        raise PostError(f"{p}: q is not at a logic level before a clock rise")
    qb = qv > vdd / 2
    top = int(np.argmax(v))
    figs = {}
    for name, idx, want in (("up", np.arange(0, top + 1), (False, True)),
                            ("dn", np.arange(top, len(v)), (True, False))):
        seq, vs = qb[idx], v[idx]
        if len(seq) < 10:
            raise PostError(f"{p}: the {name} ramp has {len(seq)} decisions")
        flips = np.where(seq[1:] != seq[:-1])[0]
        if seq[0] != want[0] or seq[-1] != want[1]:
            raise PostError(f"{p}: the {name} ramp ({vs[0] * 1e3:.2f} to {vs[-1] * 1e3:.2f} mV) "
                            "does not cross the trip point")
        if len(flips) != 1:
            raise PostError(f"{p}: the {name} ramp flips {len(flips)} times, once is expected")
        k = flips[0]
        figs[f"trip_{name}_mv"] = (vs[k] + vs[k + 1]) / 2 * 1e3
        figs[f"step_{name}_mv"] = abs(vs[k + 1] - vs[k]) * 1e3
    tr = (figs["trip_up_mv"] + figs["trip_dn_mv"]) / 2
    return {"trip_mv": tr, "latch_offset_mv": -tr,
            "hysteresis_mv": figs["trip_up_mv"] - figs["trip_dn_mv"],
            "decisions": float(len(v)), **figs}


def weighted_rms(f, s_v, t_int, f_low=F_LOW):
    """sqrt of the integral of s_v(f) sinc^2(pi f t_int) df from f_low: the rms of an input
    noise of one-sided density s_v (V^2/Hz) seen through an integrator over t_int. s_v is
    interpolated log-log; above the last frequency its last value is taken as white."""
    lf, ls = np.log(f), np.log(s_v)
    sv = lambda x: np.exp(np.interp(np.log(x), lf, ls))
    f_hi = min(f[-1], 50.0 / t_int)
    f_mid = min(0.01 / t_int, f_hi)
    total = 0.0
    if f_mid > f_low:
        x = np.logspace(math.log10(f_low), math.log10(f_mid), 4000)
        total += np.trapezoid(sv(x) * np.sinc(x * t_int) ** 2, x)
    if f_hi > max(f_mid, f_low):
        x = np.linspace(max(f_mid, f_low), f_hi, 400001)
        total += np.trapezoid(sv(x) * np.sinc(x * t_int) ** 2, x)
    # the tail past f_hi: sinc^2 averages to 1 / (2 (pi f t)^2)
    total += sv(f_hi) / (2 * math.pi ** 2 * t_int ** 2 * f_hi)
    return math.sqrt(total)


def referred_density(d, ac_file, noise_file):
    pa, pn = os.path.join(d, ac_file), os.path.join(d, noise_file)
    ac, nz = read_table(pa), read_table(pn)
    f, g = col(ac, "frequency", pa), col(ac, "gain", pa)
    fn, on = col(nz, "frequency", pn), col(nz, "onoise", pn)
    if len(f) != len(fn) or np.max(np.abs(f - fn) / f) > 1e-6:
        raise PostError(f"{pa} and {pn}: the frequencies differ")
    if np.any(g <= 0) or np.any(on <= 0):
        raise PostError(f"{pa}, {pn}: a gain or noise figure is not positive")
    return f, (on / g) ** 2


def latch_noise(d):
    p = os.path.join(d, "lt_tran.dat")
    tab = read_table(p)
    t, clk, an, ap = (col(tab, n, p) for n in ("time", "vclk", "van", "vap"))
    vdd = float(np.max(clk))
    edges = rises(t, clk, vdd / 2)
    if len(edges) < 2:
        raise PostError(f"{p}: {len(edges)} clock rises, 2 or more are expected")
    ends = []
    for e in edges[:-1]:
        m = (an + ap) / 2
        after = np.where((t > e) & (m < 0.9 * vdd))[0]
        if len(after) == 0 or t[after[0]] > e + 100e-9:
            raise PostError(f"{p}: an and ap do not fall after the clock rise at {e * 1e9:.1f} ns")
        j = after[0]
        tc = t[j - 1] + (0.9 * vdd - m[j - 1]) / (m[j] - m[j - 1]) * (t[j] - t[j - 1])
        ends.append(tc - e)
    t_int = float(np.median(ends))
    if not 10e-12 < t_int < 20e-9:
        raise PostError(f"{p}: integration time {t_int * 1e9:.3g} ns is implausible")
    f, s = referred_density(d, "lt_ac.dat", "lt_noise.dat")
    vn = weighted_rms(f, s, t_int, f_low=f[0])
    white = math.sqrt(float(np.exp(np.interp(np.log(100e6), np.log(f), np.log(s)))))
    return {"t_int_ns": t_int * 1e9, "vn_white_nv": white * 1e9,
            "vn_latch_uv": vn * 1e6}


def amp_noise(d):
    p = os.path.join(d, "an_op.dat")
    op = read_table(p)
    vod = float(col(op, "vodc", p)[0])
    if abs(vod) > 0.05:
        raise PostError(f"{p}: the open-loop outputs sit {vod * 1e3:.3g} mV apart, "
                        "off the linear point")
    f, s = referred_density(d, "an_ac.dat", "an_noise.dat")
    dens = lambda fx: math.sqrt(float(np.exp(np.interp(np.log(fx), np.log(f), np.log(s)))))
    vn = weighted_rms(f, s, T_DECISION)
    # the white part alone: the density at 1 MHz over the integrator's bandwidth 1 / (2 T)
    vn_w = dens(1e6) / math.sqrt(2 * T_DECISION)
    return {"vod_dc_mv": vod * 1e3, "vn_1khz_nv": dens(1e3) * 1e9,
            "vn_100khz_nv": dens(1e5) * 1e9, "vn_1mhz_nv": dens(1e6) * 1e9,
            "vn_amp_uv": vn * 1e6, "vn_amp_white_uv": vn_w * 1e6,
            "t_decision_ns": T_DECISION * 1e9}


MODES = {"trip": trip, "latch_noise": latch_noise, "amp_noise": amp_noise}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in MODES:
        print(f"usage: yield_post.py {{{'|'.join(MODES)}}} [DIR]", file=sys.stderr)
        return 2
    d = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("yield_post.py: no DIR and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figs = MODES[argv[1]](d)
    except PostError as e:
        print(f"yield_post.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
