import pytest

from characterise import logic


def value(text, **pins):
    return logic.evaluate(logic.parse(text), pins)


def test_precedence():
    # ! binds tighter than ^, which binds tighter than &, which binds tighter than |
    assert value("A|B&C", A=1, B=0, C=0) == 1
    assert value("A|B&C", A=0, B=1, C=0) == 0
    assert value("!A^B", A=1, B=1) == 1
    assert value("A&B^C", A=1, B=1, C=1) == 0
    assert value("(A&B)+(CI&(A^B))", A=0, B=1, CI=1) == 1
    assert value("A'", A=0) == 1


@pytest.mark.parametrize("text", ["A&", "A&&B", "(A|B", "A|B)", "A#B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_function_naming_a_non_input_fails():
    with pytest.raises(logic.FunctionError, match="Q"):
        logic.groups({"Y": "A&Q"}, ["A"])


@pytest.mark.parametrize("given, missing", [("A", "B"), ("B", "A")])
def test_pin_without_a_value_is_named(given, missing):
    with pytest.raises(logic.FunctionError, match=f"^pin {missing} has no value$"):
        value("A&B", **{given: 1})


def test_inverter_has_one_negative_group_without_when():
    (group,) = logic.groups({"Y": "!A"}, ["A"])
    assert (group.pin, group.sense, group.when) == ("A", "negative_unate", None)
    assert group.out_edge("rise") == "fall"


def test_xor_sum_splits_by_sense():
    groups = [group for group in logic.groups({"S": "A^B^CI"}, ["A", "B", "CI"]) if group.pin == "A"]
    by_sense = {group.sense: group.when for group in groups}
    assert by_sense == {"positive_unate": "(!B&!CI)|(B&CI)", "negative_unate": "(!B&CI)|(B&!CI)"}


def test_ama2_sum_from_b_fires_in_one_state():
    (group,) = [group for group in logic.groups({"S": "CI&(!A+B)", "CO": "A"}, ["A", "B", "CI"])
                if group.pin == "B" and group.output == "S"]
    assert group.sense == "positive_unate"
    assert group.states == [{"A": 1, "CI": 1}]
    assert group.when is None


def test_carry_has_no_arc_from_an_unrelated_input():
    groups = logic.groups({"CO": "A"}, ["A", "B", "CI"])
    assert [(group.pin, group.sense) for group in groups] == [("A", "positive_unate")]
