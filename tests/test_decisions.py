# ----------------------------------------------------------------------------
# test_decisions.py  Reversal rule, codes and code errors
# ----------------------------------------------------------------------------

import pytest

from wesmar import decisions as rules


def test_reversals_counts_changes():
    assert rules.reversals([1, 1, 0, 0, 1]) == 2
    assert rules.reversals([0, 0, 0]) == 0


def test_settle_index_known_answer():
    # Twelve steps one way, then dither. Window 5 to 12 holds one reversal and
    # window 6 to 13 (six ones, 0, 1) the first two, so it settles at decision 13.
    decided = [1] * 12 + [0, 1] * 10
    assert rules.settle_index(decided) == 13


def test_settle_index_dither_from_the_start():
    # window 0 to 7 already holds three reversals, so it settles at its last decision
    decided = [0] * 5 + [1, 0] * 8
    assert rules.settle_index(decided) == 7


def test_settle_index_takes_the_dither_after_a_stall():
    # Window 9 to 16 holds one reversal, window 10 to 17 (six ones, 0, 1) two
    decided = [0, 1] * 4 + [1] * 8 + [0, 1] * 6
    assert rules.settle_index(decided) == 17


def test_settle_index_never_dithers():
    assert rules.settle_index([1] * 40) is None
    assert rules.settle_index([0] * 20 + [1] * 20) is None


def test_settle_index_needs_two_reversals_per_window():
    # one reversal in every window of eight is not settled
    decided = [1] * 8 + [0] * 8 + [1] * 8
    assert rules.settle_index(decided) is None


def test_settle_index_late_stall_is_not_settled():
    decided = [0, 1] * 10 + [1] * 9
    assert rules.settle_index(decided) is None


def test_settle_index_short_record():
    assert rules.settle_index([0, 1, 0]) is None


def test_settle_index_rejects_garbled_decision():
    with pytest.raises(ValueError):
        rules.settle_index([0, 1, 2, 0, 1, 0, 1, 0])
    with pytest.raises(ValueError):
        rules.settle_index([0, 1, 0, 1, None, 1, 0, 1, 0])


def test_expected_code_rule():
    assert [rules.expected_code(mac) for mac in (0, 1, 2, 3, 13, 14, 15, 16)] == [0, 0, 1, 1, 6, 7, 7, 7]
    with pytest.raises(ValueError):
        rules.expected_code(17)


def test_code_errors_counts_missing_codes():
    assert rules.code_errors([0, 1, 2], [0, 1, 2]) == 0
    assert rules.code_errors([0, 2, 2], [0, 1, 2]) == 1
    assert rules.code_errors([0, 1], [0, 1, 2, 3]) == 2
