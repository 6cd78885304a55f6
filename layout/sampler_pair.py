"""Sampler pair layout: two mirrored StrongARM slices about a shared din column."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if not os.environ.get("PDK_ROOT"):
    sys.exit("sampler_pair.py: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
if not KLAYOUT_TECH.is_dir():
    sys.exit(f"sampler_pair.py: no KLayout set-up for ihp-sg13g2 under {os.environ['PDK_ROOT']}")
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# GRID, in nm
# NMOS terminals take the even columns and PMOS terminals the odd ones, so the
# second-metal risers of the two rows interleave at 420 nm and never meet.
PITCH = 420
SLOT = 2 * PITCH
BAR_GAP = 180          # first metal space, strip end to the other bar
BAR = 290              # tall enough for a via's 50 nm end cover above and below
RAIL_GAP = 230
GATE_BAR = (650, 950)  # poly strap and its contact pad above the fingers
HALF_VIA = 95
VIA_COVER = 145        # via half width plus the 50 nm end cover
GATE_PAD = 160
TAP_HEIGHT = {"n": 780, "p": 1000}
TRACK_BASE = 600       # first channel track above the highest NMOS gate pad
RISER_MIN = 760        # 0.144 um2 of second metal at 200 nm wide, with some room

# PLACEMENT OF SAMPLER 0, FROM THE CENTRE OUTWARD
# Sampler 1 is the mirror image about the centre line, with its own names. Each
# StrongARM is itself mirrored about the middle of its tail device, the din side
# toward the centre line and the vref side outward ("~" marks a mirrored device),
# so that its two outputs see the same wiring. A number is a gap in nm, which
# puts the middle of the NMOS half under the tail.
GROUPS = [
    ("input pair and latch", ["bfpp0", "byp0", "latp0", "inp0", "tail0", "~inn0", "~latn0", "~byn0", "~bfnp0"],
     [2520, "regp0", "rsop0", "bfpn0", "rsmp0", "eq0", "~rsmn0", "~bfnn0", "~rson0", "~regn0"]),
    ("set-reset latch", ["srap0", "srbp0", "srep0", "srfp0"], ["srcn0", "srdn0", "srgn0", "srhn0"]),
    ("reset", ["rs0bp", "rs0ap", "la0dp", "la0ap", "pap"], ["rs0cn", "rs0dn", "la0dn", "la0an", "pan"]),
    ("master", ["ra0ap", "ra0bp", "ra0gp", "ra0fp", "ra0ep"], ["ra0cn", "ra0dn", "ra0hn", "ra0in", "ra0en"]),
    ("slave", ["rb0ap", "rb0bp", "rb0gp", "rb0fp", "rb0ep"], ["rb0cn", "rb0dn", "rb0hn", "rb0in", "rb0en"]),
    ("output latch", ["rc0ap", "rc0bp", "rc0gp", "rc0fp", "rc0ep"], ["rc0cn", "rc0dn", "rc0hn", "rc0in", "rc0en"]),
]
# Sampler 1 has no output latch: its slave drives q1.
GROUPS_1 = GROUPS[:-1]

# CHANNEL TRACKS, COUNTED UP FROM THE NMOS ROW
# The latch's two sides sit on tracks mirrored about an empty one, each output
# next to its own internal node, and both tracks of a side pair run the same
# length, so that every coupling to one side has its twin on the other. Empty
# tracks part the group from reset0, because a grounded track would add as much
# load as a signal.
TRACKS_0 = {
    "rc0x": 0, "rb0x": 0, "ra0x": 0, "ck": 0, "decb0": 0,
    "q0": 1, "rc0keepp": 1, "rb0": 1, "rb0keepp": 1, "ra0": 1, "ra0keepp": 1, "dec0": 1, "lowb0": 1,
    "rc0keepn": 2, "rc0p": 2, "rb0keepn": 2, "rb0p": 2, "ra0keepn": 2, "ra0p": 2, "lag0a": 2, "rs0p": 2,
    "srgn0": 2, "highb0": 2,
    "rc0n": 3, "rb0n": 3, "ra0n": 3, "lag0d": 3, "srcn0": 3,
    "reset0": 4,
    "midp0": 6, "outp0": 7, "outn0": 9, "midn0": 10,
}
MATCHED = (("outp0", "outn0"), ("midp0", "midn0"))

# INPUT TRACKS, COUNTED DOWN FROM THE PMOS RAIL
# din and vref run over the PMOS row, beside their own input devices and away
# from the channel, each between tracks tied to vdd. The tail node, wired to
# PMOS alone, runs above them, off the channel. Its level after a decision
# depends on the bits before, so any coupling from it to one latch side more
# than the other would carry the last decision into the next.
INPUT_TRACKS = {"tail0": -2, "tail1": -2, "din": 1, "vref0": 3, "vref1": 3}
INPUT_SHIELDS = (0, 2, 4)
INPUT_SHIELD_HALF_WIDTH = 15500
INPUT_TOP = 400            # first input track below the PMOS rail-side edge
VREF_INNER = 600           # vref ends short of the centre, where the shield strap comes down

SHARED = ("din", "phasea", "phaseb")
# The tail rises on both sides of its middle, under which the two latch halves meet.
COLUMNS = {"tail0": ("gate", "odd", "odd", "gate"), "tail1": ("gate", "odd", "odd", "gate")}

# The phase clocks reach every retiming latch of both samplers, so they run the
# whole width. They go on tracks below the NMOS rail, which keeps them off the
# channel where the latch nodes run, with a grounded track between the two.
OUTER_TRACKS = {"phasea": 0, "phaseb": 2}
OUTER_SHIELD = 1


def mirror_name(name):
    """Sampler 1's name for a sampler 0 device or net."""
    swaps = {"ck": "ckb", "pap": "pbp", "pan": "pbn"}
    if isinstance(name, int):
        return name
    if name in swaps:
        return swaps[name]
    if name in SHARED:
        return name
    return re.sub(r"([a-z])0", r"\g<1>1", name, count=1)


def read_schematic(path):
    """Devices of the schematic: name without the XM prefix, nets, kind and sizes."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("XM"):
            continue
        fields = line.split("$")[0].split()
        name, drain, gate, source, bulk, model = fields[:6]
        sizes = dict(field.split("=") for field in fields[6:])
        devices[name[2:]] = {
            "kind": {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model],
            "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "w": sizes["w"], "l": sizes["l"], "ng": int(sizes["ng"]),
        }
    return devices


def microns(text):
    return round(float(text.rstrip("u")) * 1000)


class Block:
    def __init__(self, devices, fingers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sampler_pair")
        self.devices = devices
        self.fingers = fingers
        self.terminals = {}   # net -> list of (x, y, row)
        self.extent = {"n": [0, 0], "p": [0, 0]}
        self.rail_y = {}
        self.tracks_drawn = {}

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, cell, pair, x0, y0, x1, y1):
        cell.shapes(self.layer(pair)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via1(self, cell, x, y):
        self.box(cell, VIA1, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)

    # DEVICE CELL
    # Local frame: the active area from y = 0 to the finger width, the even
    # strips tied below it, the odd strips above it, the gate strap above those.
    # Columns sit at 420 nm plus whole slots from the slot's left edge. A device
    # shorter than the row's tallest sits drop nm nearer the channel, so that
    # every gate pad of a row lines up at the channel's edge, and its strap to
    # the rail is that much longer.
    def device_cell(self, name, drop):
        device = self.devices[name]
        rail = "vss" if device["kind"] == "n" else "vdd"
        even, odd = device["source"], device["drain"]
        if odd == rail:
            even, odd = odd, even
        nets = {"even": even, "odd": odd, "gate": device["gate"]}
        roles = COLUMNS.get(name) or ((("even",) if even != rail else ()) + ("gate", "odd"))

        pcell = self.layout.create_cell("nmos" if device["kind"] == "n" else "pmos", "SG13_dev",
                                        {"w": device["w"], "l": device["l"], "ng": device["ng"]})
        strips = sorted({(box.left, box.right) for box in self.shapes_of(pcell, METAL1)})
        gates = sorted({(box.left, box.right) for box in self.shapes_of(pcell, GATPOLY)})
        active = pcell.bbox_per_layer(self.layer(ACTIV))
        finger = active.height()

        width = max(active.width() + 2 * 300, len(roles) * SLOT)
        width = -(-width // SLOT) * SLOT
        first = (width // SLOT - len(roles)) // 2
        column_x = [PITCH + SLOT * (first + index) for index in range(len(roles))]
        offset = (width - active.width()) // 2
        offset -= offset % 10

        cell = self.layout.create_cell(f"dev_{name}")
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(offset, 0)))
        strips = [(left + offset, right + offset) for left, right in strips]
        gates = [(left + offset, right + offset) for left, right in gates]

        # source and drain straps
        for index, (left, right) in enumerate(strips):
            if index % 2 == 0:
                self.box(cell, METAL1, left, -BAR_GAP - BAR, right, 0)
            else:
                self.box(cell, METAL1, left, finger, right, finger + BAR_GAP + BAR)
        reach = {"even": [left for left, _ in strips[0::2]] + [right for _, right in strips[0::2]],
                 "odd": [left for left, _ in strips[1::2]] + [right for _, right in strips[1::2]],
                 "gate": [left for left, _ in gates] + [right for _, right in gates]}
        heights = {"even": -BAR_GAP - BAR // 2, "odd": finger + BAR_GAP + BAR // 2,
                   "gate": finger + (GATE_BAR[0] + GATE_BAR[1]) // 2}
        terminals = []
        for role, x in zip(roles, column_x):
            reach[role] += [x - (GATE_PAD if role == "gate" else VIA_COVER), x + (GATE_PAD if role == "gate" else VIA_COVER)]
            self.via1(cell, x, heights[role])
            terminals.append((nets[role], x, heights[role]))
            if role == "gate":
                middle = heights["gate"]
                self.box(cell, CONT, x - 80, middle - 80, x + 80, middle + 80)
                self.box(cell, METAL1, x - GATE_PAD, finger + GATE_BAR[0], x + GATE_PAD, finger + GATE_BAR[1])
        bottom = -BAR_GAP - BAR if even != rail else -RAIL_GAP - BAR_GAP - BAR - 300 - drop
        self.box(cell, METAL1, min(reach["even"]), bottom, max(reach["even"]), -BAR_GAP)
        self.box(cell, METAL1, min(reach["odd"]), finger + BAR_GAP, max(reach["odd"]), finger + BAR_GAP + BAR)

        # gate strap
        for left, right in gates:
            self.box(cell, GATPOLY, left, finger, right, finger + GATE_BAR[1])
        self.box(cell, GATPOLY, min(reach["gate"]), finger + GATE_BAR[0], max(reach["gate"]), finger + GATE_BAR[1])
        return cell, width, finger, terminals

    def shapes_of(self, cell, pair):
        return [item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(self.layer(pair))]

    # ROWS
    # Each half grows outward from the centre line, a group at a time, with the
    # group's PMOS above its NMOS. NMOS slot edges fall on odd columns and PMOS
    # slot edges on even ones. The PMOS row is the NMOS row turned upside down
    # about its rail-side edge at pmos_y.
    def place_half(self, groups, side, pmos_y):
        edges = {"p": 0, "n": side * PITCH}
        for _, pmos, nmos in groups:
            for kind, names, row_y in (("p", pmos, pmos_y), ("n", nmos, 0)):
                edges[kind] = self.place_row(names, kind, side, row_y, edges[kind])
            if side < 0:
                outer = min(edges["p"], edges["n"] + PITCH)
            else:
                outer = max(edges["p"], edges["n"] - PITCH)
            edges = {"p": outer, "n": outer + side * PITCH}

    def place_row(self, names, kind, side, row_y, edge):
        for entry in names:
            if isinstance(entry, int):
                edge += side * entry
                continue
            mirrored = entry.startswith("~")
            name = entry.lstrip("~")
            device = self.devices[name]
            drop = self.fingers[kind] - microns(device["w"]) // device["ng"]
            cell, width, finger, terminals = self.device_cell(name, drop)
            left = edge - width if side < 0 else edge
            edge = left if side < 0 else left + width
            flip_x = mirrored != (side > 0)
            flip_y = kind == "p"
            x_of = (lambda x, left=left, width=width, flip_x=flip_x: left + width - x if flip_x else left + x)
            base = row_y - drop if flip_y else row_y + drop
            y_of = (lambda y, base=base: base - y) if flip_y else (lambda y, base=base: base + y)
            if flip_x and flip_y:
                trans = db.Trans(db.Trans.R180, db.Vector(left + width, base))
            elif flip_x:
                trans = db.Trans(db.Trans.M90, db.Vector(left + width, base))
            elif flip_y:
                trans = db.Trans(db.Trans.M0, db.Vector(left, base))
            else:
                trans = db.Trans(db.Vector(left, base))
            self.top.insert(db.CellInstArray(cell.cell_index(), trans))
            for net, x, y in terminals:
                self.terminals.setdefault(net, []).append((x_of(x), y_of(y), kind))
            span = self.extent[kind]
            span[0], span[1] = min(span[0], left), max(span[1], left + width)
        return edge

    def rails(self, nmos_y, pmos_y):
        for kind, y in (("n", nmos_y), ("p", pmos_y)):
            low, high = self.extent[kind]
            length = high - low + 600
            tap_height = TAP_HEIGHT[kind]
            if kind == "n":
                rail = (y - RAIL_GAP - BAR_GAP - BAR - 300 - tap_height, y - RAIL_GAP - BAR_GAP - BAR)
                tap = self.layout.create_cell("ptap1", "SG13_dev", {"w": f"{length / 1000}u", "l": f"{tap_height / 1000}u"})
                self.top.insert(db.CellInstArray(tap.cell_index(), db.Trans(low - 300, rail[0])))
            else:
                rail = (y + RAIL_GAP + BAR_GAP + BAR, y + RAIL_GAP + BAR_GAP + BAR + 300 + tap_height)
                tap = self.layout.create_cell("ntap1", "SG13_dev", {"w": f"{length / 1000}u", "l": f"{tap_height / 1000}u"})
                self.top.insert(db.CellInstArray(tap.cell_index(), db.Trans(low - 300, rail[1] - tap_height)))
            self.box(self.top, METAL1, low - 300, rail[0], high + 300, rail[1])
            self.rail_y[kind] = rail
        low, high = self.extent["p"]
        self.box(self.top, NWELL, low - 600, pmos_y - self.fingers["p"] - 400, high + 600, self.rail_y["p"][1] + 300)

    # CHANNEL
    # Every terminal rises on second metal to its net's third-metal track.
    def wire(self, tracks, track_y0, pmos_y):
        def track_y(track):
            return track_y0 + track * PITCH

        def input_y(track):
            return pmos_y - self.fingers["p"] + INPUT_TOP + (max(INPUT_SHIELDS) - track) * PITCH

        def outer_y(track):
            return self.rail_y["n"][0] - 500 - track * PITCH

        used = {}
        risers = {}
        for net, points in sorted(self.terminals.items()):
            if net in OUTER_TRACKS:
                y_track = outer_y(OUTER_TRACKS[net])
            elif net in INPUT_TRACKS:
                y_track = input_y(INPUT_TRACKS[net])
            elif net in tracks:
                y_track = track_y(tracks[net])
            else:
                raise SystemExit(f"net {net} has no channel track")
            xs = [x for x, _, _ in points]
            for pair in MATCHED + tuple(tuple(mirror_name(net) for net in pair) for pair in MATCHED):
                if net in pair:
                    xs = [x for twin in pair for x, _, _ in self.terminals[twin]]
            low, high = min(xs) - VIA_COVER, max(xs) + VIA_COVER
            if net in ("vref0", "vref1"):
                low, high = min(low, -VREF_INNER), max(high, VREF_INNER)
                low, high = (low, -VREF_INNER) if net == "vref0" else (VREF_INNER, high)
            used.setdefault(y_track, []).append((low, high, net))
            self.box(self.top, METAL3, low, y_track - 100, high, y_track + 100)
            for x, y, _ in points:
                # a riser next to its own track still needs the second metal's least area
                low_y, high_y = min(y, y_track) - VIA_COVER, max(y, y_track) + VIA_COVER
                short = -(-max(0, RISER_MIN - (high_y - low_y)) // 10) * 5
                low_y, high_y = low_y - short, high_y + short
                self.box(self.top, METAL2, x - 100, low_y, x + 100, high_y)
                self.box(self.top, VIA2, x - HALF_VIA, y_track - HALF_VIA, x + HALF_VIA, y_track + HALF_VIA)
                risers.setdefault(x, []).append((low_y, high_y, net))
            self.tracks_drawn[net] = (low, high, y_track)

        # input shields and their strap from the PMOS rail
        rail_middle = sum(self.rail_y["p"]) // 2
        for track in INPUT_SHIELDS:
            y_track = input_y(track)
            half = INPUT_SHIELD_HALF_WIDTH
            used.setdefault(y_track, []).append((-half, half, "vdd"))
            self.box(self.top, METAL3, -half, y_track - 100, half, y_track + 100)
            self.box(self.top, VIA2, -HALF_VIA, y_track - HALF_VIA, HALF_VIA, y_track + HALF_VIA)
        bottom = input_y(max(INPUT_SHIELDS)) - VIA_COVER
        self.box(self.top, METAL2, -100, bottom, 100, rail_middle + VIA_COVER)
        self.via1(self.top, 0, rail_middle)
        risers.setdefault(0, []).append((bottom, rail_middle + VIA_COVER, "vdd"))

        # grounded track between the phase clocks and its strap from the NMOS rail
        rail_middle = sum(self.rail_y["n"]) // 2
        low, high = self.extent["n"][0] - 300, self.extent["n"][1] + 300
        y_track = outer_y(OUTER_SHIELD)
        used.setdefault(y_track, []).append((low, high, "vss"))
        self.box(self.top, METAL3, low, y_track - 100, high, y_track + 100)
        self.box(self.top, VIA2, -HALF_VIA, y_track - HALF_VIA, HALF_VIA, y_track + HALF_VIA)
        self.box(self.top, METAL2, -100, y_track - VIA_COVER, 100, rail_middle + VIA_COVER)
        self.via1(self.top, 0, rail_middle)
        risers.setdefault(0, []).append((y_track - VIA_COVER, rail_middle + VIA_COVER, "vss"))

        # own checks of the plan: one net a stretch of track, one riser a stretch of column
        for track, spans in used.items():
            spans.sort()
            for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                if start - end < 210:
                    raise SystemExit(f"track {track}: {first} and {second} overlap")
        for x, spans in risers.items():
            spans.sort()
            for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                if start - end < 210 and first != second:
                    raise SystemExit(f"column {x}: {first} and {second} overlap")
        columns = sorted(risers)
        for left, right in zip(columns, columns[1:]):
            if right - left < PITCH:
                raise SystemExit(f"columns {left} and {right} closer than {PITCH} nm")

    # PORTS
    def label(self, pair, net, x, y):
        self.box(self.top, PIN[pair], x - 100, y - 100, x + 100, y + 100)
        self.top.shapes(self.layer(TEXT[pair])).insert(db.Text(net, db.Trans(db.Vector(x, y))))

    def ports(self):
        # vref0 comes in left of the centre line and vref1 right of it, on one track
        places = {"din": 0, "vref0": -VREF_INNER - 100, "vref1": VREF_INNER + 100}
        for net in ("din", "vref0", "vref1", "ck", "ckb", "q0", "q1"):
            low, high, y = self.tracks_drawn[net]
            x = places.get(net, (low + high) // 2 // 10 * 10)
            self.label(METAL3, net, x, y)
        for net, kind in (("vdd", "p"), ("vss", "n")):
            self.label(METAL1, net, 0, sum(self.rail_y[kind]) // 2)


def plot(gds, png):
    """Picture of the drawn block in the kit's layer colours, without the PCells' device labels."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    properties = view.begin_layers()
    while not properties.at_end():
        if properties.current().source_layer == 63:
            node = properties.current().dup()
            node.visible = False
            view.set_layer_properties(properties, node)
        properties.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1400, 240)


def build(out_gds):
    devices = read_schematic(ROOT / "cells" / "sampler_pair.spice")

    fingers = {kind: max(microns(device["w"]) // device["ng"] for device in devices.values() if device["kind"] == kind)
               for kind in "np"}
    block = Block(devices, fingers)
    tracks = dict(TRACKS_0)
    tracks.update({mirror_name(net): track for net, track in TRACKS_0.items()})
    count = max(tracks.values()) + 1
    track_y0 = fingers["n"] + GATE_BAR[1] + TRACK_BASE
    pmos_y = track_y0 + (count - 1) * PITCH + TRACK_BASE + GATE_BAR[1] + fingers["p"]

    block.place_half(GROUPS, -1, pmos_y)
    block.place_half([(label, [mirror_name(name) for name in pmos], [mirror_name(name) for name in nmos])
                      for label, pmos, nmos in GROUPS_1], 1, pmos_y)
    block.rails(0, pmos_y)
    block.wire(tracks, track_y0, pmos_y)
    block.ports()
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(out_gds))
    return block


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "sampler_pair.gds"))
    parser.add_argument("--plot", help="also write a PNG of the layout here")
    arguments = parser.parse_args()
    block = build(arguments.out)
    if arguments.plot:
        plot(arguments.out, arguments.plot)
    print(f"wrote {arguments.out}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
