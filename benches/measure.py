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


def hold_periods(decs, t_second):
    """Split the decisions of a trip run at the second hold period's rise (t_second): the first
    period holds the falling window, the second the rising one. Each needs a decision."""
    first = [d for d in decs if d[0] < t_second]
    second = [d for d in decs if d[0] >= t_second]
    if not first or not second:
        raise MeasureError(f"{len(first)} decisions in the first hold period and {len(second)} in the second")
    return first, second


def window_trip(run, kind, lo, hi, lead):
    """The trip in one hold-mode window: the cell halfway between the decision before the flag
    toggles and the toggling one.

    kind 'fall': the cell falls and the flag goes 0 to 1; 'rise': it rises and the flag goes 1
    to 0. The run starts at the window's start. The window fails if the flag toggles within its
    first lead decisions (the trip may lie beyond the start, the ramp's lag is not yet built up,
    or the preamplifier and the bandgap still remember a jump to the start), if it never
    toggles, if the cell did not move the window's way between the two decisions, or if either
    lies outside lo to hi. Returns (trip, step, decisions ahead of the toggle)."""
    before = {"fall": 0, "rise": 1}.get(kind)
    if before is None:
        raise MeasureError(f"kind must be fall or rise, not {kind}")
    kind_word = {"fall": "falling", "rise": "rising"}[kind]
    if not run:
        raise MeasureError(f"no decisions in the {kind_word} window")
    if run[0][2] != before:
        raise MeasureError(f"the flag was {run[0][2]} at the start of the {kind_word} window")
    i = next((j for j, d in enumerate(run) if d[2] != before), None)
    if i is None:
        raise MeasureError(f"no toggle in the {kind_word} window ({run[0][1]:.4f} to {run[-1][1]:.4f} V)")
    if i < lead:
        raise MeasureError(f"the {kind_word} window toggled at its decision {i + 1}, within {lead} of its start")
    v0, v1 = run[i - 1][1], run[i][1]
    if not (v1 < v0 if kind == "fall" else v1 > v0):
        raise MeasureError(f"the {kind_word} window toggled where the cell did not move its way ({v1:.4f} V)")
    if not (lo <= min(v0, v1) and max(v0, v1) <= hi):
        raise MeasureError(f"the {kind_word} toggle at {v1:.4f} V is outside its window {lo:.4f} to {hi:.4f} V")
    return 0.5 * (v0 + v1), abs(v1 - v0), i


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
