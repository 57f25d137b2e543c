#!/usr/bin/env python3
"""Calibration yield on the amplifier's model, outside CI (`make yield`).

For each corner of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), 500 calibrations
of pegged_ota_model by trim_sar (model/yield_tb.sv, Icarus, DT_NS = 1) for each of two spreads
of the raw offset, each die with its own trim LSB, with the latch's offset and noise from its
own runs. Steps:

1. Model parameters: `signoff sim signoff/pegged_ota.toml model -j 2` (the `model` bench,
   model/model_bench.py), then build/signoff/pegged_ota.sim.model/spec/model/CORNER/
   model_params.json. A missing file or key fails.
2. Raw offsets: (a) normal, mean the corner's nominal offset (VOS of step 1, no mismatch) and
   sigma the rms, about that mean, of the six fixed-seed mismatch draws of the `cal` bench at
   the same corner from CI's last `signoff run` (build/signoff/pegged_ota/spec/cal/
   CORNER_sample_N/post.log: offset_before_mv and offset_before_sign). Missing folders fail:
   run `make test` first. (b) uniform over +-12 mV (the specified trim range).
3. Each die's LSB: the replica in trim_ref sets the DAC's unit, so its mismatch moves the LSB
   from die to die. Drawn per die from a normal spread whose mean and sigma (n - 1 in the
   denominator) are those of lsb_mv of the `trim` bench's six fixed-seed mismatch runs at the
   same corner (lsb_mv = (shift at +31 - shift at -31) / 62), split between the two signs in
   the ratio LSB_P : LSB_N of step 1. The runs: CI's (build/signoff/pegged_ota/spec/trim/
   CORNER_sample_N/post.log) if that folder holds mismatch runs of `trim`, else this script's
   own, `signoff sim signoff/pegged_ota.toml trim --corner ... --samples 6 -j 2 --out
   build/yield/trim`. A missing run or figure, one that is not a positive number, or six equal
   figures (no mismatch drawn) fail. The model's own LSB_P and LSB_N stay step 1's; the bench
   adds the die's difference (model/yield_tb.sv).
4. The latch: `signoff sim sweeps/latch.toml latch_trip --samples 20 --corner ... -j 2` (20
   fixed-seed mismatch draws at each corner; its trip point on a slow ramp at 0.6 V common
   mode, clocked at 2 MHz) and the nominal runs of latch_trip, latch_noise and amp_noise.
   Offset spread: normal, mean the nominal latch's offset, sigma the rms of the 20 draws about
   it. Noise per decision, an estimate from .noise (ngspice's devices are silent in transient):
   the latch's input pair over its integration time, and the amplifier's own input-referred
   noise over one clock period (the open-loop integration before the latch fires), taken to
   the model's output by the model's gain over that period, G_T; the two add in quadrature as
   the latch's VN_RMS. Both are added where sa_latch_model adds them: at the amplifier's output.
5. The bench: 500 draws per spread per corner, at most two simulations at once; plus the
   cross-check, the model on the 30 raw offsets of step 2 with no latch offset or noise and
   the nominal LSBs of step 1, against the codes the transistor runs kept.
6. Prints per corner and spread: the yield of offset after calibration <= 0.6 mV (binding)
   and <= 0.3 mV (stretch), the worst draw, the code histogram, every failed draw; checks the
   codes against nearest-code rounding (an ideal SAR on the same draws and the same dies'
   LSBs: every draw whose code differs must lie within the decision's error of a rounding
   boundary). Writes build/yield/yield.json and doc/yield.md (generated).

Exit 1 if a step or run failed, a figure was missing, the rounding check failed, or a draw
missed the binding limit (the results are written all the same).

    python3 sweeps/yield.py [--draws N] [--corners tt,ss_hot] [--cal-runs DIR]

--draws and --corners make a reduced run, for checking the script: it writes
build/yield/reduced/yield.json and yield.md, never doc/yield.md or build/yield/yield.json
(which the datasheet reads). --cal-runs reads step 2's draws from another folder of the same
layout (for instance a `signoff sim ... cal --samples 6` run's spec/cal).
"""
import argparse
import concurrent.futures as cf
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "yield")
DOC = os.path.join(ROOT, "doc", "yield.md")
LOCKED = os.path.join(ROOT, "..", "shared", "lock", "signoff", "pegged_ota.limits.toml")
CONFIG = "sweeps/latch.toml"
MODEL_RUNS = os.path.join(ROOT, "build", "signoff", "pegged_ota.sim.model", "spec", "model")
CAL_RUNS = os.path.join(ROOT, "build", "signoff", "pegged_ota", "spec", "cal")
TRIM_RUNS = os.path.join(ROOT, "build", "signoff", "pegged_ota", "spec", "trim")
TRIM_OWN = os.path.join(OUT, "trim")       # --out of this script's own trim runs
REDUCED = os.path.join(OUT, "reduced")      # where a reduced run writes

ALL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SPREADS = ["normal", "uniform"]
FULL_DRAWS = 500
# the corners and draws of this run: all and FULL_DRAWS unless --corners / --draws (main)
CORNERS = list(ALL_CORNERS)
DRAWS = FULL_DRAWS
CAL_SAMPLES = 6            # the locked rows' samples = 6 at each corner
TRIM_SAMPLES = 6           # the trim row over mismatch seeds: samples = 6 at each corner
LATCH_SAMPLES = 20
UNIFORM_MV = 12.0          # the specified trim range
LIMIT_MV = 0.6             # offset_cal (binding)
STRETCH_MV = 0.3           # offset_cal_stretch
JOBS = 2                   # simulations at once (the machine is shared)
MODEL_KEYS = ["A0", "GBW_HZ", "FP2_HZ", "CIN_F", "SR_VPUS", "VOD_MAX", "VOD_MIN", "VOS",
              "LSB_P", "LSB_N"]
OVERRIDES = ["A0", "GBW_HZ", "FP2_HZ", "CIN_F", "SR_VPUS", "VOD_MAX", "VOD_MIN", "LSB_P", "LSB_N"]
HALF = 0.5                 # the model's default; model_params.json carries no HALF
T_DECISION = 500e-9        # one clock period at 2 MHz: eq fall to lclk rise (trim_sar R5)
NOISE_SIGMAS = 6.0         # decision error bound: |voff| + 6 VN_RMS, over G_T
SEED_VOS = {"normal": 11000, "uniform": 12000}      # + corner index: numpy draws
SEED_NOISE = {"normal": 21, "uniform": 41}          # + corner index: the latch model's SEED
SEED_LSB = {"normal": 31000, "uniform": 32000}      # + corner index: numpy draws of the die's LSB
# chi-square quantiles (2.5%, 97.5%) for a sigma's 95% range: 6 dof (rms about a known mean),
# 5 dof (sample sigma about the sample's mean)
CHI2_6 = (1.2373, 14.449)
CHI2_5 = (0.8312, 12.833)
SIM_FILES = ["model/yield_tb.sv", "model/pegged_ota_model.sv", "model/sa_latch_model.sv",
             "rtl/trim_sar.sv"]


class YieldError(Exception):
    pass


def rel(p):
    return os.path.relpath(p, ROOT)


def log(msg):
    print(msg, flush=True)


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise YieldError(f"git {' '.join(args)}: {r.stderr.strip()}")
    return r.stdout


def read_figures(path):
    """The "name = number" lines of a post.log (sweeplib's reader). A missing file or an
    unreadable figure is an error."""
    if not os.path.isfile(path):
        raise YieldError(f"missing {rel(path)}")
    try:
        return sweeplib.read_figures(path)
    except ValueError as e:
        raise YieldError(str(e))


def need(figs, names, path):
    miss = [n for n in names if n not in figs]
    if miss:
        raise YieldError(f"{rel(path)}: no {', '.join(miss)}")
    return [figs[n] for n in names]


def signoff_sim(args, logname):
    """Run `signoff sim ...` from the root; its output goes to build/yield/logs/. Returns the
    exit code and the output; the caller reads the run folders (never the exit code alone)."""
    cmd = ["signoff", "sim", *args]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    path = os.path.join(OUT, "logs", logname)
    with open(path, "w") as f:
        f.write(" ".join(cmd) + f"\nexit {r.returncode}\n" + r.stdout + r.stderr)
    log(f"  {' '.join(cmd)}: exit {r.returncode}, {time.time() - t0:.0f} s (log {rel(path)})")
    return r.returncode, r.stdout + r.stderr, " ".join(cmd)


# ------------------------------------------------------------------ inputs


def check_corners():
    """sweeps/latch.toml must carry the locked file's corners, unchanged."""
    if not os.path.isfile(LOCKED):
        raise YieldError(f"missing the locked limits file {os.path.normpath(LOCKED)}")
    with open(LOCKED, "rb") as f:
        locked = {c["name"]: c for c in tomllib.load(f).get("corner", [])}
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        ours = {c["name"]: c for c in tomllib.load(f).get("corner", [])}
    if list(locked) != ALL_CORNERS:
        raise YieldError(f"the locked corners are {list(locked)}, this script knows {ALL_CORNERS}")
    if locked != ours:
        raise YieldError(f"{CONFIG}: its corners differ from the locked file's")


def device_line(text, name):
    m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", text, re.M)
    if not m:
        raise YieldError(f"no device {name}")
    params = dict(re.findall(r"(\w+)=(\S+)", m.group(6)))
    return m.group(5), params


def check_pair_copy():
    """sweeps/latch_noise.sp copies XM1, XM2, XM7 of spice/sa_latch.sp: hold the copy to it."""
    cell = open(os.path.join(ROOT, "spice", "sa_latch.sp")).read()
    deck = open(os.path.join(ROOT, "sweeps", "latch_noise.sp")).read()
    for dev in ("XM1", "XM2", "XM7"):
        try:
            a, b = device_line(cell, dev), device_line(deck, dev + "c")
        except YieldError as e:
            raise YieldError(f"sa_latch pair copy: {e}")
        if a != b:
            raise YieldError(f"sweeps/latch_noise.sp {dev}c is not spice/sa_latch.sp {dev}: "
                             f"{b} against {a}")


def cal_draws(base=CAL_RUNS):
    """The six mismatch draws of the `cal` bench at each corner: raw offset (signed, V), and
    the code and offset after that the transistors gave."""
    if not os.path.isdir(base):
        raise YieldError(f"missing {rel(base)}: CI's `signoff run` of signoff/pegged_ota.toml "
                         "has not been run here; run `make test` first")
    out = {}
    for c in CORNERS:
        rows = []
        for n in range(1, CAL_SAMPLES + 1):
            p = os.path.join(base, f"{c}_sample_{n}", "post.log")
            if not os.path.isfile(p):
                raise YieldError(f"missing {rel(p)}: run `make test` first")
            figs = read_figures(p)
            mv, sg, cs, cm, am = need(figs, ["offset_before_mv", "offset_before_sign", "code_sign",
                                             "code_mag", "offset_after_mv"], p)
            if sg not in (1, -1) or cs not in (1, -1):
                raise YieldError(f"{rel(p)}: a sign is neither +1 nor -1")
            rows.append({"sample": n, "vos": sg * mv * 1e-3, "code": int(cs * cm), "t5": int(cs > 0),
                         "after_mv": am, "post_log": rel(p),
                         "mtime": datetime.datetime.fromtimestamp(os.path.getmtime(p)).isoformat(timespec="seconds")})
        out[c] = rows
    return out


# ------------------------------------------------------------------ each die's LSB


def lsb_spread(values):
    """Mean and sigma (n - 1 in the denominator) of one corner's lsb_mv over the trim runs'
    mismatch seeds, in the figures' unit, and the sigma's 95% range for TRIM_SAMPLES figures
    (chi-square, n - 1 dof). Fewer than two figures, one that is not a positive finite
    number, or figures all equal (the runs drew no mismatch) fail."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2:
        raise YieldError(f"lsb spread: {len(np.atleast_1d(v))} figures, two or more are needed")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise YieldError(f"lsb spread: a figure is not a positive number: {v.tolist()}")
    if np.ptp(v) == 0:
        raise YieldError(f"lsb spread: all {len(v)} figures equal {v[0]:g}: the runs drew no mismatch")
    mean, sigma = float(v.mean()), float(v.std(ddof=1))
    lo, hi = CHI2_5 if len(v) == 6 else (None, None)
    return {"mean": mean, "sigma": sigma,
            "sigma_lo": sigma * math.sqrt(5 / hi) if hi else None,
            "sigma_hi": sigma * math.sqrt(5 / lo) if lo else None}


def read_trim_runs(base, corners):
    """lsb_mv and range_mv of the trim runs base/CORNER_sample_N/post.log, N = 1..TRIM_SAMPLES,
    per corner. A missing run or figure, or an unreadable one, fails."""
    out = {}
    for c in corners:
        lsb, rng, logs = [], [], []
        for n in range(1, TRIM_SAMPLES + 1):
            p = os.path.join(base, f"{c}_sample_{n}", "post.log")
            a, r = need(read_figures(p), ["lsb_mv", "range_mv"], p)
            lsb.append(a)
            rng.append(r)
            logs.append(p)
        out[c] = {"lsb_mv": lsb, "range_mv": rng, "post_logs": [rel(p) for p in logs],
                  "oldest": datetime.datetime.fromtimestamp(min(os.path.getmtime(p) for p in logs))
                  .isoformat(timespec="seconds")}
    return out


def has_sample_runs(base):
    """Whether a bench's run folder holds mismatch runs (CORNER_sample_N)."""
    return os.path.isdir(base) and any(re.fullmatch(r"\w+_sample_\d+", d) for d in os.listdir(base))


def trim_runs():
    """The trim runs behind each die's LSB: CI's if its folder holds mismatch runs of `trim`,
    else this script's own. Returns the figures per corner and where they came from."""
    if has_sample_runs(TRIM_RUNS):
        runs = read_trim_runs(TRIM_RUNS, CORNERS)
        return runs, {"source": "CI's last `signoff run`", "folder": rel(TRIM_RUNS), "command": None}
    args = ["signoff/pegged_ota.toml", "trim", "--corner", ",".join(CORNERS), "--samples",
            str(TRIM_SAMPLES), "-j", str(JOBS), "--out", rel(TRIM_OWN)]
    code, _, cmd = signoff_sim(args, "trim.log")
    base = os.path.join(TRIM_OWN, "spec", "trim")
    try:
        runs = read_trim_runs(base, CORNERS)
    except YieldError as e:
        raise YieldError(f"trim runs: {e} (exit {code}; see build/yield/logs/trim.log)")
    stale = [c for c in CORNERS if any(os.path.getmtime(os.path.join(ROOT, p)) < START
                                       for p in runs[c]["post_logs"])]
    if stale:
        raise YieldError(f"trim runs: {', '.join(stale)}: post.log older than this run")
    return runs, {"source": "this script's own run", "folder": rel(base), "command": cmd, "exit": code}


def die_lsbs(rng, mean_mv, sigma_mv, n, lp_nom, ln_nom):
    """n dies' LSBs (V) for positive and negative codes: each die's mean LSB a normal draw
    (mean_mv, sigma_mv: the trim runs' lsb_mv), split between the signs in the nominal ratio
    lp_nom : ln_nom (the model bench's LSB_P : LSB_N), so that (lsb_p + lsb_n) / 2 is the
    draw, as lsb_mv is (shift(+31) - shift(-31)) / 62. A draw that is not positive fails."""
    if not (lp_nom > 0 and ln_nom > 0):
        raise YieldError(f"nominal LSBs {lp_nom:g}, {ln_nom:g} V: not positive")
    lsb = rng.normal(mean_mv, sigma_mv, n) * 1e-3
    if np.any(lsb <= 0):
        raise YieldError(f"an LSB draw is not positive (mean {mean_mv:g} mV, sigma {sigma_mv:g} mV)")
    mid = (lp_nom + ln_nom) / 2
    return lsb * (lp_nom / mid), lsb * (ln_nom / mid)


def model_params():
    code, text, cmd = signoff_sim(["signoff/pegged_ota.toml", "model", "--corner", ",".join(CORNERS),
                                   "-j", str(JOBS)], "model.log")
    params, faults = {}, []
    for c in CORNERS:
        p = os.path.join(MODEL_RUNS, c, "model_params.json")
        if not os.path.isfile(p):
            faults.append(f"missing {rel(p)}")
            continue
        with open(p) as f:
            d = json.load(f)
        miss = [k for k in MODEL_KEYS if not isinstance(d.get(k), (int, float))]
        if miss:
            faults.append(f"{rel(p)}: no {', '.join(miss)}")
            continue
        if os.path.getmtime(p) < START:
            faults.append(f"{rel(p)} is older than this run")
            continue
        params[c] = {k: float(d[k]) for k in MODEL_KEYS}
    if faults:
        raise YieldError("model bench: " + "; ".join(faults) + f" (exit {code}; see build/yield/logs/model.log)")
    rows = [ln for ln in text.splitlines() if ln.startswith("row ")]
    return params, {"command": cmd, "exit": code, "rows": rows}


def latch_runs():
    """The latch's mismatch draws and the nominal runs; returns the figures per corner."""
    # --corner: a sampled run is at the typical corner alone unless the corners are named
    corners = ",".join(CORNERS)
    code_t, text_t, cmd_t = signoff_sim([CONFIG, "latch_trip", "--samples", str(LATCH_SAMPLES),
                                         "--corner", corners, "-j", str(JOBS), "--out",
                                         "build/yield/latch_trip"], "latch_trip.log")
    code_n, text_n, cmd_n = signoff_sim([CONFIG, "latch_trip", "latch_noise", "amp_noise",
                                         "--corner", corners, "-j", str(JOBS), "--out",
                                         "build/yield/nominal"], "nominal.log")
    faults, out = [], {}
    base_t = os.path.join(OUT, "latch_trip", "spec", "latch_trip")
    base_n = os.path.join(OUT, "nominal", "spec")
    for c in CORNERS:
        try:
            offs, hyst = [], []
            for n in range(1, LATCH_SAMPLES + 1):
                p = os.path.join(base_t, f"{c}_sample_{n}", "post.log")
                o, h = need(read_figures(p), ["latch_offset_mv", "hysteresis_mv"], p)
                offs.append(o)
                hyst.append(h)
            p = os.path.join(base_n, "latch_trip", c, "post.log")
            (nom,) = need(read_figures(p), ["latch_offset_mv"], p)
            p = os.path.join(base_n, "latch_noise", c, "post.log")
            t_int, vn_l, white_l = need(read_figures(p), ["t_int_ns", "vn_latch_uv", "vn_white_nv"], p)
            p = os.path.join(base_n, "amp_noise", c, "post.log")
            vn_a, vn_aw, d1k, d100k, d1m, tdec, vodc = need(
                read_figures(p), ["vn_amp_uv", "vn_amp_white_uv", "vn_1khz_nv", "vn_100khz_nv",
                                  "vn_1mhz_nv", "t_decision_ns", "vod_dc_mv"], p)
            if abs(tdec * 1e-9 - T_DECISION) > 1e-12:
                raise YieldError(f"{rel(p)}: integrated over {tdec} ns, this script uses "
                                 f"{T_DECISION * 1e9} ns")
        except YieldError as e:
            faults.append(str(e))
            continue
        offs = np.array(offs)
        out[c] = {"samples": LATCH_SAMPLES, "seeds": list(range(1, LATCH_SAMPLES + 1)),
                  "offsets_mv": offs.tolist(), "nominal_mv": nom,
                  "sigma_mv": float(np.sqrt(np.mean((offs - nom) ** 2))),
                  "sample_mean_mv": float(offs.mean()), "sample_std_mv": float(offs.std(ddof=1)),
                  "hysteresis_max_mv": float(np.max(np.abs(hyst))),
                  "t_int_ns": t_int, "vn_latch_uv": vn_l, "vn_latch_white_nv": white_l,
                  "vn_amp_in_uv": vn_a, "vn_amp_in_white_uv": vn_aw,
                  "amp_density_nv": {"1kHz": d1k, "100kHz": d100k, "1MHz": d1m},
                  "amp_vod_dc_mv": vodc,
                  "runs": {"mismatch": rel(base_t) + f"/{c}_sample_1..{LATCH_SAMPLES}",
                           "nominal": rel(base_n) + f"/{{latch_trip,latch_noise,amp_noise}}/{c}"}}
    if faults:
        raise YieldError("latch runs: " + "; ".join(faults) +
                         f" (exits {code_t}, {code_n}; see build/yield/logs/)")
    return out, {"mismatch": {"command": cmd_t, "exit": code_t},
                 "nominal": {"command": cmd_n, "exit": code_n}}


def gain_over(p, t):
    """The model's small-signal gain from ve to vod at t after eq's release: its two poles,
    A0 / ((1 + s/p1) (1 + s/p2)), step response at t (pegged_ota_model's equations)."""
    w = 2 * math.pi * p["GBW_HZ"]
    p1, p2 = w / p["A0"], 2 * math.pi * p["FP2_HZ"]
    return p["A0"] * (1 - (p2 * math.exp(-p1 * t) - p1 * math.exp(-p2 * t)) / (p2 - p1))


# ------------------------------------------------------------------ the bench


def ideal_codes(vos, lp, ln, half=HALF):
    """trim_sar on the model with an ideal decision (q = 1 when the trial's offset is below 0):
    the nearest code, with the model's half-unit cell."""
    vos = np.asarray(vos, dtype=float)
    q0 = (vos + half * lp) < 0
    mag = np.zeros(vos.shape, dtype=int)
    for bit in (16, 8, 4, 2, 1):
        trial = mag + bit
        vt = np.where(q0, vos + trial * lp - half * ln, vos - trial * ln + half * lp)
        keep = (vt < 0) == q0
        mag = np.where(keep, trial, mag)
    return np.where(q0, mag, -mag)


def boundaries(lp, ln, half=HALF):
    m = np.arange(1, 32)
    return np.concatenate([m * ln - half * lp, -(m * lp - half * ln), [-half * lp]])


def after_of(vos, code, lp, ln):
    return np.abs(vos + np.where(code > 0, code * lp, code * ln))


def compile_cmd(params, vn_rms, seed, vvp):
    """iverilog's command for yield_tb at the corner's nominal model parameters."""
    cmd = ["iverilog", "-g2012", "-s", "yield_tb", "-o", vvp]
    cmd += [f"-Pyield_tb.{k}={params[k]:.9e}" for k in OVERRIDES]
    cmd += [f"-Pyield_tb.HALF={HALF:.9e}", f"-Pyield_tb.VN_RMS={vn_rms:.9e}", f"-Pyield_tb.SEED={seed}"]
    return cmd + [os.path.join(ROOT, s) for s in SIM_FILES]


def run_bench(tag, params, vn_rms, seed, draws, d=os.path.join(OUT, "sim")):
    """Compile and run yield_tb in folder d on the draws [(index, vos, voff, lsb_p, lsb_n)], the
    model at the corner's nominal parameters and each die at its own LSBs; returns the parsed
    rows."""
    fin, fout, vvp = (os.path.join(d, f"{tag}.{x}") for x in ("draws", "out", "vvp"))
    with open(fin, "w") as f:
        f.write(f"# generated by sweeps/yield.py: {tag}; index vos voff lsb_p lsb_n (V)\n")
        for i, v, o, lp, ln in draws:
            f.write(f"{i} {v:.9e} {o:.9e} {lp:.9e} {ln:.9e}\n")
    for p in (fout, vvp):
        if os.path.exists(p):
            os.remove(p)
    r = subprocess.run(compile_cmd(params, vn_rms, seed, vvp), capture_output=True, text=True)
    if r.returncode != 0:
        raise YieldError(f"{tag}: iverilog exit {r.returncode}: {(r.stdout + r.stderr).strip()[:400]}")
    r = subprocess.run(["vvp", "-n", vvp, f"+draws={fin}", f"+out={fout}"], capture_output=True,
                       text=True, cwd=d)
    if r.returncode != 0 or not os.path.isfile(fout):
        raise YieldError(f"{tag}: vvp exit {r.returncode}: {(r.stdout + r.stderr).strip()[:400]}")
    rows, t_int, end = [], None, None
    with open(fout) as f:
        for ln in f:
            if ln.startswith("# t_int_ns"):
                t_int = [float(x) for x in re.findall(r"=(\S+)", ln)]
            elif ln.startswith("# end"):
                end = ln.strip()
            elif not ln.startswith("#") and ln.strip():
                w = ln.split()
                if len(w) != 10:
                    raise YieldError(f"{tag}: unreadable line in {rel(fout)}: {ln.strip()}")
                rows.append({"index": int(w[0]), "vos": float(w[1]), "voff": float(w[2]),
                             "lsb_p": float(w[3]), "lsb_n": float(w[4]),
                             "code": int(w[5]), "t5": int(w[6]), "after": float(w[7]),
                             "done_ns": float(w[8]), "status": w[9]})
    if end is None or t_int is None:
        raise YieldError(f"{tag}: {rel(fout)} has no end line (the bench stopped early)")
    if len(rows) != len(draws) or [r["index"] for r in rows] != [x[0] for x in draws]:
        raise YieldError(f"{tag}: {len(rows)} results for {len(draws)} draws")
    for r, x in zip(rows, draws):
        if any(abs(r[k] - v) > 1e-6 * abs(v) for k, v in (("vos", x[1]), ("voff", x[2]),
                                                           ("lsb_p", x[3]), ("lsb_n", x[4]))):
            raise YieldError(f"{tag}: draw {x[0]} came back as {r}, not as sent ({x})")
    if abs(t_int[0] - T_DECISION * 1e9) > 1e-3 or abs(t_int[1] - T_DECISION * 1e9) > 1e-3:
        raise YieldError(f"{tag}: the integration before the latch fires is {t_int} ns, "
                         f"this script (and sweeps/yield_post.py) take {T_DECISION * 1e9} ns")
    return rows


def analyse(rows, vn_rms, g_t):
    """Yields, worst draw, histogram, failures, and the check against nearest-code rounding,
    each draw at its own die's LSBs (the rows' lsb_p, lsb_n)."""
    ok = [r for r in rows if r["status"] == "ok"]
    bad_runs = [r for r in rows if r["status"] != "ok"]
    vos = np.array([r["vos"] for r in ok])
    code = np.array([r["code"] for r in ok], dtype=int)
    after = np.array([r["after"] for r in ok])
    lp = np.array([r["lsb_p"] for r in ok])
    ln = np.array([r["lsb_n"] for r in ok])
    half_lsb = np.maximum(lp, ln) / 2
    # the bench's after against this script's arithmetic
    if len(ok) and np.max(np.abs(after - after_of(vos, code, lp, ln))) > 1e-9:
        raise YieldError("the bench's offset after differs from |vos + code LSB|")
    n = len(rows)
    y06 = int(np.sum(after <= LIMIT_MV * 1e-3))
    y03 = int(np.sum(after <= STRETCH_MV * 1e-3))
    ideal = ideal_codes(vos, lp, ln)
    ideal_after = after_of(vos, ideal, lp, ln)
    differ = np.where(code != ideal)[0]
    dist = np.array([np.min(np.abs(vos[k] - boundaries(lp[k], ln[k]))) for k in differ])
    voff = np.array([r["voff"] for r in ok])
    bound = (np.abs(voff[differ]) + NOISE_SIGMAS * vn_rms) / g_t + 1e-6 if len(differ) else np.array([])
    beyond = [int(k) for k, d, b in zip(differ, dist, bound) if d > b]
    w = int(np.argmax(after)) if len(ok) else None
    hist = {str(c): int(np.sum(code == c)) for c in range(-31, 32)}
    fails = [r for r in ok if r["after"] > LIMIT_MV * 1e-3] + bad_runs
    stretch_miss = [r for r in ok if r["after"] > STRETCH_MV * 1e-3]
    in_range = (vos > -(31.5 * lp)) & (vos < 31.5 * ln)
    return {
        "draws": n, "ok": len(ok), "failed_runs": bad_runs,
        "yield_0p6": {"count": y06, "pct": 100.0 * y06 / n},
        "yield_0p3": {"count": y03, "pct": 100.0 * y03 / n},
        "nearest_code": {
            "yield_0p6": int(np.sum(ideal_after <= LIMIT_MV * 1e-3)),
            "yield_0p3": int(np.sum(ideal_after <= STRETCH_MV * 1e-3)),
            "max_after_mv": float(np.max(ideal_after) * 1e3) if len(ok) else None,
            "half_lsb_mv": float(np.max(half_lsb) * 1e3) if len(ok) else None,
            "half_lsb_min_mv": float(np.min(half_lsb) * 1e3) if len(ok) else None,
            # what rounding alone leaves under 0.3 mV for offsets spread evenly over a code
            "expected_0p3": float(np.sum(np.minimum(1.0, STRETCH_MV * 1e-3 / half_lsb))),
            "half_lsb_over_0p3": int(np.sum(half_lsb > STRETCH_MV * 1e-3)),
            "codes_differ": len(differ),
            "differ_max_dist_uv": float(np.max(dist) * 1e6) if len(differ) else 0.0,
            "differ_bound_uv": float(np.max(bound) * 1e6) if len(differ) else None,
            "beyond_bound": beyond,
            "in_range": int(np.sum(in_range)),
        },
        "worst": None if w is None else {k: ok[w][k] for k in ("index", "vos", "voff", "lsb_p", "lsb_n",
                                                               "code", "after")},
        "histogram": hist,
        "plus_zero": int(np.sum((code == 0) & (np.array([r["t5"] for r in ok]) == 1))),
        "done_ns_max": float(max(r["done_ns"] for r in ok)) if ok else None,
        "failures": fails, "stretch_misses": stretch_miss,
    }


def results_list(res, rows):
    """The results as the datasheet generator (doc/datasheet.py) reads them: one record per
    corner and spread, figures in mV, with every draw's offset after."""
    out = []
    for c in CORNERS:
        for s in SPREADS:
            a = res[c][s]
            w = a["worst"]
            out.append({
                "corner": c, "spread": s, "draws": a["draws"], "ok": a["ok"],
                "yield_0p6_count": a["yield_0p6"]["count"], "yield_0p6_pct": a["yield_0p6"]["pct"],
                "yield_0p3_count": a["yield_0p3"]["count"], "yield_0p3_pct": a["yield_0p3"]["pct"],
                "worst": {"index": w["index"], "vos_mv": w["vos"] * 1e3, "voff_mv": w["voff"] * 1e3,
                          "lsb_p_mv": w["lsb_p"] * 1e3, "lsb_n_mv": w["lsb_n"] * 1e3,
                          "code": w["code"], "offset_after_mv": w["after"] * 1e3},
                "offsets_after_mv": [r["after"] * 1e3 for r in rows[(c, s)] if r["status"] == "ok"],
                "histogram": a["histogram"], "plus_zero": a["plus_zero"],
                "nearest_code": a["nearest_code"], "done_ns_max": a["done_ns_max"],
                "failures": a["failures"], "failed_runs": a["failed_runs"],
                "stretch_misses": a["stretch_misses"]})
    return out


# ------------------------------------------------------------------ report


def mv(x, d=3):
    return f"{x * 1e3:+.{d}f}"


def draw_text(r):
    return (f"#{r['index']}: vos {mv(r['vos'])} mV, voff {mv(r['voff'], 2)} mV, LSB "
            f"{r['lsb_p'] * 1e3:.4f}/{r['lsb_n'] * 1e3:.4f} mV, code {r['code']:+d}, "
            f"after {r['after'] * 1e3:.3f} mV" + ("" if r["status"] == "ok" else f" ({r['status']})"))


def tables(res, lat, sig, lsbs, params, gts, vns, xcheck):
    """The printed and the Markdown tables (the same rows)."""
    out = {}
    head = ["| corner | spread | <= 0.6 mV (binding) | <= 0.3 mV (stretch) | nearest-code rounding: "
            "<= 0.3 mV, max after | half LSB, over the dies | worst draw (raw offset, latch offset, "
            "die's LSB +/-, code, after) | "
            "codes off nearest (max distance to a boundary / decision bound) |",
            "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for s in SPREADS:
            a = res[c][s]
            nc = a["nearest_code"]
            w = a["worst"]
            diff = (f"{nc['codes_differ']} ({nc['differ_max_dist_uv']:.1f} uV / "
                    f"{nc['differ_bound_uv']:.1f} uV)" if nc["codes_differ"] else "0")
            head.append(
                f"| {c} | {s} | {a['yield_0p6']['count']}/{a['draws']} ({a['yield_0p6']['pct']:.1f}%) | "
                f"{a['yield_0p3']['count']}/{a['draws']} ({a['yield_0p3']['pct']:.1f}%) | "
                f"{nc['yield_0p3']}/{a['draws']}, {nc['max_after_mv']:.3f} mV | "
                f"{nc['half_lsb_min_mv']:.3f}..{nc['half_lsb_mv']:.3f} mV | "
                f"{mv(w['vos'])} mV, {mv(w['voff'], 2)} mV, {w['lsb_p'] * 1e3:.4f}/{w['lsb_n'] * 1e3:.4f} mV, "
                f"{w['code']:+d}, {w['after'] * 1e3:.3f} mV | {diff} |")
    out["yield"] = head
    t = [f"| corner | half LSB, over the dies | uniform spread, <= 0.3 mV: expected from rounding, the sum "
         "over the draws of min(1, 0.3 mV / the die's half LSB) | simulated |", "|---|---|---|---|"]
    for c in CORNERS:
        nc = res[c]["uniform"]["nearest_code"]
        t.append(f"| {c} | {nc['half_lsb_min_mv']:.3f}..{nc['half_lsb_mv']:.3f} mV | {nc['expected_0p3']:.0f} | "
                 f"{res[c]['uniform']['yield_0p3']['count']} |")
    out["analytic"] = t
    t = [f"| corner | trim runs' lsb_mv, seeds 1-{TRIM_SAMPLES} | mean | sigma (n - 1) | 95% range of sigma "
         "(chi-square, 5 dof) | range_mv, smallest of the seeds | nominal LSB (model bench), mean of + and - | "
         "dies drawn: LSB min..max (both spreads) |",
         "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        L = lsbs[c]
        t.append(f"| {c} | {', '.join(f'{x:.4f}' for x in L['lsb_mv'])} mV | {L['mean_mv']:.4f} mV | "
                 f"{L['sigma_mv']:.4f} mV | {L['sigma_lo_mv']:.4f}-{L['sigma_hi_mv']:.4f} mV | "
                 f"{min(L['range_mv']):.2f} mV | {(params[c]['LSB_P'] + params[c]['LSB_N']) / 2 * 1e3:.4f} mV | "
                 f"{L['drawn_min_mv']:.4f}..{L['drawn_max_mv']:.4f} mV |")
    out["lsb"] = t
    t = ["| corner | raw offset: mean (nominal VOS) | sigma (rms of 6 seeds about it) | 95% range of sigma "
         "(chi-square, 6 dof) | nominal LSB_P / LSB_N (model bench) | G_T (model, 500 ns) |",
         "|---|---|---|---|---|---|"]
    for c in CORNERS:
        t.append(f"| {c} | {params[c]['VOS'] * 1e6:+.3f} uV | {sig[c]['sigma'] * 1e3:.3f} mV | "
                 f"{sig[c]['sigma_lo'] * 1e3:.2f}-{sig[c]['sigma_hi'] * 1e3:.2f} mV | "
                 f"{params[c]['LSB_P'] * 1e3:.4f} / {params[c]['LSB_N'] * 1e3:.4f} mV | {gts[c]:.1f} |")
    out["sigma"] = t
    t = ["| corner | latch offset: nominal | sigma (rms of 20 seeds about it) | draws min..max | "
         "hysteresis, largest | T_int | latch noise | amplifier noise, input (1 kHz-, x sinc^2, 500 ns) | "
         "amplifier noise at the output (x G_T) | VN_RMS used | latch offset and VN_RMS over G_T |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        L = lat[c]
        t.append(f"| {c} | {L['nominal_mv']:+.3f} mV | {L['sigma_mv']:.3f} mV | "
                 f"{min(L['offsets_mv']):+.2f}..{max(L['offsets_mv']):+.2f} mV | "
                 f"{L['hysteresis_max_mv']:.2f} mV | {L['t_int_ns']:.3f} ns | {L['vn_latch_uv']:.0f} uV rms | "
                 f"{L['vn_amp_in_uv']:.1f} uV rms ({L['vn_amp_in_white_uv']:.1f} white) | "
                 f"{L['vn_amp_in_uv'] * gts[c] / 1e3:.2f} mV rms | {vns[c] * 1e3:.2f} mV rms | "
                 f"{L['sigma_mv'] / gts[c] * 1e3:.1f} uV, {vns[c] / gts[c] * 1e6:.1f} uV |")
    out["latch"] = t
    cols = [(c, s) for c in CORNERS for s in SPREADS]
    t = ["| code | " + " | ".join(f"{c} {s[0]}" for c, s in cols) + " |",
         "|---|" + "---|" * len(cols)]
    for code in range(-31, 32):
        t.append(f"| {code:+d} | " + " | ".join(str(res[c][s]["histogram"][str(code)]) for c, s in cols) + " |")
    out["histogram"] = t
    t = ["| corner | seed | raw offset | code: transistors / model | after: transistors / model | "
         "raw offset to the nearest rounding boundary |",
         "|---|---|---|---|---|---|"]
    for c in CORNERS:
        for x in xcheck[c]:
            dist = np.min(np.abs(x["vos"] - boundaries(params[c]["LSB_P"], params[c]["LSB_N"])))
            t.append(f"| {c} | {x['sample']} | {mv(x['vos'])} mV | {x['code']:+d} / {x['model_code']:+d}"
                     f"{'' if x['code'] == x['model_code'] else ' **differ**'} | "
                     f"{x['after_mv']:.3f} / {x['model_after'] * 1e3:.3f} mV | {dist * 1e6:.0f} uV |")
    out["xcheck"] = t
    return out


def parse_args(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--draws", type=int, default=FULL_DRAWS,
                    help=f"draws per corner and spread (default {FULL_DRAWS}; fewer make a reduced run)")
    ap.add_argument("--corners", default=",".join(ALL_CORNERS),
                    help="corners, with commas between them (default all; fewer make a reduced run)")
    ap.add_argument("--cal-runs", default=CAL_RUNS,
                    help="folder of the cal bench's CORNER_sample_N runs (default CI's)")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    bad = [c for c in corners if c not in ALL_CORNERS]
    if bad or not corners or len(set(corners)) != len(corners):
        ap.error(f"--corners: give some of {', '.join(ALL_CORNERS)}, each once")
    if a.draws < 1:
        ap.error("--draws: one or more")
    a.corners = [c for c in ALL_CORNERS if c in corners]
    a.cal_runs = os.path.abspath(a.cal_runs)
    return a


def main(argv=None):
    global START, CORNERS, DRAWS
    args = parse_args(argv)
    CORNERS, DRAWS = args.corners, args.draws
    reduced = CORNERS != ALL_CORNERS or DRAWS != FULL_DRAWS
    out_json = os.path.join(REDUCED if reduced else OUT, "yield.json")
    out_md = os.path.join(REDUCED, "yield.md") if reduced else DOC
    START = time.time()
    os.makedirs(os.path.join(OUT, "logs"), exist_ok=True)
    os.makedirs(os.path.join(OUT, "sim"), exist_ok=True)
    os.makedirs(os.path.dirname(out_json), exist_ok=True)
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = sorted(ln[3:] for ln in git("status", "--porcelain").splitlines() if ln.strip())
    problems = []

    log("== inputs" + (f" (reduced run: {DRAWS} draws, corners {', '.join(CORNERS)}; writes "
                       f"{rel(out_json)} and {rel(out_md)})" if reduced else ""))
    check_corners()
    check_pair_copy()
    cal = cal_draws(args.cal_runs)
    log(f"  cal bench draws: {CAL_SAMPLES} per corner from {rel(args.cal_runs)}")
    log("== each die's LSB: the trim bench's mismatch runs")
    trims, trim_src = trim_runs()
    log(f"  {TRIM_SAMPLES} runs per corner from {trim_src['folder']} ({trim_src['source']})")
    # each die's LSB: normal, mean and sigma of the trim runs' lsb_mv at the corner
    lsbs = {}
    for c in CORNERS:
        try:
            sp = lsb_spread(trims[c]["lsb_mv"])
        except YieldError as e:
            raise YieldError(f"{c}: {e} ({trims[c]['post_logs'][0]} ..)")
        lsbs[c] = {**trims[c], "mean_mv": sp["mean"], "sigma_mv": sp["sigma"],
                   "sigma_lo_mv": sp["sigma_lo"], "sigma_hi_mv": sp["sigma_hi"]}
    log("== model parameters (the `model` bench)")
    params, model_run = model_params()
    for ln in model_run["rows"]:
        log("  " + ln)
    log("== latch and noise runs (sweeps/latch.toml)")
    lat, latch_cmds = latch_runs()

    # raw offset sigma: rms of the six seeds about the corner's nominal offset
    sig = {}
    chi2_975_6, chi2_025_6 = 14.449, 1.2373
    for c in CORNERS:
        dv = np.array([x["vos"] for x in cal[c]]) - params[c]["VOS"]
        s = float(np.sqrt(np.mean(dv ** 2)))
        sig[c] = {"sigma": s, "mean": params[c]["VOS"], "n": len(dv),
                  "sigma_lo": s * math.sqrt(len(dv) / chi2_975_6),
                  "sigma_hi": s * math.sqrt(len(dv) / chi2_025_6),
                  "draws_mv": [x["vos"] * 1e3 for x in cal[c]]}
    pooled = float(np.sqrt(np.mean([(x["vos"] - params[c]["VOS"]) ** 2 for c in CORNERS for x in cal[c]])))
    m = np.array([[x["vos"] for x in cal[c]] for c in CORNERS])
    corr_min = float(np.min(np.corrcoef(m)))

    for c in CORNERS:
        lsbs[c]["nominal_mv"] = (params[c]["LSB_P"] + params[c]["LSB_N"]) / 2 * 1e3

    gts = {c: gain_over(params[c], T_DECISION) for c in CORNERS}
    vns = {c: math.hypot(lat[c]["vn_latch_uv"] * 1e-6, gts[c] * lat[c]["vn_amp_in_uv"] * 1e-6)
           for c in CORNERS}

    # the draws and the bench runs, JOBS at once; seeds by the corner's place in ALL_CORNERS,
    # so that a reduced run draws the same first dies
    jobs = {}
    for c in CORNERS:
        ci = ALL_CORNERS.index(c)
        drawn = []
        for s in SPREADS:
            rng = np.random.default_rng(SEED_VOS[s] + ci)
            if s == "normal":
                vos = rng.normal(sig[c]["mean"], sig[c]["sigma"], DRAWS)
            else:
                vos = rng.uniform(-UNIFORM_MV * 1e-3, UNIFORM_MV * 1e-3, DRAWS)
            voff = rng.normal(lat[c]["nominal_mv"] * 1e-3, lat[c]["sigma_mv"] * 1e-3, DRAWS)
            lp, ln = die_lsbs(np.random.default_rng(SEED_LSB[s] + ci), lsbs[c]["mean_mv"],
                              lsbs[c]["sigma_mv"], DRAWS, params[c]["LSB_P"], params[c]["LSB_N"])
            drawn += ((lp + ln) / 2).tolist()
            jobs[(c, s)] = (f"{c}.{s}", params[c], vns[c], SEED_NOISE[s] + ci,
                            list(zip(range(DRAWS), vos.tolist(), voff.tolist(), lp.tolist(), ln.tolist())))
        lsbs[c]["drawn_min_mv"], lsbs[c]["drawn_max_mv"] = min(drawn) * 1e3, max(drawn) * 1e3
        # the cross-check at the nominal LSBs: the model as the model bench measured it
        jobs[(c, "xcheck")] = (f"{c}.xcheck", params[c], 0.0, 1,
                               [(x["sample"], x["vos"], 0.0, params[c]["LSB_P"], params[c]["LSB_N"])
                                for x in cal[c]])
    log(f"== bench: {DRAWS} draws x {len(SPREADS)} spreads x {len(CORNERS)} corners, "
        f"plus {CAL_SAMPLES} x {len(CORNERS)} cross-check draws, {JOBS} at once")
    t0 = time.time()
    rows = {}
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {ex.submit(run_bench, *j): k for k, j in jobs.items()}
        for fu in cf.as_completed(futs):
            k = futs[fu]
            try:
                rows[k] = fu.result()
            except YieldError as e:
                problems.append(str(e))
    log(f"  bench runs: {time.time() - t0:.0f} s")
    if problems:
        raise YieldError("; ".join(problems))

    res = {c: {s: analyse(rows[(c, s)], vns[c], gts[c]) for s in SPREADS} for c in CORNERS}
    xcheck = {}
    for c in CORNERS:
        xs = []
        for x, r in zip(cal[c], rows[(c, "xcheck")]):
            if r["status"] != "ok":
                problems.append(f"cross-check {c} seed {x['sample']}: {r['status']}")
            xs.append({**x, "model_code": r["code"], "model_after": r["after"]})
        xcheck[c] = xs

    # ---- print
    tab = tables(res, lat, sig, lsbs, params, gts, vns, xcheck)
    log("\n== each die's LSB")
    log(f"a normal draw per die: mean and sigma (n - 1) of lsb_mv of the trim bench's {TRIM_SAMPLES} fixed-seed "
        f"mismatch runs at the corner ({trim_src['folder']}, {trim_src['source']}), split between the signs "
        "in the ratio of the model bench's nominal LSB_P : LSB_N.")
    for ln in tab["lsb"]:
        log(ln)
    log("\n== raw offsets: normal spread")
    log(f"sigma per corner: the rms, about the corner's nominal offset (VOS, model bench, no mismatch), of "
        f"the {CAL_SAMPLES} fixed-seed draws of the cal bench at that corner ({rel(args.cal_runs)}); "
        f"seeds 1-{CAL_SAMPLES} are the same draws at every corner (lowest correlation between two "
        f"corners' offsets: {corr_min:.3f}), so the {CAL_SAMPLES * len(CORNERS)} are {CAL_SAMPLES} "
        f"independent draws seen {len(CORNERS)} times. Pooled over the {CAL_SAMPLES * len(CORNERS)}: "
        f"{pooled * 1e3:.3f} mV.")
    for ln in tab["sigma"]:
        log(ln)
    log("\n== latch offset and decision noise (referred to the amplifier's output, where sa_latch_model adds them)")
    for ln in tab["latch"]:
        log(ln)
    log("\n== yield")
    for ln in tab["yield"]:
        log(ln)
    log("\nrounding check: draws whose code differs from nearest-code rounding, farther from a rounding "
        "boundary than the decision's error: "
        + str(sum(len(res[c][s]["nearest_code"]["beyond_bound"]) for c in CORNERS for s in SPREADS)))
    for ln in tab["analytic"]:
        log(ln)
    log("\n== failures (offset after > 0.6 mV, or a run that did not finish)")
    nfail = 0
    for c in CORNERS:
        for s in SPREADS:
            for r in res[c][s]["failures"]:
                log(f"  {c} {s}: " + draw_text(r))
                nfail += 1
    if not nfail:
        log("  none")
    log("\n== stretch misses (0.3 mV < offset after <= 0.6 mV), every one")
    for c in CORNERS:
        for s in SPREADS:
            miss = res[c][s]["stretch_misses"]
            if miss:
                log(f"  {c} {s}: {len(miss)}: " + "; ".join(
                    f"#{r['index']} {mv(r['vos'])}->{r['code']:+d} {r['after'] * 1e3:.3f}" for r in miss))
    log("\n== code histogram (counts per code; columns: corner, n = normal, u = uniform)")
    for ln in tab["histogram"]:
        log(ln)
    log("\n== cross-check: the model on the cal bench's raw offsets (no latch offset or noise)")
    for ln in tab["xcheck"]:
        log(ln)

    # ---- checks
    beyond = [(c, s, res[c][s]["nearest_code"]["beyond_bound"]) for c in CORNERS for s in SPREADS
              if res[c][s]["nearest_code"]["beyond_bound"]]
    for c, s, b in beyond:
        problems.append(f"{c} {s}: {len(b)} draws keep a code other than the nearest, farther from a "
                        f"rounding boundary than the decision's error allows")
    for c in CORNERS:
        for s in SPREADS:
            a = res[c][s]
            lim = a["nearest_code"]["half_lsb_mv"] * 1e-3 + (
                max(abs(r["voff"]) for r in rows[(c, s)]) + NOISE_SIGMAS * vns[c]) / gts[c]
            if a["ok"] and a["worst"]["after"] > lim:
                problems.append(f"{c} {s}: worst after {a['worst']['after'] * 1e3:.3f} mV exceeds half an "
                                f"LSB plus the decision's error ({lim * 1e3:.3f} mV)")
    if nfail:
        problems.append(f"{nfail} draws missed the binding 0.6 mV or did not finish")
    xdiff = sum(x["code"] != x["model_code"] for c in CORNERS for x in xcheck[c])

    # ---- JSON
    elapsed = time.time() - START
    data = {
        "generated_by": "sweeps/yield.py (make yield)", "date": stamp, "head": head,
        "tree": head + (" with uncommitted changes" if dirty else ""),
        "uncommitted": dirty, "elapsed_s": round(elapsed, 1),
        "limits_mv": {"binding": LIMIT_MV, "stretch": STRETCH_MV},
        "draws": DRAWS, "corners": CORNERS,
        "reduced": reduced,
        "spreads": {"normal": "mean VOS, sigma per corner (raw_offset_sigma)",
                    "uniform": f"+-{UNIFORM_MV} mV"},
        "die_lsb": "normal per die, mean and sigma (n - 1) of the trim runs' lsb_mv at the corner "
                   "(die_lsb_spread), split between the signs as the model bench's LSB_P : LSB_N",
        "seeds": {"numpy_default_rng_vos_and_voff": {s: {c: SEED_VOS[s] + ALL_CORNERS.index(c) for c in CORNERS}
                                                     for s in SPREADS},
                  "numpy_default_rng_die_lsb": {s: {c: SEED_LSB[s] + ALL_CORNERS.index(c) for c in CORNERS}
                                                for s in SPREADS},
                  "sa_latch_model_SEED": {s: {c: SEED_NOISE[s] + ALL_CORNERS.index(c) for c in CORNERS}
                                          for s in SPREADS},
                  "latch_mismatch_signoff_seeds": list(range(1, LATCH_SAMPLES + 1)),
                  "cal_bench_signoff_seeds": list(range(1, CAL_SAMPLES + 1)),
                  "trim_bench_signoff_seeds": list(range(1, TRIM_SAMPLES + 1))},
        "sources": {"model_params": {c: rel(os.path.join(MODEL_RUNS, c, "model_params.json")) for c in CORNERS},
                    "model_run": model_run, "cal_runs": rel(args.cal_runs), "trim_runs": trim_src,
                    "latch_runs": latch_cmds,
                    "bench": SIM_FILES, "half_unit_cell": HALF,
                    "t_decision_ns": T_DECISION * 1e9},
        "model_params": params, "gain_over_decision": gts, "vn_rms_v": vns,
        "raw_offset_sigma": {c: {k: v for k, v in sig[c].items()} for c in CORNERS},
        "raw_offset_sigma_pooled_v": pooled, "cal_corner_correlation_min": corr_min,
        "die_lsb_spread": lsbs,
        "latch": lat, "results": results_list(res, rows),
        "draw_rows": {f"{c}.{s}": rows[(c, s)] for c in CORNERS for s in SPREADS},
        "cross_check": xcheck, "cross_check_codes_differ": xdiff, "problems": problems,
    }
    with open(out_json, "w") as f:
        json.dump(data, f, indent=1)

    # ---- doc/yield.md
    tree = head + (" (with uncommitted changes)" if dirty else "")
    md = [f"Generated by sweeps/yield.py (`make yield`) on {stamp} (machine time), tree {tree}; "
          f"do not edit by hand. Every figure is in {rel(out_json)}.",
          "",
          "# Calibration yield on the model",
          "",
          *([f"**Reduced run** (`--draws {DRAWS} --corners {','.join(CORNERS)}`), for checking the "
             "script: not the datasheet's yield.", ""] if reduced else []),
          f"{DRAWS} calibrations per corner and spread of the amplifier's real-number model "
          "(model/pegged_ota_model.sv, DT_NS = 1) by the calibration logic (rtl/trim_sar.sv), read "
          "through the behavioural latch (model/sa_latch_model.sv), in one Icarus simulation each "
          "(model/yield_tb.sv). Model parameters: the `model` bench at each corner "
          f"(`{model_run['command']}`, exit {model_run['exit']}), with the model's half-unit cell "
          f"HALF = {HALF} (the bench does not measure it). Each die has its own LSB, a normal draw "
          f"whose mean and sigma are those of the `trim` bench's {TRIM_SAMPLES} mismatch runs at the "
          "corner (below). Offset after = |vos + code x LSB|, with the die's LSB of the code's sign. "
          "Limits: 0.6 mV binding, 0.3 mV stretch.",
          "",
          "## Yield",
          "",
          *tab["yield"],
          "",
          "Nearest-code rounding: an ideal SAR (noise-free, offset-free decisions) on the same draws. "
          "Each draw whose simulated code differs from it must lie within the decision's error "
          f"((|latch offset| + {NOISE_SIGMAS:g} VN_RMS) / G_T) of a rounding boundary: "
          + ("every one does." if not beyond else "**not every one does** (see problems below)."),
          ("Half the die's LSB is over 0.3 mV for some dies at " + ", ".join(
              f"{c} ({sum(res[c][s]['nearest_code']['half_lsb_over_0p3'] for s in SPREADS)} of {2 * DRAWS})"
              for c in CORNERS if any(res[c][s]["nearest_code"]["half_lsb_over_0p3"] for s in SPREADS))
           + ": there nearest-code rounding alone leaves part of those dies' draws over 0.3 mV."
           if any(res[c][s]["nearest_code"]["half_lsb_over_0p3"] for c in CORNERS for s in SPREADS)
           else "Half the die's LSB is under 0.3 mV for every die at every corner."),
          "",
          *tab["analytic"],
          "",
          "## Inputs",
          "",
          "Each die's LSB: the DAC's unit comes from trim_ref's replica of the input pair, whose "
          "mismatch moves the LSB from die to die. A normal draw per die, mean and sigma (n - 1 in "
          f"the denominator) those of lsb_mv of the `trim` bench's {TRIM_SAMPLES} fixed-seed mismatch "
          f"runs at the corner ({trim_src['folder']}/CORNER_sample_N/post.log, {trim_src['source']}"
          + (f": `{trim_src['command']}`, exit {trim_src['exit']}" if trim_src["command"] else "")
          + "; lsb_mv = (shift at +31 - shift at -31) / 62), split between the signs in the ratio of "
          "the model bench's nominal LSB_P : LSB_N. The model keeps the nominal LSBs as its "
          "parameters; yield_tb adds the die's difference, code x (die's LSB - nominal) and the half "
          "cell's share while cal, to the raw offset it feeds the model. Six runs fix sigma loosely: "
          "the chi-square range is in the table.",
          "",
          *tab["lsb"],
          "",
          "Raw offsets, normal spread: mean the corner's nominal offset (VOS of the `model` bench, no "
          f"mismatch), sigma the rms about it of the {CAL_SAMPLES} fixed-seed mismatch draws of the "
          f"`cal` bench at that corner ({rel(args.cal_runs)}/CORNER_sample_N/post.log, "
          "offset_before_mv and offset_before_sign"
          + (", from CI's last `signoff run`" if args.cal_runs == CAL_RUNS else "") + "). Seeds 1-6 are the "
          f"same draws at every corner (lowest correlation between two corners: {corr_min:.3f}), so "
          f"the {CAL_SAMPLES * len(CORNERS)} runs are six independent draws; the chi-square range below "
          f"says how loosely six draws fix sigma. Pooled over the {CAL_SAMPLES * len(CORNERS)}: "
          f"{pooled * 1e3:.3f} mV. Uniform spread: +-{UNIFORM_MV:g} mV.",
          "",
          *tab["sigma"],
          "",
          f"Latch offset: `signoff sim {CONFIG} latch_trip --samples {LATCH_SAMPLES}` "
          f"(build/yield/latch_trip, seeds 1-{LATCH_SAMPLES}, the same draws at every corner) and the "
          "nominal run (build/yield/nominal): sweeps/latch_trip.sp ramps sa_latch's differential "
          "input from -10 to +10 mV and back at 0.6 V common mode, a decision per 2 MHz clock rise, "
          "0.4 mV apart, the falling ramp's points halfway between the rising ramp's; the offset is "
          "minus the mean trip point of the two ramps, read to 0.2 mV (the nominal latch's +0.1 mV is "
          "that resolution: its trip point falls on a grid point), and the hysteresis (their "
          "difference) to 0.4 mV. Drawn per draw from a normal spread: mean the nominal latch's "
          "offset, sigma the rms of the draws about it.",
          "",
          "Noise: an estimate from `.noise`, since ngspice's devices are silent in transient. The "
          "latch (sweeps/latch_noise.sp): its input pair and tail switch at the start of a decision, "
          "integrated over T_int (clock rise until an/ap have fallen 10% of vdd) with sinc^2 weight. "
          "The amplifier (sweeps/amp_noise.sp): the circuit of a calibration decision (cal high, "
          "gates tied to vcm through the shunt switches, DAC at code 0), its output noise referred "
          "to the gates by the core's own transfer and integrated from 1 kHz with sinc^2 weight for "
          "one clock period (500 ns, the open-loop integration before the latch fires; slow noise "
          "counted as independent per decision, which errs high). G_T: the model's gain over those "
          "500 ns (A0, GBW_HZ, FP2_HZ). VN_RMS = sqrt(latch^2 + (G_T x amplifier)^2), at the "
          "amplifier's output, where sa_latch_model adds it.",
          "",
          *tab["latch"],
          "",
          "## Code histogram",
          "",
          "Counts per code; n = normal spread, u = uniform spread.",
          "",
          *tab["histogram"],
          "",
          "## Model against the transistors",
          "",
          "The model (no latch offset or noise, the nominal LSBs) on the raw offsets of the `cal` "
          f"bench's {CAL_SAMPLES * len(CORNERS)} runs, against the codes the whole circuit kept there: "
          f"{xdiff} of {CAL_SAMPLES * len(CORNERS)} differ.",
          "",
          *tab["xcheck"],
          "",
          "## Failures",
          "",
    ]
    if nfail:
        for c in CORNERS:
            for s in SPREADS:
                md += [f"- {c} {s}: " + draw_text(r) for r in res[c][s]["failures"]]
    else:
        md.append("No draw over 0.6 mV; every calibration finished (done within "
                  f"{max(res[c][s]['done_ns_max'] for c in CORNERS for s in SPREADS) / 1e3:.2f} us of pg).")
    md += ["", f"Stretch misses (over 0.3 mV) are listed draw by draw in {rel(out_json)} "
           "(results[].stretch_misses, a record per corner and spread)."]
    if problems:
        md += ["", "Problems:", *[f"- {p}" for p in problems]]
    md += ["", f"Run time of this run of sweeps/yield.py: {elapsed / 60:.1f} min (wall clock, "
           f"at most {JOBS} simulations at once)."]
    with open(out_md, "w") as f:
        f.write("\n".join(md) + "\n")

    log(f"\nwrote {rel(out_json)} and {rel(out_md)}; {elapsed:.0f} s")
    if problems:
        log("FAILED:\n  " + "\n  ".join(problems))
        return 1
    return 0


START = 0.0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except YieldError as e:
        print(f"yield.py: {e}", file=sys.stderr)
        sys.exit(1)
