# ----------------------------------------------------------------------------
# energy_post.py  Energy per conversion from the energy bench's log
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

SOURCES = ("e_vdd", "e_vpre", "e_vref", "e_vladder", "e_vclk")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(text, names):
    """The last value printed under each name as 'name = number'. A missing or garbled one is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"the log prints no {name}")
        if not re.fullmatch(NUMBER, values[-1]):
            raise ValueError(f"{name} = {values[-1]} is not a number")
        found[name] = float(values[-1])
    return found


def energy_per_conversion(energies, conversions):
    """Delivered energy summed over the sources, a source that takes energy back counting as zero."""
    if conversions <= 0:
        raise ValueError("no conversion to divide by")
    return sum(max(0.0, value) for value in energies.values()) / conversions


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per conversion of the energy bench.")
    parser.add_argument("--log", default=None, help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        values = read_values(Path(log).read_text(), SOURCES + ("conversions",))
        conversions = values.pop("conversions")
        if conversions != int(conversions):
            raise ValueError(f"conversions = {conversions} is not a whole number")
        joules = energy_per_conversion(values, int(conversions))
    except (OSError, ValueError) as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name}_pj = {value * 1e12 / conversions:.4f}")
    print(f"energy_pj = {joules * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
