"""Our own measure of two IHP rules on a drawn block: substrate ties near N+ (LU.b) and space beside wide lines."""

import argparse
import sys

import pya

TIE_REACH = 20.0   # um, LU.b

# layer: steps of (wider than, least space, over a run above), um
WIDE = {
    "Metal1": ((8, 0), [(0.30, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}


def region(layout, cell, spec):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def wider_than(metal, width, dbu):
    half = int(round(width / 2 / dbu)) + 1
    return metal.sized(-half).sized(half) & metal


def far_from_ties(layout, cell):
    """N+ active outside every well that lies further than TIE_REACH from a substrate tie, in um2."""
    activ, psd, nwell = (region(layout, cell, spec) for spec in ((1, 0), (14, 0), (31, 0)))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return nplus.area() * layout.dbu ** 2
    far = nplus - ties.sized(int(round(TIE_REACH / layout.dbu)))
    return far.area() * layout.dbu ** 2


def wide_space_violations(layout, cell):
    """Gaps next to a wide part that are narrower than its rule over a long enough run, by layer."""
    dbu = layout.dbu
    found = {}
    for name, (spec, steps) in WIDE.items():
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        count = 0
        for width, space, run in steps:
            wide = wider_than(metal, width, dbu)
            if wide.is_empty():
                continue
            pairs = metal.space_check(int(round(space / dbu)), False, pya.Metrics.Projection, None,
                                      int(round(run / dbu)))
            count += pairs.polygons().interacting(wide).count()
        found[name] = count
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, the only one if not given")
    arguments = parser.parse_args()
    layout = pya.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"{arguments.gds}: no cell {arguments.cell}")

    far = far_from_ties(layout, cell)
    violations = wide_space_violations(layout, cell)
    print(f"lu_b_uncovered_um2 = {far:.3f}")
    for name, count in violations.items():
        print(f"wide_space_{name.lower()} = {count}")
    if far > 0 or any(violations.values()):
        sys.exit(f"{arguments.gds}: LU.b or wide-line spacing violated")


if __name__ == "__main__":
    main()
