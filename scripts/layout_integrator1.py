# First integrator layout

import argparse
import os
import subprocess
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005
PITCH = 0.8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    # Drop vias between two metals at one point, with landing pads
    names = ["m1", "m2", "m3", "m4"]
    for level in range(names.index(low), names.index(high)):
        if level == 0:
            square(cell, VIA1, x, y, 0.15)
            square(cell, M1, x, y, 0.4)
            square(cell, M2, x, y, 0.4)
        elif level == 1:
            square(cell, VIA2, x, y, 0.2)
            square(cell, M2, x, y, 0.4)
            square(cell, M3, x, y, 0.4)
        else:
            square(cell, VIA3, x, y, 0.2)
            square(cell, M3, x, y, 0.4)
            square(cell, M4, x, y, 0.4)


# Devices from Magic's generators

class Devices:
    def __init__(self, folder):
        self.folder = folder
        self.wanted = {}
        self.cells = {}

    def want(self, kind, **params):
        name = kind.replace("sky130_fd_pr__", "") + "".join(
            f"_{key}{str(value).replace('.', 'p')}" for key, value in sorted(params.items()))
        self.wanted[name] = (kind, params)
        return name

    def generate(self):
        os.makedirs(self.folder, exist_ok=True)
        lines = []
        for name, (kind, params) in sorted(self.wanted.items()):
            if os.path.exists(os.path.join(self.folder, name + ".gds")):
                continue
            lines += [f"load {name}", f"set p [sky130::{kind}_defaults]"]
            lines += [f"dict set p {key} {value}" for key, value in params.items()]
            lines += [f"sky130::{kind}_draw $p", f"save {name}", f"gds write {name}.gds"]
        if lines:
            count = sum(line.startswith("save") for line in lines)
            print(f"layout: generating {count} devices with Magic", flush=True)
            with open(os.path.join(self.folder, "generate.tcl"), "w") as script:
                script.write("\n".join(lines + ["quit -noprompt", ""]))
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "generate.tcl"],
                           cwd=self.folder, check=True, stdout=subprocess.DEVNULL,
                           stderr=subprocess.DEVNULL)
        for name in self.wanted:
            path = os.path.join(self.folder, name + ".gds")
            if not os.path.exists(path):
                sys.exit(f"layout: Magic wrote no {path}")
            cell = gdstk.read_gds(path).cells[0]
            cell.name = name
            self.cells[name] = cell

    def shapes(self, name, layer):
        return [polygon.bounding_box() for polygon in self.cells[name].polygons
                if (polygon.layer, polygon.datatype) == layer]


# Placed items: each draws itself and returns the points where a vertical
# metal3 wire leaves it downwards, as (net, x, y)

class Mos:
    def __init__(self, devices, kind, w, l, nf, drain, gate, source):
        self.devices = devices
        self.name = devices.want(f"sky130_fd_pr__{kind}", w=w, l=l, nf=nf, guard=0, botc=0)
        self.nets = [gate, drain, source]

    def size(self):
        (x0, y0), (x1, y1) = self.devices.cells[self.name].bounding_box()
        self.offset_x = -x0
        self.offset_y = 1.35 - self.diff()[1]
        pads = [b for b in self.devices.shapes(self.name, M1) if b[0][1] > self.diff()[3]]
        top = max(y1, min(b[0][1] for b in pads) + 0.4)
        return max(x1 - x0, PITCH * 3), self.offset_y + top + 0.2

    def diff(self):
        (x0, y0), (x1, y1) = self.devices.shapes(self.name, DIFF)[0]
        return x0, y0, x1, y1

    def draw(self, cell, x, y):
        ox, oy = x + self.offset_x, y + self.offset_y
        cell.add(gdstk.Reference(self.devices.cells[self.name], (snap(ox), snap(oy))))
        _, dy0, _, dy1 = self.diff()
        metal = self.devices.shapes(self.name, M1)
        columns = sorted((b for b in metal if b[0][1] <= dy0 + 0.01), key=lambda b: b[0][0])
        pads = [b for b in metal if b[0][1] > dy1]
        gate_x, drain_x, source_x = (x + 0.4 + PITCH * k for k in range(3))

        # Join gate contacts and lift them
        pad_y0 = oy + min(b[0][1] for b in pads)
        left = min(ox + min(b[0][0] for b in pads), gate_x - 0.2)
        right = max(ox + max(b[1][0] for b in pads), gate_x + 0.2)
        box(cell, M1, left, pad_y0, right, pad_y0 + 0.4)
        gate_y = pad_y0 + 0.2
        stack(cell, gate_x, gate_y, "m1", "m3")

        # Extend drain and source columns down to their bars
        levels = {1: (y + 0.95, drain_x), 0: (y + 0.4, source_x)}
        for parity, (bar_y, exit_x) in levels.items():
            xs = []
            for index, ((cx0, cy0), (cx1, cy1)) in enumerate(columns):
                if index % 2 != parity:
                    continue
                center = ox + (cx0 + cx1) / 2
                xs.append(center)
                box(cell, M1, ox + cx0, bar_y - 0.16, ox + cx1, oy + cy0 + 0.05)
                box(cell, M1, center - 0.13, bar_y - 0.16, center + 0.13, bar_y + 0.16)
                square(cell, VIA1, center, bar_y, 0.15)
            box(cell, M2, min(xs + [exit_x]) - 0.2, bar_y - 0.16, max(xs + [exit_x]) + 0.2,
                bar_y + 0.16)
            square(cell, VIA2, exit_x, bar_y, 0.2)
            square(cell, M3, exit_x, bar_y, 0.4)
        return [(self.nets[0], gate_x, gate_y), (self.nets[1], drain_x, levels[1][0]),
                (self.nets[2], source_x, levels[0][0])]


# Straight unit segments side by side, joined in metal, a dummy at each end

class Resistors:
    def __init__(self, devices, width, length, order, resistors, dummy_net="VSS"):
        self.devices = devices
        kinds = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41"}
        if width in kinds:
            self.name = devices.want(f"sky130_fd_pr__res_high_po_{kinds[width]}", l=length, guard=0)
        else:
            # Magic draws only the standard widths, so lift the width limits of the 1.41 um one
            self.name = devices.want("sky130_fd_pr__res_high_po_1p41", w=width, wmin=width,
                                     wmax=width, l=length, guard=0)
        self.order = ["dummy"] + list(order) + ["dummy"]
        self.resistors = resistors
        self.dummy_net = dummy_net

    def size(self):
        (x0, y0), (x1, y1) = self.devices.cells[self.name].bounding_box()
        self.pitch = snap(x1 - x0 + 1.2)
        self.offset_x = self.pitch / 2
        self.offset_y = -y0
        return self.pitch * len(self.order), y1 - y0 + 0.2

    def draw(self, cell, x, y):
        device = self.devices.cells[self.name]
        metal = sorted(self.devices.shapes(self.name, M1), key=lambda b: b[0][1])
        bottom = (y + self.offset_y + metal[0][0][1], y + self.offset_y + metal[0][1][1])
        top = (y + self.offset_y + metal[1][0][1], y + self.offset_y + metal[1][1][1])

        # Levels on each end pad, counted from the outer end
        def level(end, number):
            offset = 0.25 + 0.75 * number
            return bottom[0] + offset if end == "bottom" else top[1] - offset

        segments = {name: [] for name in self.resistors}
        exits = []
        for index, name in enumerate(self.order):
            cx = x + self.offset_x + index * self.pitch
            cell.add(gdstk.Reference(device, (snap(cx), snap(y + self.offset_y))))
            if name == "dummy":
                # Short both ends to the dummy net
                stack(cell, cx, level("top", 1), "m1", "m2")
                stack(cell, cx, level("bottom", 1), "m1", "m2")
                box(cell, M2, cx - 0.2, level("bottom", 1), cx + 0.2, level("top", 1))
                stack(cell, cx, level("bottom", 0), "m1", "m3")
                exits.append((self.dummy_net, cx, level("bottom", 0)))
                continue
            segments[name].append(cx)

        for rank, (name, (net_a, net_b, count)) in enumerate(self.resistors.items()):
            xs = segments[name]
            if len(xs) != count:
                sys.exit(f"layout: resistor {name} has {len(xs)} segments, not {count}")
            if count == 1:
                # Bring the top end down beside the segment
                cx = xs[0]
                side = cx + self.pitch / 2
                stack(cell, cx, level("bottom", 0), "m1", "m3")
                stack(cell, cx, level("top", 0), "m1", "m3")
                box(cell, M3, cx - 0.2, level("top", 0) - 0.2, side + 0.2, level("top", 0) + 0.2)
                exits += [(net_a, cx, level("bottom", 0)), (net_b, side, level("top", 0))]
                continue
            if count % 2:
                sys.exit(f"layout: resistor {name} needs an even number of segments")
            # Alternate the links between top and bottom, one metal per resistor
            high = "m2" if rank == 0 else "m3"
            link_level = 2 if rank == 0 else 1
            for k in range(count - 1):
                end = "top" if k % 2 == 0 else "bottom"
                link_y = level(end, link_level)
                for cx in (xs[k], xs[k + 1]):
                    stack(cell, cx, link_y, "m1", high)
                layer = M2 if high == "m2" else M3
                box(cell, layer, xs[k] - 0.2, link_y - 0.2, xs[k + 1] + 0.2, link_y + 0.2)
            for cx, net in ((xs[0], net_a), (xs[-1], net_b)):
                stack(cell, cx, level("bottom", 0), "m1", "m3")
                exits.append((net, cx, level("bottom", 0)))
        return exits


class Capacitor:
    def __init__(self, devices, w, l, top, bottom):
        self.devices = devices

        # The generator stops at 30 um, below the 51.4 um C1 units, so lift its limits
        self.name = devices.want("sky130_fd_pr__cap_mim_m3_1", w=w, l=l, wmax=max(w, 30),
                                 lmax=max(l, 30), bconnect=0, tconnect=0)
        self.top, self.bottom = top, bottom

    def size(self):
        (x0, y0), (x1, y1) = self.devices.cells[self.name].bounding_box()
        self.offset_x = -x0
        self.drop = 2.4
        self.offset_y = self.drop - y0
        return x1 - x0, self.offset_y + y1 + 1.4

    def draw(self, cell, x, y):
        ox, oy = x + self.offset_x, y + self.offset_y
        cell.add(gdstk.Reference(self.devices.cells[self.name], (snap(ox), snap(oy))))
        plate = max(self.devices.shapes(self.name, M3), key=lambda b: (b[1][0] - b[0][0]))
        upper = max(self.devices.shapes(self.name, M4), key=lambda b: (b[1][0] - b[0][0]))
        plate_x0, plate_y0 = ox + plate[0][0], oy + plate[0][1]
        bottom_x = plate_x0 + 0.6
        top_x = ox + upper[0][0] + 2.0

        # Bottom plate: a metal3 tab straight down
        box(cell, M3, bottom_x - 0.2, y + 0.2, bottom_x + 0.2, plate_y0 + 0.1)

        # Top plate: a metal4 tab down to a metal3 landing. Keep the landing 1.8 um below the
        # plate, because metal3 of another net must stay 1.34 um from the MIM (capm.11).
        landing = plate_y0 - 1.8
        box(cell, M4, top_x - 0.25, landing - 0.2, top_x + 0.25, oy + upper[0][1] + 0.3)
        stack(cell, top_x, landing, "m3", "m4")
        return [(self.bottom, bottom_x, y + 0.4), (self.top, top_x, landing)]


# Rows, channels and spines

class Block:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.rows = []

    def row(self, kind, items, gap=0.6, order=()):
        self.rows.append((kind, items, gap, list(order)))

    def build(self):
        cell = gdstk.Cell(self.name)
        y = 0.0
        channels = []
        extents = []
        right = 0.0
        for kind, items, gap, order in self.rows:
            sizes = [item.size() for item in items]
            x0 = 1.2 if kind in ("nmos", "pmos") else 0.0

            # Draw once aside to count the nets that the channel below must carry
            nets = set()
            x = x0
            for item, (width, _) in zip(items, sizes):
                nets |= {net for net, _, _ in item.draw(gdstk.Cell("scratch"), x, 0.0)}
                x += width + gap
            if kind in ("nmos", "pmos"):
                nets.add("VDD" if kind == "pmos" else "VSS")

            channel_y0 = y
            row_y = y + 0.8 + PITCH * len(nets)

            # Tall rows get a second tap strip below the devices, within latch-up reach
            tall = kind in ("nmos", "pmos") and max(height for _, height in sizes) > 12
            lift = 0.9 if tall else 0.0
            exits = []
            x = x0
            for item, (width, height) in zip(items, sizes):
                exits += item.draw(cell, x, row_y + lift)
                x += width + gap
            row_top = row_y + lift + max(height for _, height in sizes)
            if kind in ("nmos", "pmos"):
                if tall:
                    self.body(cell, kind, x - gap, row_y + 0.1)
                exits.append(self.body(cell, kind, x - gap, row_top + 0.3))
                if kind == "pmos":
                    bottom = row_y - 0.2 if tall else row_y + 0.9
                    box(cell, NWELL, -0.2, bottom, x - gap + 0.4, row_top + 1.1)
                row_top += 0.9
            right = max(right, x)
            channels.append((channel_y0, row_y, exits, order))
            extents.append((channel_y0, row_top, x - gap + 0.4))
            y = row_top + 0.6

        # Give each net one track per channel and drop the exits onto it
        tracks = {}
        for index, (channel_y0, row_y, exits, order) in enumerate(channels):
            rank_of = lambda net: (order.index(net) if net in order else len(order), net)
            nets = sorted({net for net, _, _ in exits}, key=rank_of)
            for rank, net in enumerate(nets):
                track_y = row_y - 0.6 - rank * PITCH
                xs = [x for n, x, _ in exits if n == net]
                tracks.setdefault(net, []).append([track_y, min(xs), max(xs)])
                for n, x, start in exits:
                    if n == net:
                        box(cell, M3, x - 0.2, track_y - 0.2, x + 0.2, start + 0.2)
                        square(cell, VIA2, x, track_y, 0.2)

        # Join a net's tracks across channels by a spine just clear of the rows it passes.
        # The 2 um also keeps the spines out of the MIM spacing to other metal3.
        spines = []
        labelled = {}
        for net in sorted(tracks, key=lambda net: min(span[0] for span in tracks[net])):
            spans = tracks[net]
            if len(spans) > 1:
                low = min(span[0] for span in spans)
                high = max(span[0] for span in spans)
                spine_x = 2.0 + max(edge for y0, y1, edge in extents
                                    if y0 < high + 0.2 and y1 > low - 0.2)
                while any(abs(spine_x - x) < PITCH - 0.01 and y0 < high + 1.0 and y1 > low - 1.0
                          for x, y0, y1 in spines):
                    spine_x += PITCH
                spines.append((spine_x, low, high))
                for span in spans:
                    span[2] = max(span[2], spine_x)
                    square(cell, VIA2, spine_x, span[0], 0.2)
                box(cell, M3, spine_x - 0.2, low - 0.2, spine_x + 0.2, high + 0.2)
                labelled[net] = (M3, spine_x, (low + high) / 2)
            for track_y, x0, x1 in spans:
                box(cell, M2, x0 - 0.2, track_y - 0.2, x1 + 0.2, track_y + 0.2)
                labelled.setdefault(net, (M2, x0, track_y))
        for port in self.ports:
            if port not in labelled:
                sys.exit(f"layout: port {port} of {self.name} reaches no wire")
            layer, x, y = labelled[port]
            cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=TEXT[layer][0],
                                 texttype=TEXT[layer][1]))
        return cell

    def body(self, cell, kind, right, y0):
        # Tap strip along the row, tied down at its left end
        x0, x1 = 0.2, right
        box(cell, TAP, x0, y0, x1, y0 + 0.41)
        box(cell, NSDM if kind == "pmos" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
        count = int((x1 - x0 - 0.29) / 0.34) + 1
        for k in range(count):
            square(cell, LICON, x0 + 0.205 + 0.34 * k, y0 + 0.205, 0.17)
        box(cell, LI, x0 + 0.04, y0 + 0.08, x0 + 0.205 + 0.34 * (count - 1) + 0.165, y0 + 0.33)
        tie_x = x0 + 0.545
        square(cell, MCON, tie_x, y0 + 0.205, 0.17)
        stack(cell, tie_x, y0 + 0.205, "m1", "m3")
        return ("VDD" if kind == "pmos" else "VSS", tie_x, y0 + 0.205)


# Cells

def nmos(devices, w, l, nf, drain, gate, source):
    return Mos(devices, "nfet_01v8", w, l, nf, drain, gate, source)


def pmos(devices, w, l, nf, drain, gate, source):
    return Mos(devices, "pfet_01v8", w, l, nf, drain, gate, source)


def pair_rows(devices, w, l, nf, first, second, dummy_w):
    # Cross-coupled quad of two matched devices, a dummy at each row end
    dummy = lambda: nmos(devices, dummy_w, l, 1, "VSS", "VSS", "VSS")
    a = lambda: nmos(devices, w, l, nf, *first)
    b = lambda: nmos(devices, w, l, nf, *second)
    return [[dummy(), a(), b(), dummy()], [dummy(), b(), a(), dummy()]]


def ota1(devices):
    block = Block("ota1", ["INP", "INN", "OUTP", "OUTN", "CMC", "IB", "VDD", "VSS"])
    block.row("cap", [Capacitor(devices, 22, 22, "zerop", "OUTP"),
                      Capacitor(devices, 22, 22, "zeron", "OUTN")], gap=2.0)
    block.row("res", [Resistors(devices, 1.41, 2.3, ["zp", "zn"],
                                {"zp": ("stagep", "zerop", 1), "zn": ("stagen", "zeron", 1)}),
                      Resistors(devices, 0.69, 18.25, ["c"] * 4,
                                {"c": ("VDD", "cascode_top", 4)})], gap=1.0)
    for items in pair_rows(devices, 12, 1, 1, ("foldp", "INP", "tail"), ("foldn", "INN", "tail"),
                           6):
        block.row("nmos", items)
    block.row("nmos", [nmos(devices, 11.5, 1, 2, "tail", "IB", "VSS"),
                       nmos(devices, 5, 1, 1, "IB", "IB", "VSS"),
                       nmos(devices, 5, 1, 1, "pbias", "IB", "VSS"),
                       nmos(devices, 5, 1, 1, "pcascode", "IB", "VSS"),
                       nmos(devices, 4, 1, 1, "stagep", "CMC", "VSS"),
                       nmos(devices, 4, 1, 1, "stagen", "CMC", "VSS"),
                       nmos(devices, 12, 0.5, 3, "OUTP", "stagep", "VSS"),
                       nmos(devices, 12, 0.5, 3, "OUTN", "stagen", "VSS")])
    block.row("pmos", [pmos(devices, 17.5, 1, 2, "foldp", "pbias", "VDD"),
                       pmos(devices, 17.5, 1, 2, "foldn", "pbias", "VDD"),
                       pmos(devices, 15, 0.5, 1, "stagep", "pcascode", "foldp"),
                       pmos(devices, 15, 0.5, 1, "stagen", "pcascode", "foldn"),
                       pmos(devices, 8, 1, 1, "reference_mid", "pbias", "VDD"),
                       pmos(devices, 7.5, 0.5, 1, "pbias", "pcascode", "reference_mid"),
                       pmos(devices, 7.5, 0.5, 1, "pcascode", "pcascode", "cascode_top"),
                       pmos(devices, 20, 1, 6, "OUTP", "pbias", "VDD"),
                       pmos(devices, 20, 1, 6, "OUTN", "pbias", "VDD")])
    return block


def cmfb1(devices):
    block = Block("cmfb1", ["OUTP", "OUTN", "CMC", "IB", "VDD", "VSS"])
    block.row("cap", [Capacitor(devices, 15.5, 15.5, "OUTP", "sense"),
                      Capacitor(devices, 15.5, 15.5, "OUTN", "sense"),
                      Capacitor(devices, 11, 11, "reference", "VSS")], gap=2.0)
    block.row("res", [Resistors(devices, 0.35, 62.75, ["p", "n"] * 4,
                                {"p": ("OUTP", "sense", 4), "n": ("OUTN", "sense", 4)}),
                      Resistors(devices, 0.35, 67, ["t", "b"] * 6,
                                {"t": ("VDD", "reference", 6), "b": ("reference", "VSS", 6)})],
              gap=1.0)
    for items in pair_rows(devices, 5, 1, 1, ("sense_drain", "sense", "tail"),
                           ("reference_drain", "reference", "tail"), 5):
        block.row("nmos", items)
    block.row("nmos", [nmos(devices, 5, 0.5, 1, "IB", "IB", "VSS"),
                       nmos(devices, 10, 0.5, 1, "tail", "IB", "VSS"),
                       nmos(devices, 4, 1, 1, "CMC", "CMC", "VSS")])
    block.row("pmos", [pmos(devices, 8, 1, 1, "sense_drain", "sense_drain", "VDD"),
                       pmos(devices, 8, 1, 1, "reference_drain", "reference_drain", "VDD"),
                       pmos(devices, 16, 1, 1, "CMC", "reference_drain", "VDD")])
    return block


# C1 bank, bottom row first. Every part but the single TUNE0 unit of each side is made of
# pairs mirrored through the array centre, and the two TUNE0 units flank the centre.
# P and N alternate along each row, and two dummies close the middle row.
C1_ARRAY = [
    "PF NF P2 NF PF N2 PF NF",
    "NF PF N2 PF NF P2 NF PF",
    "dummy N1 P1 P0 N0 P1 N1 dummy",
    "PF NF P2 NF PF N2 PF NF",
    "NF PF N2 PF NF P2 NF PF",
]

# Channel tracks under the bank and its switches, nearest the row first. Keep the two sides'
# tracks apart, because a coupling across the sides counts twice in the differential loop.
C1_TRACKS = ["CPF", "CP2", "CP1", "CP0", "SUMP", "VSS", "SUMN", "CN0", "CN1", "CN2", "CNF"]
SWITCH_TRACKS = ["CPF", "CP2", "CP1", "CP0", "OUTN", "VSS", "VDD", "FULL", "FULLB", "TUNE2",
                 "TUNE2B", "TUNE1", "TUNE1B", "TUNE0", "TUNE0B", "OUTP", "CN0", "CN1", "CN2", "CNF"]


def integrator1_network(devices):
    block = Block("integrator1_network",
                  ["INP", "INN", "FBP", "FBN", "SUMP", "SUMN", "OUTP", "OUTN", "RESET", "TRIM4",
                   "TRIM3", "TRIM2", "TRIM1", "TRIM0", "SIGN", "ROUND", "FULL", "TUNE2", "TUNE1",
                   "TUNE0", "IB", "VDD", "VSS"])

    # Integrating capacitor bank, common centroid in a ring of dummies
    ring = " ".join(["dummy"] * len(C1_ARRAY[0].split()))
    for labels in [ring] + C1_ARRAY + [ring]:
        units = []
        for label in ["dummy"] + labels.split() + ["dummy"]:
            if label == "dummy":
                units.append(Capacitor(devices, 26.45, 26.45, "VSS", "VSS"))
            else:
                side, part = label[0], label[1:]
                summing, output = ("SUMP", "OUTN") if side == "P" else ("SUMN", "OUTP")
                units.append(Capacitor(devices, 26.45, 26.45, summing, f"C{side}{part}"))
        block.row("cap", units, gap=2.0, order=C1_TRACKS)

    # Bank switches on the OTA output side, with their gate inverters
    controls = [("F", "FULL"), ("2", "TUNE2"), ("1", "TUNE1"), ("0", "TUNE0")]
    fingers = {"F": (20, 10, 20, 5), "2": (22, 3, 17, 2), "1": (16.5, 2, 17, 1),
               "0": (17, 1, 8.5, 1)}
    inverters = {"F": (4, 8)}
    lvt = lambda kind, w, l, nf, drain, gate, source: Mos(devices, f"{kind}_01v8_lvt", w, l, nf,
                                                          drain, gate, source)
    nmos_row, pmos_row = [], []
    for part, control in controls:
        wn, wp = inverters.get(part, (0.42, 0.84))
        nmos_row.append(nmos(devices, wn, 0.15, 1, f"{control}B", control, "VSS"))
        pmos_row.append(pmos(devices, wp, 0.15, 1, f"{control}B", control, "VDD"))
    for part, control in controls:
        wn, nfn, wp, nfp = fingers[part]
        for side, output in (("P", "OUTN"), ("N", "OUTP")):
            # Draw each NMOS finger as a device of its own. At l = 0.15 the generator puts half of
            # a multi-finger device's gate contacts below the diffusion, across the column drops.
            nmos_row += [lvt("nfet", wn, 0.15, 1, f"C{side}{part}", control, output)
                         for _ in range(nfn)]
            pmos_row.append(lvt("pfet", wp, 0.35, nfp, f"C{side}{part}", f"{control}B", output))
    block.row("nmos", nmos_row, order=SWITCH_TRACKS)
    block.row("pmos", pmos_row, order=SWITCH_TRACKS)

    # Input, feedback and gate filter resistors, interdigitated
    block.row("res", [Resistors(devices, 1, 28.65, ["p", "n"] * 2,
                                {"p": ("INP", "SUMP", 2), "n": ("INN", "SUMN", 2)}),
                      Resistors(devices, 1, 30.5, ["p", "n"] * 4,
                                {"p": ("FBP", "SUMP", 4), "n": ("FBN", "SUMN", 4)}),
                      Resistors(devices, 1, 30.2, ["g"] * 2, {"g": ("IB", "GREF", 2)})], gap=1.0)

    # Trim units, point-symmetric over two rows; the centre pair is bit 0 and a dummy.
    # The reference is 40 units of the bit units' geometry, one between each two bit units and
    # two at each row end and at the row centre, so that it shares the bits' centroid and
    # their narrow-width threshold shift.
    first = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]
    second = [None if bit == 0 else bit for bit in reversed(first)]
    for bits in (first, second):
        slots = ["reference"] * 2
        for index, bit in enumerate(bits[:-1]):
            slots += [bit] + ["reference"] * (2 if index == len(bits) // 2 - 1 else 1)
        slots += [bits[-1]] + ["reference"] * 2

        # Fill the slots, a dummy at each row end
        unit = lambda net, gate: nmos(devices, 1, 4, 1, net, gate, "VSS")
        items = [unit("VSS", "VSS")]
        for slot in slots:
            if slot == "reference":
                items.append(unit("IB", "IB"))
            elif slot is None:
                items.append(unit("VSS", "VSS"))
            else:
                items.append(unit(f"D{slot}", "GREF"))
        block.row("nmos", items + [unit("VSS", "VSS")])

    # Half-LSB unit, bit and sign steering
    steering = [nmos(devices, 1, 8, 1, "DH", "GREF", "VSS")]
    for bit in range(4, -1, -1):
        steering += [nmos(devices, 1, 0.15, 1, f"D{bit}", f"TRIM{bit}", "BUS"),
                     nmos(devices, 1, 0.15, 1, f"D{bit}", f"T{bit}B", "VDD")]
    steering += [nmos(devices, 1, 0.15, 1, "DH", "ROUND", "HBUS"),
                 nmos(devices, 1, 0.15, 1, "DH", "RDB", "VDD"),
                 nmos(devices, 2, 0.15, 1, "BUS", "SIGN", "SUMP"),
                 nmos(devices, 2, 0.15, 1, "BUS", "SGB", "SUMN"),
                 nmos(devices, 1, 0.15, 1, "HBUS", "SGB", "SUMP"),
                 nmos(devices, 1, 0.15, 1, "HBUS", "SIGN", "SUMN")]
    block.row("nmos", steering)

    # Inverters and reset switches
    inputs = [("T4B", "TRIM4"), ("T3B", "TRIM3"), ("T2B", "TRIM2"), ("T1B", "TRIM1"),
              ("T0B", "TRIM0"), ("RDB", "ROUND"), ("SGB", "SIGN")]
    block.row("nmos", [nmos(devices, 0.42, 0.15, 1, out, gate, "VSS") for out, gate in inputs]
              + [nmos(devices, 2, 0.15, 1, "RESETB", "RESET", "VSS"),
                 Mos(devices, "nfet_01v8_lvt", 12, 0.35, 1, "SUMP", "RESET", "OUTN"),
                 Mos(devices, "nfet_01v8_lvt", 12, 0.35, 1, "SUMN", "RESET", "OUTP")])
    block.row("pmos", [pmos(devices, 0.84, 0.15, 1, out, gate, "VDD") for out, gate in inputs]
              + [pmos(devices, 4, 0.15, 1, "RESETB", "RESET", "VDD"),
                 Mos(devices, "pfet_01v8_lvt", 12, 0.35, 2, "SUMP", "RESETB", "OUTN"),
                 Mos(devices, "pfet_01v8_lvt", 12, 0.35, 2, "SUMN", "RESETB", "OUTP")])
    return block


BLOCKS = {"ota1": ota1, "cmfb1": cmfb1, "integrator1_network": integrator1_network}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("cells", nargs="*", default=list(BLOCKS))
    args = parser.parse_args()

    devices = Devices(os.path.join(args.out, "devices"))
    blocks = {name: BLOCKS[name](devices) for name in args.cells}
    devices.generate()
    for name, block in blocks.items():
        print(f"layout: drawing {name}", flush=True)
        top = block.build()
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        path = os.path.join(args.out, f"{name}.gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
