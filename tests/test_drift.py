"""Known answers for the `drift` bench's measurements (benches/drift.py): the LSB from the
shifts at +-31, the first guess and the walk to the nearest code, the worst offset and the LSB's
tempco (unequal values in both orders), the code on the DAC's inputs and the thermometer in each
record, and the log's verdict per evaluation; missing or garbled inputs must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import drift as d  # noqa: E402
import measure as m  # noqa: E402


# ---------------------------------------------------------------- LSB and first guess

def test_lsb_from_shifts_known_answer():
    # +31 shifts by 31 x 0.50 mV, -31 by 31 x 0.48 mV: LSB 0.49 mV (a factor 2 shows)
    v0 = 0.1e-3
    assert d.lsb_from_shifts(v0, v0 + 31 * 0.50e-3, v0 - 31 * 0.48e-3) == pytest.approx(0.49e-3)


def test_lsb_from_shifts_sign_swapped_fails():
    v0 = 0.1e-3
    with pytest.raises(d.BenchError):
        d.lsb_from_shifts(v0, v0 - 31 * 0.5e-3, v0 + 31 * 0.5e-3)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1e-3"])
def test_lsb_from_shifts_garbled_fails(bad):
    with pytest.raises(d.BenchError):
        d.lsb_from_shifts(0.0, bad, -15e-3)


@pytest.mark.parametrize("vos0,lsb,code", [(2.3e-3, 0.5e-3, -5), (-2.3e-3, 0.5e-3, 5),
                                           (1.2e-3, 0.5e-3, -2), (-1.2e-3, 0.5e-3, 2),
                                           (1.2e-3, 0.25e-3, -5), (0.2e-3, 0.5e-3, 0),
                                           (20e-3, 0.5e-3, -31), (-20e-3, 0.5e-3, 31)])
def test_candidate_known_answers(vos0, lsb, code):
    assert d.candidate(vos0, lsb) == code


@pytest.mark.parametrize("lsb", [0.0, -0.5e-3, float("nan"), None])
def test_candidate_bad_lsb_fails(lsb):
    with pytest.raises(d.BenchError):
        d.candidate(1e-3, lsb)


# ---------------------------------------------------------------- the walk to the nearest code

def dac(vos0, lsb, codes):
    return {c: vos0 + c * lsb for c in codes}


def test_nearest_code_from_the_right_guess():
    # 1.3 mV raw, 0.5 mV LSB: -3 gives -0.2 mV, -2 gives +0.3 mV: nearest -3
    offs = dac(1.3e-3, 0.5e-3, (-4, -3, -2))
    assert d.nearest_code(offs, -3) == (-3, set())


def test_nearest_code_walks_and_asks_for_what_it_lacks():
    offs = dac(1.3e-3, 0.5e-3, (-3, -2, -1))
    assert d.nearest_code(offs, -2) == (None, {-4})        # -3 is better: its far side is missing
    offs.update(dac(1.3e-3, 0.5e-3, (-4,)))
    assert d.nearest_code(offs, -2) == (-3, set())


def test_nearest_code_mirror_image():
    # the same on the other side (sign swapped): +3
    offs = dac(-1.3e-3, 0.5e-3, (1, 2, 3, 4))
    assert d.nearest_code(offs, 2) == (3, set())
    assert d.nearest_code(dac(-1.3e-3, 0.5e-3, (1, 2, 3)), 2) == (None, {4})


def test_nearest_code_unequal_neighbours_both_orders():
    # neighbours at -0.1 and +0.3 mV around a worse centre: the smaller magnitude wins,
    # whichever side it is on
    assert d.nearest_code({4: 0.3e-3, 5: 0.45e-3, 6: -0.1e-3, 7: -0.6e-3}, 5) == (6, set())
    assert d.nearest_code({3: 0.6e-3, 4: 0.1e-3, 5: -0.45e-3, 6: -0.3e-3}, 5) == (4, set())


def test_nearest_code_non_monotonic_step():
    # an MSB step that undershoots: +16 lands below +15, so the walk keeps the best it meets
    offs = {14: -0.9e-3, 15: -0.4e-3, 16: -0.5e-3, 17: 0.1e-3}
    assert d.nearest_code(offs, 15) == (15, set())


def test_nearest_code_tie_keeps_current():
    assert d.nearest_code({-1: 0.25e-3, 0: -0.25e-3, 1: -0.75e-3}, 0) == (0, set())


def test_nearest_code_range_ends():
    assert d.nearest_code({30: 0.3e-3, 31: 0.2e-3}, 31) == (31, set())
    assert d.nearest_code({-31: -0.2e-3, -30: -0.3e-3}, -31) == (-31, set())
    assert d.nearest_code({0: 1e-3}, 0) == (None, {-1, 1})


def test_nearest_code_garbled_fails():
    with pytest.raises(d.BenchError):
        d.nearest_code({-1: 1e-3, 0: float("nan"), 1: 2e-3}, 0)
    with pytest.raises(d.BenchError):
        d.nearest_code({}, 40)


# ---------------------------------------------------------------- worst and tempco

def test_worst_offset_both_orders():
    r = [(0.2e-3, "a"), (-0.5e-3, "b"), (0.3e-3, "c")]
    assert d.worst_offset(r) == (pytest.approx(0.5e-3), "b")
    assert d.worst_offset(r[::-1]) == (pytest.approx(0.5e-3), "b")
    r = [(0.5e-3, "a"), (-0.2e-3, "b")]
    assert d.worst_offset(r) == (pytest.approx(0.5e-3), "a")
    assert d.worst_offset(r[::-1]) == (pytest.approx(0.5e-3), "a")


@pytest.mark.parametrize("r", [[], [(float("nan"), "a")], [(0.1e-3, "a"), (None, "b")]])
def test_worst_offset_garbled_fails(r):
    with pytest.raises(d.BenchError):
        d.worst_offset(r)


def test_lsb_tempco_both_ends():
    # hot end worse: 1.5 %; cold end worse: 2.0 % (a fraction for a percentage shows)
    assert d.lsb_tempco_pct({-40: 0.99e-3, 27: 1.0e-3, 125: 1.015e-3}) == pytest.approx(1.5)
    assert d.lsb_tempco_pct({-40: 0.98e-3, 27: 1.0e-3, 125: 1.01e-3}) == pytest.approx(2.0)
    assert d.lsb_tempco_pct({-40: 1.02e-3, 27: 1.0e-3, 125: 0.995e-3}) == pytest.approx(2.0)


@pytest.mark.parametrize("lsb", [{-40: 1e-3, 125: 1e-3}, {-40: 1e-3, 27: 0.0, 125: 1e-3},
                                 {-40: 1e-3, 27: 1e-3, 125: float("nan")}])
def test_lsb_tempco_missing_fails(lsb):
    with pytest.raises(d.BenchError):
        d.lsb_tempco_pct(lsb)


# ---------------------------------------------------------------- codes and thermometer

@pytest.mark.parametrize("code,bits", [(13, (1, 0, 1, 1, 0, 1)), (-13, (0, 0, 1, 1, 0, 1)),
                                       (0, (0, 0, 0, 0, 0, 0)), (31, (1, 1, 1, 1, 1, 1)),
                                       (-16, (0, 1, 0, 0, 0, 0))])
def test_code_bits_and_back(code, bits):
    assert d.code_bits(code) == bits
    assert d.decode_code([1.08 * b for b in bits], 1.08) == code


@pytest.mark.parametrize("code", [32, -32, 1.0])
def test_code_out_of_range_fails(code):
    with pytest.raises(d.BenchError):
        d.code_bits(code)


def test_decode_mid_level_fails():
    with pytest.raises(d.BenchError):
        d.decode_code([1.2, 0, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(d.BenchError):
        d.decode_code([1.2, 0, 0], 1.2)


def test_thermometer():
    assert d.thermometer_temp(1.098) == pytest.approx(125)
    assert d.thermometer_temp(0.933) == pytest.approx(-40)
    assert d.thermometer_temp(1.0) == pytest.approx(27)


def test_deck_sets_temperature_and_code_before_each_sweep():
    text = d.deck_text("t", ["h.spice"], [(125, -13), (-40, 5)])
    ctl = text[text.index(".control"):].splitlines()
    i = ctl.index("echo drift-eval 125 -13")
    assert ctl[i + 1] == d.SWEEP
    block = ctl[ctl.index("* 125 C, code -13"):i]
    assert block == ["* 125 C, code -13", "option temp=125", "alter Vl5 dc = 0",
                     "alter Vl4 dc = 0", "alter Vl3 dc = 1", "alter Vl2 dc = 1",
                     "alter Vl1 dc = 0", "alter Vl0 dc = 1"]
    j = ctl.index("echo drift-eval -40 5")
    assert ctl[j - 7:j] == ["option temp=-40", "alter Vl5 dc = 1", "alter Vl4 dc = 0",
                            "alter Vl3 dc = 0", "alter Vl2 dc = 1", "alter Vl1 dc = 0",
                            "alter Vl0 dc = 1"]
    assert "wrdata e_m40_p5.dat" in text and "wrdata e_125_m13.dat" in text


# ---------------------------------------------------------------- records

def record(path, temp=27, code=-13, vdd=1.2, offs=None, rows=None, drop=None):
    offs = offs or {k: 0.1e-3 + v for k, v in d.CASES.items()}
    vbs = [d.SETTLE_V] + sorted(d.CASES.values())
    bits = d.code_bits(code)
    lines = ["v-sweep v(vb) d v(th) v(t5b) v(t4b) v(t3b) v(t2b) v(t1b) v(t0b)"]
    for vb in vbs:
        case = [k for k, v in d.CASES.items() if v == vb]
        if case and case[0] == drop:
            continue
        x = offs[case[0]] if case else 0.0
        th = 1 + 1e-3 * (temp - 27)
        lines.append(" ".join(f"{v:.9e}" for v in (vb, vb, x, th, *[vdd * b for b in bits])))
    if rows:
        lines = rows(lines)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_eval_known_answer(tmp_path):
    offs = {"seed": 0.21e-3, "p5": 5.2e-3, "m5": -4.8e-3, "p10": 10.2e-3, "m10": -9.8e-3}
    got, t = d.read_eval(record(tmp_path / "e.dat", 125, -13, 1.2, offs), -13, 125, 1.2)
    assert got == pytest.approx(offs) and t == pytest.approx(125)


def test_read_eval_wrong_temperature_fails(tmp_path):
    # the record ran at 27 C although the deck asked for 125 C (option temp lost)
    with pytest.raises(d.BenchError):
        d.read_eval(record(tmp_path / "e.dat", 27, -13), -13, 125, 1.2)


def test_read_eval_wrong_code_fails(tmp_path):
    # the record carries +13 (sign bit swapped) where -13 was asked for
    with pytest.raises(d.BenchError):
        d.read_eval(record(tmp_path / "e.dat", 27, 13), -13, 27, 1.2)


def test_read_eval_missing_case_fails(tmp_path):
    with pytest.raises(d.BenchError):
        d.read_eval(record(tmp_path / "e.dat", drop="m5"), -13, 27, 1.2)


def test_read_eval_throwaway_not_first_fails(tmp_path):
    p = record(tmp_path / "e.dat", rows=lambda ls: [ls[0]] + ls[2:] + [ls[1]])
    with pytest.raises(d.BenchError):
        d.read_eval(p, -13, 27, 1.2)


def test_read_eval_missing_file_and_column_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        d.read_eval(str(tmp_path / "none.dat"), 0, 27, 1.2)
    p = record(tmp_path / "e.dat", rows=lambda ls: [ls[0].replace("v(th)", "v(tx)")] + ls[1:])
    with pytest.raises(m.MeasureError):
        d.read_eval(p, -13, 27, 1.2)


def test_read_eval_garbled_fails(tmp_path):
    p = record(tmp_path / "e.dat", rows=lambda ls: ls[:3] + [ls[3].replace("e", "x", 1)] + ls[4:])
    with pytest.raises(m.MeasureError):
        d.read_eval(p, -13, 27, 1.2)


# ---------------------------------------------------------------- the log's verdict

def segment(temp, code, *notes):
    return [f"drift-eval {temp} {code}", f"Doing analysis at TEMP = {temp}.000000",
            *notes, "No. of Data Rows : 6"]


OK = ("Note: Starting source stepping", "Note: Source stepping completed")


def test_check_log_clean():
    log = ["Circuit: * drift1", *segment(-40, 0, *OK), *segment(27, 31, *OK)]
    assert d.check_log("\n".join(log), [(-40, 0), (27, 31)]) == set()


def test_check_log_transient_op_at_the_throwaway_point_only():
    first = ("Note: Starting source stepping", "Warning: source stepping failed",
             "Note: Transient op started", "Note: Transient op finished successfully")
    # at the first point, later points converged: accepted
    log = [*segment(-40, 0, *first, *OK), *segment(27, 0, *OK)]
    assert d.check_log("\n".join(log), [(-40, 0), (27, 0)]) == set()
    # at a later point of the sweep: that evaluation failed, the other stands
    log = [*segment(-40, 0, *OK), *segment(27, 0, *OK, *first)]
    assert d.check_log("\n".join(log), [(-40, 0), (27, 0)]) == {(27, 0)}
    log = [*segment(-40, 0, *OK, *first), *segment(27, 0, *OK)]
    assert d.check_log("\n".join(log), [(-40, 0), (27, 0)]) == {(-40, 0)}


def test_check_log_failed_analysis():
    bad = ("Note: Starting source stepping", "Warning: source stepping failed",
           "Note: Transient op started", "Error: Transient op failed, timestep too small",
           "dc simulation(s) aborted", "Error: no such vector v(vb)")
    log = [*segment(-40, -31, *bad), *segment(-40, 0, *OK)]
    assert d.check_log("\n".join(log), [(-40, -31), (-40, 0)]) == {(-40, -31)}
    # no stepping note at all: the point is not known to be fresh, so not trusted
    log = [*segment(-40, -31), *segment(-40, 0, *OK)]
    assert d.check_log("\n".join(log), [(-40, -31), (-40, 0)]) == {(-40, -31)}


def test_check_log_unreadable_fails():
    good = segment(-40, 0, *OK)
    with pytest.raises(d.BenchError):            # an evaluation missing (ngspice stopped)
        d.check_log("\n".join(good), [(-40, 0), (27, 0)])
    with pytest.raises(d.BenchError):            # out of order
        d.check_log("\n".join(segment(27, 0, *OK) + good), [(-40, 0), (27, 0)])
    with pytest.raises(d.BenchError):            # an error while loading
        d.check_log("\n".join(["Error: unknown subckt trim_ref", *good]), [(-40, 0)])
    with pytest.raises(d.BenchError):            # a garbled mark
        d.check_log("drift-eval minus40 0\n" + "\n".join(good[1:]), [(-40, 0)])
    with pytest.raises(d.BenchError):            # empty
        d.check_log("", [(-40, 0)])


# ---------------------------------------------------------------- the command itself

def test_command_without_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(BENCHES, "drift.py")], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr and " = " not in r.stdout
