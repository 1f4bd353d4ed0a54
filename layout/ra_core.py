import os

import pya

LIBRARY = "SG13_dev"
OUTPUT = "build/gds/ra_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

PORTS = ["inp", "inn", "resp", "resn", "vcmt", "clk", "amp_en", "res_rst", "bias_en", "bias_hold",
         "lost_clear", "clock_lost", "vdd", "vss"]

GAP = 0.4           # between the active areas of neighbouring devices
TAP_GAP = 1.0
PITCH = 0.41        # Metal3 tracks, 0.2 wide
ROW_MARGIN = 0.5
# Nets that keep wider spaces to their neighbours: the amplifier and V_B for their coupling, the
# mirror gate, which the follower gate and start-up sense would drag as they swing across the supply,
# and the clock-loss nets that switch on every clock for their energy.
SPACED = {"outp", "outn", "resp", "resn", "src", "inp", "inn", "vb", "vbp", "pg", "stv", "stc",
          "clk", "loss.c1", "loss.hs", "loss.ls"}


# DEVICES OF THE ROWS
# nmos/pmos: name, w, l, ng, first strip net, gate net, second strip net.
# With two fingers the strips are first, second, first.
def nmos(name, w, l, a, g, b, ng=1):
    return ("nmos", name, w, l, ng, a, g, b)


def pmos(name, w, l, a, g, b, ng=1):
    return ("pmos", name, w, l, ng, a, g, b)


def tap():
    return ("tap",)


def space(width):
    return ("space", width)


def mim(name, size, top_net, bottom_net):
    return ("cmim", name, size, top_net, bottom_net)


def inverter(name, a, y, wn=0.3, wp=0.6):
    return [(nmos(name + ".n", wn, 0.13, "vss", a, y), pmos(name + ".p", wp, 0.3, "vdd", a, y))]


def nor(name, a, b, y):
    mid = name + ".mid"
    return [(nmos(name + ".na", 0.3, 0.13, "vss", a, y), pmos(name + ".pa", 1, 0.3, "vdd", a, mid)),
            (nmos(name + ".nb", 0.3, 0.13, "vss", b, y), pmos(name + ".pb", 1, 0.3, mid, b, y))]


def nand(name, a, b, y):
    mid = name + ".mid"
    return [(nmos(name + ".na", 0.6, 0.13, mid, a, y), pmos(name + ".pa", 0.6, 0.3, "vdd", a, y)),
            (nmos(name + ".nb", 0.6, 0.13, "vss", b, mid), pmos(name + ".pb", 0.6, 0.3, "vdd", b, y))]


def activ_width(device):
    kind, _, w, l, ng = device[:5]
    cell = pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    return cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"])).width()


def logic_rows(columns):
    # NMOS and PMOS of a gate share a column
    lower, upper = [], []
    for n, p in columns:
        if n == "tap":
            lower += [tap()]
            upper += [tap()]
            continue
        width = max(activ_width(device) for device in (n, p) if device)
        for row, device in ((lower, n), (upper, p)):
            if device:
                row += [device, space(width - activ_width(device))]
            else:
                row += [space(width + GAP)]
    return lower, upper


def gating_columns():
    return [
        ("tap", "tap"),
        *inverter("ai", "amp_en", "amp_n"), *nor("ag", "amp_n", "lost", "amp_on"), *inverter("ab", "amp_on", "amp_on_b"),
        *inverter("ri", "res_rst", "rst_n"), *inverter("rb", "rst_n", "clamp"),
        *inverter("hi", "bias_hold", "hold_n"), *nor("hg", "hold_n", "lost", "hold_on"),
        *inverter("hb", "hold_on", "hold_on_b"),
        ("tap", "tap"),
        *inverter("bi", "bias_en", "ben_n"), *nor("bg", "ben_n", "lost_late", "bias_on"),
        *inverter("bb", "bias_on", "bias_on_b"),
        *inverter("dl2", "lost_b", "lost_late"), *inverter("dl1", "lost", "lost_b"),
        *inverter("lb", "lost_n", "lost"), *inverter("lo", "lost_n", "clock_lost"),
        *nor("lr", "lost_clear", "lost_n", "held"), *nor("ls", "dead", "held", "lost_n"),
        ("tap", "tap"),
    ]


def clock_loss_columns():
    return [
        ("tap", "tap"),
        *nand("dead", "loss.thb", "loss.tlb", "dead"),
        *inverter("loss.li", "loss.tl", "loss.tlb"),
        (None, pmos("loss.lk", 0.15, 1, "vdd", "loss.tlb", "loss.tl")),
        (nmos("loss.lr", 0.3, 0.13, "vss", "clk", "loss.tl"), pmos("loss.ls", 0.15, 0.13, "loss.ls", "clk", "loss.tl")),
        *inverter("loss.i1", "clk", "loss.c1", 0.15, 0.3),
        (nmos("loss.hr", 0.3, 0.13, "vss", "loss.c1", "loss.th"), pmos("loss.hs", 0.15, 0.13, "loss.hs", "loss.c1", "loss.th")),
        (None, pmos("loss.hk", 0.15, 1, "vdd", "loss.thb", "loss.th")),
        *inverter("loss.hi", "loss.th", "loss.thb"),
        ("tap", "tap"),
    ]


def tail_rows():
    # A checkerboard of 4 x 13 places holds 26 tail and 26 V_B diode units. Five diode places, spread over
    # the array, become tail units and one a dummy, for 31:20.
    extra_tail = {(0, 1), (1, 10), (2, 5), (3, 2), (3, 8)}
    rows = []
    for r in range(4):
        units = []
        for c in range(13):
            if (r, c) == (3, 12):
                units.append(nmos(f"dummy.t{r}{c}", 0.6, 4, "vss", "vss", "vss"))
            elif (r + c) % 2 == 0 or (r, c) in extra_tail:
                units.append(nmos(f"tail.{r}{c}", 0.6, 4, "vss", "vb", "tsw"))
            else:
                units.append(nmos(f"vbdiode.{r}{c}", 0.6, 4, "vss", "vbp", "vbp"))
        rows.append([tap()] + units[:6] + [tap()] + units[6:] + [tap()])
    return rows


def rows():
    gating_n, gating_p = logic_rows(gating_columns())
    loss_n, loss_p = logic_rows(clock_loss_columns())
    amp_dummy = nmos("dummy.in", 4, 2, "vss", "vss", "vss", ng=2)
    load_dummy = pmos("dummy.load", 3, 1.5, "vdd", "vdd", "vdd", ng=2)
    mirror_dummy = pmos("dummy.mirror", 1.4, 2.8, "vdd", "vdd", "vdd")
    core_dummy = nmos("dummy.core", 16, 1, "vss", "vss", "vss")
    mn2 = [nmos(f"mn2{k}", 16, 1, "ns", "nb", "n2") for k in "abcdefgh"]
    # Rows from the bottom. The logic sits next to the amplifier, whose switch nets toggle every conversion.
    return [
        # bias mirrors, start-up and hold switch
        [tap(), mirror_dummy,
         pmos("mp3a", 1.4, 2.8, "vdd", "pg", "vbp"), pmos("mp1", 1.4, 2.8, "vdd", "pg", "nb"),
         pmos("cs", 1.4, 2.8, "vdd", "pg", "stc"), pmos("mp2", 1.4, 2.8, "vdd", "pg", "pg"),
         pmos("mp3b", 1.4, 2.8, "vdd", "pg", "vbp"), mirror_dummy, tap(),
         pmos("off", 0.3, 0.13, "vdd", "bias_on", "pg"), pmos("coff", 0.3, 0.13, "vdd", "bias_on", "stc"),
         pmos("kick", 1, 0.5, "vdd", "stc", "nb"), pmos("hp", 1, 0.13, "vbp", "hold_on_b", "vb"),
         tap(), pmos("vw", 0.7, 5.6, "vdd", "pg", "stv"), tap()],
        # bias resistor and switches
        [tap(), ("rppd", "res", ["ns", "vss"]),
         nmos("mn2en", 1, 0.13, "n2", "bias_on", "pg"), nmos("voff", 0.3, 0.13, "vss", "bias_on_b", "stv"),
         nmos("fast", 1, 0.13, "vbp", "stv", "vdd"), nmos("hn", 1, 0.13, "vbp", "hold_on", "vb"),
         nmos("vs", 2.4, 4, "vss", "vbp", "stv", ng=4), tap(),
         nmos("cw", 0.15, 30, "vss", "bias_on", "stc"), tap()],
        # constant-gm pair, 1:8 common centroid
        [tap(), core_dummy] + mn2[:4] + [nmos("mn1", 16, 1, "vss", "nb", "nb")] + mn2[4:] + [core_dummy, tap()],
        # bias hold capacitor
        [mim("cb", 36.5, "vb", "vss")],
        # tail and V_B diode
        *tail_rows(),
        # input pair, ABBA
        [tap(), amp_dummy,
         nmos("inp1", 4, 2, "src", "inp", "outn", ng=2), nmos("inn1", 4, 2, "src", "inn", "outp", ng=2),
         nmos("inn2", 4, 2, "src", "inn", "outp", ng=2), nmos("inp2", 4, 2, "src", "inp", "outn", ng=2),
         amp_dummy, tap()],
        # tail switch, output switches, clamps and C_RES
        [tap(),
         nmos("shsrc", 0.5, 0.5, "outp", "clamp", "src"), nmos("tsw", 1, 0.13, "tsw", "amp_on", "src"),
         nmos("shout", 0.5, 0.5, "outn", "clamp", "outp"), nmos("sop_n", 4, 0.13, "outp", "amp_on", "resp"),
         nmos("clrp", 0.5, 0.5, "vcmt", "clamp", "resp"), nmos("short", 0.5, 0.5, "resp", "clamp", "resn"),
         nmos("clrn", 0.5, 0.5, "vcmt", "clamp", "resn"), nmos("son_n", 4, 0.13, "outn", "amp_on", "resn"),
         nmos("park", 0.5, 0.5, "vcmt", "lost", "outp"),
         tap(),
         mim("cres", 5.77, "resp", "resn")],
        # loads, diodes and cross pair on a common centroid
        [tap(), pmos("head", 2, 0.5, "vdd", "amp_on_b", "top"), load_dummy,
         pmos("diop", 3, 1.5, "top", "outp", "outp", ng=2), pmos("cron", 3.55, 1.5, "top", "outp", "outn", ng=2),
         pmos("crop", 3.55, 1.5, "top", "outn", "outp", ng=2), pmos("dion", 3, 1.5, "top", "outn", "outn", ng=2),
         load_dummy,
         pmos("sop_p", 8, 0.13, "outp", "amp_on_b", "resp", ng=4), pmos("son_p", 8, 0.13, "outn", "amp_on_b", "resn", ng=4),
         tap()],
        # trip latch and the gating of the amplifier and bias controls
        gating_n,
        gating_p,
        # clock-loss detector
        loss_n,
        loss_p,
        # clock-loss timers and their capacitors
        # The timer node carries the weak current each clock, so its drain faces the detector.
        [mim("hc", 8.5, "loss.th", "vss"), tap(), pmos("loss.hw", 0.15, 80, "loss.hs", "vss", "vdd"), tap()],
        [mim("lc", 8.5, "loss.tl", "vss"), tap(), pmos("loss.lw", 0.15, 80, "loss.ls", "vss", "vdd"), tap()],
    ]


# DRAWING
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ra_core")
layer_index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return f"{value:g}u"


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def shapes_of(cell, layer):
    boxes = set()
    for shape in cell.each_shape(layout.layer(*LAYERS[layer])):
        boxes.add(shape.dbbox())
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def pcell(kind, params):
    return layout.create_cell(kind, LIBRARY, params)


class Row:
    """Devices at local coordinates, terminals as stubs to the channels above and below."""

    def __init__(self):
        self.instances = []
        self.shapes = []
        self.stubs = []          # net, x, y, side, layer
        self.wells = []
        self.well_tabs = []
        self.keepouts = []       # plates that other nets' trunks must not pass under
        self.implants = [[]]     # pSD groups, split at each tap

    def draw(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def extent(self):
        total = pya.DBox()
        for cell, place in self.instances:
            total += cell.dbbox().moved(place)
        for _, shape in self.shapes:
            total += shape
        return total


def strip_via(row, x, y):
    row.draw("Metal1", x - 0.105, y - 0.27, x + 0.105, y + 0.17)
    row.draw("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def add_mos(row, x, device):
    kind, name, w, l, ng, first, gate, second = device
    cell = pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    activ = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    x = grid(x - activ.left)
    row.instances.append((cell, pya.DVector(x, 0)))

    strips = []
    for strip in shapes_of(cell, "Metal1"):
        if not strips or abs(strip.center().x - strips[-1]) > 0.01:
            strips.append(strip.center().x)
    for count, strip_x in enumerate(strips):
        net = first if count % 2 == 0 else second
        strip_via(row, x + strip_x, 0.15)
        row.stubs.append((net, x + strip_x, 0.15, "down", "Metal2"))

    # gate contact above the active area, fingers joined in poly
    fingers = [f for f in shapes_of(cell, "GatPoly")]
    top_of_activ = activ.top
    contact_y = top_of_activ + 0.40
    for finger in fingers:
        row.draw("GatPoly", x + finger.left, top_of_activ, x + finger.right, contact_y + 0.15)
    row.draw("GatPoly", x + fingers[0].left, contact_y - 0.15, x + fingers[-1].right, contact_y + 0.15)
    contact_x = x + fingers[0].center().x
    row.draw("GatPoly", contact_x - 0.15, contact_y - 0.15, contact_x + 0.15, contact_y + 0.15)
    row.draw("Cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
    row.draw("Metal1", contact_x - 0.155, contact_y - 0.155, contact_x + 0.155, contact_y + 0.155)
    if gate == second and ng == 1:
        # diode: gate to drain in Metal1, so no gate track
        drain_x = x + strips[1]
        row.draw("Metal1", drain_x - 0.08, 0, drain_x + 0.08, contact_y + 0.08)
        row.draw("Metal1", contact_x, contact_y - 0.08, drain_x, contact_y + 0.08)
    else:
        row.draw("Via1", contact_x - 0.095, contact_y - 0.095, contact_x + 0.095, contact_y + 0.095)
        row.stubs.append((gate, contact_x, contact_y, "up", "Metal2"))

    if kind == "pmos":
        row.wells.append(cell.dbbox_per_layer(layout.layer(*LAYERS["NWell"])).moved(x, 0))
        row.implants[-1].append(cell.dbbox_per_layer(layout.layer(*LAYERS["pSD"])).moved(x, 0))
        # A long device gets ties below it, because P+ must lie within 20 um of one (LU.a).
        for tie_x in range(20, int(l) - 10, 30):
            add_tap(row, x + tie_x, True, -2.0)
    return x + activ.right


def add_tap(row, x, well, y=0.0):
    x = grid(x)
    if well:
        cell = pcell("ntap1", {"w": "1u", "l": "1u"})
        net, centre = "vdd", 0.5
        if y == 0.0:
            row.wells.append(pya.DBox(x - 0.24, y - 0.24, x + 1.24, y + 1.24))
        else:
            row.well_tabs.append(pya.DBox(x - 0.24, y - 0.24, x + 1.24, 0.0))
    else:
        cell = pcell("ptap1", {"w": "1u", "l": "1u"})
        net, centre = "vss", 0.5
    row.instances.append((cell, pya.DVector(x, y)))
    row.draw("Via1", x + centre - 0.095, y + centre - 0.095, x + centre + 0.095, y + centre + 0.095)
    row.stubs.append((net, x + centre, y + centre, "down", "Metal2"))
    if y == 0.0:
        row.implants.append([])
    return x + 2 * centre


def add_mim(row, x, device):
    _, name, size, top_net, bottom_net = device
    cell = pcell("cmim", {"w": um(size), "l": um(size)})
    x = grid(x + 0.6)
    row.instances.append((cell, pya.DVector(x, 0)))
    if bottom_net != "vss":
        row.keepouts.append(pya.DBox(x - 0.6, -2.5, x + size + 0.6, size + 0.6))

    # bottom plate: Metal5 down to Metal4
    bottom_x = x + 0.4
    row.draw("Via4", bottom_x - 0.095, -0.4 - 0.095, bottom_x + 0.095, -0.4 + 0.095)
    row.stubs.append((bottom_net, bottom_x, -0.4, "down", "Metal4"))

    # top plate: TopMetal1 past the plate edge, then TopVia1 and Via4 on a Metal5 island
    plate = cell.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    top_x = grid(x + plate.right - 0.82)
    via_y = -1.7
    row.draw("TopMetal1", top_x - 0.82, via_y - 0.63, top_x + 0.82, 1.0)
    row.draw("TopVia1", top_x - 0.21, via_y - 0.21, top_x + 0.21, via_y + 0.21)
    row.draw("Metal5", top_x - 0.31, via_y - 0.31, top_x + 0.31, via_y + 0.31)
    row.draw("Via4", top_x - 0.095, via_y - 0.095, top_x + 0.095, via_y + 0.095)
    row.stubs.append((top_net, top_x, via_y, "down", "Metal4"))
    return x + size + 0.6


def add_resistor(row, x, nets):
    # four equal rppd segments in series, joined at alternate ends
    length = 19.55
    cell = pcell("rppd", {"w": "0.5u", "l": f"{length}u"})
    pitch = 1.5
    x = grid(x + 0.2)
    for k in range(4):
        row.instances.append((cell, pya.DVector(x + k * pitch, 0)))
    for k in range(3):
        y0, y1 = (length + 0.13, length + 0.43) if k % 2 == 0 else (-0.43, -0.13)
        row.draw("Metal1", x + k * pitch + 0.02, y0, x + (k + 1) * pitch + 0.48, y1)
    for k, net in ((0, nets[0]), (3, nets[1])):
        via_x = x + k * pitch + 0.25
        row.draw("Via1", via_x - 0.095, -0.28 - 0.095, via_x + 0.095, -0.28 + 0.095)
        row.stubs.append((net, via_x, -0.28, "down", "Metal2"))
    return x + 3 * pitch + 0.7


def build_row(devices):
    row = Row()
    well = any(device[0] == "pmos" for device in devices)
    x = 0.0
    previous = None
    for device in devices:
        kind = device[0]
        if kind == "space":
            x += device[1]
            continue
        if previous is not None:
            x += TAP_GAP if "tap" in (kind, previous) or kind in ("cmim", "rppd") or previous in ("cmim", "rppd") else GAP
        if kind in ("nmos", "pmos"):
            x = add_mos(row, x, device)
        elif kind == "tap":
            x = add_tap(row, x, well)
        elif kind == "cmim":
            x = add_mim(row, x, device)
        elif kind == "rppd":
            x = add_resistor(row, x, device[2])
        previous = kind
    row.width = grid(x)
    return row


def spread(nets, start, pitch):
    places = {}
    position = start
    for k, net in enumerate(nets):
        if k and (net in SPACED or nets[k - 1] in SPACED):
            position += 2 * pitch
        places[net] = position
        position += pitch
    return places, position


# ROWS, STACKED FROM THE BOTTOM WITH THEIR CHANNELS
built = [build_row(devices) for devices in rows()]

tracks = []       # net, y, stub x positions
occupied = []     # Metal4 in use, as x, bottom, top, net
keepouts = []
cursor = 0.0
for row in built:
    extent = row.extent()
    # spaced nets take the tracks next to the row, which keeps their stubs and trunks short
    down_nets = sorted(dict.fromkeys(s[0] for s in row.stubs if s[3] == "down"), key=lambda net: net in SPACED)
    up_nets = sorted(dict.fromkeys(s[0] for s in row.stubs if s[3] == "up"), key=lambda net: net not in SPACED)

    down_y, cursor = spread(down_nets, cursor, PITCH)
    cursor += ROW_MARGIN
    offset = grid(cursor - extent.bottom)
    cursor = offset + extent.top + ROW_MARGIN
    up_y, cursor = spread(up_nets, cursor, PITCH)
    cursor += 2 * PITCH

    for cell, place in row.instances:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(place + pya.DVector(0, offset))))
    for layer, shape in row.shapes:
        top.shapes(layer_index[layer]).insert(shape.moved(0, offset))
    if row.wells:
        well = pya.DBox()
        for part in row.wells:
            well += part
        top.shapes(layer_index["NWell"]).insert(well.moved(0, offset))
        # A well over 3 um across would grow a buried layer, so the ties below hang on tabs.
        for tab in row.well_tabs:
            top.shapes(layer_index["NWell"]).insert(tab.moved(0, offset))
        for group in row.implants:
            implant = pya.DBox()
            for part in group:
                implant += part
            if not implant.empty():
                top.shapes(layer_index["pSD"]).insert(implant.moved(0, offset))

    keepouts += [keepout.moved(0, offset) for keepout in row.keepouts]
    for side, positions in (("down", down_y), ("up", up_y)):
        for net, track_y in positions.items():
            stubs = [(x, y + offset, layer) for n, x, y, s, layer in row.stubs if n == net and s == side]
            for x, y, layer in stubs:
                via = "Via2" if layer == "Metal2" else "Via3"
                box(layer, x - 0.1, min(y, track_y) - 0.145, x + 0.1, max(y, track_y) + 0.145)
                if layer == "Metal4":
                    occupied.append((x, min(y, track_y) - 0.145, max(y, track_y) + 0.145, net))
                square(via, x, track_y, 0.095)
            tracks.append((net, track_y, [s[0] for s in stubs]))

# TRUNKS ON METAL4
# A net on more than one track gets a vertical trunk in the free Metal4 column nearest the middle of
# its stubs, searched outwards in 0.5 um steps. Spaced nets choose first and keep 6 um to others.
def column_free(x, bottom, top_end, net):
    for other_x, other_bottom, other_top, other in occupied:
        clearance = 6.0 if SPACED & {net, other} else 0.5
        if abs(x - other_x) < clearance and bottom < other_top + 0.3 and top_end > other_bottom - 0.3:
            return False
    for keepout in keepouts:
        if keepout.left - 0.3 < x < keepout.right + 0.3 and bottom < keepout.top and top_end > keepout.bottom:
            return False
    return True


count_by_net = {}
for net, _, _ in tracks:
    count_by_net[net] = count_by_net.get(net, 0) + 1
trunk_nets = [net for net in dict.fromkeys(n for n, _, _ in tracks) if count_by_net[net] > 1 or net in PORTS]
trunk_nets.sort(key=lambda net: net not in SPACED)

trunk_x = {}
for net in trunk_nets:
    heights = [track_y for n, track_y, _ in tracks if n == net]
    bottom, top_end = min(heights) - 0.15, max(heights) + 0.8
    stub_xs = sorted(x for n, _, xs in tracks if n == net for x in xs)
    middle = grid(stub_xs[len(stub_xs) // 2])
    for step in range(1000):
        x = middle + 0.5 * ((step + 1) // 2) * (1 if step % 2 else -1)
        if column_free(x, bottom, top_end, net):
            break
    trunk_x[net] = x
    occupied.append((x, bottom, top_end, net))

for net, track_y, xs in tracks:
    ends = xs + ([trunk_x[net]] if net in trunk_x else [])
    left = min(ends) - 0.15
    box("Metal3", left, track_y - 0.1, max(max(ends) + 0.15, left + 0.75), track_y + 0.1)
    if net in trunk_x:
        square("Via3", trunk_x[net], track_y, 0.095)

for net, x in trunk_x.items():
    ys = [track_y for n, track_y, _ in tracks if n == net]
    box("Metal4", x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.8)
    if net in PORTS:
        box("Metal4.pin", x - 0.1, max(ys) - 0.1, x + 0.1, max(ys) + 0.1)
        top.shapes(layer_index["Metal4.text"]).insert(pya.DText(net, pya.DTrans(x, max(ys))))

missing = [port for port in PORTS if port not in trunk_x]
if missing:
    raise SystemExit(f"ports without a wire: {missing}")

# ORIGIN AT THE LOWER LEFT CORNER
corner = top.dbbox()
top.transform(pya.DTrans(-corner.left, -corner.bottom))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"ra_core: {top.dbbox().width():.2f} um x {top.dbbox().height():.2f} um, {OUTPUT}")
