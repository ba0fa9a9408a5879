import pytest

from characterise import tables


def test_slowest_picks_the_greatest_in_either_order():
    assert tables.slowest({"a": 1.0, "b": 2.0}) == "b"
    assert tables.slowest({"b": 2.0, "a": 1.0}) == "b"


def test_slowest_tie_goes_to_the_first():
    assert tables.slowest({"a": 2.0, "b": 2.0}) == "a"
    assert tables.slowest({"b": 2.0, "a": 2.0}) == "b"


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        tables.slowest({})


def test_every_state_slowest_somewhere_is_swept():
    by_point = [{"s0": 3.0, "s1": 1.0}, {"s0": 1.0, "s1": 3.0}, {"s0": 4.0, "s1": 1.0}]
    assert tables.states_to_sweep(by_point) == ["s0", "s1"]
    assert tables.states_to_sweep(list(reversed(by_point))) == ["s0", "s1"]


def test_probe_points_are_the_corners_and_the_middle():
    slews, loads = tables.axes(5)
    assert tables.probe_points(5) == [(slews[0], loads[0]), (slews[2], loads[2]), (slews[4], loads[4])]


def test_unknown_table_size_fails():
    with pytest.raises(ValueError):
        tables.axes(6)
