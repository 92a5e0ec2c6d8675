"""Implant enclosure check"""

import sys

import klayout.db as db

# Layers of the kit's GDS map (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
IMPLANTS = {"nsd.5a": ("nsdm", (93, 44)), "psd.5a": ("psdm", (94, 20))}

# Enclosure of diffusion and tap by either implant, in um
ENCLOSURE = 0.125


def flat_region(layout, cell, layer):
    """Merge one layer of the cell and everything below it."""
    index = layout.layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def enclosure_misses(layout, cell, implant, other):
    """List the edges of active area that an implant encloses by less than the rule.

    An edge where the active area butts onto active area of the other implant needs no
    enclosure, as the kit's rules allow at a butted junction.
    """
    active = flat_region(layout, cell, DIFF) + flat_region(layout, cell, TAP)
    active.merge()
    inside = active & implant
    butted = inside.edges() & (active & other).edges()
    distance = round(ENCLOSURE / layout.dbu)
    misses = implant.enclosing_check(inside, distance, False, db.Metrics.Euclidian)
    return [pair for pair in misses.each() if (db.Edges(pair.second) - butted).count() > 0]


def main():
    gds_path = sys.argv[1]
    print(f"check_implants: reading {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    cell = layout.top_cell()
    regions = {name: flat_region(layout, cell, layer) for name, layer in IMPLANTS.values()}

    # Refuse a layout with nothing to check
    # A wrong file or a layer map that has moved would otherwise pass with no misses.
    active = flat_region(layout, cell, DIFF) + flat_region(layout, cell, TAP)
    empty = [name for name, region in [("diffusion and tap", active), *regions.items()] if region.is_empty()]
    if empty:
        print(f"check_implants: {cell.name} has no {', no '.join(empty)}, so nothing was checked")
        print("check_implants: FAIL")
        sys.exit(1)

    # Check each implant against the active area that it covers
    failed = False
    for rule, (name, _) in IMPLANTS.items():
        other = regions["psdm" if name == "nsdm" else "nsdm"]
        misses = enclosure_misses(layout, cell, regions[name], other)
        print(f"check_implants: {cell.name} {rule}, enclosure of diffusion and tap by {name} "
              f"of at least {ENCLOSURE} um, misses: {len(misses)}")
        centres = sorted((pair.second.bbox().center() for pair in misses), key=lambda point: (point.y, point.x))
        for centre in centres:
            print(f"check_implants:   at ({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g})")
        failed = failed or bool(misses)

    if failed:
        print("check_implants: FAIL")
        sys.exit(1)
    print("check_implants: pass")


if __name__ == "__main__":
    main()
