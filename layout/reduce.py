"""Reduces an extracted cell for the whole-circuit benches: build/extracted/CELL.spice, written
by `signoff extract`, becomes build/reduced/CELL.spice (generated, never committed).

Every rhigh unit of the layout is a device of its own in the extraction, and 550 units with the
dummies made each whole-circuit bench about six times slower than the schematic. Here:
- series runs of rhigh units through unlabelled nets are merged into one element, as long as
  its units plus 0.118 um for each swallowed joint (the schematic's own rule), so that its
  resistance and temperature coefficient are the units'
- the capacitance of each net that disappears is shared between the run's two ends in
  proportion to its place along the run
- a coupling capacitor under 0.2 fF goes to vss, half from each of its nets, so each net keeps
  its capacitance while the matrix loses a thousand entries
- dummies (a device with every terminal on one net) are dropped, as LVS drops them
- MOS fingers in parallel (same nets, model and length) are joined into one device of their
  summed width, junction areas and perimeters, as LVS joins them, unless the schematic itself
  has as many units on those nets: then they stay units, each with its own mismatch draw and
  its own narrow-width effects, as simulated on the schematic
- npn13G2 units get the schematic's selft=0 back, which the extraction does not carry
- a MOS device that has exactly one twin in the schematic (the same nets, model, width and
  length) takes the twin's name, so that benches probe it by the schematic's name
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
JOINT = 0.118
SMALL = 0.2e-15


class ReduceError(Exception):
    pass


def parse(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ReduceError(f"{path}: expected one subcircuit")
    head = lines[heads[0]].split()
    body = [line for line in lines[heads[0] + 1:ends[0]] if not line.startswith("*")]
    if any(line.startswith("+") for line in body):
        raise ReduceError(f"{path}: continuation lines are not read")
    return head[1], head[2:], body


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    if not match:
        raise ReduceError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match[1]) * scale[match[2]]


def devices(body):
    """Split the body into rhigh units, capacitors, float resistors and other devices."""
    units, caps, others, floats = [], [], [], []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            caps.append((words[1], words[2], value(words[3])))
        elif kind == "R" and words[0].lower().startswith("rfloat"):
            floats.append(words[1])
        elif kind == "X" and "rhigh" in (w.lower() for w in words):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if words[4].lower() != "rhigh" or params.get("b", "0") != "0":
                others.append(words)
                continue
            units.append({"a": words[1], "b": words[2], "sub": words[3],
                          "l": value(params["l"]) * 1e6, "w": params["w"]})
        elif kind in "XMQ":
            others.append(words)
        else:
            raise ReduceError(f"unexpected line: {line}")
    return units, caps, others, floats


def is_dummy(words):
    nets = [w for w in words[1:] if "=" not in w][:-1]
    return len(set(nets)) == 1


def join_fingers(others, units_drawn):
    groups, order = {}, []
    count = defaultdict(int)
    for words in others:
        nets = [w for w in words[1:] if "=" not in w]
        if nets[-1].lower().startswith("sg13_") and len(nets) == 5:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            count[unit_key(nets, params)] += 1
    for words in others:
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1].lower()
        if not model.startswith("sg13_") or len(nets) != 5:
            order.append(words)
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if units_drawn.get(unit_key(nets, params)) == count[unit_key(nets, params)]:
            order.append(words)
            continue
        d, g, s, b = nets[:4]
        key = (min(d, s), max(d, s), g, b, model, params["l"], params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = (words, defaultdict(float))
            order.append(key)
        sums = groups[key][1]
        sums["w"] += value(params["w"])
        for net, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            sums["a", net] += value(params[area])
            sums["p", net] += value(params[perimeter])
    out = []
    for item in order:
        if isinstance(item, list):
            out.append(item)
            continue
        words, sums = groups[item]
        nets = [w for w in words[1:] if "=" not in w]
        d, s = nets[0], nets[2]
        kept = [w for w in words if "=" not in w or w.split("=", 1)[0] not in ("w", "ad", "as", "pd", "ps")]
        out.append(kept + [f"w={sums['w'] * 1e6:.6g}u",
                           f"ad={sums['a', d] * 1e12:.6g}p", f"pd={sums['p', d] * 1e6:.6g}u",
                           f"as={sums['a', s] * 1e12:.6g}p" if s != d else "as=0p",
                           f"ps={sums['p', s] * 1e6:.6g}u" if s != d else "ps=0u"])
    return out


def unit_key(nets, params):
    d, g, s, b = nets[:4]
    return (frozenset((d, s)), g, b, nets[4].lower(), round(value(params["w"]) * 1e9), round(value(params["l"]) * 1e9))


def mos_key(nets, model, params):
    d, g, s, b = nets[:4]
    return (frozenset((d, s)), g, b, model.lower(), round(value(params["w"]) * 1e9), round(value(params["l"]) * 1e9))


def schematic_twins(name):
    """{key: instance} of the schematic's MOS devices whose key no other device shares, and
    the number of devices of each key."""
    path = ROOT / "circuits" / f"{name}.spice"
    count, names = defaultdict(int), {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0].upper() != "X":
            continue
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) != 5 or not nets[-1].lower().startswith("sg13_"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        key = mos_key(nets, nets[-1], params)
        count[key] += 1
        names[key] = words[0]
    return {key: names[key] for key, n in count.items() if n == 1}, dict(count)


def name_twins(lines, twins):
    out, taken = [], set()
    for words in lines:
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) == 5 and nets[-1].lower().startswith("sg13_"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            twin = twins.get(mos_key(nets, nets[-1], params))
            if twin and twin not in taken:
                taken.add(twin)
                words = [twin] + words[1:]
        out.append(words)
    names = [words[0].lower() for words in out]
    if len(set(names)) != len(names):
        raise ReduceError("two devices with one name after naming the schematic's twins")
    return out


def chains(units, ports, others):
    """Maximal series runs of units joined at unlabelled nets that nothing else touches."""
    touched = defaultdict(int)
    for u in units:
        touched[u["a"]] += 1
        touched[u["b"]] += 1
    for words in others:
        for net in [w for w in words[1:] if "=" not in w][:-1]:
            touched[net] += 100

    def inner(net):
        return net not in ports and net.startswith("net_") and touched[net] == 2

    at = defaultdict(list)
    for i, u in enumerate(units):
        at[u["a"]].append(i)
        at[u["b"]].append(i)

    def across(i, net):
        return units[i]["b"] if units[i]["a"] == net else units[i]["a"]

    def step(i, net):
        nxt = [j for j in at[net] if j != i] if inner(net) else []
        return nxt[0] if len(nxt) == 1 else None

    seen, runs = set(), []
    for start in range(len(units)):
        if start in seen:
            continue

        # out to one end of the run
        i, net, walked = start, units[start]["a"], {start}
        while (j := step(i, net)) is not None and j not in walked:
            walked.add(j)
            i, net = j, across(j, net)

        # back along it, collecting units and nets
        run, nets = [i], [net]
        seen.add(i)
        net = across(i, net)
        nets.append(net)
        while (j := step(i, net)) is not None and j not in seen:
            seen.add(j)
            run.append(j)
            i, net = j, across(j, net)
            nets.append(net)
        runs.append((run, nets))
    return runs


def reduce(name, src, dst):
    cell, ports, body = parse(src)
    if cell != name:
        raise ReduceError(f"{src}: holds {cell}, not {name}")
    units, caps, others, floats = devices(body)
    others = [w for w in others if not is_dummy(w)]
    units = [u for u in units if u["a"] != u["b"]]

    share = {}
    lines = []
    for n, (run, nets) in enumerate(chains(units, set(ports), others)):
        first = units[run[0]]
        if any(units[i]["w"] != first["w"] or units[i]["sub"] != first["sub"] for i in run):
            raise ReduceError(f"{name}: a run of units of different widths at {nets[0]}")
        length = sum(units[i]["l"] for i in run) + JOINT * (len(run) - 1)
        lines.append(f"XR{n} {nets[0]} {nets[-1]} {first['sub']} rhigh w={first['w']} l={length:.4f}u b=0")
        total = 0.0
        for k, i in enumerate(run[:-1]):
            total += units[i]["l"] + JOINT
            place = (total - JOINT / 2) / length
            share[nets[k + 1]] = ((nets[0], 1 - place), (nets[-1], place))

    twins, units_drawn = schematic_twins(name)
    for words in name_twins(join_fingers(others, units_drawn), twins):
        if words[-1].lower() == "npn13g2" or any(w.lower() == "npn13g2" for w in words):
            if not any(w.lower().startswith("selft=") for w in words):
                words = words + ["selft=0"]
        lines.append(" ".join(words))

    merged = defaultdict(float)
    before = sum(c for _, _, c in caps)
    for a, b, c in caps:
        for na, wa in share.get(a, ((a, 1.0),)):
            for nb, wb in share.get(b, ((b, 1.0),)):
                if na != nb:
                    merged[tuple(sorted((na, nb)))] += c * wa * wb
    after = sum(merged.values())
    if before > 0 and after < 0.9 * before:
        raise ReduceError(f"{name}: {after / before:.0%} of the extracted capacitance kept")
    grounded = defaultdict(float)
    for (a, b), c in list(merged.items()):
        if c < SMALL and "vss" not in (a, b):
            del merged[(a, b)]
            grounded[a] += c / 2
            grounded[b] += c / 2
    for net, c in grounded.items():
        merged[tuple(sorted((net, "vss")))] += c
    for k, ((a, b), c) in enumerate(sorted(merged.items())):
        lines.append(f"C{k} {a} {b} {c:.4e}")

    # a net left with capacitors alone keeps the extraction's 1e15 ohm tie, or the operating
    # point has no solution
    for k, net in enumerate(sorted(set(floats) - set(share))):
        lines.append(f"Rfloat{k} {net} 0 1e15")

    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* {name}, extracted by Magic and reduced by layout/reduce.py (generated)\n"
                   f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    return len(units), sum(line.split()[4] == 'rhigh' for line in lines if line.startswith('XR')), before, after


def main(argv):
    if len(argv) < 2:
        print("usage: reduce.py CELL ...", file=sys.stderr)
        return 2
    for name in argv[1:]:
        try:
            units, elements, before, after = reduce(name, ROOT / "build" / "extracted" / f"{name}.spice",
                                                    ROOT / "build" / "reduced" / f"{name}.spice")
        except (OSError, ReduceError, KeyError) as e:
            print(f"reduce.py {name}: {e}", file=sys.stderr)
            return 1
        print(f"{name}: {units} rhigh units in {elements} elements, "
              f"{after * 1e15:.0f} of {before * 1e15:.0f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
