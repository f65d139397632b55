# ============================================================================
# test_centroid.py    known layouts and bad input for centroid_check.py
# ============================================================================

import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "centroid_check.py"
sys.path.insert(0, str(SCRIPT.parent))
from centroid_check import GROUPS  # noqa: E402

ACTIV = (1, 0)
METAL1 = (8, 0)
UNIT = (0, 0, 1000, 400)
PITCH = 2000
ROW = 5000
TOP = "calibration_loop"

# Point transforms of the eight orientations, written out apart from KLayout
ORIENTATIONS = {
    db.Trans.R0:   lambda x, y: (x, y),
    db.Trans.R90:  lambda x, y: (-y, x),
    db.Trans.R180: lambda x, y: (-x, -y),
    db.Trans.R270: lambda x, y: (y, -x),
    db.Trans.M0:   lambda x, y: (x, -y),
    db.Trans.M45:  lambda x, y: (y, x),
    db.Trans.M90:  lambda x, y: (-x, y),
    db.Trans.M135: lambda x, y: (-y, -x),
}


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.activ = self.layout.layer(*ACTIV)
        self.metal1 = self.layout.layer(*METAL1)

    def cell(self, name, activ=True, strap=0):
        cell = self.layout.cell(name)
        if cell is not None:
            return cell
        cell = self.layout.create_cell(name)
        if activ:
            cell.shapes(self.activ).insert(db.Box(*UNIT))
        # straps differ from unit to unit and must not move the centroid
        cell.shapes(self.metal1).insert(db.Box(-200 - strap, 0, 1200, 3000 + 7 * strap))
        return cell

    def place(self, name, x, y, orientation=db.Trans.R0, parent=None, activ=True):
        cell = self.cell(name, activ=activ, strap=sum(map(ord, name)) % 500)
        (parent or self.top).insert(db.CellInstArray(cell.cell_index(),
                                                     db.Trans(orientation, x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def abba(builder, groups=GROUPS, shifts=None, skip=(), dummy_shift=(0, 0), parent=None):
    """Rows of members in order and reversed, one row per group, dummies at the ends."""
    shifts = shifts or {}
    for row, (group, members) in enumerate(groups.items()):
        y = row * ROW
        order = [member for member in members if member not in skip]
        sequence = order + order[::-1]
        seen = {}
        for position, member in enumerate(sequence):
            k = seen.setdefault(member, 0)
            seen[member] += 1
            name = f"match_{group}_{member}_{k}"
            dx, dy = shifts.get(name, (0, 0))
            builder.place(name, (position + 1) * PITCH + dx, y + dy, parent=parent)
        builder.place(f"dummy_{group}_0", 0 + dummy_shift[0], y + dummy_shift[1], parent=parent)
        builder.place(f"dummy_{group}_1", (len(sequence) + 1) * PITCH, y, parent=parent)
    return builder


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, check=False, timeout=120)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def expected_error(members):
    """Group error from unit centres given by member."""
    centroids = [(sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                 for points in members.values()]
    centre = (sum(x for x, _ in centroids) / len(centroids),
              sum(y for _, y in centroids) / len(centroids))
    return max(math.dist(centroid, centre) for centroid in centroids)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_common_centroid_passes(tmp_path):
    result = run(abba(Builder()).write(tmp_path / "calibration_loop.gds"))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == [f"centroid_error_nm_{group}" for group in GROUPS] + ["centroid_error_nm"]
    assert all(value == 0.0 for value in values.values())


@pytest.mark.parametrize("unit, shift, error, passes", [
    ("match_pair_m1_0", (50, 0), 12.5, False),
    ("match_pair_m1_0", (20, 0), 5.0, True),
    ("match_pair_m1_0", (24, 0), 6.0, False),
    ("match_amplifier_mq_1", (0, -50), 12.5, False),
    ("match_varactor2_kn2_0", (30, 40), 12.5, False),
    ("match_detector_mip_0", (50, 0), 18.75, False),
])
def test_shifted_unit(tmp_path, unit, shift, error, passes):
    result = run(abba(Builder(), shifts={unit: shift}).write(tmp_path / "shifted.gds"))
    group = unit.split("_")[1]
    values = figures(result)
    assert values[f"centroid_error_nm_{group}"] == pytest.approx(error, abs=1e-3)
    assert values["centroid_error_nm"] == pytest.approx(error, abs=1e-3)
    assert (result.returncode == 0) == passes
    if not passes:
        assert group in result.stderr


@pytest.mark.parametrize("shift", [(50, 0), (0, 3000), (-1234, 777)])
def test_dummy_shift_ignored(tmp_path, shift):
    result = run(abba(Builder(), dummy_shift=shift).write(tmp_path / "dummy.gds"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["centroid_error_nm"] == 0.0


def test_rotated_units(tmp_path):
    # units of the pair in eight orientations, each moved so that its Activ box
    # centre lands on the ABBA slot
    centre = ((UNIT[0] + UNIT[2]) / 2, (UNIT[1] + UNIT[3]) / 2)
    others = {group: members for group, members in GROUPS.items() if group != "pair"}
    slots = [("m1", 0), ("m2", 0), ("m2", 1), ("m1", 1)] * 2
    orientations = list(ORIENTATIONS)

    def build(correct):
        builder = abba(Builder(), groups=others)
        units = {}
        for position, ((member, k), orientation) in enumerate(zip(slots, orientations)):
            target = (position * PITCH, -ROW)
            turned = ORIENTATIONS[orientation](*centre) if correct else centre
            x, y = int(target[0] - turned[0]), int(target[1] - turned[1])
            builder.place(f"match_pair_{member}_{k}", x, y, orientation)
            landed = ORIENTATIONS[orientation](*centre)
            units.setdefault(member, []).append((x + landed[0], y + landed[1]))
        return builder, units

    builder, units = build(correct=True)
    assert expected_error(units) == 0.0
    result = run(builder.write(tmp_path / "rotated.gds"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["centroid_error_nm_pair"] == 0.0

    # the same origins with no account of the orientation
    builder, units = build(correct=False)
    error = expected_error(units)
    assert error > 5.0
    result = run(builder.write(tmp_path / "origins.gds"))
    assert result.returncode != 0
    assert figures(result)["centroid_error_nm_pair"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("orientation", list(ORIENTATIONS))
def test_rows_in_a_turned_subcell(tmp_path, orientation):
    builder = Builder()
    rows = builder.layout.create_cell("rows")
    abba(builder, shifts={"match_pair_m2_1": (0, 40)}, parent=rows)
    builder.top.insert(db.CellInstArray(rows.cell_index(), db.Trans(orientation, 31415, -2718)))
    values = figures(run(builder.write(tmp_path / "turned.gds")))
    assert values["centroid_error_nm_pair"] == pytest.approx(10.0, abs=1e-3)
    assert values["centroid_error_nm_detector"] == 0.0


@pytest.mark.parametrize("orientation, origin, error", [
    (db.Trans.M90, 7000, 0.0),     # A B | B A
    (db.Trans.R0, 5000, 1000.0),   # A B | A B
])
def test_halves_in_a_subcell(tmp_path, orientation, origin, error):
    others = {group: members for group, members in GROUPS.items() if group != "pair"}
    builder = abba(Builder(), groups=others)
    half = builder.layout.create_cell("half")
    builder.place("match_pair_m1_0", 0, 0, parent=half)
    builder.place("match_pair_m2_0", PITCH, 0, parent=half)
    builder.top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Vector(0, -ROW))))
    builder.top.insert(db.CellInstArray(half.cell_index(), db.Trans(orientation, origin, -ROW)))
    result = run(builder.write(tmp_path / "halves.gds"))
    assert figures(result)["centroid_error_nm_pair"] == pytest.approx(error, abs=1e-3)
    assert (result.returncode == 0) == (error == 0.0)


def test_array_instances(tmp_path):
    builder = abba(Builder(), groups={group: members for group, members in GROUPS.items()
                                      if group != "amplifier"})
    # ma at 0 and 6000, mq at 2000 and 4000, each unit cell placed twice
    ma = builder.cell("match_amplifier_ma_0")
    mq = builder.cell("match_amplifier_mq_0")
    builder.top.insert(db.CellInstArray(ma.cell_index(), db.Trans(db.Vector(0, -ROW)),
                                        db.Vector(6000, 0), db.Vector(0, 0), 2, 1))
    builder.top.insert(db.CellInstArray(mq.cell_index(), db.Trans(db.Vector(2000, -ROW)),
                                        db.Vector(2000, 0), db.Vector(0, 0), 2, 1))
    result = run(builder.write(tmp_path / "array.gds"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["centroid_error_nm_amplifier"] == 0.0

    # a third mq unit moves mq by 1000 nm and the group centre by half that
    builder.top.insert(db.CellInstArray(mq.cell_index(), db.Trans(db.Vector(6000, -ROW))))
    result = run(builder.write(tmp_path / "array_extra.gds"))
    assert result.returncode != 0
    assert figures(result)["centroid_error_nm_amplifier"] == pytest.approx(500.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Missing groups, members and units
# ----------------------------------------------------------------------------

def assert_fails_without_figure(result, group):
    assert result.returncode != 0
    values = figures(result)
    assert "centroid_error_nm" not in values
    assert f"centroid_error_nm_{group}" not in values
    assert group in result.stderr


@pytest.mark.parametrize("group", list(GROUPS))
def test_missing_group_fails(tmp_path, group):
    others = {name: members for name, members in GROUPS.items() if name != group}
    result = run(abba(Builder(), groups=others).write(tmp_path / "missing.gds"))
    assert_fails_without_figure(result, group)


@pytest.mark.parametrize("member", ["m2", "kp1", "mqn", "ma"])
def test_missing_member_fails(tmp_path, member):
    group = next(name for name, members in GROUPS.items() if member in members)
    result = run(abba(Builder(), skip=(member,)).write(tmp_path / "missing.gds"))
    assert_fails_without_figure(result, group)
    assert member in result.stderr


def test_unplaced_wrapper_fails(tmp_path):
    # the wrapper cell is drawn but never placed, so it is a second top cell
    builder = abba(Builder(), skip=("mip",))
    builder.cell("match_detector_mip_0")
    result = run(builder.write(tmp_path / "calibration_loop.gds"))
    assert_fails_without_figure(result, "detector")
    assert "mip" in result.stderr


def test_unit_without_activ_fails(tmp_path):
    builder = Builder()
    builder.place("match_pair_m1_0", 0, 0, activ=False)
    result = run(abba(builder).write(tmp_path / "calibration_loop.gds"))
    assert result.returncode != 0
    assert "centroid_error_nm" not in figures(result)
    assert "match_pair_m1_0" in result.stderr and "Activ" in result.stderr


@pytest.mark.parametrize("name", ["match_pair_m3_0", "match_mirror_m1_0", "match_pair_M1_0",
                                  "match_pair_m1"])
def test_unexpected_wrapper_fails(tmp_path, name):
    builder = abba(Builder())
    builder.place(name, 0, -ROW)
    result = run(builder.write(tmp_path / "calibration_loop.gds"))
    assert result.returncode != 0
    assert "centroid_error_nm" not in figures(result)
    assert name in result.stderr


def test_several_top_cells_fail(tmp_path):
    builder = abba(Builder())
    builder.layout.create_cell("spare").shapes(builder.activ).insert(db.Box(*UNIT))
    result = run(builder.write(tmp_path / "other_name.gds"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "top cell" in result.stderr


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.gds" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_unreadable_file_fails(tmp_path, content):
    path = tmp_path / "damaged.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "damaged.gds" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = abba(Builder()).write(tmp_path / "calibration_loop.gds")
    path.write_bytes(path.read_bytes()[:-200])
    result = run(path)
    assert result.returncode != 0
    assert "centroid_error_nm" not in figures(result)


def test_groups_import_without_klayout():
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from centroid_check import GROUPS; "
            "print(len(GROUPS), 'klayout' in sys.modules)")
    result = subprocess.run([sys.executable, "-c", code, str(SCRIPT.parent)],
                            capture_output=True, text=True, check=True)
    assert result.stdout.split() == [str(len(GROUPS)), "False"]
