#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_gmid.py  gm/ID and drive tables of the core devices
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import ngspice_io

GENERATOR = "sizing/sweep_gmid.py"
TABLES = Path(__file__).resolve().parent / "tables"

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0)
WIDTH = 1.0
VGS_STEP = 0.02
PARAMETERS = ("id", "gm", "gds", "cgg")

# Bottom-plate driver: source and well on VREF, gate at ground
DRIVE_SOURCE = 1.0
DRIVE_STEP = 0.02


def instance(device, length):
    return f"x{device}_{int(round(length * 100))}"


def vector(device, length, parameter):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{parameter}]"


def junctions(width):
    # Single finger with 0.29 um of diffusion beyond the gate
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


# ----------------------------------------------------------------------------
# gm/ID sweep
# ----------------------------------------------------------------------------

def gmid_deck(corner, table_file):
    """Every device and length at |VDS| = vdd/2 against one |VGS| sweep."""
    lines = [ngspice_io.deck_header(f"gm/ID sweep at {corner.name}", corner)]
    lines.append("vdd vdd 0 {vdd}")
    lines.append("vgs g 0 0")
    lines.append("vmid mid 0 {vdd/2}")
    lines.append("egp gp vdd g 0 -1")
    for device in DEVICES:
        for length in LENGTHS:
            name = instance(device, length)
            if device.startswith("n"):
                lines.append(f"{name} mid g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
            else:
                lines.append(f"{name} mid gp vdd vdd sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
    vectors = [vector(device, length, parameter)
               for device in DEVICES for length in LENGTHS for parameter in PARAMETERS]
    lines += ngspice_io.dc_sweep_control("vgs", 0, corner.vdd, VGS_STEP, vectors, table_file)
    return "\n".join(lines) + "\n", vectors


def gmid_rows(corner, table):
    rows = []
    for device in DEVICES:
        for length in LENGTHS:
            for index, vgs in enumerate(table["scale"]):
                values = {parameter: abs(table[vector(device, length, parameter)][index]) for parameter in PARAMETERS}
                rows.append([device, corner.name, length, WIDTH, vgs, corner.vdd / 2,
                             *small_signal(values["id"], values["gm"], values["gds"], values["cgg"], WIDTH)])
    return rows


def small_signal(drain_current, gm, gds, cgg, width):
    """Drain current, gm, gds, cgg and the figures derived from them, for one bias point.

    fT is gm / (2 pi cgg), the intrinsic figure without junction or wire loads.
    """
    if drain_current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0 or width <= 0:
        raise ngspice_io.NgspiceError(
            f"operating point has id={drain_current}, gm={gm}, gds={gds}, cgg={cgg}, w={width}")
    return [drain_current, gm, gds, cgg,
            gm / drain_current, drain_current / width, gm / gds, gm / (2 * math.pi * cgg)]


GMID_COLUMNS = ["device", "corner", "l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f",
                "gm_id_per_v", "id_w_a_per_um", "gm_gds", "ft_hz"]


# ----------------------------------------------------------------------------
# Driver sweep at VREF
# ----------------------------------------------------------------------------

def drive_deck(corner, table_file):
    """pfet_01v8 with source and well on VREF and its gate at ground, against VSD."""
    lines = [ngspice_io.deck_header(f"pfet_01v8 drive from VREF at {corner.name}", corner)]
    lines.append(f"vsrc src 0 {DRIVE_SOURCE}")
    lines.append("vsd src d 0")
    for length in LENGTHS:
        lines.append(f"{instance('pfet_01v8', length)} d 0 src src sky130_fd_pr__pfet_01v8 "
                     f"w={WIDTH} l={length} {junctions(WIDTH)}")
    vectors = [vector("pfet_01v8", length, parameter) for length in LENGTHS for parameter in ("id", "gds")]
    lines += ngspice_io.dc_sweep_control("vsd", DRIVE_STEP, DRIVE_SOURCE, DRIVE_STEP, vectors, table_file)
    return "\n".join(lines) + "\n", vectors


def drive_rows(corner, table):
    rows = []
    for length in LENGTHS:
        for index, vsd in enumerate(table["scale"]):
            current = abs(table[vector("pfet_01v8", length, "id")][index])
            gds = abs(table[vector("pfet_01v8", length, "gds")][index])
            rows.append(["pfet_01v8", corner.name, length, WIDTH, DRIVE_SOURCE, vsd,
                         *drive_figures(current, gds, vsd, WIDTH)])
    return rows


def drive_figures(current, gds, vsd, width):
    """Current per width, large-signal and small-signal resistance times width."""
    if current <= 0 or gds <= 0 or vsd <= 0:
        raise ngspice_io.NgspiceError(f"driver point has id={current}, gds={gds}, vsd={vsd}")
    return [current, current / width, vsd / current * width, width / gds]


DRIVE_COLUMNS = ["device", "corner", "l_um", "w_um", "vsg_v", "vsd_v", "id_a", "id_w_a_per_um",
                 "r_w_ohm_um", "rds_w_ohm_um"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def sweep(corner_names, out_dir, workdir):
    written = []
    for name in corner_names:
        corner = ngspice_io.CORNERS[name]
        deck, vectors = gmid_deck(corner, "gmid.dat")
        ngspice_io.run(deck, workdir, f"gmid_{name}")
        table = ngspice_io.read_table(Path(workdir) / "gmid.dat", vectors)
        path = Path(out_dir) / f"gmid_{name}.csv"
        ngspice_io.write_csv(path, GENERATOR, GMID_COLUMNS, gmid_rows(corner, table))
        written.append(path)
    if "ss_cold" in corner_names:
        corner = ngspice_io.CORNERS["ss_cold"]
        deck, vectors = drive_deck(corner, "drive.dat")
        ngspice_io.run(deck, workdir, "drive_ss_cold")
        table = ngspice_io.read_table(Path(workdir) / "drive.dat", vectors)
        path = Path(out_dir) / "pfet_01v8_vref_drive_ss_cold.csv"
        ngspice_io.write_csv(path, GENERATOR, DRIVE_COLUMNS, drive_rows(corner, table))
        written.append(path)
    return written


def main(argv=None):
    return ngspice_io.command_line(GENERATOR, "Sweep gm/ID, ID/W, gm/gds and fT of the core devices.",
                                   sweep, TABLES, argv)


if __name__ == "__main__":
    sys.exit(main())
