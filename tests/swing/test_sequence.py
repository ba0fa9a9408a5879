import itertools

import pytest

from benches.swing import sequence


def changes(walk):
    return list(zip(walk, walk[1:]))


# The walk of the adders
def test_walk_makes_each_of_the_56_changes_exactly_once():
    walk = sequence.circuit(8)
    assert len(walk) == 57
    made = changes(walk)
    assert len(made) == 56
    assert sorted(made) == sorted(itertools.permutations(range(8), 2))


def test_walk_starts_and_ends_at_vector_zero():
    walk = sequence.circuit(8)
    assert walk[0] == 0 and walk[-1] == 0


def test_walk_never_stays_on_a_vector():
    assert all(before != after for before, after in changes(sequence.circuit(8)))


def test_walk_is_the_same_every_time():
    assert sequence.circuit(8) == sequence.circuit(8)
    assert sequence.circuit(8)[:8] == [0, 1, 0, 2, 0, 3, 0, 4]


@pytest.mark.parametrize("count", [2, 3, 4, 16])
def test_other_sizes_are_complete_circuits(count):
    walk = sequence.circuit(count)
    assert walk[0] == walk[-1] == 0
    assert sorted(changes(walk)) == sorted(itertools.permutations(range(count), 2))


@pytest.mark.parametrize("count", [0, 1])
def test_a_single_vector_has_no_walk(count):
    with pytest.raises(ValueError, match="no change"):
        sequence.circuit(count)


# Vectors
def test_first_input_is_the_most_significant_bit():
    assert sequence.vector(["A", "B", "CI"], 4) == {"A": 1, "B": 0, "CI": 0}
    assert sequence.vector(["A", "B", "CI"], 1) == {"A": 0, "B": 0, "CI": 1}


def test_vectors_follow_the_walk():
    walk = sequence.vectors(["A", "B", "CI"])
    assert len(walk) == 57
    assert walk[0] == {"A": 0, "B": 0, "CI": 0}
    assert walk[1] == {"A": 0, "B": 0, "CI": 1}
    assert walk[3] == {"A": 0, "B": 1, "CI": 0}
    assert walk[-1] == walk[0]
