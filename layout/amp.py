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
CHOPPER_ROOM = 10000     # kept free beside the pair and the loads for the chopper switches
SPLIT_GAP = 100          # least distance of a half trunk from the centre line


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
        shift = db.Trans(db.Vector(dx, dy))
        self.instances += [(c, shift * t) for c, t in other.instances]


def mirrored(item, swap):
    """Mirror image about x = 0, with each net renamed to its mirror net."""
    out = Item()
    out.boxes = [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in item.boxes]
    out.ups = [(swap.get(n, n), -x, y) for n, x, y in item.ups]
    out.downs = [(swap.get(n, n), -x, y, layer) for n, x, y, layer in item.downs]
    flip = db.Trans(db.Trans.M90, db.Vector(0, 0))
    out.instances = [(c, flip * t) for c, t in item.instances]
    if item.boxes or item.extent:
        x1, y1, x2, y2 = item.bbox()
        out.extent = (-x2, y1, -x1, y2)
    return out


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
        xc = snap((left + right) / 2) if len(members) % 2 == 0 else centres[members[len(members) // 2]]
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

def ring(item, inner, implant, net, extra_top, ties=1):
    """Tap ring around a box, contacted all round, tied by met1 columns at its top corners."""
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
    yc = outer[3] - mid
    top = outer[3] + extra_top
    for xc in (outer[0] + mid, outer[2] - mid)[:ties]:
        item.box("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        item.box("m1", xc - 160, yc - 160, xc + 160, top)
        item.ups.append((net, xc, top))
    return outer


def group(kind, body, parts, ring_gap=RING_GAP, well="vdd", ties=1):
    """Devices side by side inside a guard ring tied to body.

    kind is "n" (substrate), "p" (n-well), "res" (poly over the substrate) or
    "iso" (p-well in deep n-well, whose n-well ring is tied to well).
    """
    item, _ = side_by_side(parts, STRIP_GAP)
    core = item.bbox()
    inner = (core[0] - ring_gap, core[1] - ring_gap, core[2] + ring_gap, core[3] + ring_gap)
    if kind in ("n", "res"):
        outer = ring(item, inner, "psdm", body, 300, ties)
        top = outer[3] + 300
        extent = outer
    elif kind == "p":
        outer = ring(item, inner, "nsdm", body, 600, ties)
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
    item.instances.append((cell, db.Trans()))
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

def channel_tracks(nets, points, swap, shielded):
    """Tracks of one channel for a mirrored block, bottom to top.

    A p net and its n net share one track, each on its own side of the centre
    line, when neither crosses it. Otherwise they take two neighbouring tracks
    with a vss shield on either side, as do the nets and pairs in shielded, so
    that the p and n trunks see the same neighbours.
    """
    plain, blocks, done = [], [], set()
    for net in nets:
        if net in done:
            continue
        mate = swap.get(net, net)
        done.update((net, mate))
        if mate == net:
            if net in shielded:
                blocks.append([[net]])
            elif net != "vss":
                plain.append([net])
            continue
        p, n = (net, mate) if net in PAIRS else (mate, net)
        left = points.get(p, []) + [-x for x in points.get(n, [])]
        split = max(left) + 200 <= -SPLIT_GAP
        present = [m for m in (p, n) if m in points]
        tracks = [present] if split else [[m] for m in present]
        if split and p not in shielded:
            plain += tracks
        else:
            blocks.append(tracks)
    if not blocks:
        return plain + [["vss"]] if "vss" in nets else plain
    out = plain + [["vss"]]
    for tracks in blocks:
        out += tracks + [["vss"]]
    return out


def assemble(cell, rows, labels, pins_up=(), spare=(), swap=None, shielded=()):
    """Stack rows over channels of met2 trunks and join each net's trunks by met1 risers.

    Source and drain columns rise on met1 to the channel above their row, gate
    and plate drops fall on met3 or met4 to the channel below. A via is placed
    only where a drop meets its own net's trunk. With swap given, the rows are
    mirrored halves about x = 0 and the trunks and risers are drawn mirrored
    too. Without it, trunks are in name order and risers at the left.
    """
    item = Item()
    chan_nets = [[] for _ in range(len(rows) + 1)]
    points = [{} for _ in range(len(rows) + 1)]
    up_list, down_list = [], []
    for i, r in enumerate(rows):
        for net, x, y in r.ups:
            up_list.append((net, x, y, i, i + 1))
        for net, x, y, layer in r.downs:
            down_list.append((net, x, y, layer, i, i))
    for net, x, *_, c in up_list + down_list:
        if net not in chan_nets[c]:
            chan_nets[c].append(net)
        points[c].setdefault(net, []).append(x)
    if swap is None:
        tracks = [[[n] for n in sorted(nets)] for nets in chan_nets]
    else:
        tracks = [channel_tracks(nets, points[c], swap, shielded) for c, nets in enumerate(chan_nets)]

    # PLACEMENT
    y = 0
    chan_y = []
    row_y = []
    for i, r in enumerate(rows):
        chan_y.append(y)
        y += len(tracks[i]) * TRUNK_P + 2 * CHANNEL_GAP
        bx1, by1, bx2, by2 = r.bbox()
        row_y.append(y - by1)
        y += by2 - by1
    chan_y.append(y)
    y += len(tracks[-1]) * TRUNK_P + 2 * CHANNEL_GAP
    height = y

    track_ys = {}
    for c, channel in enumerate(tracks):
        for k, track in enumerate(channel):
            for net in track:
                track_ys.setdefault(net, []).append((c, chan_y[c] + CHANNEL_GAP + k * TRUNK_P + TRUNK_P // 2))

    def trunk_y(c, net):
        return min(ty for cc, ty in track_ys[net] if cc == c)

    for i, r in enumerate(rows):
        item.add(r, 0, row_y[i])

    # RISERS FOR NETS IN SEVERAL CHANNELS AND FOR PINS
    riser_nets = [n for n in track_ys if len(track_ys[n]) > 1 or n in pins_up]
    riser_x = {}
    if swap is None:
        riser_nets.sort(key=lambda n: (n not in pins_up, n))
        x_left = min([0] + [b[1] for b in item.boxes]) - 1000
        for k, net in enumerate(riser_nets):
            riser_x[net] = [x_left - k * RISER_P]
    else:
        # Each riser sits just outside the rows it passes, and outside every riser placed before it
        # over the same height. Signals come first, then vss, the clocks and vdd, so that no clock
        # riser runs beside a signal's.
        reach = [max(-r.bbox()[0], r.bbox()[2]) for r in rows]
        riser_nets.sort(key=lambda n: 1 if n == "vss" else 2 if n in CLOCKS else 3 if n == "vdd" else 0)
        placed = []
        for net in riser_nets:
            mate = swap.get(net, net)
            if net in riser_x or (mate != net and net not in PAIRS and mate in riser_nets):
                continue
            spans = track_ys[net] + track_ys.get(mate, [])
            low, high = min(c for c, _ in spans), max(c for c, _ in spans)
            bottom, top = min(y for _, y in spans), max(y for _, y in spans)
            x = -max(reach[max(low - 1, 0):high]) - 1000
            for px, pb, pt in placed:
                if pb <= top + RISER_P and bottom <= pt + RISER_P:
                    x = min(x, px - RISER_P)
            placed.append((x, bottom, top))
            if mate == net:
                riser_x[net] = [x, -x]
            else:
                riser_x[net], riser_x[mate] = [x], [-x]

    # TRUNKS
    label_xy = {}
    for c, channel in enumerate(tracks):
        for k, track in enumerate(channel):
            ty = chan_y[c] + CHANNEL_GAP + k * TRUNK_P + TRUNK_P // 2
            for net in track:
                xs = points[c].get(net, []) + riser_x.get(net, [])
                if swap is not None and swap.get(net, net) == net:
                    reach = max(abs(x) for x in xs)
                    xs = [-reach, reach]
                item.box("m2", min(xs) - 200, ty - TRUNK_W // 2, max(xs) + 200, ty + TRUNK_W // 2)
                if net in labels and net not in label_xy:
                    item.texts.append(("m2", labels[net], min(xs), ty))
                    label_xy[net] = (min(xs), ty)

    # PINS WITH NO DEVICE, ON A PAD BELOW THE FIRST CHANNEL
    for k, net in enumerate(spare):
        x = k * 2000 - 500
        item.box("m2", x, -1500, x + 1000, -500)
        item.texts.append(("m2", labels[net], x + 500, -1000))

    # DROPS
    for net, x, yy, i, c in up_list:
        yy += row_y[i]
        ty = trunk_y(c, net)
        item.box("m1", x - DROP1_W // 2, yy - 10, x + DROP1_W // 2, ty + 160)
        item.box("via1", x - 75, ty - 75, x + 75, ty + 75)
    for net, x, yy, layer, i, c in down_list:
        yy += row_y[i]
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
    for net, xs in riser_x.items():
        ys = [ty for _, ty in track_ys[net]]
        top = height if net in pins_up else max(ys) + 160
        for x in xs:
            item.box("m1", x - 160, min(ys) - 160, x + 160, top)
            for ty in ys:
                item.box("via1", x - 75, ty - 75, x + 75, ty + 75)
        if net in pins_up:
            pin_xy[net] = (xs[0], top)

    for layer, x1, y1, x2, y2 in item.boxes:
        cell.shapes(layout.layer(*L[layer])).insert(db.Box(x1, y1, x2, y2))
    for layer, text, x, y in item.texts:
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    for sub, trans in item.instances:
        cell.insert(db.CellInstArray(sub.cell_index(), trans))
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

PAIRS = {"xp": "xn", "yp": "yn", "mp": "mn", "outp": "outn", "inp": "inn", "vddp": "vddn",
         "cap_ap": "cap_an", "cap_bp": "cap_bn", "senp": "senn", "refp_top": "refn_top",
         "refp_bottom": "refn_bottom", "vrefp": "vrefn"}
SWAP = {**PAIRS, **{n: p for p, n in PAIRS.items()}}
CLOCKS = ("p1", "p1b", "p2", "p2b")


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


def spacer(width):
    item = Item()
    item.extent = (0, 0, width, 0)
    return item


def mirrored_row(left, centre=None, stand_ins=None, gap=ITEM_GAP):
    """A centre item on x = 0 with the left items, outermost first, and their mirror images.

    stand_ins maps the index of a left item to an unpaired item drawn in its
    mirrored slot instead of the mirror image.
    """
    stand_ins = stand_ins or {}
    out, half = Item(), Item()
    edge = -gap // 2
    height = 0
    if centre:
        cx1, cy1, cx2, cy2 = centre.bbox()
        dx = snap(-(cx1 + cx2) / 2)
        out.add(centre, dx, -cy1)
        edge = cx1 + dx
        height = cy2 - cy1
    slots = {}
    for k in reversed(range(len(left))):
        bx1, by1, bx2, by2 = left[k].bbox()
        x = edge - gap - bx2
        target = out if k in stand_ins else half
        target.add(left[k], x, -by1)
        slots[k] = (x + bx1, x + bx2)
        edge = x + bx1
        height = max(height, by2 - by1)
    out.add(half, 0, 0)
    out.add(mirrored(half, SWAP), 0, 0)
    for k, item in stand_ins.items():
        bx1, by1, bx2, by2 = item.bbox()
        out.add(item, snap(-(slots[k][0] + slots[k][1]) / 2 - (bx1 + bx2) / 2), -by1)
    out.extent = (edge, 0, -edge, height)
    return out


def amp(switch, switch_pins, switch_labels):
    cell = layout.create_cell("amp")
    n, p = "n", "p"
    sw = SWITCH_W, SWITCH_L

    def boot(a, b, on):
        return macro(switch, switch_pins, {"a": a, "b": b, "on": on, "vdd": "vdd", "vss": "vss"}, 3500)

    # CMFB OUTPUT SWITCHES
    # The vrefn switch is drawn in the slot that mirrors the vrefp bootswitch.
    vrefn_switch = group(n, "vss", [strip("nlvt", *sw, ["vrefn", "refn_bottom"], ["p2"])])    # xsrn
    sense_dummy = group(n, "vss", [strip(n, *sw, ["sense", "sense"], ["p1b"])], ties=2)        # xds
    boot_row = mirrored_row([boot("vrefp", "refp_bottom", "p2"), boot("senp", "refp_bottom", "p1")],
                            sense_dummy, {0: vrefn_switch})

    # REFRESH AND SENSE CAPS, SWITCHES
    battery_switches = group(n, "vss", [
        strip(n, *sw, ["vrep", "cap_ap", "xp"], ["p2", "p1"]),                 # xsap1, xsap2
        strip(n, *sw, ["vren", "cap_bp", "yp"], ["p2", "p1"]),                 # xsbp1, xsbp2
        strip(n, DUMMY_W, SWITCH_L, ["yp", "yp"], ["p2"]),                     # xdyp
    ])
    cmfb_switches = group(n, "vss", [
        strip(n, *sw, ["vbd", "refp_top", "sense", "refn_top", "vbd"], ["p2", "p1", "p1", "p2"]),  # xsbp, xssp, xssn, xsbn
    ], ties=2)
    sense = [mim(CS_SIDE, "sense", "senp") for _ in range(SENSE_UNITS)]
    switch_row = mirrored_row([mim(CS_SIDE, "refp_top", "refp_bottom")] + sense + [battery_switches], cmfb_switches)

    # BATTERY CAPS, LOADS, CMFB DIODE AND STEERING
    loads = interleave(LOAD_UNITS, "p", "n")
    steering = ["icm", "vss"] * (STEER_UNITS // 4) + ["icm"]
    nmos = group(n, "vss", [
        strip(n, STEER_W, STEER_L, steering, ["sense"] * (STEER_UNITS // 2)),  # xms1, xms2
        strip(n, LOAD_W, LOAD_L, ["icm", "vss"], ["icm"]),                     # xmd1
        strip(n, LOAD_W, LOAD_L, shared_source(loads, {"p": "xp", "n": "xn"}, "vss"), ["icm"] * len(loads)),
        strip(n, LOAD_W, LOAD_L, ["vss", "icm"], ["icm"]),                     # xmd2
        strip(n, STEER_W, STEER_L, steering, ["sense"] * (STEER_UNITS // 2)),  # xms3, xms4
    ], ties=2)
    battery = [mim(CB_SIDE, "cap_bp", "cap_ap"), mim(CB_SIDE, "yp", "xp")]
    load_row = mirrored_row(battery + [spacer(CHOPPER_ROOM)], nmos)

    # OUTPUT NMOS AND NULLING RESISTORS
    outputs = interleave(OUT_UNITS, "p", "n")
    output_nmos = group(n, "vss", [
        strip(n, OUTN_W, OUTN_L, shared_source(outputs, {"p": "outp", "n": "outn"}, "vss"),
              [{"p": "yp", "n": "yn"}[f] for f in outputs]),
    ], ties=2)
    resistor_p = group("res", "vss", [resistor("mp", "xp")], ring_gap=1000)
    output_row = mirrored_row([resistor_p], output_nmos)

    # INPUT PAIR IN ITS OWN WELL, TWO ROWS
    def pair_row(a, b):
        fingers = interleave(PAIR_FINGERS // 2, a, b)
        drains = shared_source(fingers, {"p": "xp", "n": "xn"}, "tail")
        gates = [{"p": "inp", "n": "inn"}[f] for f in fingers]
        main = strip(p, PAIR_W, PAIR_L, drains, gates)
        dummies = [strip(p, PAIR_W, PAIR_L, ["tail", "tail"], ["tail"]) for _ in range(2)]
        return mirrored_row([spacer(CHOPPER_ROOM)], group(p, "tail", [dummies[0], main, dummies[1]], ties=2))

    # TAIL BETWEEN THE OUTPUT PMOS UNITS
    units = []
    for k in range(OUT_UNITS):
        side = "p" if k % 2 == 0 else "n"
        units.append(strip(p, OUTP_W, OUTP_L, ["vdd" + side, "out" + side], ["x" + side]))
    tail = strip(p, TAIL_W, TAIL_L, ["tail", "vdd"] * (TAIL_UNITS // 2) + ["tail"], ["vbp"] * TAIL_UNITS)
    pmos = group(p, "vdd", units + [tail] + [mirrored(u, SWAP) for u in reversed(units)], ties=2)
    pmos_row = mirrored_row([], pmos)

    # MILLER UNITS
    miller = [mim(CC_SIDE, *{"p": ("mp", "outp"), "n": ("mn", "outn")}[f])
              for f in interleave(MILLER_UNITS, "p", "n")]

    rows = [boot_row, switch_row, load_row, output_row, pair_row("p", "n"), pair_row("n", "p"), pmos_row,
            mirrored_row(miller[:MILLER_UNITS])]
    ports = ("inp inn outp outn senp senn vddp vddn vbp vrep vren vbd icm vrefp vrefn "
             "p1 p1b p2 p2b vdd vss").split()
    labels = {net: net for net in ports}
    labels.update({net: "xop/" + net for net in ("xp", "xn", "yp", "yn", "cap_ap", "cap_bp", "cap_an", "cap_bn")})
    labels["sense"] = "xcm/sense"
    assemble(cell, rows, labels, spare=["p2b"], swap=SWAP,      # p2b reaches no device of the cmfb
             shielded=("xp", "yp", "mp", "outp") + CLOCKS)

    # BOOSTED NODES, LEFT TO RIGHT AS PLACED
    placed = sorted(cell.each_inst(), key=lambda inst: inst.trans.disp.x)
    for name, inst in zip(("xbrp", "xbop", "xbon"), placed):
        for net in ("top", "bottom"):
            point = inst.trans * db.Point(*switch_labels[net])
            cell.shapes(layout.layer(*TEXT["m2"])).insert(db.Text(f"xcm/{name}/{net}", db.Trans(point)))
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
