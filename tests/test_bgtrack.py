"""Known answers for the `bgtrack` bench's measurements (benches/bgtrack.py) and its plot's reader
(doc/bgtrack_plot.py): the LSBs from the shifts at +-31, the quadratic between the three
temperatures, the ramp's temperatures, the offset with a code, the nearest code, the hold case's
placed offset, the worst offset between windows and the lag (unequal values in both orders), the
transistor record and the testbench's output; missing or garbled inputs must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import bgtrack as b  # noqa: E402
import bgtrack_plot as bp  # noqa: E402
import measure as m  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- LSBs and the quadratic

def test_lsbs_known_answer():
    # +31 shifts by 31 x 0.50 mV, -31 by 31 x 0.48 mV: each side its own (swapped or halved shows)
    v0 = 0.1e-3
    lp, ln = b.lsbs_from_shifts(v0, v0 + 31 * 0.50e-3, v0 - 31 * 0.48e-3)
    assert lp == pytest.approx(0.50e-3, rel=1e-12) and ln == pytest.approx(0.48e-3, rel=1e-12)


def test_lsbs_sign_swapped_fails():
    v0 = 0.1e-3
    with pytest.raises(b.BenchError):
        b.lsbs_from_shifts(v0, v0 - 31 * 0.5e-3, v0 + 31 * 0.5e-3)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1e-3", True])
def test_lsbs_garbled_fails(bad):
    with pytest.raises(b.BenchError):
        b.lsbs_from_shifts(0.0, bad, -15e-3)


def f_quad(t):
    return 1e-3 + 2e-6 * t - 3e-8 * t * t


@pytest.mark.parametrize("t", [-40, -12.5, 27, 60, 99.9, 125])
def test_quadratic_known_answer(t):
    # three points of a known quadratic give it back everywhere between them, in any key order
    pts = {125: f_quad(125), -40: f_quad(-40), 27: f_quad(27)}
    assert b.quadratic(pts, t) == pytest.approx(f_quad(t), rel=1e-12, abs=1e-15)


def test_quadratic_is_not_linear():
    # a straight line through -40 and 125 would miss 27 C's point; the quadratic goes through it
    pts = {-40: 0.0, 27: 1.0, 125: 0.0}
    assert b.quadratic(pts, 27) == pytest.approx(1.0)
    assert b.quadratic(pts, 80) == pytest.approx((80 + 40) * (80 - 125) / ((27 + 40) * (27 - 125)))


@pytest.mark.parametrize("pts,t", [({-40: 1.0, 125: 2.0}, 27),                 # two points
                                    ({-40: 1.0, 27: 2.0, 125: 3.0, 150: 4.0}, 27),
                                    ({-40: 1.0, 27: float("nan"), 125: 3.0}, 27),
                                    ({-40: 1.0, 27: None, 125: 3.0}, 27),
                                    ({-40: 1.0, 27: 2.0, 125: 3.0}, 126),     # outside
                                    ({-40: 1.0, 27: 2.0, 125: 3.0}, -41),
                                    ({-40: 1.0, 27: 2.0, 125: 3.0}, float("nan")),
                                    ([1.0, 2.0, 3.0], 27)])
def test_quadratic_bad_input_fails(pts, t):
    with pytest.raises(b.BenchError):
        b.quadratic(pts, t)


# ---------------------------------------------------------------- the ramp

def test_ramp_known_answer():
    ts = b.ramp_temps(6600, 50.0, 1000.0)
    assert len(ts) == 6600
    assert ts[0] == pytest.approx(-39.95)              # 1 ms at 50 K/s
    assert ts[999] == pytest.approx(10.0)              # 1 s: -40 + 50
    assert ts[3299] == pytest.approx(125.0)            # the top at 3.3 s
    assert ts[3300] == pytest.approx(124.95)           # then down
    assert ts[4299] == pytest.approx(75.0)
    assert ts[-1] == pytest.approx(-40.0)
    assert max(ts) == pytest.approx(125.0) and min(ts) == pytest.approx(-40.0)


def test_ramp_past_its_end_fails():
    with pytest.raises(b.BenchError):
        b.ramp_temps(6601, 50.0, 1000.0)


@pytest.mark.parametrize("args", [(0, 50.0, 1000.0), (10, 0.0, 1000.0), (10, 50.0, -1.0),
                                  (10, float("nan"), 1000.0), (10.0, 50.0, 1000.0),
                                  (10, 50.0, 1000.0, 125.0, -40.0)])
def test_ramp_bad_input_fails(args):
    with pytest.raises(b.BenchError):
        b.ramp_temps(*args)


# ---------------------------------------------------------------- offset and nearest code

def test_trim_offset_uses_each_sides_lsb():
    assert b.trim_offset(-1e-3, 2, 0.5e-3, 0.4e-3) == pytest.approx(0.0, abs=1e-15)
    assert b.trim_offset(-1e-3, -2, 0.5e-3, 0.4e-3) == pytest.approx(-1.8e-3)
    assert b.trim_offset(1e-3, -2, 0.3e-3, 0.4e-3) == pytest.approx(0.2e-3)
    assert b.trim_offset(1e-3, 0, 0.3e-3, 0.4e-3) == pytest.approx(1e-3)


@pytest.mark.parametrize("args", [(0.0, 32, 0.5e-3, 0.5e-3), (0.0, 1.0, 0.5e-3, 0.5e-3),
                                  (0.0, 1, 0.0, 0.5e-3), (0.0, 1, 0.5e-3, -0.5e-3),
                                  (float("nan"), 1, 0.5e-3, 0.5e-3), (None, 1, 0.5e-3, 0.5e-3)])
def test_trim_offset_bad_input_fails(args):
    with pytest.raises(b.BenchError):
        b.trim_offset(*args)


@pytest.mark.parametrize("vos,lp,ln,code", [(-0.9e-3, 0.47e-3, 0.47e-3, 2),
                                             (0.9e-3, 0.47e-3, 0.47e-3, -2),
                                             (-1.2e-3, 0.5e-3, 0.3e-3, 2),    # LSB_P's side
                                             (1.2e-3, 0.5e-3, 0.3e-3, -4),    # LSB_N's side
                                             (-0.1e-3, 0.5e-3, 0.5e-3, 0),
                                             (-0.26e-3, 0.5e-3, 0.5e-3, 1),
                                             (0.24e-3, 0.5e-3, 0.5e-3, 0),
                                             (-20e-3, 0.5e-3, 0.5e-3, 31),
                                             (20e-3, 0.5e-3, 0.5e-3, -31)])
def test_nearest_code_known_answers(vos, lp, ln, code):
    assert b.nearest_code(vos, lp, ln) == code


@pytest.mark.parametrize("args", [(float("nan"), 0.5e-3, 0.5e-3), (1e-3, 0.0, 0.5e-3),
                                  (1e-3, 0.5e-3, None)])
def test_nearest_code_bad_input_fails(args):
    with pytest.raises(b.BenchError):
        b.nearest_code(*args)


# ---------------------------------------------------------------- the hold case's raw offset

def test_hold_offset_toward_the_up_edge():
    # latch offset > 0 pushes toward the up edge: residual -0.3 LSB, 0.2 LSB inside -1/2 LSB
    raw, r = b.hold_offset(2, 0.5e-3, 0.4e-3, 0.2, 1)
    assert r == pytest.approx(-0.15e-3)
    assert raw == pytest.approx(-1.15e-3)
    assert b.trim_offset(raw, 2, 0.5e-3, 0.4e-3) == pytest.approx(r)


def test_hold_offset_toward_the_down_edge():
    raw, r = b.hold_offset(2, 0.5e-3, 0.4e-3, 0.2, -1)
    assert r == pytest.approx(0.15e-3) and raw == pytest.approx(-0.85e-3)


def test_hold_offset_margin_and_negative_code():
    # 0.1 LSB from the up edge of code -3, which leads to -2: LSB_N's side
    raw, r = b.hold_offset(-3, 0.5e-3, 0.4e-3, 0.1, 1)
    assert r == pytest.approx(-0.16e-3) and raw == pytest.approx(1.04e-3)
    # code 0, up edge leads to +1: LSB_P's side
    raw, r = b.hold_offset(0, 0.5e-3, 0.4e-3, 0.2, 1)
    assert r == pytest.approx(-0.15e-3) and raw == pytest.approx(-0.15e-3)


@pytest.mark.parametrize("args", [(31, 0.5e-3, 0.5e-3, 0.2, 1), (-31, 0.5e-3, 0.5e-3, 0.2, -1),
                                  (2, 0.5e-3, 0.5e-3, 0.5, 1), (2, 0.5e-3, 0.5e-3, 0.0, 1),
                                  (2, 0.5e-3, 0.5e-3, 0.2, 0), (2, 0.0, 0.5e-3, 0.2, 1),
                                  (2.0, 0.5e-3, 0.5e-3, 0.2, 1)])
def test_hold_offset_bad_input_fails(args):
    with pytest.raises(b.BenchError):
        b.hold_offset(*args)


# ---------------------------------------------------------------- worst offset, lag, moves

@pytest.mark.parametrize("readings,want", [([(0.1e-3, "a"), (-0.2e-3, "b")], (0.2e-3, "b")),
                                           ([(-0.2e-3, "b"), (0.1e-3, "a")], (0.2e-3, "b")),
                                           ([(0.3e-3, "a"), (-0.2e-3, "b")], (0.3e-3, "a")),
                                           ([(-0.2e-3, "b"), (0.3e-3, "a")], (0.3e-3, "a")),
                                           ([(0.2e-3, "a"), (-0.2e-3, "b")], (0.2e-3, "a"))])
def test_worst_abs_both_orders(readings, want):
    got = b.worst_abs(readings)
    assert got[0] == pytest.approx(want[0]) and got[1] == want[1]


@pytest.mark.parametrize("bad", [[], [(float("nan"), "a")], [(None, "a")]])
def test_worst_abs_bad_input_fails(bad):
    with pytest.raises(b.BenchError):
        b.worst_abs(bad)


def test_ramp_readings_before_and_after():
    # the reading before window 2 keeps window 1's code at window 2's temperature: it is the worst
    dies = [(-39.95, -0.7e-3, 0.5e-3, 0.5e-3), (-39.9, -0.8e-3, 0.5e-3, 0.5e-3)]
    rd = b.ramp_readings(1, [1, 2], dies)
    assert [x for x, _ in rd] == pytest.approx([-0.2e-3, -0.2e-3, -0.3e-3, 0.2e-3])
    w = b.worst_abs(rd)
    assert w[0] == pytest.approx(0.3e-3) and w[1].startswith("before window 2")


def test_ramp_readings_first_uses_the_calibration_code():
    rd = b.ramp_readings(3, [1], [(27.0, -0.7e-3, 0.5e-3, 0.5e-3)])
    assert rd[0][0] == pytest.approx(0.8e-3) and rd[1][0] == pytest.approx(-0.2e-3)


@pytest.mark.parametrize("code0,codes,dies", [(1, [1, 2], [(27.0, 0.0, 0.5e-3, 0.5e-3)]),
                                              (1, [], []),
                                              (1, [40], [(27.0, 0.0, 0.5e-3, 0.5e-3)])])
def test_ramp_readings_bad_input_fails(code0, codes, dies):
    with pytest.raises(b.BenchError):
        b.ramp_readings(code0, codes, dies)


@pytest.mark.parametrize("codes,nearest,want", [
    ([2, 2, 3, 3, 3, 2, 2, 1], [2, 3, 3, 2, 2, 2, 1, 1], (2, 1)),
    ([0, 0, 0, 1, 1, 1, 1, 1], [1, 0, 0, 0, 0, 0, 1, 1], (3, 1)),     # the longer run last
    ([1, 1, 1, 1, 1, 0, 0, 0], [0, 0, 0, 0, 1, 1, 0, 0], (4, 1)),     # the longer run first
    ([0, 0, 0], [2, 2, 0], (2, 2)),
    ([0, 0, 0], [0, 1, 3], (2, 3)),                                   # the larger step last
    ([0, 0, 0], [-3, 1, 0], (2, 3)),                                  # ... and first
    ([5, 5], [5, 5], (0, 0))])
def test_lag_known_answers(codes, nearest, want):
    assert b.lag(codes, nearest) == want


@pytest.mark.parametrize("codes,nearest", [([1, 2], [1]), ([], []), ([32], [1]), ([1], [1.5])])
def test_lag_bad_input_fails(codes, nearest):
    with pytest.raises(b.BenchError):
        b.lag(codes, nearest)


def test_moves_known_answers():
    assert b.moves(2, [2, 3, 3, 2, 2]) == 2
    assert b.moves(2, [2, 2]) == 0
    assert b.moves(1, [2]) == 1            # from the calibration's code
    assert b.moves(-1, [1, -1, 1]) == 3
    with pytest.raises(b.BenchError):
        b.moves(0, [0, 33])


# ---------------------------------------------------------------- the transistor record

def test_read_point_known_answer():
    # code -31 at 125 C (thermometer 1.098 V), offset at V(vb) = 0 in the second row
    v, t = b.read_point(case("bgtrack_point_good.dat"), -31, 125, 1.2)
    assert v == pytest.approx(-1.551353411e-02, rel=1e-9) and t == pytest.approx(125.0, abs=1e-3)


def test_read_point_wrong_code_or_temperature_fails():
    with pytest.raises(b.BenchError):
        b.read_point(case("bgtrack_point_good.dat"), 31, 125, 1.2)
    with pytest.raises(b.BenchError):
        b.read_point(case("bgtrack_point_good.dat"), -31, 27, 1.2)


@pytest.mark.parametrize("name", ["bgtrack_point_garbled.dat", "bgtrack_point_three_rows.dat",
                                  "bgtrack_point_no_th.dat", "bgtrack_point_none.dat"])
def test_read_point_bad_record_fails(name):
    with pytest.raises((b.BenchError, m.MeasureError)):
        b.read_point(case(name), -31, 125, 1.2)


# ---------------------------------------------------------------- the testbench's output

def test_read_tb_known_answer():
    tb = b.read_tb(case("bgtrack_tb_good.out"))
    assert tb["cases"] == ["ramp_off", "ramp_on", "hold_02"]
    assert tb["cal"] == {"ramp_off": (-40.0, -1, 0, 8625.0), "hold_02": (27.0, 2, 1, 8625.0)}
    assert [w[1] for w in tb["win"]["ramp_on"]] == [-1, -2]
    assert tb["win"]["ramp_off"] == [(-39.95, -1, 0, 0, 0)]
    assert tb["g"] == (3, pytest.approx(120.290798), pytest.approx(120.290961))
    assert tb["windows"] == 4
    assert tb["params"]["G_DEC"] == pytest.approx(119.870143)
    assert tb["params"]["VOFF_IN"] == pytest.approx(25.8e-6) and tb["params"]["SEED"] == 1001
    b.check_windows(tb["win"]["ramp_on"], 1, "ramp_on")
    b.check_windows(tb["win"]["ramp_off"], 0, "ramp_off")


def test_check_windows_wrong_pulses_fail():
    tb = b.read_tb(case("bgtrack_tb_good.out"))
    with pytest.raises(b.BenchError):
        b.check_windows(tb["win"]["ramp_on"], 0, "ramp_on")       # decided with bgen low
    with pytest.raises(b.BenchError):
        b.check_windows(tb["win"]["ramp_off"], 1, "ramp_off")     # no decision with bgen high


@pytest.mark.parametrize("name", ["bgtrack_tb_no_end.out", "bgtrack_tb_garbled.out",
                                  "bgtrack_tb_timeout.out", "bgtrack_tb_xcode.out",
                                  "bgtrack_tb_count.out", "bgtrack_tb_order.out",
                                  "bgtrack_tb_no_params.out", "bgtrack_tb_outside.out",
                                  "bgtrack_tb_case_twice.out", "bgtrack_tb_none.out"])
def test_read_tb_bad_output_fails(name):
    with pytest.raises(b.BenchError):
        b.read_tb(case(name))


# ---------------------------------------------------------------- the plot's reader

def test_read_ramp_known_answer():
    label, c = bp.read_ramp(case("bgtrack_ramp_good.dat"))
    assert label == "ss_cold sample 3"
    assert c["offset_on_mv"] == pytest.approx([-0.16, -0.21, 0.21, 0.16])
    assert c["offset_off_mv"] == pytest.approx([-0.16, -0.21, -0.26, -0.31])
    assert c["time_s"] == pytest.approx([0, 0.001, 0.002, 0.003])


@pytest.mark.parametrize("name", ["bgtrack_ramp_garbled.dat", "bgtrack_ramp_no_column.dat",
                                  "bgtrack_ramp_time_back.dat", "bgtrack_ramp_none.dat"])
def test_read_ramp_bad_file_fails(name):
    with pytest.raises(bp.RampError):
        bp.read_ramp(case(name))


def test_plot_without_runs_fails(tmp_path):
    with pytest.raises(bp.RampError):
        bp.plot([], str(tmp_path / "p.png"))
    with pytest.raises(bp.RampError):
        bp.plot([str(tmp_path)], str(tmp_path / "p.png"))
    assert not (tmp_path / "p.png").exists()


# ---------------------------------------------------------------- the command itself

def test_command_without_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(BENCHES, "bgtrack.py")], cwd=tmp_path,
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr and " = " not in r.stdout
