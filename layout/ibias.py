"""Draws the current reference ibias with the kit's PCells and writes build/gds/ibias.gds.

Run with $PYTHON_EXE (a Python with the klayout module) and TMPDIR on a folder of one's own:
`TMPDIR=$PWD/build/tmp-ibias $PYTHON_EXE layout/ibias.py`.
"""

import re
import sys
from collections import Counter, deque
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
from core import (NWELL, OUT, ROOT, TGO, TRACK, Sheet, assign_tracks, nmos, nmos_pins, pmos_pins,  # noqa: E402
                  read_subckt, ring, spread, tap_pin)

PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"

# unit groups by instance name, the trailing letter stripped
PAIR = "XM3", "XM4"
SELF_CASCODE = "XM2", "XM1"
CASCODE = "XMC"

ARRAY_GAP = 0.4
ROW_GAP = 0.6
WELL_MARGIN = 1.5


def read_ports(name):
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise ValueError(f"no .subckt {name}")


def group_of(name):
    match = re.fullmatch(r"(X[A-Z0-9]*[A-Z0-9])[a-z]", name)
    return match[1] if match else name


def nmos_standing(sheet, values, nets, x, y, pins):
    """An nmosHV with its gate bar on top; every terminal goes down to a Metal3 pin below it.
    Returns the x beyond its right edge."""
    left, right, gate = nmos(sheet, values["w"], values["l"], x, y, gate_up=True)
    drain, gate_net, source = nets[:3]
    sheet.wire(1, gate[0], gate[1], gate[0], y - 0.45, 0.3)
    sheet.stack(1, 3, gate[0], y - 0.45)
    pins.append((gate[0], y - 0.45, gate_net))
    for column, net in ((left, source), (right, drain)):
        sheet.wire(1, column, y, column, y - 0.45, 0.16)
        sheet.stack(1, 3, column, y - 0.45)
        pins.append((column, y - 0.45, net))
    return right + 0.35


# unit plans

def mirror_plan(devices, names, bulk):
    """The mirror row: [(values, nets)], one finger a device, the widest at the centre and the
    rest alternating outwards, a dummy at each end, and any device of another length beyond the
    right dummy."""
    weights = Counter()
    for name in names:
        weights[devices[name][2]["l"]] += devices[name][2]["w"]
    length = weights.most_common(1)[0][0]
    matched = [name for name in names if devices[name][2]["l"] == length]

    # draw each device whole, never as narrower units: narrow-width effects give a 2u finger
    # another current density than the consumers' single 4u devices
    order = deque()
    for n, name in enumerate(sorted(matched, key=lambda name: -devices[name][2]["w"])):
        if n % 2:
            order.append(name)
        else:
            order.appendleft(name)

    # dummies as wide as the widest device, so a narrow one at the ends sees the same both sides
    widest = max(devices[name][2]["w"] for name in matched)
    dummy = ({"w": widest, "l": length}, (bulk,) * 3)
    plan = [dummy] + [(devices[name][2], devices[name][0]) for name in order] + [dummy]
    plan += [(devices[name][2], devices[name][0]) for name in names if name not in matched]
    return plan


def pair_plan(devices):
    """M3 at the centre of the M4 units, a dummy at each end."""
    diode = [name for name in devices if group_of(name) == PAIR[0]]
    units = [name for name in devices if group_of(name) == PAIR[1]]
    if len(diode) != 1 or len(units) % 2:
        raise ValueError(f"{len(diode)} diodes and {len(units)} units: no centre for {PAIR[0]}")
    half = len(units) // 2
    order = units[:half] + diode + units[half:]
    nodes, _, values = devices[units[0]]
    dummy = (values, (nodes[3],) * 3)
    return [dummy] + [(devices[name][2], devices[name][0]) for name in order] + [dummy]


def self_cascode_plan(devices):
    members = {group: [name for name in devices if group_of(name) == group] for group in SELF_CASCODE}
    order = spread({group: len(names) for group, names in members.items()})
    return [(devices[name][2], devices[name][0]) for name in (members[group].pop(0) for group in order)]


# drawing

def draw_ibias():
    devices = read_subckt("ibias")
    ports = read_ports("ibias")
    sheet = Sheet("ibias")
    low_pins, high_pins = [], []

    diode = next(name for name, (nodes, model, _) in devices.items() if model == PMOS and nodes[0] == nodes[1])
    reference, well = devices[diode][0][1], devices[diode][0][3]
    ground = devices[next(name for name in devices if group_of(name) == PAIR[0])][0][3]
    mirror = [name for name, (nodes, model, _) in devices.items() if model == PMOS and nodes[1] == reference]
    other_pmos = [name for name, (_, model, _) in devices.items() if model == PMOS and name not in mirror]
    core_groups = set(PAIR) | set(SELF_CASCODE) | {CASCODE}
    other_nmos = [name for name, (_, model, _) in devices.items() if model == NMOS and group_of(name) not in core_groups]

    # lower row, hanging from the bus: the pair, the cascode, the self-cascode
    top = -0.5
    x = 0.0
    deepest = 0.0
    for group in (pair_plan(devices), [(devices[CASCODE][2], devices[CASCODE][0])], self_cascode_plan(devices)):
        x = tap_pin(sheet, "ptap1", x, top - 1.45, ground, low_pins, down=False) + ROW_GAP
        for values, nets in group:
            x = nmos_pins(sheet, values, nets, x, top, low_pins) + ARRAY_GAP
            deepest = max(deepest, values["w"])
        x += ROW_GAP - ARRAY_GAP
    x = tap_pin(sheet, "ptap1", x, top - 1.45, ground, low_pins, down=False)
    sheet.shape(TGO, -0.6, top - deepest - 1.3, x + 0.6, top + 0.6)

    # upper row, standing on the bus, in a cell of its own until the bus is known
    upper = sheet.layout.create_cell("ibias_upper")
    sheet.cell = upper
    x = 0.0
    plan = mirror_plan(devices, mirror, well)
    rest = [(devices[name][2], devices[name][0]) for name in other_pmos]
    for group in (plan, rest):
        x = tap_pin(sheet, "ntap1", x, 0.0, well, high_pins, down=True) + ROW_GAP
        for values, nets in group:
            x = pmos_pins(sheet, values, nets, x, 0.0, high_pins) + ROW_GAP
    x = tap_pin(sheet, "ntap1", x, 0.0, well, high_pins, down=True)
    tallest = max(values["w"] for values, _ in plan + rest)

    # a tie along the well's top keeps every pmos within the 20 um of LU.a and the mirror's
    # units evenly spaced; the end ties reach it on Metal1
    strip = tallest + 1.2
    sheet.pcell("ntap1", {"w": f"{x:.2f}u", "l": "1u"}, 0.0, strip)
    for tie in (0.5, x - 0.5):
        sheet.wire(1, tie, 0.5, tie, strip + 0.5, 0.3)
    sheet.shape(NWELL, -WELL_MARGIN, -WELL_MARGIN, x + WELL_MARGIN, strip + 1.0 + WELL_MARGIN)
    x += WELL_MARGIN + 3.0

    # start-up and clamps out of the well
    x = tap_pin(sheet, "ptap1", x, 0.0, ground, high_pins, down=True) + ROW_GAP
    for name in other_nmos:
        nodes, _, values = devices[name]
        x = nmos_standing(sheet, values, nodes, x, 0.0, high_pins) + ROW_GAP
    x = tap_pin(sheet, "ptap1", x, 0.0, ground, high_pins, down=True)
    highest = max([strip + 1.0] + [devices[name][2]["w"] + 0.65 for name in other_nmos])
    sheet.shape(TGO, -WELL_MARGIN, -WELL_MARGIN, x + 0.6, highest + WELL_MARGIN)
    sheet.cell = sheet.top

    # the bus: ports run out over the ring's left side, vss drops onto it
    left = min(sheet.top.dbbox().left, upper.dbbox().left) - 2.0
    ends = [(left - 0.5, 0.0, net) for net in ports]
    index, _, count = assign_tracks(low_pins + high_pins + ends, set())
    lift = 0.6 + count * TRACK + 0.45 - min(y for _, y, _ in high_pins)
    sheet.top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(0, lift)))
    high_pins = [(px, py + lift, net) for px, py, net in high_pins]
    placed = {net: 0.6 + k * TRACK for net, k in index.items()}
    for net, y in placed.items():
        xs = [px for px, _, n in low_pins + high_pins + ends if n == net]
        sheet.wire(2, min(xs), y, max(xs), y, 0.4)
    for px, py, net in low_pins:
        sheet.wire(1, px, py, px, placed[net], 0.3)
        sheet.via(1, px, placed[net])
    for px, py, net in high_pins:
        sheet.wire(3, px, py, px, placed[net], 0.3)
        sheet.via(2, px, placed[net])
    for net in ports:
        sheet.label(2, net, left - 0.5, placed[net])
    sheet.via(1, left - 0.5, placed[ground])

    # substrate ring on vss
    box = sheet.top.dbbox()
    ring(sheet, left, box.bottom - 2.0, box.right + 2.0, box.top + 2.0)
    return sheet


def main():
    draw_ibias().write(OUT / "ibias.gds")


if __name__ == "__main__":
    main()
