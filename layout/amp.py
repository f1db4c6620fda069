import os
import sys

import klayout.db as db

# DEVICE SIZES (um)
PAIR_W, PAIR_L = 25, 1              # input pair, one finger a device
TAIL_W, TAIL_L = 4, 2
LOAD_W, LOAD_L = 6, 6               # op-amp loads and cmfb diode
STEER_W, STEER_L = 8, 1
OUTP_W, OUTP_L = 4, 0.5             # output PMOS unit
OUTN_W, OUTN_L = 12, 0.5            # output NMOS unit
SWITCH_W, SWITCH_L = 0.84, 0.15
DUMMY_W = 0.42                      # y-side charge dummies
RZ_W, RZ_L = 1.41, 15
CC_SIDE = 17.5                      # Miller unit
CB_SIDE = 15.6                      # battery unit
CS_SIDE = 6.9                       # cmfb sense and refresh unit

# UNIT COUNTS
TAIL_UNITS = 12
PAIR_FINGERS = 4                    # a side, in two rows
LOAD_UNITS = 3                      # a side, interleaved A B B A A B
OUT_UNITS = 3                       # of each output device
MILLER_UNITS = 3                    # a side
SENSE_UNITS = 2                     # a side
STEER_UNITS = 4

# LAYERS
L = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001

# RULES AND PITCHES (nm)
SD = 480                 # source/drain stripe between gates
TRUNK_W, TRUNK_P = 400, 800
DROP1_W, DROP3_W, DROP4_W = 320, 300, 400
RISER_P = 800
RING_W = 410
RING_GAP = 400
STRIP_GAP = 1000
ITEM_GAP = 2000
CHANNEL_GAP = 600


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(round(value / 5)) * 5


class Item:
    """Geometry in local nm coordinates with its terminals."""

    def __init__(self):
        self.boxes = []
        self.ups = []        # (net, x, y): met1 column end, drawn up to its trunk
        self.downs = []      # (net, x, y, layer): met3 or met4 end, drawn down to its trunk
        self.texts = []
        self.instances = []
        self.extent = None

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def bbox(self):
        if self.extent:
            return self.extent
        xs = [b[1] for b in self.boxes] + [b[3] for b in self.boxes]
        ys = [b[2] for b in self.boxes] + [b[4] for b in self.boxes]
        return min(xs), min(ys), max(xs), max(ys)

    def add(self, other, dx, dy):
        for layer, x1, y1, x2, y2 in other.boxes:
            self.boxes.append((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        self.ups += [(n, x + dx, y + dy) for n, x, y in other.ups]
        self.downs += [(n, x + dx, y + dy, layer) for n, x, y, layer in other.downs]
        self.texts += [(layer, t, x + dx, y + dy) for layer, t, x, y in other.texts]
        self.instances += [(c, x + dx, y + dy) for c, x, y in other.instances]


def cuts(item, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box."""
    pitch = size + space
    nx = max(1, (x2 - x1 - size) // pitch + 1)
    ny = max(1, (y2 - y1 - size) // pitch + 1)
    x0 = snap(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
    y0 = snap(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            item.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def gate_stack(item, x, y):
    """mcon, via1 and via2 over a poly contact at (x, y), ending on a met3 pad."""
    item.box("mcon", x - 85, y - 85, x + 85, y + 85)
    item.box("m1", x - 160, y - 160, x + 160, y + 160)
    item.box("via1", x - 75, y - 75, x + 75, y + 75)
    item.box("m2", x - 185, y - 185, x + 185, y + 185)
    item.box("via2", x - 100, y - 100, x + 100, y + 100)
    item.box("m3", x - 165, y - 165, x + 165, y + 165)


# DEVICES

def strip(kind, w, l, sd_nets, gate_nets):
    """Multi-finger MOS on one diffusion, gates vertical, contacts below the diffusion."""
    item = Item()
    w, l = nm(w), nm(l)
    pitch = l + SD
    width = len(gate_nets) * pitch + SD
    item.box("diff", 0, 0, width, w)
    implant = "psdm" if kind == "p" else "nsdm"
    item.box(implant, -125, -125, width + 125, w + 125)
    if kind == "nlvt":
        item.box("lvtn", -180, -180, width + 180, w + 180)

    # SOURCE AND DRAIN STRIPES
    n_licon = (w - 120 - 170) // 340 + 1
    y0 = snap((w - (n_licon * 340 - 170)) / 2)
    for k, net in enumerate(sd_nets):
        xc = SD // 2 + k * pitch
        for j in range(n_licon):
            item.box("licon", xc - 85, y0 + j * 340, xc + 85, y0 + j * 340 + 170)
        li_bottom, li_top = y0 - 80, y0 + n_licon * 340 - 170 + 80
        item.box("li", xc - 85, li_bottom, xc + 85, li_top)
        span = n_licon * 340 - 170
        n_mcon = (span - 170) // 360 + 1
        m0 = snap(y0 + (span - (n_mcon * 360 - 190)) / 2)
        for j in range(n_mcon):
            item.box("mcon", xc - 85, m0 + j * 360, xc + 85, m0 + j * 360 + 170)
        item.box("m1", xc - 160, m0 - 30, xc + 160, w + 200)
        item.ups.append((net, xc, w + 200))

    # GATES, SAME-NET NEIGHBOURS SHARE ONE CONTACT BAR
    half = max(l // 2, 165)
    centres = [SD + k * pitch + l // 2 for k in range(len(gate_nets))]
    for xc in centres:
        item.box("poly", xc - l // 2, -500, xc + l // 2, w + 130)
        item.box("poly", xc - half, -500, xc + half, -170)
        item.box("licon", xc - 85, -420, xc + 85, -250)
        item.box("li", xc - 165, -440, xc + 165, -230)
    item.box("npc", centres[0] - 185, -520, centres[-1] + 185, -150)
    groups = []
    for k, net in enumerate(gate_nets):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(k)
        else:
            groups.append((net, [k]))
    for net, members in groups:
        left, right = centres[members[0]], centres[members[-1]]
        item.box("poly", left - half, -500, right + half, -170)
        item.box("li", left - 165, -440, right + 165, -230)
        xc = centres[members[len(members) // 2]]
        gate_stack(item, xc, -335)
        item.downs.append((net, xc, -335, "m3"))
    item.extent = (-125, -520, width + 125, w + 130)
    return item


def resistor(top_net, bottom_net, w=RZ_W, l=RZ_L):
    """res_high_po as the kit draws it: 2 um slot contacts at both ends."""
    item = Item()
    w, l = nm(w), nm(l)
    end = 2080
    length = l + 2 * end
    item.box("poly", 0, 0, w, length)
    item.box("polyres", 0, end, w, end + l)
    item.box("rpm", -200, -200, w + 200, length + 200)
    item.box("psdm", -110, -110, w + 110, length + 110)
    item.box("npc", -95, -95, w + 95, length + 95)
    slots = list(range(255, w - 445 + 1, 710)) or [snap(w / 2) - 95]
    for y1, y2 in ((80, end), (end + l, length - 80)):
        for x in slots:
            item.box("licon", x, y1, x + 190, y2)
    for y1, y2 in ((0, end + 80), (end + l - 80, length)):
        item.box("li", 0, y1, w, y2)
        rows = (y2 - y1 - 170) // 360 + 1
        y0 = snap(y1 + (y2 - y1 - (rows * 360 - 190)) / 2)
        cuts(item, "mcon", 80, y0, w - 80, y0 + rows * 360 - 190, 170, 190)
        item.box("m1", 50, y0 - 65, w - 50, y0 + rows * 360 - 190 + 65)
    xc = snap(w / 2)
    item.box("m1", xc - 160, length - 500, xc + 160, length + 400)
    item.ups.append((top_net, xc, length + 400))
    y = 1040
    item.box("via1", xc - 75, y - 75, xc + 75, y + 75)
    item.box("m2", xc - 185, y - 185, xc + 185, y + 185)
    item.box("via2", xc - 100, y - 100, xc + 100, y + 100)
    item.box("m3", xc - 165, y - 165, xc + 165, y + 165)
    item.downs.append((bottom_net, xc, y, "m3"))
    item.extent = (-200, -200, w + 200, length + 200)
    return item


def mim(side, top_net, bottom_net):
    """cap_mim_m3_1: capm over a met3 bottom plate, via3 array to a met4 top plate."""
    item = Item()
    s = nm(side)
    item.box("capm", 0, 0, s, s)
    item.box("m3", -200, -200, s + 200, s + 200)
    item.box("m4", 195, 195, s - 195, s - 195)
    cuts(item, "via3", 340, 340, s - 340, s - 340, 200, 200)
    drop = -1800
    item.box("m3", -200, drop, 200, -200)
    item.downs.append((bottom_net, 0, drop, "m3"))
    item.box("m4", s - 595, drop, s - 195, 400)
    item.downs.append((top_net, s - 395, drop, "m4"))
    item.extent = (-200, drop, s + 200, s + 1800)
    return item


# WELLS AND RINGS

def ring(item, inner, implant, net, extra_top):
    """Tap ring around a box, contacted all round, tied by one met1 column at its top-left corner."""
    x1, y1, x2, y2 = inner
    outer = (x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W)
    for layer in ("tap", "li"):
        for b in ((outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                  (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)):
            item.box(layer, *b)
    for b in ((outer[0] - 125, outer[1] - 125, outer[2] + 125, y1 + 125),
              (outer[0] - 125, y2 - 125, outer[2] + 125, outer[3] + 125),
              (outer[0] - 125, outer[1] - 125, x1 + 125, outer[3] + 125),
              (x2 - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125)):
        item.box(implant, *b)
    mid = RING_W // 2
    for xa, ya, xb, yb in ((outer[0], outer[1], outer[2], outer[1] + RING_W),
                           (outer[0], outer[3] - RING_W, outer[2], outer[3])):
        n = (xb - xa - 400) // 500 + 1
        for k in range(n):
            x = xa + 200 + k * 500
            item.box("licon", x, ya + mid - 85, x + 170, ya + mid + 85)
    for xa in (outer[0], outer[2] - RING_W):
        n = (y2 - y1 - 400) // 500 + 1
        for k in range(n):
            y = y1 + 200 + k * 500
            item.box("licon", xa + mid - 85, y, xa + mid + 85, y + 170)
    xc, yc = outer[0] + mid, outer[3] - mid
    item.box("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
    top = outer[3] + extra_top
    item.box("m1", xc - 160, yc - 160, xc + 160, top)
    item.ups.append((net, xc, top))
    return outer


def group(kind, body, parts, ring_gap=RING_GAP, well="vdd"):
    """Devices side by side inside a guard ring tied to body.

    kind is "n" (substrate), "p" (n-well), "res" (poly over the substrate) or
    "iso" (p-well in deep n-well, whose n-well ring is tied to well).
    """
    item, _ = side_by_side(parts, STRIP_GAP)
    core = item.bbox()
    inner = (core[0] - ring_gap, core[1] - ring_gap, core[2] + ring_gap, core[3] + ring_gap)
    if kind in ("n", "res"):
        outer = ring(item, inner, "psdm", body, 300)
        top = outer[3] + 300
        extent = outer
    elif kind == "p":
        outer = ring(item, inner, "nsdm", body, 600)
        well = (outer[0] - 300, outer[1] - 300, outer[2] + 300, outer[3] + 300)
        item.box("nwell", *well)
        top = well[3] + 300
        extent = well
    else:
        pring = ring(item, inner, "psdm", body, 0)
        hole = (pring[0] - 400, pring[1] - 400, pring[2] + 400, pring[3] + 400)
        width = 2400
        nouter = (hole[0] - width, hole[1] - width, hole[2] + width, hole[3] + width)
        for b in ((nouter[0], nouter[1], nouter[2], hole[1]), (nouter[0], hole[3], nouter[2], nouter[3]),
                  (nouter[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], nouter[2], hole[3])):
            item.box("nwell", *b)
        item.box("dnwell", hole[0] - 1200, hole[1] - 1200, hole[2] + 1200, hole[3] + 1200)
        tap_inner = (hole[0] - 600, hole[1] - 600, hole[2] + 600, hole[3] + 600)
        ring(item, tap_inner, "nsdm", well, 0)
        top = nouter[3] + 300
        extent = nouter

    # COLUMNS END AT THE GROUP TOP
    ups = []
    for net, ux, uy in item.ups:
        if uy < top:
            item.box("m1", ux - 160, uy - 10, ux + 160, top)
        ups.append((net, ux, top))
    item.ups = ups
    item.extent = (extent[0], extent[1], extent[2], top)
    return item


def macro(cell, pins, nets, halo):
    """A placed subcell whose met1 pins leave its top edge."""
    item = Item()
    box = cell.bbox()
    item.instances.append((cell, 0, 0))
    for pin, (x, y) in pins.items():
        item.ups.append((nets[pin], x, y))
    item.extent = (box.left - halo, box.bottom - halo, box.right + halo, box.top)
    return item


def side_by_side(parts, gap):
    item = Item()
    x = 0
    for part in parts:
        bx1, by1, bx2, by2 = part.bbox()
        item.add(part, x - bx1, -by1)
        x += bx2 - bx1 + gap
    return item, x - gap


def row(items, gap=ITEM_GAP):
    out, width = side_by_side(items, gap)
    out.extent = (0, 0, width, max(p.bbox()[3] - p.bbox()[1] for p in items))
    return out


# BLOCK ASSEMBLY

def assemble(cell, rows, labels, pins_up=(), spare=()):
    """Stack rows over channels of met2 trunks and join each net's trunks by a met1 riser.

    Source and drain columns rise on met1 to the channel above their row, gate
    and plate drops fall on met3 or met4 to the channel below. A via is placed
    only where a drop meets its own net's trunk.
    """
    item = Item()
    chan_nets = [set() for _ in range(len(rows) + 1)]
    for i, r in enumerate(rows):
        for net, _, _ in r.ups:
            chan_nets[i + 1].add(net)
        for net, _, _, _ in r.downs:
            chan_nets[i].add(net)
    chan_nets = [sorted(c) for c in chan_nets]

    # PLACEMENT
    y = 0
    chan_y = []
    row_y = []
    for i, r in enumerate(rows):
        chan_y.append(y)
        y += len(chan_nets[i]) * TRUNK_P + 2 * CHANNEL_GAP
        bx1, by1, bx2, by2 = r.bbox()
        row_y.append(y - by1)
        y += by2 - by1
    chan_y.append(y)
    y += len(chan_nets[-1]) * TRUNK_P + 2 * CHANNEL_GAP
    height = y

    def trunk_y(c, net):
        return chan_y[c] + CHANNEL_GAP + chan_nets[c].index(net) * TRUNK_P + TRUNK_P // 2

    for i, r in enumerate(rows):
        item.add(r, 0, row_y[i])

    # RISERS FOR NETS IN SEVERAL CHANNELS AND FOR PINS
    count = {}
    for c, nets in enumerate(chan_nets):
        for net in nets:
            count.setdefault(net, []).append(c)
    riser_nets = [n for n in sorted(count) if len(count[n]) > 1 or n in pins_up]
    riser_nets.sort(key=lambda n: (n not in pins_up, n))
    x_left = min([0] + [b[1] for b in item.boxes]) - 1000
    riser_x = {n: x_left - k * RISER_P for k, n in enumerate(riser_nets)}

    # TRUNKS
    points = {}
    label_xy = {}
    up_list, down_list = [], []
    for i, r in enumerate(rows):
        for net, x, yy in r.ups:
            up_list.append((net, x, yy + row_y[i], i + 1))
        for net, x, yy, layer in r.downs:
            down_list.append((net, x, yy + row_y[i], layer, i))
    for net, x, _, c in up_list:
        points.setdefault((c, net), []).append(x)
    for net, x, _, _, c in down_list:
        points.setdefault((c, net), []).append(x)
    for c, nets in enumerate(chan_nets):
        for net in nets:
            xs = points.get((c, net), [])
            if net in riser_x:
                xs = xs + [riser_x[net]]
            ty = trunk_y(c, net)
            item.box("m2", min(xs) - 200, ty - TRUNK_W // 2, max(xs) + 200, ty + TRUNK_W // 2)
            if net in labels and net not in label_xy:
                item.texts.append(("m2", labels[net], min(xs), ty))
                label_xy[net] = (min(xs), ty)

    # PINS WITH NO DEVICE, ON A PAD BELOW THE FIRST CHANNEL
    for k, net in enumerate(spare):
        x = k * 2000
        item.box("m2", x, -1500, x + 1000, -500)
        item.texts.append(("m2", labels[net], x + 500, -1000))

    # DROPS
    for net, x, yy, c in up_list:
        ty = trunk_y(c, net)
        item.box("m1", x - DROP1_W // 2, yy - 10, x + DROP1_W // 2, ty + 160)
        item.box("via1", x - 75, ty - 75, x + 75, ty + 75)
    for net, x, yy, layer, c in down_list:
        ty = trunk_y(c, net)
        if layer == "m3":
            item.box("m3", x - DROP3_W // 2, ty, x + DROP3_W // 2, yy + 10)
            item.box("m3", x - 165, ty - 165, x + 165, ty + 165)
        else:
            item.box("m4", x - DROP4_W // 2, ty - 200, x + DROP4_W // 2, yy + 10)
            item.box("via3", x - 100, ty - 100, x + 100, ty + 100)
            item.box("m3", x - 250, ty - 250, x + 250, ty + 250)
        item.box("via2", x - 100, ty - 100, x + 100, ty + 100)

    # RISERS
    pin_xy = {}
    for net, x in riser_x.items():
        ys = [trunk_y(c, net) for c in count[net]]
        top = height if net in pins_up else max(ys) + 160
        item.box("m1", x - 160, min(ys) - 160, x + 160, top)
        for ty in ys:
            item.box("via1", x - 75, ty - 75, x + 75, ty + 75)
        if net in pins_up:
            pin_xy[net] = (x, top)

    for layer, x1, y1, x2, y2 in item.boxes:
        cell.shapes(layout.layer(*L[layer])).insert(db.Box(x1, y1, x2, y2))
    for layer, text, x, y in item.texts:
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    for sub, x, y in item.instances:
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Point(x, y))))
    return pin_xy, label_xy


# BOOTSWITCH

def bootswitch():
    cell = layout.create_cell("bootswitch")
    n, p = "n", "p"
    rows = [
        row([group("iso", "bottom", [
            strip(n, 4, 0.15, ["a", "b"], ["gate"]),                    # xmain
            strip(n, 0.42, 0.7, ["a", "bottom"], ["gate"]),             # xsample
            strip(n, 2, 0.15, ["gate", "bottom"], ["control"]),         # xrelease
            strip(n, 0.42, 2, ["control", "bottom"], ["gate"]),         # xcontrolhold
        ]), mim(12, "top", "bottom"), mim(3, "bottom", "vss")]),        # xboost, xslow
        row([group("n", "vss", [
            strip(n, 1, 0.3, ["bottom", "vss"], ["onb"]),               # xreset
            strip(n, 0.42, 0.15, ["control", "bottom"], ["on"]),        # xcontroldown
            strip(n, 0.42, 0.15, ["onb", "vss"], ["on"]),               # xinvn
        ]), group("p", "vdd", [
            strip(p, 2, 0.15, ["control", "upmid", "vdd"], ["on", "bottom"]),   # xcontrolup, xcontrolafter
            strip(p, 1, 0.15, ["onb", "vdd"], ["on"]),                  # xinvp
        ]), group("p", "top", [
            strip(p, 1, 0.15, ["vdd", "top", "gate"], ["gate", "control"]),     # xcharge, xboostp
        ])]),
    ]
    names = ["a", "b", "on", "vdd", "vss", "top", "bottom", "gate", "control", "onb", "upmid"]
    pins, label_xy = assemble(cell, rows, {n: n for n in names}, pins_up=("a", "b", "on", "vdd", "vss"))
    return cell, pins, label_xy


# AMP

def interleave(units, a, b):
    """Order of 2 x units fingers that share every other source: A BB AA .. B."""
    fingers = [a]
    side = b
    for _ in range(units - 1):
        fingers += [side, side]
        side = a if side == b else b
    fingers.append(a if fingers.count(a) < units else b)
    return fingers


def shared_source(fingers, drains, source):
    sd = [drains[fingers[0]]]
    for i, finger in enumerate(fingers):
        sd.append(source if i % 2 == 0 else drains[finger])
    return sd


def amp(switch, switch_pins, switch_labels):
    cell = layout.create_cell("amp")
    n, p = "n", "p"

    def boot(a, b, on):
        return macro(switch, switch_pins, {"a": a, "b": b, "on": on, "vdd": "vdd", "vss": "vss"}, 3500)

    # SWITCHES
    sw = SWITCH_W, SWITCH_L
    switches = group(n, "vss", [
        strip(n, *sw, ["vrep", "cap_ap", "xp"], ["p2", "p1"]),                 # xsap1, xsap2
        strip(n, *sw, ["vren", "cap_bp", "yp"], ["p2", "p1"]),                 # xsbp1, xsbp2
        strip(n, DUMMY_W, SWITCH_L, ["yp", "yp"], ["p2"]),                     # xdyp
        strip(n, DUMMY_W, SWITCH_L, ["yn", "yn"], ["p2"]),                     # xdyn
        strip(n, *sw, ["vren", "cap_bn", "yn"], ["p2", "p1"]),                 # xsbn1, xsbn2
        strip(n, *sw, ["vrep", "cap_an", "xn"], ["p2", "p1"]),                 # xsan1, xsan2
        strip(n, *sw, ["vbd", "refp_top", "sense", "refn_top", "vbd"], ["p2", "p1", "p1", "p2"]),  # xsbp, xssp, xssn, xsbn
        strip(n, *sw, ["sense", "sense"], ["p1b"]),                            # xds
        strip("nlvt", *sw, ["refn_bottom", "vrefn"], ["p2"]),                  # xsrn
    ])

    # NMOS: LOADS, CMFB DIODE AND STEERING, OUTPUT STAGE, NULLING RESISTORS
    loads = interleave(LOAD_UNITS, "p", "n")
    outputs = interleave(OUT_UNITS, "p", "n")
    nmos = group(n, "vss", [
        strip(n, LOAD_W, LOAD_L, shared_source(loads, {"p": "xp", "n": "xn"}, "vss"), ["icm"] * len(loads)),
        strip(n, LOAD_W, LOAD_L, ["icm", "vss", "icm"], ["icm", "icm"]),       # xmd1, xmd2
        strip(n, STEER_W, STEER_L, ["icm", "vss"] * (STEER_UNITS // 2) + ["icm"], ["sense"] * STEER_UNITS),  # xms1 to xms4
        strip(n, OUTN_W, OUTN_L, shared_source(outputs, {"p": "outp", "n": "outn"}, "vss"),
              [{"p": "yp", "n": "yn"}[f] for f in outputs]),
    ])
    resistors = group("res", "vss", [resistor("mp", "xp"), resistor("mn", "xn")], ring_gap=1000)

    # PMOS: PAIR IN ITS OWN WELL, TAIL AND OUTPUT UNITS IN THE VDD WELL
    def pair_row(a, b):
        fingers = interleave(PAIR_FINGERS // 2, a, b)
        drains = shared_source(fingers, {"p": "xp", "n": "xn"}, "tail")
        gates = [{"p": "inp", "n": "inn"}[f] for f in fingers]
        main = strip(p, PAIR_W, PAIR_L, drains, gates)
        dummies = [strip(p, PAIR_W, PAIR_L, ["tail", "tail"], ["tail"]) for _ in range(2)]
        return group(p, "tail", [dummies[0], main, dummies[1]])

    tail = group(p, "vdd", [strip(p, TAIL_W, TAIL_L, ["tail", "vdd"] * (TAIL_UNITS // 2) + ["tail"],
                                  ["vbp"] * TAIL_UNITS)])
    units = []
    for _ in range(OUT_UNITS):
        units.append(strip(p, OUTP_W, OUTP_L, ["vddp", "outp"], ["xp"]))
        units.append(strip(p, OUTP_W, OUTP_L, ["outn", "vddn"], ["xn"]))
    pmos = group(p, "vdd", units)

    # CAPACITORS
    miller = [mim(CC_SIDE, *{"p": ("mp", "outp"), "n": ("mn", "outn")}[f])
              for f in interleave(MILLER_UNITS, "p", "n")]
    battery = [mim(CB_SIDE, "cap_bp", "cap_ap"), mim(CB_SIDE, "yp", "xp"),
               mim(CB_SIDE, "yn", "xn"), mim(CB_SIDE, "cap_bn", "cap_an")]
    sense = [mim(CS_SIDE, "sense", {"p": "senp", "n": "senn"}[f]) for f in interleave(SENSE_UNITS, "p", "n")]
    sense = [mim(CS_SIDE, "refp_top", "refp_bottom")] + sense + [mim(CS_SIDE, "refn_top", "refn_bottom")]

    rows = [
        row([boot("vrefp", "refp_bottom", "p2"), boot("senp", "refp_bottom", "p1"),
             boot("senn", "refn_bottom", "p1")]),
        row([nmos, resistors, switches] + sense),
        row([pair_row("p", "n"), tail] + battery),
        row([pair_row("n", "p"), pmos] + miller),
    ]
    ports = ("inp inn outp outn senp senn vddp vddn vbp vrep vren vbd icm vrefp vrefn "
             "p1 p1b p2 p2b vdd vss").split()
    labels = {net: net for net in ports}
    labels.update({"xp": "xop/xp", "xn": "xop/xn", "yp": "xop/yp", "yn": "xop/yn", "sense": "xcm/sense"})
    assemble(cell, rows, labels, spare=["p2b"])       # p2b reaches no device of the cmfb

    # BOOSTED NODES, LEFT TO RIGHT AS PLACED
    placed = sorted(cell.each_inst(), key=lambda inst: inst.trans.disp.x)
    for name, inst in zip(("xbrp", "xbop", "xbon"), placed):
        origin = inst.trans.disp
        for net in ("top", "bottom"):
            x, y = switch_labels[net]
            cell.shapes(layout.layer(*TEXT["m2"])).insert(
                db.Text(f"xcm/{name}/{net}", db.Trans(db.Point(x + origin.x, y + origin.y))))
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    switch, pins, labels = bootswitch()
    layout.write(os.path.join(out, "bootswitch.gds"))
    amp(switch, pins, labels)
    layout.write(os.path.join(out, "amp.gds"))


if __name__ == "__main__":
    main()
