"""Common-centroid pattern of the mirror units."""

import pytest

from achene_loop import designpoint, pattern
from achene_loop.spec import DesignError


def test_centroid_of_mirror_units_is_the_sense_unit():
    rows = pattern.common_centroid(19, 5, 1)
    print("\n".join(rows))
    assert pattern.centroid_offset(rows) == (0.0, 0.0)
    assert pattern.check(rows, 19) == (0.0, 0.0)
    assert "".join(rows).count("0") == 1 and "".join(rows).count("1") == 19
    # Hand count: 7 x 7 positions less 20 units leaves 29 dummies, 24 of them in the ring
    assert "".join(rows).count("D") == 29


def test_pattern_moved_by_one_position_is_rejected():
    rows = pattern.common_centroid(19, 5, 1)
    column = rows[2].index("1")
    assert rows[2][column - 1] == "D"
    moved = list(rows)
    moved[2] = rows[2][:column - 1] + "1D" + rows[2][column + 1:]
    print("\n".join(moved))
    assert pattern.centroid_offset(moved) == (pytest.approx(-1 / 19), 0.0)
    with pytest.raises(DesignError, match="centroid"):
        pattern.check(moved, 19)


def test_missing_dummy_ring_is_rejected():
    rows = pattern.common_centroid(19, 5, 1)
    with pytest.raises(DesignError, match="ringed"):
        pattern.check([row[1:-1] for row in rows[1:-1]], 19)


def test_committed_pattern_holds():
    data = designpoint.read()
    assert pattern.check(data["pattern"], data["ratio"]) == (0.0, 0.0)


def test_impossible_split_is_refused():
    with pytest.raises(DesignError):
        pattern.common_centroid(25, 5, 1)
