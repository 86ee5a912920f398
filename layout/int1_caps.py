import pya

# LAYERS (GDS layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
THICKGATEOX = (44, 0)

# ARRAY GEOMETRY (um)
UNIT = 7.25                      # cap_cmim w = l of cells/int1.spice
MIM_ENCLOSURE = 0.6              # Metal5 bottom plate beyond the MIM (MIM.c)
ROW_PITCH = UNIT + 2 * MIM_ENCLOSURE   # bottom plates of one column abut
COLUMN_PITCH = ROW_PITCH + 1.6       # 1.6 um rather than 0.6: gn-gp coupling 15 fF, not 20 fF
ROWS = 8
# Columns left to right; mirrored about x = 0, P turns into N. Both centroids sit on x = 0
# and both sets have the same second moment, so linear and quadratic gradients cancel.
COLUMNS = "PNNPNPPN"
PLATE_INSET = MIM_ENCLOSURE + 0.475    # TopMetal1 plate edge from the Metal5 edge (cmim PCell)
GAP = 3.0                        # active array to dummy ring: room for one row of via stacks
STRAP_OFFSET = 1.25              # top plate strap outward of the column centre, bottom plate inward
STRAP_HALF = 0.8
TOP_PAD_HALF = 0.85              # TopMetal1 landing of a via stack, 1.64 um at least

# BOTTOM LEVELS
TOP_PLATE_LEVELS = (2.5, 4.0, 5.5)     # lower, crossing, upper
BOTTOM_PLATE_LEVELS = (8.5, 10.0, 11.5)
UNDER_STACK_Y = 14.0             # where the straps come back up after passing under the dummies
DUMMY_BOTTOM = 15.5
ARRAY_BOTTOM = DUMMY_BOTTOM + ROW_PITCH + GAP
ARRAY_TOP = ARRAY_BOTTOM + ROWS * ROW_PITCH
DUMMY_TOP = ARRAY_TOP + GAP + ROW_PITCH
JOG = 1.5                        # x of the N net's jogs around the crossing
BUS_HALF = 0.4
STUB_HALF = 0.25

# SWITCH ROW (device centres on the P side; the N side is the mirror)
STACK_Y = DUMMY_TOP + 1.5
DEVICE_Y = STACK_Y + 2.2
CENTRE_S1 = -1.415
CENTRE_S2 = -3.815
CENTRE_R = -6.215
SD_OFFSET = 0.415                # source/drain strip centre from the gate centre
GROUND_STRAP_X = -4.4
OUTPUT_STRAP_X = CENTRE_R - SD_OFFSET
TOP_PLATE_PIN_X = -2.6
TAP_Y = DEVICE_Y + 2.9
GATE_TRACKS = (("p1t", CENTRE_S1, TAP_Y + 2.1), ("p2t", CENTRE_S2, TAP_Y + 3.6), ("rst", CENTRE_R, TAP_Y + 5.1))
TOP_EDGE = TAP_Y + 7.1


class _Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, pin_layer, text, x, y, half):
        self.box(pin_layer, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DText(text, pya.DTrans(x, y)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise RuntimeError("PCell %s not found: is the SG13_dev library loaded?" % name)
            self.variants[key] = variant
        self.cell.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(x, y)))

    def stack(self, bottom, top, x, y, cuts=2):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts}, x, y)

    def unit(self, x, y):
        self.pcell("cmim", {"w": "7.25u", "l": "7.25u"}, x - UNIT / 2, y + MIM_ENCLOSURE)


def _column_x(index):
    return (index - (len(COLUMNS) - 1) / 2.0) * COLUMN_PITCH


def _sign(x):
    return 1 if x > 0 else -1


def _top_strap_x(index):
    x = _column_x(index)
    return x + STRAP_OFFSET * _sign(x)


def _bottom_strap_x(index):
    x = _column_x(index)
    return x - STRAP_OFFSET * _sign(x)


def _array(d):
    for i in range(len(COLUMNS)):
        x = _column_x(i)
        for row in range(ROWS):
            d.unit(x, ARRAY_BOTTOM + row * ROW_PITCH)
        # column straps: bottom plates on Metal5, top plates on TopMetal1
        d.box(METAL5, x - ROW_PITCH / 2, ARRAY_BOTTOM, x + ROW_PITCH / 2, ARRAY_TOP)
        d.box(TOPMETAL1, x - ROW_PITCH / 2 + PLATE_INSET, ARRAY_BOTTOM + PLATE_INSET,
              x + ROW_PITCH / 2 - PLATE_INSET, ARRAY_TOP - PLATE_INSET)


def _dummies(d):
    # ring of shorted units on vss; its plates run on as continuous Metal5 and TopMetal1 bands
    left = _column_x(-1)
    right = _column_x(len(COLUMNS))
    top_row = ARRAY_TOP + GAP
    for x in (left, right):
        for row in range(ROWS):
            d.unit(x, ARRAY_BOTTOM + row * ROW_PITCH)
    for i in range(-1, len(COLUMNS) + 1):
        d.unit(_column_x(i), DUMMY_BOTTOM)
        d.unit(_column_x(i), top_row)
    half = ROW_PITCH / 2
    plate = half - PLATE_INSET
    for y in (DUMMY_BOTTOM, top_row):
        d.box(METAL5, left - half, y, right + half, y + ROW_PITCH)
        d.box(TOPMETAL1, left - plate, y + PLATE_INSET, right + plate, y + ROW_PITCH - PLATE_INSET)
    for x in (left, right):
        d.box(METAL5, x - half, DUMMY_BOTTOM, x + half, DUMMY_TOP)
        d.box(TOPMETAL1, x - plate, DUMMY_BOTTOM + PLATE_INSET, x + plate, DUMMY_TOP - PLATE_INSET)
    # plates to vss beside the top left corner, clear of every MIM
    d.stack("Metal1", "TopMetal1", left, ARRAY_TOP + GAP / 2)
    d.box(METAL1, left - 0.25, ARRAY_TOP + GAP / 2, left + 0.25, TAP_Y + 0.5)


def _under_bottom_dummies(d):
    # Each column drops both plates to Metal4 in the gap, passes under the dummy row and
    # comes back up to TopMetal1 and Metal5 below it.
    gap_y = ARRAY_BOTTOM - GAP / 2
    for i in range(len(COLUMNS)):
        t = _top_strap_x(i)
        b = _bottom_strap_x(i)
        d.box(TOPMETAL1, t - TOP_PAD_HALF, gap_y - TOP_PAD_HALF, t + TOP_PAD_HALF, ARRAY_BOTTOM + PLATE_INSET + 0.5)
        d.stack("Metal4", "TopMetal1", t, gap_y)
        d.box(METAL5, b - STRAP_HALF, gap_y - 0.31, b + STRAP_HALF, ARRAY_BOTTOM)
        d.stack("Metal4", "Metal5", b, gap_y)
        for x in (t, b):
            d.box(METAL4, x - STRAP_HALF, UNDER_STACK_Y, x + STRAP_HALF, gap_y)
        d.stack("Metal4", "TopMetal1", t, UNDER_STACK_Y)
        d.stack("Metal4", "Metal5", b, UNDER_STACK_Y)


def _bus_pair(d, levels, strap_x, drop):
    # The P net runs low on the left and high on the right, the N net the mirror; they cross
    # once at x = 0, where the P net drops to Metal3. Both routes have the same length.
    low, cross, high = levels
    p_low = [strap_x(i) for i, c in enumerate(COLUMNS) if c == "P" and _column_x(i) < 0]
    p_high = [strap_x(i) for i, c in enumerate(COLUMNS) if c == "P" and _column_x(i) > 0]
    n_high = [strap_x(i) for i, c in enumerate(COLUMNS) if c == "N" and _column_x(i) < 0]
    n_low = [strap_x(i) for i, c in enumerate(COLUMNS) if c == "N" and _column_x(i) > 0]
    # P net
    d.box(METAL4, min(p_low) - 0.35, low - BUS_HALF, 0.35, low + BUS_HALF)
    d.box(METAL4, -0.35, high - BUS_HALF, max(p_high) + 0.35, high + BUS_HALF)
    d.box(METAL3, -0.3, low - 0.3, 0.3, high + 0.3)
    d.stack("Metal3", "Metal4", 0, low)
    d.stack("Metal3", "Metal4", 0, high)
    # N net
    d.box(METAL4, min(n_high) - 0.35, high - BUS_HALF, -JOG + BUS_HALF, high + BUS_HALF)
    d.box(METAL4, -JOG - BUS_HALF, cross - BUS_HALF, -JOG + BUS_HALF, high + BUS_HALF)
    d.box(METAL4, -JOG - BUS_HALF, cross - BUS_HALF, JOG + BUS_HALF, cross + BUS_HALF)
    d.box(METAL4, JOG - BUS_HALF, low - BUS_HALF, JOG + BUS_HALF, cross + BUS_HALF)
    d.box(METAL4, JOG - BUS_HALF, low - BUS_HALF, max(n_low) + 0.35, low + BUS_HALF)
    # column drops
    for xs, y in ((p_low, low), (p_high, high), (n_high, high), (n_low, low)):
        for x in xs:
            drop(x, y)


def _top_plate_drop(d, x, y):
    d.box(TOPMETAL1, x - TOP_PAD_HALF, y - TOP_PAD_HALF, x + TOP_PAD_HALF, UNDER_STACK_Y + TOP_PAD_HALF)
    d.stack("Metal4", "TopMetal1", x, y)


def _bottom_plate_drop(d, x, y):
    d.box(METAL5, x - STRAP_HALF, y - 0.31, x + STRAP_HALF, UNDER_STACK_Y + 0.31)
    d.stack("Metal4", "Metal5", x, y)


def _bottom_pin(d, name, x, y):
    d.stack("Metal2", "Metal4", x, y)
    d.box(METAL2, x - STUB_HALF, 0, x + STUB_HALF, y)
    d.label(METAL2_TEXT, METAL2_PIN, name, x, STUB_HALF, STUB_HALF)


def _top_pin(d, name, x, y):
    d.box(METAL2, x - 0.15, y, x + 0.15, TOP_EDGE)
    d.label(METAL2_TEXT, METAL2_PIN, name, x, TOP_EDGE - 0.15, 0.15)


def _switch(d, centre):
    d.pcell("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, centre - 0.565, DEVICE_Y)
    # gate contact above the channel
    d.box(GATPOLY, centre - 0.225, DEVICE_Y + 1.0, centre + 0.225, DEVICE_Y + 1.70)
    d.box(CONT, centre - 0.08, DEVICE_Y + 1.40, centre + 0.08, DEVICE_Y + 1.56)
    d.box(METAL1, centre - 0.17, DEVICE_Y + 1.35, centre + 0.17, DEVICE_Y + 2.05)
    d.box(VIA1, centre - 0.095, DEVICE_Y + 1.80, centre + 0.095, DEVICE_Y + 1.99)


def _switch_side(d, s):
    # coordinates are the P side's; s = +1 mirrors them onto the N side
    def at(x):
        return -x if s > 0 else x

    def box(layer, x1, y1, x2, y2):
        d.box(layer, at(x1), y1, at(x2), y2)

    for centre in (CENTRE_S1, CENTRE_S2, CENTRE_R):
        _switch(d, at(centre))
    # shared drains: top plate node, virtual ground node
    box(METAL1, CENTRE_S2 + SD_OFFSET - 0.08, DEVICE_Y, CENTRE_S1 - SD_OFFSET + 0.08, DEVICE_Y + 1.0)
    box(METAL1, CENTRE_R + SD_OFFSET - 0.08, DEVICE_Y, CENTRE_S2 - SD_OFFSET + 0.08, DEVICE_Y + 1.0)
    # top plate pin
    box(VIA1, TOP_PLATE_PIN_X - 0.095, DEVICE_Y + 0.405, TOP_PLATE_PIN_X + 0.095, DEVICE_Y + 0.595)
    box(METAL2, TOP_PLATE_PIN_X - 0.15, DEVICE_Y + 0.35, TOP_PLATE_PIN_X + 0.15, DEVICE_Y + 0.65)
    _top_pin(d, "topp" if s < 0 else "topn", at(TOP_PLATE_PIN_X), DEVICE_Y + 0.35)
    # virtual ground and output down to the centre column
    box(METAL1, GROUND_STRAP_X - 0.25, STACK_Y, GROUND_STRAP_X + 0.25, DEVICE_Y + 0.5)
    box(METAL1, OUTPUT_STRAP_X - 0.12, STACK_Y, OUTPUT_STRAP_X + 0.12, DEVICE_Y + 1.0)
    gap_y = ARRAY_TOP + GAP / 2
    for x in (GROUND_STRAP_X, OUTPUT_STRAP_X):
        d.stack("Metal1", "Metal4", at(x), STACK_Y)
        box(METAL4, x - STRAP_HALF, gap_y, x + STRAP_HALF, STACK_Y)
    d.stack("Metal4", "TopMetal1", at(GROUND_STRAP_X), gap_y)
    d.stack("Metal4", "Metal5", at(OUTPUT_STRAP_X), gap_y)
    box(TOPMETAL1, GROUND_STRAP_X - TOP_PAD_HALF, ARRAY_TOP - PLATE_INSET - 0.5,
        GROUND_STRAP_X + TOP_PAD_HALF, gap_y + TOP_PAD_HALF)
    box(METAL5, OUTPUT_STRAP_X - STRAP_HALF, ARRAY_TOP, OUTPUT_STRAP_X + STRAP_HALF, gap_y + 0.31)


def draw_caps(layout):
    cell = layout.create_cell("int1_caps")
    d = _Drawer(layout, cell)
    _array(d)
    _dummies(d)
    _under_bottom_dummies(d)

    # BUSES AND BOTTOM PINS
    _bus_pair(d, TOP_PLATE_LEVELS, _top_strap_x, lambda x, y: _top_plate_drop(d, x, y))
    _bus_pair(d, BOTTOM_PLATE_LEVELS, _bottom_strap_x, lambda x, y: _bottom_plate_drop(d, x, y))
    _bottom_pin(d, "outp", -2 * COLUMN_PITCH, BOTTOM_PLATE_LEVELS[0])
    _bottom_pin(d, "gn", -COLUMN_PITCH, TOP_PLATE_LEVELS[0])
    _bottom_pin(d, "gp", COLUMN_PITCH, TOP_PLATE_LEVELS[0])
    _bottom_pin(d, "outn", 2 * COLUMN_PITCH, BOTTOM_PLATE_LEVELS[0])

    # SWITCHES
    for s in (-1, 1):
        _switch_side(d, s)
    d.box(THICKGATEOX, -7.3, DEVICE_Y - 0.52, 7.3, DEVICE_Y + 1.9)
    # common drain of S1p and S1n
    vcm_edge = -CENTRE_S1 - SD_OFFSET + 0.08
    d.box(METAL1, -vcm_edge, DEVICE_Y, vcm_edge, DEVICE_Y + 1.0)
    d.box(VIA1, -0.095, DEVICE_Y + 0.405, 0.095, DEVICE_Y + 0.595)
    d.box(METAL2, -0.15, DEVICE_Y + 0.35, 0.15, DEVICE_Y + 0.65)
    _top_pin(d, "vcm", 0, DEVICE_Y + 0.35)

    # SUBSTRATE TAP AND VSS STRAP
    edge = _column_x(len(COLUMNS)) + ROW_PITCH / 2
    d.pcell("ptap1", {"w": "60u", "l": "0.6u"}, -30.0, TAP_Y)
    d.box(METAL1, -edge, TAP_Y + 0.1, edge, TAP_Y + 0.5)
    d.label(METAL1_TEXT, METAL1_PIN, "vss", -edge + 0.2, TAP_Y + 0.3, 0.2)

    # GATE LINES: P side up to the top edge, N side up to a Metal3 track across
    gate_top = DEVICE_Y + 1.75
    for name, x, y in GATE_TRACKS:
        _top_pin(d, name, x, gate_top)
        d.box(METAL2, -x - 0.15, gate_top, -x + 0.15, y + 0.1)
        d.stack("Metal2", "Metal3", x, y, 1)
        d.stack("Metal2", "Metal3", -x, y, 1)
        d.box(METAL3, x, y - 0.2, -x, y + 0.2)
    return cell
