import argparse
from pathlib import Path

import klayout.db as db
from gds import fail, pick_cell, read_layout

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
PSDM = (94, 20)
TAP_LABEL = (65, 5)

# cut, conductor above it, label layer of that conductor
STACK = [
    ((66, 44), (67, 20), (67, 5)),
    ((67, 44), (68, 20), (68, 5)),
    ((68, 44), (69, 20), (69, 5)),
    ((69, 44), (70, 20), (70, 5)),
    ((70, 44), (71, 20), (71, 5)),
]

def openings(l2n, circuit, ptap):
    on_vss, elsewhere = db.Region(), db.Region()
    for net in circuit.each_net():
        target = on_vss if "vss" in net.name.split(",") else elsewhere
        for polygon in l2n.shapes_of_net(net, ptap, True).merged().each():
            for hole in range(polygon.holes()):
                target.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return on_vss, elsewhere


def check(layout, cell):
    layout.flatten(cell.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec):
        return l2n.make_layer(layout.layer(*spec))

    # gates and p-tap
    nwell = layer(NWELL)
    gates = ((layer(POLY) & layer(DIFF)) - nwell).merged()
    ptap = (layer(TAP) & layer(PSDM)) - nwell
    l2n.register(ptap, "ptap")

    # tap to met4
    below = ptap
    l2n.connect(ptap)
    l2n.connect(ptap, l2n.make_text_layer(layout.layer(*TAP_LABEL)))
    for cut, conductor, label in STACK:
        cut_region = layer(cut)
        conductor_region = layer(conductor)
        l2n.connect(below, cut_region)
        l2n.connect(cut_region, conductor_region)
        l2n.connect(conductor_region, l2n.make_text_layer(layout.layer(*label)))
        below = conductor_region
    l2n.extract_netlist()

    # the netlist holds no circuit when the cell has no conductor at all
    circuit = l2n.netlist().circuit_by_name(cell.name)
    on_vss, elsewhere = openings(l2n, circuit, ptap) if circuit else (db.Region(), db.Region())

    faults = []
    for gate in gates.not_inside(on_vss).each():
        centre = gate.bbox().center().to_dtype(layout.dbu)
        if db.Region(gate).inside(elsewhere).is_empty():
            reason = "not inside a closed p-tap ring"
        else:
            reason = "inside a closed p-tap ring that is not connected to vss"
        faults.append((centre.y, centre.x, reason))
    lines = [f"nfet at ({x:.3f}, {y:.3f}) um: {reason}" for y, x, reason in sorted(faults)]
    return gates.count(), on_vss.count(), lines


def main():
    parser = argparse.ArgumentParser(description="Check that every nfet lies inside a closed p-tap ring on vss.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    args = parser.parse_args()

    layout = read_layout(args.gds)
    cell = pick_cell(layout, args.cell)
    try:
        transistors, rings, faults = check(layout, cell)
    except Exception as error:
        fail(f"check could not run: {error}")

    if transistors == 0:
        fail(f"no nfet in {cell.name}, nothing was checked")
    for fault in faults:
        print(f"FAULT {fault}")
    if faults:
        fail(f"{len(faults)} of {transistors} transistors outside a p-tap ring on vss")
    print(f"PASS {transistors} transistors checked against {rings} closed p-tap rings on vss")


if __name__ == "__main__":
    main()
