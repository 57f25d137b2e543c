#!/usr/bin/env python3
"""The `drift` bench: the offset after a calibration at one temperature, read at another.

Run by signoff as a command bench (signoff/pegged_ota.toml), from the project's root, once per
corner (tt, ss_cold, ff_cold: each one process and supply) and mismatch sample, with SIGNOFF_DIR,
SIGNOFF_HEADER (the corner's models, options, seed, temperature and vdd) and SIGNOFF_NETLIST
(ota_core extracted, bias_mirror, trim_ref, trim_dac, cal_switch). The bench sets the
temperature itself: `option temp=T` in the control language before every analysis, and a
thermometer resistor in the deck shows in every record that the devices really ran at T.

The circuit is the `trim` bench's DC unity-gain loop (benches/trim.sp: amplifier and DAC,
outn -> 1k -> inp, outp -> 1k -> inn, codes through kit buffers, cal = 0, eq = 0), with a
temperature-flat bench source V(vb) in series with the inp side, so that the loop's offset,
read where the 1k resistor meets that source, is the amplifier's own plus V(vb). Each
evaluation is one DC sweep of V(vb) over -10, -5, 0, +5, +10 mV at one code and temperature:
the five raw offsets (the run's own seed, then +-5 mV and +-10 mV on top of it) in one analysis,
after a throwaway point at -15 mV that takes the fresh operating point (each code needs one:
Newton from the last code's point does not converge here). Fresh points come by source stepping
alone (a quarter of gmin stepping's iterations); if that misses, ngspice's transient op may stand
in at the throwaway point only, and an evaluation with any other trouble is run once more with
gmin stepping first (check_log): every point read converged at DC.

1. At -40, 27 and 125 C: codes 0, +31 and -31. LSB(T) = (Vos(+31) - Vos(-31)) / 62 at V(vb) = 0.
2. For each raw offset and temperature, the nearest code: candidate round(-Vos(0) / LSB), then
   its neighbours at that temperature, walking while a neighbour gives a smaller |offset| (the
   code calibration lands on); then that code at the other two temperatures. The candidate is
   simulated at all three temperatures with its neighbours, since the search mostly ends there.
   Codes still missing start another ngspice run (one after another; each later run repeats
   code 0 at 27 C, which must agree to 1 uV, so every run is the same mismatch sample).
3. Prints, as "name = number":
     offset_mv       worst |offset| over the seed's own and the +-5 mV raw offsets, every
                     (calibrate T, read T) pair, read at the same T too   (row offset_drift)
     offset_10mv_mv  the same for +-10 mV                                   (reported)
     lsb_tc_pct      largest |LSB(T) / LSB(27 C) - 1| x 100 over -40 and 125 C (row lsb_tempco)
     lsb_m40_mv, lsb_27_mv, lsb_125_mv, the seed's raw offset at each temperature, the
     thermometer's temperatures, the codes chosen (code_<case>_<T>, magnitude, and _sign), and
     the numbers of evaluations, ngspice runs and retried evaluations, as information.
   drift.json in SIGNOFF_DIR holds every simulated offset and choice.

Any failed simulation, missing file, vector or unreadable line exits non-zero before a figure.
The measurement code is the small pure functions below, held to known answers by
tests/test_drift.py.
"""
import json
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

TEMPS = (-40, 27, 125)
# raw offsets on top of the sample's own: the bench source's value (V) for each case
CASES = {"seed": 0.0, "p5": 5e-3, "m5": -5e-3, "p10": 10e-3, "m10": -10e-3}
GATED = ("seed", "p5", "m5")          # offset_mv
REPORTED = ("p10", "m10")             # offset_10mv_mv
CODE_MAX = 31
# thermometer: 1 mA through 1 kOhm, tc1 = 1e-3 /K about TNOM = 27 C: V(th) = 1 + 1e-3 (T - 27)
TH_TNOM, TH_TC = 27.0, 1e-3
TEMP_TOL = 0.05                       # C
REPEAT_TOL = 1e-6                     # V, code 0 at 27 C repeated in every later run
# each DC sweep of V(vb): a throwaway first point, then the five cases (V)
SETTLE_V = -15e-3
SWEEP = "dc Vb -0.015 0.01 0.005"
MAX_RUNS = 6
COLUMNS = ("v(vb)", "d", "v(th)", "v(t5b)", "v(t4b)", "v(t3b)", "v(t2b)", "v(t1b)", "v(t0b)")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- measurement (pure)

def temp_tag(t):
    return f"m{-t}" if t < 0 else f"{t}"


def code_bits(code):
    """Sign-magnitude levels (t5, t4..t0) of a code; t5 = 1 for a positive code only."""
    if not isinstance(code, int) or abs(code) > CODE_MAX:
        raise BenchError(f"code {code!r} outside -31..+31")
    mag = abs(code)
    return (1 if code > 0 else 0,) + tuple((mag >> k) & 1 for k in (4, 3, 2, 1, 0))


def decode_code(levels, vdd):
    """The code that the DAC's six inputs (t5..t0 buffer outputs, volts) carry; each must sit
    within 10% of a rail."""
    if len(levels) != 6:
        raise BenchError(f"{len(levels)} logic levels, need 6")
    bits = []
    for v in levels:
        if v < 0.1 * vdd:
            bits.append(0)
        elif v > 0.9 * vdd:
            bits.append(1)
        else:
            raise BenchError(f"logic level {v:.4g} V is not at a rail of {vdd:g} V")
    mag = sum(b << k for b, k in zip(bits[1:], (4, 3, 2, 1, 0)))
    return mag if bits[0] else -mag


def thermometer_temp(v_th):
    return TH_TNOM + (v_th - 1.0) / TH_TC


def lsb_from_shifts(v0, vp, vn):
    """LSB (V) from the offsets at codes 0, +31 and -31; a positive code must raise the offset
    and a negative one lower it."""
    for x in (v0, vp, vn):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise BenchError(f"offset {x!r} is not a number")
    if not (vp > v0 > vn):
        raise BenchError(f"codes move the offset the wrong way: Vos(-31) {vn:.4g}, "
                         f"Vos(0) {v0:.4g}, Vos(+31) {vp:.4g} V")
    return (vp - vn) / (2 * CODE_MAX)


def candidate(vos0, lsb):
    """The first guess: round(-Vos(0) / LSB), halves up (floor of x + 1/2), held to -31..+31."""
    if not (isinstance(lsb, (int, float)) and math.isfinite(lsb) and lsb > 0):
        raise BenchError(f"LSB {lsb!r} is not a positive number")
    if not (isinstance(vos0, (int, float)) and math.isfinite(vos0)):
        raise BenchError(f"offset {vos0!r} is not a number")
    c = math.floor(-vos0 / lsb + 0.5)
    return max(-CODE_MAX, min(CODE_MAX, c))


def nearest_code(offsets, start):
    """Walk from `start` to the code of least |offset|: look at the code and its neighbours,
    move to the best while it is strictly better. offsets: {code: offset (V)}.
    Returns (code, set()) when the walk ends, or (None, codes still to simulate)."""
    if not -CODE_MAX <= start <= CODE_MAX:
        raise BenchError(f"start code {start} outside -31..+31")
    cur = start
    while True:
        near = [c for c in (cur - 1, cur, cur + 1) if -CODE_MAX <= c <= CODE_MAX]
        missing = {c for c in near if c not in offsets}
        if missing:
            return None, missing
        for c in near:
            x = offsets[c]
            if not (isinstance(x, (int, float)) and math.isfinite(x)):
                raise BenchError(f"offset at code {c} is {x!r}")
        # ties keep the current code, so the walk never turns back
        best = min(near, key=lambda c: (abs(offsets[c]), c != cur))
        if best == cur:
            return cur, set()
        cur = best


def worst_offset(readings):
    """The reading of largest |offset|: readings are (offset V, label) pairs; first one wins a
    tie. Returns (|offset| V, label)."""
    if not readings:
        raise BenchError("no offsets to judge")
    worst = None
    for x, label in readings:
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise BenchError(f"offset {x!r} ({label}) is not a number")
        if worst is None or abs(x) > worst[0]:
            worst = (abs(x), label)
    return worst


def lsb_tempco_pct(lsb):
    """Largest |LSB(T) / LSB(27) - 1| x 100 over -40 and 125 C; lsb: {temp: LSB}."""
    for t in TEMPS:
        if t not in lsb:
            raise BenchError(f"no LSB at {t} C")
        if not (isinstance(lsb[t], (int, float)) and math.isfinite(lsb[t]) and lsb[t] > 0):
            raise BenchError(f"LSB at {t} C is {lsb[t]!r}")
    return max(abs(lsb[t] / lsb[27] - 1) * 100 for t in TEMPS if t != 27)


def read_eval(path, code, temp, vdd):
    """One evaluation's record (a DC sweep of V(vb) at one code and temperature):
    ({case: offset (V)}, the thermometer's temperature). Every row must show the code on the
    DAC's inputs and the thermometer at `temp`; the five bench offsets must each be there once."""
    tab = m.read_table(path)
    cols = {n: m.column(tab, n, path) for n in COLUMNS}
    n = len(cols["d"])
    out, t_seen = {}, []
    for i in range(n):
        t_meas = thermometer_temp(cols["v(th)"][i])
        t_seen.append(t_meas)
        if abs(t_meas - temp) > TEMP_TOL:
            raise BenchError(f"{path}: row {i + 1} ran at {t_meas:.3f} C, not {temp} C")
        got = decode_code([cols[f"v(t{k}b)"][i] for k in (5, 4, 3, 2, 1, 0)], vdd)
        if got != code:
            raise BenchError(f"{path}: row {i + 1} has code {got} on the DAC, not {code}")
        vb = cols["v(vb)"][i]
        if abs(vb - SETTLE_V) < 1e-6:
            if i != 0:
                raise BenchError(f"{path}: the throwaway point is row {i + 1}, not the first")
            continue
        case = [k for k, v in CASES.items() if abs(vb - v) < 1e-6]
        if len(case) != 1:
            raise BenchError(f"{path}: row {i + 1}: bench offset {vb:.6g} V is none of the cases")
        if case[0] in out:
            raise BenchError(f"{path}: bench offset {vb:.6g} V twice")
        out[case[0]] = cols["d"][i]
    if not n or abs(cols["v(vb)"][0] - SETTLE_V) >= 1e-6:
        raise BenchError(f"{path}: the sweep does not start at its throwaway point")
    missing = [k for k in CASES if k not in out]
    if missing:
        raise BenchError(f"{path}: no row for {', '.join(missing)}")
    return out, sum(t_seen) / len(t_seen)


SEGMENT_BAD = ("error", "aborted", "timestep too small", "no such vector", "not available",
               "transient op failed")


def check_log(text, evals, name="ngspice"):
    """The evaluations that an ngspice log shows as failed (a set of (temp, code)); raises if
    the log is unreadable as a whole. The log is split at the "drift-eval T CODE" line echoed
    before each analysis (ngspice runs line-buffered, so its notes stay in order): every
    evaluation must be there, in order, and nothing may fail before the first.
    Every fresh operating point starts with a stepping note (the deck skips the plain first
    Newton), so the first point of a sweep, a throwaway (SETTLE_V), owns the segment's first
    episode, up to the first "stepping completed" or "transient op finished". A transient
    operating point (ngspice's last resort, not a DC solution) is accepted in that episode only;
    every later point of the sweep then converged at DC, by Newton from its neighbour or by a
    stepping that completed."""
    lines = text.lower().splitlines()
    marks = [i for i, ln in enumerate(lines) if ln.startswith("drift-eval ")]
    try:
        seen = [tuple(int(x) for x in lines[i].split()[1:3]) for i in marks]
    except ValueError:
        raise BenchError(f"{name}: a garbled evaluation mark")
    if not marks or seen != [tuple(e) for e in evals]:
        raise BenchError(f"{name}: the log shows evaluations {seen}, the deck has {list(evals)}")
    for ln in lines[:marks[0]]:
        if any(b in ln for b in SEGMENT_BAD):
            raise BenchError(f"{name}: '{ln.strip()}' before the first analysis")
    failed = set()
    for k, i in enumerate(marks):
        seg = lines[i:marks[k + 1] if k + 1 < len(marks) else len(lines)]
        ends = [j for j, ln in enumerate(seg)
                if "stepping completed" in ln or "transient op finished successfully" in ln]
        optran = [j for j, ln in enumerate(seg) if "transient op started" in ln]
        if (any(b in ln for ln in seg for b in SEGMENT_BAD) or not ends
                or any(j > ends[0] for j in optran)
                or not any("no. of data rows" in ln for ln in seg)):
            failed.add(seen[k])
    return failed


# ---------------------------------------------------------------- the deck

CIRCUIT = """\
.param vsup={vdd}
Vdd vdd 0 {vsup}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6

* the trim bench's loop (benches/trim.sp): bias_mirror + trim_ref + ota_core + trim_dac +
* cal_switch (cal = 0, eq = 0: series input gates on, equalisers off)
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
Xcore vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Xdac vdd 0 idac d1p d1n calb t5b t4b t3b t2b t1b t0b trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn calb eqb gp gn vcm cal_switch

* unity-gain DC loop through the 1 kOhm source resistors; the raw bench offset V(vb) in series
* with the inp side (an ideal VCVS: flat over temperature), so V(lp) = V(inp) + V(vb) and the
* loop's offset V(lp) - V(inn) is the amplifier's own plus V(vb)
Rfp outn lp 1k
Eb lp inp vb 0 1
Vb vb 0 dc 0
Rfn outp inn 1k
CLp outp 0 1p
CLn outn 0 1p

* wire loads as in the trim bench
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_d1p d1p 0 6f
Cw_d1n d1n 0 6f
Cw_gp gp 0 4f
Cw_gn gn 0 4f

* thermometer: 1 mA through 1 kOhm with tc1 = 1e-3 /K, so V(th) = 1 + 1e-3 (T - 27) V shows
* the temperature the devices ran at in every record
Ith 0 th dc 1m
Rth th 0 1k tc1=1e-3

* logic: 0/1 V bench levels, scaled to vdd, through kit buffers (set by alter)
Vl5 l5 0 0
Vl4 l4 0 0
Vl3 l3 0 0
Vl2 l2 0 0
Vl1 l1 0 0
Vl0 l0 0 0
Vlc lc 0 0
Vle le 0 0
E5 a5 0 l5 0 {vsup}
E4 a4 0 l4 0 {vsup}
E3 a3 0 l3 0 {vsup}
E2 a2 0 l2 0 {vsup}
E1 a1 0 l1 0 {vsup}
E0 a0 0 l0 0 {vsup}
Ec ac 0 lc 0 {vsup}
Ee ae 0 le 0 {vsup}
Xb5 t5b a5 vdd 0 sg13g2_buf_1
Xb4 t4b a4 vdd 0 sg13g2_buf_1
Xb3 t3b a3 vdd 0 sg13g2_buf_1
Xb2 t2b a2 vdd 0 sg13g2_buf_1
Xb1 t1b a1 vdd 0 sg13g2_buf_1
Xb0 t0b a0 vdd 0 sg13g2_buf_1
Xbc calb ac vdd 0 sg13g2_buf_4
Xbe eqb ae vdd 0 sg13g2_buf_4
"""


def eval_file(temp, code):
    return f"e_{temp_tag(temp)}_{'p' if code > 0 else 'm' if code < 0 else ''}{abs(code)}.dat"


def deck_text(title, includes, evals, fast=True):
    """The deck for one ngspice run: each (temp, code) of `evals` is one DC sweep of V(vb).
    Fresh operating points skip the plain Newton from zero (it never converges here) and end,
    if the steppings fail, in a short transient op (100 ns, not ngspice's 10 us: check_log
    rejects it past a sweep's throwaway point anyway). fast: source stepping alone (dynamic
    gmin stepping took about 4x the iterations for the same point, to 3e-11 V); else gmin
    stepping, then source stepping, for the evaluations that the fast run missed."""
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
           "* fresh operating points: no plain Newton from zero, " +
           ("source stepping alone" if fast else "gmin then source stepping") +
           ", then a 100 ns transient op",
           "optran 0 0 1 2n 100n 0" if fast else "optran 0 1 1 2n 100n 0"]
    for temp, code in evals:
        ctl.append(f"* {temp} C, code {code:+d}")
        ctl.append(f"option temp={temp}")
        for k, b in zip((5, 4, 3, 2, 1, 0), code_bits(code)):
            ctl.append(f"alter Vl{k} dc = {b}")
        ctl.append(f"echo drift-eval {temp} {code}")
        ctl.append(SWEEP)
        ctl.append("let d = v(lp) - v(inn)")
        ctl.append(f"wrdata {eval_file(temp, code)} {' '.join(COLUMNS)}")
    ctl += [".endc", ".end"]
    return "\n".join([f"* {title}", *[f".include {x}" for x in includes], CIRCUIT, *ctl]) + "\n"


# ---------------------------------------------------------------- running

def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run by signoff as a command bench)")
    return v


def run_deck(run_dir, name, text, evals, files):
    """Write the deck `text` as NAME.sp in run_dir, remove the data files it will write (`files`,
    so that nothing is read from an earlier run), run ngspice on it (log NAME.log) and check the
    log: the evaluations that failed (check_log). benches/bgtrack.py runs its decks through it."""
    path = os.path.join(run_dir, f"{name}.sp")
    for f in files:
        f = os.path.join(run_dir, f)
        if os.path.exists(f):
            os.remove(f)
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(run_dir, f"{name}.log")
    with open(log, "w") as f:
        # line-buffered, so that the notes on stderr stay in order with the echoed marks
        r = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=run_dir, stdout=f,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {r.returncode}; see {log}")
    return check_log(open(log, errors="replace").read(), evals, f"ngspice {name} ({log})")


def ngspice(run_dir, includes, evals, vdd, name, fast):
    """One ngspice run over `evals`: ({(temp, code): ({case: offset}, measured temp)}, the
    evaluations that failed)."""
    text = deck_text(f"{name} at {os.environ.get('SIGNOFF_CORNER', '?')} (benches/drift.py)",
                     includes, evals, fast)
    failed = run_deck(run_dir, name, text, evals, [eval_file(t, c) for t, c in evals])
    got = {(t, c): read_eval(os.path.join(run_dir, eval_file(t, c)), c, t, vdd)
           for t, c in evals if (t, c) not in failed}
    return got, failed


def simulate(run_dir, includes, evals, vdd, k):
    """Run k over `evals`, fast; what it missed once more in ngspice's own order."""
    got, failed = ngspice(run_dir, includes, evals, vdd, f"drift{k}", True)
    if failed:
        more, still = ngspice(run_dir, includes, sorted(failed), vdd, f"drift{k}_retry", False)
        if still:
            raise BenchError(f"run {k}: no operating point at " +
                             ", ".join(f"{t} C code {c:+d}" for t, c in sorted(still)))
        got.update(more)
    return got, sorted(failed)


def main():
    run_dir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    stdcells = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    for f in (header, netlist, stdcells):
        if not os.path.isfile(f):
            raise BenchError(f"no {f}")
    includes = (header, netlist, stdcells)

    table, t_check, retried = {}, {}, []
    want = [(t, c) for t in TEMPS for c in (0, CODE_MAX, -CODE_MAX)]
    runs = 0
    while want:
        runs += 1
        if runs > MAX_RUNS:
            raise BenchError(f"the code searches did not close in {MAX_RUNS} runs")
        evals = sorted(set(want) | ({(27, 0)} if runs > 1 else set()))
        got, failed = simulate(run_dir, includes, evals, vdd, runs)
        retried += failed
        for (t, c), (_, t_meas) in got.items():
            t_check[t] = t_meas
        got = {k: v[0] for k, v in got.items()}
        if runs > 1:
            for case, x in got[(27, 0)].items():
                if abs(x - table[(27, 0)][case]) > REPEAT_TOL:
                    raise BenchError(f"run {runs}: code 0 at 27 C gives {x:.6g} V for {case}, "
                                     f"run 1 {table[(27, 0)][case]:.6g} V: not the same sample")
            del got[(27, 0)]
        table.update(got)

        lsb = {t: lsb_from_shifts(table[(t, 0)]["seed"], table[(t, CODE_MAX)]["seed"],
                                  table[(t, -CODE_MAX)]["seed"]) for t in TEMPS}
        chosen, need = {}, set()
        for case in CASES:
            for t in TEMPS:
                offs = {c: table[(tt, c)][case] for (tt, c) in table if tt == t}
                first = candidate(table[(t, 0)][case], lsb[t])
                code, missing = nearest_code(offs, first)
                if code is None:
                    # the search's codes at its own temperature; its candidate at all three,
                    # since the search mostly ends there and those are then the reads
                    need |= {(t, c) for c in missing} | {(tr, first) for tr in TEMPS}
                else:
                    chosen[(case, t)] = code
                    need |= {(tr, code) for tr in TEMPS}
        want = sorted(need - set(table))

    readings = {}
    for case in CASES:
        readings[case] = [(table[(tr, chosen[(case, tc)])][case],
                           f"{case}: code {chosen[(case, tc)]:+d} chosen at {tc} C, read at {tr} C")
                          for tc in TEMPS for tr in TEMPS]
    worst_g = worst_offset([r for k in GATED for r in readings[k]])
    worst_r = worst_offset([r for k in REPORTED for r in readings[k]])
    tc = lsb_tempco_pct(lsb)

    with open(os.path.join(run_dir, "drift.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                   "seed": os.environ.get("SIGNOFF_SEED", ""),
                   "lsb_v": {str(t): lsb[t] for t in TEMPS},
                   "chosen": {f"{k}@{t}": c for (k, t), c in chosen.items()},
                   "offsets_v": {f"{t}/{c:+d}": table[(t, c)] for (t, c) in sorted(table)},
                   "worst": worst_g[1], "worst_10mv": worst_r[1], "runs": runs,
                   "retried": [list(e) for e in retried]}, f, indent=1)

    figs = {"offset_mv": worst_g[0] * 1e3, "offset_10mv_mv": worst_r[0] * 1e3, "lsb_tc_pct": tc}
    for t in TEMPS:
        figs[f"lsb_{temp_tag(t)}_mv"] = lsb[t] * 1e3
    for t in TEMPS:
        figs[f"temp_check_{temp_tag(t)}_c"] = t_check[t]
    # signed quantities as magnitudes, signs apart
    for t in TEMPS:
        v = table[(t, 0)]["seed"]
        figs[f"vos_seed_{temp_tag(t)}_mv"] = abs(v) * 1e3
        figs[f"vos_seed_{temp_tag(t)}_sign"] = 1 if v >= 0 else -1
    for case in CASES:
        for t in TEMPS:
            c = chosen[(case, t)]
            figs[f"code_{case}_{temp_tag(t)}"] = abs(c)
            figs[f"code_{case}_{temp_tag(t)}_sign"] = 1 if c >= 0 else -1
    figs["evaluations"] = len(table)
    figs["ngspice_runs"] = runs
    figs["retried"] = len(retried)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"drift bench: worst {worst_g[1]}; of +-10 mV, {worst_r[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, m.MeasureError, OSError, ValueError) as e:
        print(f"drift bench: {e}", file=sys.stderr)
        sys.exit(1)
