from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import RULES
from rulix.drawing import close_device_notches
from rulix.route import RoutingFailed
from rulix.tech import Rules

SPACE = Rules(RULES)["M1.b"]

# A wire that comes round to a contact pad of its own net and ends
# corner to corner with it, as in the counter bit's sum part
LOOP = [(1815, 2000, 2025, 2975), (2025, 2480, 2480, 2640), (2320, 2480, 2480, 3150)]
PAD = (2050, 2990, 2480, 3280)


def routed(**nets):
    return SimpleNamespace(rules=Rules(RULES), regions={
        net: {"m1": db.Region([db.Box(*box) for box in boxes])} for net, boxes in nets.items()})


def metal(*boxes):
    return db.Region([db.Box(*box) for box in boxes])


def spaces(region):
    return region.space_check(SPACE).count()


def notch(gap):
    return [(0, 0, 500, 800), (500 + gap, 0, 1000 + gap, 800), (0, 0, 1000 + gap, 200)]


# CORNER TO CORNER
def test_a_corner_to_corner_notch_beside_a_pad_is_filled():
    drawn = metal(*LOOP, PAD)
    assert spaces(drawn.merged()) > 0
    filled = close_device_notches(routed(a=LOOP), drawn)
    assert spaces(filled) == 0
    assert (drawn - filled).is_empty()
    assert filled.count() == 1


def test_a_pad_that_does_not_touch_the_net_is_left_for_the_drc():
    # The pad might be another net's, so no metal is added between them
    wire = LOOP[0]
    drawn = metal(wire, PAD)
    assert (close_device_notches(routed(a=[wire], b=[PAD]), drawn) ^ drawn.merged()).is_empty()


# THE SPACE ITSELF
def test_a_notch_just_under_the_space_is_filled():
    drawn = metal(*notch(SPACE - 5))
    filled = close_device_notches(routed(a=notch(SPACE - 5)), drawn)
    assert spaces(filled) == 0
    assert filled.area() > drawn.merged().area()


def test_a_notch_at_the_space_is_left_as_drawn():
    drawn = metal(*notch(SPACE))
    assert (close_device_notches(routed(a=notch(SPACE)), drawn) ^ drawn.merged()).is_empty()


def test_a_foreign_wire_beside_the_patch_stops_the_cell():
    near = (500, 800 + SPACE - 10, 600, 1200)
    with pytest.raises(RoutingFailed, match="net a: no room"):
        close_device_notches(routed(a=notch(100), b=[near]), metal(*notch(100), near))


def test_a_foreign_wire_at_the_space_lets_the_patch_in():
    far = (500, 800 + SPACE, 600, 1200)
    filled = close_device_notches(routed(a=notch(100), b=[far]), metal(*notch(100), far))
    assert spaces(filled) == 0


def test_notches_left_after_the_last_round_stop_the_cell():
    with pytest.raises(RoutingFailed, match="remain after 0 rounds"):
        close_device_notches(routed(a=LOOP), metal(*LOOP, PAD), rounds=0)
