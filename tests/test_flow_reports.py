"""Tests of the flow script's reading of timing and route reports."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

SLOW = """\
Startpoint: ncyc[3] (input port clocked by cmp)
                               111.7688   slack (MET)
worst slack max 111.7688
worst slack min 1.3986
"""

FAST = """\
worst slack max 116.9854
worst slack min 0.2691
"""

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
Viol/Layer        met1
Short                2
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 503 um.
[INFO ANT-0002] Found 0 net violations.
"""


def test_slacks_known_answer():
    print("reading one corner's worst slacks")
    assert flow.parse_worst_slacks(SLOW, "slow") == {"setup": 111.7688, "hold": 1.3986}


def test_setup_and_hold_not_swapped():
    print("checking that max gives setup and min gives hold in either order")
    reordered = "worst slack min 0.2691\nworst slack max 116.9854\n"
    assert flow.parse_worst_slacks(reordered, "fast") == {"setup": 116.9854, "hold": 0.2691}


def test_negative_slack_kept():
    print("reading a violated slack")
    slacks = flow.parse_worst_slacks("worst slack max -0.5000\nworst slack min -0.0100\n", "slow")
    assert slacks == {"setup": -0.5, "hold": -0.01}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slow_setup_fast_hold(order):
    print(f"picking the worst over corners read as {order}")
    texts = {"slow": SLOW, "fast": FAST}
    slacks = {corner: flow.parse_worst_slacks(texts[corner], corner) for corner in order}
    worst = flow.worst_over_corners(slacks)
    assert worst["setup"] == (111.7688, "slow")
    assert worst["hold"] == (0.2691, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_fast_setup_slow_hold(order):
    print(f"picking the worst when the fast corner has the smaller setup slack, read as {order}")
    slacks = {"slow": {"setup": 20.0, "hold": 0.1}, "fast": {"setup": 10.0, "hold": 0.4}}
    worst = flow.worst_over_corners({corner: slacks[corner] for corner in order})
    assert worst["setup"] == (10.0, "fast")
    assert worst["hold"] == (0.1, "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 111.7688\n",
    "worst slack min 0.2691\n",
    "worst slack max 1.0\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.2691\n",
    "worst slack max 1.0\nworst slack min 0.5\nworst slack min 0.4\n",
    "Warning: There is 1 unconstrained endpoint.\n" + FAST,
    "[WARNING STA-0366] port 'armx' not found.\n" + FAST,
    "[ERROR STA-0500] unknown command\n" + FAST,
])
def test_missing_or_garbled_slack_fails(text):
    print(f"rejecting a timing log of {len(text)} characters")
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slacks(text, "slow")


def test_route_known_answer():
    print("reading the last pass before the router completed")
    assert flow.parse_route_violations(ROUTE) == 3


def test_route_zero():
    print("reading a clean route")
    text = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.parse_route_violations(text) == 0


def test_route_second_pass_counts():
    print("reading the count of a second routing pass")
    text = ROUTE + "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.parse_route_violations(text) == 7


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = 2.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = two.\n[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0198] Complete detail routing.\n[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_missing_or_garbled_route_fails(text):
    print(f"rejecting a route log of {len(text)} characters")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_missing_final_layout_fails(tmp_path):
    print("rejecting a corner whose routed layout is missing")
    liberty = tmp_path / "slow.lib"
    liberty.write_text("library (slow) { }\n")
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        flow.time_corner(tmp_path, "slow", liberty, tmp_path)
