import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
PSDM = (94, 20)

# cut and conductor pairs from the tap up to met4, sizes in nm
STACK = [
    ((66, 44), 170, (67, 20)),
    ((67, 44), 170, (68, 20)),
    ((68, 44), 150, (69, 20)),
    ((69, 44), 200, (70, 20)),
    ((70, 44), 200, (71, 20)),
]
MET4_LABEL = (71, 5)
LI = (67, 20)

RING = 20000
WIDTH = 1000
INSIDE = (9000, 9500)
OUTSIDE = (30000, 9500)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guard_ring_case")
    nfet = layout.create_cell("nfet")
    nfet.shapes(layout.layer(*DIFF)).insert(db.Box(0, 0, 2000, 1000))
    nfet.shapes(layout.layer(*POLY)).insert(db.Box(750, -200, 1250, 1200))
    return layout, top, nfet


def place(top, nfet, origin):
    top.insert(db.CellInstArray(nfet.cell_index(), db.Trans(*origin)))


def draw_ring(layout, top, gap=False, via3=True, label=MET4_LABEL):
    sides = [
        db.Box(0, 0, RING, WIDTH),
        db.Box(0, RING - WIDTH, RING, RING),
        db.Box(0, 0, WIDTH, RING),
        db.Box(RING - WIDTH, 0, RING, RING),
    ]
    # a 2 um gap in the top side
    if gap:
        sides[1:2] = [db.Box(0, RING - WIDTH, 9000, RING), db.Box(11000, RING - WIDTH, RING, RING)]
    for side in sides:
        top.shapes(layout.layer(*TAP)).insert(side)
        top.shapes(layout.layer(*PSDM)).insert(side.enlarged(125, 125))

    # vss stack on the lower left corner
    corner = db.Box(0, 0, WIDTH, WIDTH)
    for cut, size, conductor in STACK:
        # without via3 the vss label on met4 is cut off from the ring
        if cut == (70, 44) and not via3:
            continue
        top.shapes(layout.layer(*cut)).insert(db.Box(-size // 2, -size // 2, size // 2, size // 2).moved(500, 500))
        top.shapes(layout.layer(*conductor)).insert(corner)
    top.shapes(layout.layer(*label)).insert(db.Text("vss", 500, 500))


def closed_vss(layout, top, nfet):
    draw_ring(layout, top)
    place(top, nfet, INSIDE)


def vss_on_li(layout, top, nfet):
    draw_ring(layout, top, label=LI)
    place(top, nfet, INSIDE)


def gap(layout, top, nfet):
    draw_ring(layout, top, gap=True)
    place(top, nfet, INSIDE)


def no_ring(layout, top, nfet):
    place(top, nfet, INSIDE)


def floating(layout, top, nfet):
    draw_ring(layout, top, via3=False)
    place(top, nfet, INSIDE)


def inside_first(layout, top, nfet):
    draw_ring(layout, top)
    place(top, nfet, INSIDE)
    place(top, nfet, OUTSIDE)


def outside_first(layout, top, nfet):
    draw_ring(layout, top)
    place(top, nfet, OUTSIDE)
    place(top, nfet, INSIDE)


def no_nfet(layout, top, nfet):
    draw_ring(layout, top)


CASES = [closed_vss, vss_on_li, gap, no_ring, floating, inside_first, outside_first, no_nfet]


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        layout, top, nfet = new_layout()
        case(layout, top, nfet)
        if nfet.is_top():
            layout.delete_cell(nfet.cell_index())
        layout.write(str(folder / f"{case.__name__}.gds"))

    # garbled inputs
    whole = (folder / "closed_vss.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    (folder / "not_gds.gds").write_text("guard ring\n")


if __name__ == "__main__":
    main()
