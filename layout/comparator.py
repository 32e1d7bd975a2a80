"""Draws the comparator with the kit's PCells and writes build/gds/comparator.gds.

Run with $PYTHON_EXE (a Python with the klayout module) and TMPDIR set to a folder of its own.
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core import NWELL, OUT, ROOT, TGO, Sheet, gate_contact, read_subckt, ring, tap_pin  # noqa: E402

import klayout.db as db  # noqa: E402

GAP = 1.0  # between the slots of a row
RISER = 0.65  # a gate's riser beside its device's active
PITCH = 0.8  # Metal2 tracks of a bus
WELL_SPACE = 3.5  # wells of different nets, clear of NBL.c and NBL.d with the taps' own nBuLay
UNITS = 4  # of each input device, two in each row
PATTERN = ("DABBAD", "DBAABD")
TIE = "tie"  # an ntap1 of 1 um in a pmos row's slot


def mos(sheet, model, values, x, y, gate_up, flip=False):
    """One finger of an HV MOS, its active from (x, y) up and to the right, gate contacted above
    or below; flip mirrors it left to right. Returns its left and right Metal1 columns' x and
    its gate pad's centre."""
    width, length = values["w"], values["l"]
    span = length + 0.68
    cell = sheet.variant("pmosHV" if model == "sg13_hv_pmos" else "nmosHV",
                         {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
    place = db.DCplxTrans(1, 180, True, x + span, y) if flip else db.DCplxTrans(1, 0, False, x, y)
    sheet.cell.insert(db.DCellInstArray(cell.cell_index(), place))
    edge = y + width + 0.18 if gate_up else y - 0.18
    gate = gate_contact(sheet, x + 0.34, x + 0.34 + length, edge, gate_up)
    return x + 0.15, x + span - 0.15, gate


def span_of(values):
    return values["l"] + 0.68


def body(devices, name):
    return 1.0 if name == TIE else span_of(devices[name][2])


def slot(devices, name):
    return body(devices, name) + (0 if name == TIE else RISER + 0.15)


def slots(devices, centre, pairs, extra=()):
    """Places a row mirrored about x = 0: the centre device on the axis, then each pair's first
    device to the left and its second to the right, from the axis out; extra devices follow on
    the right. Returns [(name, x of its active, flip)]: a flipped device has its source on the
    right and its gate riser beyond its right end."""
    placed = []
    half = GAP / 2
    if centre:
        span = body(devices, centre)
        placed.append((centre, -span / 2, False))
        half = span / 2 + RISER + 0.15 + GAP
    left, right = -half, half
    for first, second in pairs:
        width = max(slot(devices, first), slot(devices, second))
        placed.append((first, left - body(devices, first) - (width - slot(devices, first)), False))
        placed.append((second, right + (width - slot(devices, second)), True))
        left -= width + GAP
        right += width + GAP
    for name in extra:
        placed.append((name, right, True))
        right += slot(devices, name) + GAP
    return placed


def terminals(nodes, left, right, flip):
    drain, _, source = nodes[:3]
    if flip:
        return (right, source), (left, drain)
    return (left, source), (right, drain)


def ports(name):
    line = next(line for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines()
                if line.lower().startswith(".subckt"))
    return line.split()[2:]


def nmos_row(sheet, devices, placed, top, pins):
    """nmos hanging from top, gates contacted below and brought up beside them; every terminal
    is a Metal1 pin at top. Returns the row's lowest y."""
    low = top
    for name, x, flip in placed:
        nodes, model, values = devices[name]
        y = top - values["w"]
        left, right, gate = mos(sheet, model, values, x, y, False, flip)
        riser = x + span_of(values) + RISER if flip else x - RISER
        sheet.wire(1, riser, gate[1], gate[0], gate[1], 0.4)
        sheet.wire(1, riser, gate[1], riser, top, 0.3)
        pins.append((riser, top, nodes[1], 1))
        for column, net in terminals(nodes, left, right, flip):
            pins.append((column, top, net, 1))
        low = min(low, gate[1] - 0.2)
    return low


def pmos_row(sheet, devices, placed, bottom, bulk, pins):
    """pmos standing on bottom, gates contacted above and brought down beside them, and well
    ties on bulk; every terminal is a Metal3 pin just below bottom. Returns the row's highest y."""
    pin_y = bottom - 0.45
    high = bottom
    for name, x, flip in placed:
        if name == TIE:
            ties = []
            tap_pin(sheet, "ntap1", x, bottom, bulk, ties, down=True)
            pins += [(px, py, net, 3) for px, py, net in ties]
            continue
        nodes, model, values = devices[name]
        left, right, gate = mos(sheet, model, values, x, bottom, True, flip)
        riser = x + span_of(values) + RISER if flip else x - RISER
        sheet.wire(1, riser, gate[1], gate[0], gate[1], 0.4)
        sheet.wire(1, riser, gate[1], riser, pin_y, 0.3)
        sheet.stack(1, 3, riser, pin_y)
        pins.append((riser, pin_y, nodes[1], 3))
        for column, net in terminals(nodes, left, right, flip):
            sheet.wire(1, column, bottom + 0.2, column, pin_y, 0.16)
            sheet.stack(1, 3, column, pin_y)
            pins.append((column, pin_y, net, 3))
        high = max(high, gate[1] + 0.2)
    return high


def well(sheet, left, bottom, right, top):
    sheet.shape(NWELL, left, bottom, right, top)
    sheet.shape(TGO, left, bottom, right, top)


def input_pair(sheet, devices, bottom, pins, drops):
    """XP1 (A) and XP2 (B) in units, common-centroid in two rows with dummies at the ends, in a
    well of their own above bottom. Every net leaves on Metal3 down from the pair's lowest track.
    Returns the well's top."""
    a_nodes, model, a_values = devices["XP1"]
    b_nodes, _, b_values = devices["XP2"]
    tail = a_nodes[2]
    unit = {
        "A": (a_nodes, {"w": a_values["w"] / UNITS, "l": a_values["l"]}),
        "B": (b_nodes, {"w": b_values["w"] / UNITS, "l": b_values["l"]}),
    }
    unit["D"] = ([tail] * 4, unit["A"][1])
    shortest = min(values["w"] for _, values in unit.values())
    if shortest < 2.8:
        raise ValueError(f"units of {shortest} um leave no room for the source and drain tracks")
    span = max(span_of(values) for _, values in unit.values())
    pitch = span + 1.2
    count = len(PATTERN[0])
    tallest = max(values["w"] for _, values in unit.values())
    gates = [a_nodes[1], b_nodes[1]]
    nets = [a_nodes[0], tail, b_nodes[0]]

    # rows: the lower one gated from below, the upper one from above
    y0 = bottom + 1.3 + 0.65
    y1 = y0 + tallest + 1.3 + tallest
    lines, tracks = {}, {}
    for r, pattern in enumerate(PATTERN):
        # the upper row takes its lines and tracks in reverse order, so that half a turn maps the
        # pair onto itself with ap for an and inp for inn, and both outputs see the same neighbours
        order = 1 if r == 0 else -1
        lines[r] = {net: (y0 - 0.45 - 0.8 * (i + 1) if r == 0 else y1 + 0.45 + 0.8 * (i + 1))
                    for i, net in enumerate(gates[::order])}
        tracks[r] = {net: (y0 + 0.8 * (i + 1) if r == 0 else y1 - 0.8 * (i + 1))
                     for i, net in enumerate(nets[::order])}
        for k, letter in enumerate(pattern):
            nodes, values = unit[letter]
            x = (k - (count - 1) / 2) * pitch - span_of(values) / 2
            flip = k >= count / 2
            y = y0 if r == 0 else y1 - values["w"]
            left, right, gate = mos(sheet, model, values, x, y, r == 1, flip)
            for column, net in terminals(nodes, left, right, flip):
                sheet.via(1, column, tracks[r][net])
            if letter == "D":
                # a dummy's gate, drain and source all on tail, so that LVS drops it
                edge = y if r == 0 else y + values["w"]
                sheet.metal(1, left - 0.08, gate[1], right + 0.08, edge + (0.1 if r == 0 else -0.1))
                continue
            sheet.wire(1, gate[0], gate[1], gate[0], lines[r][nodes[1]], 0.3)
            sheet.via(1, gate[0], lines[r][nodes[1]])

    # well ties on tail at both ends
    tie = (count / 2) * pitch + 1.2 - (pitch - span) / 2
    for x in (-tie - 1.0, tie):
        sheet.pcell("ntap1", {"w": "1u", "l": f"{y1 - y0:g}u"}, x, y0)
        for r in tracks:
            sheet.via(1, x + 0.5, tracks[r][tail])
    ends = tie + 0.5
    for r in tracks:
        for net, y in tracks[r].items():
            sheet.wire(2, -ends, y, ends, y, 0.4)
        for net, y in lines[r].items():
            sheet.wire(2, -ends, y, ends, y, 0.4)
    top = y1 + 0.65 + 1.3
    well(sheet, -tie - 2.0, bottom, tie + 2.0, top)

    # down from the gaps between units, tail in the middle; twins reach equally high
    order = [gates[0], nets[0], tail, nets[2], gates[1]]
    points = {net: [y for r in (0, 1) for y in (tracks[r].get(net), lines[r].get(net)) if y is not None]
              for net in order}
    for k, net in enumerate(order):
        x = (k - (len(order) - 1) / 2) * pitch
        low, high = min(points[net]), max(points[net] + points[order[-1 - k]])
        for y in points[net]:
            sheet.via(2, x, y)
        sheet.wire(3, x, low, x, high, 0.3)
        pins.append((x, low, net, 3))
        drops.append((3, x, low, high, net))
    return top


def loads(sheet, devices, rows, top, pins, to_ring):
    """Rows of long nmos pairs, the first just below top, each pair mirrored about the axis with
    its drains inside; drains and gates are Metal1 pins at top, sources go out to the ring.
    Returns the lowest y."""
    inner = 2.2
    shift = 0.9  # each lower row sits nearer the axis, so that its risers pass the ends above
    row_top = low = top
    for n, pair in enumerate(rows):
        offset = n * shift
        for name, flip in zip(pair, (False, True)):
            nodes, model, values = devices[name]
            span = span_of(values)
            x = inner - offset if flip else offset - inner - span
            y = row_top - values["w"]
            left, right, gate = mos(sheet, model, values, x, y, False, flip)
            drain_x, source_x = (left, right) if flip else (right, left)
            to_ring.append((source_x, y + values["w"] / 2, flip))
            pins.append((drain_x, row_top, nodes[0], 1))
            if nodes[1] == nodes[0]:
                near = x + 0.34 if flip else x + 0.34 + values["l"]
                sheet.metal(1, min(near, drain_x - 0.08), gate[1] - 0.2, max(near, drain_x + 0.08), y + 0.1)
            else:
                riser = x - RISER if flip else x + span + RISER
                sheet.wire(1, riser, gate[1], gate[0], gate[1], 0.4)
                sheet.wire(1, riser, gate[1], riser, top, 0.3)
                pins.append((riser, top, nodes[1], 1))
            low = min(low, gate[1] - 0.2)
        row_top = low - 0.8
    return low


def twins_of(devices, pairs):
    """{net: its mirror image} from the nets in which each pair's devices differ."""
    twins = {}
    for first, second in pairs:
        if first == TIE:
            continue
        for a, b in zip(devices[first][0], devices[second][0]):
            if a != b:
                twins[a], twins[b] = b, a
    return twins


def mirror_tracks(pins, twins, first=(), guard=None):
    """Tracks of a bus that is its own mirror image about x = 0 once each net is swapped for its
    twin. A net without a twin spans as far left as right; twins with their pins on opposite
    halves share a track, each on its own half; twins with pins on both halves take a track each,
    next to each other at the top, between guard's track and a second one of guard above them.
    The nets in first start at track 0. Returns {net: track}, {net: (left end, right end)}, the
    count of tracks and the second guard's track or None."""
    reach = defaultdict(list)
    for x, _, net, _ in pins:
        reach[net].append(x)
    spans, units, apart = {}, [], []
    for net in sorted(reach, key=lambda net: min(reach[net])):
        if net in spans:
            continue
        twin = twins.get(net)
        if twin in reach:
            xs = reach[net] + [-x for x in reach[twin]]
            left, right = min(xs), max(xs)
            spans[net], spans[twin] = (left, right), (-right, -left)
            if right < 0 or left > 0:
                units.append([net, twin])
            else:
                apart += [[net], [twin]]
            continue
        left, right = min(reach[net]), max(reach[net])
        if left < 0 < right:
            left, right = -max(-left, right), max(-left, right)
        spans[net] = (left, right)
        units.append([net])

    tracks, index = [], {}
    units.sort(key=lambda unit: (not any(net in first for net in unit), guard in unit))
    for unit in units:
        k = len(tracks) if guard in unit else next(
            (k for k, used in enumerate(tracks)
             if all(spans[net][1] + 0.5 < a or spans[net][0] - 0.5 > b for net in unit for a, b in used)),
            len(tracks))
        if k == len(tracks):
            tracks.append([])
        tracks[k] += [(spans[net][0] - 0.5, spans[net][1] + 0.5) for net in unit]
        index.update({net: k for net in unit})
    for unit in apart:
        index[unit[0]] = len(tracks)
        tracks.append([])
    second = len(tracks) if apart and guard in index else None
    return index, spans, len(tracks) + (second is not None), second


def route(sheet, pins, y0, twins, first=(), guard=None, crossing=()):
    """Each net on a Metal2 track above y0, the bus drawn by mirror_tracks. A pin (x, y, net,
    layer) reaches its track on Metal1 or Metal3 from y; with y None it is only a via there, and
    on layer 0 it only widens the track; guard's pins with y None are vias on both its tracks.
    Returns {net: track's y}."""
    index, spans, _, second = mirror_tracks(pins, twins, first, guard)
    placed = {net: y0 + 0.6 + k * PITCH for net, k in index.items()}
    risers = list(crossing)
    for net, y in placed.items():
        sheet.wire(2, spans[net][0], y, spans[net][1], y, 0.4)
    if second is not None:
        y = y0 + 0.6 + second * PITCH
        sheet.wire(2, spans[guard][0], y, spans[guard][1], y, 0.4)
        for x, top, net, layer in pins:
            if net == guard and layer == 1 and top is None:
                sheet.via(1, x, y)
    for x, y, net, layer in pins:
        track = placed[net]
        if layer and y is not None:
            sheet.wire(layer, x, y, x, track, 0.3)
            risers.append((layer, x, min(y, track), max(y, track), net))
        if layer:
            sheet.via(1 if layer == 1 else 2, x, track)
    for n, (layer, x, low, high, net) in enumerate(risers):
        for other, x2, low2, high2, net2 in risers[n + 1:]:
            if layer == other and net != net2 and abs(x - x2) < 0.75 and low < high2 + 0.6 and low2 < high + 0.6:
                raise ValueError(f"{net} and {net2} meet on Metal{layer} at x = {x:.2f}")
    return placed


def tracks_height(pins, twins, first=(), guard=None):
    _, _, count, _ = mirror_tracks(pins, twins, first, guard)
    return 0.6 + (count - 1) * PITCH + 0.6


def load_bus(sheet, pins, y0, outputs, ends):
    """The loads' bus above y0: each of the two outputs on a track of its own, mirror images in
    x, between two shields on vss that run out to the ring at ends. Pins as for route. Returns
    {net: track's y}."""
    placed = {net: y0 + 0.6 + (k + 1) * PITCH for k, net in enumerate(outputs)}
    first, second = outputs
    xs = [x for x, _, net, _ in pins if net == first] + [-x for x, _, net, _ in pins if net == second]
    spans = {first: (min(xs), max(xs)), second: (-max(xs), -min(xs))}
    for net, y in placed.items():
        sheet.wire(2, spans[net][0], y, spans[net][1], y, 0.4)
    for y in (y0 + 0.6, y0 + 0.6 + 3 * PITCH):
        sheet.wire(2, ends[0], y, ends[1], y, 0.4)
        for x in ends:
            sheet.via(1, x, y)
    for x, y, net, layer in pins:
        if y is not None:
            sheet.wire(layer, x, y, x, placed[net], 0.3)
        sheet.via(1 if layer == 1 else 2, x, placed[net])
    return placed


def draw_comparator():
    devices = read_subckt("comparator")
    sheet = Sheet("comparator")
    high_pins, low_pins, load_pins, drops, to_ring = [], [], [], [], []
    vdd = devices["XT1"][0][3]
    vss = devices["XLT"][0][3]
    ap, an = devices["XP1"][0][0], devices["XP2"][0][0]
    # the output clamps next to the latch's input pair keep ap and an short
    nmos_pairs = [("XL1", "XL2"), ("XOFF_ap", "XOFF_an"), ("XL3", "XL4"), ("XON1", "XON2"),
                  ("XOFF_x", "XOFF_y"), ("XOFF_outp", "XOFF_outn")]
    # the tail sources are far from the row's ends: ties beside them too, for LU.a
    pmos_pairs = [("XT1", "XT2"), (TIE, TIE), ("XL5", "XL6"), ("XR3", "XR4"), ("XR1", "XR2"),
                  ("XOP1", "XOP2"), (TIE, TIE)]
    load_pairs = [("XD1", "XD2"), ("XX1", "XX2")]
    twins = twins_of(devices, nmos_pairs + pmos_pairs + load_pairs + [("XP1", "XP2")])

    # nmos row below the main bus: the latch, the output pull-downs and the clamps
    row = slots(devices, "XLT", nmos_pairs, ["XOFF_tail"])
    row_bottom = nmos_row(sheet, devices, row, -0.5, low_pins)
    # the latch's tail device on the axis has its gate riser on the left only; a second riser of
    # latch_h on the right gives p and q the same neighbour
    clock = devices["XLT"][0][1]
    low_pins.append((-next(x for x, _, net, _ in low_pins if net == clock), -0.5, clock, 1))
    left = min(x - RISER - 0.15 for _, x, _ in row)
    right = max(x + body(devices, name) for name, x, _ in row) + RISER + 0.15
    sheet.shape(TGO, left - 0.6, row_bottom - 0.6, right + 0.6, -0.5 + 0.6)

    # loads below their own bus of ap and an
    bus_bottom = row_bottom - 1.4 - (0.6 + 3 * PITCH + 0.6)
    load_bottom = loads(sheet, devices, load_pairs, bus_bottom - 0.5, load_pins, to_ring)
    load_box = sheet.top.dbbox()
    sheet.shape(TGO, load_box.left - 0.6, load_bottom - 0.6, load_box.right + 0.6, bus_bottom - 0.5 + 0.6)

    # pmos row and the input pair, drawn apart and hung above the bus once its height is known
    upper = sheet.layout.create_cell("comparator_upper")
    sheet.cell = upper
    row = slots(devices, None, pmos_pairs)
    row_top = pmos_row(sheet, devices, row, 0.0, vdd, high_pins)
    low_x = min(x for _, x, _ in row)
    high_x = max(x + body(devices, name) for name, x, _ in row)
    well(sheet, low_x - 1.0, -1.3, high_x + 1.0, row_top + 1.3)
    input_pair(sheet, devices, row_top + 1.3 + WELL_SPACE, high_pins, drops)
    sheet.cell = sheet.top

    # ap and an go on down from the pair's drops to the loads' bus, across the nmos row
    box = upper.dbbox() + sheet.top.dbbox()
    side_left = box.left - 1.0
    ring_left, ring_right = box.left - 2.0, box.right + 2.0
    links = [(x, None, net, 3) for _, x, _, _, net in drops if net in (ap, an)]
    load_tracks = load_bus(sheet, load_pins + links, bus_bottom, [ap, an], (ring_left - 0.5, ring_right + 0.5))
    low_pins += links
    low_pins += [(ring_left - 0.5, None, vss, 1), (ring_right + 0.5, None, vss, 1)]
    # a port with no device still gets a piece of track to carry its label
    for net in ports("comparator"):
        if not any(net in nodes for nodes, _, _ in devices.values()):
            low_pins += [(side_left - 0.3, None, net, 0), (side_left + 0.7, None, net, 0)]

    # the main bus, ap and an lowest, x and y on top between two tracks of vss
    outputs = (ap, an)
    shift = tracks_height(low_pins + high_pins, twins, outputs, vss) + 0.8 - min(y for _, y, _, _ in high_pins)
    sheet.top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(0, shift)))
    high_pins = [(x, y + shift, net, layer) for x, y, net, layer in high_pins]
    drops = [(layer, x, low + shift, high + shift, net) for layer, x, low, high, net in drops]
    tracks = route(sheet, low_pins + high_pins, 0.0, twins, outputs, vss, drops)
    for x, _, net, _ in links:
        sheet.wire(3, x, load_tracks[net], x, tracks[net], 0.3)
    pins = low_pins + high_pins
    for net, y in tracks.items():
        if net in ports("comparator"):
            sheet.label(2, net, min(x for x, _, n, _ in pins if n == net), y)

    # substrate ring on vss; the load sources go straight out to it
    box = sheet.top.dbbox()
    ring(sheet, ring_left, box.bottom - 2.0, ring_right, box.top + 2.0)
    for x, y, flip in to_ring:
        sheet.wire(1, x, y, ring_right + 0.5 if flip else ring_left - 0.5, y, 0.4)
    return sheet


def main():
    draw_comparator().write(OUT / "comparator.gds")


if __name__ == "__main__":
    main()
