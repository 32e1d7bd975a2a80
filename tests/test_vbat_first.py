"""Tests of the vbat_first bench's figures (benches/post.py) on tables with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402

VDD, CELL = 1.2, 2.2


def ramp_up(t, start, width, high):
    return [0.0 if x < start else high if x >= start + width else high * (x - start) / width for x in t]


def bench_table(path, cell_at=0.0, vdd_at=40e-6, on_h=None, rail=None, flag=None, icell=None,
                t_end=445e-6, drop=()):
    n = int(round(t_end / 0.1e-6))
    t = [t_end * i / n for i in range(n + 1)]
    cols = {
        "time": t,
        "v(vdd)": ramp_up(t, vdd_at, 1e-6, VDD),
        "v(vbat)": ramp_up(t, cell_at, 1e-6, CELL),
        "v(flag)": flag(t) if flag else [0.002] * len(t),
        "v(xafe.on_h)": on_h(t) if on_h else [0.0] * len(t),
        "v(xafe.vbat_sw)": rail(t) if rail else [0.001] * len(t),
        # ngspice gives the current into the source's + terminal: negative when the cell supplies
        "i(vcell)": [-x for x in icell(t)] if icell else [-0.3e-9] * len(t),
    }
    for name in drop:
        del cols[name]
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{cols[k][i]:.9e}" for k in cols) + "\n")


def test_quiet_start_gives_the_known_figures(tmp_path):
    def icell(t):
        return [50e-9 if x < 41e-6 else 0.3e-9 for x in t]
    bench_table(tmp_path / "vbat_first.dat", icell=icell)
    fig = post.vbat_first(str(tmp_path))
    assert fig["spurious_on"] == 0
    assert fig["vbat_sw_max_v"] == pytest.approx(0.001)
    assert fig["flag_v"] == pytest.approx(0.002)
    assert fig["ibat_na"] == pytest.approx(0.3, rel=1e-3)
    assert fig["ibat_late_na"] == pytest.approx(0.3, rel=1e-3)
    assert fig["ibat_novdd_na"] == pytest.approx(50, rel=0.01)


def test_on_h_pulses_above_half_the_cell_are_counted(tmp_path):
    # one pulse to 1.5 V, one to 0.8 V (under half the cell, not counted), one to the cell
    def on_h(t):
        out = []
        for x in t:
            v = 0.0
            if 10e-6 <= x < 12e-6:
                v = 1.5
            elif 20e-6 <= x < 22e-6:
                v = 0.8
            elif 60e-6 <= x < 70e-6:
                v = CELL
            out.append(v)
        return out
    bench_table(tmp_path / "vbat_first.dat", on_h=on_h)
    assert post.vbat_first(str(tmp_path))["spurious_on"] == 2


def test_on_h_that_follows_the_cell_from_the_start_is_a_pulse(tmp_path):
    bench_table(tmp_path / "vbat_first.dat", on_h=lambda t: ramp_up(t, 0.0, 1e-6, CELL))
    assert post.vbat_first(str(tmp_path))["spurious_on"] == 1


@pytest.mark.parametrize("early,late", [(0.9, 0.05), (0.05, 0.9)])
def test_flag_takes_the_highest_level_after_vdd_in_either_order(tmp_path, early, late):
    # a flag high before vdd is up does not count; after it, the higher of the two levels does
    def flag(t):
        return [1.1 if x < 40e-6 else early if x < 200e-6 else late for x in t]
    bench_table(tmp_path / "vbat_first.dat", flag=flag)
    assert post.vbat_first(str(tmp_path))["flag_v"] == pytest.approx(0.9)


def test_rail_peak_is_taken(tmp_path):
    bench_table(tmp_path / "vbat_first.dat", rail=lambda t: [0.4 if 5e-6 < x < 6e-6 else 0.0 for x in t])
    assert post.vbat_first(str(tmp_path))["vbat_sw_max_v"] == pytest.approx(0.4)


def test_current_still_falling_is_refused(tmp_path):
    def icell(t):
        return [1e-9 * (2.0 if x < 341e-6 else 1.0) for x in t]
    bench_table(tmp_path / "vbat_first.dat", icell=icell)
    with pytest.raises(m.MeasureError, match="not settled"):
        post.vbat_first(str(tmp_path))


def test_vdd_before_the_cell_is_refused(tmp_path):
    bench_table(tmp_path / "vbat_first.dat", cell_at=40e-6, vdd_at=0.0)
    with pytest.raises(m.MeasureError, match="after the cell"):
        post.vbat_first(str(tmp_path))


def test_short_table_is_refused(tmp_path):
    bench_table(tmp_path / "vbat_first.dat", t_end=300e-6)
    with pytest.raises(m.MeasureError, match="late window"):
        post.vbat_first(str(tmp_path))


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        post.vbat_first(str(tmp_path))
    bench_table(tmp_path / "vbat_first.dat", drop=("v(xafe.on_h)",))
    with pytest.raises(m.MeasureError, match="no column"):
        post.vbat_first(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    bench_table(tmp_path / "vbat_first.dat")
    text = (tmp_path / "vbat_first.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "vbat_first.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(m.MeasureError):
        post.vbat_first(str(tmp_path))
