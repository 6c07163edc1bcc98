# ----------------------------------------------------------------------------
# ngspice_io.py  Running ngspice and reading its sweep results
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy


class NgspiceError(Exception):
    """An ngspice run that failed, or output that is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt":      Corner("tt",      "tt", 1.80, 27.0),
    "ss_cold": Corner("ss_cold", "ss", 1.62,  0.0),
}


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"no model library at {path}")
    return path


def deck_header(title, corner):
    return (f"{title}\n"
            f".lib {model_library()} {corner.section}\n"
            f".param vdd={corner.vdd}\n"
            f".temp {corner.temp}\n"
            f".option num_threads=1\n")


def dc_sweep_control(source, start, stop, step, vectors, table_file):
    """Control block that sweeps one source and writes the vectors with their names."""
    return [".control",
            "set num_threads=1",
            "save " + " ".join(vectors),
            f"dc {source} {start} {stop} {step}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            f"wrdata {table_file} " + " ".join(vectors),
            ".endc",
            ".end"]


def run(deck, workdir, name):
    """Write the deck to workdir/name.sp, run ngspice -b on it and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run on {deck_path}: {error}") from None
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck_path}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "could not find a valid modelname" in line:
            raise NgspiceError(f"ngspice reported on {deck_path}: {line.strip()}")
    return log


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) holding exactly the given vectors.

    The first column is the sweep scale and is returned as 'scale'.
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise NgspiceError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise NgspiceError(f"{path} holds {len(lines)} lines, too few for a sweep")
    header = [word.lower() for word in lines[0]]
    wanted = [name.lower() for name in names]
    if header[1:] != wanted:
        raise NgspiceError(f"{path} holds vectors {header[1:]}, expected {wanted}")
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise NgspiceError(f"{path} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise NgspiceError(f"{path} has rows of another width than its {len(header)} names")
    if not numpy.all(numpy.isfinite(rows)):
        raise NgspiceError(f"{path} holds a value that is not finite")
    table = {"scale": rows[:, 0]}
    table.update({name: rows[:, index + 1] for index, name in enumerate(names)})
    return table


MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.IGNORECASE)


def read_measures(log, names):
    """Values of the named .meas results in an ngspice log; every name must be there, once."""
    failed = re.findall(r"^\s*meas\w*\s+\w+\s+(\w+).*failed", log, re.IGNORECASE | re.MULTILINE)
    if failed:
        raise NgspiceError(f"measurements failed: {', '.join(failed)}")
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            name = match.group(1).lower()
            if name in found:
                raise NgspiceError(f"measurement {name} appears twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NgspiceError(f"measurements missing from the log: {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise NgspiceError(f"measurement {name} is not finite")
    return values


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_csv(path, generator, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {generator}; do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format_value(value) for value in row])


def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.5g}"


def command_line(program, description, sweep, tables, argv=None):
    """Common command line of the sweeps: corners, output folder and work folder."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to sweep (repeatable, default tt and ss_cold)")
    parser.add_argument("--out", default=str(tables), help="folder for the CSV tables")
    parser.add_argument("--workdir", help="folder for decks and logs (default a temporary one)")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss_cold"]
    try:
        if args.workdir:
            written = sweep(corners, args.out, args.workdir)
        else:
            with tempfile.TemporaryDirectory(prefix="sizing_") as workdir:
                written = sweep(corners, args.out, workdir)
    except NgspiceError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0
