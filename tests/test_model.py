"""Tests of the error model (model/errors.py) and of the model bench's own parsing
(model/bench.py) on inputs with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, errors  # noqa: E402


def test_trips_known_answer():
    assert errors.falling_trip(0.5, 0.0, 0.3125) == pytest.approx(1.6, abs=1e-9)
    assert errors.rising_trip(0.5, 0.0, 0.3125 * 100 / 105) == pytest.approx(1.68, abs=1e-9)


def test_offset_adds_to_vref():
    # +1 mV at the tap raises the trip by 3.2 mV at the cell; a swapped sign would lower it
    up = errors.falling_trip(0.5, 1e-3, 0.3125) - errors.falling_trip(0.5, 0.0, 0.3125)
    assert up == pytest.approx(3.2e-3, abs=1e-9)


@pytest.mark.parametrize("bad", [None, "abc", float("nan"), float("inf")])
def test_garbled_inputs_fail(bad):
    with pytest.raises(errors.ModelError):
        errors.falling_trip(bad, 0.0, 0.3125)
    with pytest.raises(errors.ModelError):
        errors.falling_trip(0.5, bad, 0.3125)


@pytest.mark.parametrize("ratio", [0, 1.2, -0.3])
def test_ratio_must_be_a_divider(ratio):
    with pytest.raises(errors.ModelError):
        errors.falling_trip(0.5, 0.0, ratio)


def ideal_search(threshold):
    """The bench's search on a comparator without memory: flags when the input is below
    threshold."""
    delta, inputs, flagged = 0.0, [], []
    for k in range(len(bench.STEPS) + 1):
        inputs.append(delta)
        flagged.append(int(delta < threshold))
        if k < len(bench.STEPS):
            delta += bench.STEPS[k] if flagged[-1] else -bench.STEPS[k]
    return inputs, flagged


@pytest.mark.parametrize("threshold", [-3.1e-3, -0.4e-3, 0.25e-3, 2.7e-3])
def test_search_finds_threshold(threshold):
    inputs, flagged = ideal_search(threshold)
    found = errors.search_offset(inputs, flagged, bench.STEPS[-1])
    assert found == pytest.approx(threshold, abs=bench.STEPS[-1])


def test_search_outside_range_fails():
    inputs, flagged = ideal_search(20e-3)
    with pytest.raises(errors.ModelError):
        errors.search_offset(inputs, flagged, bench.STEPS[-1])


def test_search_garbled_fails():
    with pytest.raises(errors.ModelError):
        errors.search_offset([0.0, 1e-3], [1], 1e-4)
    with pytest.raises(errors.ModelError):
        errors.search_offset([0.0, 1e-3], [1, 2], 1e-4)


def single_pole(white, gain, corner):
    f = np.logspace(0, 12, 1201)
    shape = np.sqrt(1 + (f / corner) ** 2)
    return f, gain * white / shape, np.full_like(f, white)


def test_noise_single_pole():
    # white input noise through a single pole: sigma = e_n sqrt(pi fc / 2)
    f, out, inp = single_pole(100e-9, 27.0, 76e3)
    expected = 100e-9 * math.sqrt(math.pi * 76e3 / 2)
    assert errors.noise_sigma(f, out, inp) == pytest.approx(expected, rel=0.01)


def test_noise_scales_with_gain_only_through_input():
    f, out, inp = single_pole(100e-9, 27.0, 76e3)
    _, out2, inp2 = single_pole(100e-9, 54.0, 76e3)
    assert errors.noise_sigma(f, out2, inp2) == pytest.approx(errors.noise_sigma(f, out, inp), rel=1e-9)


def test_noise_bad_spectra_fail():
    f, out, inp = single_pole(100e-9, 27.0, 76e3)
    with pytest.raises(errors.ModelError):
        errors.noise_sigma(f[:-1], out, inp)
    broken = out.copy()
    broken[5] = float("nan")
    with pytest.raises(errors.ModelError):
        errors.noise_sigma(f, broken, inp)
    with pytest.raises(errors.ModelError):
        errors.noise_sigma(f, -out, inp)
    with pytest.raises(errors.ModelError):
        errors.noise_sigma(f[::-1], out, inp)


def test_wrong_decision_known_answers():
    # one sigma at the tap: 15.87%; at the trip itself: one half
    assert errors.wrong_decision(1e-3 / 0.3125, 0.3125, 1e-3) == pytest.approx(0.158655, abs=1e-6)
    assert errors.wrong_decision(0.0, 0.3125, 1e-3) == pytest.approx(0.5)
    assert errors.wrong_decision(-0.01, 0.3125, 1e-3) == errors.wrong_decision(0.01, 0.3125, 1e-3)
    assert errors.wrong_decision(0.02, 0.3125, 1e-3) < errors.wrong_decision(0.01, 0.3125, 1e-3)


def test_wrong_decision_needs_noise():
    with pytest.raises(errors.ModelError):
        errors.wrong_decision(0.01, 0.3125, 0.0)


def test_year_charge_known_answer():
    # 0.3 nC a sample and 0.4 nA asleep
    expected = 8760 * 0.3e-9 + 0.4e-9 * 8760 * 3600
    assert errors.year_charge(0.3e-9, 0.4e-9) == pytest.approx(expected, rel=1e-12)
    assert errors.year_charge(0.3e-9, 0.0) == pytest.approx(2.628e-6, rel=1e-12)


@pytest.mark.parametrize("args", [(-1e-9, 0.0), (0.3e-9, "x"), (None, 1e-9)])
def test_year_charge_bad_inputs_fail(args):
    with pytest.raises(errors.ModelError):
        errors.year_charge(*args)


def test_front_end_keeps_every_element():
    with open(os.path.join(bench.ROOT, "circuits", "kosdip_afe.spice")) as f:
        original = [ln for ln in f.read().splitlines() if ln.strip()]
    copy = [ln for ln in bench.front_end().splitlines() if ln.strip()]
    assert copy[-2].split()[0] == "Vsearch" and copy[-1].startswith(".ends")
    names = lambda lines: [ln.split()[0] for ln in lines if ln[0] in "XxCcRrMmVv"]  # noqa: E731
    assert names(copy)[:-1] == names(original)
    cmp_line = next(ln for ln in copy if ln.startswith("Xcmp"))
    assert cmp_line.split()[6] == "vtap_cmp"


def test_log_records():
    text = "x\nmodel: decision 3 input= -1.5e-03 flagged= 1\nmodel: done\n"
    got = bench.records(text, "model")
    assert got[0] == ("decision", 3, {"input": -1.5e-3, "flagged": 1.0})
    assert got[1] == ("done", None, {})


@pytest.mark.parametrize("line", ["model: quiet 1 vref= abc", "model: quiet 1 vref 0.5", "model: quiet 1 vref="])
def test_log_garbled_fails(line):
    with pytest.raises(bench.BenchError):
        bench.records(line, "model")


def test_bench_needs_its_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() == 2


def test_spectrum_table(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_spectrum\n 1 2e-6\n 10 1e-6\n 100 5e-7\n")
    f, out = bench.read_spectrum(str(path), ["onoise_spectrum"])
    assert list(f) == [1, 10, 100] and out[2] == pytest.approx(5e-7)


@pytest.mark.parametrize("text", [" frequency other\n 1 2\n 10 1\n 100 5\n",
                                  " frequency onoise_spectrum\n 1 2e-6\n 10 x\n 100 5e-7\n",
                                  " frequency onoise_spectrum\n 1 2e-6\n 10\n 100 5e-7\n"])
def test_spectrum_garbled_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(str(path), ["onoise_spectrum"])


def test_spectrum_missing_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(str(tmp_path / "none.dat"), ["onoise_spectrum"])
