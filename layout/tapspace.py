# ======================================================================
# tapspace.py               latch-up tap pitch check for KISMA cells
# ======================================================================

import argparse
import math
import os
import sys

import klayout.db as db

SITE = 0.46
LIMIT = 15.0    # LU.2 and LU.3

DIFF   = (65, 20)
TAP    = (65, 44)
LICON  = (66, 44)
NWELL  = (64, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)

# A diffusion of one type is guarded by a tap contact of the other type
GUARD = {"n": "p", "p": "n"}


class CheckError(Exception):
    pass


# ------------------------------------------------------------ reading
def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
        top = layout.top_cell()
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({error})")
    if top is None:
        raise CheckError(f"{path}: GDS holds no cell")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return top.name, layout.dbu, region


def intervals(region, dbu):
    return sorted((box.bottom * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in region.each()))


def tap_contacts(path):
    _, dbu, region = load(path)
    licon = region(LICON) & region(TAP)
    contacts = {"n": licon & region(NSDM), "p": licon & region(PSDM)}
    spans = {kind: intervals(shapes, dbu) for kind, shapes in contacts.items()}
    widths = {kind: [polygon.bbox().width() * dbu for polygon in shapes.each()]
              for kind, shapes in contacts.items()}
    return spans, widths


def diffusions(path):
    name, dbu, region = load(path)
    diff, nwell = region(DIFF), region(NWELL)
    found = {"n": (diff & region(NSDM)) - nwell,
             "p": diff & region(PSDM) & nwell}
    stray = diff - found["n"] - found["p"]
    if not stray.is_empty():
        box = stray.bbox()
        raise CheckError(f"{path}: diffusion at ({box.left * dbu:.3f}, "
                         f"{box.bottom * dbu:.3f}) is neither n-type outside "
                         f"the n-well nor p-type inside it")
    return name, {kind: intervals(shapes, dbu) for kind, shapes in found.items()}


# ------------------------------------------------------------ distances
def gap(y, span):
    return max(0.0, span[0] - y, y - span[1])


def vertical_reach(diffs, contacts):
    # The distance to the nearest contact peaks at a diffusion edge or
    # halfway between two neighbouring contacts, so only those are tried.
    middles = [(low[1] + high[0]) / 2 for low, high in zip(contacts, contacts[1:])]
    worst = 0.0
    for bottom, top in diffs:
        points = [bottom, top] + [y for y in middles if bottom <= y <= top]
        worst = max(worst, max(min(gap(y, span) for span in contacts)
                               for y in points))
    return worst


def reach(pitch, width, dy):
    return math.hypot(max(0.0, pitch / 2 - width / 2), dy)


# ------------------------------------------------------------ report
def check(args):
    spans, widths = tap_contacts(args.tap)
    cells = [diffusions(path) for path in args.cells]

    rows, worst = [], None
    needed = set()
    for name, found in cells:
        row = {}
        for kind, diffs in found.items():
            if not diffs:
                continue
            guard = GUARD[kind]
            needed.add(guard)
            if not spans[guard]:
                raise CheckError(f"{args.tap}: no {guard}-tap contact, "
                                 f"but {name} has {kind}-diffusion")
            row[kind] = vertical_reach(diffs, spans[guard])
            if worst is None or row[kind] > worst[0]:
                worst = (row[kind], name, kind)
        rows.append((name, row))
    if worst is None:
        raise CheckError("no cell has any diffusion")

    dy, worst_cell, worst_kind = worst
    width = min(w for kind in needed for w in widths[kind])
    if dy >= LIMIT:
        raise CheckError(f"dy {dy:.3f} um of {worst_cell} reaches the "
                         f"{LIMIT:g} um limit before any tap pitch")
    largest = 2 * (math.sqrt(LIMIT ** 2 - dy ** 2) + width / 2)
    largest_sites = math.floor(largest / SITE + 1e-9)
    sites = math.floor(round(2 * args.distance * 1000) / round(SITE * 1000))
    pitch = sites * SITE
    distance = reach(pitch, width, dy)

    print(f"{'cell':<24}{'dy_n_um':>10}{'dy_p_um':>10}")
    for name, row in rows:
        values = "".join(f"{row[k]:>10.3f}" if k in row else f"{'-':>10}"
                         for k in ("n", "p"))
        note = "   no diffusion" if not row else ""
        print(f"{name:<24}{values}{note}")
    print()
    print(f"{'worst dy':<16}{dy:>8.3f} um   {worst_cell} "
          f"{worst_kind}-diffusion to {GUARD[worst_kind]}-tap")
    print(f"{'contact width':<16}{width:>8.3f} um")
    print(f"{'largest pitch':<16}{largest_sites * SITE:>8.3f} um   "
          f"{largest_sites} sites (unrounded {largest:.3f} um)")
    print(f"{'pitch':<16}{pitch:>8.3f} um   {sites} sites "
          f"(-distance {args.distance:g})")
    print(f"{'distance':<16}{distance:>8.4f} um")
    print(f"{'margin':<16}{LIMIT - distance:>8.4f} um   "
          f"limit {LIMIT:g} um")

    if distance > LIMIT:
        raise CheckError(f"distance {distance:.4f} um at pitch {pitch:.3f} um "
                         f"exceeds the {LIMIT:g} um limit")


def main():
    parser = argparse.ArgumentParser(
        description="Check the tap pitch against latch-up rules LU.2 and LU.3.")
    parser.add_argument("--tap", required=True, help="tap cell GDS")
    parser.add_argument("--distance", type=float, required=True,
                        help="tapcell -distance value (um)")
    parser.add_argument("cells", nargs="+", metavar="CELL.gds")
    args = parser.parse_args()

    try:
        check(args)
    except CheckError as error:
        print(f"tapspace.py: FAIL: {error}", file=sys.stderr)
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
