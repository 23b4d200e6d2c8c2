"""The layout planner (clockless_bridge.layout.plan): an order that is drawn routes, one that needs a seventh
level does not, a spent budget is undecided, the pin rule at and just past its limit, and bad input fails."""

import io

import pytest

from clockless_bridge.layout.plan import PlanError, _pins_ok, route, study


def columns(gates, nmos, pmos, nterms, pterms):
    return [(nterms[i], nmos[i], nmos[i + 1], pmos[i], pmos[i + 1], pterms[i]) for i in range(len(gates))]


# TH22_1 as drawn (cells/TH22_1/layout.py): columns YB A Y Y B B A.
TH22_1 = columns("IAYYBBA", ["Y", "S", "m1", "YB", "m2", "S", "n1", "YB"], ["Y", "D", "q1", "YB", "q2", "D", "p1", "YB"],
                 ["I", "A.h", "Y.h", "Y.h", "B.h", "B.s", "A.s"], ["I", "A.h", "Y.h", "Y.h", "B.h", "B.r", "A.r"])
# A TH23 order of separate Set and Hold networks (spec/cells.md, TH23_1): at column Y the loop of YB, three
# inputs and Y's own contact need one level more than the six there are.
TH23_Q = columns("IBCCABAYABC", ["Y", "S", "k3", "YB", "k2", "S", "k1", "YB", "h", "S", "h", "S"],
                 ["Y", "D", "x", "q", "y", "D", "z", "q", "YB", "r", "r2", "D"],
                 ["I", "B.s", "C.s", "C.s", "A.s", "B.s", "A.s", "Y.h", "A.h", "B.h", "C.h"],
                 ["I", "B.h", "C.h", "C.h", "A.h", "B.h", "A.h", "Y.h", "A.r", "B.r", "C.r"])


def test_the_drawn_th22_order_routes_with_its_pins():
    assert [o.routed for o in route(TH22_1)] == [True, True, True]


def test_an_order_short_of_one_level_has_no_route():
    assert [o.routed for o in route(TH23_Q, pins=False)] == [False, False, False]


def test_a_spent_budget_is_undecided_not_no_route():
    assert [o.routed for o in route(TH22_1, budget=1)] == [None, None, None]
    assert [o.routed for o in route(TH23_Q, budget=1, pins=False)] == [None, None, None]


def test_pin_needs_the_neighbour_level_free_one_position_round():
    a_on_1 = (4, 8, 1, "A")
    # another net on level 0 ending two positions before the pin at x 4 leaves x 3..5 free
    assert _pins_ok([a_on_1, (0, 2, 0, "YB")], ["A"])
    # ending one position before it does not (the box and its spacing reach x 3)
    assert _pins_ok([(4, 4, 1, "A"), (0, 3, 0, "YB")], ["A"]) is False
    # the same two pieces given in the other order
    assert _pins_ok([(0, 3, 0, "YB"), (4, 4, 1, "A")], ["A"]) is False
    # level 2 needs two free neighbours: one taken is not enough, both free is
    assert _pins_ok([(4, 4, 2, "B"), (0, 9, 1, "A"), (0, 9, 4, "Y")], ["B"]) is False
    assert _pins_ok([(4, 4, 2, "B"), (0, 9, 4, "Y")], ["B"])
    # a net with no piece has no pin
    assert _pins_ok([(0, 9, 1, "A")], ["B"]) is False


def test_study_counts_and_says_when_the_order_limit_stopped_it():
    out = io.StringIO()
    counts = study("TH22_pairs", orders=3, show=0, out=out)
    text = out.getvalue()
    assert "3 orders" in text and "stopped at the limit of 3 orders" in text
    assert counts["routed"] + counts["no route"] + counts["undecided"] == 3


def test_unknown_network_and_garbled_label_fail():
    with pytest.raises(PlanError):
        study("nokit_gate", out=io.StringIO())
    from clockless_bridge.layout import plan
    plan.NETWORKS["garbled"] = ([("p", ["A.x", "B.s"])], [("p", ["A.r", "B.r"])])
    try:
        with pytest.raises(PlanError):
            study("garbled", out=io.StringIO())
    finally:
        del plan.NETWORKS["garbled"]


# A TH22 order whose wiring fits but leaves an input no pin place (found by trying every TH22_pairs order
# with and without pins): columns YB B A Y A Y B.
TH22_NO_PIN = (("I", "Y", "S", "Y", "D", "I"), ("B.s", "S", "n1", "D", "p2", "B.r"),
               ("A.s", "n1", "YB", "p2", "YB", "A.r"), ("Y.h", "YB", "n4", "YB", "p3", "Y.h"),
               ("A.h", "n4", "S", "p3", "D", "A.h"), ("Y.h", "S", "n5", "D", "p6", "Y.h"),
               ("B.h", "n5", "YB", "p6", "YB", "B.h"))


def test_pins_can_take_away_a_route():
    assert [o.routed for o in route(TH22_NO_PIN, pins=False)] == [True, True, False]
    assert [o.routed for o in route(TH22_NO_PIN, pins=True)] == [False, False, False]
