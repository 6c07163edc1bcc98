# ----------------------------------------------------------------------------
# decisions.py  Settling by the reversal rule and code errors
# ----------------------------------------------------------------------------

WINDOW = 8
LEAST_REVERSALS = 2


def reversals(decisions):
    """Count of direction changes in a run of decisions."""
    return sum(first != second for first, second in zip(decisions, decisions[1:]))


def settle_index(decisions, window=WINDOW, least=LEAST_REVERSALS):
    """First decision from which every window of eight holds two reversals, or None.

    A comparator that has not shown one whole window of dither by the end of the
    record has not settled, so the record must hold at least one full window
    starting at the index returned.
    """
    if any(value not in (0, 1) for value in decisions):
        raise ValueError("a decision is neither 0 nor 1")
    starts = len(decisions) - window + 1
    if starts < 1:
        return None
    good = [reversals(decisions[start:start + window]) >= least for start in range(starts)]
    if not good[-1]:
        return None
    index = starts - 1
    while index > 0 and good[index - 1]:
        index -= 1
    return index


def thermometer_code(decisions):
    """Count of ones among the comparators' decisions, as the sequencer computes it."""
    if any(value not in (0, 1) for value in decisions):
        raise ValueError("a decision is neither 0 nor 1")
    return sum(decisions)


def expected_code(mac):
    if not 0 <= mac <= 16:
        raise ValueError(f"MAC {mac} lies outside 0 to 16")
    return min(mac // 2, 7)


def code_errors(read, expected):
    """Codes read that differ from the expected ones, a missing code counting as an error."""
    missing = max(0, len(expected) - len(read))
    return sum(got != want for got, want in zip(read, expected)) + missing
