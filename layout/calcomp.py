#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calcomp.py  Layout of the calibrated comparator in sky130A
# ----------------------------------------------------------------------------

import math
import pathlib

import gdstk

import comparator_core

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "calcomp.sp"
OUTPUT = ROOT / "build" / "gds" / "calcomp.gds"
TOP = "calcomp"
CORE_PREFIX = "xcore/"

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================

# The core's script holds the front-end layers and the first two metals
from comparator_core import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY,
                             PSDM, TAP, VIA1)

VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
HVTP = (78, 44)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# ============================================================================
# Rules and pitches (um)
# ============================================================================

# Grid, contacts, diffusion and implant rules are the core's
from comparator_core import (CUT, CUT_PITCH, DIFF_END, ENDCAP, IMPLANT, PITCH, TRACK_HALF, VT,
                             snap)

FINGER_MAX = 4.0       # widest finger; wider devices are split
TRACK_PITCH = 0.46     # met2 tracks in both channels
SPAN_GAP = 0.7         # between two nets that share a track
TAP_EVERY = 12.5       # at most this far from a tap to the next element

DIFF_Y = 0.6                        # bottom of every diffusion
PIN_Y = DIFF_Y + FINGER_MAX + 0.75  # contacts of the pins that rise
CHANNEL_Y = PIN_Y + 0.75            # first track above the row
PIN_LOW = DIFF_Y - 0.75             # contacts of the pins that go down
LOW_CHANNEL_Y = PIN_LOW - 0.75      # first track below the row

# MIM capacitors
CAP_MET3 = 0.5         # met3 bottom plate around capm
CAP_GAP = 2.4          # between two bottom plates, room for a top-plate drop
CAP_VIA_PITCH = 1.0

# ============================================================================
# Netlist reader
# ============================================================================


def read_subcircuits(path, found=None):
    """Every .subckt of a file and of the files it includes."""
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subcircuits(path.parent / words[1].strip("'\""), found)
        elif key == ".subckt":
            current = {"ports": words[2:], "lines": []}
            found[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


def flatten(subcircuits, name, nets, prefix=""):
    """Kit devices of one subcircuit, with nets named as at the top."""
    cell = subcircuits[name]
    mapping = dict(zip(cell["ports"], nets))
    devices = []
    for words in cell["lines"]:
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"{name}: no drawing for element {words[0]}")
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model, pins = plain[-1], plain[:-1]
        local = [mapping.get(p, f"{prefix}{p}") for p in pins]
        path = f"{prefix}{words[0]}"
        if model in subcircuits:
            devices += flatten(subcircuits, model, local, f"{path}/")
        else:
            devices.append({"name": path, "model": model, "pins": local,
                            "w": float(params["w"]), "l": float(params["l"])})
    return devices


# ============================================================================
# Placement tables
# ============================================================================

# The lower row holds the calcomp's switches, right of the comparator core
# (layout/comparator_core.py). Each pump node's move and park switches share one
# diffusion, with the node as its middle terminal, and the n and p strips of
# one node sit on either side of an n-well edge, the fine nodes nearest it.
# The hold side and MC1's side mirror each other about the middle of the
# n-well, and each node's capacitors are drawn right below its
# switches, so that the node carries a few um of wire rather than a track
# along the row (Design notes, section 7.5).
PUMP = [
    ("n_lvt", ["tap", ("chain", "xtrim/xcmove_n", "xtrim/xcpark_n"),
               ("chain", "xtrim/xfmove_n", "xtrim/xfpark_n")]),
    ("p_lvt", [("chain", "xtrim/xfmove_p", "xtrim/xfpark_p"),
               ("chain", "xtrim/xcmove_p", "xtrim/xcpark_p"),
               ("chain", "xtrim/xqcmove_p", "xtrim/xqcpark_p"),
               ("chain", "xtrim/xqfmove_p", "xtrim/xqfpark_p")]),
    ("n_lvt", [("chain", "xtrim/xqfmove_n", "xtrim/xqfpark_n"),
               ("chain", "xtrim/xqcmove_n", "xtrim/xqcpark_n"), "tap"]),
]
PUMP_CAPACITORS = {
    "xtrim/p_fine":   ["xtrim/xfine", "xtrim/xfine_b"],   # top plates drop into one gap
    "xtrim/q_fine":   ["xtrim/xqfine", "xtrim/xqfine_b"],
    "xtrim/p_coarse": ["xtrim/xcoarse"],
    "xtrim/q_coarse": ["xtrim/xqcoarse"],
}

# The calibration's switches follow the core in the lower row: the input
# switches, the copies' sampling, the hold precharge and the pump, every
# device whose nets run in the matched channel below that row.
SWITCHES = [
    ("p_lvt", ["xtrim/xtop_p", "xtrim/xcal_p", "xtrim/xinn_p"]),
    ("n_lvt", ["xtrim/xinn_n", "xtrim/xcal_n", "xtrim/xtop_n",
               "xtrim/xsmp_pn", "xtrim/xdum_pn", "xtrim/xsmp_ph", "xtrim/xsmp_nh",
               "xtrim/xdum_nn", "xtrim/xsmp_nn"]),
    ("p_lvt", ["xtrim/xsmp_pp", "xtrim/xdum_pp", "xtrim/xdum_np", "xtrim/xsmp_np",
               "xtrim/xpre_p", "xtrim/xbpre_p"]),
    ("n_lvt", ["xtrim/xpre_n", "xtrim/xbpre_n"]),
]

# The gates sit in an upper row, drawn mirrored about the channel that both
# rows share, a group to a function with each group's n and p devices on
# either side of one n-well edge. The direction latch and the output come
# first, next to the core's decision nodes, then the pump's timing and the
# gates it drives above the pump, the plate drivers, and the switch drivers
# above the switches.
# Devices that share a terminal are chained on one diffusion.
GATES = [
    # Direction latch and output
    ("n", ["xout_rest", "xout_n", ("chain", "xtrim/xdl_n", "xtrim/xdk_n"),
           ("chain", "xtrim/xdli_n", "xtrim/xdlb_n")]),
    ("p", [("chain", "xtrim/xdli_p", "xtrim/xdlb_p"), ("chain", "xtrim/xdl_p", "xtrim/xdk_p"),
           "xout_p"]),
    # Move and park timing
    ("p", [("chain", "xtrim/xarmi_p", "xtrim/xarm_p1", "xtrim/xarm_p2"),
           ("chain", "xtrim/xmd1_p", "xtrim/xmov_p1", "xtrim/xmov_p2"),
           ("chain", "xtrim/xmd2_p", "xtrim/xmd3_p"),
           ("chain", "xtrim/xmd4_p", "xtrim/xprk_p1", "xtrim/xprk_p2"),
           ("chain", "xtrim/xpd1_p", "xtrim/xwt_p1", "xtrim/xwt_p2"), "xtrim/xpd2_p"]),
    ("n", ["xtrim/xpd2_n", ("chain", "xtrim/xpd1_n", "xtrim/xwt_n1", "xtrim/xwt_n2"),
           ("chain", "xtrim/xmd4_n", "xtrim/xprk_n1", "xtrim/xprk_n2"),
           ("chain", "xtrim/xmd2_n", "xtrim/xmd3_n"),
           ("chain", "xtrim/xmd1_n", "xtrim/xmov_n1", "xtrim/xmov_n2"),
           ("chain", "xtrim/xarmi_n", "xtrim/xarm_n1", "xtrim/xarm_n2")]),
    # Swing latch, coarse gating, park_cal and the coarse latch
    ("n", [("chain", "xtrim/xsws_n1", "xtrim/xsws_n2", "xtrim/xswr_n1", "xtrim/xswr_n2"),
           ("chain", "xtrim/xmcg_n1", "xtrim/xmcg_n2"), "xtrim/xmcgi_n",
           ("chain", "xtrim/xscg_n1", "xtrim/xscg_n2"), "xtrim/xscgi_n",
           ("chain", "xtrim/xpc_n1", "xtrim/xpc_n2"), "xtrim/xpci_n",
           ("chain", "xtrim/xcl_n", "xtrim/xck_n"), ("chain", "xtrim/xcli_n", "xtrim/xclb_n")]),
    ("p", [("chain", "xtrim/xcli_p", "xtrim/xclb_p"), ("chain", "xtrim/xcl_p", "xtrim/xck_p"),
           ("chain", "xtrim/xpci_p", "xtrim/xpc_p1", "xtrim/xpc_p2"),
           ("chain", "xtrim/xscgi_p", "xtrim/xscg_p1", "xtrim/xscg_p2"),
           ("chain", "xtrim/xmcgi_p", "xtrim/xmcg_p1", "xtrim/xmcg_p2"),
           ("chain", "xtrim/xsws_p2", "xtrim/xsws_p1", "xtrim/xswr_p1", "xtrim/xswr_p2")]),
    # Plate drivers
    ("p", [("chain", "xtrim/xsf_p1", "xtrim/xsf_p3", "xtrim/xsf_p4", "xtrim/xsf_p2"),
           ("chain", "xtrim/xsci_p", "xtrim/xsfi_p"),
           ("chain", "xtrim/xsc_p1", "xtrim/xsc_p3", "xtrim/xsc_p4", "xtrim/xsc_p2")]),
    ("n", [("chain", "xtrim/xsc_n2", "xtrim/xsc_n1", "xtrim/xsc_n3", "xtrim/xsc_n4"),
           ("chain", "xtrim/xsfi_n", "xtrim/xsci_n"),
           ("chain", "xtrim/xsf_n2", "xtrim/xsf_n1", "xtrim/xsf_n3", "xtrim/xsf_n4")]),
    # Switch drivers
    ("n", [("chain", "xtrim/xcali_n", "xtrim/xhpri_n"),
           ("chain", "xtrim/xsmp_n2", "xtrim/xsmp_n3"),
           ("chain", "xtrim/xsmp_n1", "xtrim/xsmpi_n"), "xtrim/xclki_n"]),
    ("p", [("chain", "xtrim/xclki_p", "xtrim/xsmpi_p"),
           ("chain", "xtrim/xsmp_p1", "xtrim/xsmp_p2", "xtrim/xsmp_p3"), "xtrim/xhpri_p",
           "xtrim/xcali_p"]),
    # Sleep header
    ("p_hvt", ["xheader"]),
]

# Below the lower row, right of the pump capacitors: the two input sampling
# capacitors as interleaved halves (ABBA), hold and MC1's gate capacitor as
# interleaved halves, and the decoupling of the awake rail. Capacitors that no
# group names are drawn whole at the head of the line, as is a group whose
# devices are not all in the schematic.
CAPACITORS = [
    ("split", ["xtrim/xcopy_p", "xtrim/xcopy_n"]),
    ("split", ["xtrim/xhold", "xtrim/xbias"]),
    ("whole", ["xdecap"]),
]

# Matched and floating nets run in a channel of their own below the lower
# row, in bands of a ground track and one or two nets: the comparator's
# inputs and the fine pump nodes nearest the row, then the top plate and the
# coarse pump nodes, the tap, the copies and the hold pair. Each input runs
# alone between ground tracks: on neighbouring tracks they coupled by 3.2 fF,
# through which the positive input's rise from vpre to the tap in each
# conversion lifted the floating negative copy by about 4.5 mV at tap 7
# (Design notes, section 7.20); apart they couple by 1.0 fF. Each pump node
# runs alone between its ground tracks, because the packets of p and q nodes
# move in opposite directions and 1.8 fF between the fine pair took a share
# of each. The top plate runs alone too, so that it carries 5.5 fF of wire in
# each comparator rather than the tap's whole span. The ground tracks are the
# substrate's only route, and the channel above the lower row holds every
# other net.
GROUND = "vss"

# The upper row takes its supplies and substrate from rails on its outer
# side, so that their stubs never share a column with a signal's. The core's
# supply pads reach the same rails, and straps past the right end join them
# to the nets' tracks in the channels.
RAILS = {"vss": "vss@upper", "awake": "awake@upper", "vdd": "vdd@upper"}
LOWER_BANDS = [
    [("inp",), ("xtrim/p_fine",), ("xtrim/q_fine",)],
    [("inn",)],
    [("top",), ("xtrim/p_coarse",)],
    [("xtrim/q_coarse",)],
    [("tap",)],
    [("xtrim/copy_p", "xtrim/copy_n")],
    [("hold", "bias")],
]
PAIRS = [pair for band in LOWER_BANDS for pair in band]

# Tracks of the channel between the rows, from the lowest up. A net with a
# pin in the lower row must lie below every net whose pin in the upper row
# shares its column, so the lower row's supply comes first, then the nets
# that reach both rows (the switches' and the pump's controls and the plate
# drivers), and above them the nets of the upper row alone. Nets on the core's
# upper pads lie above the core.
UPPER_TRACKS = [
    ["vdd"],
    ["cal", "awake"],
    ["hpre"],
    ["xtrim/sample"],
    ["xtrim/sample_b"],
    ["xtrim/hpre_b"],
    ["xtrim/park"],
    ["xtrim/park_b"],
    ["xtrim/move_b"],
    ["xtrim/move"],
    ["xtrim/move_coarse"],
    ["xtrim/move_coarse_b"],
    ["xtrim/step_fine"],
    ["xtrim/step_fine_b"],
    ["xtrim/cal_b"],
    ["xtrim/step_coarse"],
    ["xtrim/step_coarse_b"],
    ["out", "xtrim/arm_mid", "xtrim/mov_mid", "xtrim/prk_mid", "xtrim/wt_mid", "xtrim/mcg_mid",
     "xtrim/scg_mid", "xtrim/pc_mid", "coarse", "xtrim/sws_mid", "xtrim/swr_mid", "xtrim/sf_mid",
     "xtrim/sc_mid", "xtrim/sc_a", "xtrim/sc_b", "xtrim/sf_a", "xtrim/sf_b", "xtrim/smp_low",
     "pre"],
    ["xtrim/hold_dir", "xtrim/arm_b", "xtrim/swing", "xtrim/clk_b"],
    ["xtrim/arm", "xtrim/swing_b", "xtrim/smp_mid"],
    ["xtrim/move_slow", "xtrim/coarse_held"],
    ["xtrim/move_later", "xtrim/swing_coarse_b"],
    ["xtrim/wait", "xtrim/swing_coarse"],
    ["xtrim/park_late"],
    ["xtrim/move_late"],
    ["xtrim/dir"],
    ["xtrim/dir_b"],
    ["xtrim/park_cal"],
    ["xtrim/park_cal_b"],
    ["xtrim/hold_coarse"],
    ["xtrim/coarse_b"],
    ["sleep"],
    ["decision_b"],
    ["ready"],
    ["clk"],
]

# Rails beyond the upper row, from the row outwards
OUTER_RAILS = ["vss@upper", "awake@upper", "vdd@upper"]

FLAVOURS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n_lvt",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p_lvt",
    "sky130_fd_pr__pfet_01v8_hvt": "p_hvt",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ============================================================================
# Drawing helpers
# ============================================================================


class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(TOP)
        self.pins = []      # (x, net, y) on a pin line, met1 to the track
        self.drops = []     # (x, net, kind, plate_y) from the capacitors
        self.below = set()  # nets routed in the channel below the row
        self.mirror = None  # y of the axis that the upper row is drawn about

    def flip(self, y):
        return y if self.mirror is None else self.mirror - y

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(self.flip(y0)), snap(self.flip(y1))))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def pin_y(self, net):
        if self.mirror is not None:
            return PIN_LOW if net in RAILS else PIN_Y
        return PIN_LOW if net in self.below else PIN_Y

    def cut_column(self, x, y0, y1, ends):
        """licons up a diffusion column, and li1 from them to the pin lines."""
        count = max(1, int((y1 - y0 - 2 * 0.06 + CUT_PITCH - CUT) // CUT_PITCH))
        first = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
        last = first + (count - 1) * CUT_PITCH
        for i in range(count):
            self.box(LICON, x, first + i * CUT_PITCH, CUT / 2, CUT / 2)
        low = min([first] + ends) - CUT / 2 - 0.08
        high = max([last] + ends) + CUT / 2 + 0.08
        self.rect(LI, x - CUT / 2, low, x + CUT / 2, high)

    def pin(self, x, net, y):
        self.box(MCON, x, y, CUT / 2, CUT / 2)
        self.box(MET1, x, y, CUT / 2 + 0.03, CUT / 2 + 0.06)
        if self.mirror is not None and net in RAILS:
            net = RAILS[net]
        self.pins.append((snap(x), net, self.flip(y)))


# ============================================================================
# Elements of the row
# ============================================================================


def half_pitch(length):
    """Distance from a contact column to the next gate's centre."""
    return PITCH * max(1, math.ceil((CUT / 2 + 0.055 + length / 2) / PITCH - 1e-9))


def strip(lay, x, nodes, gates, width, length):
    """One diffusion with its gates; every node and gate is a pin."""
    step = half_pitch(length)
    columns = [x + i * step for i in range(2 * len(gates) + 1)]
    lay.rect(DIFF, columns[0] - DIFF_END, DIFF_Y, columns[-1] + DIFF_END, DIFF_Y + width)
    for i, net in enumerate(nodes):
        y = lay.pin_y(net)
        lay.cut_column(columns[2 * i], DIFF_Y, DIFF_Y + width, [y])
        lay.pin(columns[2 * i], net, y)
    for i, net in enumerate(gates):
        gx = columns[2 * i + 1]
        y = lay.pin_y(net)
        if y == PIN_Y:
            lay.rect(POLY, gx - length / 2, DIFF_Y - ENDCAP, gx + length / 2, y)
        else:
            lay.rect(POLY, gx - length / 2, y, gx + length / 2, DIFF_Y + width + ENDCAP)
        lay.box(POLY, gx, y, max(length / 2, CUT / 2 + 0.05), CUT / 2 + 0.08)
        lay.box(LICON, gx, y, CUT / 2, CUT / 2)
        lay.box(NPC, gx, y, CUT / 2 + 0.1, CUT / 2 + 0.1)
        lay.box(LI, gx, y, CUT / 2, CUT / 2 + 0.08)
        lay.pin(gx, net, y)
    return columns[0] - DIFF_END, columns[-1] + DIFF_END, columns[-1] + PITCH


def tap(lay, x, net):
    half = CUT / 2 + 0.12
    ends = [lay.pin_y(net)]
    lay.rect(TAP, x - half, DIFF_Y, x + half, DIFF_Y + 1.0)
    lay.cut_column(x, DIFF_Y, DIFF_Y + 1.0, ends)
    for y in ends:
        lay.pin(x, net, y)
    return x - half, x + half, x + PITCH


def fingers(device):
    """Fingers of at most FINGER_MAX; LVS adds the widths of parallel ones."""
    return max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))


def device_strip(device):
    """Nodes and gates of a device drawn as alternating source and drain."""
    drain, gate, source, _ = device["pins"]
    count = fingers(device)
    nodes = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return nodes, [gate] * count, device["w"] / count


def chain_strip(chain):
    """Devices on one diffusion, each sharing a terminal with the next."""
    first, rest = chain[0], chain[1:]
    if any(d["w"] != first["w"] or d["l"] != first["l"] or fingers(d) != 1 for d in chain):
        raise SystemExit(f"{first['name']}: a chain needs one size and one finger")
    ends = lambda d: [d["pins"][0], d["pins"][2]]
    shared = [n for n in ends(first) if n in ends(rest[0])]
    if not shared:
        raise SystemExit(f"{first['name']} and {rest[0]['name']} share no terminal")
    nodes = [next(n for n in ends(first) if n != shared[0] or ends(first).count(n) > 1), shared[0]]
    for device in rest:
        terminals = ends(device)
        if nodes[-1] not in terminals:
            raise SystemExit(f"{device['name']} does not continue its chain")
        terminals.remove(nodes[-1])
        nodes.append(terminals[0])
    return nodes, [d["pins"][1] for d in chain], first["w"]


def expand(items):
    """Each item as a tuple, a device name as a one-tuple."""
    for item in items:
        yield (item,) if isinstance(item, str) else item


# ============================================================================
# Row
# ============================================================================


def draw_row(lay, segments, devices, x=1.0):
    """Segments of one flavour each, left to right, with taps between."""
    last_tap = {"n": -1e9, "p": -1e9}
    for flavour, items in segments:
        kind = flavour[0]
        body = "vss" if kind == "n" else "vdd"
        runs, run = [], []
        if kind == "p":
            last_tap[kind] = -1e9
        start = x
        for item in expand(items):
            if item == ("tap",) or x - last_tap[kind] > TAP_EVERY:
                if run:
                    runs.append(run)
                    run = []
                low, high, x = tap(lay, x, body)
                implant = NSDM if kind == "p" else PSDM
                lay.rect(implant, low - IMPLANT, DIFF_Y - IMPLANT, high + IMPLANT, DIFF_Y + 1.0 + IMPLANT)
                last_tap[kind] = x
                x += PITCH
            if item == ("tap",):
                continue
            if item[0] == "chain":
                nodes, gates, width = chain_strip([devices[n] for n in item[1:]])
                length = devices[item[1]]["l"]
            else:
                device = devices[item[0]]
                nodes, gates, width = device_strip(device)
                length = device["l"]
            low, high, x = strip(lay, x, nodes, gates, width, length)
            x += PITCH
            run.append((low, high, length))
        if run:
            runs.append(run)
        for run in runs:
            low = min(r[0] for r in run)
            high = max(r[1] for r in run)
            lay.rect(NSDM if kind == "n" else PSDM, low - IMPLANT, DIFF_Y - IMPLANT - 0.05,
                     high + IMPLANT, DIFF_Y + FINGER_MAX + IMPLANT)
            if flavour.endswith("_lvt"):
                lay.rect(LVTN, low - VT, DIFF_Y - ENDCAP - VT, high + VT, DIFF_Y + FINGER_MAX + VT)
            if flavour.endswith("_hvt"):
                lay.rect(HVTP, low - VT, DIFF_Y - ENDCAP - VT, high + VT, DIFF_Y + FINGER_MAX + VT)
        if kind == "p":
            # Reaches halfway to the next segment, so that neighbouring
            # wells merge instead of standing too close
            lay.rect(NWELL, start - 1.0, DIFF_Y - 0.45, x + 0.2, DIFF_Y + FINGER_MAX + 0.45)
        x += 2 * PITCH
    return x


# ============================================================================
# Capacitors
# ============================================================================


def mim(lay, x, y, w, l, top, bottom, drop_x, draw, mirrored=False):
    """One cap_mim_m3_1 plate (w along x) and its two drops to a channel.

    The top plate drops in the gap right of the plate, or left of it when
    mirrored.
    """
    gap_x = x - CAP_MET3 - CAP_GAP / 2 if mirrored else x + w + CAP_MET3 + CAP_GAP / 2
    lay.drops.append((gap_x, top, "met4", y + l / 2))
    lay.drops.append((drop_x, bottom, "met3", y))
    if not draw:
        return
    lay.rect(CAPM, x, y, x + w, y + l)
    lay.rect(MET3, x - CAP_MET3, y - CAP_MET3, x + w + CAP_MET3, y + l + CAP_MET3)
    lay.rect(MET4, x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    count_x = max(1, int((w - 1.0) // CAP_VIA_PITCH) + 1)
    count_y = max(1, int((l - 1.0) // CAP_VIA_PITCH) + 1)
    for i in range(count_x):
        for j in range(count_y):
            cx = x + w / 2 + (i - (count_x - 1) / 2) * CAP_VIA_PITCH
            cy = y + l / 2 + (j - (count_y - 1) / 2) * CAP_VIA_PITCH
            lay.box(VIA3, cx, cy, 0.1, 0.1)
    # Top plate: met4 out into the gap beside the plate, then to the track
    if mirrored:
        lay.rect(MET4, gap_x - 0.4, y + l / 2 - 0.5, x + 1.0, y + l / 2 + 0.5)
    else:
        lay.rect(MET4, x + w - 1.0, y + l / 2 - 0.5, gap_x + 0.4, y + l / 2 + 0.5)


def cap_pieces(groups, devices):
    """Plates left to right: (device, w, l)."""
    pieces = []
    for style, names in groups:
        parts = [devices[n] for n in names]
        if style == "split":
            a, b = parts
            pieces += [(d, d["w"], d["l"] / 2) for d in (a, b, b, a)]
        else:
            pieces += [(d, d["w"], d["l"]) for d in parts]
    return pieces


def draw_capacitors(lay, pieces, left, bottom, draw=True):
    """Plates in a line from x = left."""
    x = left
    for device, w, l in pieces:
        x += CAP_MET3
        mim(lay, x, bottom, w, l, device["pins"][0], device["pins"][1], x - CAP_MET3 / 2, draw)
        x += w + CAP_MET3 + CAP_GAP
    return x


def draw_pump_capacitors(lay, pump, devices, bottom, draw=True):
    """Each pump node's plates side by side, under its switches and clear of
    the node before."""
    centres = {}
    for node in pump:
        xs = [x for x, net, _ in lay.pins if net == node]
        centres[node] = sum(xs) / len(xs)
    start = end = -1e9
    for node in sorted(pump, key=centres.get):
        names = pump[node]
        width = sum(devices[n]["w"] + 2 * CAP_MET3 + CAP_GAP for n in names)
        x = max(centres[node] - width / 2, end)
        start = x if start < -1e8 else start
        for i, name in enumerate(names):
            device = devices[name]
            w = device["w"]
            x += CAP_MET3
            drop = x + w + CAP_MET3 / 2 if i else x - CAP_MET3 / 2
            mim(lay, x, bottom, w, device["l"], device["pins"][0], device["pins"][1],
                drop, draw, mirrored=i > 0)
            x += w + CAP_MET3 + CAP_GAP
        end = max(end, x)
    return start, end


# ============================================================================
# Channel
# ============================================================================


def lower_bands(spans, y_of, reach, start, step):
    """Bands of three tracks (ground, A, B) from start, step apart.

    Both tracks of a pair run over the same span, so that both nets carry the
    same wire.
    """
    for band, pairs in enumerate(LOWER_BANDS):
        for pair in pairs:
            pair = [n for n in pair if n in spans]
            if not pair:
                continue
            union = (min(spans[n][0] for n in pair), max(spans[n][1] for n in pair))
            spans.update({n: union for n in pair})
            for j, net in enumerate(pair):
                y_of[net] = start + (3 * band + 1 + j) * step
                reach[net] = start + (3 * band + 2) * step
    return [start + 3 * band * step for band in range(len(LOWER_BANDS) + 1)]


def assign_tracks(lay):
    """Track height of every net from the tables, and the ground tracks."""
    points = {}
    for x, net, _ in lay.pins:
        points.setdefault(net, []).append(x)
    for x, net, *_ in lay.drops:
        points.setdefault(net, []).append(snap(x))
    spans = {net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in points.items()}

    # Every ground stub is tied to every ground track. The stubs of both nets
    # of a pair reach the farther track of the two, so that both see the same
    # wiring beside them.
    y_of, reach = {}, {}
    grounds = lower_bands(spans, y_of, reach, LOW_CHANNEL_Y, -TRACK_PITCH)
    y_of[GROUND] = grounds[-1]
    for i, nets in enumerate(UPPER_TRACKS):
        for net in nets:
            y_of[net] = CHANNEL_Y + i * TRACK_PITCH
    for i, net in enumerate(OUTER_RAILS):
        y_of[net] = lay.axis - LOW_CHANNEL_Y + i * TRACK_PITCH
    check_tracks(lay, spans, y_of)
    return spans, y_of, reach, grounds, CHANNEL_Y + (len(UPPER_TRACKS) - 1) * TRACK_PITCH


def check_tracks(lay, spans, y_of):
    """Every net on a track of its own span, and no two stubs in one column."""
    for net in spans:
        if net not in y_of:
            raise SystemExit(f"{net} has no track")
    shared = {}
    for net, (low, high) in spans.items():
        if net != GROUND:
            shared.setdefault(y_of[net], []).append((low, high, net))
    for y, row in shared.items():
        row.sort()
        for (_, end, first), (start, _, second) in zip(row, row[1:]):
            if start < end + SPAN_GAP:
                raise SystemExit(f"{first} and {second} overlap on the track at {y:.2f}")
        if hasattr(lay, "core_box"):
            left, right, top = lay.core_box
            if CHANNEL_Y <= y < top + 0.5 and any(low < right + 0.3 and high > left
                                                  for low, high, _ in row):
                raise SystemExit(f"the track at {y:.2f} runs over the core")
    rising = [(x, net, y) for x, net, y in lay.pins if net != GROUND and y < y_of[net]]
    falling = [(x, net, y) for x, net, y in lay.pins if net != GROUND and y > y_of[net]]
    for x, net, y in rising:
        for other_x, other, other_y in falling:
            if other == net or abs(x - other_x) > 0.41:
                continue
            if max(y, y_of[other] - 0.16) < min(y_of[net] + 0.16, other_y) + 0.14 - 1e-6:
                raise SystemExit(f"{net} and {other} meet in the column at {x:.2f}")


def draw_channel(lay, ports, spans, y_of, reach, grounds):
    low_all = min(low for low, _ in spans.values())
    high_all = max(high for _, high in spans.values())
    for y in grounds:
        lay.rect(MET2, low_all, y - TRACK_HALF, high_all, y + TRACK_HALF)
    for net, (low, high) in spans.items():
        y = y_of[net]
        if net != GROUND:
            lay.rect(MET2, low, y - TRACK_HALF, high, y + TRACK_HALF)
        if net in ports:
            lay.rect(MET2_PIN, low, y - TRACK_HALF, high, y + TRACK_HALF)
            lay.cell.add(gdstk.Label(net, (snap(low + 0.2), snap(y)),
                                     layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    pads, placed = {}, {}
    for x, net, pin_y in lay.pins:
        vias = grounds if net == GROUND else [y_of[net]]
        end = reach.get(net, max(vias, key=lambda v: abs(v - pin_y)))
        lay.rect(MET1, x - 0.07, pin_y, x + 0.07, end)
        lay.box(MET1, x, end, 0.13, 0.16)
        for via_y in vias:
            # A stub from each row can land in one column, and then shares
            # the via that the first one placed
            near = [v for v in placed.get(via_y, []) if abs(v - x) < 0.35]
            if near:
                lay.rect(MET1, min(x, near[0]) - 0.13, via_y - 0.16, max(x, near[0]) + 0.13, via_y + 0.16)
                continue
            placed.setdefault(via_y, []).append(x)
            lay.box(VIA1, x, via_y, 0.075, 0.075)
            lay.box(MET1, x, via_y, 0.13, 0.16)
            lay.box(MET2, x, via_y, 0.13, 0.16)
            pads.setdefault(via_y, []).append((x - 0.13, x + 0.13, 0.16))
    for x, net, kind, plate_y in lay.drops:
        y = y_of[net]
        lay.box(VIA2, x, y, 0.1, 0.1)
        lay.box(MET2, x, y, 0.185, 0.14)
        pads.setdefault(y, []).append((x - 0.185, x + 0.185, 0.14))
        if kind == "met3":
            lay.rect(MET3, x - 0.25, min(y, plate_y) - 0.3, x + 0.25, max(y, plate_y) + 0.3)
            continue
        lay.box(MET3, x, y, 0.3, 0.3)
        lay.box(VIA3, x, y, 0.1, 0.1)
        lay.rect(MET4, x - 0.4, min(y, plate_y) - 0.3, x + 0.4, max(y, plate_y) + 0.5)

    # Pads on one track closer than the met2 spacing are bridged
    for y, row in pads.items():
        row.sort()
        for (_, end, half), (start, _, other) in zip(row, row[1:]):
            if 0 < start - end < 0.3:
                lay.rect(MET2, end, y - min(half, other), start, y + min(half, other))


# ============================================================================
# Cell
# ============================================================================


def exists(item, devices):
    if item == "tap":
        return True
    names = item[1:] if isinstance(item, tuple) else [item]
    return all(n in devices for n in names)


def placed_names(segments):
    names = set()
    for _, items in segments:
        for item in items:
            if isinstance(item, tuple):
                names.update(item[1:])
            elif item != "tap":
                names.add(item)
    return names


def segments_of(table, devices):
    """A row's segments, neighbours of one flavour merged."""
    segments = []
    for flavour, items in table:
        items = [i for i in items if exists(i, devices)]
        if items and segments and segments[-1][0] == flavour:
            segments[-1][1].extend(items)
        elif items:
            segments.append((flavour, items))
    return segments


def place_core(lay, core, nets):
    """The comparator core at the left end, its lower pads on the lower pin
    line; returns the x where the lower row may start."""
    cell, pads = core
    (x0, _), (x1, _) = cell.bounding_box()
    low = min(y for _, y in pads.values())
    origin = (snap(1.0 - x0), snap(PIN_LOW - low))
    lay.library.add(cell)
    lay.cell.add(gdstk.Reference(cell, origin))
    for port, (x, y) in pads.items():
        net = nets[port]
        if net in lay.core_only:
            continue
        if y > low and net in RAILS:
            net = RAILS[net]
        lay.pins.append((snap(origin[0] + x), net, origin[1] + y))
    lay.core_box = (origin[0] + x0, origin[0] + x1, origin[1] + max(y for _, y in pads.values()))
    return origin[0] + x1 + 2.0


def build(devices, ports, lower, upper, caps, mirror, core):
    """Both rows, the capacitors and the channels; the upper row about mirror."""
    pieces, pump = caps
    lay = Layout()
    lay.below = {GROUND} | {n for pair in PAIRS for n in pair}
    lay.core_only = core[2]
    start = place_core(lay, core[:2], core[3])
    row_end = draw_row(lay, lower, devices, start)
    lay.mirror = mirror
    row_end = max(row_end, draw_row(lay, upper, devices, start - 1.0))
    lay.mirror = None

    # The plates reach down to the lowest track, which their columns set
    _, pump_end = draw_pump_capacitors(lay, pump, devices, 0.0, draw=False)
    cap_end = draw_capacitors(lay, pieces, pump_end, 0.0, draw=False)

    # Straps past both rows join the upper row's rails to the channels
    strap = max(row_end, cap_end) + 1.0
    for i, net in enumerate((GROUND, "vdd", "awake")):
        x = snap(strap + i * 1.0)
        lay.pins += [(x, net, CHANNEL_Y), (x, RAILS[net], CHANNEL_Y)]
    lay.axis = mirror

    *_, grounds, _ = assign_tracks(lay)
    bottom = min(grounds) - 0.3
    lay.drops = []
    draw_pump_capacitors(lay, pump, devices, bottom + CAP_MET3)
    draw_capacitors(lay, pieces, pump_end, bottom + CAP_MET3)
    spans, y_of, reach, grounds, top_track = assign_tracks(lay)
    draw_channel(lay, ports, spans, y_of, reach, grounds)
    return lay, top_track


def main():
    subcircuits = read_subcircuits(SCHEMATIC)
    ports = subcircuits[TOP]["ports"]
    devices = {d["name"]: d for d in flatten(subcircuits, TOP, ports)}

    lower = segments_of(SWITCHES + PUMP, devices)
    upper = segments_of(GATES, devices)
    taken = placed_names(lower + upper) | {n for n in devices if n.startswith(CORE_PREFIX)}
    for name, device in devices.items():
        if name not in taken and device["model"] != MIM:
            raise SystemExit(f"no place for {name} ({device['model']})")

    groups = [(style, names) for style, names in CAPACITORS
              if all(n in devices for n in names)]
    pump = {node: names for node, names in PUMP_CAPACITORS.items()
            if all(n in devices for n in names)}
    caps = [n for _, names in groups for n in names]
    caps += [n for names in pump.values() for n in names]
    missing = [n for n, d in devices.items() if d["model"] == MIM and n not in caps]
    if missing:
        groups.insert(0, ("whole", missing))
    caps = (cap_pieces(groups, devices), pump)

    # The channel's height sets the upper row's axis: its pin line lies one
    # track pitch and a half above the top track
    # The core's ports on the calcomp's nets; a port that nothing outside the
    # core uses gets no track
    instance = next(w for w in subcircuits[TOP]["lines"] if w[0] == CORE_PREFIX.rstrip("/"))
    plain = [w for w in instance[1:] if "=" not in w]
    nets = dict(zip(subcircuits[plain[-1]]["ports"], plain[:-1]))
    outside = {net for d in devices.values() if not d["name"].startswith(CORE_PREFIX)
               for net in d["pins"]} | set(ports)
    core = (*comparator_core.build(), {n for n in nets.values() if n not in outside}, nets)

    _, top_track = build(devices, ports, lower, upper, caps, 100.0, core)
    mirror = top_track + (CHANNEL_Y - PIN_Y) + PIN_Y
    lay, _ = build(devices, ports, lower, upper, caps, mirror, core)
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"{len(devices)} devices, {len(lay.pins)} pins, {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lay.library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
