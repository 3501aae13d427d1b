# ============================================================================
# kit_rules.py    Latch-up and wide-metal spacing of a drawn layout
# ============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers and rule values
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

LU_B_REACH = 20.0

# The reach disc is an inscribed polygon, so it falls short by up to 0.03 % and
# errs toward failing
DISC_SIDES = 128

# width above, run above, space (um)
THIN_WIDE  = (0.39, 1.0, 0.24)
VERY_WIDE  = (10.0, 10.0, 0.6)

METALS = {
    "Metal1":    ((8, 0),   [(0.3, 1.0, 0.22), VERY_WIDE]),
    "Metal2":    ((10, 0),  [THIN_WIDE, VERY_WIDE]),
    "Metal3":    ((30, 0),  [THIN_WIDE, VERY_WIDE]),
    "Metal4":    ((50, 0),  [THIN_WIDE, VERY_WIDE]),
    "Metal5":    ((67, 0),  [THIN_WIDE, VERY_WIDE]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable layout ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b, distance from N+ in PWell to a pSD-PWell tie
# ----------------------------------------------------------------------------

def disc(radius):
    angles = (2 * math.pi * k / DISC_SIDES for k in range(DISC_SIDES))
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                       for a in angles])


def uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(disc(reach))


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ (1/0) in the layout")

    # PWell and the N+ and tie areas in it
    chip = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
             - (digisub - digisub.sized(-1)))
    psd = shapes(layout, cell, PSD)
    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # Every part of an N+ area must be in reach. The kit deck is looser and passes an
    # area when any part of it is in reach.
    reach = round(LU_B_REACH / layout.dbu)
    beyond = nplus.interacting(uncovered(nplus, ties, reach)).count()

    # Largest distance by bisection
    box = chip.bbox()
    low, high = 0, box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, beyond


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_spacing(layout, cell):
    results = {}
    for name, (layer, tiers) in METALS.items():
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue

        # The kit leaves IND regions out of the TopMetal2 wide lines (TM2.bR)
        base = metal - shapes(layout, cell, IND) if name == "TopMetal2" else metal

        window = round(2 * max(space for _, _, space in tiers) / layout.dbu)
        markers = db.Region()
        smallest = None
        for width, run, space in tiers:
            half = round(width / 2 / layout.dbu)
            wide = base.sized(-half).sized(half)

            # Shielding is off because each wide line lies on its own metal, whose edges
            # would otherwise hide every gap
            pairs = metal.separation_check(wide, window, shielded=False,
                                           min_projection=round(run / layout.dbu) + 1)
            for pair in pairs.each():
                distance = pair.distance()
                if smallest is None or distance < smallest:
                    smallest = distance
                if distance < round(space / layout.dbu):
                    markers.insert(pair.polygon(0))

        # Both lines of a wide pair report the same gap, so count merged markers
        found = smallest * layout.dbu if smallest is not None else None
        results[name] = (markers.merged().count(), found)

    if not results:
        raise CheckError("no Metal1 to Metal5 or TopMetal2 in the layout")
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def run_latchup(layout, cell):
    try:
        distance, beyond = latchup(layout, cell)
    except CheckError as error:
        print(f"LU.b: cannot run, {error}")
        return False

    if distance is None:
        print("LU.b: no N+ area outside a well")
        return True
    print(f"LU.b: largest N+ to substrate tie distance {distance:.3f} um, "
          f"{beyond} N+ areas beyond {LU_B_REACH:g} um")
    return beyond == 0


def run_spacing(layout, cell):
    try:
        results = wide_spacing(layout, cell)
    except CheckError as error:
        print(f"wide spacing: cannot run, {error}")
        return False

    entries = []
    for name, (violations, smallest) in results.items():
        figure = f"{smallest:.3f} um" if smallest is not None else "none"
        entries.append(f"{name} {violations} violations, min {figure}")
    print("wide spacing: " + "; ".join(entries))
    return all(violations == 0 for violations, _ in results.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except CheckError as error:
        print(f"kit_rules: {error}")
        print("kit_rules: FAIL")
        return 1

    passed = run_latchup(layout, cell)
    passed = run_spacing(layout, cell) and passed
    print("kit_rules: PASS" if passed else "kit_rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
