# Layout of vco_ring from the kit's PCells
import os
import pya

# unit sizes in um; ng is the drawn finger count, as in the schematic
SIZES = {
    "switch": dict(pcell="nmos", w=20, l=0.13, ng=10),
    "couple": dict(pcell="nmos", w=100, l=0.13, ng=10),
    "kick": dict(pcell="nmos", w=4, l=0.13, ng=2),
    "bank_range": dict(pcell="nmos", w=120, l=0.13, ng=24),
    "bank_band": dict(pcell="nmos", w=60, l=0.13, ng=12),
    "var_tune": dict(pcell="pmos", w=80, l=0.24, ng=16),
    "var_comp": dict(pcell="pmos", w=80, l=0.24, ng=16),
    "tail": dict(pcell="nmos", w=20, l=1, ng=4),
    "tail_switch": dict(pcell="nmos", w=20, l=0.13, ng=4),
    "res_bank": dict(pcell="rppd", w=0.5, l=40, b=1),
    "res_gate": dict(pcell="rppd", w=0.5, l=200, b=5),
    "res_well_tune": dict(pcell="rppd", w=0.5, l=245, b=5),
    "res_well_comp": dict(pcell="rppd", w=0.5, l=122, b=3),
    "res_well_divider": dict(pcell="rppd", w=0.5, l=200, b=5),
    "mim_range": 34.1,
    "mim_band": 28.0,
    "mim_tune": 49,
    "mim_comp": 16.3,
    "mim_well_tune": 54.3,
    "mim_well_comp": 57.5,
}

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

# routing pitches
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.2
TIE_GAP = 0.6
NTIE_GAP = 1.0
MIM_GAP = 5.0
TM1_WIDTH = 3.0


def snap(value):
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    # via stacks between metal levels, with square landing pads
    def stack(self, x, y, low, high):
        order = ["m1", "m2", "m3", "m4", "m5"]
        cuts = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}
        for level in order[order.index(low):order.index(high)]:
            self.square(cuts[level], x, y, 0.19)
            self.square(level, x, y, 0.40)
            upper = order[order.index(level) + 1]
            self.square(upper, x, y, 0.40)

    def top_stack(self, x, y):
        self.square("tv1", x, y, 0.42)
        self.square("m5", x, y, 0.9)
        self.square("tm1", x, y, TM1_WIDTH)
        self.square("v4", x, y, 0.19)
        self.square("m4", x, y, 0.4)

    def pcell(self, name, params, x, y, trans=None):
        device = self.layout.create_cell(name, "SG13_dev", params)
        placement = pya.Trans(snap(x), snap(y)) if trans is None else trans
        self.cell.insert(pya.CellInstArray(device.cell_index(), placement))
        return device

    def label(self, layer, text, x, y, side=0.3):
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(pya.Box(snap(x - side / 2), snap(y - side / 2), snap(x + side / 2), snap(y + side / 2)))
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))


# LVS reads each bend of an rppd as 2 w + ps of body, and the kit's model as
# 2 w / 1.85 + ps with w 6 nm wider. The legs are set halfway between the two, so
# that neither reading is more than 0.6 % off the schematic's length.
RPPD_SPACE = 0.18


def resistor_leg(size):
    bends = size["b"]
    read = 2 * size["w"] + RPPD_SPACE
    model = 2 * (size["w"] + 0.006) / 1.85 + RPPD_SPACE
    assert bends * (read - model) / 2 < 0.006 * size["l"], "%g um with %d bends" % (size["l"], bends)
    return round((size["l"] - bends * (read + model) / 2) / (bends + 1), 2)


def mos_geometry(size):
    pitch = size["l"] + 0.38
    finger = size["w"] / size["ng"]
    # The PCell draws a finger under 0.3 um or off the 10 nm grid without contacts, and KLayout goes on.
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, "finger of %g um" % finger
    width = size["ng"] * pitch + 0.3
    return pitch, finger, width


class Row:
    """Devices side by side, with a channel of M2 tracks above them."""

    def __init__(self, sheet, x, y, units, tie_net, tie_kind, links=(), down=()):
        self.sheet = sheet
        self.links = {net: [] for net in links}
        self.down = down
        self.downs = []
        self.x = x
        self.y = y
        self.units = units
        self.tie_net = tie_net
        self.tie_kind = tie_kind
        self.drops = []
        self.top = y
        self.top_device = y
        self.right = x
        heights = [SIZES[key]["w"] / SIZES[key].get("ng", 1) for _, key, _ in units if SIZES[key]["pcell"] != "rppd"]
        self.tie_height = max(heights + [1.0])

    def draw(self):
        sheet = self.sheet
        gap = NTIE_GAP if self.tie_kind == "ntap1" else TIE_GAP
        cursor = self.x
        if self.tie_kind:
            self.tie(cursor)
            cursor += 1.0 + gap
        for name, size_key, nets in self.units:
            size = SIZES[size_key]
            if size["pcell"] == "rppd":
                cursor = self.resistor(cursor, size, nets)
            else:
                cursor = self.mos(cursor, size, nets)
            cursor += gap
            if self.tie_kind:
                self.tie(cursor)
                cursor += 1.0 + gap
        self.right = cursor - gap
        self.link()
        if self.tie_kind == "ntap1":
            sheet.box("nwell", self.x - 0.6, self.y - 1.6, self.right + 0.6, self.top_device + 0.9)

    def tie(self, x):
        params = {"w": "1u", "l": "%gu" % self.tie_height}
        self.sheet.pcell(self.tie_kind, params, x, self.y)
        self.sheet.stack(x + 0.5, self.y + 0.5, "m1", "m2")
        self.drops.append((x + 0.5, self.y + 0.5, self.tie_net))

    def mos(self, x, size, nets):
        sheet = self.sheet
        drain, gate, source = nets
        pitch, finger, width = mos_geometry(size)
        ng = size["ng"]
        params = {"w": "%gu" % size["w"], "l": "%gu" % size["l"], "ng": ng}
        sheet.pcell(size["pcell"], params, x, self.y)
        y = self.y
        top = y + finger

        # gate bar over the finger ends
        centres = [x + 0.34 + i * pitch + size["l"] / 2 for i in range(ng)]
        sheet.box("poly", centres[0] - 0.15, top + 0.1, centres[-1] + 0.15, top + 0.56)
        for centre in centres:
            sheet.square("cont", centre, top + 0.37, 0.16)
            sheet.square("v1", centre, top + 0.37, 0.19)
        sheet.box("m1", centres[0] - 0.15, top + 0.22, centres[-1] + 0.15, top + 0.52)
        sheet.box("m2", x, top + 0.22, x + width, top + 0.52)

        # sources down to a bar below the device
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        for strip in strips[0::2]:
            sheet.box("m1", strip - 0.08, y - 0.5, strip + 0.08, y)
            sheet.square("v1", strip, y - 0.65, 0.19)
        sheet.box("m1", strips[0] - 0.15, y - 0.8, strips[0::2][-1] + 0.15, y - 0.5)
        sheet.box("m2", strips[0] - 0.15, y - 0.8, strips[0::2][-1] + 0.15, y - 0.5)

        # drains through pads to a bar across the device
        middle = y + finger / 2
        for strip in strips[1::2]:
            sheet.box("m1", strip - 0.105, middle - 0.15, strip + 0.105, middle + 0.15)
            sheet.square("v1", strip, middle, 0.19)
        sheet.box("m2", strips[1] - 0.105, middle - 0.15, strips[1::2][-1] + 0.105, middle + 0.15)

        self.drops.append((strips[0], y - 0.65, source))
        self.drops.append((strips[1], middle, drain))
        self.drops.append((x + width - 0.15, top + 0.37, gate))
        self.top = max(self.top, top + 0.6)
        self.top_device = max(self.top_device, top)
        return x + width

    def resistor(self, x, size, nets):
        sheet = self.sheet
        bends = size["b"]
        params = {"w": "%gu" % size["w"], "l": "%gu" % resistor_leg(size), "b": bends, "ps": "%gu" % RPPD_SPACE}
        device = sheet.pcell("rppd", params, x + 0.2, self.y + 0.61)
        outline = device.dbbox()
        bottom = self.y + 0.33
        last = x + 0.45 + bends * (size["w"] + RPPD_SPACE)
        sheet.stack(x + 0.45, bottom, "m1", "m2")
        if bends % 2:
            sheet.stack(last, bottom, "m1", "m2")
            ends = [(x + 0.45, bottom), (last, bottom)]
        else:
            # With an even number of bends the last leg ends at the top. Its terminal is
            # taken on M2 to the middle of the gap on the right, clear of the drop from
            # the bottom terminal, which runs up over the body.
            top = self.y + 0.61 + outline.top - 0.33
            side = x + 0.2 + outline.right + TIE_GAP / 2
            sheet.stack(last, top, "m1", "m2")
            sheet.hline("m2", last, side, top, 0.3)
            ends = [(x + 0.45, bottom), (side, top)]

        for (end_x, end_y), net in zip(ends, nets):
            if net in self.links:
                self.links[net].append((end_x, end_y))
            elif net in self.down:
                self.downs.append((end_x, end_y, net))
            else:
                self.drops.append((end_x, end_y, net))
        self.top = max(self.top, self.y + 0.61 + outline.top + 0.1)
        self.top_device = max(self.top_device, self.top)
        return x + 0.2 + outline.right

    def link(self):
        """Join the two ends of each series node on M2 beside the bottom contacts. A
        top terminal comes down the gap on its right to the next segment's bottom."""
        bottom = self.y + 0.33
        for net, ends in self.links.items():
            assert len(ends) == 2, "series node %s has %d ends in its row" % (net, len(ends))
            (x0, y0), (x1, y1) = ends
            assert y1 == bottom, "series node %s ends at the top of its right segment" % net
            if y0 != bottom:
                self.sheet.vline("m2", x0, y0, bottom, 0.3)
            self.sheet.hline("m2", x0, x1, bottom, 0.3)

    def channel(self, order, pitch=TRACK_PITCH):
        """Place the M2 tracks above the row bottom up in the given order, a net
        possibly twice, and drop M3 from every terminal to its net's lowest track."""
        used = {net for _, _, net in self.drops}
        assert used <= set(order), "no track for %s" % sorted(used - set(order))
        base = self.top + 0.8
        self.track_list = [(net, base + i * pitch) for i, net in enumerate(order)]
        self.tracks = {}
        for net, y in self.track_list:
            self.tracks.setdefault(net, y)
        for x, y, net in self.drops:
            sheet = self.sheet
            track = self.tracks[net]
            sheet.box("m3", x - 0.1, min(y, track) - 0.15, x + 0.1, max(y, track) + 0.15)
            sheet.square("v2", x, y, 0.19)
            sheet.square("v2", x, track, 0.19)
            sheet.square("m2", x, y, 0.4)
        self.channel_top = base + (len(order) - 1) * pitch + TRACK_PITCH
        return self.tracks


def mim(sheet, side, x, y):
    """A cap_cmim whose bottom plate starts at (x, y); returns the plate's outline."""
    params = {"w": "%gu" % side, "l": "%gu" % side}
    sheet.pcell("cmim", params, x + 0.6, y + 0.6)
    return (x, y, x + side + 1.2, y + side + 1.2)


# devices of one core, left to right; nets are drain, gate, source
SWITCH_ROW = [
    ("dummy", "switch", ("VSS", "VSS", "VSS")),
    ("m1a", "switch", ("P", "N", "sp")), ("m2a", "switch", ("N", "P", "sn")),
    ("m2b", "switch", ("N", "P", "sn")), ("m1b", "switch", ("P", "N", "sp")),
    ("m1c", "switch", ("P", "N", "sp")), ("m2c", "switch", ("N", "P", "sn")),
    ("m2d", "switch", ("N", "P", "sn")), ("m1d", "switch", ("P", "N", "sp")),
    ("dummy", "switch", ("VSS", "VSS", "VSS")),
]
COUPLE_ROW = [
    ("dummy", "couple", ("VSS", "VSS", "VSS")),
    ("m3a", "couple", ("sp", "CP", "TAIL")), ("m4a", "couple", ("sn", "CN", "TAIL")),
    ("m4b", "couple", ("sn", "CN", "TAIL")), ("m3b", "couple", ("sp", "CP", "TAIL")),
    ("m3c", "couple", ("sp", "CP", "TAIL")), ("m4c", "couple", ("sn", "CN", "TAIL")),
    ("m4d", "couple", ("sn", "CN", "TAIL")), ("m3d", "couple", ("sp", "CP", "TAIL")),
    ("dummy", "couple", ("VSS", "VSS", "VSS")),
]
BANK_ROW = [
    ("kp", "kick", ("P", "KICK", "VSS")),
    ("sr", "bank_range", ("rp", "SWR", "rn")),
    ("sb", "bank_band", ("bp", "SWB", "bn")),
    ("kn", "kick", ("N", "VSS", "VSS")),
]


def varactor_rows(size_key, prefix, gates, well):
    """Rows of one varactor pair, each P N N P ... mirrored about its middle, with a dummy
    at each end. The rows start P, N, N, P ... in turn, so both sides share one centroid."""
    assert VARACTOR_UNITS % VARACTOR_ROWS == 0, "units do not fill the rows"
    per_row = VARACTOR_UNITS // VARACTOR_ROWS
    half = ["PNNP"[index % 4] for index in range(per_row)]
    dummy = ("dummy", size_key, (well, well, well))
    count = {"P": 0, "N": 0}
    places = {"P": [], "N": []}
    rows = []
    for row in range(VARACTOR_ROWS):
        sides = half + half[::-1]
        if "PNNP"[row % 4] == "N":
            sides = ["N" if side == "P" else "P" for side in sides]
        units = [dummy]
        for column, side in enumerate(sides):
            count[side] += 1
            places[side].append((column, row))
            units.append(("%s%s%d" % (prefix, side.lower(), count[side]), size_key, (well, gates[side], well)))
        rows.append(units + [dummy])
    assert count["P"] == count["N"] == VARACTOR_UNITS, "unbalanced varactor rows"
    centroids = [tuple(sum(place[axis] for place in places[side]) for axis in (0, 1)) for side in "PN"]
    assert centroids[0] == centroids[1], "varactor sides do not share a centroid"
    return rows


# units a tank side in each varactor, as in the schematic, drawn in rows of equal length
VARACTOR_UNITS = 20
VARACTOR_ROWS = 5
TUNE_ROWS = varactor_rows("var_tune", "vt", {"P": "gtp", "N": "gtn"}, "VTW")
COMP_ROWS = varactor_rows("var_comp", "vc", {"P": "gcp", "N": "gcn"}, "VCW")


def series(prefix, size_key, nodes):
    """Segments of one resistor, side by side from its first node to its last."""
    return [("%s%d" % (prefix, index + 1), size_key, (nodes[index], nodes[index + 1])) for index in range(len(nodes) - 1)]


def mirrored(segments):
    return [(name, key, nets[::-1]) for name, key, nets in segments[::-1]]


def inner_nodes(*chains):
    """The nodes between the segments, which are joined in their row and need no track."""
    return [nets[1] for chain in chains for _, _, nets in chain[:-1]]


# gate resistors as their series segments, the N side drawn as the P side's mirror image
TUNE_GATE = {side: series("rt" + side, "res_gate", ["gt" + side, "gt%s1" % side, "gt%s2" % side, "gt%s3" % side, "VSS"])
             for side in "pn"}
COMP_GATE = {side: series("rc" + side, "res_gate", ["gc" + side, "gc%s1" % side, "VSS"]) for side in "pn"}
RESISTOR_ROW = (TUNE_GATE["p"] + COMP_GATE["p"]
                + [("rrp", "res_bank", ("rp", "BKR")), ("rbp", "res_bank", ("bp", "BKB")),
                   ("rbn", "res_bank", ("BKB", "bn")), ("rrn", "res_bank", ("BKR", "rn"))]
                + mirrored(COMP_GATE["n"]) + mirrored(TUNE_GATE["n"]))
RESISTOR_LINKS = inner_nodes(*TUNE_GATE.values(), *COMP_GATE.values())
# channel tracks of each row, bottom up, the P side mirrored on the N side
COUPLE_TRACKS = ["VSS", "sp", "CP", "TAIL", "CN", "sn", "VSS"]
SWITCH_TRACKS = ["VSS", "sp", "P", "N", "sn", "VSS"]
BANK_TRACKS = ["VSS", "P", "rp", "bp", "SWR", "KICK", "SWB", "bn", "rn", "N", "VSS"]
TUNE_TRACKS = ["VTW", "gtp", "gtn", "VTW"]
COMP_TRACKS = ["VCW", "gcp", "gcn", "VCW"]
RESISTOR_TRACKS = ["VSS", "gcp", "rp", "bp", "BKR", "BKB", "bn", "rn", "gcn", "VSS"]
# The varactor rows space their tracks wider. At the routing pitch the gate tracks
# took more capacitance than the units themselves, and gtp to gtn counts twice.
GATE_PITCH = 1.8
# The VTUNE gate nets stay in the core. Their tracks run left to M5 spines beside
# the N-side columns, and their gate resistors drop to the top varactor row.
TUNE_GATES = ("gtp", "gtn")
COMP_GATES = ("gcp", "gcn")

# column of bank and VCOMP MIMs: size key, top plate, bottom plate
MIM_COLUMN = [
    ("mim_range", "P", "rp"), ("mim_range", "N", "rn"),
    ("mim_band", "P", "bp"), ("mim_band", "N", "bn"),
    ("mim_comp", "P", "gcp"), ("mim_comp", "N", "gcn"),
]
# VTUNE coupling MIMs a tank side, in a frame of FRAME_DEPTH rows and columns
COUPLING_MIMS = 6
FRAME_DEPTH = 2
# trunks from the core's inner edge inwards, the P side mirrored on the N side
# about the middle of the zone, so that each tank-side net sees the same neighbours.
# The slots beside P and N stay empty.
TRUNKS = ["rp", "bp", "gcp", "sp", "CP", None, "P", "N", None, "CN", "sn", "gcn", "bn", "rn",
          "TAIL", "KICK", "SWR", "SWB", "BKR", "BKB", "VTW", "VCW", "VSS"]
# heights of the link pins on the inner side edge
SIDE_PINS = {"P": 1.5, "N": 3.0, "CN": 4.5, "CP": 6.0}
# balancing M5 in um, lengths set from the extraction
N_BALANCE = 101.0
GTN_BALANCE = 100.0
GCP_BALANCE = 8.0


def draw_core(layout):
    cell = layout.create_cell("vco_core")
    sheet = Sheet(layout, cell)
    frame = SIZES["mim_tune"] + 1.2
    step = frame + MIM_GAP
    bus = TM1_WIDTH

    # device rows, bottom up from the tail side, the VTUNE varactor next to the resistors
    frame_inner = bus + 2.0 + FRAME_DEPTH * step - MIM_GAP
    spine = {"gtn": frame_inner + 1.0, "gtp": frame_inner + MIM_GAP + 1.0}
    rows_x = spine["gtp"] + 3.0
    y = 10.0
    rows = []
    plan = [(COUPLE_ROW, COUPLE_TRACKS, "VSS", "ptap1", TRACK_PITCH),
            (SWITCH_ROW, SWITCH_TRACKS, "VSS", "ptap1", TRACK_PITCH),
            (BANK_ROW, BANK_TRACKS, "VSS", "ptap1", TRACK_PITCH)]
    plan += [(units, COMP_TRACKS, "VCW", "ntap1", GATE_PITCH) for units in COMP_ROWS]
    plan += [(units, TUNE_TRACKS, "VTW", "ntap1", GATE_PITCH) for units in TUNE_ROWS]
    plan += [(RESISTOR_ROW, RESISTOR_TRACKS, None, None, TRACK_PITCH)]
    for units, tracks, tie_net, tie_kind, pitch in plan:
        resistors = tie_kind is None
        row = Row(sheet, rows_x, y, units, tie_net, tie_kind, RESISTOR_LINKS if resistors else (),
                  TUNE_GATES if resistors else ())
        row.draw()
        row.channel(tracks, pitch)
        rows.append(row)
        y = row.channel_top + 3.0
    tune_rows = [row for row in rows if row.tie_net == "VTW"]
    resistor_row = rows[-1]
    rows_right = max(row.right for row in rows)
    inner_top = y

    # MIM column beside the rows
    column_x = rows_right + 6.0
    mims = []
    y = 10.0
    for key, top_net, bottom_net in MIM_COLUMN:
        outline = mim(sheet, SIZES[key], column_x, y)
        mims.append((outline, top_net, bottom_net))
        y = outline[3] + MIM_GAP
    inner_top = max(inner_top, y)

    # outer frame: N-side VTUNE MIMs in columns down the outer side, P-side in rows
    # along the top, each the other's mirror image about the core's diagonal
    length = COUPLING_MIMS // FRAME_DEPTH
    left = [[mim(sheet, SIZES["mim_tune"], bus + 2.0 + depth * step, bus + 2.0 + index * step)
             for index in range(length)] for depth in range(FRAME_DEPTH)]
    column_top = left[0][-1][3]
    row_y = max(column_top, inner_top) + MIM_GAP + 2.0
    top = [[mim(sheet, SIZES["mim_tune"], bus + 2.0 + index * step, row_y + depth * step)
            for index in range(length)] for depth in range(FRAME_DEPTH)]
    frame_right = top[0][-1][2]
    height = top[-1][0][3] + 2.0 + bus

    # trunk zone
    zone = max(frame_right, max(outline[2] for outline, _, _ in mims)) + 4.0
    width = zone + len(TRUNKS) * TRUNK_PITCH + 1.0
    trunk_x = {net: width - 1.0 - index * TRUNK_PITCH for index, net in enumerate(TRUNKS) if net}
    reach = {net: 0.0 for net in trunk_x}
    floor = {net: 0.0 for net in trunk_x}
    floor.update({net: height for net in COMP_GATES})
    # The VCOMP gate tracks all run out to the farther of the two trunks, so that gcp
    # and gcn carry the same M2.
    comp_end = max(trunk_x[net] for net in COMP_GATES)
    ends = {net: comp_end if net in COMP_GATES else x for net, x in trunk_x.items()}

    def land(net, y, low):
        sheet.stack(trunk_x[net], y, low, "m4")
        reach[net] = max(reach[net], y)
        floor[net] = min(floor[net], y)

    # channel tracks run out to their trunks, the VTUNE gate tracks to their spines
    for row in rows:
        for net, track in row.track_list:
            if net in TUNE_GATES:
                end = max(x for x, _, drop in row.drops if drop in TUNE_GATES)
                sheet.hline("m2", spine[net], end, track, 0.3)
                sheet.stack(spine[net], track, "m2", "m5")
            else:
                sheet.hline("m2", row.x - 0.5, ends[net], track, 0.3)
                land(net, track, "m2")

    # gate resistors down to the top varactor row's tracks
    for x, y, net in resistor_row.downs:
        track = tune_rows[-1].tracks[net]
        sheet.box("m3", x - 0.1, track - 0.15, x + 0.1, y + 0.15)
        sheet.square("v2", x, y, 0.19)
        sheet.square("v2", x, track, 0.19)
        sheet.square("m2", x, y, 0.4)

    # MIM column: bottom plates on M5 tabs, top plates on TM1 straps
    for outline, top_net, bottom_net in mims:
        x0, y0, x1, y1 = outline
        sheet.box("m5", x1 - 1.0, y0 + 1.0, trunk_x[bottom_net] + 0.45, y0 + 3.0)
        for offset in (1.5, 2.5):
            sheet.square("v4", trunk_x[bottom_net], y0 + offset, 0.19)
        reach[bottom_net] = max(reach[bottom_net], y0 + 3.0)
        floor[bottom_net] = min(floor[bottom_net], y0 + 1.0)
        strap = y1 - 1.0 - bus / 2
        sheet.hline("tm1", x1 - 6.0, trunk_x[top_net], strap, bus)
        sheet.top_stack(trunk_x[top_net], strap)
        land(top_net, strap, "m4")

    # frame rows: P straps up to the P bus, bottom plates joined on M5 out to gtp
    bus_y = height - bus / 2
    sheet.hline("tm1", bus / 2, trunk_x["P"], bus_y, bus)
    sheet.top_stack(trunk_x["P"], bus_y)
    reach["P"] = max(reach["P"], bus_y)
    # The straps of the inner row and column cross the outer one's top plates, which
    # are on the same net.
    for x0, y0, x1, y1 in top[0]:
        middle = (x0 + x1) / 2
        sheet.vline("tm1", middle, y1 - 6.0, bus_y, 10.0 - bus)
    for line in top:
        sheet.box("m5", line[0][0] + 1.0, line[0][1] + 20.0, line[-1][2] - 1.0, line[0][1] + 23.0)
    sheet.box("m5", top[0][0][0] + 20.0, top[0][0][1] + 20.0, top[0][0][0] + 23.0, top[-1][0][1] + 23.0)

    # frame columns: N straps out to the N bus, bottom plates on M5 and an M5 lane to gtn
    sheet.vline("tm1", bus / 2, bus / 2, column_top, bus)
    for x0, y0, x1, y1 in left[-1]:
        middle = (y0 + y1) / 2
        sheet.hline("tm1", bus / 2, x0 + 6.0, middle, 10.0 - bus)
    for line in left:
        sheet.box("m5", line[0][0] + 20.0, line[0][1] + 1.0, line[0][0] + 23.0, line[-1][3] - 1.0)
    sheet.box("m5", left[0][0][0] + 20.0, left[0][0][1] + 20.0, left[-1][0][0] + 23.0, left[0][0][1] + 23.0)

    # VTUNE gate spines on M5: gtn joins the inner N-side column, gtp runs up to the P-side row
    tracks = {net: [row.tracks[net] for row in tune_rows] for net in TUNE_GATES}
    lowest = tracks["gtn"][0]
    assert any(y0 + 1.0 < lowest < y1 - 1.0 for _, y0, _, y1 in left[-1]), "lowest gtn track beside no N-side MIM"
    sheet.box("m5", frame_inner - 1.0, lowest - 0.3, spine["gtn"], lowest + 0.3)
    # The gtp spine is the longer, so the gtn spine goes on below its lowest track,
    # beside its own MIMs, to even out the two gate nets.
    sheet.vline("m5", spine["gtn"], lowest - GTN_BALANCE, tracks["gtn"][-1], 0.6)
    assert any(x0 < spine["gtp"] - 0.3 < x1 - 0.6 for x0, _, x1, _ in top[0]), "gtp spine under no P-side MIM"
    sheet.box("m5", spine["gtp"] - 0.3, tracks["gtp"][0] - 0.3, spine["gtp"] + 0.3, row_y + 1.0)

    # N along the tail side to its trunk on narrow M5
    sheet.top_stack(bus / 2, bus / 2)
    sheet.hline("m5", bus / 2, trunk_x["N"], bus / 2, 0.4)
    sheet.square("v4", trunk_x["N"], bus / 2, 0.19)

    # P's bus and trunk outweigh N's shorter bus and its line, so N carries the same line
    # under its bus from the tail side upwards. Its length evens out the extracted tank sides.
    assert N_BALANCE < column_top, "N balancing line longer than the N bus"
    sheet.vline("m5", bus / 2, bus / 2, bus / 2 + N_BALANCE, 0.4)

    # trunks down to the tail side, where they leave the core. The VCOMP gates stay
    # inside, and gcp's trunk reaches below its lowest track to even out the two.
    floor["gcp"] -= GCP_BALANCE
    for net in trunk_x:
        sheet.box("m4", trunk_x[net] - 0.2, floor[net] - 0.15, trunk_x[net] + 0.2, reach[net] + 0.15)

    # link pins on the inner side edge, all drawn from the innermost of their trunks
    # so that every ring link carries the same M3
    pin_start = min(trunk_x[net] for net in SIDE_PINS)
    for net, pin_y in SIDE_PINS.items():
        sheet.hline("m3", pin_start, width, pin_y, 0.3)
        sheet.stack(trunk_x[net], pin_y, "m3", "m4")

    core = {"cell": cell, "width": width, "height": height, "trunk_x": trunk_x,
            "p_bus": (bus / 2, bus_y), "n_bus": (bus / 2, column_top / 2)}
    return core


# tail units of the four cores as one common-centroid row; the units that the
# code switches are spread through it, each followed by its drain switch
TAIL_ORDER = "ABCDDCBA" * 4
SWITCHED = {1: 1, 6: 2, 3: 3}
GAP = 52.0
LANE_PITCH = 0.8
GLOBAL_NETS = ["VSS", "SWR", "SWB", "BKR", "BKB", "VTW", "VCW"]
WELL_TUNE = series("rvt", "res_well_tune", ["VTUNE", "vtr", "VTW"])
WELL_ROW = WELL_TUNE + [("rvc", "res_well_comp", ("VCOMP", "VCW")), ("rvd", "res_well_divider", ("VCW", "VSS"))]
WELL_TRACKS = ["VTUNE", "VTW", "VCOMP", "VCW", "VSS"]


def tail_units():
    units = [("dummy", "tail", ("VSS", "VSS", "VSS"))]
    seen = {letter: 0 for letter in "ABCD"}
    for letter in TAIL_ORDER:
        tail = "t" + letter.lower()
        occurrence = seen[letter]
        seen[letter] += 1
        if occurrence in SWITCHED:
            select = SWITCHED[occurrence]
            branch = "%s%d" % (tail, select + 5)
            units.append((branch, "tail", (branch, "NTAIL", "VSS")))
            units.append(("s" + branch, "tail_switch", (tail, "TSEL%d" % select, branch)))
        else:
            units.append((tail, "tail", (tail, "NTAIL", "VSS")))
    units.append(("dummy", "tail", ("VSS", "VSS", "VSS")))
    return units


def draw_ring(layout):
    core = draw_core(layout)
    top = layout.create_cell("vco_ring")
    sheet = Sheet(layout, top)
    width, height = core["width"], core["height"]
    half = GAP / 2

    # cores: A and B on top, D and C below, each with its trunk zone at the centre
    placements = {
        "A": ((0, False), -half - width, half, 1, 1),
        "B": ((2, True), half + width, half, -1, 1),
        "D": ((0, True), -half - width, -half, 1, -1),
        "C": ((2, False), half + width, -half, -1, -1),
    }
    kick = {"A": "KA", "B": "VSS", "C": "KC", "D": "VSS"}

    def where(letter, x, y):
        rotation, dx, dy, sx, sy = placements[letter]
        return dx + sx * x, dy + sy * y

    for letter, (rotation, dx, dy, _, _) in placements.items():
        top.insert(pya.CellInstArray(core["cell"].cell_index(), pya.Trans(rotation[0], rotation[1], snap(dx), snap(dy))))

    # tank pins on the outer buses
    for letter in "ABCD":
        sheet.label("tm1", letter + "P", *where(letter, 30.0, core["p_bus"][1]))
        sheet.label("tm1", letter + "N", *where(letter, core["n_bus"][0], core["n_bus"][1]))

    # lanes across the gap: global nets below and above the tail row
    lower = {net: -half + 2.0 + index * LANE_PITCH for index, net in enumerate(GLOBAL_NETS + ["KC", "tc", "td"])}
    row_y = max(lower.values()) + 3.0
    units = tail_units()
    probe_width = sum(mos_geometry(SIZES["tail"])[2] + 2 * TIE_GAP + 1.0 for _ in units) + 1.0
    tails = Row(sheet, -probe_width / 2, row_y, units, "VSS", "ptap1")
    tails.draw()
    # Each core's tail net and branches are kept together, the tail net between its
    # first branch and a VSS shield. Side by side, the tail nets of D, C, B and A
    # would couple as a chain that the ring does not close, which skews the phases.
    groups = []
    for letter in "dcba":
        branches = ["t%s%d" % (letter, index) for index in (6, 7, 8)]
        if letter in "db":
            groups.append(branches[::-1] + ["t" + letter])
        else:
            groups.append(["t" + letter] + branches)
    tails.channel(["VSS", "NTAIL"] + groups[0] + ["VSS"] + groups[1] + ["VSS"] + groups[2] + ["VSS"] + groups[3]
                  + ["TSEL1", "TSEL2", "TSEL3"])
    # The lane beside the kick lane goes to the right end, as tc does below, so that
    # no tail lane runs along a kick lane for its whole length.
    upper_base = tails.channel_top + 1.5
    upper = {net: upper_base + index * LANE_PITCH for index, net in enumerate(GLOBAL_NETS + ["KA", "tb", "ta"])}
    jogs = [half - 2.0, half - 3.0]
    assert max(upper.values()) < jogs[-1] - 1.0, "gap too small"

    left_end = -half - width + 20.0
    well_x = half + width + 12.0
    risers = {net: left_end - 2.0 - index * TRUNK_PITCH for index, net in enumerate(GLOBAL_NETS)}
    well_risers = {"VTW": well_x + 6.0, "VCW": well_x + 7.2, "VSS": well_x + 8.4}
    for lanes in (lower, upper):
        for net, y in lanes.items():
            if net.startswith("t"):
                continue
            right = well_risers.get(net, half + 50.0 if net in ("KA", "KC") else half + width - 20.0)
            start = risers.get(net, left_end) if net in risers else left_end
            sheet.hline("m3", min(start, left_end), right, y, 0.3)
    for net, x in risers.items():
        sheet.vline("m4", x, lower[net], upper[net], 0.4)
        sheet.stack(x, lower[net], "m3", "m4")
        sheet.stack(x, upper[net], "m3", "m4")
    for net in GLOBAL_NETS + ["KA"]:
        sheet.label("m3", net, left_end, upper[net])
    sheet.label("m3", "KC", left_end, lower["KC"])

    # tail channel: the tail lanes come down or up beyond the row's ends, clear of its drops
    ends = {"ta": tails.x - 3.0, "td": tails.x - 4.2, "tb": tails.right + 3.0, "tc": tails.right + 4.2}
    for net, y in tails.track_list:
        sheet.hline("m2", tails.x - 5.0, tails.right + 5.0, y, 0.3)
    for net, x in ends.items():
        lane = upper[net] if net in upper else lower[net]
        sheet.vline("m4", x, lane, tails.tracks[net], 0.4)
        sheet.stack(x, lane, "m3", "m4")
        sheet.stack(x, tails.tracks[net], "m2", "m4")
    vss_x = tails.x - 2.0
    sheet.hline("m2", vss_x, tails.x, tails.tracks["VSS"], 0.3)
    sheet.vline("m4", vss_x, lower["VSS"], upper["VSS"], 0.4)
    for y in (lower["VSS"], upper["VSS"]):
        sheet.stack(vss_x, y, "m3", "m4")
    for net, y in tails.track_list:
        if net == "VSS":
            sheet.stack(vss_x, y, "m2", "m4")
    for port in ("NTAIL", "TSEL1", "TSEL2", "TSEL3"):
        sheet.label("m2", port, tails.x - 4.0, tails.tracks[port])

    # core trunks into the gap
    trunk_x = core["trunk_x"]
    for letter in "ABCD":
        lanes = upper if letter in "AB" else lower
        edge = half if letter in "AB" else -half
        links = {net: kick[letter] if net == "KICK" else net for net in GLOBAL_NETS + ["KICK"]}
        for net, lane_net in links.items():
            x, _ = where(letter, trunk_x[net], 0.0)
            y = lanes[lane_net]
            sheet.vline("m4", x, edge, y, 0.4)
            sheet.stack(x, y, "m3", "m4")
        x, _ = where(letter, trunk_x["TAIL"], 0.0)
        net = "t" + letter.lower()
        y = lanes[net]
        sheet.vline("m4", x, edge, y, 0.4)
        sheet.stack(x, y, "m3", "m4")
        sheet.hline("m3", x, ends[net], y, 0.3)

    # vertical ring links through the gap: D to A straight, B to C crossed. Both run
    # on M4 down the CP and CN trunks of the core they feed and jog beside the core
    # that drives them, so their lanes stand apart alike. D to A jogs in the strip
    # below the lower lanes, where its two jogs do not overlap and share one height.
    near_d = -half + 0.8
    for source, target, pairs, heights in (("D", "A", (("P", "CP"), ("N", "CN")), (near_d, near_d)),
                                           ("B", "C", (("P", "CN"), ("N", "CP")), jogs)):
        for (out_net, in_net), jog in zip(pairs, heights):
            x0, y0 = where(source, trunk_x[out_net], 0.0)
            x1, y1 = where(target, trunk_x[in_net], 0.0)
            sheet.vline("m4", x0, y0, jog, 0.4)
            sheet.vline("m4", x1, y1, jog, 0.4)
            sheet.hline("m3", x0, x1, jog, 0.3)
            sheet.stack(x0, jog, "m3", "m4")
            sheet.stack(x1, jog, "m3", "m4")

    # side ring links: A to B above the gap, C to D below, both crossed; the long
    # runs are on M4 and the jogs on M3, as in the links through the gap
    for source, target, sign in (("A", "B", 1), ("C", "D", -1)):
        for (out_net, in_net), jog_x in ((("P", "CN"), 2.0), (("N", "CP"), -2.0)):
            _, y0 = where(source, 0.0, SIDE_PINS[out_net])
            _, y1 = where(target, 0.0, SIDE_PINS[in_net])
            x_source = -half if source == "A" else half
            jog = jog_x * sign
            sheet.hline("m4", x_source, jog, y0, 0.4)
            sheet.hline("m4", jog, -x_source, y1, 0.4)
            sheet.vline("m3", jog, y0, y1, 0.3)
            for x, y in ((x_source, y0), (jog, y0), (jog, y1), (-x_source, y1)):
                sheet.stack(x, y, "m3", "m4")

    draw_well_block(layout, sheet, well_x, lower, upper, well_risers)
    return top


def mim_grid(sheet, side, count, x, y, gap):
    outlines = []
    for row in range(count):
        for column in range(count):
            outlines.append(mim(sheet, side, x + column * (side + 1.2 + gap), y + row * (side + 1.2 + gap)))
    return outlines


def draw_well_block(layout, sheet, x, lower, upper, risers):
    half = GAP / 2
    gap = MIM_GAP

    # VTUNE well MIMs above the gap, VCOMP well MIMs below, joined bottom plates on VDD
    tune = mim_grid(sheet, SIZES["mim_well_tune"], 3, x, half + 2.0, gap)
    comp_side = SIZES["mim_well_comp"] + 1.2
    comp = mim_grid(sheet, SIZES["mim_well_comp"], 2, x, -half - 2.0 - 2 * comp_side - gap, gap)
    right = max(outline[2] for outline in tune + comp)
    spine = right + 4.0
    for outlines in (tune, comp):
        for x0, y0, x1, y1 in outlines:
            sheet.box("m5", x1 - 1.0, y0 + 2.0, spine + 2.0, y0 + 8.0)
    sheet.box("m5", spine - 2.0, comp[0][1] + 2.0, spine + 2.0, tune[-1][1] + 8.0)
    sheet.label("m5", "VDD", spine, 0.0)

    # top plates joined on TM1, and down to the lanes at the gap's edges
    for outlines, net, y_stack, lane in ((tune, "VTW", half - 0.8, upper["VTW"]), (comp, "VCW", -half + 0.8, lower["VCW"])):
        x0s = sorted({outline[0] for outline in outlines})
        y0s = sorted({outline[1] for outline in outlines})
        for outline in outlines:
            ox0, oy0, ox1, oy1 = outline
            sheet.box("tm1", ox0 + 8.0, oy0 + 8.0, ox1 - 8.0, oy1 - 8.0)
        side = outlines[0][2] - outlines[0][0]
        for column_x in x0s:
            sheet.box("tm1", column_x + 8.0, y0s[0] + 8.0, column_x + 14.0, y0s[-1] + side - 8.0)
        for row_y in y0s:
            sheet.box("tm1", x0s[0] + 8.0, row_y + 8.0, x0s[-1] + side - 8.0, row_y + 14.0)
        near = y0s[0] + 8.0 if net == "VTW" else y0s[-1] + side - 8.0
        sheet.box("tm1", x0s[0] + 8.0, min(near, y_stack) - 1.5, x0s[0] + 14.0, max(near, y_stack) + 1.5)
        stack_x = x0s[0] + 11.0
        sheet.top_stack(stack_x, y_stack)
        sheet.vline("m4", stack_x, y_stack, lane, 0.4)
        sheet.stack(stack_x, lane, "m3", "m4")
        sheet.hline("m3", risers[net], stack_x, lane, 0.3)

    # well resistors below, their far ends up to the lower lanes
    legs = max(resistor_leg(SIZES[key]) for _, key, _ in WELL_ROW)
    row_y = comp[0][1] - gap - (legs + 2.0) - 0.8 - len(WELL_TRACKS) * TRACK_PITCH
    row = Row(sheet, x, row_y, WELL_ROW, None, None, inner_nodes(WELL_TUNE))
    row.draw()
    row.channel(WELL_TRACKS)
    for net, y in row.tracks.items():
        end = risers.get(net, row.right + 1.0)
        sheet.hline("m2", row.x - 0.5, max(end, row.right) + 0.5, y, 0.3)
    for net in ("VTW", "VCW", "VSS"):
        sheet.stack(risers[net], row.tracks[net], "m2", "m4")
        sheet.vline("m4", risers[net], row.tracks[net], lower[net], 0.4)
        sheet.stack(risers[net], lower[net], "m3", "m4")
    sheet.label("m2", "VTUNE", row.x, row.tracks["VTUNE"])
    sheet.label("m2", "VCOMP", row.x, row.tracks["VCOMP"])


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw_ring(layout)
    target = os.environ.get("GDS", "build/gds/vco_ring.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print("vco_ring %.1f x %.1f um" % (box.width(), box.height()))


main()
