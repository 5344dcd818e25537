# Latch-up and wide-metal spacing rules on drawn GDS

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# Layer, least width of a wide line, least run, space; then the 10 um tier
SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latch_up(layout, top):
    """N+ outside a well farther than 20 um from a substrate tie (LU.b)"""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(round(TIE_REACH / dbu))
    return nplus - reach


def wide_spacing(layout, top, layer, width, run, space):
    """Spaces under the limit beside lines wider than width, over runs longer than run"""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection,
                              None, round(run / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if not db.Region(pair.polygon(0)).interacting(wide).is_empty()]


def check(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"rules: {path}: cannot read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path}: {len(tops)} top cells, one expected")
    top = tops[0]
    dbu = layout.dbu
    count = 0

    # Check the tie reach
    far = latch_up(layout, top)
    for polygon in far.each():
        box = polygon.bbox()
        print(f"{path}: LU.b: N+ farther than {TIE_REACH:g} um from a substrate tie at "
              f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
        count += 1

    # Check the spaces beside wide lines
    for name, layer, width, run, space in SPACING:
        for pair in wide_spacing(layout, top, layer, width, run, space):
            box = pair.bbox()
            print(f"{path}: {name} space {pair.distance() * dbu:.3f} um beside a line wider than "
                  f"{width:g} um over a run above {run:g} um, at least {space:g} um needed at "
                  f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
            count += 1

    print(f"{path}: {top.name}: {count} violations")
    return count


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: rules.py FILE.gds ...")
    total = sum(check(path) for path in sys.argv[1:])
    print(f"rules: {total} violations in {len(sys.argv) - 1} layouts")
    sys.exit(1 if total else 0)
