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


def _hold_decisions(d, name):
    cols = ["v(vdd)", "v(cell)", "v(flag)", "v(cap)", "v(hold)", "v(xafe.latch_h)", "v(xafe.vbat_sw)"]
    tab = _tab(d, name, cols)
    t, vdd = tab["time"], _vdd(tab)
    vsw = max(tab["v(xafe.vbat_sw)"])
    decs = m.decisions(tab, "v(xafe.latch_h)", "v(cap)", "v(flag)", "v(cell)", vsw, vdd)
    hold_rise = m.crossings(t, tab["v(hold)"], 0.5 * vdd, "rise")
    if not hold_rise:
        raise m.MeasureError("hold never rose")
    first = decs[0][0] - hold_rise[0] if decs else None
    if first is None:
        raise m.MeasureError("no decision")
    return decs, first


def hold_trips(d, name, max_step=0.002, lead=8):
    """Falling and rising trips from a fine hold-mode ramp (0.5 mV a decision). The toggle must
    come after at least lead decisions on the fine ramp (steps of at most max_step the same
    way), so that the preamplifier has forgotten the jump to the ramp's start."""
    decs, first = _hold_decisions(d, name)
    fall, step_f = m.trip_from_decisions(decs, "fall")
    rise, step_r = m.trip_from_decisions(decs, "rise")
    for kind, trip, step in (("fall", fall, step_f), ("rise", rise, step_r)):
        if step > max_step:
            raise m.MeasureError(f"the fine ramp did not bracket the {kind} trip ({step*1e3:.1f} mV step)")
        if m.fine_run_before(decs, trip, kind, max_step) < lead:
            raise m.MeasureError(f"the {kind} trip came within {lead} decisions of the fine ramp's start:"
                                 " the window did not reach far enough")
    return fall, rise, first, max(step_f, step_r)


def trip(d):
    fall, rise, first, step = hold_trips(d, "hold.dat")
    return {
        "fall_v": fall,
        "rise_v": rise,
        "hyst_mv": (rise - fall) * 1e3,
        "first_decision_us": first * 1e6,
        "step_mv": step * 1e3,
    }


DECIDE_CASES = (  # file, flag before, expected flag after
    ("decide_fall_below.dat", 0, 1),
    ("decide_fall_above.dat", 0, 0),
    ("decide_rise_above.dat", 1, 0),
    ("decide_rise_below.dat", 1, 1),
)


def decide(d):
    """Four cold samples 10 mV beyond each threshold: wrong flags 70 us after the strobe, and
    the worst time from strobe to the flag's capture (cap's fall, or the flag's move if later)."""
    fall, rise, _, _ = hold_trips(d, "hold.dat")
    errors, times = 0, []
    for name, before, want in DECIDE_CASES:
        tab = _tab(d, name, ["v(vdd)", "v(flag)", "v(cap)", "v(strobe)"])
        t, vdd = tab["time"], _vdd(tab)
        stb = m.crossings(t, tab["v(strobe)"], 0.5 * vdd, "rise")
        caps = m.crossings(t, tab["v(cap)"], 0.5 * vdd, "fall")
        if len(stb) != 1 or len(caps) != 1:
            raise m.MeasureError(f"{name}: {len(stb)} strobes and {len(caps)} cap pulses, not one each")
        if m.logic_at(t, tab["v(flag)"], stb[0], vdd) != before:
            raise m.MeasureError(f"{name}: the flag was not preset to {before}")
        got = m.logic_at(t, tab["v(flag)"], stb[0] + 70e-6, vdd)
        errors += got != want
        moved = m.crossings(t, tab["v(flag)"], 0.5 * vdd, "rise" if before == 0 else "fall")
        times.append(max([caps[0]] + moved) - stb[0])
    return {
        "errors": errors,
        "flag_us": max(times) * 1e6,
        "hold_fall_v": fall,
        "hold_rise_v": rise,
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


BENCHES = {"ramp": ramp, "trip": trip, "decide": decide, "startup": startup,
           "charge": charge, "sleep": sleep}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](d)
    except m.MeasureError as e:
        print(f"post.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
