#!/usr/bin/env python3
"""Generator of the PNG plots in doc/ (`make plots`): it runs two benches at typical with
signoff sim and draws them from the data files the decks write.

    doc/cal_tt.png   the whole circuit calibrating at tt (seed 1 of a mismatch run)
    doc/ac_tt.png    the core's open-loop Bode plot at tt, from the source and from its gates
Both on the extracted core (signoff/pegged_ota.toml gives ota_core its layout; `make plots`
builds the layout first); the other blocks are schematics.
"""
import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CFG = "signoff/pegged_ota.toml"


def run(bench):
    """Run one bench at tt as its rows ask (cal: its mismatch samples) and return the folder
    of the first run (cal: seed 1)."""
    subprocess.run(["signoff", "sim", CFG, bench, "--corner", "tt"], cwd=ROOT, check=True)
    runs = sorted(glob.glob(os.path.join(ROOT, "build/signoff", f"pegged_ota.sim.{bench}", "spec",
                                         bench, "tt*")))
    if not runs:
        sys.exit(f"plots: no run folder for {bench}")
    return runs[0]


def cal_plot(d):
    tab = measure.read_table(os.path.join(d, "cal.dat"))
    figs = measure.cal(d)
    t = [x * 1e6 for x in tab["time"]]
    code = []
    for i in range(len(t)):
        mag = sum((1 if tab[f"t{k}"][i] > 0.6 else 0) << k for k in range(5))
        code.append(mag if tab["t5"][i] > 0.6 else -mag)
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
    # one integrating decision, the sign decision: eq releases, the output ramps, lclk reads it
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
    fig.suptitle(f"cal, tt, seed 1, extracted core: offset {figs['offset_before_mv']:.2f} mV before, "
                 f"{figs['offset_after_mv']:.3f} mV after, done {figs['t_done_us']:.2f} us after pg",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "cal_tt.png"), dpi=80)


def ac_plot(d):
    tab = measure.read_table(os.path.join(d, "ac.dat"))
    figs = measure.ac(d)
    f = tab["frequency"]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    import math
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
    fig.suptitle(f"ac, tt, extracted core: {figs['gain_db']:.1f} dB, unity gain at "
                 f"{figs['ugbw_mhz']:.1f} MHz, 1 pF per output; non-dominant pole "
                 f"{figs['p2_mhz']:.0f} MHz = {figs['p2_ratio']:.2f} x the core's UGB", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "ac_tt.png"), dpi=90)


if __name__ == "__main__":
    cal_plot(run("cal"))
    ac_plot(run("ac"))
