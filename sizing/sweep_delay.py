#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_delay.py  Inverter delay and latch regeneration against size
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import ngspice_io

GENERATOR = "sizing/sweep_delay.py"
TABLES = Path(__file__).resolve().parent / "tables"

# Size k: nfet_01v8 w = k * 0.42 um, pfet_01v8 w = k * 0.84 um, both l = 0.15 um
SIZES = (1, 2, 4, 8, 16)
NMOS_UNIT = 0.42
PMOS_UNIT = 0.84
LENGTH = 0.15
INVERTER_LOADS = (5e-15, 20e-15, 100e-15)
LATCH_LOADS = (2e-15, 10e-15)
EDGE = 100e-12

# Latch nodes start 1 mV apart about vdd/2; tau is taken between 10 mV and 100 mV apart
LATCH_START = 1e-3
LATCH_LOW = 10e-3
LATCH_HIGH = 100e-3


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def inverter(name, output, node_in, size):
    nmos = NMOS_UNIT * size
    pmos = PMOS_UNIT * size
    return [f"xn{name} {output} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={nmos:.4g} l={LENGTH} {junctions(nmos)}",
            f"xp{name} {output} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={pmos:.4g} l={LENGTH} {junctions(pmos)}"]


def label(size, load):
    return f"k{size}_c{int(round(load * 1e15))}"


# ----------------------------------------------------------------------------
# Inverter delay
# ----------------------------------------------------------------------------

def inverter_deck(corner):
    """Each size drives each load from an ideal edge; rise and fall delays at vdd/2."""
    period = 4e-9
    half = corner.vdd / 2
    lines = [ngspice_io.deck_header(f"inverter delay at {corner.name}", corner)]
    lines.append("vdd vdd 0 {vdd}")
    lines.append(f"vin in 0 pulse(0 {{vdd}} 0.5n {EDGE} {EDGE} {period / 2} {period})")
    names = []
    for size in SIZES:
        for load in INVERTER_LOADS:
            tag = label(size, load)
            lines += inverter(tag, f"out_{tag}", "in", size)
            lines.append(f"cl_{tag} out_{tag} 0 {load}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("tran 2p 4.5n")
    for size in SIZES:
        for load in INVERTER_LOADS:
            tag = label(size, load)
            lines.append(f"meas tran tphl_{tag} trig v(in) val={half} rise=1 targ v(out_{tag}) val={half} fall=1")
            lines.append(f"meas tran tplh_{tag} trig v(in) val={half} fall=1 targ v(out_{tag}) val={half} rise=1")
            names += [f"tphl_{tag}", f"tplh_{tag}"]
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def inverter_rows(corner, values):
    rows = []
    for size in SIZES:
        for load in INVERTER_LOADS:
            tag = label(size, load)
            fall = values[f"tphl_{tag}"]
            rise = values[f"tplh_{tag}"]
            if fall <= 0 or rise <= 0:
                raise ngspice_io.NgspiceError(f"inverter {tag} has a delay that is not positive")
            rows.append(["inverter", corner.name, size, NMOS_UNIT * size, PMOS_UNIT * size, LENGTH, load,
                         fall, rise, (fall + rise) / 2])
    return rows


INVERTER_COLUMNS = ["cell", "corner", "size", "wn_um", "wp_um", "l_um", "load_f", "tphl_s", "tplh_s", "tpd_s"]


# ----------------------------------------------------------------------------
# Latch regeneration
# ----------------------------------------------------------------------------

def latch_deck(corner):
    """Cross-coupled inverter pairs released 1 mV apart about vdd/2."""
    middle = corner.vdd / 2
    lines = [ngspice_io.deck_header(f"latch regeneration at {corner.name}", corner)]
    lines.append("vdd vdd 0 {vdd}")
    initial = []
    names = []
    for size in SIZES:
        for load in LATCH_LOADS:
            tag = label(size, load)
            lines += inverter(f"a_{tag}", f"a_{tag}", f"b_{tag}", size)
            lines += inverter(f"b_{tag}", f"b_{tag}", f"a_{tag}", size)
            lines.append(f"cla_{tag} a_{tag} 0 {load}")
            lines.append(f"clb_{tag} b_{tag} 0 {load}")
            initial += [f"v(a_{tag})={middle + LATCH_START / 2:.6g}", f"v(b_{tag})={middle - LATCH_START / 2:.6g}"]
    lines.append(".ic " + " ".join(initial))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("tran 1p 2n uic")
    for size in SIZES:
        for load in LATCH_LOADS:
            tag = label(size, load)
            lines.append(f"let d_{tag} = v(a_{tag}) - v(b_{tag})")
            lines.append(f"meas tran tlow_{tag} when d_{tag}={LATCH_LOW} rise=1")
            lines.append(f"meas tran thigh_{tag} when d_{tag}={LATCH_HIGH} rise=1")
            names += [f"tlow_{tag}", f"thigh_{tag}"]
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def regeneration_tau(time_low, time_high, low=LATCH_LOW, high=LATCH_HIGH):
    """Time constant of exponential growth from the times at which it crosses two levels."""
    if not 0 < low < high:
        raise ngspice_io.NgspiceError(f"levels {low} and {high} are not increasing and positive")
    if time_high <= time_low:
        raise ngspice_io.NgspiceError(f"latch reached {high} V at {time_high} s, not after {low} V at {time_low} s")
    return (time_high - time_low) / math.log(high / low)


def latch_rows(corner, values):
    rows = []
    for size in SIZES:
        for load in LATCH_LOADS:
            tag = label(size, load)
            tau = regeneration_tau(values[f"tlow_{tag}"], values[f"thigh_{tag}"])
            rows.append(["latch", corner.name, size, NMOS_UNIT * size, PMOS_UNIT * size, LENGTH, load, tau])
    return rows


LATCH_COLUMNS = ["cell", "corner", "size", "wn_um", "wp_um", "l_um", "load_f", "tau_s"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def sweep(corner_names, out_dir, workdir):
    inverter_table, latch_table = [], []
    for name in corner_names:
        corner = ngspice_io.CORNERS[name]
        deck, names = inverter_deck(corner)
        log = ngspice_io.run(deck, workdir, f"inverter_{name}")
        inverter_table += inverter_rows(corner, ngspice_io.read_measures(log, names))
        deck, names = latch_deck(corner)
        log = ngspice_io.run(deck, workdir, f"latch_{name}")
        latch_table += latch_rows(corner, ngspice_io.read_measures(log, names))
    paths = [Path(out_dir) / "inverter_delay.csv", Path(out_dir) / "latch_tau.csv"]
    ngspice_io.write_csv(paths[0], GENERATOR, INVERTER_COLUMNS, inverter_table)
    ngspice_io.write_csv(paths[1], GENERATOR, LATCH_COLUMNS, latch_table)
    return paths


def main(argv=None):
    return ngspice_io.command_line(GENERATOR, "Tabulate inverter delay and latch regeneration against size.",
                                   sweep, TABLES, argv)


if __name__ == "__main__":
    sys.exit(main())
