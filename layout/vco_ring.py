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
    "var_tune": dict(pcell="pmos", w=42, l=2, ng=4),
    "var_comp": dict(pcell="pmos", w=168, l=2, ng=8),
    "tail": dict(pcell="nmos", w=20, l=1, ng=4),
    "tail_switch": dict(pcell="nmos", w=20, l=0.13, ng=4),
    "res_bank": dict(pcell="rppd", w=0.5, l=40),
    "res_gate": dict(pcell="rppd", w=0.5, l=200),
    "res_well_tune": dict(pcell="rppd", w=0.5, l=107),
    "res_well_comp": dict(pcell="rppd", w=0.5, l=122),
    "res_well_divider": dict(pcell="rppd", w=0.5, l=200),
    "mim_range": 28.9,
    "mim_band": 20,
    "mim_tune": 49,
    "mim_comp": 25.8,
    "mim_fixed": 14.5,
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


def mos_geometry(size):
    pitch = size["l"] + 0.38
    finger = size["w"] / size["ng"]
    width = size["ng"] * pitch + 0.3
    return pitch, finger, width


class Row:
    """Devices side by side, with a channel of M2 tracks above them."""

    def __init__(self, sheet, x, y, units, tie_net, tie_kind):
        self.sheet = sheet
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
        # Magic counts the bend as 1.18 um of body, so the legs are shortened by half of it
        leg = round((size["l"] - 1.18) / 2, 3)
        params = {"w": "%gu" % size["w"], "l": "%gu" % leg, "b": 1}
        sheet.pcell("rppd", params, x + 0.2, self.y + 0.61)
        for offset, net in zip((0.45, 1.13), nets):
            sheet.stack(x + offset, self.y + 0.33, "m1", "m2")
            self.drops.append((x + offset, self.y + 0.33, net))
        self.top = max(self.top, self.y + leg + 1.4)
        self.top_device = max(self.top_device, self.y + leg + 1.4)
        return x + 1.58

    def channel(self, order):
        """Place the M2 tracks above the row bottom up in the given order, a net
        possibly twice, and drop M3 from every terminal to its net's lowest track."""
        used = {net for _, _, net in self.drops}
        assert used <= set(order), "no track for %s" % sorted(used - set(order))
        base = self.top + 0.8
        self.track_list = [(net, base + i * TRACK_PITCH) for i, net in enumerate(order)]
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
        self.channel_top = base + len(order) * TRACK_PITCH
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
TUNE_ROW = [
    ("dummy", "var_tune", ("VTW", "VTW", "VTW")),
    ("vtp1", "var_tune", ("VTW", "gtp", "VTW")), ("vtn1", "var_tune", ("VTW", "gtn", "VTW")),
    ("vtn2", "var_tune", ("VTW", "gtn", "VTW")), ("vtp2", "var_tune", ("VTW", "gtp", "VTW")),
    ("vtp3", "var_tune", ("VTW", "gtp", "VTW")), ("vtn3", "var_tune", ("VTW", "gtn", "VTW")),
    ("vtn4", "var_tune", ("VTW", "gtn", "VTW")), ("vtp4", "var_tune", ("VTW", "gtp", "VTW")),
    ("dummy", "var_tune", ("VTW", "VTW", "VTW")),
]
COMP_ROW = [
    ("dummy", "var_comp", ("VCW", "VCW", "VCW")),
    ("vcp", "var_comp", ("VCW", "gcp", "VCW")), ("vcn", "var_comp", ("VCW", "gcn", "VCW")),
    ("dummy", "var_comp", ("VCW", "VCW", "VCW")),
]
RESISTOR_ROW = [
    ("rrp", "res_bank", ("rp", "BKR")), ("rrn", "res_bank", ("rn", "BKR")),
    ("rbp", "res_bank", ("bp", "BKB")), ("rbn", "res_bank", ("bn", "BKB")),
    ("rtp", "res_gate", ("gtp", "VSS")), ("rtn", "res_gate", ("gtn", "VSS")),
    ("rcp", "res_gate", ("gcp", "VSS")), ("rcn", "res_gate", ("gcn", "VSS")),
]
# channel tracks of each row, bottom up, the P side mirrored on the N side
COUPLE_TRACKS = ["VSS", "sp", "CP", "TAIL", "CN", "sn", "VSS"]
SWITCH_TRACKS = ["VSS", "sp", "P", "N", "sn", "VSS"]
BANK_TRACKS = ["VSS", "P", "rp", "bp", "SWR", "KICK", "SWB", "bn", "rn", "N", "VSS"]
TUNE_TRACKS = ["VTW", "gtp", "gtn", "VTW"]
COMP_TRACKS = ["VCW", "gcp", "gcn", "VCW"]
RESISTOR_TRACKS = ["VSS", "gtp", "gcp", "rp", "bp", "BKR", "BKB", "bn", "rn", "gcn", "gtn", "VSS"]

# column of bank, VCOMP and fixed MIMs: size key, top plate, bottom plate
MIM_COLUMN = [
    ("mim_range", "P", "rp"), ("mim_range", "N", "rn"),
    ("mim_band", "P", "bp"), ("mim_band", "N", "bn"),
    ("mim_fixed", "P", "N"),
    ("mim_comp", "P", "gcp"), ("mim_comp", "N", "gcn"),
]
# trunks from the core's inner edge inwards, the P side mirrored on the N side
# about the middle of the zone, so that each tank-side net sees the same neighbours
TRUNKS = ["rp", "bp", "gcp", "sp", "CP", "gtp", "P", "N", "gtn", "CN", "sn", "gcn", "bn", "rn",
          "TAIL", "KICK", "SWR", "SWB", "BKR", "BKB", "VTW", "VCW", "VSS"]
# heights of the link pins on the inner side edge
SIDE_PINS = {"P": 1.5, "N": 3.0, "CN": 4.5, "CP": 6.0}
# balancing M5 on the P side in um, lengths set from the extraction
P_BALANCE = 170.0
GTP_BALANCE = 114.0


def draw_core(layout):
    cell = layout.create_cell("vco_core")
    sheet = Sheet(layout, cell)
    frame = SIZES["mim_tune"] + 1.2
    step = frame + MIM_GAP
    bus = TM1_WIDTH

    # device rows, bottom up from the tail side
    rows_x = bus + 2.0 + frame + 6.0
    y = 10.0
    rows = []
    for units, tracks, tie_net, tie_kind in [(COUPLE_ROW, COUPLE_TRACKS, "VSS", "ptap1"),
                                             (SWITCH_ROW, SWITCH_TRACKS, "VSS", "ptap1"),
                                             (BANK_ROW, BANK_TRACKS, "VSS", "ptap1"),
                                             (TUNE_ROW, TUNE_TRACKS, "VTW", "ntap1"),
                                             (COMP_ROW, COMP_TRACKS, "VCW", "ntap1"),
                                             (RESISTOR_ROW, RESISTOR_TRACKS, None, None)]:
        row = Row(sheet, rows_x, y, units, tie_net, tie_kind)
        row.draw()
        row.channel(tracks)
        rows.append(row)
        y = row.channel_top + 3.0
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

    # outer frame: N-side VTUNE MIMs down the outer side, P-side along the top,
    # spread out to the height of the rows and the MIM column
    pitch = max(step, (inner_top - bus - 2.0) / 4)
    left = []
    for index in range(4):
        left.append(mim(sheet, SIZES["mim_tune"], bus + 2.0, bus + 2.0 + index * pitch))
    column_top = left[-1][3]
    top = []
    row_y = max(column_top, inner_top) + MIM_GAP
    for index in range(4):
        top.append(mim(sheet, SIZES["mim_tune"], bus + 2.0 + index * step, row_y))
    frame_right = top[-1][2]
    height = row_y + frame + 2.0 + bus

    # trunk zone
    zone = max(frame_right, max(outline[2] for outline, _, _ in mims)) + 4.0
    width = zone + len(TRUNKS) * TRUNK_PITCH + 1.0
    trunk_x = {net: width - 1.0 - index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    reach = {net: 0.0 for net in TRUNKS}

    def land(net, y, low):
        sheet.stack(trunk_x[net], y, low, "m4")
        reach[net] = max(reach[net], y)

    # channel tracks run out to their trunks
    for row in rows:
        for net, track in row.track_list:
            sheet.hline("m2", row.x - 0.5, trunk_x[net], track, 0.3)
            land(net, track, "m2")

    # MIM column: bottom plates on M5 tabs, top plates on TM1 straps
    for outline, top_net, bottom_net in mims:
        x0, y0, x1, y1 = outline
        sheet.box("m5", x1 - 1.0, y0 + 1.0, trunk_x[bottom_net] + 0.45, y0 + 3.0)
        for offset in (1.5, 2.5):
            sheet.square("v4", trunk_x[bottom_net], y0 + offset, 0.19)
        reach[bottom_net] = max(reach[bottom_net], y0 + 3.0)
        strap = y1 - 1.0 - bus / 2
        sheet.hline("tm1", x1 - 6.0, trunk_x[top_net], strap, bus)
        sheet.top_stack(trunk_x[top_net], strap)
        land(top_net, strap, "m4")

    # frame top row: P straps up to the P bus, bottom plates joined on M5 out to gtp
    bus_y = height - bus / 2
    sheet.hline("tm1", bus / 2, trunk_x["P"], bus_y, bus)
    sheet.top_stack(trunk_x["P"], bus_y)
    reach["P"] = max(reach["P"], bus_y)
    for x0, y0, x1, y1 in top:
        middle = (x0 + x1) / 2
        sheet.vline("tm1", middle, y1 - 6.0, bus_y, 10.0 - bus)
    sheet.box("m5", top[0][0] + 1.0, row_y + 20.0, top[-1][2] - 1.0, row_y + 23.0)

    # frame outer column: N straps out to the N bus, bottom plates on M5 and an M4 lane to gtn
    sheet.vline("tm1", bus / 2, bus / 2, column_top, bus)
    for x0, y0, x1, y1 in left:
        middle = (y0 + y1) / 2
        sheet.hline("tm1", bus / 2, x0 + 6.0, middle, 10.0 - bus)
    sheet.box("m5", left[0][0] + 20.0, left[0][1] + 1.0, left[0][0] + 23.0, left[-1][3] - 1.0)

    # gate lanes of both arms side by side on M5 under the top row, so gtp and gtn match
    lane_p = row_y - 1.5
    lane_n = lane_p - 2.0
    tab_x = left[-1][0] + 20.0
    sheet.box("m5", tab_x, lane_p - 0.3, tab_x + 3.0, row_y + 1.0)
    sheet.box("m5", tab_x, column_top - 1.0, tab_x + 3.0, lane_n + 0.3)
    for net, lane in (("gtp", lane_p), ("gtn", lane_n)):
        sheet.box("m5", tab_x, lane - 0.3, trunk_x[net] + 0.3, lane + 0.3)
        sheet.square("v4", trunk_x[net], lane, 0.19)
        reach[net] = max(reach[net], lane + 0.2)

    # The P lane runs under its own MIMs and the N lane does not, so gtn sees more
    # substrate. A second gtp lane below the N lane, from the trunk outwards, evens
    # the two gate nets out.
    lane_balance = lane_n - 2.0
    sheet.box("m5", trunk_x["gtp"] - GTP_BALANCE, lane_balance - 0.3, trunk_x["gtp"] + 0.3, lane_balance + 0.3)
    sheet.square("v4", trunk_x["gtp"], lane_balance, 0.19)

    # N along the tail side to its trunk on narrow M5
    sheet.top_stack(bus / 2, bus / 2)
    sheet.hline("m5", bus / 2, trunk_x["N"], bus / 2, 0.4)
    sheet.square("v4", trunk_x["N"], bus / 2, 0.19)

    # The N line outweighs P's longer bus and trunk, so P carries the same line under
    # its bus from the trunk outwards. Its length evens out the extracted tank sides.
    sheet.hline("m5", trunk_x["P"] - P_BALANCE, trunk_x["P"], bus_y, 0.4)

    # trunks down to the tail side, where they leave the core
    for net in TRUNKS:
        sheet.box("m4", trunk_x[net] - 0.2, 0.0, trunk_x[net] + 0.2, reach[net] + 0.15)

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
WELL_ROW = [("rvt", "res_well_tune", ("VTUNE", "VTW")), ("rvc", "res_well_comp", ("VCOMP", "VCW")),
            ("rvd", "res_well_divider", ("VCW", "VSS"))]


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
    row = Row(sheet, x, comp[0][1] - 120.0, WELL_ROW, None, None)
    row.draw()
    row.channel(["VTUNE", "VTW", "VCOMP", "VCW", "VSS"])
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
