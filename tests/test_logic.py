import pytest

from icwear.characterise.logic import Expression, LogicError, side_states


@pytest.mark.parametrize("text, values, expected", [
    ("!(A+!B_N)", {"A": 0, "B_N": 1}, 1),
    ("!(A+!B_N)", {"A": 1, "B_N": 1}, 0),
    ("A B' + C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A*B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
])
def test_functions(text, values, expected):
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text", ["(A+B", "A+", "A # B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_missing_pin_fails():
    with pytest.raises(LogicError):
        Expression("A+B")({"A": 0})


def test_side_states_by_sense():
    nor2b = Expression("!(A+!B_N)")
    assert side_states(nor2b, ["A", "B_N"], "A") == {"negative_unate": [{"B_N": 1}]}
    assert side_states(nor2b, ["A", "B_N"], "B_N") == {"positive_unate": [{"A": 0}]}
    xnor = side_states(Expression("!(A^B)"), ["A", "B"], "A")
    assert xnor == {"positive_unate": [{"B": 1}], "negative_unate": [{"B": 0}]}
