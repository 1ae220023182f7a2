# Bias core layout

import os
import pya

OUT = globals().get("out", "build/gds")
PNG = globals().get("png", "")

LIBRARY = pya.Library.library_by_name("SG13_dev")
if LIBRARY is None:
    raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

# Match the contact columns of the kit's single-finger sg13_lv_nmos and pmos
CONTACT_LEFT = (0.07, 0.23)
POLY_START = 0.34


def contact_right(length):
    return (length + 0.45, length + 0.61)


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        dbu = 1000.0
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(pya.Box(
            round(left * dbu / 5) * 5, round(bottom * dbu / 5) * 5,
            round(right * dbu / 5) * 5, round(top * dbu / 5) * 5))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + ".text"]).insert(
            pya.Text(text, round(x * 200) * 5, round(y * 200) * 5))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pcell = LIBRARY.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(LIBRARY, pcell, params)
        return self.variants[key]

    def device(self, name, x, y, rotation=0, **params):
        transform = pya.Trans(rotation, False, round(x * 200) * 5, round(y * 200) * 5)
        self.cell.insert(pya.CellInstArray(self.variant(name, params), transform))

    def shapes(self, cell_index, layer):
        found = []
        iterator = self.layout.cell(cell_index).begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not iterator.at_end():
            found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
            iterator.next()
        return found

    # draw a square cut with its landing pads
    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # pad Metal2 to Metal4 for the minimum area rules
    def pads(self, x, y):
        for layer in ("Metal2", "Metal3", "Metal4"):
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)


def bank_stack():
    """Strips from the bottom up, each (kind, net)."""
    strips = [("dummy", "")]

    # place the IB slaves, five fingers a line, in alternating order
    lines = ["IB_0", "IB_1", "IB_2", "IB_3", "IB_4", "IBE", "ILPF", "I0C", "ITH"]
    for turn in range(5):
        for line in (lines if turn % 2 == 0 else lines[::-1]):
            strips.append(("slave", line))

    # mirror the matched array about the IZ stack
    half = [("master", "")] * 10 + [("slave", line) for line in ("I0_1", "I0_2", "I0_3", "I0_4")] + \
        [("tail", "")] + [("master", "")] * 10
    strips += half
    strips += [("zero", str(k)) for k in range(5)]
    strips += half[::-1]
    strips.append(("dummy", ""))
    return strips


# strips after which a substrate tie row runs across the bank, so that no part of the
# 190 um strips lies over 20 um from a tie (LU.b): after the third turn of the IB slaves,
# below the matched array and on both sides of the IZ stack (the rows below and above the
# whole stack are drawn in draw_bank)
TIE_AFTER = (27, 45, 70, 75)
TIE_WIDTH = 0.3  # the narrowest ptap1 that holds one contact
TIE_GAP = 1.4  # extra pitch for a tie row with 0.9 um to the strips on each side


def draw_bank(layout):
    drawing = Drawing(layout, "bias_mirrors")
    box, via1 = drawing.box, drawing.via1

    pitch, width = 1.0, 0.3
    slave_length, cascode_length = 190.0, 20.0
    strips = bank_stack()
    count = len(strips)
    ys = [k * pitch + TIE_GAP * sum(1 for after in TIE_AFTER if after < k) for k in range(count)]
    bottom, top = 0.0, ys[-1] + width

    # set the columns, in um
    slave_drain = contact_right(slave_length)
    nbank_bus, tail_bus = 192.0, 193.2
    cascode_x = 195.0
    cascode_drain = [cascode_x + value for value in contact_right(cascode_length)]
    line_names = ["I0_1", "I0_2", "I0_3", "I0_4", "IZ", "ITAIL", "IOFS", "IB_0", "IB_1", "IB_2", "IB_3",
                  "IB_4", "IBE", "ILPF", "I0C", "ITH"]
    line_bus = {name: 217.0 + 0.8 * k for k, name in enumerate(line_names)}
    left_tap, right_tap = -2.5, 231.0

    # tie the substrate along both sides
    drawing.device("ptap1", left_tap, bottom - 3.0, w="1u", l=f"{top - bottom + 20.0:.2f}u")
    drawing.device("ptap1", right_tap, bottom - 3.0, w="1u", l=f"{top - bottom + 23.0:.2f}u")

    # put the tail cascodes beside master strips
    master_rows = [k for k, (kind, _) in enumerate(strips) if kind == "master"]
    tail_rows = {row: ("ITAIL" if n < 7 else "IOFS") for n, row in enumerate(master_rows[12:28])}

    cascode_rows = []
    for k, (kind, net) in enumerate(strips):
        y = bottom + ys[k]
        middle = y + width / 2
        drawing.device("nmos", 0.0, y, w="0.3u", l=f"{slave_length:g}u", ng="1")

        # wire the source side
        if kind == "zero" and net in ("2", "4"):
            box("Metal1", CONTACT_LEFT[0], y - pitch, CONTACT_LEFT[1], y + width)
        elif not (kind == "zero" and net in ("1", "3")):
            box("Metal1", left_tap + 0.1, middle - 0.13, CONTACT_LEFT[1], middle + 0.13)

        # wire the drain side
        if kind == "master":
            box("Metal1", slave_drain[0], middle - 0.13, nbank_bus, middle + 0.13)
            via1(nbank_bus, middle)
        elif kind == "tail":
            box("Metal1", slave_drain[0], middle - 0.13, tail_bus, middle + 0.13)
            via1(tail_bus, middle)
        elif kind == "zero" and net in ("1", "3"):
            box("Metal1", slave_drain[0], y - pitch, slave_drain[1], y + width)
        elif kind == "slave" or (kind == "zero" and net == "4"):
            box("Metal1", slave_drain[0], middle - 0.13, cascode_x + CONTACT_LEFT[1], middle + 0.13)
            cascode_rows.append((k, net if kind == "slave" else "IZ"))

        # feed the tail cascodes
        if k in tail_rows:
            box("Metal1", tail_bus, middle - 0.13, cascode_x + CONTACT_LEFT[1], middle + 0.13)
            via1(tail_bus, middle)
            cascode_rows.append((k, tail_rows[k]))

    # draw the cascode strips and land their drains
    for k, line in cascode_rows:
        y = bottom + ys[k]
        middle = y + width / 2
        drawing.device("nmos", cascode_x, y, w="0.3u", l=f"{cascode_length:g}u", ng="1")
        box("Metal1", cascode_drain[0], middle - 0.13, line_bus[line], middle + 0.13)
        via1(line_bus[line], middle)

    # tie each dummy's gate, source and drain to VSS through a rail outside the array
    for k, side in ((0, -1), (count - 1, 1)):
        y = bottom + ys[k]
        edge = y + width if side > 0 else y
        rail = edge + side * 0.65
        box("GatPoly", 10.0, edge, 10.3, rail + side * 0.15)
        box("Cont", 10.07, rail - 0.08, 10.23, rail + 0.08)
        box("Metal1", left_tap + 0.1, rail - 0.15, slave_drain[1], rail + 0.15)
        box("Metal1", slave_drain[0], min(edge, rail), slave_drain[1], max(edge, rail))

    # join the gates of the slaves (NBANK) and of the cascodes (NCASB) with poly spines
    first, last = bottom + ys[1], bottom + ys[count - 2]
    spine = slave_length / 2 + POLY_START
    box("GatPoly", spine - 0.5, first, spine + 0.5, last + width)
    cascode_spine = cascode_x + POLY_START + cascode_length / 2
    low = bottom + ys[min(k for k, _ in cascode_rows)]
    high = bottom + ys[max(k for k, _ in cascode_rows)]
    box("GatPoly", cascode_spine - 0.5, low, cascode_spine + 0.5, high + width)
    for k in range(1, count - 2, 6):
        assert k not in TIE_AFTER, "a spine contact would land on a tie row"
        gap = bottom + ys[k] + width + (pitch - width) / 2
        drawing.poly_contact(spine, gap)
        via1(spine, gap)
        if low < gap < high:
            drawing.poly_contact(cascode_spine, gap)
            via1(cascode_spine, gap)

    # give each inner node of the IZ stack a 2 x 2 um MIM to VSS above the array
    zero = [k for k, (kind, _) in enumerate(strips) if kind == "zero"]
    gap = bottom + ys[zero[0]] + width + (pitch - width) / 2
    links = [(slave_drain[0] + 0.08, 180.0, -1), (CONTACT_LEFT[0] + 0.08, -8.0, -1),
             (slave_drain[0] + 0.08, 180.0, 1), (CONTACT_LEFT[0] + 0.08, -8.0, 1)]
    for node, (link, centre, side) in enumerate(links):
        y = gap + node * pitch
        offset = {0: -2.0, 1: -2.0, 2: 2.0, 3: 2.0}[node]
        drawing.device("via_stack", link, y, b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1)
        drawing.pads(link, y)
        if side < 0:
            box("Metal5", link, y - 0.65, centre, y + 0.2)
        else:
            box("Metal5", link, y - 0.2, centre, y + 0.65)
        drawing.device("cmim", centre - 1.0, y + offset - 1.0, w="2u", l="2u")
    ground = gap + 2.0
    drawing.device("via_stack", left_tap + 0.5, ground, b_layer="Metal1", t_layer="TopMetal1", vn_columns=1,
                   vn_rows=1, vt1_columns=1, vt1_rows=1)
    drawing.pads(left_tap + 0.5, ground)
    box("TopMetal1", -9.0, ground - 0.82, 181.0, ground + 0.82)
    box("TopMetal1", -9.0, gap - 2.04, -7.0, gap + 6.04)
    box("TopMetal1", 179.0, gap - 3.04, 181.0, gap + 5.04)

    # run the buses
    drawing.vwire("Metal2", nbank_bus, bottom, top + 2.2, 0.4)
    drawing.vwire("Metal2", tail_bus, bottom, top, 0.4)
    drawing.vwire("Metal2", spine, first, top + 2.2, 0.4)
    drawing.hwire("Metal2", spine - 0.2, nbank_bus + 0.2, top + 2.0, 0.4)

    # draw the master branch above the array
    branch = top + 5.0
    cascode_bias_x = 100.0
    drawing.device("nmos", cascode_bias_x, branch, w="5u", l="80u", ng="1")
    source = cascode_bias_x + CONTACT_LEFT[0], cascode_bias_x + CONTACT_LEFT[1]
    drain = [cascode_bias_x + value for value in contact_right(80.0)]
    box("Metal1", spine - 0.16, branch + 2.37, source[1], branch + 2.63)
    via1(spine, branch + 2.5)
    drawing.vwire("Metal2", spine, top + 2.0, branch + 2.7, 0.4)
    box("GatPoly", 139.85, branch + 5.0, 140.15, branch + 5.7)
    drawing.poly_contact(140.0, branch + 5.55)
    box("Metal1", 140.0, branch + 5.42, drain[1], branch + 5.68)
    box("Metal1", drain[0], branch + 5.0, drain[1], branch + 5.68)
    box("Metal1", drain[0], branch + 2.37, cascode_spine, branch + 2.63)
    via1(cascode_spine, branch + 2.5)
    drawing.vwire("Metal2", cascode_spine, low, branch + 10.2, 0.4)

    # add the power-down switch on NCASB
    switch_x = 214.0
    drawing.device("nmos", switch_x, branch, w="0.15u", l="0.13u", ng="1")
    switch_drain = switch_x + 0.64, switch_x + 0.80
    box("Metal1", cascode_spine, branch - 0.05, switch_x + CONTACT_LEFT[1], branch + 0.2)
    via1(cascode_spine, branch + 0.075)
    box("Metal1", switch_drain[0], branch - 0.05, right_tap + 0.5, branch + 0.2)
    box("GatPoly", switch_x + 0.37, branch + 0.3, switch_x + 0.5, branch + 0.6)
    drawing.poly_contact(switch_x + 0.435, branch + 0.75)
    via1(switch_x + 0.435, branch + 0.75)

    # copy the reference diode in its own well with a tie
    copy_x, copy_y = 20.0, branch + 12.0
    params = dict(w="40u", l="5u", ng="5")
    variant = drawing.variant("pmos", params)
    drawing.device("pmos", copy_x, copy_y, **params)
    height = max(b.top for b in drawing.shapes(variant, "Activ"))
    right = max(b.right for b in drawing.shapes(variant, "Activ"))
    columns = sorted({(round(b.left, 3), round(b.right, 3)) for b in drawing.shapes(variant, "Metal1")})
    polys = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3)) for b in drawing.shapes(variant, "GatPoly")})
    bar = copy_y + height + 0.95
    for j, (left, edge) in enumerate(columns):
        if j % 2 == 0:
            box("Metal1", copy_x + left, copy_y + 0.1, copy_x + edge, bar + 0.15)
        else:
            box("Metal1", copy_x + left, copy_y - 1.3, copy_x + edge, copy_y + height - 0.1)
    box("Metal1", copy_x - 2.9, bar - 0.15, copy_x + right + 3.9, bar + 0.15)
    box("Metal1", copy_x + right + 3.1, copy_y + height - 0.5, copy_x + right + 3.9, bar + 0.15)
    drawing.device("ntap1", copy_x - 3.0, copy_y, w="1u", l=f"{height:g}u")
    drawing.device("ntap1", copy_x + right + 3.0, copy_y, w="1u", l=f"{height:g}u")
    box("NWell", copy_x - 3.3, copy_y - 0.31, copy_x + right + 4.3, copy_y + height + 0.31)
    box("Metal1", copy_x - 2.9, copy_y + height - 0.5, copy_x - 2.1, bar + 0.15)
    box("Metal1", copy_x + columns[1][0], copy_y - 1.3, cascode_spine + 0.16, copy_y - 1.0)
    via1(cascode_spine, copy_y - 1.15)
    drawing.vwire("Metal2", cascode_spine, branch, copy_y - 0.95, 0.4)
    for left, edge, lowest in polys:
        box("GatPoly", copy_x + left, copy_y - 0.6, copy_x + edge, copy_y + lowest + 0.05)
    box("GatPoly", copy_x - 0.65, copy_y - 0.6, copy_x + polys[-1][1], copy_y - 0.3)
    drawing.poly_contact(copy_x - 0.5, copy_y - 0.45)
    gate_x, gate_y = copy_x - 0.5, copy_y - 0.45

    # run tie rows across the bank between the side ties, below it, inside it and above it
    # (the top row also ties the cascode bias device), with the Activ broken under each
    # poly spine and the Metal1 unbroken over it
    clearance = (pitch - width + TIE_GAP - TIE_WIDTH) / 2
    rows = [bottom - 1.6] + [bottom + ys[k] + width + clearance for k in TIE_AFTER] + [top + 1.4]
    spines = [(spine, first, last + width), (cascode_spine, low, high + width)]
    for row in rows:
        cuts = sorted(x for x, start, end in spines if start < row < end)
        edges = [left_tap + 1.0] + [v for x in cuts for v in (x - 0.8, x + 0.8)] + [right_tap]
        for x1, x2 in zip(edges[::2], edges[1::2]):
            drawing.device("ptap1", x1, row, w=f"{x2 - x1:.2f}u", l=f"{TIE_WIDTH:g}u")
        box("Metal1", left_tap + 0.5, row + 0.02, right_tap + 0.5, row + TIE_WIDTH - 0.02)

    # label the ports at the top edge
    edge = copy_y + 12.0
    via1(gate_x, gate_y)
    drawing.vwire("Metal2", gate_x, gate_y, edge, 0.4)
    drawing.label("Metal2", gate_x, edge - 0.3, "PBIAS")
    via1(copy_x - 2.5, bar)
    drawing.vwire("Metal2", copy_x - 2.5, bar, edge, 0.4)
    drawing.label("Metal2", copy_x - 2.5, edge - 0.3, "VDD")
    drawing.vwire("Metal2", switch_x + 0.435, branch + 0.75, edge, 0.4)
    drawing.label("Metal2", switch_x + 0.435, edge - 0.3, "ENB_A")
    for name, x in line_bus.items():
        drawing.vwire("Metal2", x, bottom, edge, 0.3)
        drawing.label("Metal2", x, edge - 0.3, name)
    drawing.label("Metal1", left_tap + 0.5, bottom - 2.0, "VSS")

    # join both ties under the array
    drawing.hwire("Metal2", left_tap + 0.5, right_tap + 0.5, bottom - 2.0, 0.5)
    via1(left_tap + 0.5, bottom - 2.0)
    via1(right_tap + 0.5, bottom - 2.0)
    return drawing.cell

REFERENCE_TIE_X = -6.0  # left edge of the substrate tie along the reference's nMOS part


class Column:
    """Devices stacked upwards, each terminal taken by Metal3 to its net's Metal2 track."""

    def __init__(self, drawing, nets, track_x):
        self.drawing = drawing
        self.track = {net: track_x + 0.8 * k for k, net in enumerate(nets)}
        self.y = 0.0
        self.low = 0.0

    def access(self, x, y, net):
        drawing = self.drawing
        drawing.via1(x, y)
        drawing.via2(x, y)
        drawing.hwire("Metal3", x, self.track[net], y, 0.3)
        drawing.via2(self.track[net], y)

    def mos(self, kind, width, length, fingers, source, drain, gate, body=None):
        drawing, box = self.drawing, self.drawing.box
        params = dict(w=f"{width * fingers:g}u", l=f"{length:g}u", ng=str(fingers))
        variant = drawing.variant(kind, params)
        active = drawing.shapes(variant, "Activ")
        top = max(b.top for b in active)
        right = max(b.right for b in active)
        y = self.y + 1.6
        drawing.device(kind, 0.0, y, **params)
        columns = sorted({(round(b.left, 3), round(b.right, 3)) for b in drawing.shapes(variant, "Metal1")})
        polys = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3)) for b in drawing.shapes(variant, "GatPoly")})

        # bar the sources above, the drains below and the gates under the drains
        for j, (left, edge) in enumerate(columns):
            if j % 2 == 0:
                box("Metal1", left, y + 0.1, edge, y + top + 1.1)
            else:
                box("Metal1", left, y - 1.3, edge, y + top - 0.1)
        box("Metal1", columns[0][0], y + top + 0.8, right + 1.2, y + top + 1.1)
        box("Metal1", columns[1][0], y - 1.3, right + 1.2, y - 1.0)
        for left, edge, bottom in polys:
            box("GatPoly", left, y - 0.6, edge, y + bottom + 0.05)
        box("GatPoly", -0.65, y - 0.6, polys[-1][1], y - 0.3)
        drawing.poly_contact(-0.5, y - 0.45)
        self.access(-0.5, y - 0.45, gate)
        self.access(right + 1.0, y + top + 0.95, source)
        self.access(right + 1.0, y - 1.15, drain)

        # add the well and its ties
        if kind == "pmos":
            height = max(top, 1.0)
            drawing.device("ntap1", -3.0, y, w="1u", l=f"{height:g}u")
            self.access(-2.5, y + height / 2, body)
            far = right + 1.5
            if right > 15.0:
                drawing.device("ntap1", right + 3.0, y, w="1u", l=f"{height:g}u")
                self.access(right + 3.5, y + height / 2, body)
                far = right + 4.3
            box("NWell", -3.3, y - 1.6, far, y + max(top, height) + 1.4)
            self.y = y + max(top, height) + 3.6
        else:
            self.y = y + top + 1.8
        return right

    def tie(self, length):
        """A substrate tie row from the left side tie across a device of this length (LU.b)."""
        row = self.y + 0.4
        start = REFERENCE_TIE_X + 1.0  # the side tie's right edge
        self.drawing.device("ptap1", start, row, w=f"{length + 0.6 - start:.2f}u", l=f"{TIE_WIDTH:g}u")
        self.drawing.box("Metal1", start - 0.5, row + 0.02, length + 0.6, row + TIE_WIDTH - 0.02)
        self.y = row + 0.9


def draw_reference(layout):
    drawing = Drawing(layout, "ptat_ref")
    box = drawing.box
    nets = ["VDD", "VSS", "EN_A", "ENB_A", "OK_A", "PBIAS", "RTOP", "D2", "NCAS", "NBIAS", "N3", "SENSE",
            "INJ", "OKB"]
    column = Column(drawing, nets, 166.0)
    mos = column.mos

    # stack the nMOS mirror, M3 and M4 interleaved, with their cascodes, a tie row on each
    # side of every long device, so that no part of them lies over 20 um from a tie (LU.b)
    column.tie(160.0)
    for name in ("M4", "M3", "M3", "M4"):
        mos("nmos", 5.0, 160.0, 1, "VSS", "NBIAS" if name == "M4" else "N3", "NBIAS")
        column.tie(160.0)
    mos("nmos", 5.0, 80.0, 1, "NBIAS", "NCAS", "NCAS")
    column.tie(80.0)
    mos("nmos", 5.0, 80.0, 1, "N3", "PBIAS", "NCAS")
    column.tie(80.0)
    mos("nmos", 0.5, 80.0, 1, "VSS", "SENSE", "NBIAS")
    column.tie(80.0)
    mos("nmos", 0.15, 0.13, 1, "VSS", "NCAS", "ENB_A")
    mos("nmos", 0.15, 0.13, 1, "VSS", "SENSE", "ENB_A")
    mos("nmos", 0.5, 2.0, 1, "VSS", "OKB", "SENSE")
    mos("nmos", 0.5, 2.0, 1, "VSS", "OK_A", "OKB")
    nmos_top = column.y

    # stack the pMOS pair, diode first
    column.y += 1.0
    mos("pmos", 8.0, 5.0, 5, "VDD", "PBIAS", "PBIAS", "VDD")
    for _ in range(4):
        mos("pmos", 8.0, 5.0, 5, "RTOP", "D2", "PBIAS", "RTOP")
    mos("pmos", 2.0, 16.0, 1, "D2", "NCAS", "NCAS", "D2")
    mos("pmos", 0.15, 2.0, 1, "VDD", "PBIAS", "EN_A", "VDD")
    mos("pmos", 4.0, 2.0, 1, "VDD", "SENSE", "PBIAS", "VDD")
    mos("pmos", 0.15, 0.13, 1, "VDD", "INJ", "ENB_A", "VDD")
    mos("pmos", 0.5, 10.0, 1, "INJ", "NCAS", "OK_A", "VDD")
    mos("pmos", 0.5, 2.0, 1, "VDD", "OKB", "SENSE", "VDD")
    mos("pmos", 0.5, 2.0, 1, "VDD", "OK_A", "OKB", "VDD")

    # place the resistor of the pair
    y = column.y + 2.0
    drawing.device("rppd", 0.0, y, w="0.5u", l="105u", b="19")
    box("Metal1", 0.09, y - 2.0, 0.41, y - 0.2)
    column.access(0.25, y - 2.0, "VDD")
    column.access(13.17, y - 0.38, "RTOP")
    y += 110.0

    # place the running-detector capacitor, top plate on SENSE
    drawing.device("cmim", 20.0, y, w="10u", l="10u")
    box("Metal5", 17.0, y + 1.5, 19.5, y + 2.5)
    drawing.device("via_stack", 17.5, y + 2.0, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.hwire("Metal3", 17.5, column.track["VSS"], y + 2.0, 0.6)
    drawing.via2(column.track["VSS"], y + 2.0)
    box("TopMetal1", 29.9, y + 7.1, 35.0, y + 8.9)
    drawing.pads(34.0, y + 8.0)
    drawing.device("via_stack", 34.0, y + 8.0, b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                   vt1_columns=1, vt1_rows=1)
    drawing.hwire("Metal3", 34.0, column.track["SENSE"], y + 8.0, 0.3)
    drawing.via2(column.track["SENSE"], y + 8.0)
    top = y + 12.0

    # tie the substrate down the left side, joined to the VSS track below
    drawing.device("ptap1", REFERENCE_TIE_X, -2.0, w="1u", l=f"{nmos_top + 2.0:.2f}u")
    drawing.via1(REFERENCE_TIE_X + 0.5, -1.5)
    drawing.hwire("Metal2", REFERENCE_TIE_X + 0.5, column.track["VSS"], -1.5, 0.4)

    # run the tracks and label the ports
    for net, x in column.track.items():
        drawing.vwire("Metal2", x, -1.7 if net == "VSS" else -0.9, top, 0.3)
    for net in ("VDD", "VSS", "EN_A", "ENB_A", "OK_A", "PBIAS"):
        drawing.label("Metal2", column.track[net], top - 0.3, net)
    return drawing.cell


def picture(layout, cells, path):
    """Both cells side by side, drawn with the kit's layer colours."""
    preview = layout.create_cell("bias_core_preview")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        preview.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    scratch = os.path.join(OUT, "bias_core_preview.gds")
    layout.write(scratch)
    view = pya.LayoutView()
    view.load_layout(scratch, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.select_cell(preview.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 700)
    print(f"wrote {path}")


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    cells = []
    for draw in (draw_reference, draw_bank):
        cell = draw(layout)
        cells.append(cell)
        print(f"drawing {cell.name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
        options = pya.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(OUT, cell.name + ".gds"), options)
    if PNG:
        picture(layout, cells, PNG)


main()
