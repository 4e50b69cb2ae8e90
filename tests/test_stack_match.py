"""Stack match figures from printed values"""

import pytest

from ravtrim import stack_match


def test_printed_values_and_the_last_one_wins():
    print("two prints of one name keep the last")
    text = "cgg_cascode_pf = 1.0\ncdrain_pf = 2.5\ncgg_switch_pf = 3.1e-01\ncgg_cascode_pf = 1.9\n"
    values = stack_match.printed(text, stack_match.FIGURES)
    assert values == {"cgg_cascode_pf": 1.9, "cdrain_pf": 2.5, "cgg_switch_pf": 0.31}


def test_missing_or_garbled_value_fails():
    print("a missing figure and a nan each raise")
    with pytest.raises(stack_match.MatchError):
        stack_match.printed("cdrain_pf = 2.5\n", stack_match.FIGURES)
    with pytest.raises(stack_match.MatchError):
        stack_match.printed("cgg_cascode_pf = nan\ncdrain_pf = 2.5\ncgg_switch_pf = 0.3\n", stack_match.FIGURES)


def test_mismatch_is_signed_against_the_extracted_value():
    print("half the charge reads -50%, twice reads +100%, in both orders")
    assert stack_match.mismatch_pct(0.9, 1.8) == pytest.approx(-50.0)
    assert stack_match.mismatch_pct(1.8, 0.9) == pytest.approx(100.0)
    with pytest.raises(stack_match.MatchError):
        stack_match.mismatch_pct(1.0, 0.0)
