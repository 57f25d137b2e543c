#!/usr/bin/env python3
"""Figures of PeggedOffsetOTA's benches, from the data files the decks write.

Each deck simulates and writes its vectors with ngspice `wrdata` (one x column, a header of
names); this program reads them and prints the bench's figures as "name = value", in the
row's unit. It measures the whole circuit's benches (tests/test_measure.py holds it to known
answers); the drift command and the drawn blocks' own bench programs (benches/drift.py, dac_step.py,
ref_vr.py, latch_time.py) are measurement code too, each with its own tests. Anything it
cannot read or decide is an error (exit 1), never a figure.

    python3 benches/measure.py BENCH [DIR]      DIR defaults to $SIGNOFF_DIR, else "."
"""
import cmath
import math
import os
import sys


class MeasureError(Exception):
    """A file, column or event that the measurement needs is missing or garbled."""


# ---------------------------------------------------------------- reading

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a header of names,
    then rows of numbers. Returns {name: [float, ...]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header of vector names")
    except ValueError:
        pass
    cols = {n: [] for n in names}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{k}: {len(row)} fields, header has {len(names)}")
        for n, v in zip(names, row):
            try:
                x = float(v)
            except ValueError:
                raise MeasureError(f"{path}:{k}: not a number: {v!r}")
            if math.isnan(x) or math.isinf(x):
                raise MeasureError(f"{path}:{k}: {n} is {v}")
            cols[n].append(x)
    return cols


def column(table, name, path="data"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name!r} (has {', '.join(table)})")
    return table[name]


# ---------------------------------------------------------------- helpers

def crossings(t, y, level, direction):
    """Times where y crosses level, linearly interpolated; direction +1 rising, -1 falling."""
    out = []
    for i in range(1, len(y)):
        a, b = y[i - 1] - level, y[i] - level
        if direction > 0 and a < 0 <= b or direction < 0 and a > 0 >= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def value_at(t, y, tx):
    """y at time tx, linearly interpolated; tx must lie inside t."""
    if not t[0] <= tx <= t[-1]:
        raise MeasureError(f"time {tx:g} outside the record {t[0]:g}..{t[-1]:g}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def mean_over(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the samples inside)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} outside the record {t[0]:g}..{t[-1]:g}")
    pts = [(t0, value_at(t, y, t0))]
    pts += [(ti, yi) for ti, yi in zip(t, y) if t0 < ti < t1]
    pts.append((t1, value_at(t, y, t1)))
    area = sum((pts[i][0] - pts[i - 1][0]) * (pts[i][1] + pts[i - 1][1]) / 2
               for i in range(1, len(pts)))
    return area / (t1 - t0)


def unity_crossing(f, mag):
    """First frequency where mag falls through 1, interpolated in log-log; its index."""
    for i in range(1, len(f)):
        if mag[i - 1] >= 1.0 > mag[i]:
            a, b = math.log10(mag[i - 1]), math.log10(mag[i])
            x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
            return 10 ** (x0 + (x1 - x0) * a / (a - b)), i
    raise MeasureError("the magnitude never falls through 1")


# ---------------------------------------------------------------- benches

def core_ac(d):
    """The core alone (`core_ac` bench of signoff/ota_core.toml): the same open-loop figures
    as `ac`, from core_ac.dat (frequency, hmag, hph)."""
    return open_loop(os.path.join(d, "core_ac.dat"))


def ac(d):
    """Open-loop differential gain at the lowest frequency, the unity-gain frequency, and the
    open-loop phase margin there (180 + phase, the phase taken from 0 at the lowest frequency):
    with one non-dominant pole fnd it is 90 - atan(UGB / fnd), 72 deg at fnd = 3 UGB.
    These are read from the source to the outputs (the rows). The non-dominant pole is read
    from the core's own transfer, outputs over gates (cmag, cph), so that the input pole of
    the 1 kOhm source against the switch and gate capacitance (imag, iph) is printed apart."""
    p = os.path.join(d, "ac.dat")
    figs = open_loop(p)
    tab = read_table(p)
    f = column(tab, "frequency", p)
    fu, fnd = nondominant_pole(f, column(tab, "cmag", p), column(tab, "cph", p))
    figs.update({"ugbw_core_mhz": fu / 1e6, "p2_mhz": fnd / 1e6, "p2_ratio": fnd / fu,
                 "f_in_mhz": phase_crossing(f, column(tab, "iph", p), -45.0) / 1e6})
    return figs


def phase_crossing(f, ph, level):
    """First frequency where a phase (deg, continuous, starting near 0) falls through level,
    interpolated in log frequency."""
    if abs(ph[0]) > 45.0:
        raise MeasureError(f"phase {ph[0]:.1f} deg at the lowest frequency, not near 0")
    for i in range(1, len(f)):
        if ph[i - 1] > level >= ph[i]:
            a, b = ph[i - 1] - level, ph[i] - level
            x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
            return 10 ** (x0 + (x1 - x0) * a / (a - b))
    raise MeasureError(f"the phase never falls through {level:g} deg")


def nondominant_pole(f, mag, ph):
    """Unity-gain frequency of a transfer and its non-dominant pole, read as the frequency where
    the phase reaches -135 deg: the dominant pole gives -90 deg there, so the rest of the
    transfer lags 45 deg, as one real pole does at its own frequency. With Rz's zero and the
    further poles of a real core, this is the pole that a single-pole model would need to
    give the same phase there (lower than the highest pole, higher than the lowest)."""
    fu, _ = unity_crossing(f, mag)
    return fu, phase_crossing(f, ph, -135.0)


def unwrap_deg(z):
    """Continuous phase (deg) of a list of complex values, from the first one's principal value."""
    out = [math.degrees(cmath.phase(z[0]))]
    for k in range(1, len(z)):
        a = math.degrees(cmath.phase(z[k]))
        out.append(a + 360.0 * round((out[-1] - a) / 360.0))
    return out


def open_loop(p):
    tab = read_table(p)
    f, mag, ph = column(tab, "frequency", p), column(tab, "hmag", p), column(tab, "hph", p)
    if mag[0] <= 1.0:
        raise MeasureError("ac: no gain at the lowest frequency")
    if abs(ph[0]) > 45.0:
        raise MeasureError(f"ac: phase {ph[0]:.1f} deg at the lowest frequency, not an amplifier in phase")
    fu, i = unity_crossing(f, mag)
    w = (math.log10(fu) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
    phu = ph[i - 1] + w * (ph[i] - ph[i - 1])
    return {"gain_db": 20 * math.log10(mag[0]), "ugbw_mhz": fu / 1e6,
            "pm_open_deg": 180.0 + phu}


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Return ratio from Tian's two injections (probe Vi from x to y, Ii into x; run 1 a
    voltage of 1, run 2 a current of 1). Positive real at low frequency for negative
    feedback."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_margin(f, T):
    """Crossover frequency (Hz) and phase margin (deg) of a return ratio T(f): the phase at
    the first fall of |T| through 1, taken as a lag in (-360, 0], plus 180. The distance of
    T from -1 there is what the margin measures; the phase below the crossing is not used,
    because a loop with an inner positive path (the CM loop in capacitive feedback, see
    doc/design-notes.md) need not start at 0 deg."""
    mag = [abs(x) for x in T]
    if mag[0] <= 1.0:
        raise MeasureError("loop: return ratio below 1 at the lowest frequency")
    fc, i = unity_crossing(f, mag)
    w = (math.log10(fc) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
    a, b = (math.degrees(cmath.phase(T[k])) for k in (i - 1, i))
    b = a + (b - a) - 360.0 * round((b - a) / 360.0)  # the short way between the two points
    phc = a + w * (b - a)
    lag = phc - 360.0 * math.ceil(phc / 360.0)  # into (-360, 0]
    return fc, 180.0 + lag


def loop_file(path):
    tab = read_table(path)
    g = lambda n: column(tab, n, path)
    f = g("frequency")
    T = [tian_loop_gain(complex(a, b), complex(c, e), complex(h, k), complex(m, n))
         for a, b, c, e, h, k, m, n in zip(g("vx1r"), g("vx1i"), g("ix1r"), g("ix1i"),
                                            g("vx2r"), g("vx2i"), g("ix2r"), g("ix2i"))]
    return phase_margin(f, T)


def loop(d):
    """Both margins, and the core's non-dominant pole against the DM loop's crossover: the pole
    is read from the core's own transfer, outputs over gates (hcr, hci: real and imaginary
    parts, from the DM run with the voltage injection), as it is loaded in this feedback."""
    p = os.path.join(d, "loop_dm.dat")
    fdm, pmdm = loop_file(p)
    fcm, pmcm = loop_file(os.path.join(d, "loop_cm.dat"))
    tab = read_table(p)
    f = column(tab, "frequency", p)
    h = [complex(a, b) for a, b in zip(column(tab, "hcr", p), column(tab, "hci", p))]
    _, fnd = nondominant_pole(f, [abs(x) for x in h], unwrap_deg(h))
    return {"pm_diff_deg": pmdm, "fc_diff_mhz": fdm / 1e6,
            "pm_cm_deg": pmcm, "fc_cm_mhz": fcm / 1e6,
            "p2_loop_mhz": fnd / 1e6, "p2_loop_ratio": fnd / fdm}


def settle_times(t, vin, vout, tol=1e-3, tail=20e-9):
    """0.1% settling time of vout after each edge of vin (from the edge's mid-level crossing
    to the last time vout lies outside tol x its step around its final value). The final
    value is the last sample before the next edge; vout must be flat to the band over its
    last `tail` seconds there, or the record is too short to tell."""
    lo, hi = min(vin), max(vin)
    if hi - lo <= 0:
        raise MeasureError("step: the input never steps")
    mid = (lo + hi) / 2
    edges = sorted(crossings(t, vin, mid, +1) + crossings(t, vin, mid, -1))
    if len(edges) < 2:
        raise MeasureError(f"step: {len(edges)} input edge(s), both directions are needed")
    out = []
    for k, te in enumerate(edges):
        tend = edges[k + 1] - 2e-9 if k + 1 < len(edges) else t[-1]
        v0 = value_at(t, vout, te - 2e-9)
        vf = value_at(t, vout, tend)
        step = vf - v0
        if abs(step) < 1e-3:
            raise MeasureError(f"step: no output step after the edge at {te:g} s")
        band = tol * abs(step)
        if abs(value_at(t, vout, tend - tail) - vf) > band:
            raise MeasureError(f"step: output still moving at {tend:g} s")
        last = te
        for ti, yi in zip(t, vout):
            if te <= ti <= tend and abs(yi - vf) > band:
                last = ti
        out.append(last - te)
    return out


def step(d):
    p = os.path.join(d, "step.dat")
    tab = read_table(p)
    ts = settle_times(column(tab, "time", p), column(tab, "vin", p), column(tab, "vout", p))
    return {"t_settle_ns": max(ts) * 1e9, "t_settle_rise_ns": ts[0] * 1e9,
            "t_settle_fall_ns": ts[1] * 1e9}


def cm_response(t, vin, vout, band=1e-3, tail=100e-9):
    """Settling of a common-mode response after each edge of the common-mode source vin.

    vout is V(outp)+V(outn). Its final value after an edge is the last sample before the next
    edge (2 ns before it) or the record's end; vout must lie within band/4 of it over the last
    `tail` seconds there, or the record is too short to tell. Returns, per edge in time order,
    (settle time: from the edge's mid-level crossing to the last sample outside +-band of the
    final value; lobes: the number of excursions outside the band, counting one more each time
    the excursion's sign alternates, so a damped response gives 1-3 and a ringing one more;
    peak deviation from the final value)."""
    lo, hi = min(vin), max(vin)
    if hi - lo <= 0:
        raise MeasureError("cmstep: the source never steps")
    mid = (lo + hi) / 2
    edges = sorted(crossings(t, vin, mid, +1) + crossings(t, vin, mid, -1))
    if len(edges) < 2 or not crossings(t, vin, mid, +1) or not crossings(t, vin, mid, -1):
        raise MeasureError(f"cmstep: {len(edges)} source edge(s), both directions are needed")
    out = []
    for k, te in enumerate(edges):
        tend = edges[k + 1] - 2e-9 if k + 1 < len(edges) else t[-1]
        if tend - tail <= te:
            raise MeasureError(f"cmstep: record after the edge at {te:g} s is too short")
        vf = value_at(t, vout, tend)
        for ti, yi in zip(t, vout):
            if tend - tail <= ti <= tend and abs(yi - vf) > band / 4:
                raise MeasureError(f"cmstep: output CM still moving at {tend:g} s")
        last, lobes, sign, peak = te, 0, 0, 0.0
        for ti, yi in zip(t, vout):
            if not te <= ti <= tend:
                continue
            dev = yi - vf
            peak = max(peak, abs(dev))
            if abs(dev) > band:
                last = ti
                sg = 1 if dev > 0 else -1
                if sg != sign:
                    lobes += 1
                    sign = sg
        out.append((last - te, lobes, peak))
    return out


def cmstep(d):
    """Common-mode step in unity-gain capacitive feedback (benches/cmstep.sp): settling of
    V(outp)+V(outn) to 1 mV of its final value after each source edge, the worst of the two
    directions, the ringing lobes and the peak deviation."""
    p = os.path.join(d, "cmstep.dat")
    tab = read_table(p)
    r = cm_response(column(tab, "time", p), column(tab, "vin", p), column(tab, "vout", p))
    if len(r) != 2:
        raise MeasureError(f"cmstep: {len(r)} source edges, one up and one down are expected")
    return {"t_settle_cm_ns": max(x[0] for x in r) * 1e9,
            "t_settle_cm_rise_ns": r[0][0] * 1e9, "t_settle_cm_fall_ns": r[1][0] * 1e9,
            "cm_lobes": max(x[1] for x in r), "cm_peak_mv": max(x[2] for x in r) * 1e3}


def headroom(d):
    """Least saturation margin, Vds - Vdsat, over the devices the deck lists."""
    p = os.path.join(d, "headroom.dat")
    tab = read_table(p)
    devs = [n[4:] for n in tab if n.startswith("vds_")]
    if not devs:
        raise MeasureError("headroom: no vds_ columns")
    margins = {}
    for dev in devs:
        vds, vdsat = column(tab, "vds_" + dev, p)[0], column(tab, "vdsat_" + dev, p)[0]
        if vdsat <= 0:
            raise MeasureError(f"headroom: vdsat of {dev} is {vdsat}")
        margins[dev] = abs(vds) - abs(vdsat)
    worst = min(margins, key=margins.get)
    return {"sat_margin_mv": margins[worst] * 1e3}


def startup(d, tol=5e-3, final_window=0.2e-6, cm_tol=50e-3):
    """Time from the start of the supply ramp until both outputs stay within tol of their
    final values, which must lie within cm_tol of vcm."""
    p = os.path.join(d, "startup.dat")
    tab = read_table(p)
    t = column(tab, "time", p)
    vcm = column(tab, "vcm", p)[-1]
    last = 0.0
    for name in ("outp", "outn"):
        y = column(tab, name, p)
        fin = mean_over(t, y, t[-1] - final_window, t[-1])
        if abs(fin - vcm) > cm_tol:
            raise MeasureError(f"startup: {name} ends at {fin:.3f} V, not near vcm {vcm:.3f} V")
        for ti, yi in zip(t, y):
            if abs(yi - fin) > tol:
                last = max(last, ti)
    if last >= t[-1] - final_window:
        raise MeasureError("startup: not settled before the end of the record")
    return {"t_start_us": last * 1e6}


POWER_CODES = (("pos", "+31"), ("neg", "-31"), ("zero", "0"))


def power(d):
    """Mean supply power over the record at each code (benches/power.sp: one copy of the
    circuit on its own supply for each of +31, -31 and 0): vdd times the current that supply
    delivers. power_mw is the largest of the three, the code that draws most; each code's mean
    current is printed apart."""
    p = os.path.join(d, "power.dat")
    tab = read_table(p)
    t, v = column(tab, "time", p), column(tab, "vdd", p)
    figs, worst = {}, None
    for key, code in POWER_CODES:
        i = column(tab, "idd_" + key, p)
        pw = mean_over(t, [a * b for a, b in zip(v, i)], t[0], t[-1])
        if pw <= 0:
            raise MeasureError(f"power: {pw:g} W at code {code}, the supply delivers nothing")
        figs[f"idd_{key}_ua"] = mean_over(t, i, t[0], t[-1]) * 1e6
        worst = pw if worst is None else max(worst, pw)
    return {"power_mw": worst * 1e3, **figs}


def trim(d):
    """Signed shifts of the offset at codes +31 and -31 from code 0, and the range: the
    smaller of the two in the sign line's direction (negative if the sign is reversed)."""
    p = os.path.join(d, "trim.dat")
    tab = read_table(p)
    v0, vp, vn = (column(tab, n, p)[0] for n in ("vos0", "vosp", "vosn"))
    sp, sn = vp - v0, vn - v0
    return {"range_mv": min(sp, -sn) * 1e3, "shift_pos_mv": sp * 1e3,
            "shift_neg_mv": sn * 1e3, "lsb_mv": (sp - sn) / 62 * 1e3}


def interp_log(f, y, fx):
    """y at frequency fx, interpolated linearly in log f; fx must lie inside f."""
    if not f[0] <= fx <= f[-1]:
        raise MeasureError(f"frequency {fx:g} outside the sweep {f[0]:g}..{f[-1]:g}")
    for i in range(1, len(f)):
        if f[i] >= fx:
            w = (math.log10(fx) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
            return y[i - 1] + w * (y[i] - y[i - 1])
    return y[-1]


def model_ac(d, fraction=1.0 / 3.0, rs=1.0e3):
    """The model's small-signal parameters from the `ac` bench's record (ac.dat), read where the
    specified feedback (feedback factor near 1/3) crosses over, at `fraction` of the core's own
    unity-gain frequency fu:
      gbw   the dominant pole's gain-bandwidth product there, f |A(f)| of the core's own
            transfer (above fu Rz's zero lifts |A|, so fu itself overstates it)
      p2    the non-dominant pole, the -135 deg point of that transfer (as `ac` reads it)
      cin   the capacitance per input behind the 1 kOhm source, Im(Y) / (2 pi f) with
            Y = (1 - H) / (H rs) and H = V(gp-gn) / V(source) (imag, iph)
    and gain_db, the gain at the lowest frequency."""
    p = os.path.join(d, "ac.dat")
    tab = read_table(p)
    f = column(tab, "frequency", p)
    cmag, cph = column(tab, "cmag", p), column(tab, "cph", p)
    fu, fnd = nondominant_pole(f, cmag, cph)
    fx = fu * fraction
    gbw = fx * 10 ** interp_log(f, [math.log10(x) for x in cmag], fx)
    h = 10 ** interp_log(f, [math.log10(x) for x in column(tab, "imag", p)], fx) \
        * cmath.exp(1j * math.radians(interp_log(f, column(tab, "iph", p), fx)))
    cin = ((1 - h) / (h * rs)).imag / (2 * math.pi * fx)
    if cin <= 0:
        raise MeasureError(f"model_ac: input capacitance {cin:g} F is not positive")
    return {"gain_db": 20 * math.log10(column(tab, "hmag", p)[0]), "ugbw_core_mhz": fu / 1e6,
            "gbw_mhz": gbw / 1e6, "p2_mhz": fnd / 1e6, "cin_ff": cin * 1e15}


def slew(d, lo_frac=0.2, hi_frac=0.8, tail=100e-9):
    """The model's slew rate and output swing, from the open-loop overdrive run (model/slew.sp,
    slew.dat: time, vin, vout). Each source edge after the first swings the output from one
    limit to the other: the slew rate is the mean slope between lo_frac and hi_frac of that
    swing (V/us, the slower of the rising and falling swings is `slew_vpus`); the limits are the
    output's plateaus before each edge, which must be flat over `tail` (or the record is too
    short to tell)."""
    p = os.path.join(d, "slew.dat")
    tab = read_table(p)
    t, vin, vout = (column(tab, n, p) for n in ("time", "vin", "vout"))
    lo, hi = min(vin), max(vin)
    if hi - lo <= 0:
        raise MeasureError("slew: the input never steps")
    edges = sorted(crossings(t, vin, (lo + hi) / 2, +1) + crossings(t, vin, (lo + hi) / 2, -1))
    if len(edges) < 3:
        raise MeasureError(f"slew: {len(edges)} input edge(s), three are needed")
    plateaus = []
    for k, te in enumerate(edges[1:], start=1):
        tend = edges[k + 1] - 2e-9 if k + 1 < len(edges) else t[-1]
        v0 = value_at(t, vout, te - 2e-9)
        if abs(value_at(t, vout, te - 2e-9 - tail) - v0) > 1e-3 * abs(v0) + 1e-4:
            raise MeasureError(f"slew: output not at its limit before the edge at {te:g} s")
        vf = value_at(t, vout, tend)
        if abs(value_at(t, vout, tend - tail) - vf) > 1e-3 * abs(vf) + 1e-4:
            raise MeasureError(f"slew: output not at its limit at {tend:g} s")
        plateaus.append((te, v0, vf))
    rates = {}
    for te, v0, vf in plateaus:
        if abs(vf - v0) < 0.2:
            raise MeasureError(f"slew: the output swings only {abs(vf - v0):.3g} V after {te:g} s")
        direction = 1 if vf > v0 else -1
        a = [x for x in crossings(t, vout, v0 + lo_frac * (vf - v0), direction) if x > te]
        b = [x for x in crossings(t, vout, v0 + hi_frac * (vf - v0), direction) if x > te]
        if not a or not b or b[0] <= a[0]:
            raise MeasureError(f"slew: no clean swing after the edge at {te:g} s")
        rates["rise" if direction > 0 else "fall"] = (hi_frac - lo_frac) * abs(vf - v0) / (b[0] - a[0])
    if set(rates) != {"rise", "fall"}:
        raise MeasureError("slew: a rising and a falling swing are both needed")
    levels = [v for _, v0, vf in plateaus for v in (v0, vf)]
    return {"slew_vpus": min(rates.values()) / 1e6, "slew_rise_vpus": rates["rise"] / 1e6,
            "slew_fall_vpus": rates["fall"] / 1e6, "vod_max": max(levels), "vod_min": min(levels)}


def settle_error(t_model, t_core):
    """Worst relative difference (%) of the model's settling times from the core's, edge by
    edge (lists in the same edge order)."""
    if len(t_model) != len(t_core) or not t_core:
        raise MeasureError("settle_error: the model and the core have different edges")
    if min(t_core) <= 0:
        raise MeasureError("settle_error: a core settling time is not positive")
    return max(abs(a - b) / b for a, b in zip(t_model, t_core)) * 100.0


def cal(d, window=200e-9, residue_delay=20e-9, guard=20e-9):
    """The whole calibration, from one transient.

    offset before: mean of V(inp)-V(inn) over the last `window` of the bench loop's closed
    interval before pg rises, ending `guard` before the loop opens; offset after: the same over the closed interval after done.
    t_done: done's rise less pg's rise (mid-supply crossings). eq_step: V(outp)-V(outn) as
    each eq falls before done (what the equaliser leaves, R6); eq_out20: the same
    `residue_delay` later, which adds each decision's own ramp, 2 pi GBW Vres t.
    Code: the trim bits at the end."""
    p = os.path.join(d, "cal.dat")
    tab = read_table(p)
    g = lambda n: column(tab, n, p)
    t, vid, vod = g("time"), g("vid"), g("vod")
    half = max(g("vdd")) / 2
    pg_r = crossings(t, g("pg"), half, +1)
    done_r = crossings(t, g("done"), half, +1)
    if len(pg_r) != 1:
        raise MeasureError(f"cal: pg rises {len(pg_r)} times, once is expected")
    if not done_r or done_r[0] < pg_r[0]:
        raise MeasureError("cal: done never rises after pg")
    tpg, tdone = pg_r[0], done_r[0]
    lc = g("loopc")
    l_up, l_dn = crossings(t, lc, half, +1), crossings(t, lc, half, -1)
    if lc[0] > half:
        l_up = [t[0]] + l_up
    closed = []  # intervals where the bench loop is closed
    for a in l_up:
        ends = [b for b in l_dn if b > a]
        closed.append((a, ends[0] if ends else t[-1]))
    before = [iv for iv in closed if iv[1] <= tpg]
    after = [iv for iv in closed if iv[0] >= tdone]
    if not before or not after:
        raise MeasureError("cal: the bench loop is not closed both before pg and after done")
    b, a = before[-1], after[-1]
    for iv in (b, a):
        if iv[1] - iv[0] < 2 * window:
            raise MeasureError("cal: a closed-loop interval is too short to read the offset")
    vb = mean_over(t, vid, b[1] - guard - window, b[1] - guard)
    va = mean_over(t, vid, a[1] - guard - window, a[1] - guard)
    rel = [x for x in crossings(t, g("eqg"), half, -1) if tpg < x < tdone]
    if not rel:
        raise MeasureError("cal: no eq release between pg and done")
    step = [abs(value_at(t, vod, x)) for x in rel]
    res = [abs(value_at(t, vod, x + residue_delay)) for x in rel]
    bits = [1 if value_at(t, g(f"t{k}"), tdone + 0.9 * (a[1] - tdone)) > half else 0
            for k in range(6)]
    mag = sum(bits[k] << k for k in range(5))
    return {"offset_before_mv": abs(vb) * 1e3, "offset_before_sign": 1 if vb >= 0 else -1,
            "offset_after_mv": abs(va) * 1e3, "offset_after_sign": 1 if va >= 0 else -1,
            "t_done_us": (tdone - tpg) * 1e6, "decisions": len(rel),
            "eq_step_mv": max(step) * 1e3, "eq_out20_mv": max(res) * 1e3,
            "code_mag": mag, "code_sign": 1 if bits[5] else -1}


# ---------------------------------------------------------------- converter (stage 6B)
# benches/converter.sp: the IP as the integrator of a first-order fully differential
# switched-capacitor delta-sigma modulator, the background trim running in its reset windows.

CONV_CS_OVER_CI = 0.5      # benches/converter.sp: Cs one cap_cmim unit, Ci two of the same unit
CONV_BG_K = 4              # rtl/trim_sar.sv BG_K: consecutive votes of one edge that move the code
CONV_LSB_NOM = 0.46e-3     # the trim's LSB (V), used only when the code did not move after the step
CONV_DECISION_ERR = 0.05e-3  # V: a background decision's error, 45 uV at 3 sigma (ss_hot, the
                           # latch's offset over the integration gain, rtl/trim_sar.sv), rounded up
CONV_CODE_DIR = 1          # a code one higher moves the pins' offset V(inp)-V(inn) up one LSB
CONV_READ_AFTER = 215e-9   # the integrator read this long after each phase 2 opens (the gate
                           # line's mid fall): in the next phase 1, its opening charge included
CONV_BIT_BEFORE = 2e-9     # the bit and vref read this long before phase 2 opens
CONV_CODE_AFTER = 100e-9   # the trim pins read this long after bgbusy falls


def conv_code(tab, t, tx, half, path):
    """The signed trim code on the pins at tx: trim5 the sign (1: positive), t4..t0 magnitude."""
    bits = [1 if value_at(t, column(tab, f"t{k}", path), tx) > half else 0 for k in range(6)]
    mag = sum(bits[k] << k for k in range(5))
    return mag if bits[5] else -mag


def conv_residue(vod, vid, u, vref, r=CONV_CS_OVER_CI):
    """One conversion's readings after each of its integrating phases (1..N in time order):
    V(outp)-V(outn) vod and the pins' V(inp)-V(inn) vid, read once the phase has opened; the bit
    u the phase used (+1: it took -vref at the input, -1: +vref) and vref.

    Each phase k moves vod by r (-u_k vref_k - vin - vid_k - e_k), with the input vin = 0 and
    e_k the charge the summing nodes gain apart from Cs (leakage, switch charge), over Cs: so
    over phases a+1..b the loop balanced, per period,
        bal = -(sum u_k vref_k + (vod_b - vod_a) / r) / (b - a) = mean(vid_k + e_k).
    a is the reading after the first or second phase (the reset's release and the first period
    left out), b the last or the one before it; of these, the pair whose bits between sum to zero
    (the references cancel, so Cs/Ci's mismatch multiplies only the small residue), then the
    longest, then the earliest. The IP's finite gain makes vid follow vod (vid = zero + vod/A,
    fitted over the readings a..b, where the idle pattern puts vod at two levels Cs/Ci Vref
    apart): bal less that part, mean(vod)/A, is the input error at zero output (offset0).
    Returns bal, offset0, sum (mean vid), zero (the pins' offset at zero output), gain (A), a, b."""
    n = len(vod)
    if n < 4 or not len(vid) == len(u) == len(vref) == n:
        raise MeasureError(f"converter: a conversion has {n} integrating phases, 4 or more needed")
    pairs = [(a, b) for a in (0, 1) for b in (n - 2, n - 1) if b - a >= 2]
    a, b = min(pairs, key=lambda p: (abs(sum(u[p[0] + 1:p[1] + 1])), -(p[1] - p[0]), p[0]))
    k = range(a + 1, b + 1)
    bal = -(sum(u[i] * vref[i] for i in k) + (vod[b] - vod[a]) / r) / (b - a)
    xs, ys = vod[a:b + 1], vid[a:b + 1]
    if max(xs) - min(xs) < 0.25 * r * min(vref):
        raise MeasureError("converter: the integrator's output did not move: no modulator pattern")
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - mx) * (y - my) for x, y in zip(xs, ys))
             / sum((x - mx) ** 2 for x in xs))
    if slope <= 0:
        raise MeasureError("converter: the pins' voltage moves against the output (no gain)")
    zero = my - slope * mx
    mean_vod = sum(vod[i] for i in k) / len(k)
    return {"bal": bal, "offset0": bal - slope * mean_vod, "sum": sum(vid[i] for i in k) / len(k),
            "zero": zero, "gain": 1.0 / slope, "a": a, "b": b}


def converter(d):
    """The converter bench's figures, from converter.dat (benches/converter.sp says how it runs).

    Conversions: the integrating phases between two reset intervals (rst high); each phase's
    integrator read CONV_READ_AFTER after its gate line falls (still before the reset closes),
    its bit and vref CONV_BIT_BEFORE before. Windows: bgbusy's pulses after done; the code
    read CONV_CODE_AFTER after each falls, and before the first. The step: the column vstep
    (the source's own voltage, in series with the core's gp, so the pins' offset moves by
    -vstep); conversions wholly before it are 'pre', wholly after it 'post'.

    offset_mv: the input the last conversion balanced per period (bal, conv_residue), the
    converter-seen offset, magnitude, sign apart; offset_zero_mv: the same less the IP's finite
    gain's share (its input error at zero output); offset_sum_mv: its mean V(inp)-V(inn);
    offset_ip_mv: the pins' offset at zero output (the IP's own: no charge of the summing nodes,
    no finite gain); offset_pre_mv, offset_ip_pre_mv: the same of the last conversion before the
    step, printed only when the record has one (benches/converter.sp applies the step right after
    done: its only conversion follows the tracking); gain_db: the IP's gain in use, read in the
    last conversion.
    lsb_mv: (zero_post - zero_pre + vstep) / (code_post - code_pre), the run's own LSB, or
    CONV_LSB_NOM when the code did not move or no conversion precedes the step.
    wrong_steps: before the step, every LSB the code moved, unless a one-LSB move that lowers the
    magnitude of the last reading before it (offset_ip at the code it left), which lay within
    CONV_DECISION_ERR of the band's edge (lsb/2); after the step, every LSB that a window moved
    the code away from its final value; and, when the last reading's offset_ip is beyond
    lsb/2 + CONV_DECISION_ERR, the LSBs between the final code and the nearest.
    track_windows: windows after the step until the code took its final value (0: no move);
    track_ok: 1 when the final code is the nearest, no step went away from it, and track_windows
    is within (2K - 1) n for n LSB moved (K = CONV_BG_K; rtl/trim_sar.sv: a walk of n LSB takes
    K n windows, one more when the first window tests the other edge)."""
    p = os.path.join(d, "converter.dat")
    tab = read_table(p)
    g = lambda n: column(tab, n, p)
    t = g("time")
    half = max(g("vdd")) / 2
    vod, vid, vsc, vcm = g("vod"), g("vid"), g("vsc"), g("vcm")
    done_r = crossings(t, g("done"), half, +1)
    if not done_r:
        raise MeasureError("converter: done never rises")
    tdone = done_r[0]

    # the step
    vstep = g("vstep")
    vs = vstep[-1]
    if abs(vs) < 1e-6:
        raise MeasureError("converter: no offset step in vstep")
    ts = crossings(t, vstep, vs / 2, +1 if vs > 0 else -1)
    if len(ts) != 1:
        raise MeasureError(f"converter: the step crosses its half {len(ts)} times, once expected")
    tstep = ts[0]

    # conversions: the phase-2 ends inside each interval where rst is low
    rst = g("rst")
    r_dn, r_up = crossings(t, rst, half, -1), crossings(t, rst, half, +1)
    ends = crossings(t, g("ph2"), half, -1)
    convs = []
    for x in r_dn:
        stop = min([y for y in r_up if y > x], default=t[-1])
        e = [y for y in ends if x < y < stop]
        if not e:
            raise MeasureError(f"converter: no integrating phase after the release at {x:g}")
        ph = [y + CONV_READ_AFTER for y in e]
        if ph[-1] >= stop:
            raise MeasureError(f"converter: the reset closes before the reading at {ph[-1]:g}")
        bt = [y - CONV_BIT_BEFORE for y in e]
        res = conv_residue([value_at(t, vod, y) for y in ph], [value_at(t, vid, y) for y in ph],
                           [1 if value_at(t, g("bit"), y) > half else -1 for y in bt],
                           [value_at(t, g("vref"), y) for y in bt])
        res.update(t0=e[0], t1=ph[-1], code=conv_code(tab, t, e[0], half, p),
                   cm=max(abs(value_at(t, vsc, y) - value_at(t, vcm, y)) for y in ph))
        convs.append(res)
    if len(ends) != sum(1 for x in ends if any(c["t0"] <= x < c["t1"] for c in convs)):
        raise MeasureError("converter: an integrating phase outside the conversions")
    pre = [c for c in convs if c["t1"] < tstep]
    post = [c for c in convs if c["t0"] > tstep]
    if not post or convs[-1] is not post[-1]:
        raise MeasureError("converter: a conversion after the step, the record's last, is needed")

    # windows and the code after each
    bb = g("bgbusy")
    w_up = [x for x in crossings(t, bb, half, +1) if x > tdone]
    w_dn = crossings(t, bb, half, -1)
    if not w_up:
        raise MeasureError("converter: no background window after done")
    falls = []
    for x in w_up:
        f = [y for y in w_dn if y > x]
        if not f or f[0] + CONV_CODE_AFTER > t[-1]:
            raise MeasureError(f"converter: the window at {x:g} has no end in the record")
        falls.append(f[0])
    codes = [conv_code(tab, t, w_up[0] - 20e-9, half, p)]
    codes += [conv_code(tab, t, y + CONV_CODE_AFTER, half, p) for y in falls]
    if post[-1]["t0"] < falls[-1]:
        raise MeasureError("converter: the last conversion does not follow the last window")
    n_pre = sum(1 for x in w_up if x < tstep)
    if n_pre == len(w_up):
        raise MeasureError("converter: no background window after the step")

    last = post[-1]
    before = pre[-1] if pre else None
    c_pre, c_post = (before["code"] if before else codes[n_pre]), last["code"]
    if before is not None and c_post != c_pre:
        lsb = (last["zero"] - before["zero"] + vs) / (CONV_CODE_DIR * (c_post - c_pre))
        if lsb <= 0:
            raise MeasureError("converter: the code and the pins' offset moved inconsistently")
    else:
        lsb = CONV_LSB_NOM
    err = CONV_DECISION_ERR

    wrong = 0
    for i in range(1, n_pre + 1):                    # windows before the step
        dc = codes[i] - codes[i - 1]
        if dc == 0:
            continue
        seen = [c for c in convs if c["t1"] < w_up[i - 1] and c["code"] == codes[i - 1]]
        z = seen[-1]["zero"] if seen else 0.0
        excused = (abs(dc) == 1 and seen and abs(z) >= lsb / 2 - err
                   and CONV_CODE_DIR * dc * z < 0)
        if not excused:
            wrong += abs(dc)
    cf = codes[-1]
    wrong_post = sum(max(0, abs(codes[i] - cf) - abs(codes[i - 1] - cf))
                     for i in range(n_pre + 1, len(codes)))
    miss = 0
    if abs(last["zero"]) > lsb / 2 + err:
        miss = max(1, round(abs(last["zero"]) / lsb))
    wrong += wrong_post + miss
    changes = [i - n_pre for i in range(n_pre + 1, len(codes)) if codes[i] != codes[i - 1]]
    track = changes[-1] if changes else 0
    moved = abs(cf - codes[n_pre])
    track_ok = int(miss == 0 and wrong_post == 0 and moved >= 1
                   and track <= (2 * CONV_BG_K - 1) * moved)

    sg = lambda x: 1 if x >= 0 else -1
    return {"offset_mv": abs(last["bal"]) * 1e3, "offset_sign": sg(last["bal"]),
            "offset_zero_mv": abs(last["offset0"]) * 1e3, "offset_zero_sign": sg(last["offset0"]),
            "offset_sum_mv": abs(last["sum"]) * 1e3, "offset_sum_sign": sg(last["sum"]),
            "offset_ip_mv": abs(last["zero"]) * 1e3, "offset_ip_sign": sg(last["zero"]),
            **({"offset_pre_mv": abs(before["bal"]) * 1e3, "offset_pre_sign": sg(before["bal"]),
                "offset_ip_pre_mv": abs(before["zero"]) * 1e3,
                "offset_ip_pre_sign": sg(before["zero"])} if before else {}),
            "gain_db": 20 * math.log10(last["gain"]), "lsb_mv": lsb * 1e3,
            "step_mv": abs(vs) * 1e3,
            "wrong_steps": wrong, "track_windows": track, "track_ok": track_ok,
            "windows_after_step": len(w_up) - n_pre,
            "code_pre_mag": abs(c_pre), "code_pre_sign": sg(c_pre),
            "code_post_mag": abs(c_post), "code_post_sign": sg(c_post),
            "sum_cm_mv": max(c["cm"] for c in convs) * 1e3}


# ---------------------------------------------------------------- the datasheet's views
# Reported figures (no limit): noise (benches/noise.sp), rejection (benches/rejection.sp),
# swing (benches/swing.sp); tested in tests/test_views.py.

def interp_loglog(f, y, fx):
    """y at frequency fx, interpolated linearly in log f and log y (y > 0); fx inside f."""
    if not f[0] <= fx <= f[-1]:
        raise MeasureError(f"frequency {fx:g} outside the sweep {f[0]:g}..{f[-1]:g}")
    if min(y) <= 0:
        raise MeasureError("a magnitude is not positive")
    return 10 ** interp_log(f, [math.log10(v) for v in y], fx)


def band_power(f, s, f1, f2):
    """Integral of a one-sided density s (V^2/Hz) from f1 to f2, with s taken as a power law
    between samples (exact for white and 1/f pieces, whatever the spacing)."""
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError("frequencies are not increasing")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise MeasureError(f"band {f1:g}..{f2:g} Hz outside the sweep {f[0]:g}..{f[-1]:g}")
    pts = [(f1, interp_loglog(f, s, f1))]
    pts += [(a, b) for a, b in zip(f, s) if f1 < a < f2]
    pts.append((f2, interp_loglog(f, s, f2)))
    total = 0.0
    for (fa, sa), (fb, sb) in zip(pts, pts[1:]):
        r = fb / fa
        k = math.log(sb / sa) / math.log(r)  # s = sa (f / fa)^k on this piece
        if abs(k + 1.0) < 1e-9:
            total += sa * fa * math.log(r)
        else:
            total += sa * fa * (r ** (k + 1.0) - 1.0) / (k + 1.0)
    return total


def noise(d, f_low=1.0):
    """Input-referred noise of the open amplifier (an estimate from .noise): the output noise
    onoise (V/rtHz, noise_out.dat) over the gain from the source, hmag (noise_ac.dat), at the
    same frequencies. Densities at 1 kHz and 1 MHz (nV/rtHz), and the rms integrated from
    f_low (1 Hz) to the unity-gain frequency of hmag (uV)."""
    pa, pn = os.path.join(d, "noise_ac.dat"), os.path.join(d, "noise_out.dat")
    ta, tn = read_table(pa), read_table(pn)
    f, g = column(ta, "frequency", pa), column(ta, "hmag", pa)
    fn, on = column(tn, "frequency", pn), column(tn, "onoise", pn)
    if len(f) != len(fn) or any(abs(a - b) > 1e-6 * a for a, b in zip(f, fn)):
        raise MeasureError(f"noise: the frequencies of {pa} and {pn} differ")
    if min(g) <= 0 or min(on) <= 0:
        raise MeasureError("noise: a gain or a noise density is not positive")
    if g[0] <= 1.0:
        raise MeasureError("noise: no gain at the lowest frequency")
    if f[0] > f_low:
        raise MeasureError(f"noise: the sweep starts at {f[0]:g} Hz, above {f_low:g} Hz")
    fu, _ = unity_crossing(f, g)
    s = [(o / a) ** 2 for o, a in zip(on, g)]
    return {"vn_1khz_nv": math.sqrt(interp_loglog(f, s, 1e3)) * 1e9,
            "vn_1mhz_nv": math.sqrt(interp_loglog(f, s, 1e6)) * 1e9,
            "vn_1hz_ugb_uv": math.sqrt(band_power(f, s, f_low, fu)) * 1e6,
            "ugbw_mhz": fu / 1e6}


def rejection(d, f_hf=1e6, f_dc_max=10.0):
    """PSRR and CMRR (dB) from rejection.dat (frequency, adm, asup, acm: the differential
    output per volt of differential input, of vdd and of input common mode): 20 log10 of adm
    over asup and over acm, at the lowest frequency (the DC figure; it must lie at or below
    f_dc_max) and at f_hf. A path of zero is no figure (infinite rejection): an error."""
    p = os.path.join(d, "rejection.dat")
    tab = read_table(p)
    f = column(tab, "frequency", p)
    adm, asup, acm = (column(tab, n, p) for n in ("adm", "asup", "acm"))
    if f[0] > f_dc_max:
        raise MeasureError(f"rejection: the sweep starts at {f[0]:g} Hz, not a DC figure")
    if adm[0] <= 1.0:
        raise MeasureError("rejection: no differential gain at the lowest frequency")
    if min(asup) <= 0 or min(acm) <= 0:
        raise MeasureError("rejection: a supply or common-mode path is zero or negative")
    figs = {"adm_dc_db": 20 * math.log10(adm[0])}
    for name, a in (("psrr", asup), ("cmrr", acm)):
        figs[f"{name}_dc_db"] = 20 * math.log10(adm[0] / a[0])
        figs[f"{name}_1mhz_db"] = 20 * math.log10(interp_loglog(f, adm, f_hf)
                                                  / interp_loglog(f, a, f_hf))
    return figs


def swing_edges(vid, vod, drop_db=6.0):
    """The output levels, above and below balance, where the incremental gain d vod / d vid
    (finite differences, at the midpoints of the sweep) has fallen drop_db from its value at
    balance (vod = 0, interpolated). Returns (lo, hi, gain at balance)."""
    if len(vid) < 5 or any(b <= a for a, b in zip(vid, vid[1:])):
        raise MeasureError("swing: the input sweep is not increasing")
    vm = [(a + b) / 2 for a, b in zip(vod, vod[1:])]
    g = [(vod[i + 1] - vod[i]) / (vid[i + 1] - vid[i]) for i in range(len(vid) - 1)]
    zc = [i for i in range(1, len(vm)) if vm[i - 1] < 0 <= vm[i]]
    if len(zc) != 1:
        raise MeasureError(f"swing: the output crosses balance {len(zc)} times rising, once is expected")
    k = zc[0]
    g0 = g[k - 1] + (g[k] - g[k - 1]) * (0 - vm[k - 1]) / (vm[k] - vm[k - 1])
    if g0 <= 0:
        raise MeasureError("swing: no positive gain at balance")
    level = g0 * 10 ** (-drop_db / 20)

    def walk(idx):
        prev = None
        for i in idx:
            if g[i] < level:
                if prev is None:
                    raise MeasureError("swing: the gain is below the level at balance")
                return vm[prev] + (vm[i] - vm[prev]) * (g[prev] - level) / (g[prev] - g[i])
            prev = i
        raise MeasureError(f"swing: the sweep ends before the gain falls {drop_db:g} dB")

    hi = walk(range(k, len(g)))
    lo = walk(range(k - 1, -1, -1))
    return lo, hi, g0


def swing(d):
    """Differential output swing and slew rate on transistors, open loop (benches/swing.sp).
    swing.dat (vid, vod): the output levels where the incremental gain has fallen 6 dB from
    balance, each side; swing_vpp = twice the smaller of the two (the peak-to-peak of a signal
    centred on balance). slew.dat: the slew rate as `slew` reads it (20-80% of each
    limit-to-limit swing, the slower of rise and fall), and the limits themselves."""
    p = os.path.join(d, "swing.dat")
    tab = read_table(p)
    lo, hi, g0 = swing_edges(column(tab, "vid", p), column(tab, "vod", p))
    if hi <= 0 or lo >= 0:
        raise MeasureError("swing: a 6 dB point lies on the wrong side of balance")
    s = slew(d)
    return {"swing_vpp": 2 * min(hi, -lo), "swing_hi_v": hi, "swing_lo_v": lo,
            "gain_bal_db": 20 * math.log10(g0),
            "slew_vpus": s["slew_vpus"], "slew_rise_vpus": s["slew_rise_vpus"],
            "slew_fall_vpus": s["slew_fall_vpus"],
            "clip_hi_v": s["vod_max"], "clip_lo_v": s["vod_min"]}


# the converter bench's clock period and sampling capacitor, for pinbias's offset figure
PIN_T = 500e-9
PIN_CS = 0.5e-12


def pinbias(d, window=0.4e-6):
    """Input current of each pin (benches/pinbias.sp), mean over the record's last `window`:
    positive out of the pin. ib_diff_na = |I(inp) - I(inn)|; conv_offset_uv = that difference
    integrated over one 2 MHz period on 0.5 pF, the offset it makes on a converter's floating
    summing nodes."""
    p = os.path.join(d, "pinbias.dat")
    tab = read_table(p)
    t = column(tab, "time", p)
    if t[-1] - t[0] <= window:
        raise MeasureError(f"pinbias: record {t[-1] - t[0]:g} s, not longer than {window:g} s")
    ip = mean_over(t, column(tab, "iinp", p), t[-1] - window, t[-1])
    iN = mean_over(t, column(tab, "iinn", p), t[-1] - window, t[-1])
    return {"ib_p_na": ip * 1e9, "ib_n_na": iN * 1e9, "ib_mean_na": 0.5 * (ip + iN) * 1e9,
            "ib_diff_na": abs(ip - iN) * 1e9,
            "conv_offset_uv": abs(ip - iN) * PIN_T / PIN_CS * 1e6}


BENCHES = {"ac": ac, "core_ac": core_ac, "loop": loop, "step": step, "cmstep": cmstep,
           "headroom": headroom, "startup": startup,
           "power": power, "trim": trim, "cal": cal, "converter": converter, "slew": slew,
           "model_ac": model_ac,
           "noise": noise, "rejection": rejection, "swing": swing,
           "pinbias": pinbias}


def print_figures(figs):
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def block_main(prog, argv, compute):
    """The command line of a drawn block's own bench program: `prog [DIR]`, DIR defaulting to
    $SIGNOFF_DIR, else "."; compute(DIR) gives {name: value}, printed as "name = value". Exit 2
    on a wrong command line, 1 on anything the measurement cannot read or decide."""
    if len(argv) > 2:
        print(f"usage: {prog} [DIR]", file=sys.stderr)
        return 2
    d = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = compute(d)
    except MeasureError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    d = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = BENCHES[argv[1]](d)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
