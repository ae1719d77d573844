import pathlib
import re

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "mirror_trim.tcl"
COUNTS = {"R": 14, "B": 50, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}


def read_map(text):
    """Rows of the group map in a layout script, top row first."""
    found = re.search(r"^set map \{([^}]*)\}", text, re.MULTILINE)
    if not found:
        raise ValueError("no group map in the script")
    rows = found.group(1).split()
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError("map rows are missing or of unequal length")
    if set("".join(rows)) - set(COUNTS) - {"D"}:
        raise ValueError("unknown group letter in the map")
    return rows


def check(rows):
    """Unit count of every group and its centroid within half a pitch of the centre."""
    centre_row = (len(rows) - 1) / 2
    centre_column = (len(rows[0]) - 1) / 2
    for group, count in COUNTS.items():
        places = [(r, c) for r, row in enumerate(rows) for c, unit in enumerate(row) if unit == group]
        assert len(places) == count, f"group {group} has {len(places)} units"
        row = sum(r for r, _ in places) / count
        column = sum(c for _, c in places) / count
        assert abs(row - centre_row) <= 0.5, f"group {group} centroid row {row}"
        assert abs(column - centre_column) <= 0.5, f"group {group} centroid column {column}"
    ring = rows[0] + rows[-1] + "".join(row[0] + row[-1] for row in rows)
    assert set(ring) == {"D"}, "dummy ring is broken"


def test_drawn_map_is_common_centroid():
    check(read_map(SCRIPT.read_text()))


def test_bit0_sits_at_the_centre():
    rows = read_map(SCRIPT.read_text())
    assert rows[len(rows) // 2][len(rows[0]) // 2] == "0"


def test_unit_swapped_off_centre_fails():
    rows = read_map(SCRIPT.read_text())
    middle, column = len(rows) // 2, len(rows[0]) // 2
    swapped = list(rows[middle])
    target = swapped.index("B")
    swapped[column], swapped[target] = swapped[target], swapped[column]
    rows[middle] = "".join(swapped)
    with pytest.raises(AssertionError):
        check(rows)


def test_missing_map_fails():
    text = re.sub(r"^set map \{[^}]*\}", "", SCRIPT.read_text(), flags=re.MULTILINE)
    with pytest.raises(ValueError):
        read_map(text)


@pytest.mark.parametrize("damage", [lambda t: t.replace("DRB4", "DRB", 1), lambda t: t.replace("DRB4", "DRBX", 1)])
def test_garbled_map_fails(damage):
    with pytest.raises(ValueError):
        read_map(damage(SCRIPT.read_text()))
