#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calcomp.py  Layout of the calibrated comparator in sky130A
# ----------------------------------------------------------------------------

import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "calcomp.sp"
OUTPUT = ROOT / "build" / "gds" / "calcomp.gds"
TOP = "calcomp"

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# ============================================================================
# Rules and pitches (um)
# ============================================================================

GRID = 0.005
PITCH = 0.4            # pin columns, alternately diffusion and gate
CUT = 0.17             # licon and mcon
CUT_PITCH = 0.34
DIFF_END = 0.145       # diffusion beyond the last contact's centre
ENDCAP = 0.13          # poly beyond diffusion
IMPLANT = 0.125        # nsdm and psdm around diffusion
VT = 0.18              # lvtn and hvtp around the gates
FINGER_MAX = 2.0       # widest finger; wider devices are split
MIN_WIDTH = 0.42       # narrowest finger, as nfet_01v8_lvt's models allow
TRACK_PITCH = 0.46     # met2 tracks in both channels
TRACK_HALF = 0.07      # minimum width; vias get pads of their own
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

# The common-centroid quads come first: the input and compensation pairs of
# four fingers each (two or one where a finger would be narrower than the
# models allow), the ABBA strips left of the quads' middle and the BAAB strips
# right of it, each strip between two dummies. The latch follows,
# mirrored about one axis with a substrate tap on it: the devices on latch_p
# and first_p left of it, their partners on latch_n and first_n right of it
# in reverse order. The gates of the set-reset latch and of the ready gate
# that the latch drives are part of the mirrored halves, so that the latch
# nodes stay short. The rest of the set-reset latch and the output close the
# run.
CORE = [
    ("n_lvt", ["tap", ("quad", "xcore/xtrim_p", "xcore/xtrim_n", "abba"),
               ("quad", "xcore/xin_p", "xcore/xin_n", "abba"), "tap",
               ("quad", "xcore/xin_p", "xcore/xin_n", "baab"),
               ("quad", "xcore/xtrim_p", "xcore/xtrim_n", "baab"), "tap"]),
    ("n", ["xcore/xtail"]),
    ("p", ["xcore/xrdy_p1", "xcore/xclr_p1"]),
    ("p_lvt", ["xcore/xfeed_p"]),
    ("p", ["xcore/xload_p", "xcore/xreset_p"]),
    ("n", ["tap", "xcore/xrdy_n1", "xcore/xclr_n1", "xcore/xkeep_p", "xcore/xclear_p",
           "xcore/xdrain_p", "tap", "~xcore/xdrain_n", "~xcore/xclear_n",
           "~xcore/xkeep_n", "~xcore/xset_n1", "~xcore/xrdy_n2"]),
    ("p", ["~xcore/xreset_n", "~xcore/xload_n"]),
    ("p_lvt", ["~xcore/xfeed_n"]),
    ("p", ["~xcore/xset_p1", "~xcore/xrdy_p2", "xcore/xclr_p2", "xcore/xset_p2",
           "xcore/xrdyi_p", "xcore/xclk_p", "xout_p", "xtrim/xdl_p"]),
    ("n", ["xcore/xclr_n2", "xcore/xset_n2", "xcore/xrdyi_n", "xcore/xclk_n",
           "xout_n", "xout_rest", "xtrim/xdl_n"]),
]

# Every other device follows in the schematic's order, in chunks of a few
# gates whose n and p segments sit side by side, so that the input switches
# come first and each gate of the pump logic stays short. A device that a
# table names but the schematic lacks is skipped.
CHUNK = 12

# The pump capacitors come first, next to the pump switches, then hold and
# MC1's gate capacitor as interleaved halves (ABBA) over the pump, the two
# input sampling capacitors as interleaved halves too, and the decoupling of
# the awake rail. Capacitors that no group names are pump capacitors, drawn
# whole. A group whose devices are not all in the schematic is left out, and
# its capacitors are drawn whole among the pump capacitors.
CAPACITORS = [
    ("split", ["xtrim/xhold", "xtrim/xbias"]),
    ("split", ["xtrim/xcopy_p", "xtrim/xcopy_n"]),
    ("whole", ["xdecap"]),
]

# Matched pairs run in a channel of their own below the row, each pair between
# two ground tracks with its two nets side by side: the nets that regenerate
# or integrate nearest the row, then the nets that float or sample, the pump
# nodes among them. The ground tracks are the substrate's only route, and
# the channel above the row holds every other net.
GROUND = "vss"
PAIRS = [
    ("xcore/latch_p", "xcore/latch_n"),
    ("xcore/source_p", "xcore/source_n"),
    ("xcore/first_p", "xcore/first_n"),
    ("inp", "inn"),
    ("hold", "bias"),
    ("xtrim/p_fine", "xtrim/q_fine"),
    ("xtrim/p_coarse", "xtrim/q_coarse"),
    ("xtrim/copy_p", "xtrim/copy_n"),
    ("top", "tap"),
]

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


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(TOP)
        self.pins = []      # (x, net, y) on a pin line, met1 to the track
        self.drops = []     # (x, net, kind, plate_y) from the capacitors
        self.below = set()  # nets routed in the channel below the row

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def pin_y(self, net):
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
        self.pins.append((snap(x), net, y))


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


def device_strip(device, mirrored):
    """Nodes and gates of a device drawn as alternating source and drain."""
    drain, gate, source, _ = device["pins"]
    count = fingers(device)
    nodes = [source if i % 2 == 0 else drain for i in range(count + 1)]
    if mirrored:
        nodes = nodes[::-1]
    return nodes, [gate] * count, device["w"] / count


def quad_fingers(device):
    """Fingers of each device of a quad: four, or fewer where too narrow."""
    for count in (4, 2, 1):
        if device["w"] / count >= MIN_WIDTH:
            return count
    raise SystemExit(f"{device['name']} is narrower than {MIN_WIDTH} um")


def quad_strip(a, b, order):
    """Half of a common-centroid pair: ABBA or BAAB, AB or BA, A or B.

    Neighbouring fingers of one device share their drain, of two devices the
    common source.
    """
    drain_a, gate_a, source, _ = a["pins"]
    drain_b, gate_b, source_b, _ = b["pins"]
    if source != source_b or a["w"] != b["w"] or a["l"] != b["l"]:
        raise SystemExit(f"{a['name']} and {b['name']} do not form a quad")
    count = quad_fingers(a)
    pattern = {4: "abba", 2: "ab", 1: "a"}[count]
    if order == "baab":
        pattern = pattern.translate(str.maketrans("ab", "ba"))
    drains = {"a": drain_a, "b": drain_b}
    nodes = [drains[pattern[0]]]
    for finger, device in enumerate(pattern):
        nodes.append(source if nodes[-1] == drains[device] else drains[device])
        following = pattern[finger + 1:finger + 2]
        if following and (nodes[-1] == source) == (following == device):
            raise SystemExit(f"{a['name']} and {b['name']}: no shared diffusion in {pattern}")
    gates = [{"a": gate_a, "b": gate_b}[d] for d in pattern]
    return nodes, gates, a["w"] / count


def expand(items):
    """Quads with a dummy on each side, a device name as a one-tuple."""
    for item in items:
        if isinstance(item, tuple) and item[0] == "quad":
            yield ("dummy", item[1])
            yield item
            yield ("dummy", item[1])
        else:
            yield (item,) if isinstance(item, str) else item


# ============================================================================
# Row
# ============================================================================


def draw_row(lay, segments, devices):
    """Segments of one flavour each, left to right, with taps between."""
    x = 1.0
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
            if item[0] == "dummy":
                device = devices[item[1]]
                nodes, gates = [body, body], [body]
                width, length = device["w"] / quad_fingers(device), device["l"]
            elif item[0] == "quad":
                _, name_a, name_b, order = item
                nodes, gates, width = quad_strip(devices[name_a], devices[name_b], order)
                length = devices[name_a]["l"]
            else:
                mirrored = item[0].startswith("~")
                device = devices[item[0].lstrip("~")]
                nodes, gates, width = device_strip(device, mirrored)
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


def mim(lay, x, y, w, l, top, bottom, drop_x, draw):
    """One cap_mim_m3_1 plate (w along x) and its two drops to a channel."""
    gap_x = x + w + CAP_MET3 + CAP_GAP / 2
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
    # Top plate: met4 out into the gap right of the plate, then to the track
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


def draw_capacitors(lay, pieces, right, bottom, draw=True):
    """Plates over the right end of the row, ending at x = right."""
    x = right - sum(w + 2 * CAP_MET3 + CAP_GAP for _, w, _ in pieces)
    for device, w, l in pieces:
        x += CAP_MET3
        mim(lay, x, bottom, w, l, device["pins"][0], device["pins"][1], x - CAP_MET3 / 2, draw)
        x += w + CAP_MET3 + CAP_GAP
    return x


# ============================================================================
# Channel
# ============================================================================


def left_edge(spans):
    """Track index of each net, nets with disjoint spans sharing a track."""
    ends, track_of = [], {}
    for low, high, net in sorted(spans):
        for i, end in enumerate(ends):
            if end + SPAN_GAP <= low:
                ends[i] = high
                track_of[net] = i
                break
        else:
            ends.append(high)
            track_of[net] = len(ends) - 1
    return track_of, len(ends)


def pair_bands(pairs, spans, y_of, reach, start, step):
    """Bands of three tracks (ground, A, B) from start, step apart.

    Both tracks of a pair run over the same span, so that both nets carry the
    same wire.
    """
    pairs = [tuple(n for n in pair if n in spans) for pair in pairs]
    pairs = [pair for pair in pairs if pair]
    # First fit in the listed order, so that the first pairs lie nearest the
    # row and have the shortest stubs
    bands, taken = {}, []
    for pair in pairs:
        union = (min(spans[n][0] for n in pair), max(spans[n][1] for n in pair))
        spans.update({n: union for n in pair})
        band = 0
        while any(b == band and union[0] < high + SPAN_GAP and low < union[1] + SPAN_GAP
                  for b, low, high in taken):
            band += 1
        taken.append((band, *union))
        bands[pair] = band
    count = max(bands.values(), default=-1) + 1
    for pair, i in bands.items():
        for j, net in enumerate(pair):
            y_of[net] = start + (3 * i + 1 + j) * step
            reach[net] = start + (3 * i + 2) * step
    return [start + 3 * i * step for i in range(count + 1)]


def assign_tracks(lay):
    """Track height of every net, and the ground tracks of both channels."""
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
    grounds = pair_bands(PAIRS, spans, y_of, reach, LOW_CHANNEL_Y, -TRACK_PITCH)

    # The other nets share tracks where their spans allow, and the tracks
    # with most pins lie lowest, where the stubs are short.
    rest = [(*spans[n], n) for n in spans if n not in y_of and n != GROUND]
    track_of, count = left_edge(rest)
    weight = [0] * count
    for net, i in track_of.items():
        weight[i] += len(points[net])
    rank = {i: k for k, i in enumerate(sorted(range(count), key=lambda i: -weight[i]))}
    for net, i in track_of.items():
        y_of[net] = CHANNEL_Y + rank[i] * TRACK_PITCH
    y_of[GROUND] = grounds[-1]
    return spans, y_of, reach, grounds, CHANNEL_Y + (count - 1) * TRACK_PITCH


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
    pads = {}
    for x, net, pin_y in lay.pins:
        vias = grounds if net == GROUND else [y_of[net]]
        end = reach.get(net, max(vias, key=lambda v: abs(v - pin_y)))
        lay.rect(MET1, x - 0.07, pin_y, x + 0.07, end)
        lay.box(MET1, x, end, 0.13, 0.16)
        for via_y in vias:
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
    names = item[1:3] if isinstance(item, tuple) else [item.lstrip("~")]
    return all(n in devices for n in names)


def placed_names(segments):
    names = set()
    for _, items in segments:
        for item in items:
            if isinstance(item, tuple):
                names.update(item[1:3])
            elif item != "tap":
                names.add(item.lstrip("~"))
    return names


def main():
    subcircuits = read_subcircuits(SCHEMATIC)
    ports = subcircuits[TOP]["ports"]
    devices = {d["name"]: d for d in flatten(subcircuits, TOP, ports)}

    # Devices that no table names, chunk by chunk
    segments = [(f, [i for i in items if exists(i, devices)]) for f, items in CORE]
    taken = placed_names(segments)
    rest = []
    for name, device in devices.items():
        if name in taken or device["model"] == MIM:
            continue
        if device["model"] not in FLAVOURS:
            raise SystemExit(f"no drawing for {name} ({device['model']})")
        rest.append(name)
    order = ["n_lvt", "n", "p", "p_lvt", "p_hvt"]
    for start in range(0, len(rest), CHUNK):
        chunk = rest[start:start + CHUNK]
        for flavour in order:
            names = [n for n in chunk if FLAVOURS[devices[n]["model"]] == flavour]
            if names and segments and segments[-1][0] == flavour:
                segments[-1][1].extend(names)
            elif names:
                segments.append((flavour, names))
        order.reverse()
    segments = [(f, items) for f, items in segments if items]

    groups = [(style, names) for style, names in CAPACITORS
              if all(n in devices for n in names)]
    caps = [n for _, names in groups for n in names]
    missing = [n for n, d in devices.items() if d["model"] == MIM and n not in caps]
    if missing:
        groups.insert(0, ("whole", missing))

    lay = Layout()
    lay.below = {GROUND} | {n for pair in PAIRS for n in pair}
    row_end = draw_row(lay, segments, devices)

    # The plates reach down to the lowest track, which their columns set
    pieces = cap_pieces(groups, devices)
    draw_capacitors(lay, pieces, row_end, 0.0, draw=False)
    *_, grounds, _ = assign_tracks(lay)
    bottom = min(grounds) - 0.3
    lay.drops = []
    draw_capacitors(lay, pieces, row_end, bottom + CAP_MET3)
    spans, y_of, reach, grounds, top_track = assign_tracks(lay)
    draw_channel(lay, ports, spans, y_of, reach, grounds)

    height = max(top_track + 0.5, bottom + max(l for _, _, l in pieces) + 2 * CAP_MET3) - bottom
    print(f"{len(devices)} devices, {len(lay.pins)} pins, {row_end:.1f} um by {height:.1f} um")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lay.library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
