"""Layout of allur_rect, the four-stage Dickson rectifier (klayout -zz -r layout/rect.py)."""

import os
import sys

import klayout.db as db

# device sizes, as in cells/allur_rect.sp (um)
DIODE = {"w": 10.0, "l": 0.45, "ng": 2}
REPLICA = {"w": 5.0, "l": 0.45, "ng": 1}
PUMP_CAP = 20.0
STORE_CAP = 28.3
GATE_CAP = 10.0
RES_WIDTH = 0.5
RES_LIMIT = {"l": 21.46, "b": 4}  # 300 kohm: current limits and odd gates
RES_PAIR = {"l": 23.84, "b": 8}  # 600 kohm: even-gate pairs

OUT = os.environ.get("RECT_GDS", "build/layout/allur_rect.gds")
STAGES = 4

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
TGO = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

# cuts from metal level to level + 1: layer, size, space, enclosure below, enclosure above
CUTS = {
    1: ((19, 0), 0.19, 0.22, 0.05, 0.05),
    2: ((29, 0), 0.19, 0.22, 0.05, 0.05),
    3: ((49, 0), 0.19, 0.22, 0.05, 0.05),
    4: ((66, 0), 0.19, 0.22, 0.05, 0.05),
    5: ((125, 0), 0.42, 0.42, 0.1, 0.42),
    6: ((133, 0), 0.9, 1.06, 0.5, 0.5),
}
MIN_PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.4, 6: 1.64, 7: 2.0}
WIRE = 0.4

# tile plan, in um from the tile's lower left corner
TILE_W = 34.0
RAIL_TOP = 1.6
STORE_Y = 2.2
BIAS_Y = 32.2
RES_Y = 33.3
TAP_Y = 59.6
TRACK = {"l5": 61.0, "limit": 61.7, "odd": 62.4, "even": 63.1}
DEVICE_Y = 64.3
STRAP_Y = 69.7
PUMP_Y = 70.45
CAP_Y = 60.3
PUMP_CAP_Y = 72.1
SPINE = (77.1, 87.1)
X_REPLICA = 13.6
X_ODD = 15.5
X_EVEN = 18.6
X_LAST_REPLICA = 22.8
X_PUMP_CAP = 7.5
X_RES = {"limit": 8.0, "odd": 12.22, "even_a": 16.44, "even_b": 23.38, "limit5": 30.32}
X_PUMP_VIA = 18.03
X_CC_LANDING = 21.2
X_CG_LANDING = 12.8


class Sheet:
    """A cell and the few drawing steps this layout needs, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, x1, y1, x2, y2):
        self.rect(METAL[level], x1, y1, x2, y2)

    def hwire(self, level, x1, x2, y, width=WIRE):
        self.metal(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.metal(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, level, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.DText(name, x, y))

    def contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.metal(1, x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def cut(self, level, x, y, columns=1, rows=1):
        """An array of cuts from metal level to level + 1 centred on (x, y), with a pad on both metals."""
        layer, size, space, below, above = CUTS[level]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                x0, y0 = left + column * (size + space), bottom + row * (size + space)
                self.rect(layer, x0, y0, x0 + size, y0 + size)
        for metal, margin in ((level, below), (level + 1, above)):
            half_x = max(width / 2 + margin, MIN_PAD[metal] / 2)
            half_y = max(height / 2 + margin, MIN_PAD[metal] / 2)
            self.metal(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, bottom, top, x, y):
        for level in range(bottom, top):
            self.cut(level, x, y)

    def place(self, child, x, y):
        cell = child.cell if isinstance(child, Sheet) else child
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


class Kit:
    """The kit's PCell variants, made one at a time and kept."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            values = {k: f"{v:g}u" if isinstance(v, float) else str(v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                sys.exit(f"rect.py: the kit's PCell {name} is not available (is KLAYOUT_PATH set?)")
            self.made[key] = cell
        return self.made[key]

    def boxes(self, cell, layer):
        """Merged shapes of one layer, lowest first, in um."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))

    def box(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).bbox().to_dtype(self.layout.dbu)


def strips(kit, device):
    """Centres of a transistor's Metal1 source and drain strips, left to right."""
    return sorted(b.center().x for b in kit.boxes(device, METAL[1]))


def gate_bar(sheet, kit, device, x, y):
    """Join a transistor's fingers under the channel and contact them; returns the contact."""
    fingers = [b for b in kit.boxes(device, POLY)]
    left, right = min(b.left for b in fingers), max(b.right for b in fingers)
    sheet.rect(POLY, x + left, y - 0.62, x + right, y - 0.18)
    centre = x + (left + right) / 2
    sheet.contact(centre, y - 0.40)
    return centre, y - 0.40


def resistor(sheet, kit, cell, x, y):
    """Place a bent rhigh; returns its lower (bias) and upper (gate) head centres."""
    sheet.place(cell, x, y)
    low, high = kit.boxes(cell, METAL[1])
    return (x + low.center().x, y + low.center().y), (x + high.center().x, y + high.center().y)


def draw_stage(layout, kit, parts):
    """One stage: D(2k-1) and D(2k), their replica, gate network and pump capacitor."""
    tile = Sheet(layout, "allur_rect_stage")
    diode, replica = parts["diode"], parts["replica"]

    # transistors
    for x, device in ((X_REPLICA, replica), (X_ODD, diode), (X_EVEN, diode)):
        tile.place(device, x, DEVICE_Y)
    tile.rect(TGO, X_REPLICA - 0.27, DEVICE_Y - 0.9, X_EVEN + kit.box(diode, ACTIV).right + 0.27, DEVICE_Y + 5.52)
    top = DEVICE_Y + kit.box(diode, ACTIV).top
    replica_strips = strips(kit, replica)
    diode_strips = strips(kit, diode)

    # gates
    replica_gate = gate_bar(tile, kit, replica, X_REPLICA, DEVICE_Y)
    odd_gate = gate_bar(tile, kit, diode, X_ODD, DEVICE_Y)
    even_gate = gate_bar(tile, kit, diode, X_EVEN, DEVICE_Y)

    # replica: drain strip to its own gate
    drain = X_REPLICA + replica_strips[0]
    tile.metal(1, drain - 0.08, replica_gate[1] - 0.2, drain + 0.08, DEVICE_Y + 0.2)
    tile.metal(1, drain - 0.08, replica_gate[1] - 0.2, replica_gate[0], replica_gate[1] + 0.2)

    # DC straps over the outer strips
    for x in (X_REPLICA + replica_strips[1], X_ODD + diode_strips[0], X_ODD + diode_strips[2],
              X_EVEN + diode_strips[0], X_EVEN + diode_strips[2]):
        tile.metal(1, x - 0.08, top - 0.2, x + 0.08, STRAP_Y + 0.15)
    tile.metal(1, X_REPLICA + replica_strips[1] - 0.08, STRAP_Y - 0.15, X_ODD + diode_strips[2] + 0.08, STRAP_Y + 0.15)
    tile.metal(1, X_EVEN + diode_strips[0] - 0.08, STRAP_Y - 0.15, X_EVEN + diode_strips[2] + 0.08, STRAP_Y + 0.15)
    x_in = X_REPLICA + replica_strips[1] + 0.12
    x_out = X_EVEN + diode_strips[2] - 0.12
    tile.stack(1, 3, x_in, STRAP_Y)
    tile.stack(1, 3, x_out, STRAP_Y)
    tile.hwire(3, 0, x_in, STRAP_Y, 0.6)
    tile.hwire(3, x_out, TILE_W, STRAP_Y, 0.6)

    # pump node: middle strips up to the pump capacitor
    height = kit.box(diode, ACTIV).height()
    rows = int((height - 0.6 + 0.22) / 0.41)
    for x in (X_ODD + diode_strips[1], X_EVEN + diode_strips[1]):
        tile.cut(1, x, DEVICE_Y + height / 2, 1, rows)
        tile.vwire(2, x, DEVICE_Y + height / 2, PUMP_Y, 0.29)
    tile.hwire(2, X_ODD + diode_strips[1], X_EVEN + diode_strips[1], PUMP_Y)
    tile.stack(2, 5, X_PUMP_VIA, PUMP_Y)

    # pump capacitor and rf spine
    pump = parts["pump"]
    tile.place(pump, X_PUMP_CAP, PUMP_CAP_Y)
    plate = kit.box(pump, METAL[5]).moved(X_PUMP_CAP, PUMP_CAP_Y)
    tile.metal(5, X_PUMP_VIA - 0.33, PUMP_Y - 0.3, X_CC_LANDING + 0.35, plate.bottom)
    tile.metal(5, X_CC_LANDING - 0.35, CAP_Y + 8.3, X_CC_LANDING + 0.35, plate.bottom)
    tile.metal(7, 0, SPINE[0], TILE_W, SPINE[1])
    top_plate = kit.box(pump, METAL[6]).moved(X_PUMP_CAP, PUMP_CAP_Y)
    columns = int((top_plate.width() - 1.0 + 1.06) / 1.96)
    rows = int((SPINE[1] - SPINE[0] - 1.0 + 1.06) / 1.96)
    tile.cut(6, top_plate.center().x, (SPINE[0] + SPINE[1]) / 2, columns, rows)

    # gate capacitor of D(2k-1): top plate to the odd gate, bottom plate to the stage input
    gate_cap = parts["gate_cap"]
    tile.place(gate_cap, 1.2, CAP_Y)
    cg_top = kit.box(gate_cap, METAL[6]).moved(1.2, CAP_Y)
    cg_plate = kit.box(gate_cap, METAL[5]).moved(1.2, CAP_Y)
    tile.cut(5, X_CG_LANDING, TRACK["odd"])
    tile.metal(6, cg_top.right - 0.3, TRACK["odd"] - 0.82, X_CG_LANDING, TRACK["odd"] + 0.82)
    tile.stack(3, 5, X_CG_LANDING, TRACK["odd"])
    tile.stack(3, 5, cg_plate.right - 0.3, STRAP_Y)

    # coupling capacitor of D(2k): top plate to the pump node, bottom plate to the even gate
    x_cc = TILE_W - 1.2 - GATE_CAP
    tile.place(gate_cap, x_cc, CAP_Y)
    cc_top = kit.box(gate_cap, METAL[6]).moved(x_cc, CAP_Y)
    cc_plate = kit.box(gate_cap, METAL[5]).moved(x_cc, CAP_Y)
    landing_y = CAP_Y + 8.8
    tile.cut(5, X_CC_LANDING, landing_y)
    tile.metal(6, X_CC_LANDING, landing_y - 0.82, cc_top.left + 0.3, landing_y + 0.82)
    tile.stack(3, 5, cc_plate.left + 0.3, TRACK["even"])

    # resistors
    limit_low, limit_high = resistor(tile, kit, parts["limit"], X_RES["limit"], RES_Y)
    odd_low, odd_high = resistor(tile, kit, parts["limit"], X_RES["odd"], RES_Y)
    a_low, a_high = resistor(tile, kit, parts["pair"], X_RES["even_a"], RES_Y)
    b_low, b_high = resistor(tile, kit, parts["pair"], X_RES["even_b"], RES_Y)

    # bias: own node on the left part of the track, the next stage's on the right part
    for head in (limit_low, odd_low, a_low, b_low):
        tile.cut(1, *head)
        tile.vwire(2, head[0], BIAS_Y, head[1])
    tile.hwire(2, 0, a_low[0], BIAS_Y)
    tile.hwire(2, b_low[0], TILE_W, BIAS_Y)

    # gate tracks
    for (x, y), track in ((limit_high, "limit"), (odd_high, "odd"), (a_high, "even"), (b_high, "even")):
        tile.cut(1, x, y)
        tile.vwire(2, x, y, TRACK[track])
        tile.cut(2, x, TRACK[track])
    for (x, y), track in ((replica_gate, "limit"), (odd_gate, "odd"), (even_gate, "even")):
        tile.cut(1, x, y)
        tile.vwire(2, x, y, TRACK[track])
        tile.cut(2, x, TRACK[track])
    tile.hwire(3, limit_high[0], replica_gate[0], TRACK["limit"])
    tile.hwire(3, X_CG_LANDING, max(odd_high[0], odd_gate[0]), TRACK["odd"])
    tile.hwire(3, min(a_high[0], even_gate[0]), b_high[0], TRACK["even"])

    # substrate taps
    tap = parts["tap"]
    tile.place(tap, 1.0, TAP_Y)
    tap_metal = kit.box(tap, METAL[1])
    tile.metal(1, 0, TAP_Y + tap_metal.bottom, TILE_W, TAP_Y + tap_metal.top)
    return tile


def draw_store(layout, kit, parts):
    """Storage capacitor on the stage output, with the ground rail under it."""
    sheet = Sheet(layout, "allur_rect_store")
    store = parts["store"]
    x = (TILE_W - STORE_CAP) / 2
    sheet.place(store, x, STORE_Y)
    sheet.metal(5, 0, 0, TILE_W, RAIL_TOP)
    top_plate = kit.box(store, METAL[6]).moved(x, STORE_Y)
    x_riser = TILE_W - 1.2
    y_landing = top_plate.top - 1.0
    sheet.cut(5, x_riser, y_landing)
    sheet.metal(6, top_plate.right - 0.5, y_landing - 0.82, x_riser, y_landing + 0.82)
    sheet.cut(4, x_riser, y_landing)
    sheet.vwire(4, x_riser, y_landing, STRAP_Y)
    sheet.cut(3, x_riser, STRAP_Y)
    return sheet


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    parts = {
        "diode": kit.get("nmosHV", w=DIODE["w"], l=DIODE["l"], ng=DIODE["ng"]),
        "replica": kit.get("nmosHV", w=REPLICA["w"], l=REPLICA["l"], ng=REPLICA["ng"]),
        "pump": kit.get("cmim", w=PUMP_CAP, l=PUMP_CAP),
        "store": kit.get("cmim", w=STORE_CAP, l=STORE_CAP),
        "gate_cap": kit.get("cmim", w=GATE_CAP, l=GATE_CAP),
        "limit": kit.get("rhigh", w=RES_WIDTH, l=RES_LIMIT["l"], b=RES_LIMIT["b"]),
        "pair": kit.get("rhigh", w=RES_WIDTH, l=RES_PAIR["l"], b=RES_PAIR["b"]),
        "tap": kit.get("ptap1", w=TILE_W - 2.0, l=0.78),
    }
    stage = draw_stage(layout, kit, parts)
    store = draw_store(layout, kit, parts)
    top = Sheet(layout, "allur_rect")
    for k in range(STAGES):
        top.place(stage, k * TILE_W, 0)
        if k < STAGES - 1:
            top.place(store, k * TILE_W, 0)
    end = (STAGES - 1) * TILE_W
    right = STAGES * TILE_W

    # last replica and its limit, beside D8
    replica, diode = parts["replica"], parts["diode"]
    x_replica = end + X_LAST_REPLICA
    top.place(replica, x_replica, DEVICE_Y)
    top.rect(TGO, x_replica - 0.27, DEVICE_Y - 0.9, x_replica + kit.box(replica, ACTIV).right + 0.27, DEVICE_Y + 5.52)
    gate = gate_bar(top, kit, replica, x_replica, DEVICE_Y)
    source, drain = (x_replica + x for x in strips(kit, replica))
    top.metal(1, drain - 0.08, gate[1] - 0.2, drain + 0.08, DEVICE_Y + 0.2)
    top.metal(1, gate[0], gate[1] - 0.2, drain + 0.08, gate[1] + 0.2)
    device_top = DEVICE_Y + kit.box(replica, ACTIV).top
    top.metal(1, source - 0.08, device_top - 0.2, source + 0.08, STRAP_Y + 0.15)
    top.metal(1, end + X_EVEN + strips(kit, diode)[2], STRAP_Y - 0.15, source + 0.08, STRAP_Y + 0.15)
    low, high = resistor(top, kit, parts["limit"], end + X_RES["limit5"], RES_Y)
    top.cut(1, *low)
    top.vwire(2, low[0], BIAS_Y, low[1])
    top.cut(1, *high)
    top.vwire(2, high[0], high[1], TRACK["l5"])
    top.cut(2, high[0], TRACK["l5"])
    top.cut(1, *gate)
    top.vwire(2, gate[0], gate[1], TRACK["l5"])
    top.cut(2, gate[0], TRACK["l5"])
    top.hwire(3, gate[0], high[0], TRACK["l5"])

    # first stage input and the ground rail, tied at the left end
    x_gnd = -0.8
    top.metal(5, x_gnd - 0.6, 0, 0, RAIL_TOP)
    top.cut(4, x_gnd, RAIL_TOP / 2)
    top.vwire(4, x_gnd, RAIL_TOP / 2, STRAP_Y)
    tap_y = TAP_Y + kit.box(parts["tap"], METAL[1]).center().y
    top.metal(1, x_gnd - 0.3, tap_y - 0.3, 0, tap_y + 0.3)
    top.stack(1, 4, x_gnd, tap_y)
    top.hwire(3, x_gnd, 0, STRAP_Y, 0.6)
    top.cut(3, x_gnd, STRAP_Y)

    # ports
    top.label(7, "rf", 1.0, (SPINE[0] + SPINE[1]) / 2)
    top.label(4, "gnd", x_gnd, 20.0)
    top.label(3, "vout", right - 3.0, STRAP_Y)
    for k in range(STAGES):
        top.label(2, f"b{k + 1}", k * TILE_W + 0.5, BIAS_Y)
    top.label(2, f"b{STAGES + 1}", right - 3.0, BIAS_Y)

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    box = top.cell.dbbox()
    print(f"rect.py: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")


main()
