"""Tests of the trim bench (benches/trim.py): the nominal weights, the prediction, the trim word,
the search's rules and the whole reading of a run, on synthetic runs with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402
from test_measure import grid, pulse, write_table  # noqa: E402

VDD, VSW = 1.2, 1.6


# weights and prediction

def test_units_at_the_untrimmed_code():
    assert trim.units(16) == (496, 155, 148)
    assert trim.units(0) == (512, 171, 164)
    assert trim.units(31) == (481, 140, 133)


@pytest.mark.parametrize("code", [-1, 32, 15.5])
def test_units_outside_the_range_fail(code):
    with pytest.raises(trim.BenchError):
        trim.units(code)


def test_step_and_cell_known():
    # (155/496) / (154/495) - 1 = 0.4464%: half a step is 3.57 mV at 1.600 V
    assert trim.nominal_step(16) == pytest.approx(0.0044643, abs=1e-7)
    assert trim.CELL_V == pytest.approx(1.596429, abs=1e-6)
    # the trip rises with the code, and the steps grow towards code 31
    assert 0.0038 < trim.nominal_step(0) < trim.nominal_step(30) < 0.0056


def test_range_known():
    # the falling trip at codes 0 and 31 against code 16, from the nominal weights alone
    assert trim.ratio_factor(16) / trim.ratio_factor(0) - 1 == pytest.approx(-0.06433, abs=1e-5)
    assert trim.ratio_factor(16) / trim.ratio_factor(31) - 1 == pytest.approx(0.07366, abs=1e-5)


def ratio_for(trip_16, vref=0.5):
    """Tap A's ratio at code 0 of a die whose falling trip at code 16 is trip_16."""
    return vref / (trip_16 * trim.ratio_factor(16))


def test_prediction_known():
    # a die at 1.6007 V untrimmed: code 16 is the first above the cell, code 15 (1.5936 V) is below
    assert trim.predict_code(0.5, ratio_for(1.6007)) == 16
    # 1% high: two codes lower; 1% low: two codes higher (a swapped sign goes the other way)
    assert trim.predict_code(0.5, ratio_for(1.6007 * 1.01)) == 14
    assert trim.predict_code(0.5, ratio_for(1.6007 * 0.99)) == 18


def test_prediction_at_the_ends():
    assert trim.predict_code(0.5, ratio_for(1.72)) == 0
    assert trim.predict_code(0.5, ratio_for(1.47)) is None
    assert trim.jump_code(16) == 13
    assert trim.jump_code(2) == 0
    assert trim.jump_code(None) == 29


@pytest.mark.parametrize("vref, ratio", [(0.0, 0.33), (0.5, 0.0), (float("nan"), 0.33), (0.5, 1.2)])
def test_prediction_garbled_fails(vref, ratio):
    with pytest.raises(trim.BenchError):
        trim.predict_code(vref, ratio)


# trim word

def test_word_known():
    assert trim.word(16) == [0, 0, 0, 0, 0]        # s = 0, the all-zero word
    assert trim.word(0) == [1, 0, 0, 0, 0]         # s = -16
    assert trim.word(15) == [1, 1, 1, 1, 1]        # s = -1
    assert trim.word(31) == [0, 1, 1, 1, 1]        # s = +15
    assert trim.word(17) == [0, 0, 0, 0, 1]
    assert all(trim.code_of(trim.word(c)) == c for c in range(32))


@pytest.mark.parametrize("levels", [[0, 0, 0, 0], [0, 0, 2, 0, 0], [0, 0, 0, 0, 0, 1]])
def test_garbled_word_fails(levels):
    with pytest.raises(trim.BenchError):
        trim.code_of(levels)


# search rules

def search(start, found):
    """Decisions of a search from start that sets the flag at found, on its last decision."""
    steps = [(0, 0)]
    for code in range(start, found):
        steps += [(code, 0)] * trim.HOLD
    return steps + [(found, 0), (found, 1)]


def test_search_known():
    assert trim.check_search(search(13, 16), 13) == 16
    assert trim.check_search(search(0, 1), 0) == 1
    assert trim.check_search([(0, 0)] + [(13, 0)] * 4 + [(14, 1)], 13) == 14


@pytest.mark.parametrize("steps, message", [
    ([(0, 0), (13, 0), (13, 1)], "jump's first code"),
    ([(0, 1), (13, 0)], "first decision"),
    ([(0, 0)] + [(13, 0)] * 3 + [(14, 1)], "expected 13"),           # held three decisions
    ([(0, 0)] + [(13, 0)] * 4 + [(15, 1)], "expected 14"),           # a code skipped
    ([(0, 0)] + [(13, 0)] * 4 + [(14, 1), (14, 1)], "went on"),
    ([(0, 0)] + [(13, 0)] * 4 + [(14, 0)] * 2, "without the flag"),
    ([], "no decisions"),
])
def test_search_out_of_rule_fails(steps, message):
    with pytest.raises(trim.BenchError, match=message):
        trim.check_search(steps, 13)


def test_search_never_set_fails():
    steps = [(0, 0)] + [(c, 0) for c in range(29, 32) for _ in range(trim.HOLD)]
    with pytest.raises(trim.BenchError, match="last code"):
        trim.check_search(steps, 29)


def test_window_centre_follows_the_prediction():
    assert trim.window_centre(1.5973, 1.5973) == pytest.approx(1.600)
    assert trim.window_centre(1.5923, 1.5973) == pytest.approx(1.595)
    assert trim.window_centre(1.6023, 1.5973) == pytest.approx(1.605)


# temperatures in ngspice's log

def test_temperatures_split_at_the_reset():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ntrim: reset\n"
           "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
           "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
    assert trim.temperatures(log) == ([27.0], [0.0, 0.0])
    trim.check_temperatures(log, 0.0, True)
    with pytest.raises(trim.BenchError, match="not 70"):
        trim.check_temperatures(log, 70.0, True)
    with pytest.raises(trim.BenchError, match="second run"):
        trim.check_temperatures(log, 27.0, False)


def test_search_at_the_corner_temperature_fails():
    log = "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\ntrim: reset\n"
    with pytest.raises(trim.BenchError, match="search ran"):
        trim.check_temperatures(log, 0.0, True)
    with pytest.raises(trim.BenchError, match="window's run"):
        trim.check_temperatures("Doing analysis at TEMP = 27.0\ntrim: reset\n", 0.0, True)
    with pytest.raises(trim.BenchError):
        trim.check_temperatures("no analysis\n", 27.0, False)


def test_error_lines_fail(tmp_path):
    (tmp_path / "trim.log").write_text("trim: done\n")
    (tmp_path / "trim.err").write_text("Warning: something\n")
    trim.check_log(str(tmp_path), "trim.log")
    (tmp_path / "trim.err").write_text("Error: no such vector v(xafe.vref)\n")
    with pytest.raises(trim.BenchError):
        trim.check_log(str(tmp_path), "trim.log")


# a whole run, written as the deck writes it

VREF = 0.5


class Die:
    """An ideal die: falling trip vref over tap A's ratio at each code, the flag set at a
    decision whose cell is below the trip."""

    def __init__(self, trip_16, offset=0.0, false_code=None):
        self.ratio_zero = ratio_for(trip_16)
        self.offset = offset
        self.false_code = false_code

    def ratio(self, code):
        return self.ratio_zero * trim.ratio_factor(code)

    def trip(self, code):
        return VREF / self.ratio(code) + self.offset


def window_cells(centre, top, scale=1.0):
    cells = [top]
    while cells[-1] > centre + trim.KNEE_MV * 1e-3 + 1e-9:
        cells.append(cells[-1] - trim.FAST_MV * 1e-3)
    while cells[-1] > centre + trim.FLOOR_MV * 1e-3 + 1e-9:
        cells.append(cells[-1] - trim.SLOW_MV * 1e-3 * scale)
    while cells[-1] > centre + trim.BOTTOM_MV * 1e-3 + 1e-9:
        cells.append(cells[-1] - trim.FAST_MV * 1e-3 * scale)
    return cells


def write_run(folder, die, second=False, vref_corner=0.4985, shift=0.0, edit=None, false_set=False):
    """trim.log and the tables of one run of the deck on an ideal die."""
    cell = trim.CELL_V
    ratio_zero = die.ratio_zero
    predicted = trim.predict_code(VREF, ratio_zero)
    start = trim.jump_code(predicted)
    log = [f"trim: settle time= 6.88e-05 vref= {VREF} vbat= {cell} tap_a= {ratio_zero * cell} tap_b= 0.5",
           f"trim: predict code= {32 if predicted is None else predicted} start= {start}"]

    # search: (code, cell) of each decision, the flag from the die
    decisions, code, held = [(0, cell, 0)], start, 0
    while True:
        flag = int(cell < die.trip(code) or (false_set and code == die.false_code))
        decisions.append((code, cell, flag))
        if flag:
            break
        held += 1
        if held == trim.HOLD:
            code, held = code + 1, 0
    found = code
    for j, (at, v, flag) in enumerate(decisions):
        edge = trim.FIRST_LATCH + j * trim.DECISION
        log.append(f"trim: decision {j} time= {edge + trim.READ_AFTER} code= {at} flagged= {flag} vref= {VREF}"
                   f" vbat= {v} tap_a= {die.ratio(at) * v} tap_b= 0.5")

    # checks from cold, here on the same 2 us grid: a false set moves the code one up
    tries = [(found, [0] * trim.HOLD), (found + 1, [1])] if false_set else [(found, [1])]
    for k, (at, flags) in enumerate(tries, start=1):
        for flag in flags:
            edge = trim.FIRST_LATCH + len(decisions) * trim.DECISION
            decisions.append((at, cell, flag))
            log.append(f"trim: cold {k} time= {edge + trim.READ_AFTER} latch= {edge} code= {at} flagged= {flag}"
                       f" vref= {VREF} vbat= {cell} tap_a= {die.ratio(at) * cell} tap_b= 0.5")
    found = tries[-1][0]
    log.append(f"trim: found code= {found} time= 0 vref= {VREF} vbat= {cell} tap_a= {die.ratio(found) * cell} tap_b= 0.5")
    pred_found = VREF / die.ratio(found)

    # window: the flag cleared at 1.70 V in two decisions (tt) or a second run from 1.80 V
    fall_trip = die.trip(found) + shift
    if second:
        search_rows = decisions
        vref_window, high = vref_corner, 1.80
        log.append("trim: reset")
        log.append(f"trim: corner time= 6.88e-05 vref= {vref_window} vbat= {high} tap_a= {die.ratio(found) * high} tap_b= 0.5")
        centre = trim.window_centre(vref_window / die.ratio(found), pred_found)
        fall_trip += centre - trim.TARGET
        first = trim.FIRST_LATCH
        log.append(f"trim: clear 0 time= {first + trim.READ_AFTER} flagged= 0")
        rows = [(found, high, 0)]
    else:
        vref_window, centre, high = VREF, trim.TARGET, 1.70
        rows = [(found, 1.66, 1), (found, high, 0)]
        first = trim.FIRST_LATCH + (len(decisions) - 1) * trim.DECISION
        for k, (_, _, flag) in enumerate(rows, start=1):
            log.append(f"trim: clear {k} time= {first + k * trim.DECISION + trim.READ_AFTER} flagged= {flag}")
        first += len(rows) * trim.DECISION
    top = centre + trim.TOP_MV * 1e-3
    approach = [high - (high - top) * (k + 1) / trim.APPROACH for k in range(trim.APPROACH - 1)]
    window = []
    for v in window_cells(centre, top):
        window.append((found, v, int(v < fall_trip)))
        if window[-1][2]:
            break
    rows += [(found, v, 0) for v in approach] + window
    start_t = first + trim.APPROACH * trim.DECISION
    log.append(f"trim: window start= {start_t} centre= {centre} top= {top}")
    log.append("trim: done")
    if edit:
        log = edit(log)
    (folder / "trim.log").write_text("\n".join(log) + "\n")

    if second:
        write_decisions(folder / "search.dat", decisions, die, VREF, trim.FIRST_LATCH)
        write_decisions(folder / "window.dat", rows, die, vref_window, trim.FIRST_LATCH)
    else:
        write_decisions(folder / "search.dat", decisions + rows, die, VREF, trim.FIRST_LATCH)
    return found, fall_trip, centre


def write_decisions(path, decisions, die, vref, first):
    """A table with one hold-mode decision a row of decisions (code, cell, flag): the latch edge
    every 2 us from first, cap in the middle of latch, the flag moving 0.75 us after the edge,
    the trim word moving 1.25 us after the edge before a new code."""
    edges = [first + k * trim.DECISION for k in range(len(decisions))]
    t = grid(edges[-1] + 2.0e-6, 0.05e-6)
    latch = pulse(t, edges, 1.5e-6, VSW)
    cap = pulse(t, [e + 0.5e-6 for e in edges], 0.5e-6, VDD)
    cells, flags, codes = [], [], []
    for ti in t:
        k = max([i for i, e in enumerate(edges) if e <= ti], default=0)
        if ti <= edges[0] or k + 1 >= len(edges):
            cells.append(decisions[k][1])
        else:
            (a, b), (va, vb) = (edges[k], edges[k + 1]), (decisions[k][1], decisions[k + 1][1])
            cells.append(va + (vb - va) * (ti - a) / (b - a))
        flag = decisions[k][2] if ti >= edges[k] + 0.75e-6 else (decisions[k - 1][2] if k and ti >= edges[0] else 0)
        flags.append(VDD * flag)
        code = decisions[k + 1][0] if k + 1 < len(decisions) and ti >= edges[k] + 1.25e-6 else decisions[k][0]
        codes.append(code)
    cols = {"time": t, "v(vdd)": [VDD] * len(t), "v(cell)": cells, "v(vbat)": cells, "v(flag)": flags,
            "v(cap)": cap, "v(xafe.latch_h)": latch, "v(xafe.vbat_sw)": [VSW] * len(t),
            "v(xafe.vref)": [vref] * len(t), "v(xafe.tap_a)": [die.ratio(c) * v for c, v in zip(codes, cells)],
            "v(xafe.tap_b)": [0.5] * len(t)}
    for pin, bit in zip(trim.TRIM_PINS, range(5)):
        cols[pin] = [VDD * trim.word(c)[bit] for c in codes]
    write_table(path, cols)


def test_run_known_at_27c(tmp_path):
    found, fall_trip, _ = write_run(tmp_path, Die(1.6007, offset=-0.0014))
    result = trim.analyse(str(tmp_path), False)
    assert found == result["found"] == 16 and result["predicted"] == 16 and result["start"] == 13
    assert fall_trip == pytest.approx(1.5993, abs=1e-4)
    assert result["fall"] == pytest.approx(fall_trip, abs=0.25e-3)
    assert result["step"] == pytest.approx(0.5e-3, abs=2e-5)
    assert result["vref"] == VREF and result["search_decisions"] == 1 + 3 * trim.HOLD + 1


def test_run_of_a_high_die_finds_a_lower_code(tmp_path):
    # 1% high untrimmed (1.6025 V at code 14); an offset of -8 mV makes the search stop one code
    # above the prediction
    found, fall_trip, _ = write_run(tmp_path, Die(1.6007 * 1.01, offset=-0.008))
    result = trim.analyse(str(tmp_path), False)
    assert result["predicted"] == 14 and result["start"] == 11 and found == result["found"] == 15
    assert result["fall"] == pytest.approx(fall_trip, abs=0.25e-3)


def test_run_known_in_a_second_run(tmp_path):
    # at 0 C vref is 1.5 mV lower: the window's centre and the trip move down by 4.8 mV
    found, fall_trip, centre = write_run(tmp_path, Die(1.6007, offset=-0.0014), second=True)
    result = trim.analyse(str(tmp_path), True)
    assert centre == pytest.approx(1.600 - 0.0015 * 1.6007 / VREF, abs=2e-5)
    assert result["window_vref"] == 0.4985 and result["found"] == found
    assert result["fall"] == pytest.approx(fall_trip, abs=0.25e-3)
    assert result["pred_window"] - result["pred_found"] == pytest.approx(-0.0048, abs=1e-4)


def replace_in(kind, old, new):
    def edit(log):
        return [line.replace(old, new) if line.startswith(f"trim: {kind}") else line for line in log]
    return edit


@pytest.mark.parametrize("edit, message", [
    (replace_in("decision 5 ", "flagged= 0", "flagged= 1"), "logged"),
    (replace_in("predict", "code= 16", "code= 15"), "predicted"),
    (replace_in("found", "code= 16", "code= 17"), "deck logged"),
    (replace_in("window", "centre= 1.6 ", "centre= 1.61 "), "centred"),
    (replace_in("settle", "vref= 0.5", "vref= abc"), "not a number"),
    (replace_in("settle", "vref= 0.5 ", "vref 0.5 "), "unreadable"),
    (lambda log: [line for line in log if not line.startswith("trim: found")], "'found'"),
    (lambda log: [line for line in log if not line.startswith("trim: clear")], "clear"),
])
def test_run_against_a_wrong_log_fails(tmp_path, edit, message):
    write_run(tmp_path, Die(1.6007, offset=-0.0014), edit=edit)
    with pytest.raises(trim.BenchError, match=message):
        trim.analyse(str(tmp_path), False)


def test_run_with_a_missing_column_or_table_fails(tmp_path):
    write_run(tmp_path, Die(1.6007, offset=-0.0014))
    path = tmp_path / "search.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(trim2)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(trim.measure.MeasureError, match="v\\(trim2\\)"):
        trim.analyse(str(tmp_path), False)
    path.unlink()
    with pytest.raises(trim.measure.MeasureError):
        trim.analyse(str(tmp_path), False)
    with pytest.raises((trim.BenchError, trim.measure.MeasureError)):
        trim.analyse(str(tmp_path), True)


@pytest.mark.parametrize("shift, message", [(0.008, "within 8"), (-0.015, "no toggle")])
def test_run_whose_window_misses_the_trip_fails(tmp_path, shift, message):
    # the window's trip moved away from where the search left it
    write_run(tmp_path, Die(1.6007, offset=-0.0014), shift=shift)
    with pytest.raises(trim.measure.MeasureError, match=message):
        trim.analyse(str(tmp_path), False)


def test_cold_check_confirms_the_search_code():
    assert trim.check_cold([(1, 16, 1)], 16) == 16


def test_cold_check_moves_up_after_a_false_set():
    colds = [(1, 16, 0)] * trim.HOLD + [(2, 17, 0), (2, 17, 1)]
    assert trim.check_cold(colds, 16) == 17


@pytest.mark.parametrize("colds, message", [
    ([], "no decisions"),
    ([(1, 15, 1)], "not all at code 16"),
    ([(1, 16, 0)] * trim.HOLD, "gave flags"),                      # the last try never set
    ([(1, 16, 1), (1, 16, 1)], "gave flags"),                      # went on after a set
    ([(1, 16, 0)] * 2 + [(2, 17, 1)], "gave flags"),               # gave up too early
    ([(2, 16, 1)], "numbered"),
])
def test_cold_check_out_of_rule_fails(colds, message):
    with pytest.raises(trim.BenchError, match=message):
        trim.check_cold(colds, 16)


def test_run_with_a_false_set_in_the_search(tmp_path):
    found, fall_trip, _ = write_run(tmp_path, Die(1.6007, offset=-0.0014, false_code=15), false_set=True)
    result = trim.analyse(str(tmp_path), False)
    assert result["search_code"] == 15 and result["found"] == found == 16 and result["cold_tries"] == 2
    assert result["fall"] == pytest.approx(fall_trip, abs=0.25e-3)
