import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# GEOMETRY (nm)
PITCH_SD = 280           # licon plus its spacing to both gates
TRACK_PITCH = 460        # met2 tracks 0.29 um wide, so via ends on neighbours keep 0.14 um


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """Boxes and labels in one cell, with an optional mirror and offset."""

    def __init__(self, layout, cell, dx=0, dy=0, flip_x=None, flip_y=None):
        self.layout = layout
        self.cell = cell
        self.dx, self.dy = dx, dy
        self.flip_x, self.flip_y = flip_x, flip_y

    def at(self, dx=0, dy=0, flip_x=None, flip_y=None):
        return Canvas(self.layout, self.cell, dx, dy, flip_x, flip_y)

    def x(self, value):
        return self.dx + (self.flip_x - value if self.flip_x is not None else value)

    def y(self, value):
        return self.dy + (self.flip_y - value if self.flip_y is not None else value)

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((self.y(y1), self.y(y2)))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(xa, ya, xb, yb))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text, half=100):
        self.square(layer, x, y, half)
        self.square(PIN[layer], x, y, half)
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(self.x(x), self.y(y))))


# CONTACTS AND VIAS
def via1(canvas, x, y):
    canvas.square(VIA1, x, y, 75)


def via2(canvas, x, y):
    canvas.square(VIA2, x, y, 100)


def via3(canvas, x, y):
    canvas.square(VIA3, x, y, 100)


def mcon_column(canvas, x, y1, y2):
    """Mcons at their pitch along a li strip from y1 to y2; returns the span of the cuts."""
    count = max(1, (y2 - y1 - 170) // 360 + 1)
    span = (count - 1) * 360 + 170
    start = y1 + ((y2 - y1 - span) // 10) * 5
    for index in range(count):
        canvas.square(MCON, x, start + index * 360 + 85, 85)
    return start, start + span


def stack12(canvas, x, y):
    """Via1 with its met1 and met2 landings."""
    via1(canvas, x, y)
    canvas.box(MET1, x - 130, y - 160, x + 130, y + 160)
    canvas.box(MET2, x - 160, y - 145, x + 160, y + 145)


def stack23(canvas, x, y):
    via2(canvas, x, y)
    canvas.box(MET2, x - 185, y - 145, x + 185, y + 145)
    canvas.box(MET3, x - 250, y - 250, x + 250, y + 250)


def stack34(canvas, x, y):
    via3(canvas, x, y)
    canvas.box(MET3, x - 250, y - 250, x + 250, y + 250)
    canvas.box(MET4, x - 250, y - 250, x + 250, y + 250)


# DEVICES
class Terminal:
    def __init__(self, net, x, lo, hi):
        self.net, self.x, self.lo, self.hi = net, x, lo, hi


def mos_width(l, nf, reach=500):
    return 145 + nf * (nm(l) + PITCH_SD) + reach + 185


def mos(canvas, x0, y0, up, w, l, nf, d, g, s, mirror=False, reach=500):
    """A MOS of nf fingers with its diffusion from y0 and its gate contact towards
    the channel (up, or down when up is False). Returns its terminals."""
    wf, ln = nm(w / nf), nm(l)
    width = mos_width(l, nf, reach)
    local = canvas.at(x0, y0, width if mirror else None, None if up else 0)
    pitch = ln + PITCH_SD
    columns = [145 + i * pitch for i in range(nf + 1)]
    x_gate = columns[-1] + reach
    terminals = []

    # diffusion and gates
    local.box(DIFF, 0, 0, columns[-1] + 145, wf)
    for i in range(nf):
        left = columns[i] + 140
        local.box(POLY, left, -130, left + ln, wf + 150)
    local.box(POLY, columns[0] + 140, wf + 150, x_gate + 165, wf + 480)

    # source and drain columns
    count = max(1, (wf - 290) // 340 + 1)
    span = (count - 1) * 340 + 170
    start = ((wf - span) // 10) * 5
    for i, xc in enumerate(columns):
        for k in range(count):
            local.square(LICON, xc, start + k * 340 + 85, 85)
        local.box(LI, xc - 85, start - 80, xc + 85, start + span + 80)
        lo, hi = mcon_column(local, xc, start - 80, start + span + 80)
        local.box(MET1, xc - 130, lo - 60, xc + 130, hi + 60)
        net = s if i % 2 == 0 else d
        terminals.append((net, xc, lo - 60, hi + 60))

    # gate contact
    local.square(LICON, x_gate, wf + 315, 85)
    local.box(NPC, x_gate - 185, wf + 130, x_gate + 185, wf + 500)
    local.box(LI, x_gate - 85, wf + 140, x_gate + 85, wf + 490)
    local.square(MCON, x_gate, wf + 315, 85)
    local.box(MET1, x_gate - 130, wf + 170, x_gate + 130, wf + 460)
    terminals.append((g, x_gate, wf + 170, wf + 460))

    result = []
    for net, xc, lo, hi in terminals:
        ya, yb = sorted((local.y(lo), local.y(hi)))
        result.append(Terminal(net, local.x(xc), ya, yb))
    return result


def res_high_po(canvas, x0, y0, l, a, b):
    """A 0.35 um high-resistance poly resistor along x, body from x0, centred on y0."""
    ln = nm(l)
    head = 2100
    canvas.box(POLY, x0 - head, y0 - 175, x0 + ln + head, y0 + 175)
    canvas.box(POLYRES, x0, y0 - 175, x0 + ln, y0 + 175)
    canvas.box(NPC, x0 - 2195, y0 - 270, x0 + ln + 2195, y0 + 270)
    canvas.box(PSDM, x0 - 2210, y0 - 285, x0 + ln + 2210, y0 + 285)
    canvas.box(RPM, x0 - 2300, y0 - 635, x0 + ln + 2300, y0 + 635)
    terminals = []
    for net, outer in ((a, x0 - head), (b, x0 + ln + head)):
        sign = 1 if outer > x0 else -1
        near, far = outer - sign * 2020, outer - sign * 20
        canvas.box(LICON, near, y0 - 95, far, y0 + 95)
        canvas.box(LI, outer - sign * 2100, y0 - 175, outer + sign * 60, y0 + 175)
        for k in range(5):
            canvas.square(MCON, outer - sign * (245 + k * 360), y0, 85)
        canvas.box(MET1, outer - sign * 2030, y0 - 145, outer + sign * 30, y0 + 145)
        terminals.append(Terminal(net, outer - sign * 245, y0 - 145, y0 + 145))
    return terminals


def mim(canvas, x0, y0, w, l):
    """A cap_mim_m3_1 with its capm from (x0, y0); the top plate is met4 over it."""
    wn, ln = nm(w), nm(l)
    canvas.box(CAPM, x0, y0, x0 + wn, y0 + ln)
    canvas.box(MET3, x0 - 140, y0 - 140, x0 + wn + 140, y0 + ln + 140)
    canvas.box(MET4, x0, y0, x0 + wn, y0 + ln)
    across = (wn - 280 - 200) // 400 + 1
    along = (ln - 280 - 200) // 400 + 1
    sx = x0 + (wn - (across - 1) * 400) // 2
    sy = y0 + (ln - (along - 1) * 400) // 2
    for i in range(across):
        for k in range(along):
            via3(canvas, sx + 5 * ((i * 400) // 5), sy + k * 400)


def tap_strip(canvas, x1, x2, yc, implant):
    """A tap 0.41 um high centred on yc, under its met1 rail 0.48 um high."""
    canvas.box(TAP, x1, yc - 205, x2, yc + 205)
    canvas.box(implant, x1 - 125, yc - 330, x2 + 125, yc + 330)
    count = (x2 - x1 - 240 - 170) // 510 + 1
    start = x1 + (x2 - x1 - (count - 1) * 510) // 2
    start -= start % 5
    for k in range(count):
        canvas.square(LICON, start + k * 510, yc, 85)
    canvas.box(LI, x1 + 100, yc - 165, x2 - 100, yc + 165)
    count = (x2 - x1 - 200 - 170) // 360 + 1
    start = x1 + (x2 - x1 - (count - 1) * 360) // 2
    start -= start % 5
    for k in range(count):
        canvas.square(MCON, start + k * 360, yc, 85)
    canvas.box(MET1, x1, yc - 240, x2, yc + 240)


# ROWS AND CHANNEL
class Device:
    def __init__(self, name, w, l, nf, d, g, s, vt="", reach=500):
        self.name, self.w, self.l, self.nf = name, w, l, nf
        self.d, self.g, self.s, self.vt = d, g, s, vt
        self.reach = reach
        self.width = mos_width(l, nf, reach)
        self.wf = nm(w / nf)


class Row:
    """Devices mirrored about a centre line, the left list drawn outwards from it."""

    def __init__(self, left, right, gap=400, centre_gap=400):
        self.placed = []
        cursor = -centre_gap // 2
        for device in left:
            cursor -= device.width
            self.placed.append((device, cursor, True))
            cursor -= gap
        cursor = centre_gap // 2
        for device in right:
            self.placed.append((device, cursor, False))
            cursor += device.width + gap
        self.x1 = min(x for _, x, _ in self.placed)
        self.x2 = max(x + d.width for d, x, _ in self.placed)
        self.wf = max(d.wf for d, _, _ in self.placed)

    def draw(self, canvas, dx, y0, up):
        terminals = []
        self.pins = {}
        for device, x, mirror in self.placed:
            drawn = mos(canvas, dx + x, y0, up, device.w, device.l, device.nf,
                        device.d, device.g, device.s, mirror, device.reach)
            self.pins[device.name] = drawn
            terminals += drawn
            if device.vt:
                layer = LVTN if device.vt == "lvt" else HVTP
                sign = 1 if up else -1
                canvas.box(layer, dx + x - 200, y0 - sign * 180, dx + x + device.width + 200,
                           y0 + sign * (device.wf + 180))
        return terminals


class Channel:
    """Met2 tracks between the rows, one per net. Nets joined by '|' share a track on
    opposite halves, and a second track of a net takes a suffix after '_'."""

    def __init__(self, canvas, y0, order, step=TRACK_PITCH):
        self.canvas = canvas
        self.y = {}
        self.spans = {}
        self.vias = {}
        sign = 1 if step > 0 else -1
        for k, names in enumerate(order):
            for net in names.split("|"):
                self.y[net] = y0 + sign * 145 + k * step
        self.top = y0 + sign * 290 + (len(order) - 1) * step
        self.strips = []

    def reach(self, net, x):
        span = self.spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        self.vias.setdefault(net, []).append(x)

    def column(self, terminal, rail_net, rail_y):
        """Met1 from a device terminal to its track or, for the rail's net, its rail."""
        x, net = terminal.x, terminal.net
        if net == rail_net:
            y1, y2 = sorted((rail_y, terminal.lo, terminal.hi))[::2]
        else:
            yt = self.y[net]
            y1, y2 = min(terminal.lo, yt - 160), max(terminal.hi, yt + 160)
            beside = [xv for xv in self.vias.get(net, []) if 0 < abs(xv - x) < 320]
            if beside:
                # Columns from both rows can land on one track closer than the via spacing;
                # a met1 bar joins the second to the first via instead.
                xa, xb = sorted((beside[0], x))
                self.canvas.box(MET1, xa - 130, yt - 160, xb + 130, yt + 160)
                self.strips.append((net, xa - 130, yt - 160, xb + 130, yt + 160))
            else:
                via1(self.canvas, x, yt)
                self.reach(net, x)
        self.canvas.box(MET1, x - 130, y1, x + 130, y2)
        self.strips.append((net, x - 130, y1, x + 130, y2))

    def tie(self, net, x, y_from):
        """Met1 from y_from (a rail) to the net's track."""
        yt = self.y[net]
        via1(self.canvas, x, yt)
        y1, y2 = sorted((y_from, yt))
        self.canvas.box(MET1, x - 130, y1 - 160, x + 130, y2 + 160)
        self.strips.append((net, x - 130, y1 - 160, x + 130, y2 + 160))
        self.reach(net, x)

    def riser(self, net, x, y_end):
        """Met3 from the net's track to y_end, with its via2."""
        yt = self.y[net]
        via2(self.canvas, x, yt)
        y1, y2 = sorted((yt, y_end))
        self.canvas.box(MET3, x - 200, y1 - 200, x + 200, y2 + 200)
        self.reach(net, x)

    def finish(self):
        # Clashes are printed, not raised, so that a drawing slip still builds and LVS
        # judges it.
        # Tracks are drawn at minimum width between their via landings, which cuts their
        # capacitance to the neighbouring tracks by about half.
        for net, (x1, x2) in self.spans.items():
            yt = self.y[net]
            self.canvas.box(MET2, x1, yt - 70, x2, yt + 70)
            landings = []
            for x in sorted(self.vias[net]):
                if landings and x - 185 < landings[-1][1] + 200:
                    landings[-1][1] = x + 185
                else:
                    landings.append([x - 185, x + 185])
            for left, right in landings:
                self.canvas.box(MET2, left, yt - 145, right, yt + 145)
        clashes = []
        for i, a in enumerate(self.strips):
            for b in self.strips[i + 1:]:
                if a[0].split("_")[0] != b[0].split("_")[0] and a[1] < b[3] + 140 and b[1] < a[3] + 140 \
                        and a[2] < b[4] + 140 and b[2] < a[4] + 140:
                    clashes.append((a, b))
        for a, b in clashes:
            print("clash", a, b, file=sys.stderr)
        return clashes


# SAMPLER
LATCH_REACH = 900      # gate contacts of the latch and its buffers kept off their drain columns

# The trim devices' gate columns pass beside the tail devices. Beside a drain of the output
# latch they took 0.09 to 0.12 fF from q or qb, and each q edge moved the next threshold by 2 to
# 3 mV at ss_hot.
SAMPLER_N_LEFT = [
    Device("lnp", 2, 0.15, 1, "op", "on", "xp", "lvt", reach=LATCH_REACH),
    Device("bpn", 0.42, 0.15, 1, "opi", "op", "vss", reach=LATCH_REACH),
    Device("inp", 2, 0.15, 1, "xp", "inp", "tail", "lvt"),
    Device("tp", 5.6, 0.35, 2, "xp", "gp", "tail", "lvt"),
    Device("tail_l", 5, 0.15, 2, "tail", "clk", "vss"),
    Device("kqn", 0.42, 0.15, 1, "q", "qb", "vss"),
    Device("setq", 1.26, 0.15, 1, "qb", "opi", "vss"),
]
SAMPLER_N_RIGHT = [
    Device("lnn", 2, 0.15, 1, "on", "op", "xn", "lvt", reach=LATCH_REACH),
    Device("bnn", 0.42, 0.15, 1, "oni", "on", "vss", reach=LATCH_REACH),
    Device("inn", 2, 0.15, 1, "xn", "inn", "tail", "lvt"),
    Device("tn", 5.6, 0.35, 2, "xn", "gn", "tail", "lvt"),
    Device("tail_r", 5, 0.15, 2, "tail", "clk", "vss"),
    Device("kbn", 0.42, 0.15, 1, "qb", "q", "vss"),
    Device("rstq", 1.26, 0.15, 1, "q", "oni", "vss"),
]
SAMPLER_P_LEFT = [
    Device("lpp", 1.5, 0.15, 1, "op", "on", "vdd", reach=LATCH_REACH),
    Device("rstp", 2, 0.15, 2, "op", "clk", "vdd"),
    Device("bpp", 0.42, 0.15, 1, "opi", "op", "vdd", reach=LATCH_REACH),
    Device("rsxp", 3, 0.15, 2, "xp", "clk", "vdd"),
    Device("kqp", 0.84, 0.15, 1, "q", "qb", "vdd"),
]
SAMPLER_P_RIGHT = [
    Device("lpn", 1.5, 0.15, 1, "on", "op", "vdd", reach=LATCH_REACH),
    Device("rstn", 2, 0.15, 2, "on", "clk", "vdd"),
    Device("bnp", 0.42, 0.15, 1, "oni", "on", "vdd", reach=LATCH_REACH),
    Device("rsxn", 3, 0.15, 2, "xn", "clk", "vdd"),
    Device("kbp", 0.84, 0.15, 1, "qb", "q", "vdd"),
]
# The trim gates run between grounded tracks under the n row, away from the clock and the
# latch. The latch's tracks sit in a short channel between the rows, because the wiring of
# op and on sets the regeneration time.
SAMPLER_LOWER = ["inp|inn", "tail", "vss_b", "gp|gn", "vss"]
SAMPLER_TRACKS = ["xp|xn", "opi|oni", "qb", "", "op", "", "on", "", "q", "clk"]


def sampler(layout):
    cell = layout.create_cell("letnull_sampler")
    canvas = Canvas(layout, cell)
    nrow = Row(SAMPLER_N_LEFT, SAMPLER_N_RIGHT)
    prow = Row(SAMPLER_P_LEFT, SAMPLER_P_RIGHT)
    x1 = min(nrow.x1, prow.x1) - 1000
    x2 = max(nrow.x2, prow.x2) + 1000

    # rows
    lower = Channel(canvas, -275, SAMPLER_LOWER, -TRACK_PITCH)
    y_vss = lower.top - 600
    tap_strip(canvas, x1, x2, y_vss, PSDM)
    canvas.box(NSDM, nrow.x1 - 200, y_vss + 330, nrow.x2 + 200, nrow.wf + 125)
    n_terms = nrow.draw(canvas, 0, 0, True)
    channel = Channel(canvas, nrow.wf + 900, SAMPLER_TRACKS)
    y_p = channel.top + 400 + prow.wf
    p_terms = prow.draw(canvas, 0, y_p, False)
    y_vdd = y_p + 605
    tap_strip(canvas, x1, x2, y_vdd, NSDM)
    canvas.box(PSDM, prow.x1 - 200, y_p - prow.wf - 125, prow.x2 + 200, y_vdd - 330)
    canvas.box(NWELL, x1 - 300, y_p - prow.wf - 300, x2 + 300, y_vdd + 500)

    # wiring
    for terminal in n_terms:
        (channel if terminal.net in channel.y else lower).column(terminal, "vss", y_vss)
    for terminal in p_terms:
        channel.column(terminal, "vdd", y_vdd)
    top = y_vdd + 500
    for net in ("vss", "vss_b"):
        lower.tie(net, nrow.x1 - 500, y_vss)
        lower.tie(net, nrow.x2 + 500, y_vss)

    # gate feeds and hold capacitors
    y_res = y_vss - 205 - 800
    feeds = res_high_po(canvas, -9780, y_res, 7.06, "tp", "gp")
    feeds += res_high_po(canvas, 2720, y_res, 7.06, "gn", "tn")
    ports = {}
    for terminal in feeds:
        stack12(canvas, terminal.x, y_res)
        if terminal.net in ("gp", "gn"):
            stack23(canvas, terminal.x, y_res)
            lower.riser(terminal.net, terminal.x, y_res)
        else:
            ports[terminal.net] = (MET1, terminal.x, y_res)
    y_strap = y_res + 650
    for sign, riser in ((-1, feeds[1].x), (1, feeds[2].x)):
        inner = riser + sign * 1800
        outer = inner + sign * 5000
        mim(canvas, min(inner, outer), y_strap - 4000, 5, 5)
        canvas.box(MET4, inner, y_strap - 300, riser - sign * 200, y_strap + 300)
        via3(canvas, riser, y_strap)
        plate = outer + sign * 140
        tab = plate + sign * 400
        canvas.box(MET3, plate, y_vss - 350, plate + sign * 800, y_vss + 350)
        stack23(canvas, tab, y_vss)
        stack12(canvas, tab, y_vss)

    # ports
    pins = nrow.pins
    for net, x in (("inp", pins["inp"][-1].x), ("inn", pins["inn"][-1].x)):
        lower.riser(net, x, top)
        ports[net] = (MET3, x, top)
    for net, x in (("clk", 0), ("q", x2 - 400)):
        channel.riser(net, x, top)
        ports[net] = (MET3, x, top)

    # The output leaves at the cell's edge, clear of the latch, and qb gets the same riser
    # on the other edge, so that op and on see equal loads.
    channel.riser("qb", x1 + 400, top)
    ports["vss"] = (MET1, x1 + 300, y_vss)
    ports["vdd"] = (MET1, x1 + 300, y_vdd)
    channels = Channels(lower, channel)
    return cell, canvas, channels, ports, (x1, x2, y_vss, y_vdd, top)


class Channels:
    def __init__(self, *channels):
        self.channels = channels

    def finish(self):
        return [clash for channel in self.channels for clash in channel.finish()]


# INTEGRATOR
# The input pair is split in common centroid (in, ref, ref, in) about the centre line.
INTEGRATOR_N_LEFT = [
    Device("ref_a", 2, 0.15, 1, "dp", "ref", "tail", "lvt"),
    Device("in_a", 2, 0.15, 1, "dn", "in", "tail", "lvt"),
    Device("bias", 1, 0.25, 1, "ibias", "ibias", "vss"),
    Device("in1", 2, 0.15, 1, "intb", "int", "vss"),
    Device("rn", 0.42, 0.15, 1, "rstb", "rst", "vss"),
]
INTEGRATOR_N_RIGHT = [
    Device("ref_b", 2, 0.15, 1, "dp", "ref", "tail", "lvt"),
    Device("in_b", 2, 0.15, 1, "dn", "in", "tail", "lvt"),
    Device("tail", 4, 0.25, 4, "tail", "ibias", "vss"),
    Device("qn", 0.42, 0.15, 1, "short", "equ", "vss"),
]
INTEGRATOR_P_LEFT = [
    Device("eq_l", 4, 0.15, 2, "outp", "short", "outn"),
    Device("eqr_l", 0.75, 0.15, 1, "outp", "rstb", "outn"),
    Device("sp", 2, 0.15, 1, "dp", "intb", "outp"),
    Device("pp", 1.5, 0.15, 1, "outp", "rstb", "vdd"),
    Device("dp", 0.6, 0.25, 1, "dp", "int", "vdd", "hvt"),
    Device("de", 2, 0.15, 1, "dn", "int", "dp", "hvt"),
    Device("ip1", 2, 0.15, 1, "intb", "int", "vdd"),
    Device("rp", 0.84, 0.15, 1, "rstb", "rst", "vdd"),
]
INTEGRATOR_P_RIGHT = [
    Device("eq_r", 4, 0.15, 2, "outp", "short", "outn"),
    Device("eqr_r", 0.75, 0.15, 1, "outp", "rstb", "outn"),
    Device("sn", 2, 0.15, 1, "dn", "intb", "outn"),
    Device("pn", 1.5, 0.15, 1, "outn", "rstb", "vdd"),
    Device("dn", 0.6, 0.25, 1, "dn", "int", "vdd", "hvt"),
    Device("qp", 0.84, 0.15, 1, "short", "equ", "vdd"),
]
INTEGRATOR_TRACKS = ["outp", "", "", "outn", "", "dn", "", "dp", "intb", "rstb", "int", "short",
                     "rst", "equ", "tail", "in", "ref", "ibias"]
CP = (2, 1.65)      # integration capacitor on outp, w and l as in the netlist
CN = (1.5, 1.45)    # integration capacitor on outn
CBIAS = (14, 14)


def integrator(layout):
    cell = layout.create_cell("letnull_integrator")
    canvas = Canvas(layout, cell)
    prow = Row(INTEGRATOR_P_LEFT, INTEGRATOR_P_RIGHT)
    nrow = Row(INTEGRATOR_N_LEFT, INTEGRATOR_N_RIGHT)
    x1 = min(nrow.x1, prow.x1) - 1000
    x2 = max(nrow.x2, prow.x2) + 1000

    # rows
    y_vdd = -605
    tap_strip(canvas, x1, x2, y_vdd, NSDM)
    canvas.box(PSDM, prow.x1 - 200, y_vdd + 330, prow.x2 + 200, prow.wf + 125)
    canvas.box(NWELL, x1 - 300, y_vdd - 500, x2 + 300, prow.wf + 300)
    p_terms = prow.draw(canvas, 0, 0, True)
    channel = Channel(canvas, prow.wf + 900, INTEGRATOR_TRACKS)
    y_n = channel.top + 400 + nrow.wf
    n_terms = nrow.draw(canvas, 0, y_n, False)
    y_vss = y_n + 605
    tap_strip(canvas, x1, x2, y_vss, PSDM)
    canvas.box(NSDM, nrow.x1 - 200, y_n - nrow.wf - 125, nrow.x2 + 200, y_vss - 330)

    # wiring
    for terminal in n_terms:
        channel.column(terminal, "vss", y_vss)
    for terminal in p_terms:
        channel.column(terminal, "vdd", y_vdd)

    # integration capacitors over the rows, one bottom plate, top plates strapped to the risers
    y_cap = y_vss + 1200
    risers = {"outp": prow.pins["sp"][0].x, "outn": prow.pins["sn"][0].x}
    placed = [(net, risers[net] - nm(size[0]) // 2, size) for net, size in (("outp", CP), ("outn", CN))]
    height = max(nm(CP[1]), nm(CN[1]))
    for net, x, size in placed:
        mim(canvas, x, y_cap, *size)
        strap = risers[net]
        y_track = channel.y[net]
        canvas.box(MET4, strap - 200, y_track - 200, strap + 200, y_cap + 500)
        stack34(canvas, strap, y_track)
        via2(canvas, strap, y_track)
        channel.reach(net, strap)
    left = placed[0][1] - 140
    right = placed[1][1] + nm(CN[0]) + 140
    canvas.box(MET3, left, y_cap - 140, right, y_cap + height + 140)
    for x, inward in ((left - 400, 1), (right + 400, -1)):
        canvas.box(MET3, x - 400, y_vss - 300, x + 400, y_cap + 500)
        canvas.box(MET3, x, y_cap, x + inward * 800, y_cap + 500)
        stack23(canvas, x, y_vss)
        stack12(canvas, x, y_vss)
    top = y_cap + height + 500

    # bias filter beside the rows
    x_stack = x2 - 400
    y_track = channel.y["ibias"]
    stack23(canvas, x_stack, y_track)
    stack34(canvas, x_stack, y_track)
    channel.reach("ibias", x_stack)
    x_cap = x_stack + 250 + 1540
    mim(canvas, x_cap, y_vss + 1000 - nm(CBIAS[1]), *CBIAS)
    canvas.box(MET4, x_stack, y_track - 250, x_cap, y_track + 250)
    plate = x_cap + nm(CBIAS[0]) + 140
    canvas.box(MET3, plate - 300, y_vss - 400, plate + 800, y_vss + 400)
    stack23(canvas, plate + 400, y_vss)
    stack12(canvas, plate + 400, y_vss)
    for y in (y_vss, y_vdd):
        canvas.box(MET1, x2 - 500, y - 240, plate + 800, y + 240)
    x2 = plate + 800

    # ports
    ports = {}
    bottom = y_vdd - 500
    for net, x in risers.items():
        channel.riser(net, x, bottom)
        ports[net] = (MET3, x, bottom)
    for net in ("in", "ref", "int", "rst", "equ", "ibias"):
        ports[net] = (MET2, channel.spans[net][1], channel.y[net])
    ports["vss"] = (MET1, x1 + 300, y_vss)
    ports["vdd"] = (MET1, x1 + 300, y_vdd)
    return cell, canvas, channel, ports, (x1, x2, y_vss, y_vdd, top)


# RECEIVER HALF
SAMPLERS = (("ep", -1), ("d", 0), ("en", 1))
BUSES = ["smp", "vss"]
OUTPUT_SPACING = 4000


def rxhalf(layout):
    top = layout.create_cell("letnull_rxhalf")
    canvas = Canvas(layout, top)
    s_cell, _, s_channel, s_ports, s_frame = sampler(layout)
    s_channel.finish()
    i_cell, _, i_channel, i_ports, i_frame = integrator(layout)
    i_channel.finish()
    sx1, sx2, s_vss, s_vdd, s_top = s_frame
    ix1, ix2, i_vss, i_vdd, i_top = i_frame
    pitch = sx2 - sx1
    left, right = -pitch // 2 - pitch - 2000, pitch // 2 + pitch + 2000
    for _, k in SAMPLERS:
        top.insert(db.CellInstArray(s_cell.cell_index(), db.Trans(k * pitch, 0)))

    # buses between the samplers and the integrator
    # The outputs run on met4, far apart, because their wiring is part of the integration
    # capacitance and their coupling counts twice for a differential signal.
    buses = Channel(canvas, s_top + 300, BUSES)
    y_out = {"outp": buses.top + 900, "outn": buses.top + 900 + OUTPUT_SPACING}
    i_dy = y_out["outn"] + 200 + 300 + 500 + 605
    top.insert(db.CellInstArray(i_cell.cell_index(), db.Trans(0, i_dy)))
    reach = {"outp": [], "outn": []}
    drops = []
    for name, k in SAMPLERS:
        for net, bus in (("inp", "outp"), ("inn", "outn")):
            _, x, y = s_ports[net]
            drops.append((bus, x + k * pitch, y))
        _, x, y = s_ports["clk"]
        buses.riser("smp", x + k * pitch, y)
        for net, port in (("tp", "_tp"), ("tn", "_tn"), ("q", "")):
            layer, x, y = s_ports[net]
            canvas.label(layer, x + k * pitch, y, name + port)
    for net in ("outp", "outn"):
        _, x, y = i_ports[net]
        drops.append((net, x, y + i_dy))
    for net, x, y in drops:
        y1, y2 = sorted((y, y_out[net]))
        canvas.box(MET3, x - 200, y1 - 200, x + 200, y2 + 200)
        via3(canvas, x, y_out[net])
        reach[net].append(x)
    for net, xs in reach.items():
        canvas.box(MET4, min(xs) - 250, y_out[net] - 200, max(xs) + 250, y_out[net] + 200)
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if b - a < 700:
                canvas.box(MET3, a, y_out[net] - 200, b, y_out[net] + 200)

    # supplies: vss outside vdd on both sides
    for sign in (-1, 1):
        x_vss, x_vdd = sign * (pitch // 2 + pitch + 1500), sign * (pitch // 2 + pitch + 500)
        y_top_vss = i_vss + i_dy
        canvas.box(MET1, x_vss - 240, s_vss - 240, x_vss + 240, y_top_vss + 240)
        canvas.box(MET1, x_vdd - 240, s_vdd - 240, x_vdd + 240, i_vdd + i_dy + 240)
        edge_s, edge_i = sign * (pitch // 2 + pitch), sign * (ix2 if sign > 0 else -ix1)
        canvas.box(MET1, edge_s, s_vss - 240, x_vss, s_vss + 240)
        canvas.box(MET1, edge_s, s_vdd - 240, x_vdd, s_vdd + 240)
        canvas.box(MET1, edge_i, y_top_vss - 240, x_vss, y_top_vss + 240)
        canvas.box(MET1, edge_i, i_vdd + i_dy - 240, x_vdd, i_vdd + i_dy + 240)
        for bus in ("vss",):
            stack12(canvas, x_vss, buses.y[bus])
            buses.reach(bus, x_vss)
    buses.finish()

    # ports and probed nets
    for net in ("in", "ref", "int", "rst", "equ", "ibias"):
        layer, x, y = i_ports[net]
        canvas.label(layer, x, y + i_dy, net)
    canvas.label(MET2, buses.spans["smp"][1], buses.y["smp"], "smp")
    for net in ("outp", "outn"):
        canvas.label(MET4, max(reach[net]), y_out[net], net)
    canvas.label(MET1, left + 1000, s_vss, "vss")
    canvas.label(MET1, left + 2000, s_vdd, "vdd")
    return top


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    if "--integrator" in sys.argv or "--sampler" in sys.argv:
        block = integrator if "--integrator" in sys.argv else sampler
        cell, canvas, channel, ports, frame = block(layout)
        channel.finish()
        for net, (layer, x, y) in ports.items():
            canvas.label(layer, x, y, net)
    else:
        rxhalf(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
