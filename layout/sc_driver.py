#!/usr/bin/env python3
# doc/sc_driver_layout.png is generated here from the GDS; commit it again with every change.
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "sc_driver.gds")
PNG = os.path.join(ROOT, "doc", "sc_driver_layout.png")

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sc_driver")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(index[layer]).insert(db.DBox(x0, y0, x1, y1))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fill a rectangle with square cuts, centred, as many as fit."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def label(layer, text, x, y, half=0.1):
    box_pin = db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    top.shapes(layout.layer(*PIN[layer])).insert(box_pin)
    for target in (TEXT[layer], PIN[layer]):
        top.shapes(layout.layer(*target)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# VIA STACKS
def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(x, y, bottom, upper):
    order = ["met1", "met2", "met3", "met4"]
    for level in order[order.index(bottom):order.index(upper)]:
        {"met1": via1, "met2": via2, "met3": via3}[level](x, y)


# MOS DEVICES
SD = 0.29        # source/drain strip: licon 0.17 and 0.06 to each gate
GATE_L = 0.15


class Mos:
    """A row of nf fingers; even strips are terminal a, odd strips terminal b."""

    def __init__(self, name, kind, width, nf, gate, a, b):
        self.name, self.kind = name, kind
        self.finger = width / nf
        self.nf = nf
        self.gate, self.a, self.b = gate, a, b
        self.length = nf * GATE_L + (nf + 1) * SD

    def draw(self, x, y, a_bus, a_rail_y, wide=False):
        """x, y: lower left of the diffusion. a_bus: y of a local met1 bus, or None to reach the rail."""
        self.y = y
        w, top_y = self.finger, y + self.finger
        box("diff", x, y, x + self.length, top_y)

        # gate fingers and strap
        for i in range(self.nf):
            gx = x + SD + i * (GATE_L + SD)
            box("poly", gx, y - 0.13, gx + GATE_L, top_y + 0.62)
        box("poly", x, top_y + 0.25, x + self.length, top_y + 0.62)
        centres = [x + SD / 2 + i * (GATE_L + SD) for i in range(self.nf + 1)]
        for cx in centres:
            box("licon", cx - 0.085, top_y + 0.35, cx + 0.085, top_y + 0.52)
            box("mcon", cx - 0.085, top_y + 0.35, cx + 0.085, top_y + 0.52)
        box("npc", x - 0.1, top_y + 0.25, x + self.length + 0.1, top_y + 0.62)
        box("li", x - 0.03, top_y + 0.35, x + self.length + 0.03, top_y + 0.52)
        self.gate_y = top_y + 0.435
        box("met1", x, self.gate_y - 0.16, x + self.length, self.gate_y + 0.16)

        # source and drain strips
        self.b_y = y + w / 2
        for i, cx in enumerate(centres):
            box("li", cx - 0.085, y - 0.03, cx + 0.085, top_y + 0.03)
            cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, top_y - 0.06, 0.17, 0.17)
            cuts("mcon", cx - 0.085, y + 0.06, cx + 0.085, top_y - 0.06, 0.17, 0.19)
            if i % 2 == 0:
                end = a_bus if a_bus is not None else a_rail_y
                box("met1", cx - 0.13, end, cx + 0.13, top_y + 0.01)
            else:
                box("met1", cx - 0.13, min(y - 0.01, self.b_y - 0.16), cx + 0.13, max(top_y + 0.01, self.b_y + 0.16))
                if wide:
                    cuts("via1", cx - 0.075, y + 0.11, cx + 0.075, top_y - 0.11, 0.15, 0.17)
                else:
                    box("via1", cx - 0.075, self.b_y - 0.075, cx + 0.075, self.b_y + 0.075)
        if wide:  # kept 0.28 um from the gate stack, as met2 over 3 um wide needs
            box("met2", x, y + 0.05, x + self.length, top_y - 0.05)
        box("met2", x, self.b_y - 0.2, x + self.length, self.b_y + 0.2)
        self.a_y = a_bus
        if a_bus is not None:
            box("met1", x, a_bus - 0.2, x + self.length, a_bus + 0.2)
        return self


def tap_rail(kind, x0, x1, y):
    """Rail of met1 0.6 tall centred on y over a tap strip."""
    box("tap", x0, y - 0.23, x1, y + 0.23)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.355, x1 + 0.125, y + 0.355)
    cuts("licon", x0 + 0.06, y - 0.085, x1 - 0.06, y + 0.085, 0.17, 0.17)
    box("li", x0 + 0.04, y - 0.17, x1 - 0.04, y + 0.17)
    cuts("mcon", x0 + 0.06, y - 0.085, x1 - 0.06, y + 0.085, 0.17, 0.19)
    box("met1", x0, y - 0.3, x1, y + 0.3)


def mim(x, y, side):
    """A MIM of side um with its lower left capm corner at x, y. Returns the capm box."""
    box("capm", x, y, x + side, y + side)
    box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    cuts("via3", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14, 0.2, 0.2)
    box("met4", x, y, x + side, y + side)
    return (x, y, x + side, y + side)


# DEVICES
# name, width, fingers, gate, a (even strips), b (odd strips); rows from left to right
NMOS_LEFT = [
    ("pc_up_code4", 24, 5, "code4", "vss", "pc_up_mid"),
    ("pc_up_code3", 12, 3, "code3", "vss", "pc_up_mid"),
    ("pc_up_code2", 6, 2, "code2", "vss", "pc_up_mid"),
    ("pc_up_code1", 3, 1, "code1", "vss", "pc_up_mid"),
    ("pc_up_code0", 1.5, 1, "code0", "vss", "pc_up_mid"),
    ("post_pc_up", 0.8, 1, "post_up", "vss", "post_up_plate"),
    ("post_pass_dn", 1.8, 1, "post_up", "post_dn_line", "pad"),
    ("post_drive_dn", 1.2, 1, "post_up", "vss", "post_dn_plate"),
    ("post_line_pc_dn", 0.8, 1, "post_dn", "vss", "post_dn_line"),
    ("upb_buf_n", 10, 2, "up", "vss", "upb_buf"),
    ("up_nand_n2", 4, 1, "upb", "vss", "up_nand_mid"),
    ("up_nand_n1", 4, 1, "upb_buf", "up_nand_mid", "up_line_pcb"),
    ("pc_up_data", 12, 3, "upb_buf", "pc_up_mid", "up_plate"),
]
NMOS_RIGHT = [
    ("pass_dn", 20, 4, "dn_buf", "dn_line", "pad"),
    ("drive_dn", 20, 4, "dn_buf", "vss", "dn_plate"),
    ("line_pc_dn", 12, 3, "dn_line_pc", "vss", "dn_line"),
    ("dn_nor_n1", 2, 1, "dn", "vss", "dn_line_pc"),
    ("dn_nor_n2", 1, 1, "dn_buf", "vss", "dn_line_pc"),
    ("dn_buf_n", 9, 2, "dnb", "vss", "dn_buf"),
] + [("code%d_n" % k, 0.42, 1, "code%d" % k, "vss", "code%d_b" % k) for k in range(5)]
PMOS_LEFT = [("code%d_p" % k, 0.42, 1, "code%d" % k, "vdd", "code%d_b" % k) for k in (4, 3, 2, 1, 0)] + [
    ("post_drive_up", 3, 1, "post_dnb", "vdd", "post_up_plate"),
    ("post_line_pc_up", 2, 1, "post_upb", "vdd", "post_up_line"),
    ("post_pass_up", 4.5, 1, "post_dnb", "post_up_line", "pad"),
    ("post_pc_dn", 2, 1, "post_dnb", "vdd", "post_dn_plate"),
    ("upb_buf_p", 20, 4, "up", "vdd", "upb_buf"),
    ("up_nand_p1", 4, 1, "upb", "vdd", "up_line_pcb"),
    ("up_nand_p2", 2, 1, "upb_buf", "vdd", "up_line_pcb"),
    ("line_pc_up", 28, 6, "up_line_pcb", "vdd", "up_line"),
    ("drive_up", 40, 8, "upb_buf", "vdd", "up_plate"),
]
PMOS_RIGHT = [
    ("pass_up", 36, 8, "upb_buf", "up_line", "pad"),
    ("pc_dn_data", 24, 5, "dn_buf", "pc_dn_mid", "dn_plate"),
    ("dn_buf_p", 18, 4, "dnb", "vdd", "dn_buf"),
    ("dn_nor_p1", 4, 1, "dn", "vdd", "dn_nor_mid"),
    ("dn_nor_p2", 4, 1, "dn_buf", "dn_nor_mid", "dn_line_pc"),
    ("pc_dn_code0", 3.75, 1, "code0_b", "vdd", "pc_dn_mid"),
    ("pc_dn_code1", 7.5, 2, "code1_b", "vdd", "pc_dn_mid"),
    ("pc_dn_code2", 15, 3, "code2_b", "vdd", "pc_dn_mid"),
    ("pc_dn_code3", 30, 6, "code3_b", "vdd", "pc_dn_mid"),
    ("pc_dn_code4", 60, 12, "code4_b", "vdd", "pc_dn_mid"),
]

# channel tracks between the rows, bottom to top; nets on one track must not overlap
TRACKS = [
    ("pc_up_mid", "dn_line"),
    ("post_up", "up_nand_mid"),
    ("post_dn_line", "up_plate", "dn_plate"),
    ("code0",), ("code1",), ("code2",), ("code3",), ("code4",),
    ("post_dn_plate", "dnb"),
    ("post_dn", "up", "upb", "dn"),
    ("post_up_plate", "upb_buf", "dn_line_pc"),
    ("pad", "dn_buf"),
    ("code0_b",), ("code1_b",), ("code2_b",), ("code3_b",), ("code4_b",),
    ("post_upb", "up_line_pcb", "dn_nor_mid"),
    ("post_dnb", "pc_dn_mid"),
    ("post_up_line", "up_line"),
]
PORTS = ["up", "upb", "dn", "dnb", "post_up", "post_upb", "post_dn", "post_dnb",
         "code0", "code1", "code2", "code3", "code4", "pad"]

GAP = 0.6
COLUMN = 0.4     # met3 stub width
PAD_STRAP = 1.6  # met3 width of the pad strap between the pass switches


class Columns:
    """Places vertical met3 stubs so that stubs of different nets keep their spacing."""

    def __init__(self):
        self.taken = []

    def claim(self, net, x, y0, y1, width=COLUMN):
        y0, y1 = sorted((y0, y1))
        self.taken.append((net, x, y0, y1, width))

    def free(self, net, x, y0, y1, width):
        for other, ox, oy0, oy1, owidth in self.taken:
            if other == net and abs(ox - x) < 1e-6:
                continue
            if abs(ox - x) < (width + owidth) / 2 + 0.3 and y0 < oy1 + 0.3 and oy0 < y1 + 0.3:
                return False
        return True

    def pick(self, net, x0, x1, y0, y1):
        y0, y1 = sorted((y0, y1))
        shared = [ox for other, ox, _, _, width in self.taken if other == net and width == COLUMN]
        for x in sorted(set(shared)):
            if x0 + COLUMN / 2 - 1e-9 <= x <= x1 - COLUMN / 2 + 1e-9 and self.free(net, x, y0 - 0.3, y1 + 0.3, COLUMN):
                self.claim(net, x, y0 - 0.3, y1 + 0.3)
                return x
        x = snap(x0 + COLUMN / 2)
        while x <= x1 - COLUMN / 2 + 1e-9:
            if self.free(net, x, y0 - 0.3, y1 + 0.3, COLUMN):
                self.claim(net, x, y0 - 0.3, y1 + 0.3)
                return x
            x = snap(x + 0.05)
        raise SystemExit("no column for %s between x %.2f and %.2f, y %.2f to %.2f" % (net, x0, x1, y0, y1))


def slot_width(device):
    # A small device gets a slot wider than itself, so that stubs of the other row can pass.
    name, width, nf, gate, a, b = device
    length = nf * GATE_L + (nf + 1) * SD
    if name in ("pass_up", "pass_dn"):
        return max(length, PAD_STRAP + 0.3 + 0.8 * 4)
    if a in ("vdd", "vss"):
        return max(length, 0.8 * 3)
    return max(length, 0.8 * 5)


def place_row(devices, kind, x, y, rail_y):
    placed = []
    for device in devices:
        name, width, nf, gate, a, b = device
        slot = slot_width(device)
        local = None if a in ("vdd", "vss") else y - 0.55
        mos = Mos(name, kind, width, nf, gate, a, b).draw(x, y, local, rail_y, wide=b == "pad")
        mos.slot = (x, x + slot)
        if slot > mos.length:
            box("met1", x, mos.gate_y - 0.16, x + slot, mos.gate_y + 0.16)
            box("met2", x, mos.b_y - 0.2, x + slot, mos.b_y + 0.2)
            if local is not None:
                box("met1", x, local - 0.2, x + slot, local + 0.2)
        placed.append(mos)
        x += slot + GAP
    return placed, x


def row_length(devices):
    return sum(slot_width(d) + GAP for d in devices)


def build():
    columns = Columns()

    # ROWS
    n_rail, n_y = 0.3, 1.6
    n_top = n_y + max(d[1] / d[2] for d in NMOS_LEFT + NMOS_RIGHT)
    track_y = {net: snap(n_top + 1.4 + 0.8 * k) for k, nets in enumerate(TRACKS) for net in nets}
    p_rail = max(track_y.values()) + 0.9
    p_y = p_rail + 1.3
    p_top = p_y + max(d[1] / d[2] for d in PMOS_LEFT + PMOS_RIGHT)

    x_left = 0.8
    x_split = x_left + max(row_length(NMOS_LEFT), row_length(PMOS_LEFT))
    nmos, n_end = place_row(NMOS_LEFT, "n", x_left, n_y, n_rail)
    more, n_end = place_row(NMOS_RIGHT, "n", x_split, n_y, n_rail)
    nmos += more
    pmos, p_end = place_row(PMOS_LEFT, "p", x_left, p_y, p_rail)
    more, p_end = place_row(PMOS_RIGHT, "p", x_split, p_y, p_rail)
    pmos += more
    x_right = max(n_end, p_end) + 0.2
    box("nsdm", x_left - 0.125, n_y - 0.125, n_end - GAP + 0.125, n_top + 0.125)
    box("psdm", x_left - 0.125, p_y - 0.125, p_end - GAP + 0.125, p_top + 0.125)

    tap_rail("p", 0, x_right, n_rail)
    tap_rail("n", 0, x_right, p_rail)
    box("nwell", -0.2, p_rail - 0.6, x_right + 0.2, p_top + 0.9)

    # PAD STRAP between the pass switches
    pass_dn = next(m for m in nmos if m.name == "pass_dn")
    pass_up = next(m for m in pmos if m.name == "pass_up")
    pad_x = snap(x_split + PAD_STRAP / 2)
    box("met3", pad_x - PAD_STRAP / 2, pass_dn.y, pad_x + PAD_STRAP / 2, pass_up.y + pass_up.finger)
    for mos in (pass_dn, pass_up):
        cuts("via2", pad_x - PAD_STRAP / 2 + 0.1, mos.y + 0.1, pad_x + PAD_STRAP / 2 - 0.1, mos.y + mos.finger - 0.1, 0.2, 0.2)
    columns.claim("pad", pad_x, pass_dn.y, pass_up.y + pass_up.finger, PAD_STRAP)
    label("met3", "pad", pad_x, (pass_dn.b_y + pass_up.b_y) / 2, PAD_STRAP / 2 - 0.1)

    # CAPACITORS above the p row
    cap_y = snap(p_top + 0.635 + 1.8)
    main_side, post_side = 10.3, 4.0
    caps = {}
    caps["up"] = mim(x_split - 1.2 - main_side, cap_y, main_side)
    caps["post_dn"] = mim(caps["up"][0] - 1.6 - post_side, cap_y, post_side)
    caps["post_up"] = mim(caps["post_dn"][0] - 1.6 - post_side, cap_y, post_side)
    caps["dn"] = mim(x_split + PAD_STRAP + 1.2, cap_y, main_side)

    # stubs from every device terminal to its track
    terminals = []
    for mos in nmos + pmos:
        x0, x1 = mos.slot
        ends = [(mos.gate, mos.gate_y, "met1"), (mos.b, mos.b_y, "met2")]
        if mos.a_y is not None:
            ends.append((mos.a, mos.a_y, "met1"))
        for net, y, layer in ends:
            if net == "pad" and mos in (pass_dn, pass_up):
                continue
            ty = track_y[net]
            x = columns.pick(net, x0, x1, y, ty)
            stack(x, y, layer, "met3")
            box("met3", x - COLUMN / 2, min(y, ty) - 0.3, x + COLUMN / 2, max(y, ty) + 0.3)
            via2(x, ty)
            terminals.append((net, x))

    # straps from the plates (met3) and lines (met4) down to their tracks
    for key, (x0, y0, x1, y1) in caps.items():
        plate, line = key + "_plate", key + "_line"
        xp = columns.pick(plate, x0, x1, track_y[plate], y0)
        box("met3", xp - COLUMN / 2, track_y[plate], xp + COLUMN / 2, y0)
        via2(xp, track_y[plate])
        terminals.append((plate, xp))
        xl = columns.pick(line, x0, x1, track_y[line], track_y[line])
        box("met4", xl - COLUMN / 2, track_y[line], xl + COLUMN / 2, y0 + 0.5)
        stack(xl, track_y[line], "met2", "met4")
        terminals.append((line, xl))

    # tracks
    spans = {}
    for net, y in track_y.items():
        xs = [x for other, x in terminals if other == net]
        if net == "pad":
            xs += [pad_x - PAD_STRAP / 2 + 0.2, pad_x + PAD_STRAP / 2 - 0.2]
            cuts("via2", pad_x - PAD_STRAP / 2 + 0.1, y - 0.12, pad_x + PAD_STRAP / 2 - 0.1, y + 0.12, 0.2, 0.2)
        if not xs:
            raise SystemExit("track %s reaches nothing" % net)
        spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
        box("met2", spans[net][0], y - 0.2, spans[net][1], y + 0.2)
        if "--spans" in sys.argv:  # extents, for packing TRACKS
            print("%-14s %6.2f %6.2f" % (net, spans[net][0], spans[net][1]))
        if net in PORTS and net != "pad":
            label("met2", net, min(xs), y)
    for nets in TRACKS:
        ordered = sorted(nets, key=lambda net: spans[net][0])
        for left, right in zip(ordered, ordered[1:]):
            if spans[right][0] - spans[left][1] < 0.3:
                raise SystemExit("tracks %s and %s overlap" % (left, right))

    label("met1", "vss", 0.4, n_rail, 0.2)
    label("met1", "vdd", 0.4, p_rail, 0.2)
    return x_right, cap_y + main_side


def render():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.zoom_fit()
    view.save_image(PNG, 900, 700)


if __name__ == "__main__":
    width, height = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("sc_driver: %.1f x %.1f um, %s" % (width, height, os.path.relpath(GDS, ROOT)))
    if "--no-png" not in sys.argv:
        render()
