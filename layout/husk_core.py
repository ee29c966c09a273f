"""Layout of husk_core from the kit's PCells: rows of devices, one track a net over each row."""

import math
from collections import Counter
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# kit rules, um
GAT_D = 0.07      # Gat.d GatPoly space to Activ
CNT_A = 0.16      # Cnt.a Cont size
CNT_B = 0.18      # Cnt.b Cont space
CNT_C = 0.07      # Cnt.c Activ enclosure of Cont
CNT_D = 0.07      # Cnt.d GatPoly enclosure of Cont
CNT_E = 0.14      # Cnt.e Cont on GatPoly space to Activ
M1_B = 0.18       # M1.b Metal1 space
M1_D = 0.09       # M1.d Metal1 area, um2
V1_A = 0.19       # V1.a Via1 size, also Via2 to Via4 (V2.a, V3.a, V4.a)
V1_C1 = 0.05      # V1.c1 Metal1 endcap enclosure of Via1
M2_A = 0.20       # M2.a Metal2 width, also Metal3 and Metal4 (M3.a, M4.a)
M2_B = 0.21       # M2.b Metal2 space, also Metal3 and Metal4 (M3.b, M4.b)
MX_C1 = 0.05      # M2.c1 to M5.c1 endcap enclosure of the via below and above
TV1_A = 0.42      # TV1.a TopVia1 size
TV1_C = 0.10      # TV1.c Metal5 enclosure of TopVia1
TV1_D = 0.42      # TV1.d TopMetal1 enclosure of TopVia1
TM1_A = 1.64      # TM1.a TopMetal1 width
NW_B1 = 1.8       # NW.b1 PWell width between NWell regions of different nets
NW_C = 0.31       # NW.c NWell enclosure of P+ Activ, as the pmos PCell draws it

# our own pitches, each a rule plus margin for grid snapping
TRACK_PITCH = M2_A + 2 * M2_B + 0.02
DEVICE_GAP = 0.60
RING_WIDTH = 0.50
RING_GAP = 0.60
ROW_GAP = NW_B1 + 0.6
OUTER_RING = NW_C + 0.3 + 0.6 + RING_WIDTH

# nets that take their row's lowest track, with only the supply's track beside them
SHIELDED = {"xtolerant.gate_down"}


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


# netlist of the blocks, read from the hand-written SPICE

def read_subcircuits():
    blocks = {}
    for path in sorted(CELLS.glob("husk_*.spice")):
        current = None
        for line in path.read_text().splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = blocks[words[1]] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                current["devices"].append((words[0].lower(), nets[:-1], nets[-1], params))
    return blocks


def flatten():
    """Devices of husk_core by flat name, as (model, nets, params); parasitic estimates left out."""
    blocks = read_subcircuits()
    devices = {}
    for instance, nets, block, _ in blocks["husk_core"]["devices"]:
        if block not in blocks:
            continue
        binding = dict(zip(blocks[block]["ports"], nets))
        for name, device_nets, model, params in blocks[block]["devices"]:
            if model == "cparasitic":
                continue
            flat = [binding.get(net, f"{instance}.{net}") for net in device_nets]
            devices[f"{instance}.{name}"] = (model, flat, params)
    return devices


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("husk_core")
        self.devices = flatten()
        self.drawn = set()
        self.pcells = {}
        self.rows = []
        self.layers = {}
        self.metal4_blocks = []
        self.metal5_blocks = []
        self.labelled = set()
        self.right = 0.0
        self.group_right = 0.0
        self.left = 0.0

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotate=False):
        trans = db.Trans(db.Trans.R90 if rotate else db.Trans.R0, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, spec):
        found = []
        layer = self.layout.find_layer(*spec)
        if layer is None:
            return found
        shapes = cell.begin_shapes_rec(layer)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        return found

    # vias

    def via1(self, x, y):
        """Via1 at (x, y) with Metal1 and Metal2 pads."""
        half = V1_A / 2
        self.rect(VIA1, x - half, y - half, x + half, y + half)
        pad = max(half + V1_C1, math.sqrt(M1_D) / 2 + 0.005)
        self.rect(METAL1, x - pad, y - pad, x + pad, y + pad)
        pad = half + MX_C1
        self.rect(METAL2, x - pad, y - pad, x + pad, y + pad)

    def cut(self, level, x, y):
        """Via2 to Via4 alone, where the crossing wires give the enclosure."""
        half = V1_A / 2
        self.rect({2: VIA2, 3: VIA3, 4: VIA4}[level], x - half, y - half, x + half, y + half)

    def via(self, level, x, y):
        """Via2 to Via4 with square pads on the metals below and above, large enough for their
        minimum area."""
        metals = {2: (METAL2, METAL3), 3: (METAL3, METAL4), 4: (METAL4, METAL5)}[level]
        self.cut(level, x, y)
        for metal in metals:
            self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, top):
        """Vias from Metal2 up to Metal `top` (3 to 5) at one point; its Metal4 pad blocks columns."""
        for level in range(2, top):
            self.via(level, x, y)
        self.metal4_blocks.append((x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        if top == 5:
            self.metal5_blocks.append((x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    # devices

    def mos(self, name, x, y):
        """Places a MOS with its Activ's lower left corner at (x, y).

        Returns the terminals as (net, x, y) of a Metal2 point, and the right edge. The gate is
        brought out to a contact beyond the last diffusion, over a GatPoly bar that joins the
        fingers' tops.
        """
        model, nets, params = self.devices[name]
        self.drawn.add(name)
        return self.mos_drawn(model, nets, params, x, y)

    def mos_drawn(self, model, nets, params, x, y):
        kind = "pmos" if "pmos" in model else "nmos"
        cell = self.pcell(kind, {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")})
        activ = db.Region(self.shapes_of(cell, ACTIV)).bbox()
        dx, dy = x - activ.left / 1000, y - activ.bottom / 1000
        self.place(cell, dx, dy)
        top = y + activ.height() / 1000
        right = x + activ.width() / 1000
        poly_top = max(shape.top for shape in self.shapes_of(cell, GATPOLY)) / 1000 + dy

        drain, gate, source, _ = nets
        strips = sorted(self.shapes_of(cell, METAL1), key=lambda shape: shape.left)
        strips = [shape for index, shape in enumerate(strips) if index == 0 or shape.left != strips[index - 1].left]
        terminals = []

        # Via1 on the top contact of each strip, so that its Metal1 pad keeps the contact's endcap
        contacts = self.shapes_of(cell, CONT)
        for index, strip in enumerate(strips):
            centre = dx + strip.center().x / 1000
            via_y = dy + max(contact.center().y for contact in contacts if strip.contains(contact.center())) / 1000
            self.via1(centre, via_y)
            terminals.append((source if index % 2 == 0 else drain, centre, via_y))

        # gate bar and contact, above the Activ by Gat.d and Cnt.e
        bar_bottom = top + max(GAT_D, CNT_E - CNT_D) + 0.01
        pad = CNT_A + 2 * CNT_D
        pad_left = right + M1_B + 0.06
        first_poly = min(shape.left for shape in self.shapes_of(cell, GATPOLY)) / 1000 + dx
        self.rect(GATPOLY, first_poly, bar_bottom, pad_left + pad, bar_bottom + pad)
        if poly_top <= bar_bottom:
            raise ValueError(f"{model} {params}: gate ends below its bar")
        centre_x, centre_y = pad_left + pad / 2, bar_bottom + pad / 2
        self.rect(CONT, centre_x - CNT_A / 2, centre_y - CNT_A / 2, centre_x + CNT_A / 2, centre_y + CNT_A / 2)
        self.rect(METAL1, pad_left, bar_bottom, pad_left + pad, bar_bottom + pad)
        self.via1(centre_x, centre_y)
        terminals.append((gate, centre_x, centre_y))
        return terminals, pad_left + pad, bar_bottom + pad

    def dummy(self, kind, w, l, net, x, y):
        """A dummy finger with every terminal on `net`; LVS drops shorted devices."""
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        return self.mos_drawn(model, [net, net, net, net], {"w": w, "l": l}, x, y)

    def resistors(self, names, x, y):
        """rhigh segments laid flat and stacked, in series through Metal1 joins at alternate ends."""
        chain = [self.devices[name] for name in names]
        self.drawn.update(names)
        for (_, first, _), (_, second, _) in zip(chain, chain[1:]):
            if first[1] != second[0]:
                raise ValueError(f"{names}: not a series chain")
        pitch = 2.0
        pads = []
        right = x
        for index, (model, nets, params) in enumerate(chain):
            cell = self.pcell("rhigh", {"w": params["w"], "l": params["l"]})
            frame = cell.bbox().transformed(db.Trans.R90)
            base_y = y + index * pitch
            self.place(cell, x - frame.left / 1000, base_y - frame.bottom / 1000, rotate=True)
            ends = sorted((shape.transformed(db.Trans.R90) for shape in self.shapes_of(cell, METAL1)),
                          key=lambda shape: shape.left)
            ends = [db.DBox(x - frame.left / 1000 + end.left / 1000, base_y - frame.bottom / 1000 + end.bottom / 1000,
                            x - frame.left / 1000 + end.right / 1000, base_y - frame.bottom / 1000 + end.top / 1000)
                    for end in ends]
            pads.append(ends)
            right = max(right, x + frame.width() / 1000)
        # a join whose net other devices use (a divider's tap) is brought up to its track too
        taps = []
        outside = [nets for name, (_, nets, _) in self.devices.items() if name not in names]
        for index in range(len(chain) - 1):
            side = 1 if index % 2 == 0 else 0
            lower, upper = pads[index][side], pads[index + 1][side]
            self.rect(METAL1, lower.left, lower.bottom, lower.right, upper.top)
            joint = chain[index][1][1]
            if any(joint in nets for nets in outside):
                # beside the pad column, since the chain's own ends rise through it
                tap_x, tap_y = (lower.right + 0.45, (lower.top + upper.bottom) / 2) if side == 0 \
                    else (lower.left - 0.45, (lower.top + upper.bottom) / 2)
                self.rect(METAL1, min(tap_x, lower.center().x), tap_y - 0.15, max(tap_x, lower.center().x), tap_y + 0.15)
                self.via1(tap_x, tap_y)
                taps.append((joint, tap_x, tap_y))

        # chain ends: the first segment's left pad through a stub, so that its Metal2 clears the others
        first = pads[0][0]
        stub = first.left - 0.9
        self.rect(METAL1, stub - 0.15, first.bottom, first.right, first.top)
        self.via1(stub, first.center().y)
        terminals = [(chain[0][1][0], stub, first.center().y)]
        last_side = 1 if len(chain) == 1 or (len(chain) - 2) % 2 == 1 else 0
        last = pads[-1][last_side]
        self.via1(last.center().x, last.center().y)
        terminals.append((chain[-1][1][1], last.center().x, last.center().y))
        terminals += taps
        top = y + (len(chain) - 1) * pitch + 1.0
        return terminals, right, top

    def capacitor(self, name, x, y):
        """MIM with a Metal5 tab for the bottom plate and a TopMetal1 tab for the top plate, each
        brought down to Metal2 beside the plate."""
        model, nets, params = self.devices[name]
        self.drawn.add(name)
        cell = self.pcell("cmim", {"w": params["w"], "l": params["l"]})
        frame = cell.bbox()
        left, bottom = x, y
        self.place(cell, left - frame.left / 1000, bottom - frame.bottom / 1000)
        plate_right = left + frame.width() / 1000
        plate_top = bottom + frame.height() / 1000
        self.metal5_blocks.append((left, bottom, plate_right, plate_top + 2.0))
        top_net, bottom_net = nets[0], nets[1]

        # bottom plate
        tab_x = left + 0.4
        self.rect(METAL5, left, plate_top - 0.1, left + 0.8, plate_top + 1.0)
        self.stack(tab_x, plate_top + 0.6, 5)

        # top plate: TopMetal1 out past the Metal5 plate, down through TopVia1 to an island
        tab_centre = plate_right - 0.6 - TM1_A / 2 - 0.4
        island = plate_top + M2_B + 0.2 + (TV1_A / 2 + TV1_C)
        self.rect(TOPMETAL1, tab_centre - TM1_A / 2, plate_top - 1.6, tab_centre + TM1_A / 2,
                  island + TV1_A / 2 + TV1_D + 0.05)
        self.rect(TOPVIA1, tab_centre - TV1_A / 2, island - TV1_A / 2, tab_centre + TV1_A / 2, island + TV1_A / 2)
        edge = TV1_A / 2 + TV1_C
        self.rect(METAL5, tab_centre - edge, island - edge, tab_centre + edge, island + edge)
        self.stack(tab_centre, island, 5)
        terminals = [(bottom_net, tab_x, plate_top + 0.6), (top_net, tab_centre, island)]
        return terminals, plate_right, island + TV1_A / 2 + TV1_D + 0.05

    # rows

    def ring(self, left, bottom, right, top, net, implant):
        """A tie ring of Activ with contacts and Metal1, inside the given outer edge."""
        width = RING_WIDTH
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top), (right - width, bottom, right, top)]
        for index, (x1, y1, x2, y2) in enumerate(sides):
            self.rect(ACTIV, x1, y1, x2, y2)
            self.rect(METAL1, x1, y1, x2, y2)
            if implant:
                self.rect(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
            if index < 2:
                self.contacts(x1, y1, x2, y2)
            else:
                self.contacts(x1, y1 + width, x2, y2 - width)
        self.via1(right - width / 2, top - width / 2)
        return (net, right - width / 2, top - width / 2)

    def contacts(self, x1, y1, x2, y2):
        pitch = CNT_A + CNT_B + 0.02
        horizontal = (x2 - x1) > (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 2 * CNT_C - CNT_A) / pitch) + 1)
        start = (length - (count - 1) * pitch) / 2
        for index in range(count):
            offset = start + index * pitch
            cx = x1 + offset if horizontal else (x1 + x2) / 2
            cy = (y1 + y2) / 2 if horizontal else y1 + offset
            self.rect(CONT, cx - CNT_A / 2, cy - CNT_A / 2, cx + CNT_A / 2, cy + CNT_A / 2)

    def row(self, items, y, kind, bulk=None, outer=False):
        """One row of devices at height y, with its ring and well, and one Metal3 track a net above it.

        kind is 'n' (P+ ring on VSS), 'p' (N-well on `bulk` with an N+ ring; `outer` adds a P+
        ring on VSS outside the well) or 'passive' (resistors and capacitors, no ring). Items are
        device names, ('dummy', w, l) or ('resistors', name, ...). Returns the next row's height.
        """
        margin = {"n": 0.3 + RING_WIDTH + RING_GAP, "p": 1.0 + RING_WIDTH + 0.6, "passive": 0.5}[kind]
        if outer:
            margin += OUTER_RING
        x = self.left + margin
        device_y = y + margin
        terminals = []
        top = device_y
        for item in items:
            if isinstance(item, tuple) and item[0] == "dummy":
                found, right, item_top = self.dummy(kind, item[1], item[2], bulk or "VSS", x, device_y)
            elif isinstance(item, tuple) and item[0] == "resistors":
                found, right, item_top = self.resistors(item[1:], x + 1.2, device_y)
            elif isinstance(item, tuple) and item[0] == "gap":
                found, right, item_top = [], x + item[1], device_y
            elif self.devices[item][0] == "cap_cmim":
                found, right, item_top = self.capacitor(item, x, device_y)
            else:
                model, nets, _ = self.devices[item]
                expected = bulk or "VSS"
                if nets[3] != expected:
                    raise ValueError(f"{item}: bulk {nets[3]}, row bulk {expected}")
                found, right, item_top = self.mos(item, x, device_y)
            terminals += found
            top = max(top, item_top)
            x = right + DEVICE_GAP
        right = x - DEVICE_GAP + margin
        top = top + margin

        if kind == "n":
            terminals.append(self.ring(self.left + 0.3, y + 0.3, right - 0.3, top - 0.3, "VSS", True))
        elif kind == "p":
            inset = 0.3 + (OUTER_RING if outer else 0)
            well = (self.left + inset, y + inset, right - inset, top - inset)
            self.rect(NWELL, *well)
            terminals.append(self.ring(well[0] + 0.4, well[1] + 0.4, well[2] - 0.4, well[3] - 0.4, bulk, False))
            if outer:
                # the floating well's own label, inside it, where its capacitance script looks
                _, tx, ty = terminals[-1]
                self.labelled.add(bulk)
                self.top.shapes(self.layer(METAL1_TEXT)).insert(db.Text(bulk.replace(".", "_"), db.Trans(um(tx), um(ty))))
                terminals.append(self.ring(self.left + 0.3, y + 0.3, right - 0.3, top - 0.3, "VSS", True))

        # one track a net, Metal2 up from each terminal
        # the nets with the most terminals get the nearest tracks, so that Metal2 stays short
        count = Counter(net for net, _, _ in terminals)
        nets = sorted(count, key=lambda net: (net not in SHIELDED, -count[net]))

        # gate_down rests near VDD with EN low and only the long pull-down brings it back, so
        # EN's track beside it kicked it about 100 mV past the limit. It goes under the supply's
        # track, the most used net of a row with a ring.
        if nets[0] in SHIELDED and (len(nets) < 2 or nets[1] not in ("VSS", "VDD")):
            raise ValueError(f"{nets[0]}: no supply track beside it")

        track_y = {net: top + 0.6 + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, tx, ty in terminals:
            self.rect(METAL2, tx - M2_A / 2, ty - 0.1, tx + M2_A / 2, track_y[net] + V1_A / 2 + MX_C1)
            self.cut(2, tx, track_y[net])
        spans = {}
        for net, tx, _ in terminals:
            low, high = spans.get(net, (tx, tx))
            spans[net] = (min(low, tx), max(high, tx))
        self.rows.append({"tracks": {net: (track_y[net], *spans[net]) for net in nets},
                          "reach": [-math.inf, math.inf]})
        self.right = max(self.right, right)
        self.group_right = max(self.group_right, right)
        return track_y[nets[-1]] + 0.6 + ROW_GAP if nets else top + ROW_GAP

    def spine(self, labels, ports):
        """Joins each net's tracks in different rows.

        The rows whose tracks can reach a common x form a cluster, and each cluster gets one
        Metal4 column as near the middle of its terminals as the columns already placed allow,
        so that the tracks stay short. Rows side by side cannot reach each other, so a net with
        more than one cluster gets a Metal5 strap across its columns. Port columns run on to the
        top edge, where the pins are.
        """
        members = {}
        for row in self.rows:
            for net, track in row["tracks"].items():
                members.setdefault(net, []).append((track, row["reach"]))
        shared = [net for net in sorted(members) if len(members[net]) > 1 or net in labels or net in ports]
        top_edge = max(ty for row in self.rows for ty, _, _ in row["tracks"].values()) + 1.5
        pitch = 2 * (M2_A + M2_B) + 0.18
        lowest, highest = 0.5, self.right - 0.5

        # clusters of rows that can share a column, in order of height
        clusters = {}
        for net in shared:
            groups = []
            for track, reach in sorted(members[net], key=lambda item: item[0][0]):
                for group in groups:
                    low, high = max(group["reach"][0], reach[0]), min(group["reach"][1], reach[1])
                    if min(high, highest) - max(low, lowest) >= 1.0:
                        group["reach"] = [low, high]
                        group["tracks"].append(track)
                        break
                else:
                    groups.append({"reach": list(reach), "tracks": [track]})
            clusters[net] = groups

        # straps: one free height each, clear of other straps and of the capacitors' Metal5
        straps = {}
        for net, groups in clusters.items():
            if len(groups) == 1:
                continue
            y = max(min(ty for ty, _, _ in group["tracks"]) for group in groups)
            for step in range(4000):
                clash = any(abs(y - other) < pitch for other in straps.values())
                clash = clash or any(y1 - 0.6 < y < y2 + 0.6 for _, y1, _, y2 in self.metal5_blocks)
                if not clash:
                    break
                y += pitch / 2
            straps[net] = y

        placed = []
        columns = []
        for net in sorted(shared, key=lambda name: -sum(high - low for (_, low, high), _ in members[name])):
            for index, group in enumerate(clusters[net]):
                ys = [ty for ty, _, _ in group["tracks"]] + ([straps[net]] if net in straps else [])
                low, high = min(ys), max(max(ys), min(ys) + 1.0)
                if net in ports and index == 0:
                    high = top_edge
                middles = sorted((l + h) / 2 for _, l, h in group["tracks"])
                first, last = max(group["reach"][0], lowest), min(group["reach"][1], highest)
                target = min(max(round(middles[len(middles) // 2] / pitch) * pitch, first), last)
                for step in range(8000):
                    x = target + (step + 1) // 2 * pitch * (1 if step % 2 else -1)
                    if x < first or x > last:
                        continue
                    clash = any(abs(x - other) < pitch - 0.01 and not (high + 0.5 < lo or low - 0.5 > hi)
                                for other, lo, hi in placed)
                    clash = clash or any(x1 - 0.35 < x < x2 + 0.35 and not (high < y1 or low > y2)
                                         for x1, y1, x2, y2 in self.metal4_blocks)
                    if not clash:
                        break
                else:
                    raise SystemExit(f"no column for {net}")
                placed.append((x, low, high))
                columns.append((net, index, x, low, high))
                group["x"] = x

        end = V1_A / 2 + MX_C1
        for net, groups in clusters.items():
            for group in groups:
                for ty, low, high in group["tracks"]:
                    self.cut(3, group["x"], ty)
                    low, high = min(low, group["x"]), max(high, group["x"])
                    self.rect(METAL3, low - end, ty - M2_A / 2, max(high, low + 0.6) + end, ty + M2_A / 2)
            if net in straps:
                xs = [group["x"] for group in groups]
                for x in xs:
                    self.cut(4, x, straps[net])
                self.rect(METAL5, min(xs) - end, straps[net] - M2_A / 2, max(xs) + end, straps[net] + M2_A / 2)
        for net, members_of in members.items():
            if net not in clusters:
                (ty, low, high), _ = members_of[0]
                self.rect(METAL3, low - end, ty - M2_A / 2, max(high, low + 0.6) + end, ty + M2_A / 2)

        for net, index, x, low, high in columns:
            self.rect(METAL4, x - M2_A / 2, low - end, x + M2_A / 2, high + end)
            if index:
                continue
            name = net.replace(".", "_")
            if net in ports:
                self.rect(METAL4_PIN, x - M2_A / 2, high - 0.5, x + M2_A / 2, high + end)
                self.top.shapes(self.layer(METAL4_PIN)).insert(db.Text(name, db.Trans(um(x), um(high))))
            elif net not in self.labelled:
                self.top.shapes(self.layer(METAL4_TEXT)).insert(db.Text(name, db.Trans(um(x), um(high))))
        return clusters


# blocks; each places its rows from (x, y) up and returns the height above them

# the EN-low memory, the restore's timer and logic and GATE_LOW's bias, drawn in rows of their
# own above the rest of the tolerant input, so that the receive path's rows, and the order of
# their tracks, stay as they were signed off
TOLERANT_CONTROL = ("xtolerant.xarmb_pc", "xtolerant.xarmb_nc", "xtolerant.xarmb_d", "xtolerant.xbias_",
                    "xtolerant.xrecent", "xtolerant.xrt_", "xtolerant.xrest_")


def tolerant(core, x, y):
    """Tolerant input: MN1 in a ring of its own, the NMOS and VDD PMOS groups, the floating well
    with a P+ ring outside it, the passives, then the control's NMOS and PMOS."""
    core.left = x
    devices = [name for name in core.devices if name.startswith("xtolerant.")]
    mos = {name: core.devices[name] for name in devices if "mos" in core.devices[name][0]}
    control = {name: mos.pop(name) for name in list(mos) if name.startswith(TOLERANT_CONTROL)}
    y = core.row(["xtolerant.xmn1"], y, "n")
    y = core.row([name for name, (model, nets, _) in mos.items()
                  if "nmos" in model and name != "xtolerant.xmn1"], y, "n")
    y = core.row([name for name, (model, nets, _) in mos.items() if "pmos" in model and nets[3] == "VDD"],
                 y, "p", "VDD")
    y = core.row([name for name, (model, nets, _) in mos.items() if "pmos" in model and nets[3] != "VDD"],
                 y, "p", "xtolerant.FNW", outer=True)
    passives = [name for name in devices if name not in mos and name not in control]
    chains = [("resistors", name) for name in passives if core.devices[name][0] == "rhigh"]
    caps = [name for name in passives if core.devices[name][0] == "cap_cmim"]
    if passives:
        y = core.row(chains + caps, y, "passive")
    y = core.row([name for name, (model, _, _) in control.items() if "nmos" in model], y, "n")
    return core.row([name for name, (model, _, _) in control.items() if "pmos" in model], y, "p", "VDD")


def amplifier_decode(core, x, y):
    core.left = x
    y = core.row(["xamp.xen_n", "xamp.xsel0_na", "xamp.xsel0_nb", "xamp.xsel1_na", "xamp.xsel1_nb",
                  "xamp.xsel2_na", "xamp.xsel2_nb", "xamp.xhold", "xamp.xrf_n"], y, "n")
    return core.row(["xamp.xen_p", "xamp.xsel0_pa", "xamp.xsel0_pb", "xamp.xsel1_pa", "xamp.xsel1_pb",
                     "xamp.xsel2_pa", "xamp.xsel2_pb", "xamp.xsw_off", "xamp.xsw_1x", "xamp.xsw_2x",
                     "xamp.xsw_4x", "xamp.xrf_p"], y, "p", "VDD")


def rail_bypass(core, x, y):
    """Two rows, each inside its own P+ ring, so that no part is far from a tie (LU.b)."""
    core.left = x
    bypass = [f"xamp.xbyp{index}" for index in range(1, 15)]
    y = core.row(bypass[:7], y, "n")
    return core.row(bypass[7:], y, "n")


def feedback_resistor(core, x, y):
    core.left = x
    return core.row([("resistors", "xamp.xrf1", "xamp.xrf2", "xamp.xrf3", "xamp.xrf4")], y, "passive")


def gain_pair(core, x, y):
    """Each an even number of fingers with the XO drains inside and a dummy at each end, the
    NMOS under the PMOS so that XP and XO run straight."""
    core.left = x
    y = core.row([("gap", 7.0), ("dummy", "5u", "0.13u"), "xamp.xmn", ("dummy", "5u", "0.13u"), "xamp.xrest_n"], y, "n")
    return core.row([("dummy", "20u", "0.13u"), "xamp.xmp", ("dummy", "20u", "0.13u")], y, "p", "xamp.VRAIL")


# the 2u/2u PMOS units in one row, common centroid: each leg's pairs are spread evenly over the
# left half and mirrored into the right half; the single units (the 1x leg's odd one, the bias
# diode, its mirror and the replica's source) take the four middle places
UNIT_LEGS = {"xamp.xdac_off_u": 8, "xamp.xdac_1x_u": 3, "xamp.xdac_2x_u": 6, "xamp.xdac_4x_u": 12,
             "xsquarer.xnd_src": 2}
UNIT_MIDDLE = ["xamp.xdac_1x_u", "xbias.xmp_diode", "xbias.xmp_mirror", "xsquarer.xrep_src"]


def unit_row(core, x, y):
    core.left = x
    places = sorted(((index + 0.5) / (count // 2), leg) for leg, count in UNIT_LEGS.items()
                    for index in range(count // 2))
    half = [leg for _, leg in places]
    sequence = half + UNIT_MIDDLE + half[::-1]
    used = {}
    names = []
    for leg in sequence:
        if leg in UNIT_LEGS:
            used[leg] = used.get(leg, 0) + 1
            names.append(f"{leg}{used[leg]}")
        else:
            names.append(leg)
    return core.row([("dummy", "2u", "2u")] + names + [("dummy", "2u", "2u")], y, "p", "VDD")


def bias_pair(core, x, y):
    """The ratio-8 pair as nine fingers with the unit in the middle, dummies at both ends."""
    core.left = x
    wide = [f"xbias.xmn_wide{index}" for index in range(1, 9)]
    y = core.row([("dummy", "10u", "1u")] + wide[:4] + ["xbias.xmn_unit"] + wide[4:] + [("dummy", "10u", "1u")],
                 y, "n")
    return core.row(["xbias.xsu_sense", "xbias.xsu_inject"], y, "n")


def startup_pulls(core, x, y):
    core.left = x
    pulls = [f"xbias.xsu_pull{index}" for index in range(1, 11)]
    for pair in range(0, 10, 2):
        y = core.row(pulls[pair:pair + 2], y, "p", "VDD")
    return y


def bias_passives(core, x, y):
    core.left = x
    return core.row([("resistors", "xbias.xrs"), "xbias.xsu_lift"], y, "passive")


def regulation(core, x, y):
    """The dead-zone mirror beside the DET diode and its steal units, the diode in the middle of
    the units so that the mirror's gain holds against a gradient along the row; the copy mirror
    and its cascodes in pairs side by side; the detector pair and the PAMP copy each between
    dummies, with the pair's cascodes outside the dummies."""
    core.left = x
    steal = [f"xalc.xsteal_u{index}" for index in range(1, 5)]
    y = core.row([("dummy", "0.5u", "16u")] + steal[:2] + ["xalc.xdet_diode"] + steal[2:]
                 + [("dummy", "0.5u", "16u")], y, "n")
    y = core.row(["xalc.xen_n", "xalc.xtail_off", "xalc.xrep", "xalc.xdz_in", "xalc.xdz_out", ("dummy", "2u", "8u"),
                  "xalc.xcopy_in", "xalc.xcopy_out", ("dummy", "2u", "8u"), "xalc.xcopy_cas_in",
                  "xalc.xcopy_cas_out"], y, "n")
    # Xcopy_src and Xpamp_diode set PAMP against PBIAS, and the pair sets the swing, so each
    # pair is matched
    y = core.row(["xalc.xen_p", "xalc.xrep_src", "xalc.xrep_sw", "xalc.xtail_sw",
                  "xalc.xcopy_sw", "xalc.xpamp_off", "xalc.xtail_src", ("dummy", "2u", "16u"), "xalc.xcopy_src",
                  "xalc.xpamp_diode", ("dummy", "2u", "16u")], y, "p", "VDD")
    return core.row(["xalc.xcas_xp", ("dummy", "1u", "0.5u"), "xalc.xpair_xp", "xalc.xpair_ref",
                     ("dummy", "1u", "0.5u"), "xalc.xcas_ref"], y, "p", "xalc.VCS")


def regulation_passives(core, x, y):
    """REP's divider as one chain of like segments, so that VREF's share of REP holds at every
    corner, then the coupling capacitor left of G's bias resistor, so that G's track ends at the
    resistor's near end. Run past the 184 um chain, it put 14 fF on G. REP's capacitor sits beside
    the bias resistor's far end, which is REP."""
    core.left = x
    y = core.row([("resistors",) + tuple(f"xalc.xvr{index}" for index in range(1, 13))], y, "passive")
    return core.row(["xalc.xcc", ("resistors", "xalc.xrb1", "xalc.xrb2"), "xalc.xrep_cap"], y, "passive")


def squarer(core, x, y):
    """Replica beside the NAND in the same orientation."""
    core.left = x
    y = core.row(["xsquarer.xosc_n", "xsquarer.xbp_n", "xsquarer.xrb_n",
                  "xsquarer.xrep_na", "xsquarer.xrep_nb", "xsquarer.xnd_na", "xsquarer.xnd_nb",
                  "xsquarer.xout_n"], y, "n")
    y = core.row(["xsquarer.xosc_p", "xsquarer.xbp_p", "xsquarer.xrb_p", "xsquarer.xnd_byp",
                  "xsquarer.xrep_pa", "xsquarer.xrep_pb", "xsquarer.xnd_pa", "xsquarer.xnd_pb",
                  "xsquarer.xout_p"], y, "p", "VDD")
    return core.row(["xsquarer.xcc"], y, "passive")


def restore_resistor(core, x, y):
    """In a row of its own above RF's, under the gain pair that carries XO. In RF's row its
    tracks kicked RFO when XP fell, and beside the squarer its XP track loaded XP."""
    core.left = x
    return core.row([("resistors", "xamp.xrest_r")], y, "passive")


def squarer_bias_resistor(core, x, y):
    core.left = x
    return core.row([("resistors", "xsquarer.xrb1", "xsquarer.xrb2", "xsquarer.xrb3", "xsquarer.xrb4")],
                    y, "passive")


PORTS = ["VDD", "VSS", "XI", "XO", "EN", "TRIM0", "TRIM1", "TRIM2", "XCEN", "XC"]
PROBED = ["XP", "PBIAS", "PAMP", "xalc.DET", "xalc.VREF", "xalc.G", "xalc.REP", "xtolerant.FNW", "xtolerant.GATE", "xsquarer.SQIN", "xamp.VRAIL", "xsquarer.VREF",
          "xsquarer.NDO", "xbias.NSRC", "xbias.NGATE", "xbias.SUON"]
COLUMN_GAP = 4.0


def beside(core, y, left, right):
    """Blocks in two columns from height y; returns the height above both."""
    core.group_right = 0.0
    top = y
    first = len(core.rows)
    for block in left:
        top = block(core, 0.0, top)
    x = core.group_right + COLUMN_GAP
    if right:
        # tracks on either side stop short of the gap, so that they never meet
        for row in core.rows[first:]:
            row["reach"] = [-math.inf, core.group_right]
    first = len(core.rows)
    top_right = y
    for block in right:
        top_right = block(core, x, top_right)
    for row in core.rows[first:]:
        row["reach"] = [x, math.inf]
    return max(top, top_right)


def build():
    """Floorplan, bottom to top: the bias start-up stack, the unit row with the bias pair, the
    rail bypass with the decode, the amplitude regulation and its passives, RF, then the gain pair and tolerant input beside the squarer,
    so that XP stays short, and the squarer's bias resistor on top."""
    core = Core()
    y = beside(core, 0.0, [startup_pulls], [])
    y = beside(core, y, [unit_row], [bias_pair, bias_passives])
    y = beside(core, y, [rail_bypass], [amplifier_decode])
    y = beside(core, y, [regulation], [])
    y = beside(core, y, [regulation_passives], [])
    y = beside(core, y, [feedback_resistor, restore_resistor], [])
    y = beside(core, y, [gain_pair, tolerant], [squarer])
    beside(core, y, [squarer_bias_resistor], [])
    missing = sorted(set(core.devices) - core.drawn)
    if missing:
        raise SystemExit(f"devices not drawn: {missing}")
    core.spine([net for net in PROBED if any(net in row["tracks"] for row in core.rows)], PORTS)
    return core


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/husk_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    core = build()
    core.layout.write(str(out))
    frame = core.top.bbox()
    print(f"wrote {out}: {frame.width() / 1000:.1f} x {frame.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
