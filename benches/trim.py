"""The trim bench: the tester's search for the trim code at 27 C, then the falling trip at the
code it found, at the corner's own temperature.

Run by the sign-off tool as a command bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set. Prints "name = value" lines."""

import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.bench import BenchError, records, run_recovering, write_deck  # noqa: E402
import measure  # noqa: E402

TARGET = 1.600
SEARCH_TEMP = 27.0
LAST_CODE = 31
UNTRIMMED = 16

# rhigh units at code 31 (every group shorted): the string, and taps A and B from vss; each
# code below 31 adds one unit to all three
STRING_UNITS, TAP_A_UNITS, TAP_B_UNITS = 481, 140, 133

BELOW = 3
HOLD = 4
FIRST_LATCH = 69.51e-6
DECISION = 2e-6
READ_AFTER = 1.25e-6
HIGH_V = 1.80
CLEAR_MV = 40.0
CLEARS = 8
APPROACH = 8
TOP_MV, KNEE_MV, FLOOR_MV, BOTTOM_MV = 12.0, 8.0, -7.0, -12.0
FAST_MV, SLOW_MV = 1.0, 0.5
LEAD = 8
TEMP_TOLERANCE = 0.01

TRIM_PINS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
COLUMNS = ["v(vdd)", "v(cell)", "v(vbat)", "v(flag)", "v(cap)", "v(xafe.latch_h)", "v(xafe.vbat_sw)",
           "v(xafe.vref)", "v(xafe.tap_a)", "v(xafe.tap_b)"] + TRIM_PINS
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|cannot open shared library|simulation\(s\) aborted|no such vector|"
                        r"is not a valid|undefined parameter|not available or has zero length", re.I)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def units(code):
    """Nominal rhigh units of the string and of taps A and B above vss, at one code."""
    if code not in range(LAST_CODE + 1):
        raise BenchError(f"code {code} is outside 0 to {LAST_CODE}")
    extra = LAST_CODE - code
    return STRING_UNITS + extra, TAP_A_UNITS + extra, TAP_B_UNITS + extra


def ratio_factor(code):
    """Tap A's nominal ratio at code over its ratio at code 0."""
    string, tap_a, _ = units(code)
    string_0, tap_a_0, _ = units(0)
    return (tap_a / string) / (tap_a_0 / string_0)


def nominal_step(code):
    """Relative rise of the falling trip from code to code + 1, from the nominal weights."""
    return ratio_factor(code) / ratio_factor(code + 1) - 1


CELL_V = TARGET * (1 - nominal_step(UNTRIMMED) / 2)


def predict_code(vref, ratio_zero, cell=CELL_V):
    """The lowest code whose falling trip, vref over tap A's ratio scaled from the ratio measured
    at code 0 by the nominal weights, lies above the cell; None if no code reaches it."""
    if not (0.2 < vref < 0.8 and 0.1 < ratio_zero < 0.6 and cell > 0):
        raise BenchError(f"vref {vref:.4f} V and ratio {ratio_zero:.4f} at code 0 predict no trip")
    for code in range(LAST_CODE + 1):
        if vref / (ratio_zero * ratio_factor(code)) > cell:
            return code
    return None


def jump_code(predicted):
    """The search's first code: three below the prediction, not below code 0."""
    return max(0, (LAST_CODE + 1 if predicted is None else predicted) - BELOW)


def word(code):
    """Pin levels trim4 to trim0 (0 or 1) of a code; the macro inverts trim4, so the step count
    s = code - 16 is the word read as two's complement."""
    units(code)
    return [1 - (code >> 4 & 1)] + [code >> bit & 1 for bit in (3, 2, 1, 0)]


def code_of(levels):
    """The code of pin levels trim4 to trim0."""
    if len(levels) != 5 or any(b not in (0, 1) for b in levels):
        raise BenchError(f"trim pins {levels} are not a word")
    return (1 - levels[0]) * 16 + levels[1] * 8 + levels[2] * 4 + levels[3] * 2 + levels[4]


def check_search(steps, start):
    """The code found by a search, from its decisions as (code, flag): the first at code 0
    without the flag, then each code from start up, held for HOLD decisions without the flag,
    until the flag sets; the code at which it set."""
    if not steps:
        raise BenchError("no decisions in the search")
    if steps[0] != (0, 0):
        raise BenchError(f"the first decision was {steps[0]} (code, flag), not at code 0 without the flag")
    code, held = start, 0
    for k, (at, flag) in enumerate(steps[1:], start=1):
        if at != code:
            raise BenchError(f"decision {k} was at code {at}, expected {code}")
        if flag:
            if code == start:
                raise BenchError(f"the flag set at the jump's first code {code}")
            if k != len(steps) - 1:
                raise BenchError(f"the search went on after the flag set at decision {k}")
            return code
        held += 1
        if held == HOLD:
            code, held = code + 1, 0
            if code > LAST_CODE:
                raise BenchError("no flag up to the last code")
    raise BenchError(f"the search ended at code {code} without the flag")


def check_cold(colds, search_code):
    """The code confirmed from cold, from the checks' decisions as (try, code, flag): each try
    restarts the monitor at one code, from the search's code up, and ends at its first set or
    after HOLD decisions without one."""
    if not colds:
        raise BenchError("no decisions in the check from cold")
    tries = {}
    for k, code, flag in colds:
        tries.setdefault(k, []).append((code, flag))
    if sorted(tries) != list(range(1, len(tries) + 1)):
        raise BenchError(f"the checks from cold are numbered {sorted(tries)}")
    for k in sorted(tries):
        steps = tries[k]
        if any(code != search_code + k - 1 for code, _ in steps):
            raise BenchError(f"check {k} from cold was not all at code {search_code + k - 1}")
        flags = [flag for _, flag in steps]
        last = k == len(tries)
        if any(flags[:-1]) or (flags[-1] and not last) or (not flags[-1] and (last or len(flags) != HOLD)):
            raise BenchError(f"check {k} from cold gave flags {flags}")
    return search_code + len(tries) - 1


def window_centre(pred_window, pred_found):
    """Where the window's trip is expected: the target at 27 C, moved by the change of vref over
    tap A's ratio from the search to the window's run."""
    return TARGET + pred_window - pred_found


def temperatures(log):
    """Temperatures of the analyses before and after the second run's reset."""
    before, _, after = log.partition("trim: reset")
    found = [[float(x) for x in TEMPERATURE.findall(part)] for part in (before, after)]
    return found[0], found[1]


def check_temperatures(log, corner_temp, second):
    search, window = temperatures(log)
    if not search or any(abs(t - SEARCH_TEMP) > TEMP_TOLERANCE for t in search):
        raise BenchError(f"the search ran at {sorted(set(search))} C, not {SEARCH_TEMP:g} C")
    if second and (not window or any(abs(t - corner_temp) > TEMP_TOLERANCE for t in window)):
        raise BenchError(f"the window's run ran at {sorted(set(window))} C, not {corner_temp:g} C")
    if not second and window:
        raise BenchError("a second run where the window should follow the search")


def check_log(folder, log):
    with open(os.path.join(folder, os.path.splitext(log)[0] + ".err")) as f:
        text = f.read()
    with open(os.path.join(folder, log)) as f:
        text += f.read()
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[:3]}")


def failure(folder):
    """The deck's own reason for stopping, if it gave one."""
    try:
        with open(os.path.join(folder, "trim.log")) as f:
            reasons = [line[len("trim: fail "):].strip() for line in f if line.startswith("trim: fail ")]
    except OSError:
        return None
    return reasons[-1] if reasons else None


def deck_values(header, netlist, second, scale):
    sequencer = open(os.path.join(ROOT, "benches", "include", "sequencer.spice")).read()
    levels = word(0)
    save = " ".join(COLUMNS)
    mv = lambda x: f"{x:g}"  # noqa: E731
    return {
        "HEADER": header, "NETLIST": netlist, "AFE": os.path.join(ROOT, "circuits", "kosdip_afe.spice"),
        "SEQUENCER": sequencer.replace("$ROOT", ROOT), "CELL": f"{CELL_V:.6f}",
        "WORDFOUR": str(levels[0]), "WORDTHREE": str(levels[1]), "WORDTWO": str(levels[2]),
        "WORDONE": str(levels[3]), "WORDZERO": str(levels[4]),
        "SAVE": save, "FACTORS": " ".join(f"{ratio_factor(c):.9f}" for c in range(LAST_CODE + 1)),
        "FIRSTLATCH": f"{FIRST_LATCH:.6e}", "READ": f"{READ_AFTER:.6e}", "HOLD": str(HOLD),
        "BELOW": str(BELOW), "LAST": str(LAST_CODE), "SEARCHTEMP": f"{SEARCH_TEMP:g}",
        "TARGET": f"{TARGET:.6f}", "SECOND": str(int(second)), "HIGH": f"{HIGH_V:g}",
        "CLEARMV": mv(CLEAR_MV), "CLEARS": str(CLEARS), "APPROACH": str(APPROACH),
        "TOPMV": mv(TOP_MV), "KNEEMV": mv(KNEE_MV), "FLOORMV": mv(FLOOR_MV), "BOTTOMMV": mv(BOTTOM_MV),
        "FASTMV": mv(FAST_MV), "SLOWMV": mv(SLOW_MV), "SCALE": f"{scale:g}",
        "TABLE": "window.dat" if second else "search.dat",
    }


def one(lines, kind):
    found = [r for k, _, r in lines if k == kind]
    if len(found) != 1:
        raise BenchError(f"trim.log: {len(found)} '{kind}' lines, expected one")
    return found[0]


def need(record, keys, kind):
    missing = [k for k in keys if k not in record]
    if missing:
        raise BenchError(f"trim.log: the '{kind}' line has no {', '.join(missing)}")
    return [record[k] for k in keys]


def table_decisions(tab):
    """(latch edge, cell, flag, code) of every decision in a table."""
    vsw = max(tab["v(xafe.vbat_sw)"])
    vdd = tab["v(vdd)"][-1]
    if not 0.9 < vdd < 1.5:
        raise BenchError(f"vdd of {vdd:g} V is not a 1.2 V rail")
    out = []
    for edge, cell, flag in measure.decisions(tab, "v(xafe.latch_h)", "v(cap)", "v(flag)", "v(cell)", vsw, vdd):
        levels = [measure.logic_at(tab["time"], tab[pin], edge, vdd) for pin in TRIM_PINS]
        out.append((edge, cell, flag, code_of(levels)))
    return out


def analyse(folder, second):
    with open(os.path.join(folder, "trim.log")) as f:
        lines = records(f.read(), "trim")
    vref, vbat, tap_a = need(one(lines, "settle"), ["vref", "vbat", "tap_a"], "settle")
    predict = one(lines, "predict")
    found_line = one(lines, "found")
    window_line = one(lines, "window")
    logged = [(i, r) for k, i, r in lines if k == "decision"]
    if [i for i, _ in logged] != list(range(len(logged))):
        raise BenchError("trim.log: the search's decisions are not numbered 0, 1, 2, ...")

    # prediction and jump, again from the logged settle
    ratio_zero = tap_a / vbat
    predicted = predict_code(vref, ratio_zero)
    start = jump_code(predicted)
    deck_predicted, deck_start = need(predict, ["code", "start"], "predict")
    if deck_predicted != (LAST_CODE + 1 if predicted is None else predicted) or deck_start != start:
        raise BenchError(f"the deck predicted code {deck_predicted:g} and jumped to {deck_start:g},"
                         f" expected {predicted} and {start}")

    # search, as simulated, against the log
    search_tab = measure.read_table(os.path.join(folder, "search.dat"), COLUMNS)
    decisions = table_decisions(search_tab)
    if len(decisions) < len(logged):
        raise BenchError(f"{len(decisions)} decisions in search.dat, {len(logged)} logged in the search")
    search = decisions[:len(logged)]
    for (edge, cell, flag, code), (j, rec) in zip(search, logged):
        at, flagged, read = need(rec, ["code", "flagged", "time"], "decision")
        if abs(edge - (FIRST_LATCH + j * DECISION)) > 0.1e-6 or not 0 < read - edge < DECISION:
            raise BenchError(f"decision {j}: latch edge at {edge*1e6:.3f} us, read at {read*1e6:.3f} us")
        if code != at or flag != flagged:
            raise BenchError(f"decision {j}: code {code} and flag {flag} simulated, {at:g} and {flagged:g} logged")
        if abs(cell - CELL_V) > 1e-3:
            raise BenchError(f"decision {j}: the cell was {cell:.4f} V, not {CELL_V:.4f} V")
    search_code = check_search([(code, flag) for _, _, flag, code in search], start)

    # the checks from cold, in the same table after the search
    cold_keys = [(i, *need(r, ["code", "flagged", "latch"], "cold")) for k, i, r in lines if k == "cold"]
    for i, code, flagged, latch in cold_keys:
        hit = [d for d in decisions[len(logged):] if abs(d[0] - latch) < 0.1e-6]
        if len(hit) != 1:
            raise BenchError(f"check {i:g} from cold: no decision in search.dat at {latch*1e6:.3f} us")
        edge, cell, flag, at = hit[0]
        if at != code or flag != flagged:
            raise BenchError(f"check {i:g} from cold: code {at} and flag {flag} simulated, {code:g} and {flagged:g} logged")
        if abs(cell - CELL_V) > 1e-3:
            raise BenchError(f"check {i:g} from cold: the cell was {cell:.4f} V, not {CELL_V:.4f} V")
    found = check_cold([(int(i), int(code), int(flagged)) for i, code, flagged, _ in cold_keys], search_code)
    last_cold = cold_keys[-1][3]
    if found != need(found_line, ["code"], "found")[0]:
        raise BenchError(f"the search found code {found}, the deck logged {found_line['code']:g}")
    f_vbat, f_tap_a = need(found_line, ["vbat", "tap_a"], "found")
    pred_found = vref * f_vbat / f_tap_a

    # window, in the same table at 27 C or in the second run's
    if second:
        corner = one(lines, "corner")
        w_vref, w_vbat, w_tap_a = need(corner, ["vref", "vbat", "tap_a"], "corner")
        window_tab = measure.read_table(os.path.join(folder, "window.dat"), COLUMNS)
        rest = table_decisions(window_tab)
    else:
        w_vref, w_vbat, w_tap_a = vref, f_vbat, f_tap_a
        rest = [d for d in decisions[len(logged):] if d[0] > last_cold + 0.1e-6]
    for name, (v, b, a) in (("found", (vref, f_vbat, f_tap_a)), ("window's", (w_vref, w_vbat, w_tap_a))):
        if not (0.3 < v < 0.7 and 1.3 < b < 2.0 and 0.1 * b < a < 0.6 * b):
            raise BenchError(f"the {name} vref {v:.4f} V, cell {b:.4f} V and tap A {a:.4f} V predict no trip")
    pred_window = w_vref * w_vbat / w_tap_a
    centre = window_centre(pred_window, pred_found)
    start_t, deck_centre = need(window_line, ["start", "centre"], "window")
    if abs(deck_centre - centre) > 5e-5:
        raise BenchError(f"the window was centred at {deck_centre:.5f} V, expected {centre:.5f} V")
    if any(code != found for *_, code in rest):
        raise BenchError(f"the window's decisions were not all at code {found}")
    before = [d for d in rest if d[0] < start_t - 0.5e-6]
    window = [(edge, cell, flag) for edge, cell, flag, _ in rest if edge >= start_t - 0.5e-6]
    clears = [r for k, _, r in lines if k == "clear"]
    if not clears or need(clears[-1], ["flagged"], "clear")[0] != 0:
        raise BenchError("the flag was not seen clear before the window")
    cleared = clears[-1]["time"]
    if any(flag for edge, _, flag, _ in before if edge > cleared - DECISION):
        raise BenchError("the flag set on the way to the window")
    if not window or abs(window[0][1] - (centre + TOP_MV * 1e-3)) > 0.5e-3:
        raise BenchError(f"the window does not start {TOP_MV:g} mV above its centre {centre:.4f} V")
    tol = 0.5e-3
    fall, step, _ = measure.window_trip(window, "fall", centre + BOTTOM_MV * 1e-3 - tol,
                                        centre + TOP_MV * 1e-3 + tol, LEAD)
    return {
        "fall": fall, "step": step, "found": found, "search_code": search_code, "cold_tries": len({k for k, *_ in cold_keys}),
        "predicted": predicted, "start": start,
        "vref": vref, "ratio": ratio_zero, "pred_found": pred_found, "pred_window": pred_window,
        "window_vref": w_vref, "search_decisions": len(logged), "decisions": len(decisions) + (len(rest) if second else 0),
    }


def main():
    started = time.time()
    try:
        folder, header, netlist, temp = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"))
    except KeyError as e:
        print(f"trim bench: {e.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        corner_temp = float(temp)
        scale = float(os.environ.get("SIGNOFF_RAMP_SCALE", "1"))
        if not 0 < scale <= 4:
            raise BenchError(f"ramp_scale {scale:g} is outside 0 to 4")
        second = abs(corner_temp - SEARCH_TEMP) > TEMP_TOLERANCE
        for table in ("search.dat", "window.dat", "failed.dat"):
            if os.path.exists(os.path.join(folder, table)):
                os.remove(os.path.join(folder, table))
        write_deck("trim.sp", os.path.join(folder, "trim.sp"), deck_values(header, netlist, second, scale))
        try:
            log, reruns = run_recovering(folder, "trim.sp", "trim.log", "trim: done", header)
        except BenchError:
            check_log(folder, "trim.log")
            failed = failure(folder)
            if failed:
                raise BenchError(f"{failed} (failed.dat holds the run up to there)") from None
            raise
        check_log(folder, "trim.log")
        check_temperatures(log, corner_temp, second)
        result = analyse(folder, second)
    except (BenchError, measure.MeasureError, OSError, ValueError) as e:
        print(f"trim bench: {e}", file=sys.stderr)
        return 1

    predicted = LAST_CODE + 1 if result["predicted"] is None else result["predicted"]
    figures = [
        ("trim_code", result["found"] - UNTRIMMED, "step count s of the code found at 27 C, confirmed from cold"),
        ("search_code", result["search_code"] - UNTRIMMED, "step count at which the flag set in hold mode"),
        ("cold_tries", result["cold_tries"], "restarts from cold until a code was confirmed"),
        ("fall_v", result["fall"], "falling trip at that code, hold-mode window at the corner's temperature"),
        ("error_mv", (result["fall"] - TARGET) * 1e3, "fall_v less 1.600 V"),
        ("predicted_code", predicted - UNTRIMMED, "step count predicted from vref and the ratio at code 0"),
        ("jump_code", result["start"] - UNTRIMMED, "the search's first code after the settle"),
        ("vref_v", result["vref"], "27 C, cold settle at code 0"),
        ("ratio_a", result["ratio"], "tap A over vbat, 27 C, code 0"),
        ("cell_v", CELL_V, "cell during the search, 1.600 V less half a nominal step"),
        ("found_pred_v", result["pred_found"], "vref over tap A's ratio at the found code, 27 C"),
        ("window_pred_v", result["pred_window"], "the same in the window's run"),
        ("window_vref_v", result["window_vref"], "vref in the window's run, at the corner's temperature"),
        ("window_step_mv", result["step"] * 1e3, "cell step between the two decisions about the toggle"),
        ("search_decisions", result["search_decisions"], "decisions from the first latch edge to the flag"),
        ("decisions", result["decisions"], "hold-mode decisions in both runs"),
        ("reruns", reruns, "runs from t = 0 again after a stop"),
        ("run_s", time.time() - started, "wall time of this run"),
    ]
    for name, value, source in figures:
        print(f"{name} = {value:.6g}    # {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
