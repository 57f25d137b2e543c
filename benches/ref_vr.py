#!/usr/bin/env python3
"""Figures of the `ref_vr` bench (benches/ref_vr.sp): trim_ref alone at DC.

Reads ref_vr.dat (one row, written by the deck with wrdata: vcm as the scale, then vb, da, db,
idac as built, and vb1, ihold1, vb2, ihold2: vb forced 1 mV and 2 mV below vcm with da held at
its own value, and the current that the holding source takes) and prints:

    vr_err_pct  |V_R / (2 V(vcm) / 19) - 1| x 100, V_R = V(vcm) - V(vb): the divider's tap
                against its ratio of like units (2 of 19)                  (row ref_vr_ratio)
    drain_mv    |V(da) - V(db)| x 1000: the replica's two drains           (row ref_drains)
    idac_ua     the output current sourced into the DAC diode's stand-in    (reported)
    vr_eff_mv   idac over the replica's gm near balance, gm = (ihold1 - ihold2) / (vb1 - vb2)
                (more drive, more I_A, less current left for the holding source), in mV:
                the effective V_R                                           (reported)

    python3 benches/ref_vr.py [DIR]      DIR defaults to $SIGNOFF_DIR, else "."

A missing file or column, a row count other than one, or a forced slope that is not positive
is an error (exit 1), never a figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, block_main, read_table  # noqa: E402

DATA = "ref_vr.dat"
UNITS = 19       # like units in the divider
TOP = 2          # units between vcm and vb
COLUMNS = ("vcm", "vb", "da", "db", "idac", "vb1", "ihold1", "vb2", "ihold2")


def row(table, path=DATA):
    """The single row of the table as {name: value}."""
    out = {}
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(table)})")
        col = table[name]
        if len(col) != 1:
            raise MeasureError(f"{path}: {len(col)} rows of {name}, expected one operating point")
        out[name] = col[0]
    return out


def figures(r):
    """The bench's figures from one row (volts and amperes in, the rows' units out)."""
    vcm = r["vcm"]
    if vcm <= 0:
        raise MeasureError(f"vcm = {vcm:g} V: no ratio to judge")
    vr = vcm - r["vb"]
    ideal = TOP * vcm / UNITS
    dv = r["vb1"] - r["vb2"]            # the second force is the larger drive
    di = r["ihold1"] - r["ihold2"]
    if dv <= 0 or di <= 0:
        raise MeasureError(f"forced points give no positive slope: dV = {dv:g} V, dI = {di:g} A")
    gm = di / dv
    return {
        "vr_err_pct": abs(vr / ideal - 1.0) * 100.0,
        "drain_mv": abs(r["da"] - r["db"]) * 1e3,
        "idac_ua": r["idac"] * 1e6,
        "vr_eff_mv": r["idac"] / gm * 1e3,
    }


def main(argv):
    return block_main("ref_vr.py", argv,
                      lambda d: figures(row(read_table(os.path.join(d, DATA)), os.path.join(d, DATA))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
