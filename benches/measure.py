"""Measurements that kosdip's benches make on ngspice's wrdata tables.

Each bench writes a table (`set wr_singlescale`, `set wr_vecnames`, `wrdata FILE vecs...`):
a header of vector names, then one row of numbers a time point. The functions here read that
table and reduce it to the figures the benches print. Anything missing, garbled or undecided
raises MeasureError: a figure is never invented from a bad input.
"""

import math


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_table(path, names):
    """Read a wrdata table; return {name: list of floats} for 'time' and each of names."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    cols = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        cols[name] = header.index(name)
    out = {name: [] for name in cols}
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{n}: {len(row)} fields, header has {len(header)}")
        try:
            vals = [float(x) for x in row]
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number: {e}") from e
        if any(math.isnan(v) for v in vals):
            raise MeasureError(f"{path}:{n}: nan")
        for name, i in cols.items():
            out[name].append(vals[i])
    t = out["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return out


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising (edge='rise') or falling ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if edge == "rise" and a < 0 <= b or edge == "fall" and a >= 0 > b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def value_at(t, v, when):
    """v at time when, linearly interpolated; when must lie inside the table."""
    if not t or when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the table")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def logic_at(t, v, when, high):
    """A logic level read at time when, for a signal whose high level is high: 1 above 70%,
    0 below 30%; anything between is undecided and raises."""
    x = value_at(t, v, when)
    if x > 0.7 * high:
        return 1
    if x < 0.3 * high:
        return 0
    raise MeasureError(f"level {x:.3f} V at {when:g} s is neither 0 nor 1 (high {high:g} V)")


def count_toggles(flags):
    """(sets, clears) in a sequence of 0/1 flags: sets are 0 to 1, clears 1 to 0."""
    sets = clears = 0
    for a, b in zip(flags, flags[1:]):
        if a not in (0, 1) or b not in (0, 1):
            raise MeasureError(f"flag values must be 0 or 1: {flags}")
        sets += a == 0 and b == 1
        clears += a == 1 and b == 0
    return sets, clears


def ramp_errors(flags):
    """Toggle errors of the function ramp: the first sample (cell at 1.45 V) must flag low (1),
    then exactly one clear on the way up and one set on the way down, the clear first."""
    if len(flags) < 2:
        raise MeasureError(f"too few samples: {flags}")
    sets, clears = count_toggles(flags)
    errors = (flags[0] != 1) + abs(sets - 1) + abs(clears - 1)
    if sets == 1 and clears == 1:
        first_clear = next(i for i in range(1, len(flags)) if flags[i - 1] == 1 and flags[i] == 0)
        first_set = next(i for i in range(1, len(flags)) if flags[i - 1] == 0 and flags[i] == 1)
        errors += first_set < first_clear
    return errors, sets, clears


def decisions(tab, latch, cap, flag, cell, high_latch, high_logic):
    """Every decision in a table: (t_latch_rise, cell voltage then, flag after cap falls).

    latch is the comparator's latch_h (its high level high_latch), cap and flag are 1.2 V
    signals (high_logic). The flag is read 200 ns after each cap pulse ends; the cell at the
    latch's rising edge, the decision instant."""
    t = tab["time"]
    rises = crossings(t, tab[latch], 0.5 * high_latch, "rise")
    cap_falls = crossings(t, tab[cap], 0.5 * high_logic, "fall")
    out = []
    for tr in rises:
        after = [c for c in cap_falls if c > tr]
        if not after:
            break                               # the table ends inside this decision
        tf = after[0]
        if tf + 200e-9 > t[-1]:
            break
        out.append((tr, value_at(t, tab[cell], tr), logic_at(t, tab[flag], tf + 200e-9, high_logic)))
    return out


def trip_from_decisions(decs, kind):
    """The cell voltage at which the flag first toggles among decisions on a monotonic ramp.

    kind 'fall': the flag goes 0 to 1 as the cell falls; 'rise': 1 to 0 as it rises. Only
    pairs of decisions between which the cell moved that way count (a set at a constant cell,
    the first decision after reset, does not); a toggle the other way on such a pair is an
    error. The trip is the midpoint between the cell at the last decision before the toggle
    and at the toggling one, good to half a step. Returns (trip, step)."""
    want = {"fall": (0, 1), "rise": (1, 0)}.get(kind)
    if want is None:
        raise MeasureError(f"kind must be fall or rise, not {kind}")
    for (t0, v0, f0), (t1, v1, f1) in zip(decs, decs[1:]):
        moving = v1 < v0 if kind == "fall" else v1 > v0
        if not moving:
            continue
        if (f0, f1) == want:
            return 0.5 * (v0 + v1), abs(v1 - v0)
        if (f1, f0) == want:
            raise MeasureError(f"the flag toggled the wrong way at {t1:g} s on a {kind}ing cell")
    raise MeasureError(f"no {kind} toggle among {len(decs)} decisions")


def fine_run_before(decs, trip, kind, max_step):
    """How many decisions ran the ramp's way in steps of at most max_step before the decision
    pair that brackets trip (the one trip_from_decisions found)."""
    idx = None
    for i in range(1, len(decs)):
        v0, v1 = decs[i - 1][1], decs[i][1]
        if 0.5 * (v0 + v1) == trip and abs(v1 - v0) <= max_step:
            idx = i - 1
            break
    if idx is None:
        raise MeasureError("the trip is not between two decisions")
    n = 0
    while idx - n - 1 >= 0:
        va, vb = decs[idx - n - 1][1], decs[idx - n][1]
        moving = vb < va if kind == "fall" else vb > va
        if not moving or abs(vb - va) > max_step:
            break
        n += 1
    return n


def settling_time(t, v, t0, t_end, tol, hold=0.0):
    """Time after t0 from which v stays within tol of its value at t_end (up to t_end).
    The settled stretch must last at least hold, or v is taken as never settled."""
    if not t0 < t_end:
        raise MeasureError("settling window is empty")
    final = value_at(t, v, t_end)
    idx = [i for i, ti in enumerate(t) if t0 <= ti <= t_end]
    if len(idx) < 2:
        raise MeasureError("too few points in the settling window")
    last = None
    for i in idx:
        if abs(v[i] - final) > tol:
            last = i
    if last is None:
        return 0.0
    if last == idx[-1]:
        raise MeasureError("never settled")
    a, b = v[last] - final, v[last + 1] - final
    edge = tol if a > 0 else -tol
    frac = (a - edge) / (a - b)
    settled = t[last] + frac * (t[last + 1] - t[last])
    if t_end - settled < hold:
        raise MeasureError(f"settled only {(t_end - settled)*1e6:.1f} us before the end")
    return settled - t0


def drift(t, v, t_a, t_b):
    """Change of v from t_a to t_b."""
    return value_at(t, v, t_b) - value_at(t, v, t_a)


def integral(t, v, t_a, t_b):
    """Trapezoidal integral of v from t_a to t_b."""
    if not t_a < t_b:
        raise MeasureError("integration window is empty")
    if t_a < t[0] or t_b > t[-1]:
        raise MeasureError(f"window {t_a:g} to {t_b:g} s outside the table")
    pts = [(t_a, value_at(t, v, t_a))]
    pts += [(ti, vi) for ti, vi in zip(t, v) if t_a < ti < t_b]
    pts.append((t_b, value_at(t, v, t_b)))
    return sum(0.5 * (va + vb) * (tb - ta) for (ta, va), (tb, vb) in zip(pts, pts[1:]))


def window_mean(t, v, t_a, t_b):
    """Mean of v over t_a to t_b."""
    return integral(t, v, t_a, t_b) / (t_b - t_a)
