# ----------------------------------------------------------------------------
# column_post.py  Code errors and settling of the column bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from . import decisions as rules
from . import waveform

COMPARATORS = 7


def read_expected(path):
    """MAC values of the conversions in bench order, one a line, '#' comments allowed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error}") from None
    macs = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        try:
            macs.append(int(line))
        except ValueError:
            raise waveform.WaveformError(f"{path}:{number}: '{line}' is not a MAC value") from None
    if not macs:
        raise waveform.WaveformError(f"{path} lists no conversion")
    return macs


def read_codes(waves, threshold):
    """Codes at the middle of each valid strobe."""
    time = waveform.column(waves, "time")
    valid = waveform.column(waves, "valid")
    rises = waveform.edges(time, valid, threshold)
    falls = waveform.edges(time, valid, threshold, rising=False)
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            middles.append((rise + later[0]) / 2)
    bits = [waveform.logic(waveform.sample(time, waveform.column(waves, f"code{bit}"), middles), threshold) for bit in range(3)]
    return [bits[0][k] + 2 * bits[1][k] + 4 * bits[2][k] for k in range(len(middles))]


def calibration_decisions(waves, threshold, clocks):
    """Each comparator's first decisions after wake-up, and the times of their comparator clocks.

    A decision is read at the falling edge of the comparator clock, when the
    output latch holds it.
    """
    time = waveform.column(waves, "time")
    wake = waveform.edges(time, waveform.column(waves, "wake"), threshold)
    if not len(wake):
        raise waveform.WaveformError("wake never rises")
    comparator_clock = waveform.column(waves, "cclk")
    rises = waveform.edges(time, comparator_clock, threshold)
    falls = waveform.edges(time, comparator_clock, threshold, rising=False)
    rises = rises[rises > wake[0]][:clocks]
    if len(rises) < clocks:
        raise waveform.WaveformError(f"the comparator clock rises {len(rises)} times after wake-up, fewer than {clocks}")
    reads = [falls[falls > rise][0] for rise in rises]
    table = [waveform.logic(waveform.sample(time, waveform.column(waves, f"dec{k}"), reads), threshold) for k in range(1, COMPARATORS + 1)]
    return wake[0], rises, table


def settle_clocks(waves, threshold, clocks):
    """Clocks from wake-up until every comparator has settled, and each one's count.

    Each count runs from wake rising to the comparator clock of the decision at
    which the comparator settled.
    """
    time = waveform.column(waves, "time")
    period = waveform.period(time, waveform.column(waves, "clk"), threshold)
    wake, rises, table = calibration_decisions(waves, threshold, clocks)
    each = []
    for decided in table:
        index = rules.settle_index(decided)
        each.append(math.nan if index is None else round((rises[index] - wake) / period))
    return (math.nan if any(map(math.isnan, each)) else max(each)), each


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code errors and settling clocks of the column bench.")
    parser.add_argument("--data", default=None, help="wrdata file (default: column.dat in $SIGNOFF_DIR)")
    parser.add_argument("--expected", default="benches/column_expected.txt")
    parser.add_argument("--vdd", type=float, default=None, help="supply, for the logic threshold (default: $SIGNOFF_VDD)")
    parser.add_argument("--calibration-clocks", type=int, default=64)
    args = parser.parse_args(argv)
    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "column.dat"
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    threshold = vdd / 2
    try:
        waves = waveform.read_wrdata(data)
        macs = read_expected(args.expected)
        expected = [rules.expected_code(mac) for mac in macs]
        codes = read_codes(waves, threshold)
        errors = rules.code_errors(codes, expected)
        settled, each = settle_clocks(waves, threshold, args.calibration_clocks)
    except (waveform.WaveformError, ValueError) as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1
    print(f"conversions_read = {len(codes)}")
    print(f"conversions_expected = {len(expected)}")
    for mac, want, got in zip(macs, expected, codes + [None] * len(expected)):
        print(f"* MAC {mac:2d}  expected {want}  read {'-' if got is None else got}")
    for k, count in enumerate(each, 1):
        print(f"settle_clocks_comparator{k} = {count}")
    print(f"code_errors = {errors}")
    print(f"settle_clocks = {settled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
