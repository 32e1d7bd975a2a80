"""Tests of the benches' own measurements (benches/measure.py, benches/post.py) on signals
with known answers, written here as small wrdata-style tables."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402


def write_table(path, cols):
    names = list(cols)
    n = len(cols["time"])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(n):
            f.write(" ".join(f"{cols[k][i]:.9e}" for k in names) + "\n")


def grid(t_end, dt):
    n = int(round(t_end / dt))
    return [t_end * i / n for i in range(n + 1)]


def pulse(t, starts, width, high, edge=5e-9):
    """Trapezoidal pulses of a given width starting at each time in starts."""
    out = []
    for ti in t:
        v = 0.0
        for s in starts:
            if s <= ti < s + edge:
                v = high * (ti - s) / edge
            elif s + edge <= ti < s + width:
                v = high
            elif s + width <= ti < s + width + edge:
                v = high * (1 - (ti - s - width) / edge)
        out.append(v)
    return out


# read_table

def test_read_table_reads_columns(tmp_path):
    p = tmp_path / "a.dat"
    write_table(p, {"time": [0, 1e-6, 2e-6], "v(a)": [0.0, 0.5, 1.0], "v(b)": [1, 2, 3]})
    tab = m.read_table(p, ["v(b)"])
    assert tab["v(b)"] == [1, 2, 3]
    assert tab["time"][2] == pytest.approx(2e-6)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "none.dat", ["v(a)"])


def test_read_table_missing_column_fails(tmp_path):
    p = tmp_path / "a.dat"
    write_table(p, {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    with pytest.raises(m.MeasureError, match="no column"):
        m.read_table(p, ["v(b)"])


@pytest.mark.parametrize("bad", ["0 1\n1 x\n2 3\n", "0 1\n1\n2 3\n", "0 1\n1 nan\n2 3\n", "0 1\n"])
def test_read_table_garbled_fails(tmp_path, bad):
    p = tmp_path / "a.dat"
    p.write_text("time v(a)\n" + bad)
    with pytest.raises(m.MeasureError):
        m.read_table(p, ["v(a)"])


# crossings, levels

def test_crossings_rise_and_fall_are_told_apart():
    t = grid(10e-6, 0.01e-6)
    v = [math.sin(2 * math.pi * 1e5 * x) for x in t]          # 10 us period, starts rising at 0
    rises = m.crossings(t, v, 0.5, "rise")
    falls = m.crossings(t, v, 0.5, "fall")
    assert rises[0] == pytest.approx(10e-6 / 12, rel=1e-3)      # sin = 0.5 at 30 degrees
    assert falls[0] == pytest.approx(10e-6 * 5 / 12, rel=1e-3)  # and at 150 degrees
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5, "up")


def test_logic_at_refuses_a_middle_level():
    t, v = [0, 1, 2], [0.0, 0.6, 1.2]
    assert m.logic_at(t, v, 0.0, 1.2) == 0
    assert m.logic_at(t, v, 2.0, 1.2) == 1
    with pytest.raises(m.MeasureError):
        m.logic_at(t, v, 1.0, 1.2)
    with pytest.raises(m.MeasureError):
        m.value_at(t, v, 3.0)


# toggles

def test_count_toggles():
    assert m.count_toggles([1, 1, 0, 0, 0, 1]) == (1, 1)
    assert m.count_toggles([0, 1, 0, 1]) == (2, 1)
    with pytest.raises(m.MeasureError):
        m.count_toggles([0, 2])


@pytest.mark.parametrize("flags, errors", [
    ([1, 1, 0, 0, 0, 1], 0),
    ([1, 0, 0, 0, 1, 1], 0),      # an early clear and set are still one each way
    ([0, 0, 0, 0, 0, 1], 2),      # first sample did not flag low, and no clear
    ([1, 1, 1, 1, 1, 1], 2),      # no toggle either way
    ([1, 0, 1, 0, 1, 1], 2),      # two clears, two sets
    ([0, 1, 1, 0, 0, 0], 2),      # the first not low, and the set came before the clear
])
def test_ramp_errors(flags, errors):
    assert m.ramp_errors(flags)[0] == errors


# settling, integrals

def test_settling_time_of_an_exponential():
    tau = 5e-6
    t = grid(200e-6, 0.05e-6)
    v = [0.5 * (1 - math.exp(-x / tau)) for x in t]
    ts = m.settling_time(t, v, 0.0, 200e-6, 0.01)           # within 1 mV of 0.5 V: 2% band
    assert ts == pytest.approx(tau * math.log(50), rel=0.01)
    # from above too, and a signal still moving at the end never settles
    v2 = [0.5 * (1 + math.exp(-x / tau)) for x in t]
    assert m.settling_time(t, v2, 0.0, 200e-6, 0.01) == pytest.approx(tau * math.log(50), rel=0.01)
    v3 = [x * 1e4 for x in t]
    with pytest.raises(m.MeasureError):
        m.settling_time(t, v3, 0.0, 200e-6, 1e-6, hold=50e-6)


def test_integral_and_mean():
    t = grid(10e-6, 0.1e-6)
    i = [2e-6 if 2e-6 <= x <= 6e-6 else 0.0 for x in t]    # 2 uA for 4 us: 8 pC
    assert m.integral(t, i, 0.0, 10e-6) == pytest.approx(8e-12, rel=0.03)
    assert m.window_mean(t, i, 3e-6, 5e-6) == pytest.approx(2e-6)
    with pytest.raises(m.MeasureError):
        m.integral(t, i, 5e-6, 5e-6)
    with pytest.raises(m.MeasureError):
        m.integral(t, i, 0.0, 11e-6)


# the benches' post-processing on synthetic tables

VDD = 1.2


def _ramp_table(tmp_path, flags, cap_latch_gaps):
    """Six samples 100 us apart: cap falls at 57 us into each, latch_h falls gap later."""
    dt = 0.01e-6
    t = grid(600e-6, dt)
    starts = [10e-6 + 100e-6 * k for k in range(6)]
    on = pulse(t, starts, 58e-6, VDD)
    cap = pulse(t, [s + 56.5e-6 for s in starts], 0.5e-6, VDD)
    lat = []
    for ti in t:
        v = 0.0
        for s, g in zip(starts, cap_latch_gaps):
            if s + 56e-6 <= ti < s + 57e-6 + g:
                v = 2.2
        lat.append(v)
    flag, cur = [], 0.0
    for ti in t:
        for s, f in zip(starts, flags):
            if ti >= s + 57e-6:
                cur = VDD * f
        flag.append(cur)
    write_table(tmp_path / "ramp.dat", {
        "time": t, "v(vdd)": [VDD] * len(t), "v(flag)": flag, "v(cap)": cap, "v(on)": on,
        "v(xafe.latch_h)": lat, "v(xafe.vbat_sw)": [2.2] * len(t)})


@pytest.mark.parametrize("gaps", [[0.5e-6] * 5 + [0.2e-6], [0.2e-6] + [0.5e-6] * 5])
def test_post_ramp_takes_the_smallest_margin_in_either_order(tmp_path, gaps):
    _ramp_table(tmp_path, [1, 1, 0, 0, 0, 1], gaps)
    fig = post.ramp(str(tmp_path))
    assert fig["toggle_errors"] == 0
    assert fig["first_flag"] == 1
    assert fig["cap_to_latch_ns"] == pytest.approx(200, abs=15)


def test_post_ramp_counts_a_wrong_sequence(tmp_path):
    _ramp_table(tmp_path, [1, 0, 1, 0, 1, 1], [0.5e-6] * 6)
    assert post.ramp(str(tmp_path))["toggle_errors"] == 2


def test_post_ramp_missing_table_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        post.ramp(str(tmp_path))


def test_post_charge_and_sleep(tmp_path):
    dt = 0.1e-6
    t = grid(600e-6, dt)
    strobe = pulse(t, [10e-6], 0.2e-6, VDD)
    busy = pulse(t, [12e-6], 68e-6, VDD)
    # 3 uA from 12 to 80 us drawn from the cell (ngspice: negative source current), 200 pA after
    icell = [-(3e-6 if 12e-6 <= x < 80e-6 else 200e-12) for x in t]
    write_table(tmp_path / "charge.dat", {"time": t, "v(vdd)": [VDD] * len(t), "v(strobe)": strobe,
                                          "v(busy)": busy, "i(vcell)": icell})
    q = post.charge(str(tmp_path))["per_sample_nc"]
    assert q == pytest.approx(3e-6 * 68e-6 * 1e9, rel=0.01)       # 0.204 nC
    write_table(tmp_path / "sleep.dat", {"time": t, "v(vdd)": [VDD] * len(t), "v(on)": busy,
                                         "i(vcell)": icell})
    assert post.sleep(str(tmp_path))["ibat_na"] == pytest.approx(0.2, rel=1e-3)
    # a current still falling by half between the windows is not a sleep current
    icell2 = [-(1e-9 * math.exp(-(x - 80e-6) / 150e-6) if x > 80e-6 else 3e-6) for x in t]
    write_table(tmp_path / "sleep.dat", {"time": t, "v(vdd)": [VDD] * len(t), "v(on)": busy,
                                         "i(vcell)": icell2})
    with pytest.raises(m.MeasureError, match="not settled"):
        post.sleep(str(tmp_path))


HOLD = {"fall": 1.6, "rise": 1.68, "pred_fall": 1.6, "pred_rise": 1.68, "first": 67.5e-6, "step": 5e-4}


def _decide_tables(tmp_path, capture_delays, misplace=0.0):
    """Four cold samples whose flags end as wanted; the flag moves capture_delays after cap."""
    dt = 0.05e-6
    t = grid(85e-6, dt)
    for (name, kind, offset, before, want), dly in zip(post.DECIDE_CASES, capture_delays):
        strobe = pulse(t, [10.52e-6], 0.2e-6, VDD)
        cap = pulse(t, [77e-6], 0.5e-6, VDD)
        flag = [VDD * (before if x < 77.5e-6 + dly else want) for x in t]
        cell = [HOLD[kind] + offset + misplace] * len(t)
        write_table(tmp_path / name, {"time": t, "v(vdd)": [VDD] * len(t), "v(cell)": cell,
                                      "v(flag)": flag, "v(cap)": cap, "v(strobe)": strobe})


def test_post_decide_cold_cases_take_the_worst_time(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "hold_trips", lambda d: HOLD)
    for delays in ([0.1e-6, 0, 2e-6, 0], [2e-6, 0, 0.1e-6, 0]):
        _decide_tables(tmp_path, delays)
        fig = post.decide(str(tmp_path))
        assert fig["errors"] == 0
        # case 1 or 3 moves the flag 2 us after cap's end: 77.5 + 2 - 10.52 us
        assert fig["flag_us"] == pytest.approx(77.5 + 2 - 10.52, abs=0.05)
        assert fig["hold_fall_v"] == 1.6 and fig["hold_rise_v"] == 1.68


def test_post_decide_refuses_a_misplaced_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "hold_trips", lambda d: HOLD)
    _decide_tables(tmp_path, [0, 0, 0, 0], misplace=0.002)
    with pytest.raises(m.MeasureError, match="not"):
        post.decide(str(tmp_path))


def test_post_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post.py", "ramp"]) == 2
    assert post.main(["post.py", "nonesuch"]) == 2


def test_post_startup_settling_and_drift(tmp_path):
    """iref settles with tau 3 us and vref with tau 8 us from on at 12.5 us: 2% of iref at
    3 ln 50 us, 1 mV of 0.5 V at 8 ln 500 us; a slow tail shows as drift."""
    dt = 0.05e-6
    t = grid(275e-6, dt)
    t_on = 12.5e-6

    def settle(x, final, tau):
        return 0.0 if x < t_on else final * (1 - math.exp(-(x - t_on) / tau))

    strobe = pulse(t, [10.3e-6], 0.2e-6, VDD)
    latch = pulse(t, [268.5e-6], 1.5e-6, VDD)
    iref = [settle(x, 200e-9, 3e-6) for x in t]
    vref = [settle(x, 0.5, 8e-6) for x in t]
    cols = {"time": t, "v(vdd)": [VDD] * len(t), "v(strobe)": strobe, "v(latch)": latch,
            "iref": iref, "v(xafe.vref)": vref, "vce_q1": [0.7] * len(t), "vce_q2": [0.62] * len(t)}
    write_table(tmp_path / "startup.dat", cols)
    fig = post.startup(str(tmp_path))
    t_stb = 10.3e-6 + 2.5e-9
    assert fig["iref_us"] == pytest.approx((t_on - t_stb + 3e-6 * math.log(50)) * 1e6, abs=0.1)
    assert fig["vref_us"] == pytest.approx((t_on - t_stb + 8e-6 * math.log(500)) * 1e6, abs=0.1)
    assert fig["npn_vce_v"] == pytest.approx(0.7)
    assert fig["vref_drift_uv"] < 1
    # a slow tail (2.5 mV at 60 us after on, tau 50 us) still moves over the last 50 us
    cols["v(xafe.vref)"] = [0.0 if x < t_on else 0.5 - 2.5e-3 * math.exp(-(x - t_on - 60e-6) / 50e-6)
                            for x in t]
    write_table(tmp_path / "startup.dat", cols)
    fig = post.startup(str(tmp_path))
    assert fig["vref_drift_uv"] > 60
    assert fig["vref_us"] > 100
