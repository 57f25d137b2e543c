"""The datasheet's plot of the `bgtrack` bench (benches/bgtrack.py): the offset between background
windows over the -40 -> 125 -> -40 C ramp, bg trim on and off, against time (the temperature
above it), one line pair per run folder.

    plot(run_dirs, out_png)    run_dirs: the bench's run folders (each holding bgtrack_ramp.dat,
                               e.g. build/signoff/pegged_ota/spec/bgtrack/tt_sample_1); out_png:
                               the file written

The offset plotted is the one after each window with cal low (bgtrack_ramp.dat's offset_on_mv and
offset_off_mv). A missing or garbled file raises RampError; nothing is drawn from part of a run.
"""
import math
import os

COLUMNS = ("window", "time_s", "temp_c", "vos_mv", "lsb_p_mv", "lsb_n_mv", "nearest", "code_on",
           "offset_on_mv", "code_off", "offset_off_mv")
LIMIT_MV = 0.3          # the row bgtrack_offset's limit


class RampError(Exception):
    pass


def read_ramp(path):
    """bgtrack_ramp.dat: (label from its first line, {column: [float]})."""
    if not os.path.isfile(path):
        raise RampError(f"missing {path}")
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f if ln.strip()]
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise RampError(f"{path}: no header or no rows")
    label = lines[0][2:].split(":")[0].replace("benches/bgtrack.py, ", "")
    if tuple(lines[1].split()) != COLUMNS:
        raise RampError(f"{path}: columns {lines[1]!r}, not {' '.join(COLUMNS)}")
    cols = {c: [] for c in COLUMNS}
    for k, ln in enumerate(lines[2:], start=3):
        w = ln.split()
        if len(w) != len(COLUMNS):
            raise RampError(f"{path}:{k}: {len(w)} fields, not {len(COLUMNS)}")
        for c, x in zip(COLUMNS, w):
            try:
                v = float(x)
            except ValueError:
                raise RampError(f"{path}:{k}: {c} is not a number: {x!r}")
            if not math.isfinite(v):
                raise RampError(f"{path}:{k}: {c} is {x}")
            cols[c].append(v)
    t = cols["time_s"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise RampError(f"{path}: time does not rise row by row")
    return label, cols


def plot(run_dirs, out_png):
    if not run_dirs:
        raise RampError("no run folders to plot")
    runs = [read_ramp(os.path.join(d, "bgtrack_ramp.dat")) for d in run_dirs]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax_t, ax) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                   gridspec_kw={"height_ratios": [1, 3]})
    ax_t.plot(runs[0][1]["time_s"], runs[0][1]["temp_c"], color="0.3", lw=1)
    ax_t.set_ylabel("T (C)")
    ax_t.grid(alpha=0.3)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for i, (label, c) in enumerate(runs):
        col = colors[i % len(colors)]
        ax.plot(c["time_s"], c["offset_off_mv"], color=col, lw=0.9, ls="--")
        ax.plot(c["time_s"], c["offset_on_mv"], color=col, lw=1.2, label=label)
    ax.plot([], [], color="0.3", lw=1.2, label="bg on (solid)")
    ax.plot([], [], color="0.3", lw=0.9, ls="--", label="bg off (dashed)")
    for y in (LIMIT_MV, -LIMIT_MV):
        ax.axhline(y, color="r", lw=0.8, ls=":")
    t = runs[0][1]["time_s"]
    ax.set_xlabel(f"time (s); a background window every {(t[2] - t[1]) * 1e3:.3g} ms")
    ax.set_ylabel("offset between windows (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="best", ncol=2)
    fig.suptitle("Background trim over a -40 -> 125 -> -40 C ramp (model, benches/bgtrack.py)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)
    plt.close(fig)
    return out_png
