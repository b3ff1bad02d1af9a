# Column core layout
import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ties import REACH_UM, far_from_ties  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# Strip pitch; the two 0.5 pF MIMs (19.4 um of Metal5 each) set it
PITCH = 25.0
GAP = 0.6          # Activ to Activ inside a row
TRACK = 0.6        # Metal3 track pitch in a channel
EDGE = 0.9         # row margin below Activ and above the gate contact

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "sg13_lv_nmos": "nmos",
          "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}

# Nets that cross the strip on full-width Metal3 and join the next copy
CROSSING = {"RG_N", "TX", "SEL", "VRD", "VBN", "VBNC", "RAMP", "AZ", "AZ_N", "VBP", "VBNK", "VBNT", "BYP", "BYP_N",
            "SB", "SB_N", "SC", "SC_N", "AMP_RST", "VDDA", "VDDD", "VSS"}

# Ports labelled on their device's own pad, with no track: the photodiode abuts the transfer gate,
# so a wire on PD is a capacitance that the pixel does not have (1.3 fF on a Metal3 track)
PAD_PORTS = {"PD"}

# Metal4 spines that join a net's tracks in different channels. Some of the gain stage's share x
# with the comparator's AZ_N, gr and gc, which end below the coupling capacitors.
SPINES = {"tail": 21.95, "VSS": 22.45, "OUT2": 22.95, "VDDA": 23.45, "gr": 23.95, "gc": 24.45,
          "COL": 21.30, "VBN": 19.00, "sn": 19.60, "VBNT": 20.45, "d1": 6.00, "out1": 10.00, "AZ_N": 16.00,
          "CIN": 21.30, "VBNC": 0.90, "amp_aout": 23.95, "BYP": 24.45, "amp_d1": 18.00, "amp_x2": 16.50,
          "amp_x1": 15.50, "amp_tail": 17.50, "amp_inn": 12.50, "amp_tail_s": 8.00, "VBP": 4.00}


def stop(message):
    """Stop the build with a message and a failing status: KLayout exits 0 on sys.exit(text)."""
    sys.stderr.write("layout/column.py: %s\n" % message)
    sys.stderr.flush()
    sys.exit(1)


def parse(path):
    """Devices of the one subcircuit in a cell file: name -> (model, nets, sizes in um)."""
    devices = {}
    inside = False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1] in ("x", "X"):
            words = line.split()
            sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)u?", " ".join(words)))
            model = next(word for word in words if word in PCELLS)
            nets = words[1:words.index(model)]
            devices[words[0]] = (model, nets, {key: float(value) for key, value in sizes.items()})
    return devices


# Nets of a leaf that take another name in the column
RENAMED = {"lvlshift": {"IN": "OUT2", "OUT": "CMP"}, "comparator": {"COL": "CIN", "VBN": "VBNT", "VBN2": "VBNK"}}

# The gain stage's inner nets get a prefix, apart from the comparator's tail and d1
AMP_PORTS = {"COL", "CIN", "BYP", "BYP_N", "SB", "SB_N", "SC", "SC_N", "AMP_RST", "VBP", "VBNC", "VDDA", "VSS"}


def cells():
    found = {}
    for cell in ("pixel", "col_sink", "colamp", "comparator", "lvlshift"):
        for name, (model, nets, size) in parse(os.path.join(ROOT, "cells", cell + ".spice")).items():
            nets = [RENAMED.get(cell, {}).get(net, net) for net in nets]
            if cell == "colamp":
                nets = [net if net in AMP_PORTS else "amp_" + net for net in nets]
            found[cell + "." + name] = (model, nets, size)
    return found


def snap(value):
    return round(value / 0.005) * 0.005


class Column:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.devices = cells()
        self.tracks = {}       # channel -> [net, ...] bottom up
        self.risers = []       # (channel, net, x, y of the terminal)
        self.spine_points = {}  # net -> [y]
        self.reach = []        # (channel, net, x) that a track must reach
        self.off_spine = {}    # net -> channels whose track stays off the net's spine

    def box(self, layer, x1, y1, x2, y2):
        layer_index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(layer_index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                     snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(layer_index).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            stop("PCell %s did not build" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    # Vias with landing pads
    def via1(self, x, y, tall=0.29):
        self.box("Metal1", x - 0.105, y - tall / 2, x + 0.105, y + tall / 2)
        self.square("Via1", x, y, 0.19)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)

    def via3(self, x, y):
        self.square("Via3", x, y, 0.19)
        self.box("Metal4", x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def via4(self, x, y):
        self.square("Metal4", x, y, 0.4)
        self.square("Via4", x, y, 0.19)
        self.square("Metal5", x, y, 0.4)

    # Devices and taps
    def mos(self, key, x, y, nets=None, w=None, up="dgs", gate_down=False):
        """Draw one single-finger MOS with its gate contact above (or below); returns its right edge."""
        model, device_nets, size = self.devices[key]
        if int(size.get("ng", 1)) != 1:
            stop("%s: the strip draws single-finger devices (ng=1)" % key)
        drain, gate, source = (nets or device_nets)[:3]
        width, length = w or size["w"], size["l"]
        self.pcell(PCELLS[model], {"w": "%gu" % width, "l": "%gu" % length, "ng": 1}, x, y)
        right = x + length + 0.68
        gate_x = x + 0.34 + length / 2

        # gate contact beyond the channel's end, its riser to that side's channel
        pad = min(max(length, 0.36), 0.6)
        sign, edge = (-1, y) if gate_down else (1, y + width)
        self.box("GatPoly", gate_x - pad / 2, edge + sign * 0.1, gate_x + pad / 2, edge + sign * 0.66)
        self.square("Cont", gate_x, edge + sign * 0.48, 0.16)
        self.box("Metal1", gate_x - 0.105, edge + sign * 0.255, gate_x + 0.105, edge + sign * 0.705)
        self.square("Via1", gate_x, edge + sign * 0.48, 0.19)
        self.box("Metal2", gate_x - 0.1, edge + sign * 0.335, gate_x + 0.1, edge + sign * 0.625)
        self.riser(gate, gate_x, edge + sign * 0.48, down=gate_down)
        terminals = {"d": (drain, right - 0.15), "s": (source, x + 0.15)}
        for end in "ds":
            net, terminal_x = terminals[end]
            # Lengthen the pad on a short strip to the Metal1 minimum area
            self.via1(terminal_x, y + width / 2, 0.45 if width < 0.6 else 0.29)
            if net in PAD_PORTS:
                # Lengthen the Metal2 pad to its minimum area
                self.box("Metal2", terminal_x - 0.1, y + width / 2 - 0.4, terminal_x + 0.1, y + width / 2 + 0.4)
                self.box("Metal2.pin", terminal_x - 0.1, y + width / 2 - 0.145, terminal_x + 0.1,
                         y + width / 2 + 0.145)
                self.label("Metal2.pin", net, terminal_x, y + width / 2)
                continue
            self.riser(net, terminal_x, y + width / 2, down=end not in up)
        return right

    def fingers(self, key, x, y, strips, gates, down=(), gate_end="right", tied=None):
        """Draw part of a multi-finger MOS as one PCell: strips are the source and drain nets left to
        right, gates the (net, "up" or "down") of each finger; returns its right edge. tied is a
        (strip, finger) whose strip joins that finger's lower gate pad on Metal1 instead of a riser."""
        model, _, size = self.devices[key]
        finger_width = size["w"] / size.get("ng", 1)
        length = size["l"]
        count = len(gates)
        if len(strips) != count + 1:
            stop("%s: %d fingers need %d source and drain strips" % (key, count, count + 1))
        self.pcell(PCELLS[model], {"w": "%gu" % (finger_width * count), "l": "%gu" % length, "ng": count}, x, y)
        pitch = length + 0.38
        right = x + count * pitch + 0.3

        def gate_x(index):
            return x + 0.34 + length / 2 + index * pitch

        for index, net in enumerate(strips):
            strip_x = x + 0.15 + index * pitch
            if tied and tied[0] == index:
                pad_x = gate_x(tied[1])
                self.box("Metal1", strip_x - 0.08, y - 0.705, strip_x + 0.08, y + 0.3)
                self.box("Metal1", min(strip_x, pad_x) - 0.08, y - 0.705, max(strip_x, pad_x) + 0.08, y - 0.255)
                continue
            self.via1(strip_x, y + finger_width / 2, 0.45 if finger_width < 0.6 else 0.29)
            self.riser(net, strip_x, y + finger_width / 2, down=net in down)

        # Join each run of fingers with one net and side by a poly bar beyond the channel's end
        index = 0
        while index < count:
            last = index
            while last + 1 < count and gates[last + 1] == gates[index]:
                last += 1
            net, side = gates[index]
            sign, edge = (-1, y) if side == "down" else (1, y + finger_width)
            contacts = [gate_x(i) for i in range(index, last + 1)]
            if last == index:
                via_x = contacts[0]
                half = min(max(length, 0.36), 0.6) / 2
            elif pitch >= 1.0:
                via_x = contacts[(last - index) // 2]
                half = length / 2
            else:
                # Take a short-pitch gate at the end, clear of the source and drain risers
                via_x = x - 0.35 if gate_end == "left" else right + 0.35
                contacts.append(via_x)
                half = length / 2
            low, high = min(contacts), max(contacts)
            self.box("GatPoly", min(low - half, via_x - 0.15), edge + sign * 0.1, max(high + half, via_x + 0.15),
                     edge + sign * 0.66)
            for contact_x in contacts:
                self.square("Cont", contact_x, edge + sign * 0.48, 0.16)
            self.box("Metal1", min(low, via_x) - 0.13, edge + sign * 0.255, max(high, via_x) + 0.13,
                     edge + sign * 0.705)
            self.square("Via1", via_x, edge + sign * 0.48, 0.19)
            self.box("Metal2", via_x - 0.1, edge + sign * 0.335, via_x + 0.1, edge + sign * 0.625)
            self.riser(net, via_x, edge + sign * 0.48, down=side == "down")
            index = last + 1
        return right

    def tap(self, kind, x, y, net, down=False):
        size = 1.0 if kind == "ntap1" else 0.78
        self.pcell(kind, {"w": "%gu" % size, "l": "%gu" % size}, x, y)
        self.via1(x + size / 2, y + size / 2)
        self.riser(net, x + size / 2, y + size / 2, down=down)
        return x + size

    def riser(self, net, x, y, down=False):
        channel = self.below if down else self.above
        self.risers.append((channel, net, x, y))
        if net not in self.tracks[channel]:
            self.tracks[channel].append(net)

    # Rows and channels
    def row(self, below, above):
        self.below, self.above = below, above
        for channel in (below, above):
            self.tracks.setdefault(channel, [])

    def channel_y(self, channel, y):
        self.bases[channel] = y
        return y + 0.5 + TRACK * len(self.tracks[channel])

    def order(self, channel, nets):
        """Put a channel's tracks in the given order, bottom up; the nets must be those it holds."""
        if sorted(self.tracks[channel]) != sorted(nets):
            stop("channel %s holds %s, not %s" % (channel, self.tracks[channel], nets))
        self.tracks[channel] = list(nets)

    def track_y(self, channel, net):
        return self.bases[channel] + 0.5 + TRACK * self.tracks[channel].index(net)

    def joins_spine(self, channel, net):
        return net in SPINES and channel not in self.off_spine.get(net, ())

    def check_risers(self):
        """Stop on two Metal2 risers of different nets that would touch."""
        spans = []
        for channel, net, x, y in self.risers:
            track = self.track_y(channel, net)
            low, high = min(y, track) - 0.145, max(y, track) + 0.145
            spans.append((net, x, low, high))
        clashes = []
        for index, (net, x, low, high) in enumerate(spans):
            for other, other_x, other_low, other_high in spans[index + 1:]:
                if net != other and abs(x - other_x) < 0.41 and low < other_high + 0.21 and other_low < high + 0.21:
                    clashes.append("%s at %.2f (%.2f-%.2f) and %s at %.2f (%.2f-%.2f)"
                                   % (net, x, low, high, other, other_x, other_low, other_high))
        if clashes:
            stop("risers touch:\n  " + "\n  ".join(clashes))

    def draw_tracks(self):
        self.check_risers()
        for channel, nets in self.tracks.items():
            for net in nets:
                y = self.track_y(channel, net)
                xs = [x for lane, name, x, _ in self.risers if lane == channel and name == net]
                xs += [x for lane, name, x in self.reach if lane == channel and name == net]
                if self.joins_spine(channel, net):
                    xs.append(SPINES[net])
                    self.spine_points.setdefault(net, []).append(y)
                    self.via3(SPINES[net], y)
                if net in CROSSING:
                    left, right = 0.0, PITCH
                else:
                    left, right = min(xs) - 0.2, max(xs) + 0.2
                    right = max(right, left + 1.0)
                self.box("Metal3", left, y - 0.15, right, y + 0.15)
        landed = {}
        for channel, net, x, y in sorted(self.risers, key=lambda riser: riser[2]):
            track = self.track_y(channel, net)
            low, high = min(y, track) - 0.145, max(y, track) + 0.145
            # Lengthen a short riser towards its device to the Metal2 minimum area
            if high - low < 0.72:
                low, high = (low, low + 0.72) if y > track else (high - 0.72, high)
            self.box("Metal2", x - 0.1, low, x + 0.1, high)

            # Two risers of one net landing close together share a via: fill the notch between them
            near = [(other_x, other_low, other_high) for other_x, other_low, other_high in landed.get((channel, net), [])
                    if x - other_x < 0.41]
            for other_x, other_low, other_high in near:
                self.box("Metal2", other_x - 0.1, max(low, other_low), x + 0.1, min(high, other_high))
            if not near:
                self.via2(x, track)
            landed.setdefault((channel, net), []).append((x, low, high))

    def draw_spines(self, extra):
        for net, x in SPINES.items():
            points = self.spine_points.get(net, []) + extra.get(net, [])
            if net == "sn":
                points = [y for y in points if y > self.caps_top]
            elif net in ("d1", "out1", "AZ_N"):
                points = [y for y in points if y < self.caps_bottom]
            if len(points) > 1:
                self.box("Metal4", x - 0.13, min(points) - 0.145, x + 0.13, max(points) + 0.145)
            elif points:
                # a spine with one track left on it: its via's pad at the Metal4 minimum area
                self.box("Metal4", x - 0.13, points[0] - 0.28, x + 0.13, points[0] + 0.28)

    def mim(self, key, x, y):
        """One MIM at (x, y) of its MIM layer; returns (plate right edge, top plate stub x)."""
        model, nets, size = self.devices[key]
        self.pcell("cmim", {"w": "%gu" % size["w"], "l": "%gu" % size["l"]}, x, y)
        return x + size["w"], x + size["l"]

    def top_plate_stub(self, x_mim_right, y, stub_x, narrow=False, down=True):
        """TopMetal1 from the top plate to a TopVia1 on a Metal5 pad at stub_x, Via4 down."""
        self.box("TopMetal1", x_mim_right - 1.0, y - 0.82, stub_x + 0.63, y + 0.82)
        self.square("TopVia1", stub_x, y, 0.42)
        self.square("Metal5", stub_x, y, 0.62)
        if not down:
            return
        self.square("Via4", stub_x, y, 0.19)
        if narrow:
            self.box("Metal4", stub_x - 0.13, y - 0.2, stub_x + 0.13, y + 0.2)
        else:
            self.square("Metal4", stub_x, y, 0.4)

    def plate_tab(self, x_plate, y, x_via):
        """A Metal5 tab from a bottom plate's edge to a Via4 at x_via, landing on a spine's width."""
        self.box("Metal5", x_plate - 0.1, y - 0.3, x_via + 0.2, y + 0.3)
        self.square("Via4", x_via, y, 0.19)
        self.box("Metal4", x_via - 0.13, y - 0.2, x_via + 0.13, y + 0.2)


def gain_stage(column, y):
    """Draw the gain stage as a band of rows from y up, with its MIMs over the rows; returns the top
    of the band and the extra points of its spines."""
    devices = column.devices
    amp = "colamp."

    def nets(name):
        return devices[amp + name][1][:3]

    def finger_width(name):
        size = devices[amp + name][2]
        return size["w"] / size.get("ng", 1)

    def share(name, parts):
        count = int(devices[amp + name][2].get("ng", 1))
        if count % parts:
            stop("%s: %d fingers do not split into %d equal parts" % (name, count, parts))
        return count // parts

    def thick(x1, y1, x2, y2):
        column.box("ThickGateOx", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 1.4)

    def alternate(source, drain, count):
        return [source if index % 2 == 0 else drain for index in range(count + 1)]

    # Every band channel's tracks, bottom up. Rows send their risers into these; a net that is
    # missing here stops the script.
    column.tracks.update({
        "a0": ["VSS", "BYP", "BYP_N", "amp_s1", "amp_s2", "CIN", "COL"],
        "a1": ["amp_d1", "VBNC", "amp_aout"],
        "a2": ["amp_x2", "COL", "amp_d1"],
        "a3": ["amp_x1", "amp_tail"],
        "a8": ["VBP", "VDDA", "amp_tail_s", "amp_tail"],
        "a9": ["VSS", "amp_tail_s", "VDDA", "VBP"],
        "a10": ["amp_aout", "SB", "SB_N", "SC", "SC_N", "AMP_RST"],
        "caps": ["amp_fb", "amp_fc", "amp_aout", "VSS", "amp_inn"],
    })
    # The input pair's channels: each input between its own drain and the tail
    for channel in ("a4", "a5", "a6", "a7"):
        column.tracks[channel] = ["amp_x1", "COL", "amp_tail", "amp_inn", "amp_x2"]
    preset = {channel: list(tracks) for channel, tracks in column.tracks.items()}
    rows = {}

    def row_mirror(y):
        # Cascoded NMOS mirror as matched neighbours, then the comparator's input switches
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS", down=True) + GAP
        for name in ("XN3", "XN5", "XN6", "XN4"):
            drain, gate, source = nets(name)
            count = int(devices[amp + name][2].get("ng", 1))
            if count == 1:
                x = column.mos(amp + name, x, y, up="g") + GAP
            else:
                x = column.fingers(amp + name, x, y, alternate(source, drain, count), [(gate, "up")] * count,
                                   down={source}) + GAP
        x = column.mos(amp + "XGS", x, y, up="s", gate_down=True) + GAP
        x = column.mos(amp + "XBP", x, y, up="", gate_down=True) + GAP
        height = max(finger_width(name) for name in ("XN3", "XN4", "XN5", "XN6", "XGS", "XBP"))
        thick(1.0, y, x - GAP, y + height)
        return height

    def row_cascode_pmos(name, gate_side):
        # Each cascode in two halves around its well tap, in a well of its own on its source
        def draw(y):
            drain, gate, source = nets(name)
            half = share(name, 2)
            strips = alternate(source, drain, half)
            x = left = 1.6
            x = column.fingers(amp + name, x, y, strips, [(gate, gate_side)] * half, down={drain},
                               gate_end="left") + GAP
            x = column.tap("ntap1", x, y, source) + GAP
            x = column.fingers(amp + name, x, y, strips, [(gate, gate_side)] * half, down={drain}, gate_end="left")
            height = finger_width(name)
            column.box("NWell", left - 0.62, y - 0.62, x + 0.62, y + height + 0.62)
            thick(left, y, x, y + height)
            return height
        return draw

    def row_pair(left_name, right_name):
        # Quarter of the input pair: dummy, half of one input, the tail tap, half of the other, dummy
        def draw(y):
            x = left = 1.6
            for side, name in (("left", left_name), ("right", right_name)):
                drain, gate, source = nets(name)
                count = share(name, 4)
                inner = alternate(source, drain, count)
                # The dummy's outer strip joins its gate pad, so no tail riser comes near VBN's spine
                if side == "left":
                    strips = [source] + inner
                    gates = [(source, "down")] + [(gate, "up")] * count
                    tied = (0, 0)
                else:
                    strips = inner[::-1] + [source]
                    gates = [(gate, "up")] * count + [(source, "down")]
                    tied = (count + 1, count)
                x = column.fingers(amp + name, x, y, strips, gates, down={source}, tied=tied) + GAP
                if side == "left":
                    x = column.tap("ntap1", x, y, source, down=True) + GAP
            height = finger_width(left_name)
            rows.setdefault("pair", []).append((y, height, left, x - GAP))
            thick(left, y, x - GAP, y + height)
            return height
        return draw

    def row_enable(y):
        # Tail switch between well taps, which serve the tail source rows on either side
        drain, gate, source = nets("XEN")
        count = int(devices[amp + "XEN"][2]["ng"])
        column.tap("ntap1", 1.6, y, "VDDA")
        column.fingers(amp + "XEN", 6.6, y, alternate(source, drain, count), [(gate, "up")] * count, down={drain})
        column.tap("ntap1", 11.5, y, "VDDA")
        return finger_width("XEN")

    def row_tail_source(gate_side):
        # Half of the tail source, centred
        def draw(y):
            drain, gate, source = nets("XT")
            count = share("XT", 2)
            size = devices[amp + "XT"][2]
            width = count * (size["l"] + 0.38) + 0.3
            x = (PITCH - width) / 2
            down = {source, drain} if gate_side == "down" else set()
            column.fingers(amp + "XT", x, y, alternate(source, drain, count), [(gate, gate_side)] * count,
                           down=down)
            height = finger_width("XT")
            rows.setdefault("XT", []).append((y, height))
            return height
        return draw

    def row_switches(y):
        # Unit selects, then the reset switch beside the (-) input's drop
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS") + GAP
        for name in ("XB1", "XB2", "XC1", "XC2"):
            x = column.mos(amp + name, x, y, up="ds", gate_down=True) + GAP
        # Send the reset switch's output side down, away from its (-) input riser
        x = max(x, 12.9)
        right = column.mos(amp + "XSR", x, y, up="d", gate_down=True)
        height = max(finger_width(name) for name in ("XB1", "XB2", "XC1", "XC2", "XSR"))
        thick(1.0, y, right, y + max(height, 0.78))
        return height

    # Rows bottom up, each between its two channels; the input pair is A B / B A / B A / A B
    order = [("a0", "a1", row_mirror),
             ("a1", "a2", row_cascode_pmos("XP2", "up")),
             ("a2", "a3", row_cascode_pmos("XP1", "down")),
             ("a3", "a4", row_pair("XM1", "XM2")),
             ("a4", "a5", row_pair("XM2", "XM1")),
             ("a5", "a6", row_pair("XM2", "XM1")),
             ("a6", "a7", row_pair("XM1", "XM2")),
             ("a7", "a8", row_tail_source("up")),
             ("a8", "a9", row_enable),
             ("a9", "a10", row_tail_source("down")),
             ("a10", "caps", row_switches)]
    bottom = y
    y = column.channel_y("a0", y)
    for below, above, draw in order:
        column.row(below, above)
        row_y = y + EDGE
        height = draw(row_y)
        y = row_y + height + 0.705 + EDGE
        y = column.channel_y(above, y)
    for channel, tracks in column.tracks.items():
        if channel in preset and tracks != preset[channel]:
            stop("channel %s gained %s" % (channel, [net for net in tracks if net not in preset[channel]]))
    top = y

    # Wells: the pair's on the tail, the tail source's and switch's at VDDA across the strip
    pair = rows["pair"]
    column.box("NWell", pair[0][2] - 0.62, pair[0][0] - 0.62, pair[0][3] + 0.62, pair[-1][0] + pair[-1][1] + 0.62)
    low_y, _ = rows["XT"][0]
    high_y, high_height = rows["XT"][-1]
    column.box("NWell", 0.0, low_y - 0.62, PITCH, high_y + high_height + 0.62)

    # Thick oxide across the strip over the pair and the tail source, joining the next copy's
    for low, high in ((pair[0][0], pair[-1][0] + pair[-1][1]), (low_y, high_y + high_height)):
        column.box("ThickGateOx", 0.0, low - 0.7, PITCH, high + 1.4)

    # Feedback units in two columns of four over the upper rows, every top plate on inn
    left = ["XCC1", "XCB", "XCA", "XCC2"]
    right = ["XCD1", "XCD2", "XCD3", "XCD4"]
    if {devices[amp + name][1][0] for name in left + right} != {"amp_inn"}:
        stop("the feedback units' top plates are not all on inn")
    if {devices[amp + name][1][1] for name in right} != {"VSS"}:
        stop("the right column's units (%s) do not all go to VSS" % ", ".join(right))
    shapes = {}
    for side, names in (("left", left), ("right", right)):
        sizes = {(devices[amp + name][2]["w"], devices[amp + name][2]["l"]) for name in names}
        if len(sizes) != 1:
            stop("the %s column's units differ in size: %s" % (side, sorted(sizes)))
        shapes[side] = sizes.pop()
    (left_w, left_l), (right_w, right_l) = shapes["left"], shapes["right"]
    space = 1.8        # MIM to MIM: the Metal5 plates 0.6 apart (Mn.f), each 0.6 beyond its MIM
    left_x = 0.6
    right_x = left_x + left_w + space
    # The next copy's left plate 0.6 um on (Mn.f)
    if right_x + right_w + 0.6 + 0.6 > PITCH + left_x - 0.6:
        stop("two columns of units %.2f and %.2f um wide do not fit the pitch" % (left_w, right_w))

    # The D units' plates (VSS) lie over the (-) input's spine and over the stage's and the
    # column's spines, VBN's among them
    if right_x - 0.6 > SPINES["amp_inn"] - 0.13:
        stop("the (-) input's spine at %.2f is not under the D units' plates (from %.2f)"
             % (SPINES["amp_inn"], right_x - 0.6))

    # Rows at one pitch, each unit centred in its row, the top row just below a pad on XSR's (-)
    # input track. The C units take the left column's ends, C1 over the (-) input's track in a6
    # and C2 over the select and reset lines, so that aout's plate (A) lies over neither.
    pitch = max(left_l, right_l) + space
    reset_y = column.track_y("caps", "amp_inn")
    clear = 0.6 + 0.21 + 0.31   # MIM edge to a pad's centre: the plate's margin, Mn.b, half the pad
    centres = [snap(reset_y - clear - right_l / 2 - (3 - row) * pitch) for row in range(4)]
    places = {}
    for row, centre in enumerate(centres):
        places[left[row]] = (left_x, snap(centre - left_l / 2), left_l)
        places[right[row]] = (right_x, snap(centre - right_l / 2), right_l)
    for name, (x, y, length) in places.items():
        column.mim(amp + name, x, y)
    spine_points = {}

    # The (-) input's pads beside the D units' TopMetal1 edge: below the lowest, and on XSR's
    # track above the highest
    drop_x = right_x + 0.21 + 0.82
    lowest, highest = places[right[0]], places[right[-1]]
    low_y = lowest[1] - clear

    # The load over the mirror and the cascodes; its height above the band's foot keeps aout's
    # couplings to those rows
    _, _, load = devices[amp + "XCL"]
    load_y = bottom + 6.87
    load_top = load_y + load["l"]
    load_x = 0.75
    units_low = min(y for _, y, _ in places.values())
    if low_y - 0.63 - load_top < 1.64 or units_low - load_top < 1.8:
        stop("XCL (top %.2f) reaches the units (from %.2f)" % (load_top, units_low))
    load_right, _ = column.mim(amp + "XCL", load_x, load_y)
    # Its top plate reaches the aout spine on Metal5: TopMetal1 may not come closer to the next
    # copy's XCL than 1.64 um
    stub_y = load_top - 2.0
    column.top_plate_stub(load_right, stub_y, load_right + 1.45, down=False)
    column.plate_tab(load_right + 1.45, stub_y, SPINES["amp_aout"])
    column.plate_tab(load_right + 0.6, load_y + 2.0, SPINES["VSS"])
    spine_points["amp_aout"] = [stub_y]
    spine_points["VSS"] = [load_y + 2.0]

    # Top plates joined by TopMetal1: a strap down each column and one across each row
    left_middle = left_x + left_w / 2
    right_middle = right_x + right_w / 2
    for middle in (left_middle, right_middle):
        column.box("TopMetal1", middle - 0.82, centres[0], middle + 0.82, centres[-1])
    for centre in centres:
        column.box("TopMetal1", left_middle, centre - 0.82, right_middle, centre + 0.82)

    # Bottom plates from a via in the margin above each MIM: D to the VSS spine under it, A, B
    # and C down Metal4 lines under their own column to their tracks over the unit selects
    left_edge = left_x + left_w
    drops = {"amp_aout": left_edge - 1.7, "amp_fb": left_edge - 1.1, "amp_fc": left_edge - 0.5}
    if min(drops.values()) - 0.13 - 0.21 < SPINES["amp_tail_s"] + 0.13:
        stop("the units are too narrow for their drops beside the tail source's spine")
    taps = {}
    for name, (x, y, length) in places.items():
        plate = devices[amp + name][1][1]
        tap_y = y + length + 0.3
        if plate == "VSS":
            column.square("Via4", SPINES["VSS"], tap_y, 0.19)
            column.box("Metal4", SPINES["VSS"] - 0.13, tap_y - 0.2, SPINES["VSS"] + 0.13, tap_y + 0.2)
        elif plate in drops:
            column.square("Via4", drops[plate], tap_y, 0.19)
            taps.setdefault(plate, []).append(tap_y)
        else:
            stop("unit %s: no track for its bottom plate %s" % (name, plate))
    for plate, ys in taps.items():
        plate_x = drops[plate]
        track = column.track_y("caps", plate)
        column.box("Metal4", plate_x - 0.13, min(ys + [track]) - 0.2, plate_x + 0.13, max(ys + [track]) + 0.2)
        column.via3(plate_x, track)
        column.reach.append(("caps", plate, plate_x))

    # The (-) input leaves the units at its two pads: down to its spine over the pair, and up to
    # XSR's track
    high_y = reset_y
    column.box("TopMetal1", drop_x - 0.82, low_y - 0.63, drop_x + 0.82, lowest[1] + 1.0)
    column.box("TopMetal1", drop_x - 0.82, highest[1] + highest[2] - 1.0, drop_x + 0.82, high_y + 0.63)
    for pad_y in (low_y, high_y):
        column.square("TopVia1", drop_x, pad_y, 0.42)
        column.square("Metal5", drop_x, pad_y, 0.62)
        column.square("Via4", drop_x, pad_y, 0.19)
        column.square("Metal4", drop_x, pad_y, 0.4)
    column.box("Metal4", SPINES["amp_inn"] - 0.13, low_y - 0.2, drop_x + 0.2, low_y + 0.2)
    spine_points["amp_inn"] = [low_y]
    column.via3(drop_x, high_y)
    column.reach.append(("caps", "amp_inn", drop_x))
    column.off_spine["amp_inn"] = {"caps"}

    # VBN stays above the band: its users (the column sinks) are the upper rows, and the comparator's
    # second stage below takes VBNK, so that VBN has no spine through the band or past AZ_N's tracks
    lower = [channel for channel in ("bottom", "lvl", "s2", "pb", "pa", "na", "caps") if "VBN" in column.tracks.get(channel, [])]
    if lower:
        stop("VBN has a track below the gain stage's band (%s), which it does not cross" % ", ".join(lower))

    # The band ends above the highest plate, on a 10 nm step so that the rows above keep their grid
    units_high = max(y + length for _, y, length in places.values()) + 0.6 + 0.5
    top = math.ceil(max(top, units_high + 0.5) * 100 - 1e-6) / 100
    print("gain stage: %.2f to %.2f um; XCL at %.2f, units from %.2f to %.2f" %
          (bottom, top, load_y, units_low, max(y + length for _, y, length in places.values())))
    return top, spine_points


def build(layout):
    top = layout.create_cell("column")
    column = Column(layout, top)
    devices = column.devices
    rows = []

    # Rows bottom up: (name, channel below, channel above, draw(x0, y0) -> None, height)
    def hv_box(x1, y1, x2, y2):
        # returns the box's right edge
        column.box("ThickGateOx", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 1.4)
        return x2 + 0.7

    def row_lvlshift(y):
        column.row("bottom", "lvl")
        x = 1.0
        column.tap("ptap1", x, y, "VSS", down=True)
        x = 2.4
        xn1 = x
        x = column.mos("lvlshift.XN1", x, y, up="dg") + 1.8
        xp1 = x
        x = column.mos("lvlshift.XP1", x, y, up="dg") + 0.9
        hv_box(1.0, y, x - 0.9, y + max(devices["lvlshift.XP1"][2]["w"], devices["lvlshift.XN1"][2]["w"]))
        x += 0.6
        column.tap("ntap1", x, y, "VDDD", down=True)
        x += 1.0 + 0.9
        xp2 = x
        x = column.mos("lvlshift.XP2", x, y, up="g")
        column.box("NWell", xp1 - 0.7, y - 0.7, x + 0.4, y + devices["lvlshift.XP1"][2]["w"] + 0.7)
        x += 1.4
        column.mos("lvlshift.XN2", x, y, up="g")
        return max(devices["lvlshift." + n][2]["w"] for n in ("XN1", "XP1", "XP2", "XN2"))

    def row_stage2_sink(y):
        # Stage-2 sink beside the shifter that OUT2 drives; every terminal down to its channel, where
        # VSS lies between its gate's track (VBNK) and OUT2's
        column.row("lvl", "s2")
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS", down=True) + GAP + 0.9
        x = column.mos("comparator.XM6", x, y, up="", gate_down=True) + GAP
        height = devices["comparator.XM6"][2]["w"]
        hv_box(1.0, y, x - GAP, y + max(height, 0.78))
        # The row above takes its AZ switch gates from this channel
        column.tracks["s2"] += ["AZ_N", "AZ"]
        return height

    def row_pb(y):
        column.row("s2", "pb")
        x = 1.0
        x = column.tap("ntap1", x, y, "VDDA") + GAP
        # Take the stage-2 AZ switch and dummy gates from below, away from g2's risers and track
        for name in ("XCL", "XM5", "XS3", "XD3"):
            x = column.mos("comparator." + name, x, y, gate_down=name in ("XS3", "XD3")) + GAP
        height = max(devices["comparator." + n][2]["w"] for n in ("XCL", "XM5", "XS3", "XD3"))
        column.box("pSD", 1.0 + 1.0 + GAP - 0.18, y - 0.4, x - GAP + 0.18, y + height + 0.4)
        hv_box(1.0, y, x - GAP, y + max(height, 1.0))
        column.box("NWell", 1.0 - 0.7, y - 0.7, x - GAP + 0.7, y + max(height, 1.0) + 0.7)
        return height

    def row_pa(y):
        column.row("pb", "pa")
        x = 1.0
        x = column.tap("ntap1", x, y, "VDDA") + GAP
        mirror = devices["comparator.XM3"]
        dummy = ["VDDA", "VDDA", "VDDA"]
        x = column.mos("comparator.XM3", x, y, nets=dummy) + GAP
        x = column.mos("comparator.XM3", x, y) + GAP
        x = column.mos("comparator.XM4", x, y) + GAP
        x = column.mos("comparator.XM4", x, y, nets=dummy) + GAP
        x = column.mos("comparator.XS1", x, y) + GAP
        x = column.mos("comparator.XS2", x, y) + GAP
        height = max(mirror[2]["w"], devices["comparator.XS1"][2]["w"])
        column.box("pSD", 1.0 + 1.0 + GAP - 0.18, y - 0.4, x - GAP + 0.18, y + height + 0.4)
        hv_box(1.0, y, x - GAP, y + max(height, 1.0))
        column.box("NWell", 1.0 - 0.7, y - 0.7, x - GAP + 0.7, y + max(height, 1.0) + 0.7)
        return height

    def row_na(y):
        # Input pair as A B B A halves between dummies, for a common centroid
        column.row("pa", "na")
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS") + GAP
        pair = devices["comparator.XM1"][2]["w"] / 2
        dummy = ["VSS", "VSS", "VSS"]
        start = x
        for name, nets in (("XM1", dummy), ("XM1", None), ("XM2", None), ("XM2", None), ("XM1", None),
                           ("XM1", dummy)):
            x = column.mos("comparator." + name, x, y, nets=nets, w=pair) + GAP
        hv_box(1.0, y, x - GAP, y + max(pair, 0.78))
        # Shield the pair's gate tracks: each input between quiet supply tracks
        column.tracks["na"] = ["d1", "tail", "out1", "VSS", "gr", "VDDA", "gc"]
        return pair

    def row_units(y, pattern, lower, upper):
        # VBN units: sink (S) and comparator tail (T) share one centroid
        column.row(lower, upper)
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS") + GAP
        for key in pattern:
            x = column.mos(key, x, y) + GAP
        height = max(devices[key][2]["w"] for key in pattern)
        edge = hv_box(1.0, y, x - GAP, y + max(height, 0.78))
        # A second tie at the row's right end: four 4 um units reach 22.9 um, past the 20 um that LU.b
        # allows from the left tie. It sits 0.3 um outside the thick-oxide box (at least 0.27, TGO.b),
        # since that box cannot reach the next copy's (TGO.e)
        column.tap("ptap1", edge + 0.3, y, "VSS")
        return height

    def row_cascode(y):
        column.row("g3", "cas")
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS") + GAP
        for name in ("XMC1", "XMC2", "XMC3"):
            x = column.mos("col_sink." + name, x, y) + GAP
        height = devices["col_sink.XMC1"][2]["w"]
        hv_box(1.0, y, x - GAP, y + max(height, 0.78))
        # Take the pixel's TX and RST gates from below, nearest the pixel row
        column.tracks["cas"] += ["TX", "RG_N"]
        return height

    def row_pixel(y):
        column.row("cas", "pix")
        x = 1.0
        x = column.tap("ptap1", x, y, "VSS") + GAP
        for name in ("XTX", "XSF", "XSEL"):
            x = column.mos("pixel." + name, x, y, gate_down=name == "XTX") + GAP
        x += 1.0
        well = x
        x = column.mos("pixel.XRST", x, y, gate_down=True) + GAP
        x = column.tap("ntap1", x, y, "VDDA")
        height = max(devices["pixel." + n][2]["w"] for n in ("XTX", "XSF", "XSEL", "XRST"))
        hv_box(1.0, y, x, y + max(height, 1.0))
        column.box("NWell", well - 0.7, y - 0.7, x + 0.7, y + max(devices["pixel.XRST"][2]["w"], 1.0) + 0.7)
        return height

    # Each row is drawn before the channel above it, which then holds as many tracks as it needs
    column.bases = {}
    tail = ["comparator.XMT%d" % index for index in range(1, 9)]
    sink = ["col_sink.XMS%d" % index for index in (1, 2, 3)]
    upper_rows = [lambda y: row_units(y, [tail[0], sink[0], tail[1], tail[6]], "caps", "g1"),
                  lambda y: row_units(y, [tail[4], sink[1], tail[5]], "g1", "g2"),
                  lambda y: row_units(y, [tail[7], tail[2], sink[2], tail[3]], "g2", "g3"), row_cascode, row_pixel]

    # Lower half
    y = 0.0
    column.tracks["bottom"] = ["VSS", "VDDD", "CMP"]
    y = column.channel_y("bottom", y)
    order = [("lvl", row_lvlshift), ("s2", row_stage2_sink), ("pb", row_pb), ("pa", row_pa), ("na", row_na)]
    for channel, draw in order:
        row_y = y + EDGE
        height = draw(row_y)
        y = row_y + height + 0.705 + EDGE
        y = column.channel_y(channel, y)

    # Coupling capacitors: XCR (ramp side) below XCC (column side), identical
    _, _, size = devices["comparator.XCR"]
    plate = size["l"] + 1.2
    column.caps_bottom = y
    mim_x = 1.6
    cap_y = y + 0.6 + 0.6
    stubs = {}
    straps = {}
    for key, top_net, bottom_net in (("comparator.XCR", "RAMP", "gr"), ("comparator.XCC", "CIN", "gc")):
        right, _ = column.mim(key, mim_x, cap_y)
        stub_y = cap_y + size["w"] - 2.0
        column.top_plate_stub(right, stub_y, 21.3 if top_net == "RAMP" else SPINES["CIN"])
        stubs[top_net] = stub_y
        strap_y = cap_y + 2.0
        column.via4(right + 0.3, strap_y)
        column.via3(right + 0.3, strap_y)
        column.box("Metal3", right + 0.1, strap_y - 0.15, SPINES[bottom_net] + 0.2, strap_y + 0.15)
        column.via3(SPINES[bottom_net], strap_y)
        straps[bottom_net] = strap_y
        cap_y += size["w"] + 1.2 + 1.0
    column.via3(21.3, stubs["RAMP"])
    column.box("Metal3", 0.0, stubs["RAMP"] - 0.15, PITCH, stubs["RAMP"] + 0.15)
    y = cap_y - 1.0 + 0.6
    column.caps_top = y

    # Put FD on the pixel channel's lowest track, beside its follower's source and the supplies.
    # Drawn in order of use, FD lay between TX and PD, and its risers ran 5 um up beside those of the
    # TX and RST gates (the follower sets the row's height): 1.7 fF from each row line, a 0.46 V kick
    # on FD. Those two gates are therefore taken from the channel below.
    column.tracks["pix"] = ["fd", "sfs", "VDDA", "VSS"]

    # Gain stage, a band of its own above XCC
    y, band = gain_stage(column, y)

    # Upper half
    order = [("g1", upper_rows[0]), ("g2", upper_rows[1]), ("g3", upper_rows[2]), ("cas", row_cascode),
             ("pix", row_pixel)]
    for channel, draw in order:
        row_y = y + EDGE
        height = draw(row_y)
        y = row_y + height + 0.705 + EDGE
        y = column.channel_y(channel, y)
    height = y + 0.5

    # Keep AZ_N and the first stage's outputs off the input tracks from the AZ switches
    column.order("pa", ["AZ_N", "d1", "out1", "VDDA", "gr", "gc"])
    column.order("pb", ["out1", "g2", "VDDA", "OUT2"])
    # Keep the stage-2 sink's gate line off OUT2: VSS between them
    column.order("lvl", ["OUT2", "x", "VSS", "VBNK"])

    # Keep VBN, the sinks' gate line, off the comparator's tail and its gate line VBNT: a VSS track between
    # them in each unit channel
    for channel in ("g1", "g2", "g3"):
        column.order(channel, ["VBN", "VSS", "VBNT", "tail", "sn"])

    # Stage-2 coupling capacitor over the right of the lower rows
    xc2 = devices["comparator.XC2"][2]
    out1_y = column.track_y("pb", "out1")
    g2_y = column.track_y("pb", "g2")
    c2_x = 10.5 - xc2["w"]
    c2_y = (out1_y + g2_y - xc2["l"]) / 2
    c2_right, _ = column.mim("comparator.XC2", c2_x, c2_y)
    column.top_plate_stub(c2_right, out1_y, c2_right + 1.45)
    column.via3(c2_right + 1.45, out1_y)
    column.via4(c2_right + 0.3, g2_y)
    column.via3(c2_right + 0.3, g2_y)
    column.reach += [("pb", "out1", c2_right + 1.45), ("pb", "g2", c2_right + 0.3)]

    # Comparator decision leaves at the bottom on Metal2
    cmp_x = max(x for lane, net, x, _ in column.risers if lane == "bottom") + 0.8
    column.reach.append(("bottom", "CMP", cmp_x))

    column.draw_tracks()
    extra = {"gr": [straps["gr"]], "gc": [straps["gc"]], "COL": [height - 0.145], "CIN": [stubs["CIN"]]}
    for net, points in band.items():
        extra.setdefault(net, []).extend(points)
    column.draw_spines(extra)

    # Column line leaves at the top
    column.box("Metal4.pin", SPINES["COL"] - 0.13, height - 0.5, SPINES["COL"] + 0.13, height)
    column.label("Metal4.pin", "COL", SPINES["COL"], height - 0.25)
    cmp_y = column.track_y("bottom", "CMP")
    column.via2(cmp_x, cmp_y)
    column.box("Metal2", cmp_x - 0.1, 0.0, cmp_x + 0.1, cmp_y + 0.145)
    column.box("Metal2.pin", cmp_x - 0.1, 0.0, cmp_x + 0.1, 0.4)
    column.label("Metal2.pin", "CMP", cmp_x, 0.2)

    # Port labels on the crossing tracks
    for channel, nets in column.tracks.items():
        for net in nets:
            if net in CROSSING:
                track = column.track_y(channel, net)
                left = 0.0
                column.box("Metal3.pin", left, track - 0.15, left + 0.5, track + 0.15)
                column.label("Metal3.pin", net, left + 0.25, track)
    column.box("Metal3.pin", 0.0, stubs["RAMP"] - 0.15, 0.5, stubs["RAMP"] + 0.15)
    column.label("Metal3.pin", "RAMP", 0.25, stubs["RAMP"])
    return top, height


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top, height = build(layout)
    # Every part of the N+ active within LU.b's reach of a substrate tie, the column alone (an abutted
    # copy only adds ties)
    far = far_from_ties(layout, top)
    if far:
        stop("N+ Activ farther than %.1f um from every substrate tie (LU.b):\n  " % REACH_UM
             + "\n  ".join("%.2f, %.2f to %.2f, %.2f" % box for box in far))
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, "column.gds")
    layout.write(path)
    print("column: %.2f x %.3f um, %s" % (PITCH, height, path))

    # Two copies at the pitch for the abutment check
    pair = layout.create_cell("column_x2")
    for index in range(2):
        pair.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans(index * PITCH, 0.0)))
    options = pya.SaveLayoutOptions()
    options.select_all_cells()
    layout.write(os.path.join(OUT, "column_x2.gds"))
    print("column_x2: two copies at %.2f um" % PITCH)


main()
