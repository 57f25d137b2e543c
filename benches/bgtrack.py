#!/usr/bin/env python3
"""The `bgtrack` bench: the background trim (trim_sar's bg mode) over a temperature ramp, on the
amplifier's model, with the die's offset and LSBs over temperature from its transistors.

Run by signoff as a command bench (signoff/pegged_ota.toml), from the project's root, once per
corner (tt, ss_cold, ff_cold: each one process and supply, as for `drift`) and mismatch sample,
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (ota_core extracted, bias_mirror, trim_ref,
trim_dac, cal_switch), SIGNOFF_CORNER, SIGNOFF_SEED and SIGNOFF_VDD.

1. Transistors, one ngspice run: the `drift` bench's DC unity-gain loop (benches/drift.py, its
   circuit as it is, the bench source V(vb) at 0) at codes 0, +31 and -31 at -40, 27 and 125 C,
   `option temp=` before each analysis and a thermometer resistor read in every record. Each
   evaluation is one DC sweep of V(vb): a throwaway point at -15 mV that takes the fresh operating
   point, then 0 V (drift's method and its log check, drift.check_log; an evaluation the log
   shows failed is run once more with gmin stepping first). So, at each temperature T:
       vos(T)   = Vos(0)                       LSB_P(T) = (Vos(+31) - Vos(0)) / 31
                                               LSB_N(T) = (Vos(0) - Vos(-31)) / 31
   and between the three temperatures the quadratic through them (quadratic()).
2. The model: model/bgtrack_tb.sv (trim_sar, pegged_ota_model at its defaults, sa_latch_model) in
   Icarus, one run over a schedule of four cases:
     ramp_off  a foreground calibration (pg) at -40 C, then bgen low and a -40 -> 125 -> -40 C
               triangle at RAMP_K_S, one converter reset window per conversion at CONV_HZ
               (RAMP_WINDOWS windows; window k at k / CONV_HZ after the calibration, the die's
               values at that moment; the dead time between windows is skipped, the temperature
               moved by it): the calibration's code held (no window may decide)
     ramp_on   from there (-40 C, the calibration's code, so that both ramps start from one code),
               bgen high and the same ramp: a background decision in each window
     hold_02   at 27 C: calibration on the raw offset centred on the sample's own nearest code
               there, then bgen high and HOLD_WINDOWS windows on a raw offset placed so that that
               code's nearer edge is 0.2 LSB away (the figure BG_K was chosen for, rtl/trim_sar.sv),
               the latch's offset pushing toward that edge (hold_offset())
     hold_01   the same at 0.1 LSB (information)
   The decision's error, referred to the input, per corner from doc/yield.md (`make yield` on the
   stage-5 tree 28c5a6d, the table's last column "latch offset and VN_RMS over G_T"): the latch
   offset's sigma and the noise per decision (DECISION_ERROR). Applied at the model's own gain
   G_DEC (about 120 at its defaults) by the testbench: voff = 3 sigma x G_DEC, + on odd samples
   and - on even (SIGNOFF_SEED); VN_RMS = the input noise x G_DEC, the latch's draws seeded by the
   sample. The model steps DT_NS = 10 ns (the yield runs use 1 ns): the decision's gain that the
   testbench measures at every window was 120.29 at 10 ns against 119.995 at 1 ns (+0.25%), and
   every run checks it within G_TOL of G_DEC. The whole schedule at 1 ns against 10 ns: tt
   sample 5 gave the same code after every one of its 33200 windows (Icarus 85 s against 9 s);
   ff_cold sample 2 the same offset_mv (0.255 mV) and hold moves, 51 windows' codes different
   near an edge (lag_windows 384 against 316), where a decision is a coin flip.
3. Prints, as "name = number":
     offset_mv       the worst |offset| between windows over ramp_on: after each window (the new
                     code at that window's T) and just before it (the last code, T moved), with
                     cal low: vos(T) + code x LSB(T)                       (row bgtrack_offset)
     offset_off_mv   the same over ramp_off                                (reported)
     lag_windows     the longest run of ramp_on windows after which the code is not the nearest
                     code at that T (rounding of -vos/LSB, within +-31)  (reported)
     steps_wrong     the largest |code - nearest| after a ramp_on window
     hold_moves      code moves in hold_02 (row bgtrack_hold, 0)
     hold_moves_01   code moves in hold_01 (information)
     off_moves       code moves in ramp_off (bgen low: 0 unless the held code moved)
     the LSBs and offsets read on transistors, the thermometer, the codes the calibrations left,
     the ramp's rate and conversion rate, the decision's gain and error applied.
   bgtrack_ramp.dat in SIGNOFF_DIR holds the offset over the ramp, bg on and off
   (doc/bgtrack_plot.py draws it); bgtrack.json the transistor readings and the choices.

Any failed simulation, missing file, vector or unreadable line, or an Icarus error, exits non-zero
before a figure. The measurement code is the small pure functions below, held to known answers
by tests/test_bgtrack.py.
"""
import json
import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import drift as dr  # noqa: E402
import measure as m  # noqa: E402

TEMPS = (-40, 27, 125)
CODES = (0, 31, -31)
CODE_MAX = 31
T_LO, T_HI = -40.0, 125.0
RAMP_K_S = 50.0                       # K/s
CONV_HZ = 1000.0                      # conversions a second, one window each
RAMP_WINDOWS = round(2 * (T_HI - T_LO) / RAMP_K_S * CONV_HZ)     # 6600
HOLD_T = 27.0
HOLD_WINDOWS = 10000
HOLD_MARGINS = {"hold_02": 0.2, "hold_01": 0.1}   # LSB from the nearer edge
LATCH_SIGMAS = 3.0
# doc/yield.md (`make yield`, tree 28c5a6d): the latch offset's sigma and VN_RMS over G_T, V at
# the amplifier's input
DECISION_ERROR = {"tt": (8.6e-6, 19.1e-6), "ss_cold": (7.5e-6, 19.4e-6),
                  "ff_cold": (5.6e-6, 14.8e-6)}
DT_NS = 10.0
G_TOL = 0.01
SWEEP = "dc Vb -0.015 0 0.015"        # the throwaway point, then V(vb) = 0
SETTLE_V = -15e-3
COLUMNS = dr.COLUMNS
SOURCES = ("model/bgtrack_tb.sv", "model/pegged_ota_model.sv", "model/sa_latch_model.sv",
           "rtl/trim_sar.sv")


class BenchError(Exception):
    pass


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# ---------------------------------------------------------------- measurement (pure)

def lsbs_from_shifts(v0, vp, vn):
    """(LSB_P, LSB_N) in V from the offsets at codes 0, +31 and -31: (Vos(+31) - Vos(0)) / 31 and
    (Vos(0) - Vos(-31)) / 31; a positive code must raise the offset and a negative one lower it."""
    for x in (v0, vp, vn):
        if not finite(x):
            raise BenchError(f"offset {x!r} is not a number")
    if not (vp > v0 > vn):
        raise BenchError(f"codes move the offset the wrong way: Vos(-31) {vn:.4g}, "
                         f"Vos(0) {v0:.4g}, Vos(+31) {vp:.4g} V")
    return (vp - v0) / CODE_MAX, (v0 - vn) / CODE_MAX


def quadratic(points, t):
    """The value at temperature t of the quadratic through three (temperature, value) points
    ({T: value}); t must lie within the points' span (no extrapolation)."""
    if not isinstance(points, dict) or len(points) != 3:
        raise BenchError(f"need three points, got {points!r}")
    ts = sorted(points)
    for x in ts + [points[k] for k in ts] + [t]:
        if not finite(x):
            raise BenchError(f"{x!r} is not a number")
    if ts[0] == ts[1] or ts[1] == ts[2]:
        raise BenchError(f"temperatures {ts} are not distinct")
    if not ts[0] <= t <= ts[2]:
        raise BenchError(f"{t} C outside {ts[0]}..{ts[2]} C")
    out = 0.0
    for i, ti in enumerate(ts):
        w = 1.0
        for j, tj in enumerate(ts):
            if j != i:
                w *= (t - tj) / (ti - tj)
        out += w * points[ti]
    return out


def ramp_temps(n, rate, conv, t_lo=T_LO, t_hi=T_HI):
    """Temperatures of windows 1..n of a t_lo -> t_hi -> t_lo triangle at `rate` K/s, window k at
    k / conv s after the start (t_lo at time 0)."""
    if not (isinstance(n, int) and n > 0 and finite(rate) and rate > 0 and finite(conv)
            and conv > 0 and finite(t_lo) and finite(t_hi) and t_hi > t_lo):
        raise BenchError(f"bad ramp: {n} windows, {rate} K/s, {conv} Hz, {t_lo}..{t_hi} C")
    half = (t_hi - t_lo) / rate
    out = []
    for k in range(1, n + 1):
        s = k / conv
        if s > 2 * half:
            raise BenchError(f"window {k} at {s} s is past the ramp's end ({2 * half} s)")
        out.append(t_lo + rate * (s if s <= half else 2 * half - s))
    return out


def trim_offset(vos, code, lsb_p, lsb_n):
    """The offset with cal low: vos + code x LSB of the code's sign (V)."""
    if not (isinstance(code, int) and abs(code) <= CODE_MAX):
        raise BenchError(f"code {code!r} outside -31..+31")
    for x in (vos, lsb_p, lsb_n):
        if not finite(x):
            raise BenchError(f"{x!r} is not a number")
    if not (lsb_p > 0 and lsb_n > 0):
        raise BenchError(f"LSBs {lsb_p!r}, {lsb_n!r} are not positive")
    return vos + code * (lsb_p if code > 0 else lsb_n)


def nearest_code(vos, lsb_p, lsb_n):
    """The nearest code: round(-vos / LSB) with the LSB of the side it lies on (halves up, floor
    of x + 1/2), held to -31..+31."""
    trim_offset(vos, 0, lsb_p, lsb_n)          # checks the numbers
    x = -vos / (lsb_p if vos < 0 else lsb_n)
    return max(-CODE_MAX, min(CODE_MAX, math.floor(x + 0.5)))


def hold_offset(code, lsb_p, lsb_n, margin, voff_sign):
    """The raw offset whose residual at `code` lies `margin` LSB inside the edge the latch's offset
    pushes toward: a latch offset > 0 reads the offset low (q = 1, "rise", more often), so it pushes
    toward the up edge (residual -1/2 LSB); < 0 toward the down edge (+1/2 LSB). The LSB is that of
    the code the edge leads to. Returns (raw offset V, residual V)."""
    if not (isinstance(code, int) and abs(code) < CODE_MAX):
        raise BenchError(f"hold code {code!r} must lie within -30..+30 (both edges)")
    if voff_sign not in (1, -1):
        raise BenchError(f"latch offset sign {voff_sign!r} is not +1 or -1")
    if not (finite(margin) and 0 < margin < 0.5):
        raise BenchError(f"margin {margin!r} LSB is not inside 0..0.5")
    trim_offset(0.0, 0, lsb_p, lsb_n)
    nxt = code + 1 if voff_sign > 0 else code - 1
    lsb = lsb_p if nxt > 0 else lsb_n
    r = -voff_sign * (0.5 - margin) * lsb
    return r - trim_offset(0.0, code, lsb_p, lsb_n), r


def worst_abs(readings):
    """The reading of largest |offset|: (offset V, label) pairs, the first wins a tie.
    Returns (|offset| V, label)."""
    if not readings:
        raise BenchError("no offsets to judge")
    worst = None
    for x, label in readings:
        if not finite(x):
            raise BenchError(f"offset {x!r} ({label}) is not a number")
        if worst is None or abs(x) > worst[0]:
            worst = (abs(x), label)
    return worst


def ramp_readings(code0, codes, dies):
    """Offsets between windows: for window k (die values dies[k] = (T, vos, lsb_p, lsb_n)), the
    reading just before it (the code before, T moved: code0 for the first) and the one after it
    (codes[k]). Returns [(offset V, label)]."""
    if len(codes) != len(dies) or not codes:
        raise BenchError(f"{len(codes)} codes for {len(dies)} windows")
    out, prev = [], code0
    for k, (c, (t, vos, lp, ln)) in enumerate(zip(codes, dies)):
        where = f"window {k + 1} at {t:.2f} C"
        out.append((trim_offset(vos, prev, lp, ln), f"before {where}, code {prev:+d}"))
        out.append((trim_offset(vos, c, lp, ln), f"after {where}, code {c:+d}"))
        prev = c
    return out


def lag(codes, nearest):
    """(longest run of consecutive windows whose code is not the nearest code, largest
    |code - nearest|)."""
    if len(codes) != len(nearest) or not codes:
        raise BenchError(f"{len(codes)} codes against {len(nearest)} nearest codes")
    run = longest = steps = 0
    for c, n in zip(codes, nearest):
        for x in (c, n):
            if not (isinstance(x, int) and abs(x) <= CODE_MAX):
                raise BenchError(f"code {x!r} outside -31..+31")
        run = run + 1 if c != n else 0
        longest = max(longest, run)
        steps = max(steps, abs(c - n))
    return longest, steps


def moves(code0, codes):
    """Changes of the code over the windows, from code0 (the calibration's)."""
    n, prev = 0, code0
    for c in codes:
        if not (isinstance(c, int) and abs(c) <= CODE_MAX):
            raise BenchError(f"code {c!r} outside -31..+31")
        n += c != prev
        prev = c
    return n


def read_point(path, code, temp, vdd):
    """One evaluation's record (the DC sweep of V(vb): the throwaway point, then 0 V):
    (offset at V(vb) = 0 V, the thermometer's temperature). Both rows must show the code on the
    DAC's inputs and the thermometer at `temp`."""
    tab = m.read_table(path)
    cols = {n: m.column(tab, n, path) for n in COLUMNS}
    if len(cols["d"]) != 2:
        raise BenchError(f"{path}: {len(cols['d'])} rows, the sweep has 2")
    for i in range(2):
        t_meas = dr.thermometer_temp(cols["v(th)"][i])
        if abs(t_meas - temp) > dr.TEMP_TOL:
            raise BenchError(f"{path}: row {i + 1} ran at {t_meas:.3f} C, not {temp} C")
        got = dr.decode_code([cols[f"v(t{k}b)"][i] for k in (5, 4, 3, 2, 1, 0)], vdd)
        if got != code:
            raise BenchError(f"{path}: row {i + 1} has code {got} on the DAC, not {code}")
    if abs(cols["v(vb)"][0] - SETTLE_V) > 1e-6 or abs(cols["v(vb)"][1]) > 1e-9:
        raise BenchError(f"{path}: V(vb) {cols['v(vb)']}, not the throwaway then 0 V")
    return cols["d"][1], dr.thermometer_temp(cols["v(th)"][1])


def read_tb(path):
    """model/bgtrack_tb.sv's output: {"cases": [names in order], "cal": {case: (T, code, t5,
    done_ns)}, "win": {case: [(T, code, t5, nbusy, nlclk)]}, "g": (n, min, max), "windows": N,
    "params": {name: value} of its G_DEC header line}. Every line must parse, each calibration and
    window belong to the case opened last, every calibration be ok, no code unknown, and the end
    line's counts match."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    cases, cal, win, g, end, params = [], {}, {}, None, None, None
    with open(path) as f:
        for k, line in enumerate(f, start=1):
            w = line.split()
            if not w:
                continue
            try:
                if w[0] == "#":
                    if w[1:2] == ["g_meas"] and len(w) == 5:
                        g = (int(w[2]), float(w[3]), float(w[4]))
                    elif any(x.startswith("G_DEC=") for x in w[1:]):
                        params = {x.split("=")[0]: float(x.split("=")[1]) for x in w[1:]}
                    elif w[1:2] == ["end"]:
                        end = tuple(int(x.split("=")[1]) for x in w[2:4])
                        if [x.split("=")[0] for x in w[2:4]] != ["windows", "cals"]:
                            raise ValueError
                    continue
                if w[0] == "case" and len(w) == 2:
                    if w[1] in win:
                        raise BenchError(f"{path}:{k}: case {w[1]} twice")
                    cases.append(w[1])
                    win[w[1]] = []
                elif w[0] in ("cal", "win") and (not cases or w[1] != cases[-1]):
                    raise BenchError(f"{path}:{k}: a {w[0]} line of case {w[1]} outside it")
                elif w[0] == "cal" and len(w) == 7:
                    if w[6] != "ok":
                        raise BenchError(f"{path}:{k}: calibration {w[1]} ended {w[6]}")
                    if w[1] in cal or win[w[1]]:
                        raise BenchError(f"{path}:{k}: case {w[1]} calibrates twice or late")
                    cal[w[1]] = (float(w[2]), int(w[3]), int(w[4]), float(w[5]))
                elif w[0] == "win" and len(w) == 8:
                    if int(w[2]) != len(win[w[1]]):
                        raise BenchError(f"{path}:{k}: window {w[2]} out of order")
                    win[w[1]].append((float(w[3]), int(w[4]), int(w[5]), int(w[6]), int(w[7])))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{k}: unreadable line: {line.strip()!r}")
    if end is None:
        raise BenchError(f"{path}: no end line (the run stopped early)")
    if g is None:
        raise BenchError(f"{path}: no g_meas line")
    if params is None or not all(k in params for k in ("G_DEC", "VOFF_IN", "VN_IN", "SEED")):
        raise BenchError(f"{path}: no header line of G_DEC, VOFF_IN, VN_IN and SEED")
    if end != (sum(len(v) for v in win.values()), len(cal)):
        raise BenchError(f"{path}: the end line counts {end}, the file holds "
                         f"{sum(len(v) for v in win.values())} windows and {len(cal)} calibrations")
    for case, (_, c, _, _) in cal.items():
        if abs(c) > CODE_MAX:
            raise BenchError(f"{path}: calibration {case} left an unknown code")
    for case, ws in win.items():
        for i, w in enumerate(ws):
            if abs(w[1]) > CODE_MAX:
                raise BenchError(f"{path}: case {case} window {i}: unknown code")
    return {"cases": cases, "cal": cal, "win": win, "g": g, "windows": end[0], "params": params}


def check_windows(ws, bgen, case):
    """Each window of a case with bgen high ran one decision (one bgbusy and one lclk pulse);
    with bgen low none."""
    want = (1, 1) if bgen else (0, 0)
    for i, w in enumerate(ws):
        if (w[3], w[4]) != want:
            raise BenchError(f"case {case} window {i}: {w[3]} bgbusy and {w[4]} lclk pulses, "
                             f"not {want[0]} and {want[1]} (bgen {'high' if bgen else 'low'})")


# ---------------------------------------------------------------- the deck

def eval_file(temp, code):
    return f"b_{dr.temp_tag(temp)}_{'p' if code > 0 else 'm' if code < 0 else ''}{abs(code)}.dat"


def deck_text(title, includes, evals, fast=True):
    """One ngspice run over (temp, code) evaluations, each a DC sweep of V(vb) (the throwaway
    point, then 0 V), marked for drift.check_log; fast: source stepping alone, else gmin then
    source stepping (drift.deck_text's settings)."""
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
           "optran 0 0 1 2n 100n 0" if fast else "optran 0 1 1 2n 100n 0"]
    for temp, code in evals:
        ctl.append(f"* {temp} C, code {code:+d}")
        ctl.append(f"option temp={temp}")
        for k, b in zip((5, 4, 3, 2, 1, 0), dr.code_bits(code)):
            ctl.append(f"alter Vl{k} dc = {b}")
        ctl.append(f"echo drift-eval {temp} {code}")
        ctl.append(SWEEP)
        ctl.append("let d = v(lp) - v(inn)")
        ctl.append(f"wrdata {eval_file(temp, code)} {' '.join(COLUMNS)}")
    ctl += [".endc", ".end"]
    return "\n".join([f"* {title}", *[f".include {x}" for x in includes], dr.CIRCUIT, *ctl]) + "\n"


# ---------------------------------------------------------------- running

def ngspice(run_dir, includes, evals, vdd, name, fast):
    """One ngspice run over `evals` through drift.run_deck: ({(temp, code): (offset, measured
    temp)}, the evaluations that failed)."""
    text = deck_text(f"{name} at {os.environ.get('SIGNOFF_CORNER', '?')} (benches/bgtrack.py)",
                     includes, evals, fast)
    failed = dr.run_deck(run_dir, name, text, evals, [eval_file(t, c) for t, c in evals])
    got = {(t, c): read_point(os.path.join(run_dir, eval_file(t, c)), c, t, vdd)
           for t, c in evals if (t, c) not in failed}
    return got, failed


def transistors(run_dir, includes, vdd):
    evals = [(t, c) for t in TEMPS for c in CODES]
    got, failed = ngspice(run_dir, includes, evals, vdd, "bgtrack", True)
    if failed:
        more, still = ngspice(run_dir, includes, sorted(failed), vdd, "bgtrack_retry", False)
        if still:
            raise BenchError("no operating point at " +
                             ", ".join(f"{t} C code {c:+d}" for t, c in sorted(still)))
        got.update(more)
    return got, sorted(failed)


def run_checked(cmd, run_dir, logname):
    log = os.path.join(run_dir, logname)
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    bad = [ln for ln in text.splitlines()
           if any(k in ln.lower() for k in ("error:", "syntax error", "fatal", "bgtrack_tb: "))]
    if r.returncode != 0 or bad:
        raise BenchError(f"{cmd[0]} failed (exit {r.returncode}"
                         f"{', ' + bad[0].strip() if bad else ''}); see {log}")


def main():
    t_start = time.time()
    run_dir = dr.env("SIGNOFF_DIR")
    header, netlist = dr.env("SIGNOFF_HEADER"), dr.env("SIGNOFF_NETLIST")
    vdd = float(dr.env("SIGNOFF_VDD"))
    corner = dr.env("SIGNOFF_CORNER")
    try:
        sample = int(dr.env("SIGNOFF_SEED"))
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']!r} is not a number")
    if corner not in DECISION_ERROR:
        raise BenchError(f"no decision error for corner {corner} (doc/yield.md gives "
                         f"{', '.join(DECISION_ERROR)})")
    stdcells = os.path.join(dr.env("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    for f in (header, netlist, stdcells) + tuple(os.path.join(ROOT, s) for s in SOURCES):
        if not os.path.isfile(f):
            raise BenchError(f"no {f}")

    # 1. transistors
    got, retried = transistors(run_dir, (header, netlist, stdcells), vdd)
    t_spice = time.time() - t_start
    vos, lsb_p, lsb_n = {}, {}, {}
    for t in TEMPS:
        vos[t] = got[(t, 0)][0]
        lsb_p[t], lsb_n[t] = lsbs_from_shifts(got[(t, 0)][0], got[(t, CODE_MAX)][0],
                                              got[(t, -CODE_MAX)][0])

    def die(t):
        return (t, quadratic(vos, t), quadratic(lsb_p, t), quadratic(lsb_n, t))

    # 2. the model's schedule
    sigma_in, vn_in = DECISION_ERROR[corner]
    voff_sign = 1 if sample % 2 else -1
    voff_in = voff_sign * LATCH_SIGMAS * sigma_in
    ramp = [die(t) for t in ramp_temps(RAMP_WINDOWS, RAMP_K_S, CONV_HZ)]
    d_lo = die(T_LO)
    d_hold = die(HOLD_T)
    hold_code = nearest_code(*d_hold[1:])
    hold = {}
    for case, margin in HOLD_MARGINS.items():
        raw, resid = hold_offset(hold_code, d_hold[2], d_hold[3], margin, voff_sign)
        hold[case] = (raw, resid)

    def line(cmd, d):
        return f"{cmd} {d[0]:.6f} {d[1]:.9e} {d[2]:.9e} {d[3]:.9e}"

    # one calibration at -40 C serves both ramps: bg off first, which ends at -40 C with the
    # calibration's code held, then bg on from there
    sched = [f"# benches/bgtrack.py, {corner} sample {sample}"]
    sched += ["case ramp_off", line("cal", d_lo), "bgen 0"] + [line("win", d) for d in ramp]
    sched += ["case ramp_on", "bgen 1"] + [line("win", d) for d in ramp]
    # the hold cases calibrate on the raw offset centred on the hold code (half an LSB from both
    # rounding edges, so the calibration lands there whatever the decision's error), then run
    # their windows on the placed raw offset
    d_centre = (HOLD_T, -trim_offset(0.0, hold_code, d_hold[2], d_hold[3]), d_hold[2], d_hold[3])
    for case in HOLD_MARGINS:
        dh = (HOLD_T, hold[case][0], d_hold[2], d_hold[3])
        sched += [f"case {case}", line("cal", d_centre), "bgen 1"]
        sched += [line("win", dh)] * HOLD_WINDOWS
    sched_path = os.path.join(run_dir, "bgtrack_sched.txt")
    out_path = os.path.join(run_dir, "bgtrack_tb.out")
    with open(sched_path, "w") as f:
        f.write("\n".join(sched) + "\n")
    if os.path.exists(out_path):
        os.remove(out_path)
    vvp = os.path.join(run_dir, "bgtrack_tb.vvp")
    seed = 1000 + sample
    run_checked(["iverilog", "-g2012", "-s", "bgtrack_tb", "-o", vvp,
                 f"-Pbgtrack_tb.VOFF_IN={voff_in:.9e}", f"-Pbgtrack_tb.VN_IN={vn_in:.9e}",
                 f"-Pbgtrack_tb.SEED={seed}", f"-Pbgtrack_tb.DT_NS={DT_NS}"]
                + [os.path.join(ROOT, s) for s in SOURCES], run_dir, "iverilog.log")
    t0 = time.time()
    run_checked(["vvp", "-n", vvp, f"+sched={sched_path}", f"+out={out_path}"], run_dir, "vvp.log")
    t_model = time.time() - t0
    tb = read_tb(out_path)

    # 3. figures
    want = {"ramp_off": (0, RAMP_WINDOWS), "ramp_on": (1, RAMP_WINDOWS),
            "hold_02": (1, HOLD_WINDOWS), "hold_01": (1, HOLD_WINDOWS)}
    if tb["cases"] != list(want) or set(tb["cal"]) != {"ramp_off", "hold_02", "hold_01"}:
        raise BenchError(f"{out_path}: cases {tb['cases']}, calibrated {sorted(tb['cal'])}; "
                         f"the schedule has {list(want)}, ramp_on without its own calibration")
    for case, (bgen, n) in want.items():
        if len(tb["win"][case]) != n:
            raise BenchError(f"{out_path}: case {case} has {len(tb['win'][case])} windows, not {n}")
        check_windows(tb["win"][case], bgen, case)
    for case in ("ramp_on", "ramp_off"):
        for w, d in zip(tb["win"][case], ramp):
            if abs(w[0] - d[0]) > 1e-5:
                raise BenchError(f"{out_path}: case {case} window at {w[0]} C, schedule {d[0]} C")
    prm = tb["params"]
    for k, v in (("VOFF_IN", voff_in), ("VN_IN", vn_in), ("SEED", seed), ("DT_NS", DT_NS)):
        if k not in prm or abs(prm[k] - v) > 1e-6 * abs(v):
            raise BenchError(f"{out_path}: the testbench ran with {k} {prm.get(k)!r}, not {v!r}")
    g_dec = prm["G_DEC"]
    n_g, g_min, g_max = tb["g"]
    if n_g < 100 or g_min < g_dec * (1 - G_TOL) or g_max > g_dec * (1 + G_TOL):
        raise BenchError(f"the decision's gain measured {g_min:.3f}..{g_max:.3f} over {n_g} "
                         f"decisions, not within {G_TOL:.0%} of G_DEC {g_dec:.3f}")

    codes = {case: [w[1] for w in tb["win"][case]] for case in tb["win"]}
    code0 = {case: tb["cal"][case][1] for case in tb["cal"]}
    code0["ramp_on"] = codes["ramp_off"][-1]       # the code held through the bg-off ramp
    worst_on = worst_abs(ramp_readings(code0["ramp_on"], codes["ramp_on"], ramp))
    worst_off = worst_abs(ramp_readings(code0["ramp_off"], codes["ramp_off"], ramp))
    nearest = [nearest_code(*d[1:]) for d in ramp]
    lag_w, steps = lag(codes["ramp_on"], nearest)
    for case in HOLD_MARGINS:
        if code0[case] != hold_code:
            raise BenchError(f"case {case}: the calibration at 27 C on the centred raw offset "
                             f"left code {code0[case]:+d}, not {hold_code:+d}")
    hold_mv = {case: moves(code0[case], codes[case]) for case in HOLD_MARGINS}
    off_moves = moves(code0["ramp_off"], codes["ramp_off"])

    with open(os.path.join(run_dir, "bgtrack_ramp.dat"), "w") as f:
        f.write(f"# benches/bgtrack.py, {corner} sample {sample}: the offset with cal low after "
                f"each window of the ramp, {RAMP_K_S:g} K/s, a window every {1e3 / CONV_HZ:g} ms\n")
        f.write("window time_s temp_c vos_mv lsb_p_mv lsb_n_mv nearest code_on offset_on_mv "
                "code_off offset_off_mv\n")
        f.write(f"0 0 {d_lo[0]:.4f} {d_lo[1] * 1e3:.6f} {d_lo[2] * 1e3:.6f} {d_lo[3] * 1e3:.6f} "
                f"{nearest_code(*d_lo[1:])} {code0['ramp_on']} "
                f"{trim_offset(d_lo[1], code0['ramp_on'], d_lo[2], d_lo[3]) * 1e3:.6f} "
                f"{code0['ramp_off']} "
                f"{trim_offset(d_lo[1], code0['ramp_off'], d_lo[2], d_lo[3]) * 1e3:.6f}\n")
        for k, d in enumerate(ramp):
            con, coff = codes["ramp_on"][k], codes["ramp_off"][k]
            f.write(f"{k + 1} {(k + 1) / CONV_HZ:.4f} {d[0]:.4f} {d[1] * 1e3:.6f} {d[2] * 1e3:.6f} "
                    f"{d[3] * 1e3:.6f} {nearest[k]} {con} "
                    f"{trim_offset(d[1], con, d[2], d[3]) * 1e3:.6f} {coff} "
                    f"{trim_offset(d[1], coff, d[2], d[3]) * 1e3:.6f}\n")

    with open(os.path.join(run_dir, "bgtrack.json"), "w") as f:
        json.dump({"corner": corner, "sample": sample,
                   "offsets_v": {f"{t}/{c:+d}": got[(t, c)][0] for (t, c) in sorted(got)},
                   "temps_c": {f"{t}/{c:+d}": got[(t, c)][1] for (t, c) in sorted(got)},
                   "lsb_p_v": {str(t): lsb_p[t] for t in TEMPS},
                   "lsb_n_v": {str(t): lsb_n[t] for t in TEMPS},
                   "voff_in_v": voff_in, "vn_in_v": vn_in, "latch_seed": seed,
                   "hold_code": hold_code,
                   "hold_raw_v": {k: v[0] for k, v in hold.items()},
                   "hold_residual_v": {k: v[1] for k, v in hold.items()},
                   "cal_codes": code0, "worst_on": worst_on[1], "worst_off": worst_off[1],
                   "retried": [list(e) for e in retried],
                   "ngspice_s": round(t_spice, 1), "icarus_s": round(t_model, 1)}, f, indent=1)

    figs = {"offset_mv": worst_on[0] * 1e3, "offset_off_mv": worst_off[0] * 1e3,
            "lag_windows": lag_w, "steps_wrong": steps,
            "hold_moves": hold_mv["hold_02"], "hold_moves_01": hold_mv["hold_01"],
            "off_moves": off_moves}
    for t in TEMPS:
        figs[f"lsb_p_{dr.temp_tag(t)}_mv"] = lsb_p[t] * 1e3
        figs[f"lsb_n_{dr.temp_tag(t)}_mv"] = lsb_n[t] * 1e3
    for t in TEMPS:
        figs[f"vos_{dr.temp_tag(t)}_mv"] = abs(vos[t]) * 1e3
        figs[f"vos_{dr.temp_tag(t)}_sign"] = 1 if vos[t] >= 0 else -1
    for t in TEMPS:
        figs[f"temp_check_{dr.temp_tag(t)}_c"] = sum(got[(t, c)][1] for c in CODES) / len(CODES)
    for case in ("ramp_off", "hold_02"):
        figs[f"code_cal_{case}"] = abs(code0[case])
        figs[f"code_cal_{case}_sign"] = 1 if code0[case] >= 0 else -1
    figs["hold_residual_02_uv"] = abs(hold["hold_02"][1]) * 1e6
    figs["hold_residual_01_uv"] = abs(hold["hold_01"][1]) * 1e6
    figs["ramp_rate_k_s"] = RAMP_K_S
    figs["conv_rate_hz"] = CONV_HZ
    figs["ramp_windows"] = RAMP_WINDOWS
    figs["hold_windows"] = HOLD_WINDOWS
    figs["g_dec"] = g_dec
    figs["g_meas"] = g_max
    figs["voff_in_uv"] = abs(voff_in) * 1e6
    figs["voff_sign"] = voff_sign
    figs["vn_in_uv"] = vn_in * 1e6
    figs["retried"] = len(retried)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"bgtrack bench: ngspice {t_spice:.1f} s, Icarus {t_model:.1f} s; worst bg on: "
          f"{worst_on[1]}; bg off: {worst_off[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dr.BenchError, m.MeasureError, OSError, ValueError) as e:
        print(f"bgtrack bench: {e}", file=sys.stderr)
        sys.exit(1)
