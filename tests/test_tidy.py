import klayout.db as db
import pytest

from conftest import GRID, RULES
from rulix.layout import close_gaps, tidy
from rulix.route import RoutingFailed
from rulix.tech import Rules

SPACE = Rules(RULES)["M1.b"]

# A wire that comes round to a contact pad of its own net and ends corner
# to corner with it, as the counter bit's sum part once drew it
LOOP = [(1815, 2000, 2025, 2975), (2025, 2480, 2480, 2640), (2320, 2480, 2480, 3150), (2050, 2990, 2480, 3280)]


def regions(**nets):
    return {net: {"m1": db.Region([db.Box(*box) for box in boxes]).merged()} for net, boxes in nets.items()}


def spaces(region):
    return region.space_check(SPACE).count()


def corners(offset):
    return [(0, 0, 500, 500), (500 + offset, 500 + offset, 1000 + offset, 1000 + offset)]


# CORNER TO CORNER
def test_tidying_fills_a_corner_to_corner_space_within_a_net():
    found = regions(a=LOOP)
    drawn = found["a"]["m1"].dup()
    assert spaces(drawn) > 0
    tidy(found, Rules(RULES), GRID)
    assert spaces(found["a"]["m1"]) == 0
    assert (drawn - found["a"]["m1"]).is_empty()


def test_two_nets_corner_to_corner_are_left_for_the_drc():
    # Filling between nets would short them
    found = regions(a=corners(100)[:1], b=corners(100)[1:])
    close_gaps(found, Rules(RULES), GRID)
    assert (found["a"]["m1"] ^ db.Region(db.Box(*corners(100)[0]))).is_empty()
    assert (found["b"]["m1"] ^ db.Region(db.Box(*corners(100)[1]))).is_empty()


# THE SPACE ITSELF
def test_corners_just_under_the_space_are_patched():
    # 125 nm each way is 177 nm apart
    found = regions(a=corners(125))
    close_gaps(found, Rules(RULES), GRID)
    assert spaces(found["a"]["m1"]) == 0
    assert found["a"]["m1"].count() == 1


def test_corners_at_the_space_are_left_as_drawn():
    # 130 nm each way is 184 nm apart
    found = regions(a=corners(130))
    drawn = found["a"]["m1"].dup()
    close_gaps(found, Rules(RULES), GRID)
    assert (found["a"]["m1"] ^ drawn).is_empty()


def test_a_foreign_wire_beside_a_corner_patch_stops_the_try():
    found = regions(a=corners(100))
    drawn = found["a"]["m1"].dup()
    close_gaps(found, Rules(RULES), GRID)
    patch = (found["a"]["m1"] - drawn).bbox()
    near = (patch.right + SPACE - 10, patch.bottom - 250, patch.right + SPACE + 90, patch.bottom - 50)
    far = (patch.right + SPACE, patch.bottom - 250, patch.right + SPACE + 100, patch.bottom - 50)
    with pytest.raises(RoutingFailed, match="net a: no room to fill a corner notch"):
        close_gaps(regions(a=corners(100), b=[near]), Rules(RULES), GRID)
    found = regions(a=corners(100), b=[far])
    close_gaps(found, Rules(RULES), GRID)
    assert spaces(found["a"]["m1"]) == 0
