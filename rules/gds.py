import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"FAIL {message}")
    sys.exit(1)


def read_layout(path):
    if not path.is_file():
        fail(f"{path}: no such file")

    # KLayout guesses the format from the content, so a GDS is told apart by its HEADER record
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        fail(f"{path}: unreadable GDS: {error}")
    return layout


def pick_cell(layout, name):
    if name:
        if not layout.has_cell(name):
            fail(f"no cell {name}")
        return layout.cell(name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        fail(f"{len(tops)} top cells, name one with --cell")
    return layout.cell(tops[0])
