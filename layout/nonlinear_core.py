# Torrix nonlinear core layout

import argparse
import math
import os
import re
import struct
import sys
import tempfile
import zlib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
LIBRARY = "SG13_dev"

# GDS layers
POLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)

# routing grid in um
GAP = 0.35           # active to active between units
TAP_SPAN = 15.0      # row length between substrate or well taps
TRACK_PITCH = 0.9    # Metal2 channel tracks
TRACK_WIDTH = 0.2
STUB_WIDTH = 0.16    # Metal1 stubs
SPINE_WIDTH = 0.2    # Metal3 spines between channels
SPINE_PITCH = 0.9
STACK_CLEARANCE = 1.3   # Metal3 spines keep this far from a capacitor's via stacks
GATE_PAD_DROP = 0.5  # poly contact centre below the active
CHANNEL_MARGIN = 0.6
ROW_GAP = 1.2
RESISTOR_SEGMENT = 40.0   # longest rppd segment before folding
RESISTOR_STAGGER = 1.5
RESISTOR_PITCH = 2.0


class LayoutError(Exception):
    pass


def say(text):
    print(text, flush=True)


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise LayoutError(f"cannot read the value '{text}'")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    return number * scale.get(suffix[:1], 1.0)


def read_subckt(path, name):
    """Return the ports and the devices of one subcircuit, keyed by instance name."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    ports = None
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if key.startswith("cw"):
            continue
        if not key.startswith("x"):
            raise LayoutError(f"{path}: element {words[0]} is neither a subcircuit nor a wire load")
        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                k, v = word.split("=", 1)
                params[k.lower()] = parse_value(v)
            else:
                nodes.append(word)
        model = nodes.pop()
        devices[words[0][1:]] = {"model": model, "nets": nodes, "params": params}

    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {name}")
    return ports, devices


# kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def via(self, bottom, top, columns=1, rows=1):
        return self.cell("via_stack", {"b_layer": bottom, "t_layer": top,
                                       "vn_columns": columns, "vn_rows": rows,
                                       "vt1_columns": 1, "vt1_rows": 1,
                                       "vt2_columns": 1, "vt2_rows": 1})


def split_width(width, count):
    """Split a total width into fingers on the 5 nm grid that add up to it exactly.

    A width that does not divide evenly gets fingers one grid step wider, placed in mirrored pairs (and the
    middle finger of an odd count), so the centroid stays in the middle of the device.
    """
    steps = round(width / 0.005)
    if abs(steps * 0.005 - width) > 1e-6:
        return None
    base, extra = divmod(steps, count)
    half = count // 2
    pairs, middle = divmod(extra, 2)
    if middle and count % 2 == 0:
        return None
    left = [base + (1 if half and (i + 1) * pairs // half > i * pairs // half else 0) for i in range(half)]
    centre = [base + middle] if count % 2 else []
    return [round(step * 0.005, 6) for step in left + centre + left[::-1]]


def um(value):
    return f"{value:.6g}u"


# placement patterns

def spread_pattern(counts):
    """Mirror-symmetric sequence of unit names, so every device has its centroid at the middle."""
    left = []
    for order, (name, count) in enumerate(counts.items()):
        half = count // 2
        for i in range(half):
            left.append(((i + 0.5) / half, order, name))
    left.sort()
    names = [entry[2] for entry in left]
    middle = [name for name, count in counts.items() if count % 2]
    return names + middle + names[::-1]


def paired_pattern(counts):
    """Sequence of neighbouring finger pairs, so each pair can share one diffusion.

    The pairs follow spread_pattern. Where two devices have an odd number of pairs, their middle pairs sit
    side by side at the centre, so each of those devices has its centroid half a pair off the middle.
    """
    for name, count in counts.items():
        if count % 2:
            raise LayoutError(f"X{name} has an odd finger count, which a paired row cannot take")
    names = spread_pattern({name: count // 2 for name, count in counts.items()})
    return [name for name in names for _ in range(2)]


def centred_pattern(counts):
    """Mirror-symmetric sequence with each device in one cluster a side, which keeps its nets short."""
    names = [name for name, count in counts.items() for _ in range(count // 2)]
    middle = [name for name, count in counts.items() if count % 2]
    return names + middle + names[::-1]


def block_pattern(counts):
    """Each device in one block, for devices whose matching does not matter."""
    return [name for name, count in counts.items() for _ in range(count)]


PATTERNS = {"spread": spread_pattern, "paired": paired_pattern, "centre": centred_pattern, "block": block_pattern}


def spread(*names):
    return [(name, None) for name in names]


def paired(*names):
    return ("paired", spread(*names))


def centre(*names):
    return ("centre", spread(*names))


def block(*names):
    return ("block", spread(*names))


# cell builder

class Builder:
    def __init__(self, layout, kit, name, ports, devices):
        self.layout = layout
        self.kit = kit
        self.name = name
        self.ports = ports
        self.devices = devices
        self.top = layout.create_cell(name)
        self.placed = {}
        self.y = 0.0
        self.channels = []      # one list of (x, net, y_from) per channel, with its track origin
        self.stacks = []        # (x, y) of via stacks that pass through Metal3
        self.quiet = set()      # nets that get an empty track on each side

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def fingers(self, name):
        """Return the finger count, the width of each finger in um and the gate length in um."""
        if name not in self.devices:
            raise LayoutError(f"{self.name}: instance X{name} is placed but is missing from the schematic")
        device = self.devices[name]
        params = device["params"]
        count = int(round(params.get("ng", 1)))
        widths = split_width(params["w"] * 1e6, count)
        if widths is None:
            raise LayoutError(f"{self.name}: X{name} cannot split w = {params['w'] * 1e6:.6g} um into {count}"
                              " mirror-symmetric fingers on the 5 nm grid")
        for finger in set(widths):
            # the kit's PCell draws no contacts on a narrow finger off the 10 nm grid
            if finger < 0.15 or (finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6):
                raise LayoutError(f"{self.name}: X{name} has fingers of {finger:.4g} um, which the kit's PCell cannot draw")
        return count, widths, round(params["l"] * 1e6, 6)

    # MOS rows

    def mos_row(self, groups, kind, rail, pairs=True):
        """Place one row of fingers, bottom-aligned, with a dummy at each end.

        With pairs, two neighbouring fingers of one source net are drawn as one two-finger device around
        that source, so the mirrored halves of a symmetric row see both current directions.
        """
        model = "nmos" if kind == "n" else "pmos"
        units = []
        for group in groups:
            mode, members = group if isinstance(group, tuple) else ("spread", group)
            counts = {}
            for name, portion in members:
                count = self.fingers(name)[0]
                if portion is not None:
                    part, parts = portion
                    count = count // parts + (1 if part < count % parts else 0)
                counts[name] = count
                if self.devices[name]["model"] != f"sg13_lv_{model}":
                    raise LayoutError(f"{self.name}: X{name} is a {self.devices[name]['model']}, not an sg13_lv_{model}")
                if self.devices[name]["nets"][3] != rail:
                    raise LayoutError(f"{self.name}: the bulk of X{name} is not {rail}")
            units += PATTERNS[mode](counts)

        # give each unit its own finger width, counting on from the rows already placed
        body = []
        for name in units:
            _, widths, length = self.fingers(name)
            order = self.placed.get(name, 0)
            if order >= len(widths):
                raise LayoutError(f"{self.name}: X{name} has {len(widths)} fingers but more are placed")
            body.append((name, widths[order], length))
            self.placed[name] = order + 1
        sequence = [("dummy",) + body[0][1:]] + body + [("dummy",) + body[-1][1:]]
        gate_nets = {self.devices[name]["nets"][1] for name in units}
        height = max(max(width for _, width, _ in sequence), 1.0)
        y0 = self.y + CHANNEL_MARGIN + 1.1 + TRACK_PITCH * (len(gate_nets) - 1) + 0.3
        pad_y = y0 - GATE_PAD_DROP
        gate_stubs = []
        diffusion_stubs = []
        taps = []
        band = []
        x = 0.0

        def close_band():
            # join the pSD of neighbouring PMOS units, which would otherwise sit closer than pSD.b
            if kind == "p" and band:
                self.box(PSD, band[0] - 0.18, y0 - 0.3, band[-1] + 0.18, y0 + height + 0.3)
            band.clear()

        def tap():
            nonlocal x
            close_band()
            if kind == "n":
                self.place(self.kit.cell("ptap1", {"w": "1u", "l": "0.78u"}), x, y0)
                diffusion_stubs.append((x + 0.5, rail, y0 + 0.6))
            else:
                # ntap1 one micron on a side, so its buried layer meets NBL.a
                self.place(self.kit.cell("ntap1", {"w": "1u", "l": "1u"}), x, y0)
                diffusion_stubs.append((x + 0.5, rail, y0 + 0.9))
            taps.append(x + 0.5)
            x += 1.0 + GAP + 0.1

        # find tap places at mirrored positions, no active more than 20 um from a tap (LU.a, LU.b)
        # A middle pair one unit apart is dropped, because two ntaps that close break NBL.b.
        pitches = [length + 0.68 for _, _, length in sequence]
        segments = max(1, math.ceil(sum(p + GAP for p in pitches) / TAP_SPAN))
        cuts = set()
        for j in range(1, segments // 2 + 1):
            cut = len(sequence) * j // segments
            if len(sequence) - cut - cut != 1:
                cuts |= {cut, len(sequence) - cut}
        cuts -= {0, len(sequence)}

        # pair neighbouring fingers around a shared diffusion where the row allows it: the drain where it is a
        # quiet net, which halves that node's junction, otherwise the source
        def shared(first, second):
            nets_a = self.devices[first]["nets"]
            nets_b = self.devices[second]["nets"]
            if nets_a[0] == nets_b[0] and nets_a[0] in self.quiet:
                return "drain"
            if nets_a[2] == nets_b[2]:
                return "source"
            return None

        pieces = []     # (unit indices, the diffusion a pair shares)
        index = 0
        while index < len(sequence):
            name, width, length = sequence[index]
            share = None
            if (pairs and 0 < index < len(sequence) - 2 and index + 1 not in cuts
                    and sequence[index + 1][1:] == (width, length)):
                share = shared(name, sequence[index + 1][0])
            pieces.append(([index, index + 1], share) if share else ([index], None))
            index += len(pieces[-1][0])

        # place units
        tap()
        dummy_gates = []
        for piece, share in pieces:
            if piece[0] in cuts:
                tap()
            _, width, length = sequence[piece[0]]
            step = length + 0.38
            span = len(piece) * step + 0.3
            self.place(self.kit.cell(model, {"w": um(width * len(piece)), "l": um(length), "ng": len(piece)}), x, y0)
            band.extend((x, x + span))
            nets = [self.devices[sequence[i][0]]["nets"][:3] if sequence[i][0] != "dummy" else [rail] * 3
                    for i in piece]
            if len(piece) == 1:
                strips = [nets[0][2], nets[0][0]]
            elif share == "drain":
                strips = [nets[0][2], nets[0][0], nets[1][2]]
            else:
                strips = [nets[0][0], nets[0][2], nets[1][0]]
            for k, net in enumerate(strips):
                diffusion_stubs.append((x + 0.15 + k * step, net, y0 + width))

            # contact each gate below the active
            for k, i in enumerate(piece):
                gate_x = x + 0.34 + k * step + length / 2
                self.box(POLY, gate_x - length / 2, pad_y, gate_x + length / 2, y0 - 0.17)
                self.place(self.kit.via("GatPoly", "Metal1"), gate_x, pad_y)
                if sequence[i][0] == "dummy":
                    dummy_gates.append(gate_x)
                else:
                    gate_stubs.append((gate_x, nets[k][1], pad_y))
            x += span + GAP
        tap()

        # tie each dummy gate to the tap beside it, which keeps the rail out of the gate channel
        for gate_x, tap_x in zip(dummy_gates, (taps[0], taps[-1])):
            self.box(METAL1, min(gate_x, tap_x) - 0.08, pad_y - 0.08, max(gate_x, tap_x) + 0.08, pad_y + 0.08)
            self.box(METAL1, tap_x - 0.08, pad_y - 0.08, tap_x + 0.08, y0 + 0.4)

        if kind == "p":
            self.box(NWELL, -0.31, y0 - 0.31, x - GAP - 0.1 + 0.31, y0 + height + 0.31)

        self.add_channel(gate_stubs, below=True, top=y0 - 0.75)
        self.y = y0 + height + 0.3
        self.add_channel(diffusion_stubs, below=False)

    # passive rows

    def resistor(self, name, x, y0):
        """Fold an rppd into an even number of series segments, so both ends sit at the left."""
        params = self.devices[name]["params"]
        length, width = params["l"] * 1e6, params["w"] * 1e6
        bends = int(params.get("b", 0))
        if bends:
            raise LayoutError(f"{self.name}: X{name} has b={bends}; this script draws straight rppd only")
        segments = 2 * max(1, math.ceil(length / (2 * RESISTOR_SEGMENT)))

        # the first segment reaches further left, so its end stub clears the heads above it
        base = snap((length - RESISTOR_STAGGER) / segments)
        lengths = [base] * segments
        lengths[0] = snap(length - base * (segments - 1))
        right = x + lengths[0] + 0.43
        heads = []
        for index, piece in enumerate(lengths):
            y = y0 + index * RESISTOR_PITCH
            cell = self.kit.cell("rppd", {"w": um(width), "l": um(piece), "b": 0})
            self.place(cell, right, y, rotation=90)
            heads.append(((right - piece - 0.28, y + width / 2), (right + 0.28, y + width / 2)))

        # join the segments head to head, alternately at the right and left ends
        for index in range(segments - 1):
            side = 1 if index % 2 == 0 else 0
            (x1, y1), (_, y2) = heads[index][side], heads[index + 1][side]
            self.box(METAL1, x1 - 0.15, y1, x1 + 0.15, y2)

        first, second = self.devices[name]["nets"][:2]
        stubs = [(heads[0][0][0], first, heads[0][0][1]), (heads[-1][0][0], second, heads[-1][0][1])]
        self.placed[name] = 1
        return stubs, right + 1.5, (segments - 1) * RESISTOR_PITCH + width

    def capacitor(self, name, x, y0):
        params = self.devices[name]["params"]
        width, length = params["w"] * 1e6, params["l"] * 1e6
        top_net, bottom_net = self.devices[name]["nets"][:2]
        cell = self.kit.cell("cmim", {"w": um(width), "l": um(length)})
        x0 = x + 2.2
        self.place(cell, x0, y0 + 0.6)
        middle = y0 + 0.6 + length / 2

        # reach the bottom plate through a Metal5 tab on the left
        self.box(METAL5, x0 - 1.9, middle - 0.5, x0, middle + 0.5)
        self.place(self.kit.via("Metal1", "Metal5", 2, 2), x0 - 1.4, middle)
        self.stacks.append((x0 - 1.4, middle))

        # reach the top plate through a TopMetal1 strap on the right
        strap = x0 + width + 2.2
        self.box(TOPMETAL1, x0 + 1.0, middle - 0.82, strap, middle + 0.82)
        self.place(self.kit.via("Metal1", "TopMetal1", 2, 2), strap, middle)
        self.stacks.append((strap, middle))

        stubs = [(x0 - 1.4, bottom_net, middle), (strap, top_net, middle)]
        self.placed[name] = 1
        return stubs, strap + 1.5, length + 1.2

    def passive_row(self, names):
        x = 0.0
        y0 = self.y + CHANNEL_MARGIN + 0.4
        stubs = []
        height = 0.0
        for name in names:
            if name not in self.devices:
                raise LayoutError(f"{self.name}: instance X{name} is placed but is missing from the schematic")
            model = self.devices[name]["model"]
            if model == "rppd":
                new, x, h = self.resistor(name, x, y0)
            elif model == "cap_cmim":
                new, x, h = self.capacitor(name, x, y0)
            else:
                raise LayoutError(f"{self.name}: X{name} is a {model}, not a passive")
            stubs += new
            height = max(height, h)
        self.y = y0 + height + 0.3
        self.add_channel(stubs, below=False)

    # channels

    def add_channel(self, stubs, below, top=None):
        """Give each net of the stubs one Metal2 track, in order of its first stub from the left.

        A quiet net (a high-impedance signal node) keeps an empty track on each side, so its lateral
        coupling goes to nothing but its own stubs.
        """
        nets = []
        for _, net, _ in sorted(stubs):
            if net not in nets:
                nets.append(net)
        slots = []
        for net in nets:
            if slots and (net in self.quiet or slots[-1] in self.quiet):
                slots.append(None)
            slots.append(net)
        if below:
            tracks = {net: top - 0.35 - TRACK_PITCH * i for i, net in enumerate(slots) if net is not None}
            self.channels.append((stubs, tracks))
            return
        start = self.y + CHANNEL_MARGIN
        tracks = {net: start + TRACK_PITCH * i for i, net in enumerate(slots) if net is not None}
        self.channels.append((stubs, tracks))
        self.y = start + TRACK_PITCH * max(len(slots) - 1, 0) + ROW_GAP

    def place_spines(self, nets):
        """Give each net that spans channels a vertical Metal3 spine near its stubs.

        The spine sits where the Metal2 tracks of the net need the least extra length, on a grid of
        SPINE_PITCH, clear of other spines that overlap it in height and of the capacitors' via stacks.
        """
        spans = {}
        for net in nets:
            ranges = []
            for stubs, tracks in self.channels:
                xs = [x for x, name, _ in stubs if name == net]
                if xs:
                    ranges.append((min(xs), max(xs), tracks[net]))
            spans[net] = ranges
        taken = []
        spine_x = {}
        for net in sorted(nets, key=lambda n: -(max(r[2] for r in spans[n]) - min(r[2] for r in spans[n]))):
            ranges = spans[net]
            low = min(r[2] for r in ranges) - 0.1
            high = max(r[2] for r in ranges) + 0.1
            left = min(r[0] for r in ranges)
            right = max(r[1] for r in ranges)

            def extra(x):
                return sum(max(0.0, a - x) + max(0.0, x - b) for a, b, _ in ranges)

            grid = [k * SPINE_PITCH for k in range(math.floor(left / SPINE_PITCH) - 40,
                                                   math.ceil(right / SPINE_PITCH) + 41)]
            best = None
            for x in sorted(grid, key=lambda x: (round(extra(x), 3), abs(x - (left + right) / 2))):
                if any(abs(x - other) < SPINE_PITCH - 1e-6 and low < top and bottom < high
                       for other, bottom, top in taken):
                    continue
                if any(abs(x - sx) < STACK_CLEARANCE and low - STACK_CLEARANCE < sy < high + STACK_CLEARANCE
                       for sx, sy in self.stacks):
                    continue
                best = x
                break
            if best is None:
                raise LayoutError(f"{self.name}: no room for the spine of {net}")
            taken.append((best, low, high))
            spine_x[net] = best
        return spine_x

    def route(self):
        via = self.kit.via("Metal1", "Metal2")
        via2 = self.kit.via("Metal2", "Metal3")
        owners = {}
        for index, (_, tracks) in enumerate(self.channels):
            for net in tracks:
                owners.setdefault(net, []).append(index)
        spined = [net for net, where in owners.items() if len(where) > 1]
        spine_x = self.place_spines(spined)

        for stubs, tracks in self.channels:
            reach = {}
            for x, net, y_from in stubs:
                y = tracks[net]
                low, high = sorted((y_from, y))
                self.box(METAL1, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
                self.place(via, x, y)
                reach.setdefault(net, []).append(x)
            for net, xs in reach.items():
                y = tracks[net]
                x1 = min(xs) - 0.5
                x2 = max(xs) + 0.5
                if net in spine_x:
                    x1 = min(x1, spine_x[net] - 0.3)
                    x2 = max(x2, spine_x[net] + 0.3)
                    self.place(via2, spine_x[net], y)
                self.box(METAL2, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

        for net, x in spine_x.items():
            ys = [tracks[net] for _, tracks in self.channels if net in tracks]
            self.box(METAL3, x - SPINE_WIDTH / 2, min(ys) - 0.1, x + SPINE_WIDTH / 2, max(ys) + 0.1)

        # label every port on its first Metal2 track
        pin = self.layout.layer(*METAL2_PIN)
        for port in self.ports:
            track = None
            for stubs, tracks in self.channels:
                if port in tracks:
                    xs = [x for x, net, _ in stubs if net == port]
                    track = (min(xs), tracks[port])
                    break
            if track is None:
                raise LayoutError(f"{self.name}: port {port} reaches no device")
            x, y = track
            self.box(METAL2_PIN, x - 0.3, y - TRACK_WIDTH / 2, x + 0.3, y + TRACK_WIDTH / 2)
            self.top.shapes(pin).insert(db.DText(port, db.DTrans(snap(x), snap(y))))

    def check_complete(self):
        for name, device in self.devices.items():
            if name not in self.placed:
                raise LayoutError(f"{self.name}: schematic instance X{name} ({device['model']}) has no place in the layout")
            count = int(round(device["params"].get("ng", 1))) if device["model"].startswith("sg13") else 1
            if self.placed[name] != count:
                raise LayoutError(f"{self.name}: X{name} has {count} fingers but {self.placed[name]} were placed")


# cells

def draw_squarer(b):
    # loop devices side by side at one orientation and one finger width, so the zero-input output sees
    # only gradient terms that the symmetric order cancels
    # the pedestal and the output mirror share their drains in pairs, which halves the junctions on the input
    # node and on the sum node that the output drives
    b.quiet = {"in", "out"}
    b.mos_row([spread("mped")], "n", "vss")
    b.mos_row([spread("mn3", "mn4", "mn2", "mn1")], "n", "vss", pairs=False)
    b.mos_row([spread("mout")], "n", "vss")
    b.mos_row([spread("mcas")], "n", "vss")


def draw_tanh(b):
    # the mirror diodes' drains carry the signal at the lowest current of the path
    b.quiet = {"dp", "dn"}
    # bias mirror in two rows, common-centroid in each, with the pair next to its loads
    b.mos_row([("centre", [("mb", (0, 2)), ("mt", (0, 2))])], "n", "vss")
    b.mos_row([("centre", [("mb", (1, 2)), ("mt", (1, 2))])], "n", "vss")
    b.mos_row([paired("m1p", "m1n", "m3p", "m3n")], "n", "vss")
    b.mos_row([spread("pdp", "pp1", "pp2"), spread("pdn", "pn1", "pn2")], "p", "vdd")
    b.passive_row(["Rtp", "Rtn", "ctp", "ctn"])


def draw_mixer(b):
    # the sum nodes carry the signal at the lowest current of the path
    b.quiet = {"sump", "sumn"}
    # x2 converter with its bias and degeneration
    b.mos_row([centre("mb", "mtp", "mtn", "mpr", "mcb")], "n", "vss")

    b.passive_row(["Rs", "cs"])
    b.mos_row([spread("mvp", "mvn")], "n", "vss")
    b.mos_row([spread("pvp", "pv1", "pv4"), spread("pvn", "pv2", "pv3"), block("pcbd")], "p", "vdd")

    # references and sum-node pedestals
    b.mos_row([spread("pr", "pr1", "pr2", "pr3", "pr4", "prr", "pri", "ptr"), block("lxn", "lyn", "lnp", "lnn")],
              "p", "vdd")
    b.mos_row([centre("pro", "pbp", "pbn")], "p", "vdd")
    b.passive_row(["Rzp", "Rzn", "czp", "czn"])

    # sum-node diodes and the class-AB output
    b.mos_row([spread("pdp", "pop", "pxp", "pdn", "pon", "pxn")], "p", "vdd")
    b.mos_row([block("pcd", "pcp", "pcx", "pcdn", "pcn2", "pcxn")], "p", "vdd")

    # NMOS side of the output
    b.mos_row([block("ndp", "ncd", "ndn", "ncdn"), spread("nop", "non"), block("ncp", "ncn"),
               block("bxn", "byn", "bnp", "bnn")], "n", "vss")


CELLS = {
    "torrix_squarer": draw_squarer,
    "torrix_tanh": draw_tanh,
    "torrix_mixer": draw_mixer,
}


def load_kit():
    # the kit's PCell code preprocesses itself into the temporary folder, so keep that private
    private = os.path.join(ROOT, "build", "layout", "pcell_tmp")
    os.makedirs(private, exist_ok=True)
    tempfile.tempdir = private
    sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name(LIBRARY) is None:
        raise LayoutError(f"the PCell library {LIBRARY} did not register from {KIT}")


def write_lvs_schematic(schematic, name, path):
    """Copy the cell's subcircuit without its wire-load capacitors, which LVS refuses as ideal elements."""
    kept = [f"* Generated by layout/nonlinear_core.py from {os.path.relpath(schematic, ROOT)}"
            " with the wire loads (Cw*) dropped\n"]
    inside = False
    dropping = False
    with open(schematic) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                inside = True
            if not inside:
                continue
            if line.startswith("+"):
                if not dropping:
                    kept.append(line)
                continue
            dropping = bool(words) and words[0].lower().startswith("cw")
            if not dropping:
                kept.append(line)
            if words and words[0].lower() == ".ends":
                break
    with open(path, "w") as handle:
        handle.writelines(kept)


def build(cell_name, out_dir):
    schematic = os.path.join(ROOT, "cells", f"{cell_name}.sp")
    ports, devices = read_subckt(schematic, cell_name)
    say(f"{cell_name}: {len(devices)} devices from cells/{cell_name}.sp")

    layout = db.Layout()
    layout.dbu = 0.001
    builder = Builder(layout, Kit(layout), cell_name, ports, devices)
    CELLS[cell_name](builder)
    builder.check_complete()
    builder.route()

    # flatten so the kit's library cells do not travel as references
    builder.top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != builder.top.cell_index() and cell.parent_cells() == 0:
            layout.delete_cell(cell.cell_index())

    path = os.path.join(out_dir, f"{cell_name}.gds")
    layout.write(path)
    box = builder.top.dbbox()
    say(f"{cell_name}: wrote {os.path.relpath(path, ROOT)}, {box.width():.2f} x {box.height():.2f} um")

    # write the LVS schematic next to the layout
    lvs_path = os.path.join(out_dir, f"{cell_name}.lvs.sp")
    write_lvs_schematic(schematic, cell_name, lvs_path)
    say(f"{cell_name}: wrote {os.path.relpath(lvs_path, ROOT)}")
    return path


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 1000
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)

    # record the generator in a tEXt chunk after the header
    with open(png, "rb") as handle:
        data = handle.read()
    text = b"Comment\0Generated from the GDS by layout/nonlinear_core.py --pictures"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the Torrix nonlinear core cells.")
    parser.add_argument("out_dir", nargs="?", default=os.path.join(ROOT, "build", "layout"))
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--pictures", metavar="DIR", help="also write DIR/layout_NAME.png of each cell")
    args = parser.parse_args(argv[1:])

    os.makedirs(args.out_dir, exist_ok=True)
    load_kit()
    failed = []
    for name in args.cells or list(CELLS):
        if name not in CELLS:
            say(f"ERROR {name}: no such cell in this script")
            failed.append(name)
            continue
        try:
            path = build(name, args.out_dir)
        except LayoutError as error:
            say(f"ERROR {error}")
            failed.append(name)

            # Remove the outputs of an earlier build. The LVS schematic is a copy, so a stale pair would
            # still match and pass signoff against a schematic that has moved on.
            for suffix in (".gds", ".lvs.sp"):
                stale = os.path.join(args.out_dir, name + suffix)
                if os.path.exists(stale):
                    os.remove(stale)
                    say(f"{name}: removed the stale {os.path.relpath(stale, ROOT)}")
            continue
        if args.pictures:
            png = os.path.join(args.pictures, f"layout_{name.replace('torrix_', '')}.png")
            picture(path, png)
            say(f"{name}: wrote {png}")
    if failed:
        say(f"FAILED: {' '.join(failed)}")
        return 1
    say("all cells written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
