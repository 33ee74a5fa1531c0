# Latch-up and wide-metal spacing checks

import sys
from pathlib import Path

import klayout.db as db

# Layers and values follow the kit's KLayout deck (layers_def.drc, sg13g2_tech_default.json).
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B = 20.0

# rule, layer, width above, run above, space (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

# Octagon corners, as the deck sizes its ties
OCTAGON = 1


def fail(message):
    sys.exit(f"rules.py: {message}")


def load(path, cell_name):
    if not Path(path).is_file():
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def latchup(layout, cell, region):
    dbu = layout.dbu
    activ = region(ACTIV)
    psd = region(PSD)
    if activ.is_empty() or psd.is_empty():
        fail(f"cell {cell.name} has no Activ or no pSD, LU.b cannot run")

    # Derive PWell as the deck does
    chip = db.Region(cell.bbox())
    digisub = region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = chip - region(PWELL_BLOCK) - region(NWELL) - digisub_gap

    # Form N+ areas and substrate ties
    nplus = ((activ - (psd + region(NSD_BLOCK))) & pwell).merged()
    ties = activ & psd & pwell
    print(f"LU.b: {nplus.count()} N+ areas, {ties.merged().count()} ties")

    # Flag every N+ area with any part beyond reach of a tie. The deck is looser
    # and passes an area once some part of it is in reach.
    reach = ties.sized(round(LU_B / dbu), OCTAGON)
    return nplus.interacting(nplus - reach).count()


def wide_spacing(layout, region):
    dbu = layout.dbu
    markers = {}
    for rule, layer, width, run, space in WIDE_SPACING:
        metal = region(layer)
        if metal.is_empty():
            continue

        # Keep the wide parts of the line
        core = metal - region(IND) if rule.startswith("TM2") else metal
        half = round(width / 2 / dbu)
        wide = core.sized(-half).sized(half)

        # Run must exceed the limit by one grid step. Shielding is off because a
        # line's own copy on the wide layer would hide a wide neighbour.
        pairs = metal.separation_check(
            wide, round(space / dbu), min_projection=round(run / dbu) + 1, shielded=False)
        print(f"{rule}: {pairs.count()} edge pairs")
        markers.setdefault(layer, db.Region()).insert(pairs.polygons(1))

    # Count each place once per layer
    return sum(found.merged().count() for found in markers.values())


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: python3 layout/rules.py GDS [CELL]")
    layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    print(f"checking {cell.name} in {argv[1]}")
    lu_b = latchup(layout, cell, region)
    spacing = wide_spacing(layout, region)
    print(f"lu_b_violations = {lu_b}")
    print(f"wide_spacing_violations = {spacing}")


if __name__ == "__main__":
    main(sys.argv)
