# Boolean function and side-state tests

import itertools

import pytest

from ugrafit.errors import ConfigError
from ugrafit.logic import (
    Arc,
    SideState,
    arcs,
    evaluate,
    inputs_of,
    liberty_function,
    parse_function,
    sdf_cond_text,
    when_text,
)

FUNCTIONS = {
    "AOI22xp33": "Y = !((A1 & A2) | (B1 & B2))",
    "OAI21xp5": "Y = !((A1 | A2) & B)",
    "XOR2xp5": "Y = A ^ B",
    "MAJIxp5": "Y = !((A & B) | (A & C) | (B & C))",
    "NAND3xp33": "Y = !(A & B & C)",
    "INVx8": "Y = !A",
}


def by_input(function):
    return {arc.input: arc for arc in arcs(function)}


def truth(function_text, reference):
    _, expr = parse_function(function_text)
    pins = inputs_of(expr)
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        assert evaluate(expr, values) == reference(**values), values


# Parsing and evaluation


def test_catalogue_functions_evaluate():
    truth(FUNCTIONS["AOI22xp33"], lambda A1, A2, B1, B2: int(not ((A1 and A2) or (B1 and B2))))
    truth(FUNCTIONS["OAI21xp5"], lambda A1, A2, B: int(not ((A1 or A2) and B)))
    truth(FUNCTIONS["XOR2xp5"], lambda A, B: A ^ B)
    truth(FUNCTIONS["MAJIxp5"], lambda A, B, C: int(A + B + C < 2))
    truth(FUNCTIONS["NAND3xp33"], lambda A, B, C: int(not (A and B and C)))
    truth(FUNCTIONS["INVx8"], lambda A: 1 - A)


def test_precedence_not_and_xor_or():
    truth("Y = A | B ^ C & !D", lambda A, B, C, D: A | (B ^ (C & (1 - D))))
    truth("Y = !A & B", lambda A, B: (1 - A) & B)
    truth("Y = A ^ B | C", lambda A, B, C: (A ^ B) | C)
    truth("Y = (A | B) & C", lambda A, B, C: (A | B) & C)


def test_output_and_inputs():
    output, expr = parse_function("ZN=!(B2&A1)")
    assert output == "ZN"
    assert inputs_of(expr) == ["A1", "B2"]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Y",
        "Y = ",
        "= !A",
        "Y = !(A & B",
        "Y = A & B)",
        "Y = A && B",
        "Y = A ~ B",
        "Y = A B",
        "Y = A = B",
        "Y = !Y",
        "1Y = A",
        "Y = A +",
        "Y = A + B",
    ],
)
def test_garbled_function_fails(text):
    with pytest.raises(ConfigError):
        parse_function(text)


def test_evaluate_rejects_missing_extra_and_bad_levels():
    _, expr = parse_function("Y = A & B")
    with pytest.raises(ConfigError, match="B"):
        evaluate(expr, {"A": 1})
    with pytest.raises(ConfigError, match="C"):
        evaluate(expr, {"A": 1, "B": 1, "C": 0})
    with pytest.raises(ConfigError, match="A"):
        evaluate(expr, {"A": 2, "B": 1})
    with pytest.raises(ConfigError, match="A"):
        evaluate(expr, {"A": True, "B": 1})


# Arcs and side states


def test_state_counts_of_the_catalogue():
    counts = {kind: {arc.input: len(arc.states) for arc in arcs(text)} for kind, text in FUNCTIONS.items()}
    assert counts["AOI22xp33"] == {"A1": 3, "A2": 3, "B1": 3, "B2": 3}
    assert counts["OAI21xp5"] == {"A1": 1, "A2": 1, "B": 3}
    assert counts["XOR2xp5"] == {"A": 2, "B": 2}
    assert counts["MAJIxp5"] == {"A": 2, "B": 2, "C": 2}
    assert counts["NAND3xp33"] == {"A": 1, "B": 1, "C": 1}
    assert counts["INVx8"] == {"A": 1}
    assert sum(sum(per_input.values()) for per_input in counts.values()) == 31


def test_senses_of_the_catalogue():
    for kind in ("AOI22xp33", "OAI21xp5", "MAJIxp5", "NAND3xp33", "INVx8"):
        for arc in arcs(FUNCTIONS[kind]):
            assert arc.output == "Y"
            assert arc.timing_sense == "negative_unate", (kind, arc.input)
            assert {state.sense for state in arc.states} == {"negative_unate"}

    for arc in arcs(FUNCTIONS["XOR2xp5"]):
        other = "B" if arc.input == "A" else "A"
        assert arc.timing_sense == "non_unate"
        assert arc.states == (
            SideState(((other, 0),), "positive_unate"),
            SideState(((other, 1),), "negative_unate"),
        )


def test_states_follow_binary_count():
    aoi = by_input(FUNCTIONS["AOI22xp33"])
    assert [state.levels for state in aoi["A1"].states] == [
        (("A2", 1), ("B1", 0), ("B2", 0)),
        (("A2", 1), ("B1", 0), ("B2", 1)),
        (("A2", 1), ("B1", 1), ("B2", 0)),
    ]
    assert [state.levels for state in aoi["B2"].states] == [
        (("A1", 0), ("A2", 0), ("B1", 1)),
        (("A1", 0), ("A2", 1), ("B1", 1)),
        (("A1", 1), ("A2", 0), ("B1", 1)),
    ]

    oai = by_input(FUNCTIONS["OAI21xp5"])
    assert [state.levels for state in oai["A1"].states] == [(("A2", 0), ("B", 1))]
    assert [state.levels for state in oai["A2"].states] == [(("A1", 0), ("B", 1))]
    assert [state.levels for state in oai["B"].states] == [
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
        (("A1", 1), ("A2", 1)),
    ]

    majority = by_input(FUNCTIONS["MAJIxp5"])
    assert [state.levels for state in majority["B"].states] == [(("A", 0), ("C", 1)), (("A", 1), ("C", 0))]
    assert by_input(FUNCTIONS["NAND3xp33"])["C"].states[0].levels == (("A", 1), ("B", 1))
    assert by_input(FUNCTIONS["INVx8"])["A"].states == (SideState((), "negative_unate"),)


def test_positive_sense_and_mixed_arc():
    buffer_arc = arcs("Y = A & B")[0]
    assert buffer_arc.timing_sense == "positive_unate"
    mixed = Arc("A", "Y", (SideState((("B", 1),), "negative_unate"), SideState((("B", 0),), "positive_unate")))
    assert mixed.timing_sense == "non_unate"


def test_redundant_input_fails():
    with pytest.raises(ConfigError, match="B"):
        arcs("Y = A | (A & B)")


# Liberty and SDF text


def test_liberty_function_text():
    assert liberty_function(parse_function(FUNCTIONS["AOI22xp33"])[1]) == "(!((A1 * A2) + (B1 * B2)))"
    assert liberty_function(parse_function(FUNCTIONS["OAI21xp5"])[1]) == "(!((A1 + A2) * B))"
    assert liberty_function(parse_function(FUNCTIONS["XOR2xp5"])[1]) == "(A ^ B)"
    assert liberty_function(parse_function(FUNCTIONS["NAND3xp33"])[1]) == "(!(A * B * C))"
    assert liberty_function(parse_function(FUNCTIONS["INVx8"])[1]) == "(!A)"
    assert liberty_function(parse_function("Y = A | B ^ !C")[1]) == "(A + (B ^ (!C)))"


def test_when_and_sdf_cond_text():
    levels = (("A2", 1), ("B1", 0), ("B2", 1))
    assert when_text(levels) == "(A2 * !B1 * B2)"
    assert sdf_cond_text(levels) == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"
    assert when_text((("B", 0),)) == "(!B)"
    assert sdf_cond_text((("B", 0),)) == "B == 1'b0"


def test_when_and_sdf_cond_reject_empty_and_bad_levels():
    for function in (when_text, sdf_cond_text):
        with pytest.raises(ConfigError):
            function(())
        with pytest.raises(ConfigError, match="B"):
            function((("A", 1), ("B", 2)))
