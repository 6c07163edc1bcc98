# ----------------------------------------------------------------------------
# thresholds_post.py  Comparator thresholds from the column's search steps
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import waveform

# Searched in this order, one search after another
COMPARATORS = (7, 4, 1)

# The top plate is read 0.2 ns before the comparator clock leaves 10 % of the
# supply, because the column's clock edge takes 0.25 ns from there to 50 %
# and the top plate already moves with it. The decision is read once the
# clock has fallen and the output latch holds it.
START = 0.1
BEFORE = 0.2e-9
AFTER = 1e-9

# A decision level between these fractions of the supply is neither high nor low
LOW, HIGH = 0.2, 0.8

# Each search's first step is the first conversion after calibration or after
# the search before it, which decides a few mV away from the later ones
# (Design notes, section 6.30), so it moves the search but enters no bracket
# (the offset bench's deck instead lets its first conversion move nothing).
# The strides after it add up to 1.2 times the first.
WARM_UP = 1


def decision(level, vdd):
    if level < LOW * vdd:
        return 0
    if level > HIGH * vdd:
        return 1
    raise ValueError(f"a decision sat at {level:.3f} V, neither high nor low")


def threshold(differences, decided):
    """Midpoint of the closest steps decided high and low, and the bracket between them, in volts.

    differences holds the top plate less the tap at each step, decided the
    comparator's decision there (1 for high).
    """
    if not differences or len(differences) != len(decided):
        raise ValueError("the search has no steps, or more levels than decisions")
    if any(value not in (0, 1) for value in decided):
        raise ValueError("a decision is neither 0 nor 1")
    highs = [level for level, bit in zip(differences, decided) if bit]
    lows = [level for level, bit in zip(differences, decided) if not bit]
    if not highs or not lows:
        raise ValueError("the search never saw both decisions")
    high, low = min(highs), max(lows)
    return (high + low) / 2, high - low


def largest_magnitude(values):
    if not values:
        raise ValueError("no threshold to take the largest of")
    return max(abs(value) for value in values)


def search_steps(waves, vdd, calibration_clocks, steps):
    """Top plate less tap, and decision, at each step of each comparator's search.

    The steps are the comparator clocks that follow the calibration clocks
    after wake rises. A run with fewer clocks stopped early.
    """
    time = waveform.column(waves, "time")
    wake = waveform.edges(time, waveform.column(waves, "wake"), vdd / 2)
    if not len(wake):
        raise waveform.WaveformError("wake never rises")
    clock = waveform.column(waves, "cclk")
    rises = waveform.edges(time, clock, vdd / 2)
    falls = waveform.edges(time, clock, vdd / 2, rising=False)
    rises = rises[rises > wake[0]]
    wanted = calibration_clocks + len(COMPARATORS) * steps
    if len(rises) < wanted:
        raise waveform.WaveformError(f"the comparator clock rises {len(rises)} times after wake-up, "
                                     f"fewer than {wanted}: the run stopped early")
    rises = rises[calibration_clocks:wanted]
    starts = waveform.edges(time, clock, START * vdd)
    befores, reads = [], []
    for rise in rises:
        begun = starts[starts <= rise]
        later = falls[falls > rise]
        if not len(begun) or not len(later):
            raise waveform.WaveformError("a comparator clock pulse of the searches is cut off")
        befores.append(begun[-1] - BEFORE)
        reads.append(later[0] + AFTER)
    befores = numpy.array(befores)
    top = waveform.sample(time, waveform.column(waves, "top"), befores)
    searches = {}
    for index, comparator in enumerate(COMPARATORS):
        span = slice(index * steps, (index + 1) * steps)
        tap = waveform.sample(time, waveform.column(waves, f"tap{comparator}"), befores[span])
        levels = waveform.sample(time, waveform.column(waves, f"dec{comparator}"), reads[span])
        searches[comparator] = ([float(value) for value in top[span] - tap], [decision(level, vdd) for level in levels])
    return searches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Thresholds of comparators 1, 4 and 7 from the thresholds bench.")
    parser.add_argument("--data", default=None, help="wrdata file (default: thresholds.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply, for the logic threshold (default: $SIGNOFF_VDD)")
    parser.add_argument("--calibration-clocks", type=int, default=64)
    parser.add_argument("--steps", type=int, default=12)
    args = parser.parse_args(argv)
    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "thresholds.dat"
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        waves = waveform.read_wrdata(data)
        searches = search_steps(waves, vdd, args.calibration_clocks, args.steps)
        found = {comparator: threshold(*(part[WARM_UP:] for part in searches[comparator]))
                 for comparator in COMPARATORS}
        residual = largest_magnitude([value for value, _ in found.values()])
    except (waveform.WaveformError, ValueError, KeyError) as error:
        print(f"thresholds_post: {error}", file=sys.stderr)
        return 1
    for comparator in COMPARATORS:
        steps = "  ".join(f"{1e3 * level:+.3f}{'H' if bit else 'L'}" for level, bit in zip(*searches[comparator]))
        print(f"* comparator {comparator}  top - tap in mV, decision (the first a warm-up): {steps}")
    for comparator in sorted(COMPARATORS):
        value, bracket = found[comparator]
        print(f"tap{comparator}_mv = {1e3 * value:.4f}")
        print(f"tap{comparator}_bracket_mv = {1e3 * bracket:.4f}")
    print(f"residual_mv = {1e3 * residual:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
