# ----------------------------------------------------------------------------
# plot_column.py  Datasheet plot of the column bench: codes and calibration
# ----------------------------------------------------------------------------
#
# Generates doc/column_tt.png from the column.dat files that a column bench
# run writes, one a mismatch sample:
#
#     python3 doc/plot_column.py RUN/tt_sample_1/column.dat RUN/tt_sample_2/column.dat
#
# The top panel shows the code read at each valid strobe against the code of
# its MAC value, the lower panel each comparator's decisions over the first
# 64 comparator clocks after wake-up.

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from wesmar import column_post, decisions, waveform  # noqa: E402

CALIBRATION_CLOCKS = 64


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plot of the column bench: codes and calibration decisions.")
    parser.add_argument("data", nargs="+", help="column.dat of each sample")
    parser.add_argument("--expected", default="benches/column_expected.txt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/column_tt.png")
    parser.add_argument("--title", default="Column bench at tt, extracted calcomps")
    args = parser.parse_args(argv)
    threshold = args.vdd / 2
    macs = column_post.read_expected(args.expected)
    expected = [decisions.expected_code(mac) for mac in macs]

    figure, (codes_axis, calibration_axis) = plt.subplots(
        2, 1, figsize=(6.4, 5.6), gridspec_kw={"height_ratios": [1, 1.2]})
    index = numpy.arange(len(macs))
    codes_axis.step(index, expected, where="mid", color="0.6", linewidth=3, label="code of the MAC value")
    markers = ["o", "x", "s", "+"]
    rasters = []
    for number, path in enumerate(args.data):
        waves = waveform.read_wrdata(path)
        codes = column_post.read_codes(waves, threshold)
        codes_axis.plot(index[:len(codes)], codes, markers[number % len(markers)], label=f"sample {number + 1}")
        _, _, table = column_post.calibration_decisions(waves, threshold, CALIBRATION_CLOCKS)
        rasters.append(numpy.array(table, dtype=float))
    codes_axis.set_xticks(index)
    codes_axis.set_xticklabels([str(mac) for mac in macs], fontsize=7)
    codes_axis.set_xlabel("MAC value, in bench order")
    codes_axis.set_ylabel("code")
    codes_axis.legend(fontsize=7, loc="upper left")
    codes_axis.set_title(args.title, fontsize=9)

    # Sample 1 above, sample 2 below, one row a comparator
    raster = numpy.vstack([numpy.vstack([r, numpy.full((1, r.shape[1]), numpy.nan)]) for r in rasters])
    calibration_axis.imshow(raster, aspect="auto", cmap="Greys", interpolation="nearest")
    labels = []
    for number in range(len(rasters)):
        labels += [f"s{number + 1} c{k}" for k in range(1, 8)] + [""]
    calibration_axis.set_yticks(range(len(labels)))
    calibration_axis.set_yticklabels(labels, fontsize=6)
    calibration_axis.set_xlabel("comparator clock after wake-up (black: decision high)")
    calibration_axis.axvline(15.5, color="red", linewidth=0.8)
    calibration_axis.text(16, -0.8, "coarse | fine", fontsize=7, color="red")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
