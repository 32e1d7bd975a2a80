"""Draws the divider and the bandgap with the kit's PCells and writes build/gds/{cell}.gds.

Run with $PYTHON_EXE (a Python with the klayout module): `make gds`.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT_TECH))
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

POLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
LABEL = {n: (layer[0], 25) for n, layer in METAL.items()}

# rhigh heads join with 0.118 um of body more per joint in the schematic's merged elements
JOINT = 0.118


# netlist

def read_subckt(name):
    """{instance: (nodes, model, {parameter: value in um or plain})} of circuits/NAME.spice."""
    devices = {}
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*." or not line[0].upper() == "X":
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (plain[:-1], plain[-1], {key.lower(): micron(value) for key, value in values.items()})
    return devices


def micron(text):
    match = re.fullmatch(r"([-+0-9.e]+)u", text)
    return float(match[1]) if match else text


def unit_length(lengths):
    """The unit that every element is a whole number of, joints included."""
    shortest = min(lengths)
    for count in range(1, 100):
        unit = (shortest + JOINT) / count - JOINT
        if all(abs((l + JOINT) / (unit + JOINT) - round((l + JOINT) / (unit + JOINT))) < 1e-3 for l in lengths):
            return round(unit, 4)
    raise ValueError(f"no common unit in {lengths}")


def units_of(length, unit):
    return round((length + JOINT) / (unit + JOINT))


def chain(devices, start, stop):
    """Units of the series rhigh elements from node start to node stop."""
    links = defaultdict(list)
    for name, (nodes, model, values) in devices.items():
        if model == "rhigh":
            links[nodes[0]].append((nodes[1], name))
            links[nodes[1]].append((nodes[0], name))
    def walk(node, path):
        if node == stop:
            return path
        for other, name in links[node]:
            if name not in path:
                found = walk(other, path + [name])
                if found:
                    return found
        return None

    found = walk(start, [])
    if not found:
        raise ValueError(f"no rhigh path from {start} to {stop}")
    return found


# drawing

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.cell = self.layout.create_cell(name)
        self.variants = {}
        self.kit = None

    def shape(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, n, x1, y1, x2, y2):
        self.shape(METAL[n], x1, y1, x2, y2)

    def wire(self, n, x1, y1, x2, y2, width):
        """A straight run from (x1, y1) to (x2, y2), horizontal or vertical, with square ends."""
        half = width / 2
        self.metal(n, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, n, x, y):
        """Via n between metal n and n+1, with 0.1 um of both metals around it."""
        self.shape(VIA[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in (n, n + 1):
            self.metal(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, low, high, x, y):
        for n in range(low, high):
            self.via(n, x, y)

    def label(self, n, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[n])).insert(db.DText(text, x, y))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.variant(name, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def fixed(self, name, x, y):
        """A cell of the kit's own library (sg13g2_pr.gds), copied in once."""
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
            source = self.kit.cell(name)
            self.fixed_cell = self.layout.create_cell(name)
            self.fixed_cell.copy_tree(source)
        self.cell.insert(db.DCellInstArray(self.fixed_cell.cell_index(), db.DTrans(x, y)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# devices

def gate_contact(sheet, x1, x2, y_edge, up, pad=0.4):
    """A poly bar across gate fingers from x1 to x2, beyond the gate end at y_edge, with
    contacts and a Metal1 pad; returns the pad's centre."""
    sign = 1 if up else -1
    near, far = y_edge, y_edge + sign * 0.45
    sheet.shape(POLY, x1, near, x2, far)
    middle = y_edge + sign * 0.27
    count = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
    span = count * 0.34 - 0.18
    left = (x1 + x2) / 2 - span / 2
    for n in range(count):
        sheet.shape(CONT, left + n * 0.34, middle - 0.08, left + n * 0.34 + 0.16, middle + 0.08)
    sheet.metal(1, x1, middle - pad / 2, x2, middle + pad / 2)
    return (x1 + x2) / 2, middle


def nmos(sheet, width, length, x, y, gate_up):
    """nmosHV of one finger at (x, y); returns the centres of its left and right Metal1
    columns and its gate pad, all in um."""
    sheet.pcell("nmosHV", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, x, y)
    left, right = x + 0.15, x + 0.34 + length + 0.11 + 0.08
    edge = y + width + 0.18 if gate_up else y - 0.18
    gate = gate_contact(sheet, x + 0.34, x + 0.34 + length, edge, gate_up)
    sheet.shape(TGO, x + 0.34 - 0.27 - 0.34, min(edge, gate[1]) - 0.6, x + 0.34 + length + 0.27 + 0.45, max(edge, gate[1]) + 0.6)
    return left, right, gate


# divider

PITCH_X = 3.4  # rhigh units side by side, EXTBlock 0.5 apart
ROW_GAP = 0.5
TRACK = 0.8  # Metal2 link tracks in the channels above and below the array
STUB = 0.6


class Resistors:
    """An array of rhigh units in columns; units in a column are joined head to head."""

    def __init__(self, sheet, width, length, columns, rows, x0, y0, pitch=PITCH_X):
        self.sheet, self.width, self.length, self.pitch = sheet, width, length, pitch
        self.rows, self.x0, self.y0 = rows, x0, y0
        self.pitch_y = length + 1.22 + ROW_GAP
        self.columns = columns
        for c in columns:
            for r in range(rows):
                sheet.pcell("rhigh", {"w": f"{width:g}u", "l": f"{length:g}u"}, self.x(c) - width / 2, self.y(r))
        self.top_tracks, self.bottom_tracks = [], []

    def x(self, c):
        return self.x0 + c * self.pitch

    def y(self, r):
        return self.y0 + r * self.pitch_y

    def head(self, c, r, top):
        """Centre of a unit's Metal1 head bar."""
        return self.x(c), self.y(r) + (self.length + 0.28 if top else -0.28)

    def join(self, c, r):
        """Joins the top of unit (c, r) to the bottom of unit (c, r + 1)."""
        x, low = self.head(c, r, True)
        _, high = self.head(c, r + 1, False)
        self.sheet.wire(1, x, low, x, high, STUB)

    def short(self, c):
        """Ties every head of a dummy column together."""
        x, low = self.head(c, 0, False)
        _, high = self.head(c, self.rows - 1, True)
        self.sheet.wire(1, x, low, x, high, STUB)

    def edge(self, top):
        return self.head(0, self.rows - 1, True)[1] + 0.13 if top else self.head(0, 0, False)[1] - 0.13

    def track_y(self, top, k):
        return self.edge(top) + (0.6 + k * TRACK) * (1 if top else -1)

    def link(self, top, c1, c2, x_other=None):
        """A Metal2 run in the channel above (top) or below the array from column c1's end head
        to column c2's, or to the point x_other; returns its track's y."""
        xa = self.head(c1, self.rows - 1 if top else 0, top)[0]
        xb = x_other if x_other is not None else self.head(c2, self.rows - 1 if top else 0, top)[0]
        y = self.track(top, min(xa, xb), max(xa, xb))
        for x, c in ((xa, c1), (xb, c2)):
            if c is not None:
                self.stub(top, c, y)
            self.sheet.via(1, x, y)
        self.sheet.wire(2, xa, y, xb, y, 0.4)
        return y

    def track(self, top, low, high):
        """The y of the first track of a channel that is free from x = low to high."""
        tracks = self.top_tracks if top else self.bottom_tracks
        span = (low - 0.5, high + 0.5)
        k = next((k for k, used in enumerate(tracks) if all(span[1] < a or span[0] > b for a, b in used)), len(tracks))
        if k == len(tracks):
            tracks.append([])
        tracks[k].append(span)
        return self.track_y(top, k)

    def connect(self, top, ends):
        """A Metal2 run in the channel above (top) or below the array that joins every end:
        (x, y, layer), where layer 1 is a column's own head brought out on Metal1, 3 a Metal3
        line from y and 0 a bare point. Returns the track's y."""
        xs = [x for x, _, _ in ends]
        y = self.track(top, min(xs), max(xs))
        for x, start, layer in ends:
            if layer == 1:
                self.sheet.wire(1, x, start, x, y, STUB)
                self.sheet.via(1, x, y)
            elif layer == 3:
                self.sheet.wire(3, x, start, x, y, 0.3)
                self.sheet.via(2, x, y)
            else:
                self.sheet.via(1, x, y)
        self.sheet.wire(2, min(xs), y, max(xs), y, 0.4)
        return y

    def stub(self, top, c, y):
        x, head = self.head(c, self.rows - 1 if top else 0, top)
        self.sheet.wire(1, x, head, x, y, STUB)

    def outer(self, top, extra=0.0):
        """The y beyond every track of a channel."""
        tracks = self.top_tracks if top else self.bottom_tracks
        return self.track_y(top, len(tracks)) + (extra if top else -extra)


ROWS = 11
# Metal3 lines beside a column's own heads, nearest first
OFFSETS = (-0.6, 0.6, -1.2, 1.2)


def string_segments(devices, top_node, unit):
    """The string from vss up to top_node, cut at every node that a transistor touches:
    [(low node, high node, units)]."""
    links = defaultdict(list)
    for name, (nodes, model, values) in devices.items():
        if model == "rhigh":
            links[nodes[0]].append((nodes[1], name))
            links[nodes[1]].append((nodes[0], name))
    touched = {node for nodes, model, _ in devices.values() if model != "rhigh" for node in nodes[:3]}
    segments, node, low, units, used = [], "vss", "vss", 0, set()
    while node != top_node:
        steps = [(other, name) for other, name in links[node] if name not in used]
        if len(steps) != 1:
            raise ValueError(f"the string branches or stops at {node}")
        node, name = steps[0]
        used.add(name)
        units += units_of(devices[name][2]["l"], unit)
        if node in touched:
            segments.append((low, node, units))
            low, units = node, 0
    if len(used) != sum(model == "rhigh" for _, model, _ in devices.values()):
        raise ValueError("rhigh elements off the string")
    return segments


class Piece:
    """Units that the string passes through in one go, all in one column: one run of rows, or
    two with another piece between them. Each end is brought to the channel below ("bottom")
    or above ("top") the array."""

    def __init__(self, column, runs, low_to="bottom", high_to="top"):
        self.column, self.runs = column, runs
        self.ends = {"low": low_to, "high": high_to}

    def units(self):
        return sum(last - first + 1 for first, last in self.runs)


def plan_string(segments, trims, rows):
    """Where every unit goes: the trim groups in pairs of columns about the centre, each half a
    point reflection of the other, and the odd group at the centre; the tap segment around it in
    the centre column; the rest of those columns, then whole columns, for the other two segments.
    Returns the column count, each column's runs [(first row, last row, piece or "spare")] and
    the pieces of each segment in the string's order."""
    total = sum(units for _, _, units in segments)
    count = -(-total // rows)
    spares = count * rows - total
    centre, middle = count // 2, rows // 2
    if count % 2 == 0 or rows % 2 == 0:
        raise ValueError(f"{count} columns of {rows}: no centre unit")
    others = [segment for segment in segments if segment not in trims]
    if len(others) != 3 or len([s for s in trims if s[2] % 2]) != 1:
        raise ValueError("expected one odd trim group and three segments besides the trim groups")
    below, between, above = others
    pieces = defaultdict(list)
    columns = {}

    # trim groups, smallest nearest the centre; their switch nodes end in the bottom channel
    even = sorted((s for s in trims if s[2] % 2 == 0), key=lambda s: s[2])
    mixed = range(centre - len(even), centre + len(even) + 1)
    fillers = {}
    for k, segment in enumerate(even, 1):
        half = segment[2] // 2
        first = (rows - half) // 2
        left = Piece(centre - k, [(first, first + half - 1)])
        right = Piece(centre + k, [(rows - first - half, rows - 1 - first)], low_to="bottom", high_to="top")
        pieces[segment] = [left, right]
        for piece in (left, right):
            (low, high), = piece.runs
            fillers[piece.column] = [run for run in ((0, low - 1), (high + 1, rows - 1)) if run[0] <= run[1]]
    odd, = (s for s in trims if s[2] % 2)
    low, high = middle - odd[2] // 2, middle + odd[2] // 2
    pieces[odd] = [Piece(centre, [(low, high)], low_to="bottom", high_to="bottom")]

    # the tap segment in the centre column, on the rows nearest the middle; both taps in the
    # bottom channel
    free = sorted((r for r in range(rows) if not low <= r <= high), key=lambda r: (abs(r - middle), -r))
    if len(free) < between[2]:
        raise ValueError(f"{between[2]} tap units do not fit the centre column")
    taken = sorted(free[:between[2]])
    runs = [(min(r for r in taken if r < low), high - odd[2]), (low + odd[2], max(r for r in taken if r > high))]
    if sum(b - a + 1 for a, b in runs) != between[2]:
        raise ValueError("the tap segment is not one run either side of the odd trim group")
    pieces[between] = [Piece(centre, runs, low_to="bottom", high_to="bottom")]
    spare_runs = {centre: [run for run in ((0, runs[0][0] - 1), (runs[1][1] + 1, rows - 1)) if run[0] <= run[1]]}
    spares -= sum(b - a + 1 for a, b in spare_runs[centre])

    # the rest of the spares on the lone edge units of the outermost pair
    outer_left, outer_right = centre - len(even), centre + len(even)
    lone = [(c, run) for c in (outer_left, outer_right) for run in fillers[c] if run[0] == run[1]]
    if spares not in (0, len(lone)) or not all(r in (0, rows - 1) for _, (r, _) in lone):
        raise ValueError(f"{spares} spare units do not fit the plan")
    for c, run in lone[:spares]:
        fillers[c].remove(run)
        spare_runs[c] = [run]

    # the segment below tap B fills the rest of the trim columns; a filler of two runs has a
    # jumper across the trim run, and a lone run's inner end is brought to the top channel
    filler_pieces = {}
    for c, runs in fillers.items():
        if len(runs) == 2:
            filler_pieces[c] = Piece(c, runs)
        elif runs:
            filler_pieces[c] = Piece(c, runs, low_to="top" if runs[0][0] > 0 else "bottom", high_to="top")
    filled = sum(piece.units() for piece in filler_pieces.values())
    whole_below, rest = divmod(below[2] - filled, rows)
    whole_above, rest_above = divmod(above[2], rows)
    if rest or rest_above or whole_below + whole_above != count - len(mixed):
        raise ValueError(f"segments of {below[2]} and {above[2]} units do not fill whole columns")

    # whole columns of the segment below tap B spread in mirrored pairs, an odd one next to the
    # mixed columns
    side = list(range(centre - len(even)))
    pairs = whole_below // 2
    left_b = [side[int((k + 0.5) * len(side) / pairs)] for k in range(pairs)]
    below_columns = sorted(left_b + [count - 1 - c for c in left_b] + ([mixed[-1] + 1] if whole_below % 2 else []))
    if len(set(below_columns)) != whole_below:
        raise ValueError("whole columns of the segment below tap B collide")
    above_columns = [c for c in range(count) if c not in mixed and c not in below_columns]

    # the string's order: right fillers outwards, right whole columns, left whole columns, left
    # fillers inwards; above tap A from the left
    right = sorted(c for c in filler_pieces if c > centre) + [c for c in below_columns if c > centre]
    left = [c for c in below_columns if c < centre] + sorted(c for c in filler_pieces if c < centre)
    pieces[below] = [filler_pieces.get(c) or Piece(c, [(0, rows - 1)]) for c in right + left]
    pieces[above] = [Piece(c, [(0, rows - 1)]) for c in above_columns]

    for segment in segments:
        for piece in pieces[segment]:
            columns.setdefault(piece.column, []).extend((a, b, piece) for a, b in piece.runs)
    for c, runs in spare_runs.items():
        columns[c].extend((a, b, "spare") for a, b in runs)
    for c in columns:
        columns[c].sort(key=lambda run: run[0])
        covered = [r for a, b, _ in columns[c] for r in range(a, b + 1)]
        if sorted(covered) != list(range(rows)):
            raise ValueError(f"column {c} is not filled exactly")
    return count, columns, pieces


def centroid_offsets(columns, pieces, rows):
    """Each segment's centroid from the array's centre: {segment: (columns, rows)}."""
    where = {id(piece): segment for segment, members in pieces.items() for piece in members}
    sums = defaultdict(lambda: [0, 0, 0])
    for c, runs in columns.items():
        for a, b, piece in runs:
            if piece != "spare":
                for r in range(a, b + 1):
                    sums[where[id(piece)]][0] += c
                    sums[where[id(piece)]][1] += r
                    sums[where[id(piece)]][2] += 1
    centre = (max(columns) + min(columns)) / 2
    return {segment: (x / n - centre, y / n - rows // 2) for segment, (x, y, n) in sums.items()}


def switch(sheet, values, x, y):
    """An nmosHV standing on y, its gate bar below; returns its source and drain columns, left
    to right, and its gate pad."""
    fingers = int(values.get("ng", 1))
    width, length = values["w"], values["l"]
    sheet.pcell("nmosHV", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
    columns = [x + 0.15 + n * (length + 0.38) for n in range(fingers + 1)]
    gate = gate_contact(sheet, x + 0.34, columns[-1] - 0.19, y - 0.18, False)
    return columns, gate


def draw_divider():
    devices = read_subckt("divider")
    widths = {values["w"] for nodes, model, values in devices.values() if model == "rhigh"}
    if len(widths) != 1:
        raise ValueError(f"divider rhigh widths {widths}: one width expected")
    width = widths.pop()
    unit = unit_length([values["l"] for nodes, model, values in devices.values() if model == "rhigh"])
    header = next(name for name, (nodes, model, values) in devices.items() if model == "sg13_hv_pmos")
    top_node = devices[header][0][0]
    switches = {name: d for name, d in devices.items() if d[1] == "sg13_hv_nmos"}
    shorted = [{nodes[0], nodes[2]} for nodes, _, _ in switches.values()]

    segments = string_segments(devices, top_node, unit)
    trims = [s for s in segments if {s[0], s[1]} in shorted]
    count, columns, pieces = plan_string(segments, trims, ROWS)
    centre = count // 2
    # trim groups exactly on the centre, the other segments within half a pitch
    for segment, (dx, dy) in centroid_offsets(columns, pieces, ROWS).items():
        limit = 1e-9 if segment in trims else 0.6
        if abs(dx) > limit or abs(dy) > limit:
            raise ValueError(f"segment {segment[0]}-{segment[1]} is {dx:.2f} columns, {dy:.2f} rows off centre")

    sheet = Sheet("divider")
    array = Resistors(sheet, width, unit, range(-1, count + 1), ROWS, PITCH_X, 0.0)
    for c in (-1, count):
        array.short(c)

    def joint_head(c, r, top):
        return array.head(c, r, top)[1]

    # each column: joins inside runs, spares tied, jumpers and the Metal3 lines of inner ends
    ends = {}
    ring_ties = []
    vss_ends = [(array.x(-1), 0.0, 0)]
    for c, runs in sorted(columns.items()):
        x = array.x(c)
        lines = []
        for a, b, piece in runs:
            for r in range(a, b):
                array.join(c, r)
            if piece == "spare":
                sheet.wire(1, x, joint_head(c, a, False), x, joint_head(c, b, True), STUB)
                if a == 0:
                    vss_ends.append((x, joint_head(c, 0, False), 1))
                else:
                    ring_ties.append((x, joint_head(c, b, True)))
        for a, b, piece in runs:
            if piece == "spare" or (a, b) != piece.runs[0]:
                continue
            for end, (row, top) in (("low", (piece.runs[0][0], False)), ("high", (piece.runs[-1][1], True))):
                side = piece.ends[end]
                y = joint_head(c, row, top)
                at_edge = (row == 0 and not top) or (row == ROWS - 1 and top)
                if at_edge:
                    if side != ("top" if top else "bottom"):
                        raise ValueError(f"column {c}: an end at the array's edge cannot reach the other channel")
                    ends[id(piece), end] = (side, x, y, 1)
                else:
                    lines.append([y, -1e9 if side == "bottom" else 1e9, (id(piece), end, side)])
            if len(piece.runs) == 2:
                lines.append([joint_head(c, piece.runs[0][1], True), joint_head(c, piece.runs[1][0], False), None])
        # offsets: the lines of a column that overlap in height get different ones
        placed = []
        for line in sorted(lines, key=lambda line: min(line[0], line[1])):
            low, high = min(line[:2]), max(line[:2])
            offset = next((o for o in OFFSETS if all(high + 0.6 < l or low - 0.6 > h for o2, l, h in placed if o2 == o)), None)
            if offset is None:
                raise ValueError(f"column {c} needs more than {len(OFFSETS)} Metal3 lines")
            placed.append((offset, low, high))
            xo = x + offset
            for y in line[:2]:
                if abs(y) < 1e8:
                    sheet.via(1, x, y)
                    sheet.wire(2, x, y, xo, y, 0.4)
                    sheet.via(2, xo, y)
            if line[2] is None:
                sheet.wire(3, xo, line[0], xo, line[1], 0.3)
            else:
                key, end, side = line[2]
                ends[key, end] = (side, xo, line[0], 3)

    # the string in order: each piece entered on the side where the one before it left
    nets = []
    side, previous, node = "bottom", [vss_ends, None], "vss"
    for segment in segments:
        for n, piece in enumerate(pieces[segment]):
            low, high = ends[id(piece), "low"], ends[id(piece), "high"]
            if low[0] == side:
                entry, exit_ = low, high
            elif high[0] == side:
                entry, exit_ = high, low
            else:
                raise ValueError(f"column {piece.column} cannot be entered from the {side} channel")
            previous[0].append(entry[1:])
            nets.append((side, previous[0], previous[1]))
            side = exit_[0]
            previous = [[exit_[1:]], segment[1] if n == len(pieces[segment]) - 1 else None]
    last_side, last_ends, _ = side, previous[0], previous[1]

    # links in the channels; switch and tap nodes also go down to the bus
    names = {segment[1] for segment in segments} | {"vss"}
    bus_nets = {node for s in shorted for node in s} | {nodes[2] for nodes, _, _ in switches.values()}
    drops = []
    for side, terminals, node in nets:
        y = array.connect(side == "top", terminals)
        if node in bus_nets and node != "vss":
            if side != "bottom":
                raise ValueError(f"{node} is not in the bottom channel")
            x = next(x for x, _, layer in terminals if layer == 3)
            drops.append((x, y, node))
    for node in names & bus_nets - {"vss"}:
        if node not in {n for _, _, n in drops}:
            raise ValueError(f"{node} has no link to the bus")

    # the bus under the channel, and the switches under it: trim switches from vss up, then
    # the tap switches and the off clamp
    by_gate = {nodes[1]: name for name, (nodes, model, values) in switches.items()}
    by_pair = {frozenset((nodes[0], nodes[2])): name for name, (nodes, model, values) in switches.items()}
    row = [by_pair[frozenset(s[:2])] for s in trims] + [by_gate[g] for g in ("sel_hb", "sel_h", "on_hb")]
    left = array.x(-1) - 1.45 - 1.5
    tallest = max(switches[name][2]["w"] / int(switches[name][2].get("ng", 1)) for name in row)
    places, x = [], array.x(centre) - 2.4 * len(row) / 2
    for name in row:
        nodes, _, values = switches[name]
        fingers = int(values.get("ng", 1))
        columns_x = [x + 0.15 + n * (values["l"] + 0.38) for n in range(fingers + 1)]
        places.append((name, x, [(cx, nodes[2] if n % 2 == 0 else nodes[0]) for n, cx in enumerate(columns_x)]))
        x = columns_x[-1] + 0.15 + 1.5
    row_left, row_right = places[0][1], x - 1.5
    vss_pin = (left - 0.5, "vss")
    _, _, bus_count = assign_tracks(drops + [(px, 0, net) for _, _, p in places for px, net in p]
                                    + [(vss_pin[0], 0, "vss")], set())
    bus_low = array.outer(False) - 0.5 - (0.6 + bus_count * TRACK)
    base = bus_low - 0.5 - tallest
    pins, gates = [], {}
    for name, x, columns_x in places:
        nodes, _, values = switches[name]
        _, gate = switch(sheet, values, x, base)
        height = values["w"] / int(values.get("ng", 1))
        pins += [(cx, base + height - 0.2, net) for cx, net in columns_x]
        gates[name] = gate
        sheet.label(1, nodes[1], *gate)
    sheet.shape(TGO, row_left - 0.6, base - 1.3, row_right + 0.6, base + tallest + 0.6)
    pins.append((vss_pin[0], bus_low + 0.3, "vss"))
    placed, _ = route_bus(sheet, pins, drops, bus_low, set(), pitch=TRACK)
    for net, y in placed.items():
        if net != "vss":
            sheet.label(2, net, min(x for x, _, n in pins + drops if n == net), y)

    # header: sources and n-well tie on vbat, drain to the string's top end, gate on on_hb
    values = devices[header][2]
    fingers = int(values.get("ng", 1))
    height = values["w"] / fingers
    xh = array.x(count - 4)
    yh = base
    sheet.pcell("pmosHV", {"w": f"{values['w']:g}u", "l": f"{values['l']:g}u", "ng": str(fingers)}, xh, yh)
    columns_x = [xh + 0.15 + n * (values["l"] + 0.38) for n in range(fingers + 1)]
    gate = gate_contact(sheet, xh + 0.34, columns_x[-1] - 0.19, yh - 0.18, False)
    sheet.shape(TGO, xh - 0.62, gate[1] - 0.6, columns_x[-1] + 0.53, yh)
    sheet.shape(NWELL, xh - 0.62, gate[1] - 0.6, columns_x[-1] + 0.53, yh)
    sources, drains = columns_x[0::2], columns_x[1::2]
    for sx in sources:
        sheet.via(1, sx, yh + 0.5)
    sheet.wire(2, sources[0], yh + 0.5, sources[-1], yh + 0.5, 0.4)
    # the tie's own nBuLay must stay 1.5 um from the one that the deck grows under the header's
    # well, so the tie sits out on a narrow strip of well
    tie_x, tie_y = xh - 2.6, yh + height / 2 - 0.5
    sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, tie_x, tie_y)
    sheet.shape(NWELL, tie_x + 1.0, tie_y - 0.24, xh, tie_y + 1.24)
    sheet.metal(1, tie_x + 0.5, tie_y + 0.2, sources[0] + 0.08, tie_y + 0.8)
    sheet.label(1, "vbat", tie_x + 0.5, tie_y + 0.5)
    drain_y = yh + height + 0.7
    for dx in drains:
        sheet.wire(1, dx, yh + height - 0.2, dx, drain_y, 0.16)
        sheet.stack(1, 3, dx, drain_y)
    sheet.wire(3, drains[0], drain_y, drains[-1], drain_y, 0.4)

    # the string's top end over to the right side, then down on Metal3 to the drain
    side_x = array.x(count) + 2.2
    y_top_end = array.connect(last_side == "top", last_ends + [(side_x, 0.0, 0)])
    if last_side != "top":
        raise ValueError("the string's top end is not in the top channel")
    sheet.via(2, side_x, y_top_end)
    sheet.wire(3, side_x, y_top_end, side_x, drain_y, 0.4)
    sheet.wire(3, side_x, drain_y, drains[0], drain_y, 0.4)

    # on_hb along the gate bars, from the clamp to the header
    clamp = gates[by_gate["on_hb"]]
    sheet.via(1, *clamp)
    sheet.via(1, *gate)
    sheet.wire(2, clamp[0], clamp[1], gate[0], gate[1], 0.4)

    # substrate ring on vss; dummy columns and top spares tied to it
    right = side_x + 1.5
    top = array.outer(True, 1.0)
    bottom = base - 1.3 - 1.5
    ring(sheet, left, bottom, right, top)
    for c in (-1, count):
        sheet.wire(1, array.x(c), bottom, array.x(c), top, STUB)
    for x, y in ring_ties:
        sheet.wire(1, x, y, x, top, STUB)
    sheet.label(1, "vss", left - 0.5, (top + bottom) / 2)
    return sheet


def ring(sheet, left, bottom, right, top, width=1.0):
    """A substrate tie around (left, bottom, right, top), the inner edge, of ptap1 strips
    joined on Metal1 at the corners."""
    def strip(x, y, w, h):
        sheet.pcell("ptap1", {"w": f"{w:.2f}u", "l": f"{h:.2f}u"}, x, y)

    gap = 0.4
    strip(left - width, bottom - width, right - left + 2 * width, width)
    strip(left - width, top, right - left + 2 * width, width)
    strip(left - width, bottom + gap, width, top - bottom - 2 * gap)
    strip(right, bottom + gap, width, top - bottom - 2 * gap)
    for x in (left - width, right):
        sheet.metal(1, x + 0.08, bottom - 0.5, x + width - 0.08, top + 0.5)


# bandgap

BUS_TRACK = 1.6


def spread(counts):
    """Slots of a row in which each segment's units are spread evenly: [segment, ...]."""
    total = sum(counts.values())
    ideal = sorted(((k + 0.5) * total / n, name) for name, n in counts.items() for k in range(n))
    return [name for _, name in ideal]


def resistor_row(sheet, width, unit, parts, x0, y0, facing_down, pins, far):
    """One row of rhigh units with every part's units spread along it, and end dummies.
    parts: [(name, units, start net, end net)]; a part with an even count starts and ends
    on the side towards the bus, an odd one ends on the far side, where far(x, y) ties it.
    Returns the x beyond its right end."""
    slots = spread({name: units for name, units, _, _ in parts})
    count = len(slots)
    array = Resistors(sheet, width, unit, range(-1, count + 1), 1, x0, y0, pitch=width + 0.9)
    near = not facing_down  # the bus is above a row that faces up
    ends = []
    for c in (-1, count):
        array.short(c)
        x, y = array.head(c, 0, not near)
        far(x, y)
    for name, units, start, end in parts:
        # out on every second unit and back on the others, so that both ends sit at the left
        columns = [c for c, slot in enumerate(slots) if slot == name]
        columns = columns[0::2] + columns[1::2][::-1]
        side = near
        for first, second in zip(columns, columns[1:]):
            array.link(not side, first, second)
            side = not side
        ends.append((columns[0], start, near))
        ends.append((columns[-1], end, not side))
    for c, net, top in ends:
        x, y = array.head(c, 0, top)
        if top == near:
            outer = array.outer(near, 0.3)
            array.sheet.wire(1, x, y, x, outer, 0.3)
            if facing_down:
                array.sheet.stack(1, 3, x, outer)
            pins.append((x, outer, net))
        else:
            far(x, y)
    return array.x(count) + width + 1.0


def pmos_pins(sheet, values, nets, x, y, pins):
    """A pmosHV with its gate bar on top; every terminal goes down to a Metal3 pin below it.
    Returns the x beyond its right edge."""
    fingers = int(values.get("ng", 1))
    width, length = values["w"], values["l"]
    sheet.pcell("pmosHV", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
    height = width / fingers
    columns = [x + 0.15 + n * (length + 0.38) for n in range(fingers + 1)]
    drain, gate, source = nets[:3]
    bar = gate_contact(sheet, x + 0.34, columns[-1] - 0.19, y + height + 0.18, True)
    gate_x = x + 0.34 + length / 2
    sheet.wire(1, gate_x, bar[1], gate_x, y - 0.45, 0.3)
    sheet.stack(1, 3, gate_x, y - 0.45)
    pins.append((gate_x, y - 0.45, gate))
    for n, column in enumerate(columns):
        sheet.wire(1, column, y, column, y - 0.45, 0.16)
        sheet.stack(1, 3, column, y - 0.45)
        pins.append((column, y - 0.45, source if n % 2 == 0 else drain))
    right = columns[-1] + 0.53
    sheet.shape(NWELL, x - 0.62, y + height, right, bar[1] + 0.6)
    sheet.shape(TGO, x - 0.62, y + height, right, bar[1] + 0.6)
    return right


def nmos_pins(sheet, values, nets, x, top, pins):
    """An nmosHV of one finger hanging from top, its gate bar below; every terminal goes up
    on Metal1. Returns the x beyond its right edge."""
    width, length = values["w"], values["l"]
    y = top - width
    left, right, gate = nmos(sheet, width, length, x, y, gate_up=False)
    drain, gate_net, source = nets[:3]
    sheet.wire(1, gate[0], gate[1], gate[0], top, 0.3)
    pins += [(left, top, source), (gate[0], top, gate_net), (right, top, drain)]
    return right + 0.35


def tap_pin(sheet, kind, x, y, net, pins, down):
    """An ntap1 or ptap1 of 1 um with its Metal1 brought to a pin below (down) or above it."""
    sheet.pcell(kind, {"w": "1u", "l": "1u"}, x, y)
    if down:
        sheet.wire(1, x + 0.5, y + 0.5, x + 0.5, y - 0.45, 0.3)
        sheet.stack(1, 3, x + 0.5, y - 0.45)
        pins.append((x + 0.5, y - 0.45, net))
    else:
        sheet.wire(1, x + 0.5, y + 0.5, x + 0.5, y + 1.45, 0.3)
        pins.append((x + 0.5, y + 1.45, net))
    return x + 1.0


def npn_array(sheet, x0, top, q1, q2, emitter, pins):
    """Q1's units at the centre of Q2's, in the kit's fixed npn13G2 cells, with a ring of
    dummies; every unit diode-connected. Returns the array's extent in x."""
    units = len(q1) + len(q2)
    side = round(units ** 0.5)
    if side * side != units or len(q1) != 4 or side % 2:
        raise ValueError(f"{len(q1)} + {len(q2)} units do not make a square with Q1 at its centre")
    n = side + 2
    pitch_x, pitch_y = 6.7, 7.11
    # cell origin is its emitter; its extent is (-3.35, -3.33) to (3.35, 3.78)
    bottom = top - 4.0 - n * pitch_y
    centre = [side // 2, side // 2 + 1]
    q1_net, q2_net = q1[0], q2[0]

    def place(c, r):
        return x0 + 3.35 + c * pitch_x, bottom + 3.33 + r * pitch_y

    tracks = defaultdict(list)
    for c in range(n):
        for r in range(n):
            x, y = place(c, r)
            sheet.fixed("npn13G2", x, y)
            # base and collector joined on the right
            sheet.metal(1, x + 0.9, y - 1.26, x + 1.6, y - 1.02)
            sheet.metal(1, x + 0.9, y + 1.01, x + 1.6, y + 1.25)
            sheet.metal(1, x + 1.2, y - 1.26, x + 1.6, y + 1.7)
            dummy = c in (0, n - 1) or r in (0, n - 1)
            if dummy:
                sheet.via(1, x + 1.4, y)
                continue
            sheet.stack(1, 3, x + 1.4, y + 1.45)
            if c in centre and r in centre:
                sheet.wire(3, x + 1.4, y + 1.45, x + 2.3, y + 1.45, 0.3)
                tracks[c, "q1"].append(y + 1.45)
            else:
                tracks[c, "q2"].append(y + 1.45)
    # emitters: a Metal2 band along each row, joined at the left
    left = x0 - 1.0
    for r in range(n):
        _, y = place(0, r)
        sheet.wire(2, left, y, place(n - 1, 0)[0] + 0.9, y, 1.2)
    low, high = place(0, 0)[1], place(0, n - 1)[1]
    sheet.wire(2, left, low, left, high, 1.2)
    # q2 on Metal3 down each column to bars above and below the array, q1 up to its own bar
    above = bottom + n * pitch_y + 0.6
    below = bottom - 0.6
    q2_bar, q1_bar = above + 0.4, above + 1.4
    for (c, kind), ys in tracks.items():
        x = place(c, 0)[0] + (1.4 if kind == "q2" else 2.3)
        if kind == "q1":
            sheet.wire(3, x, min(ys), x, q1_bar, 0.3)
            sheet.via(2, x, q1_bar)
            continue
        runs = [[ys[0]]]
        for y in ys[1:]:
            if y - runs[-1][-1] > pitch_y * 1.5:
                runs.append([y])
            else:
                runs[-1].append(y)
        for run in runs:
            if run[-1] == max(ys):
                sheet.wire(3, x, run[0], x, q2_bar, 0.3)
                sheet.via(2, x, q2_bar)
            if run[0] == min(ys):
                sheet.wire(3, x, run[-1], x, below, 0.3)
                sheet.via(2, x, below)
    first, last = place(1, 0)[0] + 1.4, place(n - 2, 0)[0] + 1.4
    sheet.wire(2, first, q2_bar, last, q2_bar, 0.4)
    sheet.wire(2, first, below, last, below, 0.4)
    q1_x = [place(c, 0)[0] + 2.3 for c in centre]
    sheet.wire(2, q1_x[0], q1_bar, q1_x[1], q1_bar, 0.4)
    # up to the bus on Metal1
    for x, y, net in ((first - 0.8, q2_bar, q2_net), (q1_x[0] - 0.5, q1_bar, q1_net), (left, high, emitter)):
        if net == emitter:
            sheet.via(1, x, y)
        else:
            sheet.wire(2, x, y, x + 0.8 if net == q2_net else x + 0.5, y, 0.4)
            sheet.via(1, x, y)
        sheet.wire(1, x, y, x, top, 0.3)
        pins.append((x, top, net))
    return x0 - 1.6, place(n - 1, 0)[0] + 3.35


def mim(sheet, values, nets, x, y, pins):
    """A cmim with both plates brought down to Metal3 pins under it. Returns its right edge."""
    width, length = values["w"], values["l"]
    sheet.pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    top_net, bottom_net = nets[:2]
    # bottom plate: a Metal5 tab at the left
    sheet.metal(5, x, y - 2.6, x + 1.0, y)
    sheet.stack(3, 5, x + 0.5, y - 2.2)
    pins.append((x + 0.5, y - 2.2, bottom_net))
    # top plate: TopMetal1 down past the bottom plate to a Metal5 island at the right; the
    # PCell's own TopMetal1 is inset on some sizes, so the strip reaches into it
    plate = next(sheet.variant("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}).shapes(sheet.layout.layer(*METAL[6])).each()).dbbox()
    right = x + plate.right
    sheet.metal(6, right - 1.9, y - 4.6, right, y + plate.bottom + 0.5)
    sheet.metal(5, right - 1.5, y - 4.4, right - 0.3, y - 3.2)
    sheet.shape(TOPVIA1, right - 1.11, y - 4.01, right - 0.69, y - 3.59)
    sheet.stack(3, 5, right - 0.9, y - 3.8)
    pins.append((right - 0.9, y - 3.8, top_net))
    return right + 1.5


def assign_tracks(pins, guarded):
    """Track numbers of the bus: {net: track}, and the guard tracks [(track, right end)].
    Each guarded net gets a track between two guards, shared with its guarded neighbour;
    the rest fill tracks from the left, one net after another where they do not overlap."""
    spans = defaultdict(list)
    for x, _, net in pins:
        spans[net].append(x)
    tracks, index, guards = [], {}, []
    shielded = [net for net in sorted(guarded) if net in spans]
    for n, net in enumerate(shielded):
        high = max(spans[net]) + 0.5
        index[net] = 2 * n + 1
        tracks += [[(-1e9, high)], [(min(spans[net]) - 0.5, high)]]
    if shielded:
        tracks.append([(-1e9, max(max(spans[net]) for net in shielded) + 0.5)])
        for k in range(0, len(tracks), 2):
            neighbours = [shielded[i] for i in (k // 2 - 1, k // 2) if 0 <= i < len(shielded)]
            guards.append((k, max(max(spans[net]) for net in neighbours) + 0.5))
            tracks[k] = [(-1e9, guards[-1][1])]
    for net in sorted(spans, key=lambda net: min(spans[net])):
        if net in index:
            continue
        low, high = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        k = next((k for k, used in enumerate(tracks) if all(high < a or low > b for a, b in used)), len(tracks))
        if k == len(tracks):
            tracks.append([])
        tracks[k].append((low, high))
        index[net] = k
    return index, guards, len(tracks)


def route_bus(sheet, bottom_pins, top_pins, y0, guarded, pitch=BUS_TRACK):
    """Each net on its own Metal2 track in a channel above y0; pins below reach it on Metal1,
    pins above on Metal3. Returns the track's y of each net and the guards' (y, right end)."""
    index, guards, _ = assign_tracks(bottom_pins + top_pins, guarded)
    placed = {net: y0 + 0.6 + k * pitch for net, k in index.items()}
    for net in placed:
        xs = [x for x, _, n in bottom_pins + top_pins if n == net]
        sheet.wire(2, min(xs), placed[net], max(xs), placed[net], 0.4)
    for x, y, net in bottom_pins:
        sheet.wire(1, x, y, x, placed[net], 0.3)
        sheet.via(1, x, placed[net])
    for x, y, net in top_pins:
        sheet.wire(3, x, y, x, placed[net], 0.3)
        sheet.via(2, x, placed[net])
    return placed, [(y0 + 0.6 + k * pitch, high) for k, high in guards]


def draw_bandgap():
    devices = read_subckt("bandgap")
    sheet = Sheet("bandgap")
    bottom_pins, top_pins = [], []
    fars = []

    # npn units by their collector node
    q = defaultdict(list)
    for name, (nodes, model, values) in devices.items():
        if model == "npn13G2":
            q[name.split("_")[0]].append(nodes[0])
    emitter = next(nodes[2] for nodes, model, values in devices.values() if model == "npn13G2")

    # rhigh: the matched parts, by element name up to the last underscore
    elements = {name: d for name, d in devices.items() if d[1] == "rhigh"}
    matched_width = max(d[2]["w"] for d in elements.values())
    matched = {name: d for name, d in elements.items() if d[2]["w"] == matched_width}
    unit = unit_length([d[2]["l"] for d in matched.values()])
    groups = defaultdict(list)
    for name, d in matched.items():
        groups[name.rsplit("_", 1)[0]].append(d)
    parts_top, parts_bottom = [], []
    for group, members in sorted(groups.items()):
        nodes = [n for d in members for n in d[0][:2]]
        ends = [n for n in nodes if nodes.count(n) == 1]
        units = sum(units_of(d[2]["l"], unit) for d in members)
        start, end = sorted(ends, key=lambda n: n == emitter)
        if units % 2 == 0 and (units // 2) % 2 == 0:
            half_top = half_bottom = units // 2
        elif units % 2 == 0:
            half_top, half_bottom = units // 2 + 1, units // 2 - 1
        else:
            half_top, half_bottom = units // 2 + (units // 2) % 2, units - units // 2 - (units // 2) % 2
        middle = f"{group.lower()}_mid"
        if half_bottom % 2 and end != emitter:
            raise ValueError(f"{group}: an odd part must end on {emitter}")
        parts_top.append((group, half_top, start, middle))
        parts_bottom.append((group, half_bottom, middle, end))

    # bottom side, from the left: nmos row (the amplifier's first), resistor row, npn array, the long rhigh
    ceiling = -1.0
    x = 2.0
    nmos_names = [name for name, d in devices.items() if d[1] == "sg13_hv_nmos"]
    x = tap_pin(sheet, "ptap1", x, ceiling - 3.5, emitter, bottom_pins, down=False) + 1.0
    row_left = x
    for n, name in enumerate(nmos_names):
        nodes, model, values = devices[name]
        x = nmos_pins(sheet, values, nodes, x, ceiling - 1.0, bottom_pins) + 1.2
        if values["l"] > 5 or n % 4 == 3:
            x = tap_pin(sheet, "ptap1", x, ceiling - 3.5, emitter, bottom_pins, down=False) + 1.0
    x = tap_pin(sheet, "ptap1", x, ceiling - 3.5, emitter, bottom_pins, down=False)
    sheet.shape(TGO, row_left, ceiling - 6.0, x - 1.0, ceiling - 0.3)
    x += 3.0

    # the matched rhigh, half of each part here and half on the other side of the bus; the row
    # is drawn in a cell of its own and hung under the bus once its channel's height is known
    row = sheet.layout.create_cell("bandgap_lower_row")
    sheet.cell = row
    row_pins, row_fars = [], []
    x = resistor_row(sheet, matched_width, unit, parts_bottom, x + 1.5, 0.0, False, row_pins,
                     lambda x, y: row_fars.append((x, y)))
    sheet.cell = sheet.top
    drop = ceiling - max(y for _, y, _ in row_pins)
    sheet.top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, drop)))
    bottom_pins += [(px, py + drop, net) for px, py, net in row_pins]
    fars += [(fx, fy + drop, False) for fx, fy in row_fars]
    x += 3.0
    _, x = npn_array(sheet, x, ceiling, q["XQ1"], q["XQ2"], emitter, bottom_pins)
    x += 3.0

    # the long rhigh: turned over so that both heads face the bus
    for name, (nodes, model, values) in elements.items():
        if name in matched:
            continue
        # the PCell's l is one stripe's: the stripes and their bends make up the schematic's l
        bends = max(1, int(values["l"] / 36)) | 1
        stripe = (values["l"] - bends * (2 * values["w"] + 0.18)) / (bends + 1)
        params = {"w": f"{values['w']:g}u", "l": f"{round(stripe / 0.01) * 0.01:.2f}u", "b": str(bends)}
        cell = sheet.variant("rhigh", params)
        box = cell.dbbox()
        heads = [shape.dbbox() for shape in cell.shapes(sheet.layout.layer(*METAL[1])).each()]
        dx, dy = x + box.right, ceiling - 3.0 + box.bottom
        sheet.pcell("rhigh", params, dx, dy, rotation=180)
        for head, net in zip(sorted(heads, key=lambda b: b.left), nodes[:2]):
            hx, hy = dx - head.center().x, dy - head.center().y
            sheet.wire(1, hx, hy, hx, ceiling, 0.3)
            bottom_pins.append((hx, ceiling, net))
        x += box.width() + 3.0

    # top side, drawn in its own cell and moved above the bus once the bus is known
    upper = sheet.layout.create_cell("bandgap_upper")
    sheet.cell = upper
    x = 2.0
    groups = defaultdict(list)
    for name, (nodes, model, values) in devices.items():
        if model == "sg13_hv_pmos":
            groups[nodes[3]].append(name)
    row_y = 2.0
    wells = sorted(groups.items(), key=lambda item: len(item[1]))
    for n, (bulk, names) in enumerate(wells):
        start = x
        x = tap_pin(sheet, "ntap1", x, row_y, bulk, top_pins, down=True) + 1.5
        for name in names:
            nodes, model, values = devices[name]
            values = dict(values)
            if values["w"] > 20:
                values["ng"] = int(-(-values["w"] // 10))
            x = pmos_pins(sheet, values, nodes, x, row_y, top_pins) + 1.5
            x = tap_pin(sheet, "ntap1", x, row_y, bulk, top_pins, down=True) + 1.5
        x -= 1.5
        height = max(devices[name][2]["w"] / (int(-(-devices[name][2]["w"] // 10)) if devices[name][2]["w"] > 20 else 1) for name in names)
        sheet.shape(NWELL, start - 1.5, row_y - 1.5, x + 1.5, row_y + height + 1.5)
        sheet.shape(TGO, start - 1.5, row_y - 1.5, x + 1.5, row_y + height + 1.5)
        x += 8.0
        if n == 0:
            x = resistor_row(sheet, matched_width, unit, parts_top, x + 1.5, 14.0, True, top_pins,
                             lambda x, y: fars.append((x, y, True))) + 6.0
    for name, (nodes, model, values) in devices.items():
        if model == "cap_cmim":
            x = mim(sheet, values, nodes, x, row_y + 4.0, top_pins) + 3.0
    sheet.cell = sheet.top

    # the bus, then the top side above it
    # the amplifier's inputs sit on high-impedance taps: vss tracks on both sides keep the
    # drains and the rest of the bus off them
    inputs = {devices[name][0][1] for name in wells[0][1]}
    placed, guards, bus_top = route_bus_two_sided(sheet, bottom_pins, top_pins, upper, inputs)
    # every net of the schematic is labelled on its track; the joints between a part's two rows are not
    schematic_nets = {node for nodes, _, _ in devices.values() for node in nodes}
    for net, y in placed.items():
        if net in schematic_nets:
            sheet.label(2, net, min(x for x, _, n in bottom_pins + top_pins if n == net), y)

    # substrate ring on vss, tied to the bus and to the far ends
    box = sheet.top.dbbox()
    left, bottom, right, top = box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0
    ring(sheet, left, bottom, right, top)
    for x, y, up in fars:
        if up:
            y += bus_top
        sheet.wire(1, x, y, x, top if up else bottom, 0.3)
    vss_y = placed[emitter]
    sheet.wire(2, left - 0.5, vss_y, min(x for x, _, n in bottom_pins + top_pins if n == emitter), vss_y, 0.4)
    sheet.via(1, left - 0.5, vss_y)
    for y, right_end in guards:
        sheet.wire(2, left - 0.5, y, right_end, y, 0.4)
        sheet.via(1, left - 0.5, y)
    return sheet


def route_bus_two_sided(sheet, bottom_pins, top_pins, upper, guarded):
    """Routes the bus at y = 0 and places the upper cell above it; top pins are moved with it."""
    _, _, count = assign_tracks(bottom_pins + top_pins, guarded)
    bus_top = 0.6 + count * BUS_TRACK + 1.0
    shift = bus_top - min(y for _, y, _ in top_pins) + 0.5
    sheet.top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(0, shift)))
    moved = [(x, y + shift, net) for x, y, net in top_pins]
    placed, guards = route_bus(sheet, bottom_pins, moved, 0.0, guarded)
    return placed, guards, shift


def main():
    draw_divider().write(OUT / "divider.gds")
    draw_bandgap().write(OUT / "bandgap.gds")


if __name__ == "__main__":
    main()
