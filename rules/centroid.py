import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from gds import fail, pick_cell, read_layout

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
CAPM = (89, 44)
VIA3 = (70, 44)
MET3 = (70, 20)
MET4 = (71, 20)

# cut, conductor above it, for the stack from local interconnect to metal3
STACK = [((67, 44), (68, 20)), ((68, 44), (69, 20)), ((69, 44), (70, 20))]
LI = (67, 20)
LABELS = [(66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]


# The generator keeps 0.34 um of diffusion gap between the fingers of a row
# and 1 um between the segments of different groups that share a row.
SEGMENT_GAP_UM = 0.5
# centroids on the 5 nm grid coincide when they are within one grid step
TOLERANCE_UM = 0.005


@dataclass(frozen=True)
class Finger:
    kind: str
    left: float
    right: float
    bottom: float
    top: float
    gate: int
    terminals: frozenset
    # diffusion island of the finger, for the gap to its neighbours
    island_left: float
    island_right: float

    @property
    def dummy(self):
        return self.terminals == frozenset({self.gate})

    @property
    def device(self):
        return (self.kind, self.gate, self.terminals)

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)


def fingers_of(layout, cell):
    """Each gate of the cell with its kind, the net of its poly and the nets of its two diffusions."""
    layout.flatten(cell.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec):
        return l2n.make_layer(layout.layer(*spec))

    nwell, diff, poly = layer(NWELL), layer(DIFF), layer(POLY)
    gates = (poly & diff).merged()
    sd = diff - poly
    tap, licon, li = layer(TAP), layer(LICON), layer(LI)

    # the top plate of the MIM is reached by via3 on capm, which lies over the metal3 bottom plate
    met3, via3, capm, met4 = layer(MET3), layer(VIA3), layer(CAPM), layer(MET4)
    via3_plate = via3 & capm
    via3_metal = via3 - capm
    for name, region in (("sd", sd), ("via3_plate", via3_plate), ("via3_metal", via3_metal)):
        l2n.register(region, name)

    for region in (sd, poly, tap, licon, li, capm, met4):
        l2n.connect(region)
    for region in (sd, poly, tap):
        l2n.connect(region, licon)
    l2n.connect(licon, li)
    below = li
    for cut, conductor in STACK:
        cut_region = layer(cut)
        conductor_region = met3 if conductor == MET3 else layer(conductor)
        l2n.connect(cut_region)
        l2n.connect(conductor_region)
        l2n.connect(below, cut_region)
        l2n.connect(cut_region, conductor_region)
        below = conductor_region
    l2n.connect(met3, via3_metal)
    l2n.connect(via3_metal, met4)
    l2n.connect(capm, via3_plate)
    l2n.connect(via3_plate, met4)
    for spec in LABELS:
        l2n.connect(li, l2n.make_text_layer(layout.layer(*spec)))
    l2n.extract_netlist()

    dbu = layout.dbu
    wells = nwell.merged()
    islands = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).merged()
    fingers = []
    for gate in gates.each():
        box = gate.bbox()
        if db.Region(gate).not_inside(wells).is_empty():
            kind = "pfet"
        elif db.Region(gate).overlapping(wells).is_empty():
            kind = "nfet"
        else:
            raise ValueError(f"gate at {box.center().to_dtype(dbu)} um lies partly in an n-well")

        # poly net inside the gate, diffusion nets just left and right of it
        middle = box.center()
        gate_net = l2n.probe_net(poly, db.DPoint(middle.x * dbu, middle.y * dbu))
        sides = []
        for x in (box.left - 1, box.right + 1):
            sides.append(l2n.probe_net(sd, db.DPoint(x * dbu, middle.y * dbu)))
        if gate_net is None or None in sides:
            raise ValueError(f"gate at {middle.to_dtype(dbu)} um has no poly or diffusion net on each side")

        # the diffusion island under this gate, from the diff shape that holds it
        island = islands.interacting(db.Region(gate)).bbox()
        fingers.append(Finger(kind, box.left * dbu, box.right * dbu, box.bottom * dbu, box.top * dbu,
                              gate_net.cluster_id, frozenset(net.cluster_id for net in sides),
                              island.left * dbu, island.right * dbu))
    return fingers


def segments_of(fingers):
    """Runs of fingers that share a row and lie less than SEGMENT_GAP_UM apart, left to right."""
    rows = {}
    for finger in fingers:
        rows.setdefault((finger.kind, finger.bottom, finger.top), []).append(finger)
    segments = []
    for key in sorted(rows, key=lambda key: (key[1], key[0])):
        row = sorted(rows[key], key=lambda finger: finger.left)
        current = [row[0]]
        for finger in row[1:]:
            if finger.island_left - current[-1].island_right > SEGMENT_GAP_UM:
                segments.append(current)
                current = []
            current.append(finger)
        segments.append(current)
    return segments


def blocks_of(segments):
    """Segments of one matched group: equal size and span, joined where they share a device."""
    parent = list(range(len(segments)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def shape(segment):
        first = segment[0]
        return (first.kind, round(first.top - first.bottom, 4), round(first.right - first.left, 4),
                round(segment[0].island_left, 4), round(segment[-1].island_right, 4))

    devices = [{finger.device for finger in segment if not finger.dummy} for segment in segments]
    for one in range(len(segments)):
        for other in range(one + 1, len(segments)):
            if shape(segments[one]) == shape(segments[other]) and devices[one] & devices[other]:
                parent[root(other)] = root(one)
    blocks = {}
    for index, segment in enumerate(segments):
        blocks.setdefault(root(index), []).extend(segment)
    return list(blocks.values())


def check(fingers):
    """Fault lines for row ends without dummies and for blocks whose device centroids differ."""
    faults = []
    segments = segments_of(fingers)
    for segment in segments:
        for end, finger in (("left", segment[0]), ("right", segment[-1])):
            if not finger.dummy:
                x, y = finger.centre
                faults.append(f"{finger.kind} row at y = {y:.3f} um: its {end} end at x = {x:.3f} um "
                              "is not a dummy")

    blocks = blocks_of(segments)
    owner = {}
    for number, block in enumerate(blocks):
        sums = {}
        for finger in block:
            if finger.dummy:
                continue
            if owner.setdefault(finger.device, number) != number:
                x, y = finger.centre
                faults.append(f"{finger.kind} finger at ({x:.3f}, {y:.3f}) um lies apart from the rest "
                              "of its device")
            x, y = finger.centre
            entry = sums.setdefault(finger.device, [0.0, 0.0, 0])
            entry[0] += x
            entry[1] += y
            entry[2] += 1
        centres = [(x / n, y / n, n) for x, y, n in sums.values()]
        if len(centres) < 2:
            continue
        reference = centres[0]
        worst = max(centres, key=lambda centre: abs(centre[0] - reference[0]) + abs(centre[1] - reference[1]))
        if max(abs(worst[0] - reference[0]), abs(worst[1] - reference[1])) > TOLERANCE_UM:
            faults.append(f"{block[0].kind} group around ({reference[0]:.3f}, {reference[1]:.3f}) um: a device of "
                          f"{worst[2]} fingers has its centroid at ({worst[0]:.3f}, {worst[1]:.3f}) um")
    return segments, blocks, faults


def main():
    parser = argparse.ArgumentParser(description="Check that each matched group is common-centroid and every "
                                                 "row ends in dummies.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    args = parser.parse_args()

    layout = read_layout(args.gds)
    cell = pick_cell(layout, args.cell)
    try:
        fingers = fingers_of(layout, cell)
        segments, blocks, faults = check(fingers) if fingers else ([], [], [])
    except Exception as error:
        fail(f"check could not run: {error}")

    if not fingers:
        fail(f"no transistor in {cell.name}, nothing was checked")
    for fault in faults:
        print(f"FAULT {fault}")
    if faults:
        fail(f"{len(faults)} faults in {len(blocks)} groups of {len(fingers)} fingers")
    matched = sum(1 for block in blocks if len({f.device for f in block if not f.dummy}) > 1)
    print(f"PASS {len(fingers)} fingers in {len(segments)} rows, {len(blocks)} groups, {matched} of them "
          "with more than one device, each common-centroid")


if __name__ == "__main__":
    main()
