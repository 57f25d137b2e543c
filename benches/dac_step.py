#!/usr/bin/env python3
"""Figures of the `dac_step` bench (benches/dac_step.sp, signoff/trim_dac.toml): trim_dac's
MSB transition, code 15 -> 16, in LSB of the mean unit, at both signs.

For each sign the step is read on the side that the code must sink from (t5 = 1: d1n,
t5 = 0: d1p), and the mean unit is all that code 31 draws, from both sides, over 31:

    step = (I16 - I15) / ((I31 + I31_other) / 31),   error = |step - 1|

In a working DAC the other side carries only leakage, so the unit is I(31) / 31. A DAC whose
sign routing is swapped sinks its codes from the other side: the step then reads about zero
and the error about one LSB (a unit taken from the read side alone would be leakage too, whose
ratios follow the switch widths and can look like a good step).

    python3 benches/dac_step.py [DIR]      DIR defaults to $SIGNOFF_DIR, else "."

Prints step_err_lsb (the worse sign: the row), step_pos_lsb, step_neg_lsb and unit_na.
Anything missing or garbled is an error (exit 1), never a figure.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import MeasureError, block_main, read_table  # noqa: E402

COLUMNS = ("n15", "n16", "n31", "p31o", "p15", "p16", "p31", "n31o")


def step_lsb(i15, i16, i31, i31_other):
    """The 15 -> 16 step in units of the mean unit (i31 + i31_other) / 31 (amperes in)."""
    for v in (i15, i16, i31, i31_other):
        if not isinstance(v, (int, float)) or math.isnan(v) or math.isinf(v):
            raise MeasureError(f"not a current: {v!r}")
    unit = (i31 + i31_other) / 31.0
    if unit <= 0:
        raise MeasureError(f"code 31 draws no current ({i31:g} A + {i31_other:g} A)")
    return (i16 - i15) / unit, unit


def figures(t):
    """From the table's one row: both signs' steps, the worse error, the mean unit."""
    vals = {}
    for c in COLUMNS:
        if c not in t:
            raise MeasureError(f"dac_step.dat: no column {c!r}")
        if len(t[c]) != 1:
            raise MeasureError(f"dac_step.dat: {len(t[c])} rows, expected 1")
        vals[c] = t[c][0]
    sp, up = step_lsb(vals["n15"], vals["n16"], vals["n31"], vals["p31o"])
    sn, un = step_lsb(vals["p15"], vals["p16"], vals["p31"], vals["n31o"])
    return {
        "step_err_lsb": max(abs(sp - 1.0), abs(sn - 1.0)),
        "step_pos_lsb": sp,
        "step_neg_lsb": sn,
        "unit_na": (up + un) / 2.0 * 1e9,
    }


def main(argv):
    return block_main("dac_step.py", argv,
                      lambda d: figures(read_table(os.path.join(d, "dac_step.dat"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
