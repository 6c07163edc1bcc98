# ----------------------------------------------------------------------------
# decisions.py  Settling by the reversal rule and code errors
# ----------------------------------------------------------------------------

WINDOW = 8
LEAST_REVERSALS = 2


def reversals(decisions):
    """Count of direction changes in a run of decisions."""
    return sum(first != second for first, second in zip(decisions, decisions[1:]))


def settle_index(decisions, window=WINDOW, least=LEAST_REVERSALS):
    """Last decision of the first window of eight from which every later window holds two reversals, or None.

    The window's last decision, not its first, marks settling, because a window
    with two reversals can open with six steps in one direction. A record whose
    last window has fewer reversals has not settled.
    """
    if any(value not in (0, 1) for value in decisions):
        raise ValueError("a decision is neither 0 nor 1")
    starts = len(decisions) - window + 1
    if starts < 1:
        return None
    good = [reversals(decisions[start:start + window]) >= least for start in range(starts)]
    if not good[-1]:
        return None
    start = starts - 1
    while start > 0 and good[start - 1]:
        start -= 1
    return start + window - 1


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
