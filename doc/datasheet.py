#!/usr/bin/env python3
"""Generator of the datasheet's tables and PNG plots (`make datasheet`), from the run folders
that `signoff run` (as `make test` and CI run it) leaves (build/signoff/pegged_ota/ and
build/signoff/CELL/ for each drawn block) and from
`make yield` (build/yield/yield.json). It simulates nothing itself.

Writes, each between its markers '<!-- generated: NAME -->' and '<!-- end: NAME -->':
    README.md          results          every row: limit, worst figure, where, source, run
    doc/datasheet.md   results          the same table
                       corners          per corner: the core's figures, trim range and LSB
                       model            the model's parameters per corner and its settling
                       logic            the logic's bench, reset test and flow figures
                       yield            the 500-draw calibration yield (make yield)
                       drift            the offset over temperature after one calibration and
                                        the LSB at -40, 27 and 125 C (CI's `drift` runs)
                       views            noise, PSRR, CMRR, slew rate and output swing per corner
                       drawn            each drawn block's area, wiring capacitance and checks
                       pinbias          each pin's input current per corner (CI's `pinbias`)
                       converter        the IP as a converter's integrator (CI's `converter`)
                       bgtrack          the background trim over a temperature ramp (CI's
                                        `bgtrack`: the model, offsets and LSBs on transistors)
and the plots
    doc/ac_tt.png          open-loop Bode plot of the extracted core at tt (CI's `ac` run)
    doc/step_tt.png        the 0.4 V step at tt: extracted core (CI's `step`) and model (`model`)
    doc/cal_tt.png         the whole circuit calibrating at tt, seed 1 (CI's `cal`)
    doc/yield_hist.png     offset after calibration over 500 model draws a corner (make yield)
    doc/bgtrack.png        the offset over the bgtrack ramp, bg on and off (doc/bgtrack_plot.py)
    doc/layout_CELL.png    each drawn block: ota_core, trim_dac, trim_ref, sa_latch
                           (layout/plot_layout.py on build/layout/CELL.gds)
A run folder or figure that is missing stops it (run `make test` and `make yield` first).

    python3 doc/datasheet.py ["where the run was made" [COMMIT]]
The optional argument names the run in the tables (default: `make test`); the tables also say
whether the run's input files (signoff's hashes in report.json) equal this tree's, and, given
the commit the run was made from, which files of the design have changed since.
"""
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys


def pyplot():
    """matplotlib's pyplot, loaded when a plot is drawn (the tables need no matplotlib)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "pegged_ota")
CORE_RUN = os.path.join(ROOT, "build", "signoff", "ota_core")
YIELD = os.path.join(ROOT, "build", "yield", "yield.json")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

EXT = "extracted core, DAC, reference and latch; bias and switch schematic"
NOISE = EXT + "; estimate from .noise"
COSIM = EXT + "; trim_sar RTL co-simulated"
CONV = COSIM + "; in a switched-capacitor modulator (kit switches, cap_cmim)"
BGT = ("model with trim_sar RTL in bg mode; its offsets and LSBs from extracted core, DAC and "
       "reference at -40, 27, 125 C")
# row -> (source, bench that printed it), in the specification's order, then the project's own
ROWS = [
    ("dc_gain", EXT, "ac"), ("ugbw", EXT, "ac"), ("pm_diff", EXT, "loop"), ("pm_cm", EXT, "loop"),
    ("offset_cal", COSIM, "cal"), ("done_time", COSIM, "cal"), ("settling", EXT, "step"),
    ("power", EXT, "power"), ("trim_range", EXT, "trim"), ("headroom", EXT, "headroom"),
    ("function_tt", COSIM, "cal"), ("function", COSIM, "cal"), ("startup", EXT, "startup"),
    ("model_settling", "model against the extracted blocks (same corner)", "model"),
    ("sar_bench", "trim_sar RTL around the model, Icarus", "sar_tb"),
    ("sar_reset", "trim_sar RTL, Icarus", "sar_reset"),
    ("sar_setup_slack", "trim_sar after the stock flow, routed, extracted parasitics", "sar_flow"),
    ("sar_hold_slack", "trim_sar after the stock flow, routed, extracted parasitics", "sar_flow"),
    ("sar_route", "trim_sar after the stock flow, routed", "sar_flow"),
    ("offset_cal_stretch", COSIM, "cal"), ("offset_before", COSIM, "cal"),
    ("nondominant_pole", EXT, "ac"), ("cm_settle", EXT, "cmstep"),
    ("trim_range_mismatch", EXT, "trim"), ("offset_drift", EXT, "drift"),
    ("lsb_tempco", EXT, "drift"), ("offset_drift_10mv", EXT, "drift"),
    ("noise_1khz", NOISE, "noise"), ("noise_1mhz", NOISE, "noise"),
    ("noise_integrated", NOISE, "noise"), ("psrr_dc", EXT, "rejection"),
    ("psrr_1mhz", EXT, "rejection"), ("cmrr_dc", EXT, "rejection"), ("cmrr_1mhz", EXT, "rejection"),
    ("slew_rate", EXT, "swing"), ("output_swing", EXT, "swing"),
    ("input_bias", EXT, "pinbias"), ("input_bias_diff", EXT, "pinbias"),
    ("input_bias_offset", EXT, "pinbias"),
    ("converter_offset", CONV, "converter"), ("converter_wrong_steps", CONV, "converter"),
    ("converter_track", CONV, "converter"), ("converter_track_windows", CONV, "converter"),
    ("bgtrack_offset", BGT, "bgtrack"), ("bgtrack_hold", BGT, "bgtrack"),
    ("bgtrack_lag", BGT, "bgtrack"), ("bgtrack_offset_off", BGT, "bgtrack"),
]
# rows with no limit (reported): which end is the worst (signoff's own table shows the first
# run's value for them)
REPORTED_WORST = {"offset_before": max, "offset_drift_10mv": max, "noise_1khz": max,
                  "noise_1mhz": max, "noise_integrated": max, "psrr_dc": min, "psrr_1mhz": min,
                  "cmrr_dc": min, "cmrr_1mhz": min, "slew_rate": min, "output_swing": min,
                  "input_bias": max, "input_bias_diff": max, "input_bias_offset": max,
                  "bgtrack_lag": max, "bgtrack_offset_off": max, "converter_track_windows": max}


class DataError(Exception):
    pass


def need(path):
    if not os.path.exists(path):
        raise DataError(f"missing {os.path.relpath(path, ROOT)} (run `make test` and `make yield` first)")
    return path


def tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def limits():
    """Row -> (min, max, unit, stretch) from the locked limits and the project's own rows."""
    import tomllib
    out = {}
    for path in ("signoff/pegged_ota.limits.toml", "signoff/pegged_ota.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                out[s["name"]] = (s.get("min"), s.get("max"), s.get("unit", ""), s.get("stretch", False))
    return out


def values(run):
    """Row -> [(where, value, unit)] from a run's spec/values.csv."""
    rows = {}
    with open(need(os.path.join(run, "spec", "values.csv"))) as f:
        for r in csv.DictReader(f):
            rows.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"]))
    return rows


def fmt(x):
    if x == 0 or 0.01 <= abs(x) < 1e5:
        return f"{x:.4g}" if abs(x) < 100 else f"{x:.1f}"
    return f"{x:.3g}"


def worst(vals, lo, hi, name=None):
    if lo is None and hi is None and name is not None:
        if name not in REPORTED_WORST:
            raise DataError(f"reported row {name} has no worst direction in REPORTED_WORST")
        return REPORTED_WORST[name](vals, key=lambda v: v[1])
    if hi is not None and lo is None:
        return max(vals, key=lambda v: v[1])
    if lo is not None and hi is None:
        return min(vals, key=lambda v: v[1])
    # both bounds: the figure nearest either of them
    return min(vals, key=lambda v: min(v[1] - lo, hi - v[1]))


WHERE = {"sar_bench": "RTL, no analog corner", "sar_reset": "RTL, no analog corner",
         "sar_setup_slack": "slow and fast Liberty", "sar_hold_slack": "slow and fast Liberty",
         "sar_route": "routed once"}


def same_inputs(*reports):
    """How many of the runs' source input files (signoff's sha256 of each) equal this tree's
    files, and which differ; built files (under build/) are made again by every run and not
    compared."""
    import hashlib
    n, differ = 0, []
    for rep in reports:
        for rel, digest in rep["inputs"].items():
            if rel.startswith("build/"):
                continue
            path = os.path.join(ROOT, rel)
            n += 1
            if not os.path.isfile(path) or hashlib.sha256(open(path, "rb").read()).hexdigest() != digest:
                differ.append(rel)
    return n, differ


def results_table(vals, core_vals, lim, report):
    stamp = f"`signoff run signoff/pegged_ota.toml` (build/signoff/pegged_ota/spec/values.csv)"
    out = ["| row | limit | worst figure | where | met | source | run |", "|---|---|---|---|---|---|---|"]
    for name, source, bench in ROWS:
        lo, hi, unit, stretch = lim[name]
        limit = " and ".join(x for x in ((f"≥ {lo:g} {unit}" if lo is not None else ""),
                                          (f"≤ {hi:g} {unit}" if hi is not None else "")) if x)
        if not limit:
            limit = "reported, never gates"
        elif stretch:
            limit += " (stretch)"
        if name not in vals:
            raise DataError(f"row {name} has no value in the CI run")
        where, v, u = worst(vals[name], lo, hi, name)
        ok = all((lo is None or x >= lo) and (hi is None or x <= hi) for _, x, _ in vals[name])
        met = "yes" if ok else ("no (stretch)" if stretch else "**no**")
        if lo is None and hi is None:
            met = "—"
        n = len(vals[name])
        out.append(f"| {name} | {limit} | {fmt(v)} {u} | {WHERE.get(name, where)} | {met} | {source} | "
                   f"`{bench}`, {n} run{'s' if n > 1 else ''} |")
    lo, hi, unit, _ = lim_core = core_limits()
    where, v, u = worst(core_vals["core_ugbw"], lo, hi)
    out.append(f"| core_ugbw (ota_core.toml) | ≥ {lo:g} {unit} | {fmt(v)} {u} | {where} | "
               f"{'yes' if v >= lo else '**no**'} | extracted core alone | `core_ac`, "
               f"{len(core_vals['core_ugbw'])} runs |")
    out += block_lines()
    n, differ = same_inputs(report, core_report(), *(block_report(c) for c in BLOCKS))
    same = (f"all {n} source files that signoff lists as the runs' inputs equal this tree's "
            f"({tree()})" if not differ else
            f"{len(differ)} of the {n} source files that signoff lists as the runs' inputs differ "
            f"from this tree's ({tree()}): " + ", ".join(differ))
    if RUN_COMMIT:
        r = subprocess.run(["git", "diff", "--name-only", RUN_COMMIT, "--", *DESIGN], cwd=ROOT,
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise DataError(f"git diff {RUN_COMMIT}: {r.stderr.strip()}")
        changed = r.stdout.split()
        same += (f"; no file of the design, its benches, model, logic, layout script or "
                 f"configurations ({', '.join(DESIGN)}) differs from {RUN_COMMIT}" if not changed
                 else f"; changed since {RUN_COMMIT}: " + ", ".join(changed))
    out.append("")
    verdicts = ", ".join(f"{c} SIGNOFF {block_report(c)['verdict']}" for c in DRAWN)
    out.append(f"Run: {RUN_LABEL}: {stamp} and `signoff run signoff/CELL.toml` for each drawn "
               f"block ({', '.join(DRAWN)}); {same}. Verdicts: pegged_ota SIGNOFF "
               f"{report['verdict']}, {verdicts}. Planted faults: " + "; ".join(fault_lines()) + ".")
    return "\n".join(out)


# the drawn blocks other than the core, each with its configuration of kind analog and one row
# of the project's own on the block alone (signoff/CELL.toml, run folder build/signoff/CELL/)
BLOCKS = ["trim_dac", "trim_ref", "sa_latch"]
DRAWN = ["ota_core"] + BLOCKS


def block_run(cell):
    return os.path.join(ROOT, "build", "signoff", cell)


def block_rows(cell):
    """(row, min, max, unit, bench, stretch) of a block's own configuration, in its order."""
    import tomllib
    with open(os.path.join(ROOT, "signoff", f"{cell}.toml"), "rb") as f:
        doc = tomllib.load(f)
    benches = [b["name"] for b in doc.get("bench", [])]
    rows = []
    for s in doc.get("spec", []):
        bench = s["figure"].split(".")[0]
        if bench not in benches:
            raise DataError(f"signoff/{cell}.toml: row {s['name']} reads {s['figure']}, no such bench")
        rows.append((s["name"], s.get("min"), s.get("max"), s.get("unit", ""), bench,
                     s.get("stretch", False)))
    if not rows:
        raise DataError(f"signoff/{cell}.toml has no row of its own")
    return rows


def block_report(cell):
    with open(need(os.path.join(block_run(cell), "report.json"))) as f:
        return json.load(f)


def block_lines():
    """The results table's lines for the blocks' own rows (worst over corners and samples)."""
    out = []
    for cell in BLOCKS:
        vals = values(block_run(cell))
        for name, lo, hi, unit, bench, stretch in block_rows(cell):
            if name not in vals:
                raise DataError(f"row {name} has no value in build/signoff/{cell}")
            n = len(vals[name])
            if lo is None and hi is None:
                # reported: the span over the runs, no worst direction
                a = min(vals[name], key=lambda v: v[1])
                b = max(vals[name], key=lambda v: v[1])
                out.append(f"| {name} ({cell}.toml) | reported, never gates | {fmt(a[1])}–{fmt(b[1])} "
                           f"{a[2]} | {a[0]} to {b[0]} | — | extracted {cell} alone | `{bench}`, "
                           f"{n} run{'s' if n > 1 else ''} |")
                continue
            where, v, u = worst(vals[name], lo, hi)
            ok = all((lo is None or x >= lo) and (hi is None or x <= hi) for _, x, _ in vals[name])
            limit = " and ".join(x for x in ((f"≥ {lo:g} {unit}" if lo is not None else ""),
                                              (f"≤ {hi:g} {unit}" if hi is not None else "")) if x)
            if stretch:
                limit += " (stretch)"
            met = "yes" if ok else ("no (stretch)" if stretch else "**no**")
            out.append(f"| {name} ({cell}.toml) | {limit} | {fmt(v)} {u} | {where} | "
                       f"{met} | extracted {cell} alone | `{bench}`, "
                       f"{n} run{'s' if n > 1 else ''} |")
    return out


def drawn_table():
    """Each drawn block: area (lvs), wiring capacitance (pex), the drawn checks' verdicts."""
    out = ["| block | area um² | wiring capacitance fF | DRC | LVS | LEF | verdict | layout |",
           "|---|---|---|---|---|---|---|---|"]
    for cell in DRAWN:
        rep = block_report(cell)
        fig = rep["figures"]
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if key not in fig:
                raise DataError(f"build/signoff/{cell}/report.json has no figure {key}")
        st = []
        for chk in ("drc", "lvs", "lef"):
            if chk not in rep["checks"]:
                raise DataError(f"build/signoff/{cell}/report.json has no {chk} check")
            st.append(rep["checks"][chk]["status"])
        out.append(f"| {cell} | {fig[f'{cell}.area_um2']:.0f} | {fig[f'{cell}.wiring_fF']:.0f} | "
                   f"{st[0]} | {st[1]} | {st[2]} | SIGNOFF {rep['verdict']} | "
                   f"`layout/{cell}.tcl`, doc/layout_{cell}.png |")
    out.append("")
    out.append(f"Run: {RUN_LABEL}: `signoff run signoff/CELL.toml` for each block "
               "(build/signoff/CELL/report.json: lvs gives the area, pex the wiring capacitance "
               "of the extracted netlist that every bench simulates).")
    return "\n".join(out)


def core_limits():
    import tomllib
    with open(os.path.join(ROOT, "signoff/ota_core.limits.toml"), "rb") as f:
        for s in tomllib.load(f).get("spec", []):
            if s["name"] == "core_ugbw":
                return s.get("min"), s.get("max"), s.get("unit", ""), False
    raise DataError("no core_ugbw row in signoff/ota_core.limits.toml")


def core_report():
    with open(need(os.path.join(CORE_RUN, "report.json"))) as f:
        return json.load(f)


def fault_lines():
    out = []
    for path in [RUN] + [block_run(c) for c in DRAWN]:
        with open(need(os.path.join(path, "report.json"))) as f:
            rep = json.load(f)
        for it in rep["checks"]["faults"]["items"]:
            caught = it["text"].split(": ")[0] if it["status"] == "pass" else it["text"]
            out.append(f"{it['name']} {'caught' if it['status'] == 'pass' else 'NOT caught'} "
                       f"({caught.replace('caught by ', 'by ')})")
    return out


def post_figures(path):
    figs = {}
    for line in open(need(path)):
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def corners_table():
    out = ["| corner | gain dB | UGB MHz | PM diff deg | PM CM deg | settling ns | trim range mV | "
           "LSB mV | shift +31 mV | shift −31 mV |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        ac = post_figures(os.path.join(RUN, "spec", "ac", c, "post.log"))
        lp = post_figures(os.path.join(RUN, "spec", "loop", c, "post.log"))
        st = post_figures(os.path.join(RUN, "spec", "step", c, "post.log"))
        tr = post_figures(os.path.join(RUN, "spec", "trim", c, "post.log"))
        out.append(f"| {c} | {ac['gain_db']:.2f} | {ac['ugbw_mhz']:.2f} | {lp['pm_diff_deg']:.1f} | "
                   f"{lp['pm_cm_deg']:.1f} | {st['t_settle_ns']:.1f} | {tr['range_mv']:.3f} | "
                   f"{tr['lsb_mv']:.4f} | {tr['shift_pos_mv']:+.3f} | {tr['shift_neg_mv']:+.3f} |")
    out.append("")
    out.append("Corners: tt 1.2 V 27 C; ss_cold 1.08 V −40 C; ss_hot 1.08 V 125 C; ff_cold 1.32 V "
               "−40 C; ff_hot 1.32 V 125 C. Extracted core, DAC, reference and latch; bias and switch schematic; CI's `ac`, "
               "`loop`, `step` and `trim` runs (build/signoff/pegged_ota/spec/BENCH/CORNER/post.log).")
    return "\n".join(out)


def model_figures(c):
    """The model bench's printed figures at a corner (its command.log)."""
    return post_figures(os.path.join(RUN, "spec", "model", c, "command.log"))


def model_table():
    out = ["| corner | A0 dB | GBW MHz | p2 MHz | Cin fF | slew V/us | swing V | LSB mV (+/−) | "
           "core settling ns | model settling ns | error % |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = model_figures(c)
        out.append(f"| {c} | {f['a0_db']:.2f} | {f['gbw_mhz']:.2f} | {f['fp2_mhz']:.0f} | "
                   f"{f['cin_ff']:.0f} | {f['sr_vpus']:.1f} | {f['vod_min_v']:+.2f} … {f['vod_max_v']:+.2f} | "
                   f"{f['lsb_p_mv']:.4f} / {f['lsb_n_mv']:.4f} | {f['t_settle_core_ns']:.1f} | "
                   f"{f['t_settle_model_ns']:.1f} | {f['settle_err_pct']:.1f} |")
    out.append("")
    out.append("Parameters read at each corner by the `model` bench (model/model_bench.py) from its "
               "own runs of the blocks (extracted core, DAC, reference and latch; schematic bias and switch), as the "
               "CI run left them in build/signoff/pegged_ota/spec/model/CORNER/.")
    return "\n".join(out)


def logic_table(vals):
    out = ["| figure | value | run |", "|---|---|---|"]
    for row, label in (("sar_bench", "sar_tb failures"), ("sar_reset", "sar_reset unknown outputs"),
                       ("sar_setup_slack", "worst setup slack, slow and fast, 5% derate"),
                       ("sar_hold_slack", "worst hold slack, slow and fast, 5% derate"),
                       ("sar_route", "routing violations (DRC and antenna)")):
        if row not in vals:
            raise DataError(f"row {row} has no value in the CI run")
        where, v, u = vals[row][0]
        out.append(f"| {label} | {fmt(v)} {u} | {RUN_LABEL}, `{ROWS_BENCH[row]}` |")
    return "\n".join(out)


ROWS_BENCH = {name: bench for name, _, bench in ROWS}


def runs_of(bench, corner):
    """The run folders of a bench at a corner: the nominal run and its mismatch samples."""
    base = os.path.join(RUN, "spec", bench)
    if not os.path.isdir(base):
        raise DataError(f"missing {os.path.relpath(base, ROOT)} (run `make test` first)")
    names = sorted(d for d in os.listdir(base) if d == corner or d.startswith(corner + "_sample_"))
    if not names:
        raise DataError(f"no {bench} run at {corner} in {os.path.relpath(base, ROOT)}")
    return [os.path.join(base, d) for d in names]


DRIFT_CORNERS = ["tt", "ss_cold", "ff_cold"]


def drift_table():
    out = ["| process, supply | runs | LSB −40 / 27 / 125 C, mV | LSB change, worst % | "
           "offset read at another temperature, worst mV (seeds, ±5 mV) | the same, ±10 mV |",
           "|---|---|---|---|---|---|"]
    for c in DRIFT_CORNERS:
        figs = [post_figures(os.path.join(d, "command.log")) for d in runs_of("drift", c)]
        lsb = {t: [f[f"lsb_{t}_mv"] for f in figs] for t in ("m40", "27", "125")}
        rng = " / ".join(f"{min(v):.4f}–{max(v):.4f}" for v in lsb.values())
        out.append(f"| {c} | {len(figs)} | {rng} | {max(f['lsb_tc_pct'] for f in figs):.2f} | "
                   f"{max(f['offset_mv'] for f in figs):.3f} | "
                   f"{max(f['offset_10mv_mv'] for f in figs):.3f} |")
    out.append("")
    out.append("CI's `drift` runs (benches/drift.py; build/signoff/pegged_ota/spec/drift/CORNER*/"
               "command.log), every run at each process and supply (the rows draw six fixed-seed "
               "mismatch samples and no nominal run): tt at 1.2 V, ss_cold's process at 1.08 V, ff_cold's at 1.32 V, each at "
               "−40, 27 and 125 C in one run. Extracted core, reference and DAC; bias and switch "
               "schematic. For each raw offset (the sample's own, and temperature-flat bench "
               "offsets of ±5 and ±10 mV) the nearest code is found at each temperature and read at "
               "all three; the worst magnitude is printed. The LSB is the mean step over ±31.")
    return "\n".join(out)


def views_table():
    out = ["| corner | noise 1 kHz nV/√Hz | noise 1 MHz nV/√Hz | noise 1 Hz–UGB uV rms | "
           "PSRR DC / 1 MHz dB (least of the seeds) | CMRR DC / 1 MHz dB (least) | "
           "slew V/us (slower edge) | swing V p-p diff. |", "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        nz = post_figures(os.path.join(RUN, "spec", "noise", c, "post.log"))
        sw = post_figures(os.path.join(RUN, "spec", "swing", c, "post.log"))
        rj = [post_figures(os.path.join(d, "post.log")) for d in runs_of("rejection", c)
              if "_sample_" in d]
        if not rj:
            raise DataError(f"no rejection samples at {c}")
        least = {k: min(f[k] for f in rj) for k in ("psrr_dc_db", "psrr_1mhz_db", "cmrr_dc_db",
                                                    "cmrr_1mhz_db")}
        out.append(f"| {c} | {nz['vn_1khz_nv']:.1f} | {nz['vn_1mhz_nv']:.2f} | "
                   f"{nz['vn_1hz_ugb_uv']:.1f} | {least['psrr_dc_db']:.1f} / "
                   f"{least['psrr_1mhz_db']:.1f} | {least['cmrr_dc_db']:.1f} / "
                   f"{least['cmrr_1mhz_db']:.1f} | {sw['slew_vpus']:.1f} | {sw['swing_vpp']:.2f} |")
    out.append("")
    out.append("CI's `noise`, `rejection` and `swing` runs (build/signoff/pegged_ota/spec/BENCH/"
               "CORNER*/post.log); extracted core, DAC, reference and latch, bias and switch schematic, open loop with the `ac` "
               "bench's loads and DC servo. Noise: an estimate from `.noise` (ngspice has no "
               "periodic noise analysis), the amplifier's own, referred to its input pins (the 1 "
               "kOhm source resistors noiseless; they add 5.8 nV/√Hz at 27 C), integrated from 1 Hz "
               "to the same run's UGB. PSRR and CMRR: the differential gain over the path from vdd "
               "and from the input common mode to the differential output, the least over six "
               "fixed-seed mismatch samples (nominal devices show none). Slew: open-loop overdrive, "
               "20–80% of the swing. Swing: where the open-loop incremental gain has fallen 6 dB, "
               "the smaller side doubled.")
    return "\n".join(out)


def pinbias_table():
    out = ["| corner | runs | current per pin, nA (out of the pin; both pins, all seeds) | "
           "difference between the pins, worst nA | as a converter offset, worst uV |",
           "|---|---|---|---|---|"]
    for c in CORNERS:
        figs = [post_figures(os.path.join(d, "post.log")) for d in runs_of("pinbias", c)]
        pins = [f[k] for f in figs for k in ("ib_p_na", "ib_n_na")]
        out.append(f"| {c} | {len(figs)} | {min(pins):+.3f} to {max(pins):+.3f} | "
                   f"{max(f['ib_diff_na'] for f in figs):.4f} | "
                   f"{max(f['conv_offset_uv'] for f in figs):.1f} |")
    out.append("")
    out.append("CI's `pinbias` runs (benches/pinbias.sp; build/signoff/pegged_ota/spec/pinbias/"
               "CORNER*/post.log): the whole circuit with cal low (pg held low), both pins held at "
               "0.6 V, the mean current over the last 0.4 us of a 1 us transient; six fixed-seed "
               "mismatch samples a corner. Positive: the pin sources current. The converter "
               "offset is the difference times 500 ns over 0.5 pF (2 MHz, the converter bench's "
               "sampling capacitor): a converter integrates it on its floating summing nodes, and "
               "no calibration sees it (the pins are open while cal is high). The common part "
               "moves the summing nodes' common mode by at most I x T / Cs.")
    return "\n".join(out)


def converter_table():
    out = ["| corner | runs | offset after tracking, worst mV (residue) | the same less the "
           "finite gain's share, mV | the IP's own at zero output, mV | summing nodes' mean, mV | "
           "gain in use, least dB | windows to the new code, most | wrong steps | summing nodes' "
           "common-mode drift, most mV |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        figs = [post_figures(os.path.join(d, "post.log")) for d in runs_of("converter", c)]
        out.append(f"| {c} | {len(figs)} | {max(f['offset_mv'] for f in figs):.3f} | "
                   f"{max(f['offset_zero_mv'] for f in figs):.3f} | "
                   f"{max(f['offset_ip_mv'] for f in figs):.3f} | "
                   f"{max(f['offset_sum_mv'] for f in figs):.3f} | "
                   f"{min(f['gain_db'] for f in figs):.1f} | "
                   f"{max(f['track_windows'] for f in figs):.0f} | "
                   f"{max(f['wrong_steps'] for f in figs):.0f} | "
                   f"{max(f['sum_cm_mv'] for f in figs):.1f} |")
    out.append("")
    out.append("CI's `converter` runs (benches/converter.sp; build/signoff/pegged_ota/spec/converter/"
               "CORNER*/post.log), four fixed-seed mismatch samples a corner (seeds 1-4): the "
               "whole IP (extracted core, DAC, reference and latch; bias and switch schematic; "
               "trim_sar co-simulated) as the integrator of a first-order fully differential "
               "switched-capacitor modulator on the same 2 MHz clk: floating summing nodes at the "
               "pins, Ci 1 pF, Cs 0.5 pF (cap_cmim), bottom-plate sampling through kit switches, "
               "Vref 0.3 V differential, a second sa_latch as the comparator. Right after the "
               "calibration a temperature-flat +0.69 mV step (1.5 LSB) in series with the core's "
               "gate, then 9 background windows back to back (the converter in reset) and a "
               "4-period conversion. The offset is the input the modulator balanced per period, "
               "from the residue (the integrator's readings and the bits between): it carries the "
               "pins' current and the IP's finite gain at the modulator's swing (shown apart), not "
               "only the trim's residual, which the 1.5 LSB step leaves near half an LSB on a die "
               "calibrated near zero.")
    return "\n".join(out)


def bgtrack_table():
    out = ["| process, supply | runs | worst offset between windows, bg on, mV | bg off, mV | "
           "code's longest lag behind the nearest code, windows | steps away from it | "
           "moves of a held code in 10^4 windows, edge 0.2 LSB / 0.1 LSB away |",
           "|---|---|---|---|---|---|---|"]
    for c in DRIFT_CORNERS:
        figs = [post_figures(os.path.join(d, "command.log")) for d in runs_of("bgtrack", c)]
        out.append(f"| {c} | {len(figs)} | {max(f['offset_mv'] for f in figs):.3f} | "
                   f"{max(f['offset_off_mv'] for f in figs):.3f} | "
                   f"{max(f['lag_windows'] for f in figs):.0f} | "
                   f"{max(f['steps_wrong'] for f in figs):.0f} | "
                   f"{max(f['hold_moves'] for f in figs):.0f} / "
                   f"{max(f['hold_moves_01'] for f in figs):.0f} |")
    f0 = post_figures(os.path.join(runs_of("bgtrack", "tt")[0], "command.log"))
    out.append("")
    out.append(f"CI's `bgtrack` runs (benches/bgtrack.py; build/signoff/pegged_ota/spec/bgtrack/"
               f"CORNER*/command.log), six fixed-seed mismatch samples at each process and supply. "
               f"Each run reads its die's offset and LSBs at codes 0 and ±31 at −40, 27 and 125 C "
               f"on transistors (extracted core, DAC and reference; bias and switch schematic), "
               f"then runs the model with trim_sar in bg mode (model/bgtrack_tb.sv): a calibration "
               f"at −40 C, then a −40 → 125 → −40 C ramp at {f0['ramp_rate_k_s']:.0f} K/s with one "
               f"window per conversion at {f0['conv_rate_hz']:.0f} conversions/s "
               f"({f0['ramp_windows']:.0f} windows), the offset read after every window and just "
               f"before the next; the same ramp with bgen low (the code of the −40 C calibration "
               f"held). The decision's error is the latch's offset at 3 sigma and its noise, "
               f"referred to the input with the `make yield` figures (doc/yield.md). The hold "
               f"test: {f0['hold_windows']:.0f} windows at 27 C with the code's nearer edge 0.2 "
               f"LSB away (0.1 LSB, reported) and the latch's offset pushing toward it. A lag or "
               f"step away counts windows where rounding at the present temperature names another "
               f"code: near a rounding edge both codes lie within half an LSB and the decision's "
               f"error.")
    return "\n".join(out)


def yield_table():
    with open(need(YIELD)) as f:
        y = json.load(f)
    out = ["| corner | spread | draws | ≤ 0.6 mV | ≤ 0.3 mV | worst offset after, mV | its raw offset, mV | code |",
           "|---|---|---|---|---|---|---|---|"]
    for r in y["results"]:
        out.append(f"| {r['corner']} | {r['spread']} | {r['draws']} | {r['yield_0p6_pct']:.1f}% | "
                   f"{r['yield_0p3_pct']:.1f}% | {r['worst']['offset_after_mv']:.3f} | "
                   f"{r['worst']['vos_mv']:+.3f} | {r['worst']['code']:+d} |")
    out.append("")
    out.append(f"From `make yield` (sweeps/yield.py), build/yield/yield.json of {y.get('date', '?')} on "
               f"the tree {y.get('tree', '?')}; the full record with the code histograms and the "
               f"sources of every spread is doc/yield.md.")
    return "\n".join(out)


def splice(path, name, text):
    full = os.path.join(ROOT, path)
    s = open(full).read()
    a, b = f"<!-- generated: {name} -->", f"<!-- end: {name} -->"
    if a not in s or b not in s:
        raise DataError(f"{path} has no markers for {name}")
    head, rest = s.split(a, 1)
    _, tail = rest.split(b, 1)
    note = f"<!-- by doc/datasheet.py on {datetime.date.today()}; edit the generator, not this table -->"
    with open(full, "w") as f:
        f.write(head + a + "\n" + note + "\n" + text.rstrip() + "\n" + b + tail)


# ---------------------------------------------------------------- plots

def ac_plot():
    d = os.path.join(RUN, "spec", "ac", "tt")
    tab = measure.read_table(need(os.path.join(d, "ac.dat")))
    figs = measure.ac(d)
    f = tab["frequency"]
    plt = pyplot()
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for mag, ph, lab in ((tab["hmag"], tab["hph"], "source to outputs (the rows)"),
                         (tab["cmag"], tab["cph"], "core's own, gates to outputs")):
        ax[0].semilogx(f, [20 * math.log10(max(m, 1e-12)) for m in mag], label=lab)
        ax[1].semilogx(f, ph, label=lab)
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylabel("gain [dB]")
    ax[0].legend(fontsize=7)
    ax[1].axhline(-135, color="k", lw=0.5, ls=":")
    ax[1].axvline(figs["p2_mhz"] * 1e6, color="C1", lw=0.8, ls="--")
    ax[1].axvline(figs["ugbw_core_mhz"] * 1e6, color="C1", lw=0.8, ls=":")
    ax[1].set_ylabel("phase [deg]")
    ax[1].set_xlabel("frequency [Hz]")
    ax[1].set_ylim(-270, 10)
    fig.suptitle(f"ac, tt, extracted core (CI run): {figs['gain_db']:.1f} dB, unity gain at "
                 f"{figs['ugbw_mhz']:.1f} MHz, 1 pF per output; non-dominant pole "
                 f"{figs['p2_mhz']:.0f} MHz = {figs['p2_ratio']:.2f} x the core's UGB", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "ac_tt.png"), dpi=80)
    plt.close(fig)


def step_plot():
    core = measure.read_table(need(os.path.join(RUN, "spec", "step", "tt", "step.dat")))
    model = measure.read_table(need(os.path.join(RUN, "spec", "model", "tt", "model_step.dat")))
    f = model_figures("tt")
    plt = pyplot()
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for tab, lab in ((core, "extracted core (CI `step`)"), (model, "model (CI `model`)")):
        t = [x * 1e9 for x in tab["time"]]
        ax[0].plot(t, tab["vout"], label=lab, lw=1)
        vf = measure.value_at(tab["time"], tab["vout"], 440e-9)
        sel = [i for i, x in enumerate(t) if 40 <= x <= 200]
        ax[1].plot([t[i] for i in sel], [(tab["vout"][i] - vf) * 1e3 for i in sel], label=lab, lw=1)
    ax[0].plot([x * 1e9 for x in core["time"]], core["vin"], "k:", lw=0.8, label="source")
    ax[0].set_xlabel("time [ns]")
    ax[0].set_ylabel("outp-outn [V]")
    ax[0].legend(fontsize=7)
    for s in (-1, 1):
        ax[1].axhline(s * 0.4, color="k", lw=0.5, ls="--")
    ax[1].set_ylim(-2, 2)
    ax[1].set_xlabel("time [ns]")
    ax[1].set_ylabel("vout - final [mV]")
    ax[1].set_title("0.1% band dashed", fontsize=8)
    fig.suptitle(f"0.4 V differential step, unity-gain capacitive feedback, tt: 0.1% settling "
                 f"{f['t_settle_core_ns']:.1f} ns (core), {f['t_settle_model_ns']:.1f} ns (model), "
                 f"error {f['settle_err_pct']:.1f}%", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "step_tt.png"), dpi=80)
    plt.close(fig)


def cal_plot():
    d = os.path.join(RUN, "spec", "cal", "tt_sample_1")
    tab = measure.read_table(need(os.path.join(d, "cal.dat")))
    figs = measure.cal(d)
    t = [x * 1e6 for x in tab["time"]]
    code = []
    for i in range(len(t)):
        mag = sum((1 if tab[f"t{k}"][i] > 0.6 else 0) << k for k in range(5))
        code.append(mag if tab["t5"][i] > 0.6 else -mag)
    plt = pyplot()
    fig = plt.figure(figsize=(9, 7.5))
    gs = fig.add_gridspec(4, 2, height_ratios=[1, 1.2, 1, 1.4])
    a0 = fig.add_subplot(gs[0, :])
    a0.plot(t, tab["pg"], label="pg")
    a0.plot(t, tab["eqg"], label="eq", lw=0.8)
    a0.plot(t, tab["done"], label="done")
    a0.plot(t, tab["loopc"], "--", label="bench loop closed", lw=0.8)
    a0.set_ylabel("V")
    a0.legend(loc="upper left", fontsize=7, ncol=4)
    a1 = fig.add_subplot(gs[1, :], sharex=a0)
    a1.plot(t, tab["vod"], lw=0.8)
    a1.set_ylabel("outp-outn [V]")
    a2 = fig.add_subplot(gs[2, :], sharex=a0)
    a2.step(t, code, where="post", color="C2")
    a2.set_ylabel("trim code")
    a2.set_xlabel("time [us]")
    rel = [x * 1e6 for x in measure.crossings(tab["time"], tab["eqg"], 0.6, -1)]
    lo, hi = rel[0] - 0.35, rel[0] + 0.85
    sel = [i for i, x in enumerate(t) if lo <= x <= hi]
    a3 = fig.add_subplot(gs[3, 0])
    a3.plot([t[i] for i in sel], [tab["eqg"][i] for i in sel], label="eq", color="C1")
    a3.plot([t[i] for i in sel], [tab["lclkg"][i] for i in sel], label="lclk", color="C4")
    a3.set_ylabel("V")
    a3.set_xlabel("time [us], sign decision")
    a3.legend(fontsize=7)
    a4 = fig.add_subplot(gs[3, 1])
    a4.plot([t[i] for i in sel], [tab["vod"][i] * 1e3 for i in sel])
    a4.set_ylabel("outp-outn [mV]")
    a4.set_xlabel("time [us], sign decision")
    fig.suptitle(f"cal, tt, seed 1, extracted core (CI run): offset {figs['offset_before_mv']:.2f} mV "
                 f"before, {figs['offset_after_mv']:.3f} mV after, done {figs['t_done_us']:.2f} us "
                 f"after pg", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "cal_tt.png"), dpi=70)
    plt.close(fig)


def yield_plot():
    with open(need(YIELD)) as f:
        y = json.load(f)
    spreads = sorted({r["spread"] for r in y["results"]})
    plt = pyplot()
    fig, ax = plt.subplots(1, len(spreads), figsize=(4.5 * len(spreads), 3.4), squeeze=False)
    for k, sp in enumerate(spreads):
        a = ax[0][k]
        for r in y["results"]:
            if r["spread"] != sp:
                continue
            a.hist(r["offsets_after_mv"], bins=[i * 0.025 for i in range(29)], histtype="step",
                   label=f"{r['corner']} ({r['yield_0p3_pct']:.0f}% ≤ 0.3 mV)")
        a.axvline(0.6, color="k", lw=0.8)
        a.axvline(0.3, color="k", lw=0.8, ls=":")
        a.set_xlabel("|offset after calibration| [mV], model")
        a.set_ylabel("draws of 500")
        a.set_title(f"raw offsets: {sp}", fontsize=8)
        a.legend(fontsize=6)
    fig.suptitle("calibration yield on the model with trim_sar (make yield)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "yield_hist.png"), dpi=80)
    plt.close(fig)


def bgtrack_plot():
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import bgtrack_plot
    # the run whose bg-on offset is worst at tt and at ff_cold: where the loop moved the code
    picks = []
    for c in ("tt", "ff_cold"):
        dirs = runs_of("bgtrack", c)
        figs = [post_figures(os.path.join(d, "command.log")) for d in dirs]
        picks.append(dirs[max(range(len(dirs)), key=lambda i: figs[i]["offset_mv"])])
    bgtrack_plot.plot(picks, os.path.join(ROOT, "doc", "bgtrack.png"))


def layout_plot():
    py = os.environ.get("PYTHON_EXE", "python3")
    for cell in DRAWN:
        gds = need(os.path.join(ROOT, "build", "layout", f"{cell}.gds"))
        subprocess.run([py, os.path.join(ROOT, "layout", "plot_layout.py"), gds,
                        os.path.join(ROOT, "doc", f"layout_{cell}.png")], check=True)


RUN_LABEL = "`make test`"
RUN_COMMIT = None
DESIGN = ["spice", "benches", "model", "rtl", "tb", "flow", "layout", "signoff", "tests", "Makefile"]


def main():
    global RUN_LABEL, RUN_COMMIT
    if len(sys.argv) > 1:
        RUN_LABEL = sys.argv[1]
    if len(sys.argv) > 2:
        RUN_COMMIT = sys.argv[2]
    with open(need(os.path.join(RUN, "report.json"))) as f:
        report = json.load(f)
    vals = values(RUN)
    core_vals = values(CORE_RUN)
    lim = limits()
    table = results_table(vals, core_vals, lim, report)
    splice("README.md", "results", table)
    splice("doc/datasheet.md", "results", table)
    splice("doc/datasheet.md", "corners", corners_table())
    splice("doc/datasheet.md", "model", model_table())
    splice("doc/datasheet.md", "logic", logic_table(vals))
    splice("doc/datasheet.md", "yield", yield_table())
    splice("doc/datasheet.md", "drift", drift_table())
    splice("doc/datasheet.md", "views", views_table())
    splice("doc/datasheet.md", "drawn", drawn_table())
    splice("doc/datasheet.md", "pinbias", pinbias_table())
    splice("doc/datasheet.md", "bgtrack", bgtrack_table())
    splice("doc/datasheet.md", "converter", converter_table())
    ac_plot()
    step_plot()
    cal_plot()
    yield_plot()
    layout_plot()
    bgtrack_plot()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, measure.MeasureError, KeyError) as e:
        print(f"doc/datasheet.py: {e}", file=sys.stderr)
        sys.exit(1)
