"""Figures of kosdip's benches, from the tables their decks write.

Run by the sign-off tool after each run of a deck (`post = "python3 benches/post.py BENCH"`),
in the project's root with SIGNOFF_DIR set to the run's folder; prints "name = value" lines.
Any input that is missing, garbled or undecided stops it with an error and no figure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

HIGH_LOGIC_NAME = "v(vdd)"


def _tab(d, name, cols):
    return m.read_table(os.path.join(d, name), cols)


def _vdd(tab):
    vdd = tab[HIGH_LOGIC_NAME][-1]
    if not 0.9 < vdd < 1.5:
        raise m.MeasureError(f"vdd of {vdd:g} V is not a 1.2 V rail")
    return vdd


def ramp(d):
    """Six cold samples on a ramp: the flag after each, its toggles, and DR-1's margin."""
    cols = ["v(vdd)", "v(flag)", "v(cap)", "v(on)", "v(xafe.latch_h)", "v(xafe.vbat_sw)"]
    tab = _tab(d, "ramp.dat", cols)
    t, vdd = tab["time"], _vdd(tab)
    on_falls = m.crossings(t, tab["v(on)"], 0.5 * vdd, "fall")
    flags = [m.logic_at(t, tab["v(flag)"], tf + 1e-6, vdd) for tf in on_falls]
    if len(flags) != 6:
        raise m.MeasureError(f"expected six samples, found {len(flags)}")
    errors, sets, clears = m.ramp_errors(flags)
    # DR-1: cap must end before latch_h falls, in every sample
    cap_falls = m.crossings(t, tab["v(cap)"], 0.5 * vdd, "fall")
    margins = []
    for tc in cap_falls:
        vsw = m.value_at(t, tab["v(xafe.vbat_sw)"], tc)
        lf = [x for x in m.crossings(t, tab["v(xafe.latch_h)"], 0.5 * vsw, "fall") if x > tc - 2e-6]
        if not lf:
            raise m.MeasureError(f"no latch_h fall near cap's fall at {tc:g} s")
        margins.append(lf[0] - tc)
    if len(margins) != 6:
        raise m.MeasureError(f"expected six cap pulses, found {len(margins)}")
    return {
        "toggle_errors": errors,
        "sets": sets,
        "clears": clears,
        "first_flag": flags[0],
        "flag_sequence": int("".join(str(f) for f in flags)),
        "cap_to_latch_ns": min(margins) * 1e9,
    }


HOLD_COLUMNS = ["v(vdd)", "v(cell)", "v(vbat)", "v(flag)", "v(cap)", "v(hold)", "v(xafe.latch_h)",
                "v(xafe.vbat_sw)", "v(xafe.vref)", "v(xafe.tap_a)", "v(xafe.tap_b)"]
# about the predicted trips, as benches/include/hold_windows.spice
FALL_WINDOW = (-0.015, 0.014)      # up to the highest start the deck allows
RISE_WINDOW = (-0.020, 0.015)
FALL_START = (0.005, 0.014)       # the falling window's start, about its prediction
RISE_START = (-0.005, 0.0005)      # the rising window's, about the prediction moved by the falling trip's offset
LEAD = 3


def hold_trips(d, name="hold.dat"):
    """Trips from the hold-mode windows, one in each of two hold periods. Each prediction comes
    from vref and a tap ratio read 0.6 us before its period's first latch edge: the falling
    one from tap A with the flag at 0, the rising one from tap B with the flag at 1. Each window
    starts where the deck took the cell during the settle count (the rising one from the falling
    trip's distance from its prediction), and its toggle must lie inside it, past its first
    LEAD decisions."""
    tab = _tab(d, name, HOLD_COLUMNS)
    t, vdd = tab["time"], _vdd(tab)
    vsw = max(tab["v(xafe.vbat_sw)"])
    decs = m.decisions(tab, "v(xafe.latch_h)", "v(cap)", "v(flag)", "v(cell)", vsw, vdd)
    hold_rise = m.crossings(t, tab["v(hold)"], 0.5 * vdd, "rise")
    if len(hold_rise) != 2:
        raise m.MeasureError(f"{len(hold_rise)} hold periods, not two")
    one, two = m.hold_periods(decs, hold_rise[1])

    def read(dec, tap):
        t_read = dec[0] - 0.6e-6
        vref, vbat = (m.value_at(t, tab[k], t_read) for k in ("v(xafe.vref)", "v(vbat)"))
        ratio = m.value_at(t, tab[tap], t_read) / vbat
        if not (0.3 < vref < 0.7 and 0 < ratio < 1):
            raise m.MeasureError(f"vref {vref:.4f} V and tap ratio {ratio:.4f} predict no trip")
        return vref / ratio

    pred_fall, pred_rise = read(one[0], "v(xafe.tap_a)"), read(two[0], "v(xafe.tap_b)")
    if not pred_fall < pred_rise:
        raise m.MeasureError(f"the rising prediction {pred_rise:.4f} V is not above the falling {pred_fall:.4f} V")
    tol = 0.0005
    first = one[0]
    if not (pred_fall + FALL_START[0] - tol <= first[1] <= pred_fall + FALL_START[1] + tol) or first[2] != 0:
        raise m.MeasureError(f"the first decision saw {first[1]:.4f} V and flag {first[2]}, not 5 to 14 mV"
                             f" above the predicted trip {pred_fall:.4f} V and 0")
    fall, fall_step, _ = m.window_trip(one, "fall", pred_fall + FALL_WINDOW[0] - tol,
                                       pred_fall + FALL_WINDOW[1] + tol, LEAD)
    expected = pred_rise + fall - pred_fall
    if not expected + RISE_START[0] - 2 * tol <= two[0][1] <= expected + RISE_START[1] + 2 * tol:
        raise m.MeasureError(f"the rising window starts at {two[0][1]:.4f} V, not 0 to 5 mV below"
                             f" {expected:.4f} V")
    rise, rise_step, _ = m.window_trip(two, "rise", pred_rise + RISE_WINDOW[0] - tol,
                                       pred_rise + RISE_WINDOW[1] + tol, LEAD)
    return {
        "fall": fall, "rise": rise, "pred_fall": pred_fall, "pred_rise": pred_rise,
        "first": first[0] - hold_rise[0], "step": max(fall_step, rise_step),
    }


def trip(d):
    h = hold_trips(d)
    return {
        "fall_v": h["fall"],
        "rise_v": h["rise"],
        "hyst_mv": (h["rise"] - h["fall"]) * 1e3,
        "first_decision_us": h["first"] * 1e6,
        "pred_fall_v": h["pred_fall"],
        "pred_rise_v": h["pred_rise"],
        "step_mv": h["step"] * 1e3,
    }


def lag(normal, slow):
    """Trips of two trip runs, the second on a ramp four times slower, and their differences.
    The preamplifier lags a ramp in proportion to its rate, so the first run's own lag is 4/3
    of the difference."""
    a, b = hold_trips(normal), hold_trips(slow)
    return {
        "fall_v": a["fall"], "fall_slow_v": b["fall"], "rise_v": a["rise"], "rise_slow_v": b["rise"],
        "fall_lag_mv": (b["fall"] - a["fall"]) * 4 / 3 * 1e3,
        "rise_lag_mv": (a["rise"] - b["rise"]) * 4 / 3 * 1e3,
    }


DECIDE_CASES = (  # file, trip, cell from it, flag before, flag wanted after
    ("decide_fall_below.dat", "fall", -0.008, 0, 1),
    ("decide_fall_above.dat", "fall", 0.010, 0, 0),
    ("decide_rise_above.dat", "rise", 0.008, 1, 0),
    ("decide_rise_below.dat", "rise", -0.010, 1, 1),
)


def decide(d):
    """Four cold samples about each hold-mode trip (see benches/decide.sp): wrong flags 70 us after the strobe,
    and the worst time from strobe to the flag's capture (cap's fall, or the flag's move if
    later). Each sample's cell must sit within 0.5 mV of its place."""
    h = hold_trips(d)
    errors, times = 0, []
    for name, kind, offset, before, want in DECIDE_CASES:
        tab = _tab(d, name, ["v(vdd)", "v(cell)", "v(flag)", "v(cap)", "v(strobe)"])
        t, vdd = tab["time"], _vdd(tab)
        stb = m.crossings(t, tab["v(strobe)"], 0.5 * vdd, "rise")
        caps = m.crossings(t, tab["v(cap)"], 0.5 * vdd, "fall")
        if len(stb) != 1 or len(caps) != 1:
            raise m.MeasureError(f"{name}: {len(stb)} strobes and {len(caps)} cap pulses, not one each")
        cell = m.value_at(t, tab["v(cell)"], stb[0])
        if abs(cell - (h[kind] + offset)) > 0.0005:
            raise m.MeasureError(f"{name}: the cell is {cell:.4f} V, not {offset*1e3:+.0f} mV from the"
                                 f" {kind} trip {h[kind]:.4f} V")
        if m.logic_at(t, tab["v(flag)"], stb[0], vdd) != before:
            raise m.MeasureError(f"{name}: the flag was not preset to {before}")
        got = m.logic_at(t, tab["v(flag)"], stb[0] + 70e-6, vdd)
        errors += got != want
        moved = m.crossings(t, tab["v(flag)"], 0.5 * vdd, "rise" if before == 0 else "fall")
        times.append(max([caps[0]] + moved) - stb[0])
    return {
        "errors": errors,
        "flag_us": max(times) * 1e6,
        "hold_fall_v": h["fall"],
        "hold_rise_v": h["rise"],
    }


def startup(d):
    """Settling of the current reference and the bandgap from cold, with settle = 0 (256 us
    on): final values are taken just before latch rises; the drift over the last 50 us is
    printed beside them."""
    cols = ["v(vdd)", "v(strobe)", "v(latch)", "iref", "v(xafe.vref)", "vce_q1", "vce_q2"]
    tab = _tab(d, "startup.dat", cols)
    t, vdd = tab["time"], _vdd(tab)
    stb = m.crossings(t, tab["v(strobe)"], 0.5 * vdd, "rise")
    lat = m.crossings(t, tab["v(latch)"], 0.5 * vdd, "rise")
    if len(stb) != 1 or not lat:
        raise m.MeasureError("expected one strobe and a latch edge")
    t0, t_end = stb[0], lat[0] - 0.1e-6
    if t_end - t0 < 200e-6:
        raise m.MeasureError("the sample is shorter than 200 us: settle must be 0 (256 cycles)")
    iref = [abs(x) for x in tab["iref"]]
    vref = tab["v(xafe.vref)"]
    i_fin, v_fin = m.value_at(t, iref, t_end), m.value_at(t, vref, t_end)
    if i_fin <= 0:
        raise m.MeasureError("no reference current")
    # a reference still moving at the end has no final value to settle to: its drift over the
    # last 50 us is printed and judged by the project's own rows (second plan review, case 1)
    i_drift = abs(m.drift(t, iref, t_end - 50e-6, t_end)) / i_fin
    v_drift = abs(m.drift(t, vref, t_end - 50e-6, t_end))
    return {
        "iref_us": m.settling_time(t, iref, t0, t_end, 0.02 * i_fin, hold=50e-6) * 1e6,
        "vref_us": m.settling_time(t, vref, t0, t_end, 1e-3, hold=50e-6) * 1e6,
        "iref_na": i_fin * 1e9,
        "vref_v": v_fin,
        "npn_vce_v": max(max(tab["vce_q1"]), max(tab["vce_q2"])),
        "vref_drift_uv": v_drift * 1e6,
        "iref_drift_pct": i_drift * 100,
    }


def charge(d):
    """Charge drawn from the cell from the strobe to 20 us after busy falls."""
    tab = _tab(d, "charge.dat", ["v(vdd)", "v(strobe)", "v(busy)", "i(vcell)"])
    t, vdd = tab["time"], _vdd(tab)
    stb = m.crossings(t, tab["v(strobe)"], 0.5 * vdd, "rise")
    bf = m.crossings(t, tab["v(busy)"], 0.5 * vdd, "fall")
    if len(stb) != 1 or len(bf) != 1:
        raise m.MeasureError("expected one strobe and one busy pulse")
    icell = [-x for x in tab["i(vcell)"]]      # current out of the cell's + terminal
    q = m.integral(t, icell, stb[0], bf[0] + 20e-6)
    return {"per_sample_nc": q * 1e9, "busy_us": (bf[0] - stb[0]) * 1e6}


def sleep(d):
    """Mean cell current from 200 to 300 us after on falls, checked against 300 to 400 us: the
    two must agree within 10%, or within 1 pA (a hundredth of the 100 pA stretch figure) where
    both are a few pA and the simulator's own currents are of that order."""
    tab = _tab(d, "sleep.dat", ["v(vdd)", "v(on)", "i(vcell)"])
    t, vdd = tab["time"], _vdd(tab)
    of = m.crossings(t, tab["v(on)"], 0.5 * vdd, "fall")
    if len(of) != 1:
        raise m.MeasureError("expected one sample")
    icell = [-x for x in tab["i(vcell)"]]
    a = m.window_mean(t, icell, of[0] + 200e-6, of[0] + 300e-6)
    b = m.window_mean(t, icell, of[0] + 300e-6, of[0] + 400e-6)
    if abs(a - b) > max(0.1 * max(abs(a), abs(b)), 1e-12):
        raise m.MeasureError(f"sleep current not settled: {a*1e12:.1f} pA then {b*1e12:.1f} pA")
    return {"ibat_na": a * 1e9, "ibat_late_na": b * 1e9}


def vbat_first(d):
    """The cell up 40 us before vdd and no strobe: on_h pulses above half the cell and the
    switched rail's peak (both from the cell's 0.5 V crossing on), the flag's highest level
    once vdd is up, and the cell current from 200 to 300 us after vdd is up, checked against
    300 to 400 us as in the sleep bench. Also the cell current before vdd, for the record."""
    cols = ["v(vdd)", "v(vbat)", "v(flag)", "v(xafe.on_h)", "v(xafe.vbat_sw)", "i(vcell)"]
    tab = _tab(d, "vbat_first.dat", cols)
    t, vdd, vbat = tab["time"], _vdd(tab), tab["v(vbat)"]
    cell_up = m.crossings(t, vbat, 0.5, "rise")
    vdd_start = m.crossings(t, tab["v(vdd)"], 0.05 * vdd, "rise")
    vdd_up = m.crossings(t, tab["v(vdd)"], 0.95 * vdd, "rise")
    if len(cell_up) != 1 or len(vdd_start) != 1 or len(vdd_up) != 1:
        raise m.MeasureError("expected the cell and vdd to rise once each")
    t_cell, t_vdd = cell_up[0], vdd_up[0]
    if vdd_start[0] - t_cell < 30e-6:
        raise m.MeasureError(f"vdd started only {(vdd_start[0] - t_cell)*1e6:.1f} us after the cell")
    if t[-1] < t_vdd + 400e-6:
        raise m.MeasureError("the table ends before the late window")

    # on_h pulses, a pulse being a run of points above half the cell
    pulses, high = 0, False
    for ti, on_h, cell in zip(t, tab["v(xafe.on_h)"], vbat):
        if ti < t_cell:
            continue
        now = on_h > 0.5 * cell
        pulses += now and not high
        high = now
    rail = max(v for ti, v in zip(t, tab["v(xafe.vbat_sw)"]) if ti >= t_cell)
    flag = max(v for ti, v in zip(t, tab["v(flag)"]) if ti >= t_vdd)

    icell = [-x for x in tab["i(vcell)"]]
    before = m.window_mean(t, icell, t_cell + 20e-6, vdd_start[0])
    a = m.window_mean(t, icell, t_vdd + 200e-6, t_vdd + 300e-6)
    b = m.window_mean(t, icell, t_vdd + 300e-6, t_vdd + 400e-6)
    if abs(a - b) > max(0.1 * max(abs(a), abs(b)), 1e-12):
        raise m.MeasureError(f"cell current not settled: {a*1e12:.1f} pA then {b*1e12:.1f} pA")
    return {
        "spurious_on": pulses,
        "vbat_sw_max_v": rail,
        "flag_v": flag,
        "ibat_na": a * 1e9,
        "ibat_late_na": b * 1e9,
        "ibat_novdd_na": before * 1e9,
    }


def comparator(d):
    """The comparator alone on an input ramped up and back down through its threshold: each
    decision read 300 ns after latch_h rises. The offset is the mean of the two toggles, so
    the preamplifier's lag, equal and opposite on the two ramps, drops out. Inputs are read at
    the sources, ahead of their resistances, as the cell and vref stand in the whole circuit."""
    cols = ["v(inp_s)", "v(inn_s)", "v(latch_h)", "v(outp)", "v(outn)", "i(vsw)"]
    tab = _tab(d, "comparator.dat", cols)
    t = tab["time"]
    rail = max(tab["v(latch_h)"])
    edges = m.crossings(t, tab["v(latch_h)"], 0.5 * rail, "rise")
    if len(edges) != 160:
        raise m.MeasureError(f"{len(edges)} latch edges, expected 160")
    inputs, flags, times = [], [], []
    for edge in edges:
        outp = m.value_at(t, tab["v(outp)"], edge + 0.3e-6)
        outn = m.value_at(t, tab["v(outn)"], edge + 0.3e-6)
        if abs(outp - outn) < 0.5 * rail:
            raise m.MeasureError(f"decision at {edge*1e6:.2f} us undecided")
        inputs.append(m.value_at(t, tab["v(inp_s)"], edge) - m.value_at(t, tab["v(inn_s)"], edge))
        flags.append(int(outp > outn))
        split = [x for x in m.crossings(t, [a - b for a, b in zip(tab["v(outp)"], tab["v(outn)"])],
                                        0.5 * rail if outp > outn else -0.5 * rail,
                                        "rise" if outp > outn else "fall") if edge < x < edge + 0.3e-6]
        if not split:
            raise m.MeasureError(f"decision at {edge*1e6:.2f} us: no output edge")
        times.append(split[0] - edge)
    toggles = []
    for half in (slice(0, 80), slice(80, 160)):
        part_in, part_flag = inputs[half], flags[half]
        changes = [k for k in range(1, len(part_flag)) if part_flag[k] != part_flag[k - 1]]
        if len(changes) != 1:
            raise m.MeasureError(f"{len(changes)} toggles on one ramp, expected one inside +-4 mV")
        k = changes[0]
        toggles.append((part_in[k - 1] + part_in[k]) / 2)
    if flags[0] != 1 or flags[79] != 0:
        raise m.MeasureError("outp is not high below the threshold and low above it")
    # supply over whole latch cycles, the diode's own rail apart
    start, stop = edges[0] - 0.5e-6, edges[-1] - 0.5e-6
    current = -m.window_mean(t, tab["i(vsw)"], start, stop)
    return {
        "offset_mv": (toggles[0] + toggles[1]) / 2 * 1e3,
        "lag_mv": (toggles[0] - toggles[1]) / 2 * 1e3,
        "decide_ns": max(times) * 1e9,
        "current_ua": current * 1e6,
    }


def ibias(d):
    """The current reference alone from cold: a unit's current (the mean of three pbias units)
    to within 2% of its value at 100 us, timed from on, and the block's own supply current."""
    tab = _tab(d, "ibias.dat", ["v(on_h)", "v(pbias)", "i(vsw)", "i(edrain)"])
    t = tab["time"]
    on = m.crossings(t, tab["v(on_h)"], 0.5 * max(tab["v(on_h)"]), "rise")
    if len(on) != 1:
        raise m.MeasureError("expected one rise of on_h")
    t_end = t[-1]
    unit = [x / 3 for x in tab["i(edrain)"]]
    final = m.value_at(t, unit, t_end)
    if final <= 0:
        raise m.MeasureError("no unit current")
    return {
        "start_us": m.settling_time(t, unit, on[0], t_end, 0.02 * final, hold=50e-6) * 1e6,
        "unit_na": final * 1e9,
        "current_ua": -m.window_mean(t, tab["i(vsw)"], t_end - 10e-6, t_end) * 1e6,
        "drift_pct": abs(m.drift(t, unit, t_end - 50e-6, t_end)) / final * 100,
    }


BENCHES = {"ramp": ramp, "trip": trip, "decide": decide, "startup": startup,
           "charge": charge, "sleep": sleep, "vbat_first": vbat_first,
           "comparator": comparator, "ibias": ibias}


def main(argv):
    d = os.environ.get("SIGNOFF_DIR")
    if len(argv) == 4 and argv[1] == "lag":
        work = lambda: lag(argv[2], argv[3])  # noqa: E731
    elif len(argv) == 2 and argv[1] in BENCHES:
        if not d:
            print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        work = lambda: BENCHES[argv[1]](d)  # noqa: E731
    else:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}, or post.py lag FOLDER SLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = work()
    except m.MeasureError as e:
        print(f"post.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
