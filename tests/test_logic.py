import pytest

from pulse_rails.cells import Cell
from pulse_rails.logic import LogicError, evaluate, outputs, states


@pytest.mark.parametrize("expression, values, expected", [
    ("!A", {"A": 0}, 1),
    ("~A & B", {"A": 1, "B": 1}, 0),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A ^ B | C", {"A": 1, "B": 1, "C": 0}, 0),
    ("S ? B : A", {"A": 1, "B": 0, "S": 1}, 0),
    ("S ? B : A", {"A": 1, "B": 0, "S": 0}, 1),
    ("A ~^ B", {"A": 1, "B": 0}, 0),
    ("1'b1 && !(A || B)", {"A": 0, "B": 0}, 1),
])
def test_evaluate_follows_verilog_precedence(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize("expression", ["A +", "(A & B", "A & C", "A B", "A ? B"])
def test_evaluate_rejects_garbled_expressions(expression):
    with pytest.raises(LogicError):
        evaluate(expression, {"A": 1, "B": 0})


def test_states_and_outputs_of_a_mux():
    mux = Cell("mux_case", "pfal", ("A", "B", "S"), {"Y": "S ? B : A"})
    assert len(states(mux)) == 8
    assert outputs(mux, (0, 1, 1)) == {"Y": 1}
    assert outputs(mux, (0, 1, 0)) == {"Y": 0}
