"""Tests of the hold-mode trip windows (benches/measure.py, post.py trip) on synthetic decisions
and tables with known trips."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402
from test_measure import grid, pulse, write_table  # noqa: E402

VDD, VSW = 1.2, 2.2


def window_cells(start, steps):
    """Cells of one window's decisions: from start, each step added in turn."""
    cells = [start]
    for s in steps:
        cells.append(cells[-1] + s)
    return cells


def comparator(cells, kind, trip, t0=0.0):
    """Decisions of an ideal comparator: the flag toggles at the first cell past trip."""
    flag = 0 if kind == "fall" else 1
    out = []
    for k, v in enumerate(cells):
        if kind == "fall" and v < trip or kind == "rise" and v > trip:
            flag = 1 - (kind == "rise")
        out.append((t0 + 2e-6 * k, v, flag))
    return out


FALL_STEPS = [-0.001] * 8 + [-0.0005] * 32 + [-0.001] * 6 + [0.0] * 2
RISE_STEPS = [0.001] * 14 + [0.0005] * 36 + [0.001] * 3 + [0.0] * 2


# one window

@pytest.mark.parametrize("kind, start, steps, trip, want", [
    ("fall", 1.615, FALL_STEPS, 1.5962, 1.59625),     # between 1.5965 and 1.5960
    ("rise", 1.660, RISE_STEPS, 1.6837, 1.68375),     # between 1.6835 and 1.6840
    ("fall", 1.615, FALL_STEPS, 1.6074, 1.6075),      # the last 1 mV step, just past the lead
])
def test_window_trip_known(kind, start, steps, trip, want):
    decs = comparator(window_cells(start, steps), kind, trip)
    found, step, ahead = m.window_trip(decs, kind, start - 0.030 if kind == "fall" else start,
                                       start if kind == "fall" else start + 0.035, 8)
    assert found == pytest.approx(want, abs=1e-9)
    assert step == pytest.approx(abs(decs[ahead][1] - decs[ahead - 1][1]))
    assert ahead >= 8


def test_window_trip_refuses_a_toggle_near_the_jump():
    decs = comparator(window_cells(1.615, FALL_STEPS), "fall", 1.6095)   # decision 7
    with pytest.raises(m.MeasureError, match="within 8"):
        m.window_trip(decs, "fall", 1.585, 1.615, 8)


def test_window_trip_refuses_a_toggle_outside_the_window():
    cells = window_cells(1.615, FALL_STEPS[:-2] + [-0.0005] * 4)          # the ramp runs on past 1.585 V
    decs = comparator(cells, "fall", 1.5843)
    with pytest.raises(m.MeasureError, match="outside"):
        m.window_trip(decs, "fall", 1.585, 1.615, 8)
    # a toggle only on the window's flat end is no trip either
    decs = comparator(window_cells(1.615, FALL_STEPS), "fall", 1.585)
    decs[-1] = decs[-1][:2] + (1,)
    with pytest.raises(m.MeasureError, match="did not move"):
        m.window_trip(decs, "fall", 1.585, 1.615, 8)


def test_window_trip_refuses_no_toggle_and_a_wrong_start():
    decs = comparator(window_cells(1.615, FALL_STEPS), "fall", 1.50)
    with pytest.raises(m.MeasureError, match="no toggle"):
        m.window_trip(decs, "fall", 1.585, 1.615, 8)
    decs = comparator(window_cells(1.660, RISE_STEPS), "rise", 1.6837)
    with pytest.raises(m.MeasureError, match="start"):
        m.window_trip(decs, "fall", 1.585, 1.700, 8)                       # a rising window read as falling
    with pytest.raises(m.MeasureError):
        m.window_trip([], "rise", 1.66, 1.695, 8)


def test_hold_periods_splits_a_run():
    one = comparator(window_cells(1.609, [-0.0005] * 12), "fall", 1.6045, 69.5e-6)
    two = comparator(window_cells(1.675, [0.0005] * 12), "rise", 1.678, 160e-6)
    assert m.hold_periods(one + two, 95e-6) == (one, two)
    with pytest.raises(m.MeasureError, match="0 decisions in the first hold period and 26"):
        m.hold_periods(one + two, 60e-6)
    with pytest.raises(m.MeasureError, match="in the second"):
        m.hold_periods(one, 95e-6)


# the trip bench's table

T_LATCH0 = 69.5e-6
T_HOLD0 = 2.0225e-6


def hold_table(path, fall_trip, rise_trip, vref=0.5, ratio_a=0.5 / 1.6, ratio_b=0.5 / 1.68,
               fall_start=0.009, rise_start=-0.002, fall_steps=None, rise_steps=None, flag0=0):
    """A trip run as benches/include/hold_windows.spice makes it, decided by an ideal comparator
    at each latch edge, the flag moving in the middle of cap. First hold period: the cell at 1.80
    V, moved 50.5 to 56.5 us to fall_start above the falling prediction, then 0.5 mV a decision to
    9 mV below it and 1 mV to 15 mV below, to the toggle and one decision more. Second: hold
    rises 12 us after the toggle, the cell moves to rise_start about the rising prediction moved
    by the falling trip's offset, and rises 0.5 mV a decision to 12 mV above that prediction and
    1 mV to 15 mV above, to the toggle."""
    pred_fall, pred_rise = vref / ratio_a, vref / ratio_b
    start = pred_fall + fall_start
    if fall_steps is None:
        fall_steps = [-0.0005] * round((fall_start + 0.009) / 0.0005) + [-0.001] * 6 + [0.0] * 2
    decs = comparator(window_cells(start, fall_steps), "fall", fall_trip, T_LATCH0)
    decs[0] = (decs[0][0], decs[0][1], decs[0][2] or flag0)
    toggled = next((k for k, d in enumerate(decs) if d[2]), len(decs) - 2)
    one = decs[:toggled + 2]
    fall = 0.5 * (one[toggled][1] + one[max(toggled - 1, 0)][1])
    t_hold2 = one[toggled][0] + 12e-6
    start2 = pred_rise + fall - pred_fall + rise_start
    if rise_steps is None:
        rise_steps = [0.0005] * round((pred_rise + 0.012 - start2) / 0.0005) + [0.001] * 3 + [0.0] * 2
    rise = comparator(window_cells(start2, rise_steps), "rise", rise_trip, t_hold2 + 67.5e-6)
    two = rise[:next((k for k, d in enumerate(rise) if not d[2]), len(rise) - 1) + 1]
    decs = one + two
    t = grid(decs[-1][0] + 3e-6, 0.05e-6)
    starts = [d[0] for d in decs]
    latch = pulse(t, starts, 1.5e-6, VSW)
    cap = pulse(t, [s + 0.5e-6 for s in starts], 0.5e-6, VDD)
    points = ([(0.0, 1.64), (50.5e-6, 1.64), (56.5e-6, start)] + [(d[0], d[1]) for d in one]
              + [(one[toggled][0] + 4e-6, one[-1][1]), (one[toggled][0] + 8e-6, start2)]
              + [(d[0], d[1]) for d in two])
    points.sort()
    cell, flag, k, f = [], [], 0, 0
    for ti in t:
        while k + 1 < len(points) and points[k + 1][0] <= ti:
            k += 1
        if k + 1 < len(points):
            (ta, va), (tb, vb) = points[k], points[k + 1]
            v = va + (vb - va) * (ti - ta) / (tb - ta)
        else:
            v = points[-1][1]
        cell.append(v)
        for d in decs:
            if d[0] + 0.75e-6 <= ti:
                f = d[2]
        flag.append(VDD * f)
    t_low = one[toggled][0] + 0.1e-6
    hold = [VDD if T_HOLD0 < ti < t_low or ti > t_hold2 else 0.0 for ti in t]
    write_table(path, {
        "time": t, "v(vdd)": [VDD] * len(t), "v(cell)": cell, "v(vbat)": cell, "v(flag)": flag,
        "v(cap)": cap, "v(hold)": hold, "v(xafe.latch_h)": latch, "v(xafe.vbat_sw)": [VSW] * len(t),
        "v(xafe.vref)": [vref] * len(t), "v(xafe.tap_a)": [ratio_a * c for c in cell],
        "v(xafe.tap_b)": [ratio_b * c for c in cell]})


def test_post_trip_known(tmp_path):
    hold_table(tmp_path / "hold.dat", 1.5962, 1.6837)
    fig = post.trip(str(tmp_path))
    assert fig["fall_v"] == pytest.approx(1.59625, abs=1e-5)      # between 1.5965 and 1.5960
    # the rising window starts at 1.68 - 0.00375 - 0.002 V: the toggle between 1.68325 and 1.68375
    assert fig["rise_v"] == pytest.approx(1.6835, abs=1e-5)
    assert fig["hyst_mv"] == pytest.approx(87.25, abs=0.01)
    assert fig["pred_fall_v"] == pytest.approx(1.6, abs=1e-6)
    assert fig["pred_rise_v"] == pytest.approx(1.68, abs=1e-6)
    assert fig["first_decision_us"] == pytest.approx(69.525 - 2.025, abs=0.01)   # both crossings on the grid
    assert fig["step_mv"] == pytest.approx(0.5, abs=0.01)


def test_post_trip_follows_the_prediction(tmp_path):
    # vref 1% higher moves both windows up by 1%: the trips inside them are still found
    hold_table(tmp_path / "hold.dat", 1.6152, 1.6987, vref=0.505)
    fig = post.trip(str(tmp_path))
    assert fig["pred_fall_v"] == pytest.approx(1.616, abs=1e-6)
    assert fig["fall_v"] == pytest.approx(1.61525, abs=1e-5)
    assert fig["rise_v"] == pytest.approx(1.6988, abs=1e-5)


@pytest.mark.parametrize("fall, rise, want", [(1.5962, 1.6837, 0.5), (1.5895, 1.6837, 1.0),
                                              (1.5962, 1.6925, 1.0)])
def test_post_trip_step_is_the_coarser_window_in_either_order(tmp_path, fall, rise, want):
    # a trip in a window's last part (1 mV a decision) gives the 1 mV step, whichever window
    hold_table(tmp_path / "hold.dat", fall, rise)
    assert post.trip(str(tmp_path))["step_mv"] == pytest.approx(want, abs=0.02)


@pytest.mark.parametrize("fall, rise, message", [
    (1.5843, 1.6837, "outside"),        # below the falling window's end
    (1.6082, 1.6837, "within 3"),       # at the falling window's third decision
    (1.5962, 1.6745, "within 3"),       # at the rising window's second
    (1.5962, 1.6955, "outside"),        # above the rising window's end
])
def test_post_trip_refuses_a_toggle_out_of_place(tmp_path, fall, rise, message):
    steps = [-0.0005] * 36 + [-0.001] * 6 + [-0.0005] * 4
    rsteps = [0.0005] * 36 + [0.001] * 3 + [0.0005] * 4
    hold_table(tmp_path / "hold.dat", fall, rise, fall_steps=steps, rise_steps=rsteps)
    with pytest.raises(m.MeasureError, match=message):
        post.trip(str(tmp_path))


@pytest.mark.parametrize("where, message", [
    ({"fall_start": 0.016}, "first decision saw"),
    ({"fall_start": 0.004}, "first decision saw"),
    ({"rise_start": -0.007}, "not 0 to 5 mV below"),
    ({"rise_start": 0.002}, "not 0 to 5 mV below"),
])
def test_post_trip_refuses_a_window_that_starts_out_of_place(tmp_path, where, message):
    hold_table(tmp_path / "hold.dat", 1.5962, 1.6837, **where)
    with pytest.raises(m.MeasureError, match=message):
        post.trip(str(tmp_path))


def test_post_trip_refuses_a_set_flag_at_the_start(tmp_path):
    # a die whose falling trip lies above the window's start sets the flag at the first decision
    hold_table(tmp_path / "hold.dat", 1.6095, 1.6837, flag0=1)
    with pytest.raises(m.MeasureError, match="first decision"):
        post.trip(str(tmp_path))


def test_post_trip_missing_or_garbled_table(tmp_path):
    with pytest.raises(m.MeasureError, match="cannot read"):
        post.trip(str(tmp_path))
    hold_table(tmp_path / "hold.dat", 1.5962, 1.6837)
    lines = (tmp_path / "hold.dat").read_text().split("\n")
    (tmp_path / "hold.dat").write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]))
    with pytest.raises(m.MeasureError, match="not a number"):
        post.trip(str(tmp_path))
    (tmp_path / "hold.dat").write_text("\n".join(lines[:1000]))
    with pytest.raises(m.MeasureError):
        post.trip(str(tmp_path))                     # cut short: the windows are missing


def test_post_lag_scales_the_difference(tmp_path, capsys):
    # the slow ramp lags a quarter as much: 1 mV of lag on the normal ramp reads 0.75 mV apart
    (tmp_path / "normal").mkdir()
    (tmp_path / "slow").mkdir()
    hold_table(tmp_path / "normal" / "hold.dat", 1.5962, 1.6837)
    hold_table(tmp_path / "slow" / "hold.dat", 1.5967, 1.6827)
    fig = post.lag(str(tmp_path / "normal"), str(tmp_path / "slow"))
    assert fig["fall_lag_mv"] == pytest.approx(0.5 * 4 / 3, abs=0.02)    # 1.59625 against 1.59675
    assert fig["rise_lag_mv"] == pytest.approx(1.0 * 4 / 3, abs=0.02)    # 1.68375 against 1.68275
    assert post.main(["post.py", "lag", str(tmp_path / "normal"), str(tmp_path / "slow")]) == 0
    assert "rise_lag_mv = 1.33" in capsys.readouterr().out
    assert post.main(["post.py", "lag", str(tmp_path / "normal"), str(tmp_path / "none")]) == 1
