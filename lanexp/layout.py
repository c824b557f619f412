import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from lanexp.sizing import KINDS, SizingError

CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# every length below is in nm on the 5 nm manufacturing grid
GRID = 5

# one finger with its own diffusion, source contact on the left, drain on the right
DIFFUSION_EXTENSION = 290
CONTACT = 170
CONTACT_INSET = 60
GATE_EXTENSION = 130
POLY_CONTACT_GAP = 235
POLY_END = POLY_CONTACT_GAP + CONTACT + 80
FINGER_GAP = 340
STRAP = 290
GATE_STRAP = 320
DUMMIES = 1
SEGMENT_GAP = 1000

# routing
VIA1 = 260
VIA2 = 280
VIA3 = 320
VIA_OVERHANG = 50
TRACK = 300
TRACK_PITCH = 600
TRACK_END = 100
FIRST_GATE_TRACK = POLY_END + 400
RUNG_ABOVE_GATE_TRACK = 300
FIRST_CHANNEL_TRACK = 900
ROW_ABOVE_TRACK = 500
LINE = 400
LINE_PITCH = 800

# inner nets labelled in the top cell, so that a bench can probe them in an extracted copy whose LVS fails
PROBE_NETS = ("x",)

# taps, rings and wells
TAP = 600
TAP_CONTACT_SETBACK = 700
TAP_CONTACT_PIECE = 170
TAP_CONTACT_PERIOD = 10000
RUNG_GAP = 600
ROW_INSET = 700
NWELL_SURROUND = 1000
NWELL_GAP = 2500
SPINE_GAP = 3000
LATCHUP_REACH = 14500

# capacitor array
CAPACITOR_GAP = 1500
CAPACITOR_CONTACT_INSET = 200
CAPACITOR_TOP_INSET = 100
PLATE_MARGIN = 1000
PLATE_BAR_MARGIN = 3000
BAR = 1000
BRIDGE = 2000
CAPACITOR_SPACE = 2000
PLATE_VIA_PERIOD = 10000

# row widths tried when choosing the outline, and the tallest outline accepted
ROW_WIDTHS = range(30000, 200001, 5000)
ASPECT_LIMIT = 2.0

LAYERS = {
    "nfet": {"diffusion": "mvndiff", "contact": "mvndc", "tap": "mvpsubdiff", "tap_contact": "mvpsc"},
    "pfet": {"diffusion": "mvpdiff", "contact": "mvpdc", "tap": "mvnsubdiff", "tap_contact": "mvnsc"},
}
PAINT_ORDER = ["nwell", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff", "poly", "mvndc", "mvpdc",
               "mvpsc", "mvnsc", "pc", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "mimcap",
               "mimcc", "via3", "m4"]


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    parameters: dict


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    instances: dict


@dataclass(frozen=True)
class Transistor:
    name: str
    group: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    width: int
    length: int


@dataclass(frozen=True)
class Block:
    group: str
    grid: tuple
    exact: bool

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])


@dataclass(frozen=True)
class Finger:
    device: str
    group: str
    kind: str
    row: int
    x: int
    y: int
    width: int
    length: int
    gate: str
    source: str
    drain: str

    @property
    def centre(self):
        return (self.x + (2 * DIFFUSION_EXTENSION + self.length) / 2, self.y + self.width / 2)


@dataclass
class Rect:
    layer: str
    left: int
    bottom: int
    right: int
    top: int


@dataclass
class Layout:
    cell: str
    ports: tuple
    blocks: dict
    rows: list
    fingers: list
    capacitor_units: int
    sections: list
    pins: list
    warnings: list
    probes: list = field(default_factory=list)

    @property
    def outline(self):
        return _outline(self.sections)

    @property
    def area_um2(self):
        left, bottom, right, top = self.outline
        return (right - left) * (top - bottom) / 1e6


def _outline(sections):
    rects = [rect for _, items in sections for rect in items]
    return (min(r.left for r in rects), min(r.bottom for r in rects),
            max(r.right for r in rects), max(r.top for r in rects))


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(path, "(file)", f"cannot be read: {error.strerror}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizingError(path, f"line {number}", "continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports = None
    instances = {}
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1].lower() == cell:
                ports = tuple(word.lower() for word in words[2:])
            continue
        if keyword == ".ends":
            if ports is not None:
                break
            continue
        if ports is None:
            continue
        if keyword[0] != "x":
            raise SizingError(path, f"line {number}", f"{words[0]} is not a subcircuit instance")
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        if len(positional) < 3:
            raise SizingError(path, f"line {number}", f"{words[0]} has no nets or no model")
        name = keyword[1:]
        if name in instances:
            raise SizingError(path, f"line {number}", f"{words[0]} appears twice")
        instances[name] = Instance(name, positional[-1].lower(),
                                   tuple(net.lower() for net in positional[1:-1]), parameters)
    if ports is None:
        raise SizingError(path, ".subckt", f"no subcircuit {cell}")
    return Netlist(path, cell, ports, instances)


def _parameter(netlist, instance, key, default=None):
    field = f"x{instance.name}.{key}"
    if key not in instance.parameters:
        if default is None:
            raise SizingError(netlist.path, field, "missing")
        return default
    value = instance.parameters[key]
    try:
        return float(value)
    except ValueError:
        raise SizingError(netlist.path, field, f"{value!r} is not a number") from None


def _nanometres(path, field, microns):
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % GRID:
        raise SizingError(path, field, f"{microns} um is not on the {GRID} nm grid")
    return value


def match(sizing, netlist):
    """Pair every device of the sizing with its instance in the netlist."""
    models = {model: kind for kind, model in KINDS.items()}
    devices = sizing.devices()
    for name, device in devices.items():
        if name not in netlist.instances:
            raise SizingError(sizing.path, f"group.{device.group}.fingers.{name}",
                              f"no instance x{name} in {netlist.path}")

    transistors = {}
    capacitors = []
    for name, instance in netlist.instances.items():
        if "m" in instance.parameters:
            raise SizingError(netlist.path, f"x{name}.m", "multipliers are not drawn, use fingers")
        if instance.model == CAPACITOR_MODEL:
            if len(instance.nets) != 2:
                raise SizingError(netlist.path, f"x{name}", f"{len(instance.nets)} nets, a MIM capacitor has 2")
            width = _parameter(netlist, instance, "w")
            length = _parameter(netlist, instance, "l")
            capacitors.append(Capacitor(name, instance.nets[0], instance.nets[1],
                                        _nanometres(netlist.path, f"x{name}.w", width),
                                        _nanometres(netlist.path, f"x{name}.l", length)))
            continue
        if instance.model not in models:
            raise SizingError(netlist.path, f"x{name}", f"no layout for model {instance.model}")
        if name not in devices:
            raise SizingError(netlist.path, f"x{name}", f"in no group of {sizing.path}")
        device = devices[name]
        if models[instance.model] != device.kind:
            raise SizingError(netlist.path, f"x{name}.model",
                              f"{instance.model}, but group {device.group} is {device.kind}")
        if len(instance.nets) != 4:
            raise SizingError(netlist.path, f"x{name}", f"{len(instance.nets)} nets, a transistor has 4")
        fingers = _parameter(netlist, instance, "nf", default=1.0)
        if fingers != device.fingers:
            raise SizingError(netlist.path, f"x{name}.nf",
                              f"{fingers:g} fingers, {sizing.path} has {device.fingers}; render the netlist again")
        width = _parameter(netlist, instance, "w")
        if not math.isclose(width, device.total_width, rel_tol=1e-6):
            raise SizingError(netlist.path, f"x{name}.w",
                              f"{width:g} um, {sizing.path} gives {device.total_width:g}; render the netlist again")
        length = _parameter(netlist, instance, "l")
        if not math.isclose(length, device.length, rel_tol=1e-6):
            raise SizingError(netlist.path, f"x{name}.l",
                              f"{length:g} um, {sizing.path} gives {device.length:g}; render the netlist again")
        drain, gate, source, bulk = instance.nets
        transistors[name] = Transistor(name, device.group, device.kind, drain, gate, source, bulk,
                                       device.fingers)
    return transistors, capacitors


def integrating_capacitors(sizing, netlist, capacitors):
    """Split the MIM instances into the unit array of the sizing and any others."""
    unit = sizing.capacitor
    width = _nanometres(sizing.path, "capacitor.width", unit["width"])
    length = _nanometres(sizing.path, "capacitor.length", unit["length"])
    array = [c for c in capacitors if (c.width, c.length) == (width, length)]
    others = [c for c in capacitors if (c.width, c.length) != (width, length)]
    if len(array) != unit["units"]:
        raise SizingError(netlist.path, "capacitor",
                          f"{len(array)} units of {unit['width']:g} x {unit['length']:g} um, "
                          f"{sizing.path} has {unit['units']}; render the netlist again")
    if len({(c.top, c.bottom) for c in array}) > 1:
        raise SizingError(netlist.path, f"x{array[0].name}", "the unit capacitors are on different nets")
    return array, others


def _interleave(quotas):
    """Order of hand-outs that spreads every key evenly over the sequence."""
    keys = list(quotas)
    total = sum(quotas.values())
    taken = dict.fromkeys(keys, 0)
    order = []
    for step in range(1, total + 1):
        open_keys = [key for key in keys if taken[key] < quotas[key]]
        best = max(open_keys, key=lambda key: (quotas[key] * step / total - taken[key], -keys.index(key)))
        taken[best] += 1
        order.append(best)
    return order


def _triangle(free, rows, columns):
    """Three free slots whose centroid is the centre, with their mirror images free too."""
    centre_row, centre_column = rows // 2, columns // 2

    def mirror(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    def distance(slot):
        row, column = slot[0] - centre_row, slot[1] - centre_column
        return (max(abs(row), abs(column)), abs(row) + abs(column), slot)

    cells = sorted((s for s in free if s != (centre_row, centre_column) and mirror(s) in free), key=distance)
    for index, first in enumerate(cells):
        for second in cells[index + 1:]:
            third = (3 * centre_row - first[0] - second[0], 3 * centre_column - first[1] - second[1])
            if third in (first, second, (centre_row, centre_column)) or third not in cells:
                continue
            return (first, second, third)
    return None


def arrange(counts, rows, columns, exact=True):
    """Fill a rows x columns grid so that every device has its centroid at the centre.

    Returns the grid, with None for filler dummies, or None when it cannot be done. With exact
    False, devices left with a single finger share a mirrored pair of slots near the centre.
    """
    if rows * columns < sum(counts.values()):
        return None

    def mirror(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    free = {(row, column) for row in range(rows) for column in range(columns)}
    grid = {}

    def put(slot, name):
        grid[slot] = name
        free.discard(slot)

    remaining = dict(counts)
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: (counts[name], name))
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    if odd and centre is not None:
        put(centre, odd[0])
        remaining[odd[0]] -= 1
        odd = odd[1:]

    # odd devices beyond the centre take a triangle each, and its mirror goes to the next one
    takers = [name for name in odd if remaining[name] >= 3]
    singles = [name for name in odd if remaining[name] < 3]
    while takers and centre is not None:
        triangle = _triangle(free, rows, columns)
        if triangle is None:
            break
        first = takers.pop(0)
        second = takers.pop(0) if takers else None
        for slot in triangle:
            put(slot, first)
            put(mirror(slot), second)
        remaining[first] -= 3
        if second is not None:
            remaining[second] -= 3
    singles += takers
    if singles and exact:
        return None

    # without a solution, leftover single fingers share the mirrored pairs nearest the centre
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    near = sorted((s for s in free if s < mirror(s)),
                  key=lambda s: (abs(s[0] - centre_row) + abs(s[1] - centre_column), s))
    for index in range(0, len(singles), 2):
        if not near:
            return None
        slot = near.pop(0)
        put(slot, singles[index])
        remaining[singles[index]] -= 1
        partner = singles[index + 1] if index + 1 < len(singles) else None
        put(mirror(slot), partner)
        if partner is not None:
            remaining[partner] -= 1

    # the rest go in mirrored pairs, handed out in reading order
    representatives = sorted(s for s in free if s < mirror(s))
    quotas = {name: remaining[name] // 2 for name in counts if remaining[name]}
    filler = len(representatives) - sum(quotas.values())
    if filler < 0:
        return None
    if filler:
        quotas[None] = filler
    for slot, name in zip(representatives, _interleave(quotas)):
        put(slot, name)
        put(mirror(slot), name)
    for slot in list(free):
        put(slot, None)
    return tuple(tuple(grid[(row, column)] for column in range(columns)) for row in range(rows))


def place_group(name, counts, columns_limit):
    """Smallest common-centroid grid for one matched group, at most columns_limit wide if possible."""
    total = sum(counts.values())
    columns_limit = max(1, columns_limit)
    first_rows = math.ceil(total / columns_limit)
    for rows in range(first_rows, first_rows + 4):
        for columns in range(math.ceil(total / rows), max(columns_limit, math.ceil(total / rows)) + 1):
            grid = arrange(counts, rows, columns)
            if grid is not None:
                return Block(name, grid, True)
    rows = first_rows
    columns = math.ceil(total / rows)
    while True:
        grid = arrange(counts, rows, columns, exact=False)
        if grid is not None:
            return Block(name, grid, False)
        columns += 1


def centroids(fingers):
    """Centroid of each device's fingers, by group."""
    sums = {}
    for finger in fingers:
        if finger.device is None:
            continue
        x, y = finger.centre
        entry = sums.setdefault(finger.group, {}).setdefault(finger.device, [0.0, 0.0, 0])
        entry[0] += x
        entry[1] += y
        entry[2] += 1
    return {group: {device: (x / n, y / n) for device, (x, y, n) in devices.items()}
            for group, devices in sums.items()}


class Canvas:
    def __init__(self):
        self.sections = []

    def section(self, title):
        self.sections.append((title, []))

    def rect(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.sections[-1][1].append(Rect(layer, left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x + half, y + half)


def _pitch(length):
    return 2 * DIFFUSION_EXTENSION + length + FINGER_GAP


def _finger(canvas, finger):
    layers = LAYERS[finger.kind]
    x, y, width, length = finger.x, finger.y, finger.width, finger.length
    gate_left = x + DIFFUSION_EXTENSION
    gate_right = gate_left + length
    right = gate_right + DIFFUSION_EXTENSION
    canvas.rect(layers["diffusion"], x, y, right, y + width)
    canvas.rect("poly", gate_left, y - GATE_EXTENSION, gate_right, y + width + POLY_END)
    for edge in (x + CONTACT_INSET, gate_right + CONTACT_INSET):
        canvas.rect(layers["contact"], edge, y + CONTACT_INSET, edge + CONTACT, y + width - CONTACT_INSET)
        canvas.rect("li", edge, y - 20, edge + CONTACT, y + width + 20)
        canvas.rect("mcon", edge, y + CONTACT_INSET, edge + CONTACT, y + width - CONTACT_INSET)
    contact_bottom = y + width + POLY_CONTACT_GAP
    contact_top = contact_bottom + CONTACT
    canvas.rect("pc", gate_left + 80, contact_bottom, gate_right - 80, contact_top)
    canvas.rect("li", gate_left, contact_bottom, gate_right, contact_top)
    canvas.rect("mcon", gate_left + 80, contact_bottom, gate_right - 80, contact_top)
    canvas.rect("m1", gate_left + 20, contact_bottom - 30, gate_right - 20, contact_top + 30)


def _strap_x(finger):
    gate_centre = finger.x + DIFFUSION_EXTENSION + (finger.length // (2 * GRID)) * GRID
    drain_left = finger.x + DIFFUSION_EXTENSION + finger.length
    return {"source": finger.x + STRAP // 2, "gate": gate_centre, "drain": drain_left + STRAP // 2}


def _tap_bar(canvas, kind, left, bottom, right, top):
    """A strip of tap with metal1 along its middle, contacted in short pieces."""
    layers = LAYERS[kind]
    canvas.rect(layers["tap"], left, bottom, right, top)
    horizontal = right - left >= top - bottom
    start, end = (left, right) if horizontal else (bottom, top)
    middle = (bottom + top) // 2 if horizontal else (left + right) // 2

    def along(layer, low, high, half):
        if horizontal:
            canvas.rect(layer, low, middle - half, high, middle + half)
        else:
            canvas.rect(layer, middle - half, low, middle + half, high)

    along("m1", start, end, STRAP // 2)
    pieces = max(1, (end - start - 2 * TAP_CONTACT_SETBACK - TAP_CONTACT_PIECE) // TAP_CONTACT_PERIOD + 1)
    first = (start + end - (pieces - 1) * TAP_CONTACT_PERIOD - TAP_CONTACT_PIECE) // 2 // GRID * GRID
    for index in range(pieces):
        low = first + index * TAP_CONTACT_PERIOD
        along(layers["tap_contact"], low, low + TAP_CONTACT_PIECE, CONTACT // 2)
        along("li", low - 80, low + TAP_CONTACT_PIECE + 80, CONTACT // 2)
        along("mcon", low, low + TAP_CONTACT_PIECE, CONTACT // 2)


def guard_ring(canvas, kind, left, bottom, right, top):
    """Closed ring of tap, TAP wide, whose outer edge is the given box."""
    canvas.section(f"{kind} guard ring")
    _tap_bar(canvas, kind, left, bottom, right, bottom + TAP)
    _tap_bar(canvas, kind, left, top - TAP, right, top)
    _tap_bar(canvas, kind, left, bottom, left + TAP, top)
    _tap_bar(canvas, kind, right - TAP, bottom, right, top)


@dataclass
class Segment:
    """One row of a block, between its own end dummies."""
    block: str
    grid_row: int
    width: int
    length: int
    slots: tuple
    x: int = 0

    @property
    def span(self):
        return len(self.slots) * _pitch(self.length) - FINGER_GAP


@dataclass
class Band:
    """Segments side by side on one row, with the diffusion bottoms aligned."""
    segments: list
    stack: str = None

    @property
    def width(self):
        return max(segment.width for segment in self.segments)

    @property
    def span(self):
        last = self.segments[-1]
        return last.x + last.span


class Array:
    """One kind of transistor in bands of rows, with routing channels and tap rungs between them."""

    def __init__(self, kind, supply, groups, transistors, row_width, sizing_path):
        self.kind = kind
        self.supply = supply
        self.transistors = transistors
        self.blocks = {}
        sizes = {}
        for group in groups:
            members = [t for t in transistors.values() if t.group == group.name]
            if not members:
                continue
            length = _nanometres(sizing_path, f"group.{group.name}.length", group.length)
            width = _nanometres(sizing_path, f"group.{group.name}.width", group.width)
            columns = (row_width + FINGER_GAP) // _pitch(length) - 2 * DUMMIES
            self.blocks[group.name] = place_group(group.name, {t.name: t.fingers for t in members}, columns)
            sizes[group.name] = (width, length)

        def segment(name, grid_row):
            width, length = sizes[name]
            slots = (None,) * DUMMIES + self.blocks[name].grid[grid_row] + (None,) * DUMMIES
            return Segment(name, grid_row, width, length, slots)

        # a block of several rows gets bands of its own, which single rows may share if no taller
        self.bands = []
        for name, block in self.blocks.items():
            if block.rows > 1:
                for grid_row in reversed(range(block.rows)):
                    self.bands.append(Band([segment(name, grid_row)], stack=name))
        singles = sorted((name for name, block in self.blocks.items() if block.rows == 1),
                         key=lambda name: (-sizes[name][0], -segment(name, 0).span, name))
        for name in singles:
            new = segment(name, 0)
            for band in self.bands:
                if new.width <= band.width and band.span + SEGMENT_GAP + new.span <= max(row_width, new.span):
                    new.x = band.span + SEGMENT_GAP
                    band.segments.append(new)
                    break
            else:
                self.bands.append(Band([new]))
        self.sizing_path = sizing_path

    def nets(self, slot):
        if slot is None:
            return self.supply, self.supply, self.supply
        device = self.transistors[slot]
        return device.gate, device.source, device.drain

    def gate_nets(self, band):
        return sorted({self.nets(slot)[0] for s in band.segments for slot in s.slots} - {self.supply})

    def channel_nets(self, band):
        return sorted({net for s in band.segments for slot in s.slots for net in self.nets(slot)[1:]}
                      - {self.supply})

    def build(self, bottom):
        """Place the bands from bottom upward and the ring around them."""
        count = len(self.bands)

        # channel k lies below band k: gate tracks of band k-1, a rung, then source and drain tracks of band k
        gates = [0] + [len(self.gate_nets(band)) for band in self.bands]
        channels = [len(self.channel_nets(band)) for band in self.bands] + [0]
        for name in {band.stack for band in self.bands if band.stack}:
            inner = [k for k in range(1, count) if self.bands[k].stack == name == self.bands[k - 1].stack]
            if inner:
                widest_gates = max(gates[k] for k in inner)
                widest_channels = max(channels[k] for k in inner)
                for k in inner:
                    gates[k], channels[k] = widest_gates, widest_channels

        self.inner_left = TAP
        self.inner_bottom = bottom + TAP
        self.rungs = []
        self.rows = []
        gate_y = {}
        rung = self.inner_bottom + RUNG_GAP
        for k in range(count + 1):
            if k > 0:
                gate_tracks = [top + FIRST_GATE_TRACK + i * TRACK_PITCH for i in range(gates[k])]
                rung = (gate_tracks[-1] + RUNG_ABOVE_GATE_TRACK) if gate_tracks else top + FIRST_GATE_TRACK
                gate_y[k - 1] = dict(zip(self.gate_nets(self.bands[k - 1]), gate_tracks))
            self.rungs.append(rung)
            if k == count:
                break
            channel_tracks = [rung + FIRST_CHANNEL_TRACK + i * TRACK_PITCH for i in range(channels[k])]
            base = (channel_tracks[-1] + ROW_ABOVE_TRACK) if channel_tracks else rung + TAP + 510
            band = self.bands[k]
            fingers = []
            for segment in band.segments:
                pitch = _pitch(segment.length)
                for column, slot in enumerate(segment.slots):
                    gate, source, drain = self.nets(slot)
                    fingers.append(Finger(slot, segment.block, self.kind, k,
                                          self.inner_left + ROW_INSET + segment.x + column * pitch, base,
                                          segment.width, segment.length, gate, source, drain))
            channel_y = dict(zip(self.channel_nets(band), channel_tracks))
            self.rows.append([fingers, channel_y, rung])
            top = base + band.width
        for k, row in enumerate(self.rows):
            row.insert(1, gate_y[k])
            row.append(self.rungs[k + 1])
            band = self.bands[k]
            reach = band.width / 2 + min(row[0][0].y - row[3], row[4] - row[0][0].y - band.width) - TAP // 2
            if reach > LATCHUP_REACH:
                name = max(band.segments, key=lambda s: s.width).block
                raise SizingError(self.sizing_path, f"group.{name}.width",
                                  f"{band.width / 1000:g} um fingers leave their middle "
                                  f"{reach / 1000:.1f} um from a tap")
        self.inner_top = self.rungs[-1] + TAP + RUNG_GAP
        self.inner_right = self.inner_left + ROW_INSET + max(band.span for band in self.bands) + ROW_INSET
        self.ring = (0, bottom, self.inner_right + TAP, self.inner_top + TAP)

    def draw(self, canvas, vias):
        """Paint the rows and their straps. vias collects (x, y) for each net's channel tracks."""
        for number, (fingers, gate_y, channel_y, rung_below, rung_above) in enumerate(self.rows, start=1):
            groups = ", ".join(dict.fromkeys(f.group for f in fingers))
            canvas.section(f"{self.kind} row {number}: {groups}")
            for finger in fingers:
                _finger(canvas, finger)
            for finger in fingers:
                x = _strap_x(finger)
                for terminal, net in (("source", finger.source), ("drain", finger.drain)):
                    if net == self.supply:
                        end = rung_below + TAP // 2
                    else:
                        end = channel_y[net] - VIA1 // 2 - VIA_OVERHANG
                        canvas.square("via1", x[terminal], channel_y[net], VIA1)
                        vias.setdefault(net, []).append((x[terminal], channel_y[net]))
                    canvas.rect("m1", x[terminal] - STRAP // 2, end, x[terminal] + STRAP // 2,
                                finger.y + finger.width)
                pad = finger.y + finger.width + POLY_CONTACT_GAP - 30
                if finger.gate == self.supply:
                    end = rung_above + TAP // 2
                else:
                    end = gate_y[finger.gate] + VIA1 // 2 + VIA_OVERHANG
                    canvas.square("via1", x["gate"], gate_y[finger.gate], VIA1)
                    vias.setdefault(finger.gate, []).append((x["gate"], gate_y[finger.gate]))
                canvas.rect("m1", x["gate"] - GATE_STRAP // 2, pad, x["gate"] + GATE_STRAP // 2, end)

    def draw_rungs(self, canvas, vias):
        canvas.section(f"{self.kind} tap rungs")
        for rung in self.rungs:
            _tap_bar(canvas, self.kind, self.inner_left, rung, self.inner_right, rung + TAP)
            canvas.rect("m1", self.inner_left - TAP // 2, rung + (TAP - STRAP) // 2,
                        self.inner_right + TAP // 2, rung + (TAP + STRAP) // 2)
            x = self.inner_left + TAP // 2
            canvas.square("via1", x, rung + TAP // 2, VIA1)
            vias.setdefault(self.supply, []).append((x, rung + TAP // 2))

    def all_fingers(self):
        return [finger for fingers, *_ in self.rows for finger in fingers]


def _capacitor_block(canvas, title, units, width, length, left, top, columns):
    """Unit capacitors on one bottom plate hung from (left, top). Returns the plate and its two bar heights."""
    columns = min(columns, units)
    rows = math.ceil(units / columns)
    columns = math.ceil(units / rows)
    plate_width = 2 * PLATE_MARGIN + columns * width + (columns - 1) * CAPACITOR_GAP
    plate_height = 2 * PLATE_BAR_MARGIN + rows * length + (rows - 1) * CAPACITOR_GAP
    right = left + plate_width
    bottom = top - plate_height
    canvas.section(title)
    canvas.rect("m3", left, bottom, right, top)
    first_row = bottom + PLATE_BAR_MARGIN
    column_units = {}
    for unit in range(units):
        row, column = divmod(unit, columns)
        x = left + PLATE_MARGIN + column * (width + CAPACITOR_GAP)
        y = first_row + row * (length + CAPACITOR_GAP)
        canvas.rect("mimcap", x, y, x + width, y + length)
        inset = CAPACITOR_CONTACT_INSET
        canvas.rect("mimcc", x + inset, y + inset, x + width - inset, y + length - inset)
        inset = CAPACITOR_TOP_INSET
        canvas.rect("m4", x + inset, y + inset, x + width - inset, y + length - inset)
        column_units.setdefault(column, []).append(y)
    top_bar = top - PLATE_BAR_MARGIN + (PLATE_BAR_MARGIN - BAR) // 2
    bottom_bar = bottom + (PLATE_BAR_MARGIN - BAR) // 2
    for column, heights in column_units.items():
        middle = left + PLATE_MARGIN + column * (width + CAPACITOR_GAP) + width // 2
        canvas.rect("m4", middle - BRIDGE // 2, min(heights) + CAPACITOR_TOP_INSET,
                    middle + BRIDGE // 2, top_bar + BAR)
    # a few vias on the bottom plate; a continuous row would give the extraction a node for every cut
    first = left + PLATE_MARGIN + VIA3
    last = right - PLATE_MARGIN - VIA3
    count = max(2, (last - first) // PLATE_VIA_PERIOD + 1)
    for index in range(count):
        x = first + (last - first) * index // (count - 1) // GRID * GRID
        canvas.square("via3", x, bottom_bar + BAR // 2, VIA3)
    return (left, bottom, right, top), top_bar + BAR // 2, bottom_bar + BAR // 2


def build(sizing, netlist, row_width):
    transistors, capacitors = match(sizing, netlist)
    array_capacitors, other_capacitors = integrating_capacitors(sizing, netlist, capacitors)
    canvas = Canvas()

    # one array for each kind, nfets at the bottom, placed for now from y = 0
    arrays = []
    bottom = 0
    for kind in ("nfet", "pfet"):
        groups = [g for g in sizing.groups.values() if g.kind == kind]
        members = [t for t in transistors.values() if t.kind == kind]
        if not members:
            continue
        supplies = {t.bulk for t in members}
        if len(supplies) > 1:
            odd = sorted(members, key=lambda t: (t.bulk, t.name))[-1]
            raise SizingError(netlist.path, f"x{odd.name}",
                              f"{kind} bulks on {', '.join(sorted(supplies))}, one supply expected")
        if kind == "pfet":
            bottom += NWELL_GAP + NWELL_SURROUND
        array = Array(kind, supplies.pop(), groups, transistors, row_width, sizing.path)
        array.build(bottom)
        arrays.append(array)
        bottom = array.ring[3] + (NWELL_SURROUND if kind == "pfet" else 0)
    array_width = max(array.ring[2] for array in arrays)

    vias = {}
    for array in arrays:
        array.draw(canvas, vias)
        array.draw_rungs(canvas, vias)

    # guard rings, and the n-well around the pfet ring
    for array in arrays:
        guard_ring(canvas, array.kind, *array.ring)
        if array.kind == "pfet":
            left, bottom_edge, right, top = array.ring
            canvas.rect("nwell", left - NWELL_SURROUND, bottom_edge - NWELL_SURROUND,
                        right + NWELL_SURROUND, top + NWELL_SURROUND)

    # one horizontal metal2 track for each net in each channel, and a metal3 spine line for shared nets
    tracks = {}
    for net, points in vias.items():
        for x, y in points:
            tracks.setdefault((net, y), []).append(x)
    track_count = {}
    for net, _ in tracks:
        track_count[net] = track_count.get(net, 0) + 1
    capacitor_nets = {net for c in array_capacitors + other_capacitors for net in (c.top, c.bottom)}
    spine_nets = sorted({net for net, count in track_count.items() if count > 1}
                        | set(netlist.ports) | capacitor_nets)
    line_x = {net: -SPINE_GAP - index * LINE_PITCH for index, net in enumerate(spine_nets)}
    line_y = {net: [] for net in spine_nets}

    canvas.section("channel tracks")
    for (net, y), xs in sorted(tracks.items(), key=lambda item: item[0][1]):
        right = max(xs) + VIA1 // 2 + TRACK_END
        if net in line_x:
            left = line_x[net] - VIA2 // 2 - TRACK_END
            canvas.square("via2", line_x[net], y, VIA2)
            line_y[net].append(y)
        else:
            left = min(xs) - VIA1 // 2 - TRACK_END
        canvas.rect("m2", left, y - TRACK // 2, right, y + TRACK // 2)

    # capacitor arrays under the core, each on its own bottom plate; the unit count is the sizing's
    units = sizing.capacitor["units"]
    capacitor_sets = []
    if array_capacitors:
        capacitor_sets.append(("integrating capacitor", array_capacitors[0], units))
    for capacitor in other_capacitors:
        capacitor_sets.append((f"capacitor x{capacitor.name}", capacitor, 1))
    plate_top = -CAPACITOR_SPACE
    for title, capacitor, count in capacitor_sets:
        pitch = capacitor.width + CAPACITOR_GAP
        columns = max(1, (array_width - 2 * PLATE_MARGIN + CAPACITOR_GAP) // pitch)
        plate, top_bar, bottom_bar = _capacitor_block(canvas, title, count, capacitor.width, capacitor.length,
                                                      0, plate_top, columns)
        for net, y in ((capacitor.top, top_bar), (capacitor.bottom, bottom_bar)):
            canvas.rect("m4", line_x[net] - LINE // 2, y - BAR // 2, plate[2] - PLATE_MARGIN, y + BAR // 2)
            canvas.square("via3", line_x[net], y, VIA3)
            line_y[net].append(y)
        plate_top = plate[1] - CAPACITOR_SPACE

    # spine lines, with each port carried to the bottom edge, or the top one for pfet-only nets
    outline = _outline(canvas.sections)
    bottom_nets = {net for f in arrays[0].all_fingers() for net in (f.gate, f.source, f.drain)} | capacitor_nets
    pins = []
    probes = []
    canvas.section("spine")
    for net in spine_nets:
        ys = line_y[net]
        low = min(ys) - VIA3 // 2 - TRACK_END if ys else outline[1]
        high = max(ys) + VIA3 // 2 + TRACK_END if ys else outline[1] + LINE
        if net in netlist.ports:
            if net in bottom_nets or not ys:
                low = outline[1]
                pins.append((net, line_x[net], low, low + LINE))
            else:
                high = outline[3]
                pins.append((net, line_x[net], high - LINE, high))
        elif net in PROBE_NETS:
            probes.append((net, line_x[net], high - LINE, high))
        canvas.rect("m3", line_x[net] - LINE // 2, low, line_x[net] + LINE // 2, high)

    # the block's lower left corner at the origin
    left, bottom_edge, _, _ = _outline(canvas.sections)
    for _, items in canvas.sections:
        for rect in items:
            rect.left -= left
            rect.right -= left
            rect.bottom -= bottom_edge
            rect.top -= bottom_edge
    pins = [(net, x - left, low - bottom_edge, high - bottom_edge) for net, x, low, high in pins]
    probes = [(net, x - left, low - bottom_edge, high - bottom_edge) for net, x, low, high in probes]
    order = {net: index for index, net in enumerate(netlist.ports)}
    pins.sort(key=lambda pin: order[pin[0]])

    rows = []
    blocks = {}
    for array in arrays:
        blocks.update(array.blocks)
        for finger_row, *_ in array.rows:
            rows.append([Finger(f.device, f.group, f.kind, f.row, f.x - left, f.y - bottom_edge, f.width,
                                f.length, f.gate, f.source, f.drain) for f in finger_row])
    fingers = [finger for row in rows for finger in row]
    warnings = []
    for name, block in blocks.items():
        if not block.exact:
            spread = list(centroids([f for f in fingers if f.group == name])[name].values())
            gap = max(math.dist(a, b) for a in spread for b in spread) / 1000
            counts = ", ".join(f"{device} {count}" for device, count in sorted(_counts(block).items()))
            warnings.append(f"group {name} ({counts}) has no common-centroid arrangement, "
                            f"its centroids are up to {gap:.2f} um apart")
    return Layout(netlist.cell, netlist.ports, blocks, rows, fingers, units, canvas.sections, pins, warnings,
                  probes)


def _counts(block):
    counts = {}
    for row in block.grid:
        for name in row:
            if name is not None:
                counts[name] = counts.get(name, 0) + 1
    return counts


def plan(sizing, netlist_path, cell="log_lowpass"):
    """The layout of the smallest outline no more than ASPECT_LIMIT times as tall as wide."""
    netlist = read_netlist(netlist_path, cell)
    best = None
    for row_width in ROW_WIDTHS:
        layout = build(sizing, netlist, row_width)
        left, bottom, right, top = layout.outline
        width, height = right - left, top - bottom
        if max(width, height) > ASPECT_LIMIT * min(width, height):
            continue
        if best is None or layout.area_um2 < best.area_um2:
            best = layout
    if best is None:
        best = build(sizing, netlist, ROW_WIDTHS[-1])
    return best


def _microns(value):
    return f"{value / 1000:.3f}"


# LEF class and use of a port, where it is not a signal input
PORT_KINDS = {"vdd": ("inout", "power"), "vss": ("inout", "ground"), "out": ("output", "signal")}


def tcl(layout, header, gds_path, lef_path):
    lines = [header,
             "drc off",
             f"load {layout.cell} -silent",
             "",
             "proc rect {layer left bottom right top} {",
             "    box values ${left}um ${bottom}um ${right}um ${top}um",
             "    paint $layer",
             "}",
             "",
             "proc probe {name left bottom right top} {",
             "    box values ${left}um ${bottom}um ${right}um ${top}um",
             "    label $name c metal3",
             "}",
             "",
             "proc pin {name index class use left bottom right top} {",
             "    box values ${left}um ${bottom}um ${right}um ${top}um",
             "    label $name c metal3",
             "    port make $index",
             "    port class $class",
             "    port use $use",
             "}"]
    for note in layout.warnings:
        lines += ["", f"# {note}"]
    rank = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    for title, items in layout.sections:
        lines += ["", f"# {title}"]
        for rect in sorted(items, key=lambda r: rank[r.layer]):
            lines.append(f"rect {rect.layer} {_microns(rect.left)} {_microns(rect.bottom)} "
                         f"{_microns(rect.right)} {_microns(rect.top)}")
    lines += ["", "# ports"]
    for index, (net, x, low, high) in enumerate(layout.pins, start=1):
        kind, use = PORT_KINDS.get(net, ("input", "signal"))
        lines.append(f"pin {net} {index} {kind} {use} {_microns(x - LINE // 2)} {_microns(low)} "
                     f"{_microns(x + LINE // 2)} {_microns(high)}")
    if layout.probes:
        lines += ["", "# labels of inner nets that the benches probe"]
    for net, x, low, high in layout.probes:
        lines.append(f"probe {net} {_microns(x - LINE // 2)} {_microns(low)} {_microns(x + LINE // 2)} {_microns(high)}")
    lines += ["",
              f"file mkdir {Path(gds_path).parent}",
              f"gds write {gds_path}",
              "",
              "# abstract with every shape but the pins hidden under obstructions",
              f"file mkdir {Path(lef_path).parent}",
              f"lef write {lef_path} -hide",
              "quit -noprompt",
              ""]
    return "\n".join(lines)

