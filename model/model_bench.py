#!/usr/bin/env python3
"""The `model` bench: the real-number model against the core, at one corner.

Run by signoff as a command bench (signoff/pegged_ota.toml), from the project's root, once per
corner, with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, options, temperature and vdd)
and SIGNOFF_NETLIST (every block the runs use: the extracted ota_core, bias_mirror, trim_ref, trim_dac,
cal_switch, sa_latch). In SIGNOFF_DIR it

1. simulates the blocks, one ngspice run after another (one thread each):
     ac     benches/ac.sp as it stands (the `ac` bench's loads): A0, GBW_HZ, FP2_HZ and CIN_F
            (benches/measure.py model_ac: the core's own transfer, and the input network, read
            at a third of the core's unity-gain frequency, where the specified feedback
            crosses over)
     slew   model/slew.sp (the ac circuit overdriven open loop): SR_VPUS, VOD_MAX, VOD_MIN
     trim   benches/trim.sp as it stands: vos (code 0), LSB_P and LSB_N (shift at +-31 / 31)
     step   benches/step.sp as it stands: the core's 0.1% settling times (the `step` bench)
2. runs the model in Icarus on the same step (model/step_tb.sv, parameters from 1.),
3. prints every parameter, both settling times edge by edge, and settle_err_pct (the worst
   relative difference over the two edges), and writes model_params.json (the parameters,
   for `make yield`).

Benches share no results: every number here comes from this command's own runs. Any failed
simulation, missing file or unreadable figure exits non-zero, before settle_err_pct is printed.
"""
import json
import math
import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run by signoff as a command bench)")
    return v


def deck(name, source, run_dir, header, netlist, extra=()):
    """A deck for this corner: the source deck's body after its title line, behind the corner's
    header and netlist (and any extra includes)."""
    with open(os.path.join(ROOT, source)) as f:
        lines = f.read().splitlines()
    body = lines[1:]
    text = [f"* {name}: {source} at {os.environ.get('SIGNOFF_CORNER', '?')} (model bench)",
            f".include {header}", f".include {netlist}", *[f".include {x}" for x in extra], *body]
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    return path


def ngspice(name, path, run_dir, datafile):
    log = os.path.join(run_dir, f"{name}.log")
    dat = os.path.join(run_dir, datafile)
    if os.path.exists(dat):
        os.remove(dat)
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if r.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {r.returncode}; see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "simulation(s) aborted"):
        if bad in text:
            raise BenchError(f"ngspice {name}: '{bad}' in {log}")
    if not os.path.isfile(dat):
        raise BenchError(f"ngspice {name} wrote no {datafile}; see {log}")


def run(cmd, run_dir, logname):
    log = os.path.join(run_dir, logname)
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} exited with {r.returncode}; see {log}")
    return open(log).read()


def parameters(run_dir):
    ac = m.model_ac(run_dir)
    sl = m.slew(run_dir)
    tr = m.trim(run_dir)
    vos0 = m.column(m.read_table(os.path.join(run_dir, "trim.dat")), "vos0")[0]
    p = {
        "A0": 10 ** (ac["gain_db"] / 20),
        "GBW_HZ": ac["gbw_mhz"] * 1e6,
        "FP2_HZ": ac["p2_mhz"] * 1e6,
        "CIN_F": ac["cin_ff"] * 1e-15,
        "SR_VPUS": sl["slew_vpus"],
        "VOD_MAX": sl["vod_max"],
        "VOD_MIN": sl["vod_min"],
        "VOS": vos0,
        "LSB_P": tr["shift_pos_mv"] / 31 * 1e-3,
        "LSB_N": -tr["shift_neg_mv"] / 31 * 1e-3,
    }
    if not (p["LSB_P"] > 0 and p["LSB_N"] > 0):
        raise BenchError(f"trim run: the code moves the offset the wrong way "
                         f"(LSB_P {p['LSB_P']:.3g}, LSB_N {p['LSB_N']:.3g} V)")
    if not (p["VOD_MIN"] < 0 < p["VOD_MAX"]):
        raise BenchError("slew run: the output limits do not straddle zero")
    return p


def model_step(run_dir, p):
    """The model on the step (model/step_tb.sv): settling times, rise and fall."""
    vvp = os.path.join(run_dir, "step_tb.vvp")
    overrides = ["A0", "GBW_HZ", "FP2_HZ", "SR_VPUS", "VOD_MAX", "VOD_MIN", "CIN_F"]
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "step_tb"]
    cmd += [f"-Pstep_tb.{k}={p[k]:.9e}" for k in overrides] + [f"-Pstep_tb.VOS={p['VOS']:.9e}"]
    cmd += [os.path.join(ROOT, "model", "step_tb.sv"), os.path.join(ROOT, "model", "pegged_ota_model.sv")]
    run(cmd, run_dir, "iverilog.log")
    table = os.path.join(run_dir, "model_step.dat")
    if os.path.exists(table):
        os.remove(table)
    run(["vvp", "-n", vvp, f"+table={table}"], run_dir, "vvp.log")
    tab = m.read_table(table)
    return m.settle_times(m.column(tab, "time", table), m.column(tab, "vin", table),
                          m.column(tab, "vout", table))


def main():
    run_dir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    stdcells = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    if not os.path.isfile(stdcells):
        raise BenchError(f"no {stdcells} (the trim run's logic buffers)")
    runs = [("ac", "benches/ac.sp", "ac.dat", ()),
            ("slew", "model/slew.sp", "slew.dat", ()),
            ("trim", "benches/trim.sp", "trim.dat", (stdcells,)),
            ("step", "benches/step.sp", "step.dat", ())]
    for name, src, dat, extra in runs:
        ngspice(name, deck(name, src, run_dir, header, netlist, extra), run_dir, dat)
    p = parameters(run_dir)
    with open(os.path.join(run_dir, "model_params.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), **p}, f, indent=1)
    core = m.settle_times(*(m.column(m.read_table(os.path.join(run_dir, "step.dat")), n)
                            for n in ("time", "vin", "vout")))
    model = model_step(run_dir, p)
    err = m.settle_error(model, core)
    figs = {
        "a0_db": 20 * math.log10(p["A0"]), "gbw_mhz": p["GBW_HZ"] / 1e6, "fp2_mhz": p["FP2_HZ"] / 1e6,
        "cin_ff": p["CIN_F"] * 1e15, "sr_vpus": p["SR_VPUS"], "vod_max_v": p["VOD_MAX"],
        "vod_min_v": p["VOD_MIN"], "vos_mv": abs(p["VOS"]) * 1e3, "vos_sign": 1 if p["VOS"] >= 0 else -1,
        "lsb_p_mv": p["LSB_P"] * 1e3, "lsb_n_mv": p["LSB_N"] * 1e3,
        "t_settle_core_rise_ns": core[0] * 1e9, "t_settle_core_fall_ns": core[1] * 1e9,
        "t_settle_model_rise_ns": model[0] * 1e9, "t_settle_model_fall_ns": model[1] * 1e9,
        "t_settle_core_ns": max(core) * 1e9, "t_settle_model_ns": max(model) * 1e9,
        "settle_err_pct": err,
    }
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, m.MeasureError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
