#!/usr/bin/env python3
# ============================================================================
# centroid_check.py    common-centroid error of the matched groups
# ============================================================================
"""Common-centroid error of the matched groups in a layout.

Every unit of a matched device is placed as an instance of a wrapper cell
``match_<group>_<member>_<k>``, and every dummy as ``dummy_<group>_<k>``. The
centroid of a member is the mean centre of the Activ (1/0) bounding boxes of
its placed units, taken with their full transformations into the top cell.
The error of a group is the largest distance from a member's centroid to the
mean of the member centroids. It must not exceed the 5 nm manufacturing grid.
"""

import argparse
import math
import pathlib
import re
import sys

# ----------------------------------------------------------------------------
# Matched groups of calibration_loop
# ----------------------------------------------------------------------------

GROUPS = {
    "pair":      ("m1", "m2"),                  # integrator transconductor XM1, XM2
    "varactor0": ("kp0", "kn0"),                # integrator varactor pairs
    "varactor1": ("kp1", "kn1"),
    "varactor2": ("kp2", "kn2"),
    "detector":  ("mip", "min", "mqp", "mqn"),  # I and Q detectors together
    "amplifier": ("ma", "mq"),                  # error amplifier input pair
}

GRID_NM   = 5.0
ACTIV     = (1, 0)
MATCH_RE  = re.compile(r"match_([a-z0-9]+)_([a-z0-9]+)_([0-9]+)")
DUMMY_RE  = re.compile(r"dummy_([a-z0-9]+)_([0-9]+)")

# Compares are made with this margin, because the means are sums of floats.
TOLERANCE_NM = 1e-6

# klayout.db is imported inside the functions that read the layout, so that
# GROUPS can be imported by scripts that run under another Python.


class LayoutError(ValueError):
    """The layout is missing, unreadable or does not hold the expected units."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path):
    import klayout.db as db

    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    return layout


def top_cell(layout, path):
    # Unplaced wrapper or library cells are top cells too, so the cell named
    # after the file is taken when there are several.
    tops = list(layout.top_cells())
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == pathlib.Path(path).stem]
    if len(named) == 1:
        return named[0]
    names = ", ".join(sorted(cell.name for cell in tops)) or "none"
    raise LayoutError(f"{path}: no single top cell (top cells: {names})")


def unit_centres(layout, top):
    """Centres of the placed units in nm, by group and member."""
    import klayout.db as db

    activ = layout.find_layer(*ACTIV)
    wrappers = [cell.cell_index() for cell in layout.each_cell()
                if cell.name.startswith(("match_", "dummy_"))]
    scale = layout.dbu * 1000.0

    centres = {}
    problems = []
    units = db.RecursiveInstanceIterator(layout, top)
    units.unselect_cells(wrappers)
    for unit in units.each():
        name = unit.inst_cell().name
        if DUMMY_RE.fullmatch(name):
            continue
        if not name.startswith("match_"):
            continue
        found = MATCH_RE.fullmatch(name)
        if not found:
            problems.append(f"cell {name} does not follow match_<group>_<member>_<k>")
            continue
        group, member, _ = found.groups()
        if member not in GROUPS.get(group, ()):
            problems.append(f"cell {name} is not a member of the expected groups")
            continue

        box = unit.inst_cell().bbox(activ) if activ is not None else db.Box()
        if box.empty():
            problems.append(f"cell {name} has no shape on Activ {ACTIV[0]}/{ACTIV[1]}")
            continue
        placed = (unit.trans() * unit.inst_trans()) * box
        centre = ((placed.left + placed.right) / 2 * scale,
                  (placed.bottom + placed.top) / 2 * scale)
        centres.setdefault(group, {}).setdefault(member, []).append(centre)
    return centres, sorted(set(problems))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def mean(points):
    return (sum(x for x, _ in points) / len(points),
            sum(y for _, y in points) / len(points))


def group_error(members):
    """Largest distance in nm from a member centroid to the group centroid."""
    centroids = [mean(points) for points in members.values()]
    centre = mean(centroids)
    return max(math.dist(centroid, centre) for centroid in centroids)


def check(path):
    """Errors of the complete groups and the problems found, by group order."""
    layout = read_layout(path)
    top = top_cell(layout, path)
    centres, problems = unit_centres(layout, top)

    errors = {}
    for group, members in GROUPS.items():
        placed = centres.get(group, {})
        if not placed:
            problems.append(f"group {group} has no placed unit")
            continue
        missing = [member for member in members if member not in placed]
        if missing:
            problems.append(f"group {group}: no placed unit of {', '.join(missing)}")
            continue
        errors[group] = group_error(placed)
    return errors, problems


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout to check (GDS or OASIS)")
    arguments = parser.parse_args(argv)

    try:
        errors, problems = check(arguments.gds)
    except LayoutError as error:
        print(f"centroid_check: {error}", file=sys.stderr)
        return 2

    for group, error in errors.items():
        print(f"centroid_error_nm_{group} = {error:.3f}")
    if problems:
        for problem in problems:
            print(f"centroid_check: {problem}", file=sys.stderr)
        return 2

    worst = max(errors, key=errors.get)
    print(f"centroid_error_nm = {errors[worst]:.3f}")
    if errors[worst] > GRID_NM + TOLERANCE_NM:
        print(f"centroid_check: group {worst} is off by {errors[worst]:.3f} nm, "
              f"more than the {GRID_NM:g} nm grid", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
