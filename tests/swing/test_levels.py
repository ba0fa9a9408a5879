import math

import pytest

from benches.swing import levels
from characterise import logic

EMA = {"co": "(A&B)+(CI&(A^B))", "s": "A^B^CI"}


# Expected levels from the functions
def test_expected_bits_follow_the_functions():
    vectors = [{"A": 0, "B": 0, "CI": 1}, {"A": 1, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 1}]
    assert levels.expected(EMA, vectors) == {"co": [0, 1, 1], "s": [1, 0, 1]}


def test_expected_bits_need_every_pin():
    with pytest.raises(logic.FunctionError, match="pin CI has no value"):
        levels.expected(EMA, [{"A": 0, "B": 1}])


# Lowest high and highest low, whichever comes first
@pytest.mark.parametrize("highs, lowest, sample", [([3.29, 3.1], 3.1, 3), ([3.1, 3.29], 3.1, 1)])
def test_lowest_high_is_picked_in_either_order(highs, lowest, sample):
    found = levels.pick({"s": [highs[0], 0.0, highs[1]]}, {"s": [1, 0, 1]})["s"]
    assert (found.high, found.high_sample) == (lowest, sample)


@pytest.mark.parametrize("lows, highest, sample", [([0.01, 0.2], 0.2, 3), ([0.2, 0.01], 0.2, 1)])
def test_highest_low_is_picked_in_either_order(lows, highest, sample):
    found = levels.pick({"s": [lows[0], 3.3, lows[1]]}, {"s": [0, 1, 0]})["s"]
    assert (found.low, found.low_sample) == (highest, sample)


def test_equal_levels_name_the_first_sample():
    found = levels.pick({"s": [0.1, 3.2, 0.1, 3.2]}, {"s": [0, 1, 0, 1]})["s"]
    assert (found.high_sample, found.low_sample) == (2, 1)


# Swing over both outputs
def test_swing_takes_the_lowest_high_and_highest_low_of_all_outputs():
    # S alone swings 85 % and CO alone 89 %; together 0.90 less 0.08 of VDD
    found = levels.pick({"s": [2.97, 0.165], "co": [3.201, 0.264]}, {"s": [1, 0], "co": [1, 0]})
    assert levels.swing_pct(found.values(), 3.3) == pytest.approx(82.0, abs=1e-9)


def test_an_output_at_the_wrong_level_gives_a_negative_swing():
    found = levels.pick({"s": [3.3, 0.0], "co": [0.0, 3.3]}, {"s": [1, 0], "co": [1, 0]})
    assert levels.swing_pct(found.values(), 3.3) == pytest.approx(-100.0)


# Missing or unusable values stop
def test_a_signal_without_samples_stops():
    with pytest.raises(levels.SwingError, match="co was not sampled"):
        levels.pick({"s": [3.3, 0.0]}, {"s": [1, 0], "co": [1, 0]})


def test_a_missing_sample_stops():
    with pytest.raises(levels.SwingError, match="s has 2 samples for 3 vectors"):
        levels.pick({"s": [3.3, 0.0]}, {"s": [1, 0, 1]})


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_a_sample_that_is_no_number_stops(value):
    with pytest.raises(levels.SwingError, match="s sample 2 is not a finite number"):
        levels.pick({"s": [3.3, value, 0.0]}, {"s": [1, 1, 0]})


def test_a_signal_never_expected_high_has_no_swing():
    with pytest.raises(levels.SwingError, match="never expected high"):
        levels.pick({"s": [0.0, 0.0]}, {"s": [0, 0]})


@pytest.mark.parametrize("supply", [0.0, -3.3, math.nan])
def test_a_supply_that_is_not_positive_stops(supply):
    found = levels.pick({"s": [3.3, 0.0]}, {"s": [1, 0]})
    with pytest.raises(levels.SwingError, match="supply"):
        levels.swing_pct(found.values(), supply)


def test_no_levels_give_no_swing():
    with pytest.raises(levels.SwingError, match="no signal"):
        levels.swing_pct([], 3.3)


# Railed or short of a rail, 1 % of the supply from each rail
@pytest.mark.parametrize("high, low, railed", [
    (0.9901 * 3.3, 0.0, True),
    (0.9899 * 3.3, 0.0, False),
    (3.3, 0.0099 * 3.3, True),
    (3.3, 0.0101 * 3.3, False),
    (0.9899 * 3.3, 0.0101 * 3.3, False),
])
def test_a_signal_is_railed_only_within_1_pct_of_both_rails(high, low, railed):
    level = levels.Level("n", high, 1, low, 2)
    assert levels.railed(level, 3.3) is railed


def test_the_rail_margin_follows_the_supply():
    # 3.27 V is within 1 % of 3.3 V but not of 3.5 V
    level = levels.Level("n", 3.27, 1, 0.0, 2)
    assert levels.railed(level, 3.3)
    assert not levels.railed(level, 3.5)


@pytest.mark.parametrize("supply", [0.0, -3.3, math.nan])
def test_railed_needs_a_positive_supply(supply):
    with pytest.raises(levels.SwingError, match="supply"):
        levels.railed(levels.Level("n", 3.3, 1, 0.0, 2), supply)
