"""Common-centroid pattern of the mirror units."""

import itertools

from .spec import DesignError

SENSE, MIRROR, DUMMY = "0", "1", "D"


def common_centroid(ratio, core=5, ring=1):
    """Rows, top first, of a core x core array with the sense unit at its centre, ringed by dummies.

    The mirror units take every core position but the centre and the dummies, and the dummies
    are chosen so that their offsets, and so the mirror units' offsets, sum to zero.
    """
    if core % 2 == 0 or core < 3:
        raise DesignError(f"the core of the pattern must be odd and at least 3, not {core}")
    half = core // 2
    places = [(x, y) for y in range(half, -half - 1, -1) for x in range(-half, half + 1) if (x, y) != (0, 0)]
    spare = len(places) - ratio
    if spare < 0:
        raise DesignError(f"a {core} x {core} core holds {len(places)} mirror units, fewer than {ratio}")

    # Push the dummies outward, then balance the mirror units' second moments
    def cost(dummies):
        mirror = [place for place in places if place not in dummies]
        spread = sum(x * x + y * y for x, y in dummies)
        skew = abs(sum(x * x - y * y for x, y in mirror)) + abs(sum(x * y for x, y in mirror))
        return (-spread, skew, dummies)

    balanced = [set_ for set_ in itertools.combinations(places, spare)
                if sum(x for x, _ in set_) == 0 and sum(y for _, y in set_) == 0]
    if not balanced:
        raise DesignError(f"no exact common centroid of 1:{ratio} exists in a {core} x {core} core")
    dummies = min(balanced, key=cost)

    size = core + 2 * ring
    rows = []
    for y in range(half + ring, -half - ring - 1, -1):
        row = ""
        for x in range(-half - ring, half + ring + 1):
            if max(abs(x), abs(y)) > half or (x, y) in dummies:
                row += DUMMY
            else:
                row += SENSE if (x, y) == (0, 0) else MIRROR
        rows.append(row)
    assert len(rows) == size
    return rows


def places(rows, kind):
    """(column, row) positions of one kind of unit, with row 0 at the top."""
    return [(column, index) for index, row in enumerate(rows) for column, unit in enumerate(row) if unit == kind]


def centroid_offset(rows):
    """The mirror units' centroid less the sense unit's position, in unit pitches (x right, y down)."""
    sense, mirror = places(rows, SENSE), places(rows, MIRROR)
    if len(sense) != 1 or not mirror:
        raise DesignError(f"the pattern needs one sense unit and some mirror units, not {len(sense)} and {len(mirror)}")
    return (sum(x for x, _ in mirror) / len(mirror) - sense[0][0], sum(y for _, y in mirror) / len(mirror) - sense[0][1])


def check(rows, ratio, ring=1):
    """Refuse a pattern whose counts, centroid or dummy ring are wrong."""
    if not rows or len({len(row) for row in rows}) != 1 or set("".join(rows)) - {SENSE, MIRROR, DUMMY}:
        raise DesignError("the pattern must be rows of equal length of 0, 1 and D")
    if len(places(rows, MIRROR)) != ratio:
        raise DesignError(f"the pattern has {len(places(rows, MIRROR))} mirror units, not {ratio}")
    offset = centroid_offset(rows)
    if max(map(abs, offset)) > 1e-9:
        raise DesignError(f"the mirror units' centroid is off the sense unit by ({offset[0]:.3f}, {offset[1]:.3f}) pitches")
    height, width = len(rows), len(rows[0])
    edge = [rows[y][x] for y in range(height) for x in range(width)
            if min(x, y, width - 1 - x, height - 1 - y) < ring]
    if any(unit != DUMMY for unit in edge):
        raise DesignError(f"the array is not ringed by {ring} row and column of dummies")
    return offset
