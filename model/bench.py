"""The model bench: inputs of the error model taken in place from the whole front end, with the
trip bench's instances, order and seed, beside the transistors' falling trip.

Run by the sign-off tool as a command bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Prints "name = value" lines."""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from model import errors  # noqa: E402

FIRST_STEP = 2.5e-3
SHRINK = 1.4
STEPS = [FIRST_STEP / SHRINK ** k for k in range(7)]
WINDOW = 0.012
WINDOW_FAST = 0.004
STEP_STOP = re.compile(r"timestep too small(?:; time = ([-+.0-9eE]+))?(?:.*?trouble with (\S+))?", re.I)
# a stop at an npn13G2 unit near a latch edge (doc/notes/sim-npn-rerun.md) goes through at this
# tolerance with the same figures; the rerun leaves out a deck's FAST_LINES (xtrtol 7), which make
# the stop likelier
RERUN_OPTIONS = "reltol=5e-5"
FAST_OPTIONS = ".options xtrtol=7"
FAST_LINES = {tuple(FAST_OPTIONS.split()), ("option", "xtrtol=7")}
NOISE_TABLES = ["noise_preamp.dat", "noise_tap.dat", "noise_vref.dat"]
OPERATING_POINT_OPTIONS = ["itl1=1000 rshunt=1e12 vntol=1e-4 abstol=1e-10",
                           "itl1=1000 rshunt=1e12 pivtol=1e-15 pivrel=1e-5", "itl1=1000"]

# the cold settle's cell and the time of the prediction, the cell's way from there (None: the
# settle's cell, else the prediction plus an offset), the decisions held above the threshold
# before the search, and the search's first latch edge (hold-mode edges fall at 69.51 us and
# every 2 us after it)
SETTLE_V = 1.60
PREDICT_AT = 40e-6
APPROACH = [(PREDICT_AT + 0.1e-6, None), (PREDICT_AT + 6.1e-6, 0.0)]
HOLD = 3
HOLD_MV = 4.0
FIRST_LATCH = 69.51e-6 + 2e-6 * HOLD
NOISE_NOTE = ("note: the comparator noise is an estimate from .noise at the operating point "
              "(monitor on, latch low); ngspice has no periodic noise analysis and its devices "
              "are silent in transient")
COLUMNS = ["v(vdd)", "v(cell)", "v(vbat)", "v(flag)", "v(cap)", "v(rst_afe)", "v(xafe.latch_h)",
           "v(xafe.vbat_sw)", "v(xafe.vref)", "v(xafe.tap_a)", "v(xafe.tap_b)", "v(xafe.vtap)",
           "v(xafe.vtap_cmp)", "v(xafe.outp)", "v(xafe.outn)"]


class BenchError(Exception):
    """A simulation failed or its output could not be read."""


class StepStop(BenchError):
    """ngspice abandoned a transient because its time step collapsed."""

    def __init__(self, deck, when, element):
        super().__init__(f"{deck} stopped at {when*1e6:.4f} us at {element}: timestep too small")
        self.time, self.element = when, element


def front_end(source="pwl(0 0 1 0)"):
    """kosdip_afe with one 0 V source between the divider's tap and the comparator's inp,
    placed after every other element so that the mismatch draws do not move."""
    with open(os.path.join(ROOT, "circuits", "kosdip_afe.spice")) as f:
        text = f.read()
    lines = text.splitlines()
    header = [i for i, ln in enumerate(lines) if ln.startswith(".subckt kosdip_afe ")]
    ends = [i for i, ln in enumerate(lines) if ln.startswith(".ends")]
    comparator = [i for i, ln in enumerate(lines) if ln.split()[:1] == ["Xcmp"]]
    if len(header) != 1 or len(ends) != 1 or len(comparator) != 1:
        raise BenchError("circuits/kosdip_afe.spice: expected one subcircuit with one Xcmp")
    fields = lines[comparator[0]].split()
    if fields[-1] != "comparator" or fields[6] != "vtap":
        raise BenchError(f"Xcmp's inp is {fields[6]}, not vtap")
    fields[6] = "vtap_cmp"
    lines[comparator[0]] = " ".join(fields)
    lines[header[0]] = lines[header[0]].replace("kosdip_afe", "kosdip_afe_model", 1)
    lines[ends[0]:ends[0] + 1] = [f"Vsearch vtap_cmp vtap {source}", ".ends kosdip_afe_model"]
    return "\n".join(lines)


def state_nodes(netlist):
    """Every named node of the front end: its nets between blocks and the inner nodes of each
    block instance, as kosdip_afe places them."""
    with open(netlist) as f:
        cells = f.read()
    with open(os.path.join(ROOT, "circuits", "kosdip_afe.spice")) as f:
        afe = f.read()
    nets, instances, pins = set(), [], set()
    for line in afe.splitlines():
        fields = line.split(";")[0].split()
        if fields[:2] == [".subckt", "kosdip_afe"]:
            pins.update(fields[2:])
        if not fields or not fields[0].upper().startswith("X"):
            continue
        ports = [a for a in fields[1:] if "=" not in a]
        if ports[-1] == "cparasitic":
            continue
        nets.update(ports[:-1])
        instances.append((fields[0].lower(), ports[-1]))
    if not pins:
        raise BenchError("circuits/kosdip_afe.spice: no .subckt kosdip_afe line")
    out = [f"xafe.{n}" for n in sorted(nets - pins)]
    for instance, cell in instances:
        found = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", cells, re.M | re.S)
        if not found:
            raise BenchError(f"{netlist}: no subcircuit {cell}")
        ports, nodes = found.group(1).split(), set()
        for line in found.group(2).splitlines():
            fields = line.split(";")[0].split()
            if not fields or fields[0][0] in "*.+":
                continue
            kind = fields[0][0].upper()
            if kind == "X":
                nodes.update([a for a in fields[1:] if "=" not in a][:-1])
            elif kind in "RCDV":
                nodes.update(fields[1:3])
            elif kind == "M":
                nodes.update(fields[1:5])
            elif kind == "Q":
                nodes.update(fields[1:4])
        nodes = [n for n in nodes if n not in ports and n != "0" and not n.startswith("net_")]
        out += [f"xafe.{instance}.{n}" for n in sorted(nodes)]
    return out


def write_deck(template, path, values):
    with open(os.path.join(ROOT, "benches", template)) as f:
        text = f.read()
    for key, value in values.items():
        token = f"@{key}@"
        if token not in text:
            raise BenchError(f"{template} has no {token}")
        text = text.replace(token, value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: {left} not filled")
    with open(path, "w") as f:
        f.write(text)


def run_ngspice(folder, deck, log, done):
    """ngspice in batch; its echo lines go to log, its messages to log's .err twin, so the two
    never interleave. A transient that ngspice abandons is a stop even where the control
    script goes on and prints its own lines."""
    errors_log = os.path.splitext(log)[0] + ".err"
    with open(os.path.join(folder, log), "w") as out, open(os.path.join(folder, errors_log), "w") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err).returncode
    with open(os.path.join(folder, log)) as f:
        text = f.read()
    with open(os.path.join(folder, errors_log)) as f:
        messages = f.read()
    stop = STEP_STOP.search(text + messages)
    if stop:
        raise StepStop(deck, float(stop.group(1) or "nan"), stop.group(2) or "an unnamed element")
    if status != 0 or done not in text:
        tail = "\n".join((text + messages).splitlines()[-15:])
        raise BenchError(f"{deck} failed (exit {status}):\n{tail}")
    return text


def run_recovering(folder, deck, log, done, header):
    """run_ngspice, and once more from t = 0 with RERUN_OPTIONS after the header's own options,
    and without FAST_LINES, if the first run stops at a collapsed time step. A stopped run
    cannot go on from a later instant, because the sequencer inside d_cosim would start again
    from reset. Returns the log's text and the number of reruns; the stopped run's logs are kept
    beside the new ones."""
    try:
        return run_ngspice(folder, deck, log, done), 0
    except StepStop as stop:
        first = stop
    stem = os.path.splitext(log)[0]
    for ext in (".log", ".err"):
        os.replace(os.path.join(folder, stem + ext), os.path.join(folder, stem + ".stopped" + ext))
    path = os.path.join(folder, deck)
    with open(path) as f:
        lines = f.read().splitlines()
    at = [i for i, line in enumerate(lines) if line.split()[:2] == [".include", header]]
    if len(at) != 1:
        raise BenchError(f"{deck}: no single .include of {header} to set the rerun's options after")
    os.replace(path, os.path.join(folder, os.path.splitext(deck)[0] + ".stopped.sp"))
    lines.insert(at[0] + 1, f".options {RERUN_OPTIONS}")
    lines = [line for line in lines if tuple(line.split()) not in FAST_LINES]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"note: {deck} stopped at {first.time*1e6:.4f} us at {first.element} (time step too small); "
          f"rerun from t = 0 with .options {RERUN_OPTIONS} and without xtrtol 7")
    try:
        return run_ngspice(folder, deck, log, done), 1
    except StepStop as stop:
        raise BenchError(f"{first}, and the rerun with {RERUN_OPTIONS}: {stop}") from None


def records(text, prefix):
    """'prefix: word [index] key= value ...' lines of a log, as (word, index, {key: value})."""
    out = []
    for line in text.splitlines():
        if not line.startswith(prefix + ": "):
            continue
        words = line[len(prefix) + 2:].split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        index = None
        if rest and "=" not in rest[0]:
            index = int(float(rest[0]))
            rest = rest[1:]
        if len(rest) % 2:
            raise BenchError(f"unreadable log line: {line}")
        fields = {}
        for key, value in zip(rest[::2], rest[1::2]):
            if not key.endswith("="):
                raise BenchError(f"unreadable log line: {line}")
            try:
                fields[key[:-1]] = float(value)
            except ValueError as e:
                raise BenchError(f"not a number in: {line}") from e
        out.append((kind, index, fields))
    return out


def search_decisions(tab, vsw):
    """Each decision of the offset search: (latch edge, input at the comparator, flagged)."""
    t = tab["time"]
    last = FIRST_LATCH + 2e-6 * len(STEPS)
    edges = [x for x in measure.crossings(t, tab["v(xafe.latch_h)"], 0.5 * vsw, "rise")
             if FIRST_LATCH - 1e-6 < x < last + 1e-6]
    out = []
    for edge in edges:
        read = edge + 0.3e-6
        outp = measure.value_at(t, tab["v(xafe.outp)"], read)
        outn = measure.value_at(t, tab["v(xafe.outn)"], read)
        if abs(outp - outn) < 0.5 * vsw:
            raise BenchError(f"decision at {edge*1e6:.2f} us undecided")
        applied = (measure.value_at(t, tab["v(xafe.vtap_cmp)"], edge)
                   - measure.value_at(t, tab["v(xafe.vref)"], edge))
        out.append((edge, applied, int(outp > outn)))
    return out


def approach():
    """ngspice lines that move the cell from 1.80 V to the prediction, and its pwl points."""
    lets, points = [], [f"0 0 1u {SETTLE_V:g}"]
    for k, (when, offset) in enumerate(APPROACH):
        if offset is None:
            points.append(f"{when:.6e} {SETTLE_V:g}")
        else:
            lets.append(f"let cell_{k} = pred + {offset:.6e}")
            points.append(f"{when:.6e} $&cell_{k}")
    text = " ".join(points)
    return "\n".join(lets + [f"alter @vcell[pwl] = [ {text} ]"]), text


def transient_values(header, netlist):
    """What benches/model.sp's @TOKENS@ stand for."""
    sequencer = open(os.path.join(ROOT, "benches", "include", "sequencer.spice")).read()
    lines, points = approach()
    nodes = state_nodes(netlist)
    state = []
    for k, node in enumerate(nodes):
        state += [f"    let state_{k} = v({node})[n]", f'    echo "model: state {node}= $&state_{k}"']
    return {
        "HEADER": header, "NETLIST": netlist, "AFE": front_end(),
        "SEQUENCER": sequencer.replace("$ROOT", ROOT),
        "STEPS": " ".join(f"{s:.6e}" for s in STEPS),
        "APPROACH": lines, "CELL_POINTS": points, "HOLD": str(HOLD), "HOLD_MV": f"{HOLD_MV:g}",
        "FIRST_LATCH": f"{FIRST_LATCH:.6e}", "SETTLE": f"{SETTLE_V:g}", "PREDICT_AT": f"{PREDICT_AT:.6e}",
        "SAVE": " ".join(f"v({n})" for n in nodes), "STATE": "\n".join(state),
        "WINDOW_MV": f"{WINDOW*1e3:g}", "FAST_MV": f"{WINDOW_FAST*1e3:g}",
    }


def transient(folder, header, netlist):
    write_deck("model.sp", os.path.join(folder, "model.sp"), transient_values(header, netlist))
    _, reruns = run_recovering(folder, "model.sp", "model.log", "model: done", header)
    return analyse(folder), reruns


def analyse(folder):
    with open(os.path.join(folder, "model.log")) as f:
        lines = records(f.read(), "model")
    settle = [r for k, _, r in lines if k == "settle"]
    state = {}
    for k, _, r in lines:
        if k == "state":
            state.update(r)
    taken = [r for k, _, r in lines if k == "inputs"]
    logged = [(i, r) for k, i, r in lines if k == "decision"]
    centre = [r["centre"] for k, _, r in lines if k == "window" and "centre" in r]
    start = [r["start"] for k, _, r in lines if k == "window" and "start" in r]
    if len(settle) != 1 or len(taken) != 1 or len(logged) != len(STEPS) + 1 or len(centre) != 1 or len(start) != 1:
        raise BenchError(f"model.log: {len(settle)} settle, {len(taken)} inputs, {len(logged)} decision,"
                         f" {len(centre)} centre, {len(start)} start lines")

    tab = measure.read_table(os.path.join(folder, "model.dat"), COLUMNS)
    vsw = max(tab["v(xafe.vbat_sw)"])
    vdd = tab["v(vdd)"][-1]

    # search: decisions as simulated, each checked against the log
    found = search_decisions(tab, vsw)
    if len(found) != len(logged):
        raise BenchError(f"{len(found)} latch edges in the search, expected {len(logged)}")
    for (edge, applied, flagged), (_, rec) in zip(found, logged):
        if flagged != int(rec["flagged"]):
            raise BenchError(f"decision at {edge*1e6:.2f} us disagrees with the log")
        if abs(applied - rec["input"]) > 1e-3:
            raise BenchError(f"input {applied*1e3:.3f} mV at {edge*1e6:.2f} us, intended {rec['input']*1e3:.3f} mV")
    offset = errors.search_offset([a for _, a, _ in found], [f for _, _, f in found], STEPS[-1])

    # inputs at the predicted trip, read away from the latch edges
    last = taken[0]
    vbat = last["vbat"]
    inputs = {"vref": last["vref"], "ratio_a": last["tap_a"] / vbat, "ratio_b": last["tap_b"] / vbat,
              "vbat": vbat, "offset": offset, "state": state,
              "input": last["vref"] - last["tap_a"] + offset}
    s = settle[0]
    inputs["vref_predict"] = s["vref"]
    inputs["predicted"] = s["vref"] * s["vbat"] / s["tap_a"]
    model_fall = errors.falling_trip(inputs["vref"], offset, inputs["ratio_a"])
    if abs(centre[0] - model_fall) > 1e-3:
        raise BenchError(f"the window was centred at {centre} V, the model's trip is {model_fall:.5f} V")

    # transistors: one falling window about the model's trip
    decisions = measure.decisions(tab, "v(xafe.latch_h)", "v(cap)", "v(flag)", "v(cell)", vsw, vdd)
    before = [d for d in decisions if d[0] < start[0] - 0.5e-6]
    if any(flag for _, _, flag in before):
        raise BenchError("the flag was set before the window")
    window = [d for d in decisions if d[0] >= start[0] - 0.5e-6]
    if not window or abs(window[0][1] - (centre[0] + WINDOW)) > 0.5e-3:
        raise BenchError("the window does not start 12 mV above the model's trip")
    tol = 0.5e-3
    fall, _, _ = measure.window_trip(window, "fall", centre[0] - WINDOW - tol, centre[0] + WINDOW + tol, 1)
    return inputs, model_fall, fall, len(decisions)


def read_spectrum(path, names):
    """A wrdata table of a noise analysis: frequency and the named columns, as arrays."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e}") from e
    if "frequency" not in header or any(n not in header for n in names):
        raise BenchError(f"{path}: columns {header}, wanted frequency and {names}")
    if len(rows) < 3 or any(len(r) != len(header) for r in rows):
        raise BenchError(f"{path}: too few or ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as e:
        raise BenchError(f"{path}: {e}") from e
    return [table[:, header.index(n)] for n in ["frequency"] + list(names)]


def noise(folder, header, netlist, inputs):
    """The preamplifier's noise at its input, with the monitor on and the latch low, the cell
    where the inputs were read and the comparator's input at its threshold. The operating point
    starts from the transient's node voltages there (a cold .op finds a wrong bandgap state)."""
    vbat, vref = inputs["vbat"], inputs["vref"]
    if not inputs["state"]:
        raise BenchError("no node voltages logged for the noise deck's operating point")
    # the state is read while latch_h is high, so the latch's own nodes are left to the solver
    latched = {"xafe.latch_h", "xafe.latch_hb", "xafe.outp", "xafe.outn", "xafe.xcmp.lt", "xafe.xcmp.p",
               "xafe.xcmp.q", "xafe.xcmp.x", "xafe.xcmp.y"}
    nodeset = [f".nodeset v({node})={value:.6g}" for node, value in sorted(inputs["state"].items())
               if node not in latched and not node.startswith(("xafe.xls_lat.", "xafe.xld."))]
    tried = []
    for options in OPERATING_POINT_OPTIONS:
        write_deck("model_noise.sp", os.path.join(folder, "model_noise.sp"), {
            "HEADER": header, "NETLIST": netlist, "VBAT": f"{vbat:.6f}", "NODESET": "\n".join(nodeset),
            "AFE": front_end(f"{inputs['input']:.6e} ac 1"), "OPTIONS": options,
        })
        for table in NOISE_TABLES:
            if os.path.exists(os.path.join(folder, table)):
                os.remove(os.path.join(folder, table))
        try:
            log = run_ngspice(folder, "model_noise.sp", "model_noise.log", "noise: done")
        except BenchError as e:
            tried.append(f"{options}: {str(e).splitlines()[0]}")
            continue
        op = [r for k, _, r in records(log, "noise") if k == "op"]
        if len(op) != 1:
            raise BenchError("model_noise.log: no operating point")
        op = op[0]
        tried.append(f"{options}: vref {op['vref']:.4f} V")
        on = op["on_h"] > 0.9 * vbat and op["vbat_sw"] > 0.9 * vbat and op["latch_h"] < 0.1 and op["sel_h"] < 0.1
        if on and abs(op["vref"] - vref) < 1e-3:
            break
    else:
        raise BenchError(f"no operating point of the noise deck matches the transient (vref {vref:.4f} V): {tried}")
    f, out, inp = read_spectrum(os.path.join(folder, "noise_preamp.dat"), ["onoise_spectrum", "inoise_spectrum"])
    sigma = errors.noise_sigma(f, out, inp)
    f, tap = read_spectrum(os.path.join(folder, "noise_tap.dat"), ["onoise_spectrum"])
    tap_1k = float(np.interp(3.0, np.log10(f), tap))
    if not tap_1k > 10e-9:
        raise BenchError(f"the divider tap shows {tap_1k*1e9:.3g} nV/rtHz at 1 kHz: rhigh makes no noise here")
    f, ref = read_spectrum(os.path.join(folder, "noise_vref.dat"), ["onoise_spectrum"])
    vref_1k = float(np.interp(3.0, np.log10(f), ref))
    print(f"note: the noise deck's operating point converged with {options}")
    return sigma, tap_1k, vref_1k


def main():
    started = time.time()
    try:
        folder, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as e:
        print(f"model bench: {e.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        (inputs, model_fall, fall, count), reruns = transient(folder, header, netlist)
        sigma, tap_density, vref_density = noise(folder, header, netlist, inputs)
        model_rise = errors.rising_trip(inputs["vref"], inputs["offset"], inputs["ratio_b"])
        wrong = errors.wrong_decision(0.010, inputs["ratio_a"], sigma)
    except (BenchError, measure.MeasureError, errors.ModelError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1

    figures = [
        ("trip_error_mv", abs(model_fall - fall) * 1e3, "model less transistors, absolute"),
        ("model_fall_v", model_fall, "model: (vref + Vos)/kA"),
        ("transistor_fall_v", fall, "transistors: hold-mode window of +-12 mV, 1 mV a decision from +4 mV"),
        ("model_rise_v", model_rise, "model: (vref + Vos)/kB"),
        ("vref_v", inputs["vref"], "transistors: at the predicted trip"),
        ("ratio_a", inputs["ratio_a"], "transistors: tap A over vbat"),
        ("ratio_b", inputs["ratio_b"], "transistors: tap B over vbat"),
        ("offset_mv", inputs["offset"] * 1e3, "transistors: clocked, at the comparator's input"),
        ("inputs_vbat_v", inputs["vbat"], "transistors: vbat where the inputs were read"),
        ("vref_predict_v", inputs["vref_predict"], "transistors: vref in the cold settle at 1.60 V, 40 us"),
        ("predicted_v", inputs["predicted"], "transistors: vref/kA there, where the cell is taken"),
        ("noise_uv", sigma * 1e6, "estimate: .noise, rms at the comparator's input"),
        ("noise_cell_mv", sigma / inputs["ratio_a"] * 1e3, "estimate: the same at the cell"),
        ("tap_noise_nv", tap_density * 1e9, "transistors: .noise density at the divider tap, 1 kHz"),
        ("vref_noise_nv", vref_density * 1e9, "transistors: .noise density of vref, 1 kHz"),
        ("wrong_decision_10mv", wrong, "model: one decision with the cell 10 mV from the trip"),
        ("decisions", count, "hold-mode decisions in the transient"),
        ("reruns", reruns, "transients run again from t = 0 after a stop"),
        ("run_s", time.time() - started, "wall time of this run"),
    ]
    print(NOISE_NOTE)
    for name, value, source in figures:
        print(f"{name} = {value:.6g}    # {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
