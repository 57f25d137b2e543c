#!/usr/bin/env python3
"""Figures of the `latch_time` bench (benches/latch_time.sp, signoff/sa_latch.toml): sa_latch
alone deciding +1 mV and -1 mV at 0.6 V common mode, and its input capacitance in reset.

From latch_time.dat (time, vdd, clk, q, vsrc, vin) and latch_cin.dat (cin_f), in $SIGNOFF_DIR
or DIR, prints as "name = value":
    t_decide_pos_ns  clk's rise (50% of vdd) to q's rise through 50%, deciding +1 mV
    t_decide_neg_ns  the same to q's fall, deciding -1 mV
    t_decide_ns      the worse of the two                                (row latch_decision)
    cin_ff           the latch's input capacitance at inp, clk low      (row latch_cin, stretch)
The deck makes three decisions (-1, +1, -1 mV); the first only sets q low and is not measured.
A decision is read between its clk rise and the clk fall that ends it: q must start on the
other side of 50%, cross it the way the input's sign says, and still be there when clk falls.
A wrong or missing decision, a source under 0.5 mV at the edge, or a missing or garbled file
is an error (exit 1), never a figure.

    python3 benches/latch_time.py [DIR]
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import MeasureError, block_main, read_table, column, crossings, value_at  # noqa: E402

N_EDGES = 3            # decisions the deck makes
MEASURED = (1, 2)      # the +1 mV and the -1 mV decisions
MIN_INPUT = 0.5e-3     # |vsrc| at an edge below this is not the deck's 1 mV


def decisions(t, vdd, clk, q, vsrc):
    """[(sign, t_decide_s)] of the measured decisions, in the deck's order."""
    if not t or not (len(t) == len(vdd) == len(clk) == len(q) == len(vsrc)):
        raise MeasureError("columns of unequal length or empty")
    v = max(vdd)
    if not v > 0.5:
        raise MeasureError(f"vdd {v:g} V: no supply in the record")
    half = v / 2.0
    rises = crossings(t, clk, half, +1)
    falls = crossings(t, clk, half, -1)
    if len(rises) != N_EDGES:
        raise MeasureError(f"{len(rises)} clk rises, the deck makes {N_EDGES}")
    out = []
    for k in MEASURED:
        te = rises[k]
        ends = [x for x in falls if x > te]
        if not ends:
            raise MeasureError(f"decision {k}: clk does not fall after its rise at {te:g} s")
        tf = ends[0]
        s = value_at(t, vsrc, te)
        if abs(s) < MIN_INPUT:
            raise MeasureError(f"decision {k}: source {s * 1e3:.3f} mV at the edge, not 1 mV")
        sign = 1 if s > 0 else -1
        if (value_at(t, q, te) - half) * sign >= 0:
            raise MeasureError(f"decision {k}: q already on the {'high' if sign > 0 else 'low'}"
                               f" side at the clk rise ({te:g} s): no transition to time")
        if (value_at(t, q, tf) - half) * sign <= 0:
            raise MeasureError(f"decision {k}: wrong decision, q {'low' if sign > 0 else 'high'}"
                               f" for {s * 1e3:+.3f} mV when clk falls ({tf:g} s)")
        xs = [x for x in crossings(t, q, half, sign) if te <= x <= tf]
        if not xs:
            raise MeasureError(f"decision {k}: no q crossing between {te:g} and {tf:g} s")
        out.append((sign, xs[0] - te))
    return out


def figures(dec, cin_f):
    """The printed figures from decisions() and the input capacitance (F)."""
    signs = sorted(s for s, _ in dec)
    if signs != [-1, 1]:
        raise MeasureError(f"decisions of signs {signs}, expected one of each")
    if cin_f is None or not math.isfinite(cin_f) or cin_f <= 0:
        raise MeasureError(f"input capacitance {cin_f!r} F: not a capacitance")
    pos = [td for s, td in dec if s > 0][0]
    neg = [td for s, td in dec if s < 0][0]
    return {"t_decide_pos_ns": pos * 1e9, "t_decide_neg_ns": neg * 1e9,
            "t_decide_ns": max(pos, neg) * 1e9, "cin_ff": cin_f * 1e15}


def measure(d):
    p = os.path.join(d, "latch_time.dat")
    tab = read_table(p)
    dec = decisions(column(tab, "time", p), column(tab, "vdd", p), column(tab, "clk", p),
                    column(tab, "q", p), column(tab, "vsrc", p))
    pc = os.path.join(d, "latch_cin.dat")
    cin = column(read_table(pc), "cin_f", pc)
    if len(cin) != 1:
        raise MeasureError(f"{pc}: {len(cin)} rows, the deck writes one frequency")
    return figures(dec, cin[0])


def main(argv):
    return block_main("latch_time.py", argv, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
