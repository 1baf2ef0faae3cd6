import os
import sys

import gdstk

# SIZES (finger width in um, fingers)
LAUNCH = [((7.0, 6), (2.6, 3)), ((3.5, 6), (3.5, 24))]
LINE_CELL = [((7.0, 2), (2.6, 1)), ((3.5, 2), (3.5, 8))]
TAP = [((2.0, 1), (1.0, 1), 0.3), ((1.3, 1), (2.0, 1), 0.15)]    # each stage: n, p, gate length
STRING_WIDTHS = [32.63, 32.05, 28.83, 24.16, 19.73, 16.51, 14.93, 14.47]
LEGS = [(0.72, 11.27, 1), (0.72, 5.07, 2), (1.44, 4.99, 4), (2.88, 4.94, 8)]   # res_high_po w, l, switch units
SWITCH_N = (0.5, 0.15)  # lvt, per unit
SWITCH_P = (1.5, 0.35)
STRING_LENGTH = 0.51    # 0.5 leaves the body 0.34 um long in Magic, under its 0.35 um xhrpoly width
STRINGS = 7             # DM-D0, four interpolator strings, D4-DP, DP-DQ
FIRST_LINE_NODE = 8     # junction of D0; the line nodes follow every eight junctions

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
PINS = {"m1": (68, 16, 5), "m2": (69, 16, 5), "m3": (70, 16, 5)}
GRID = 0.005

# PITCHES
FINGER = 0.48
HEAD = 2.08
RES_GAP = 0.48


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        number, pin, textype = PINS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=pin))
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=textype))

    def via(self, x, y):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.rect("m2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# TRANSISTOR

def contact_rows(length, size, pitch, margin):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (length - (count - 1) * pitch - size) / 2
    return [start + i * pitch for i in range(count)]


def mos(lay, x, y, w, fingers, flip, rail, length=0.15):
    """One transistor with its gates on a poly bar and its drains on a bus on the
    bar's side. Sources go to the rail at y - rail (flip mirrors about y), or to a
    bus of their own on the far side when rail is None."""
    sign = -1 if flip else 1
    pitch = length + 0.33

    def put(layer, x0, y0, x1, y1):
        return lay.rect(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

    right = 0.29 + pitch * fingers
    put("diff", 0, 0, right, w)
    last_gate = 0.31 + pitch * (fingers - 1) + length
    for k in range(fingers):
        put("poly", 0.31 + pitch * k, -0.13, 0.31 + pitch * k + length, w + 0.13)
    put("poly", -0.6, w + 0.13, last_gate, w + 0.46)

    # gate contact
    put("licon", -0.52, w + 0.21, -0.35, w + 0.38)
    put("npc", -0.62, w + 0.11, -0.25, w + 0.48)
    put("li", -0.56, w + 0.13, -0.31, w + 0.46)
    put("mcon", -0.52, w + 0.21, -0.35, w + 0.38)
    gate = put("m1", -0.6, w + 0.13, -0.27, w + 0.46)

    # source and drain strips
    drains = []
    sources = []
    for k in range(fingers + 1):
        center = 0.145 + pitch * k
        licons = contact_rows(w, 0.17, 0.34, 0.06)
        for y0 in licons:
            put("licon", center - 0.085, y0, center + 0.085, y0 + 0.17)
        li0 = min(licons[0] - 0.08, w / 2 - 0.18)
        li1 = max(licons[-1] + 0.25, w / 2 + 0.18)
        put("li", center - 0.085, li0, center + 0.085, li1)
        mcons = contact_rows(li1 - li0, 0.17, 0.36, 0.0)
        for y0 in mcons:
            put("mcon", center - 0.085, li0 + y0, center + 0.085, li0 + y0 + 0.17)
        low = li0 + mcons[0] - 0.06
        high = li0 + mcons[-1] + 0.23
        if k % 2 == 0:
            put("m1", center - 0.115, -0.9 if rail is None else -rail, center + 0.115, high)
            sources.append(center)
        else:
            put("m1", center - 0.115, low, center + 0.115, w + 0.9)
            drains.append(center)
    drain = put("m1", drains[0] - 0.115, w + 0.6, drains[-1] + 0.115, w + 0.9)
    source = put("m1", sources[0] - 0.115, -0.9, sources[-1] + 0.115, -0.6) if rail is None else None
    return {"gate": gate, "drain": drain, "source": source, "right": right}


# ROWS AND INVERTERS

class Row:
    """Inverters between a VSS rail below and a VDD rail above, with the wells,
    implants and substrate taps of the whole row."""

    def __init__(self, lay, y, n_width, p_width, gap=0.75, lvt=False):
        self.lay = lay
        self.y = y
        self.gap = gap
        self.lvt = lvt
        self.n_base = y + 0.85 + gap
        self.n_top = self.n_base + n_width + 0.9
        self.jumper = self.n_top + 0.45
        self.p_bottom = self.n_top + 1.8
        self.p_top = self.p_bottom + p_width
        self.top = self.p_top + gap + 0.85
        self.n_width = n_width
        self.p_width = p_width

    def inverter(self, x, n, p, length=0.15):
        (wn, nn), (wp, np_) = n, p
        lay = self.lay
        nmos = mos(lay, x, self.n_base, wn, nn, False, self.gap + 0.05, length)
        pmos = mos(lay, x, self.p_top, wp, np_, True, self.gap + 0.05, length)
        lay.rect("m1", x - 0.6, nmos["gate"][1], x - 0.27, pmos["gate"][3])
        out_x = x + 0.145 + 0.33 + length
        lay.rect("m1", out_x - 0.115, nmos["drain"][1], out_x + 0.115, pmos["drain"][3])
        right = max(nmos["right"], pmos["right"])
        return {"in": x - 0.435, "out": out_x, "next": x + right - 0.03 + 1.0}

    def switch(self, x, units):
        """Pass gate of a leg: drains joined as the output, sources on their own buses."""
        lay = self.lay
        nmos = mos(lay, x, self.n_base, SWITCH_N[0], units, False, None, SWITCH_N[1])
        pmos = mos(lay, x, self.p_top, SWITCH_P[0], units, True, None, SWITCH_P[1])
        out_x = x + 0.145 + 0.33 + SWITCH_N[1]
        lay.rect("m1", out_x - 0.115, nmos["drain"][1], out_x + 0.115, pmos["drain"][3])
        lay.rect("m1", out_x - 0.115, pmos["drain"][1], pmos["drain"][2], pmos["drain"][3])
        right = max(nmos["right"], pmos["right"])
        return {"n_gate": nmos["gate"], "p_gate": pmos["gate"], "out": out_x,
                "n_source": nmos["source"], "p_source": pmos["source"], "next": x + right + 1.57}

    def jump(self, x0, x1):
        self.lay.rect("m1", x0 - 0.115, self.jumper - 0.15, x1 + 0.165, self.jumper + 0.15)

    def finish(self, x0, x1):
        """Rails, taps, wells and implants from x0 to x1."""
        lay = self.lay
        y = self.y
        lay.rect("m1", x0, y, x1, y + 0.85)
        self.taps(x0, x1, y + 0.2, "psdm")
        lay.rect("nsdm", x0 + 0.3, self.n_base - 0.125, x1 - 0.3, self.n_base + self.n_width + 0.125)
        lay.rect("psdm", x0 + 0.3, self.p_bottom - 0.125, x1 - 0.3, self.p_top + 0.125)
        lay.rect("nwell", x0, self.n_base + self.n_width + 1.0, x1, self.top)
        lay.rect("m1", x0, self.p_top + self.gap, x1, self.top)
        self.taps(x0, x1, self.p_top + self.gap + 0.245, "nsdm")
        if self.lvt:
            lay.rect("lvtn", x0 + 0.3, self.n_base - 0.3, x1 - 0.3, self.n_base + self.n_width + 0.3)
            lay.rect("lvtn", x0 + 0.3, self.p_bottom - 0.3, x1 - 0.3, self.p_top + 0.3)

    def taps(self, x0, x1, y, implant):
        lay = self.lay
        lay.rect("tap", x0 + 0.3, y, x1 - 0.3, y + 0.41)
        lay.rect(implant, x0 + 0.175, y - 0.125, x1 - 0.175, y + 0.535)
        lay.rect("li", x0 + 0.3, y + 0.04, x1 - 0.3, y + 0.37)
        for x in contact_rows(x1 - x0 - 0.6, 0.17, 0.34, 0.12):
            lay.rect("licon", x0 + 0.3 + x, y + 0.12, x0 + 0.47 + x, y + 0.29)
        for x in contact_rows(x1 - x0 - 0.6, 0.17, 0.36, 0.05):
            lay.rect("mcon", x0 + 0.3 + x, y + 0.12, x0 + 0.47 + x, y + 0.29)


# RESISTOR

def resistor(lay, x, top, w, length):
    """res_high_po along x with its licon heads; returns the right end of the poly."""
    bottom = top - w
    end = x + 2 * HEAD + length
    lay.rect("poly", x, bottom, end, top)
    lay.rect("polyres", x + HEAD, bottom, x + HEAD + length, top)
    lay.rect("npc", x - 0.095, bottom - 0.095, end + 0.095, top + 0.095)
    for head in (x, x + HEAD + length):
        inner = head + HEAD if head == x else head
        slot0 = head + 0.08 if head == x else head
        for y0 in contact_rows(w, 0.19, 0.71, 0.265):
            lay.rect("licon", slot0, bottom + y0, slot0 + 2.0, bottom + y0 + 0.19)
        li0, li1 = (head, inner + 0.08) if head == x else (head - 0.08, head + HEAD)
        lay.rect("li", li0, bottom, li1, top)
        m0, m1 = (head + 0.03, inner - 0.02) if head == x else (head + 0.02, head + HEAD - 0.03)
        lay.rect("m1", m0, bottom + 0.03, m1, top - 0.03)
        for xm in contact_rows(m1 - m0, 0.17, 0.36, 0.06):
            for ym in contact_rows(w - 0.06, 0.17, 0.36, 0.06):
                lay.rect("mcon", m0 + xm, bottom + 0.03 + ym, m0 + xm + 0.17, bottom + 0.03 + ym + 0.17)
    return end


def tap_buffer(row, x):
    """Two inverters whose input strap sits at x."""
    first = row.inverter(x + 0.435, *TAP[0])
    second = row.inverter(first["next"] + 0.6, *TAP[1])
    row.jump(first["out"], second["in"])
    return first, second


# BLOCK

def build():
    lay = Layout("tdc_core")
    pitch = 2 * HEAD + STRING_LENGTH + RES_GAP
    widths = STRING_WIDTHS * STRINGS
    junctions = [i * pitch - RES_GAP / 2 for i in range(len(widths) + 1)]
    nodes = junctions[::FIRST_LINE_NODE]          # DM, D0 to D4, DP, DQ
    # Each line node rises beside its junction and lands on the wide head there,
    # which saves 18 um of m2 against landing on the bridge.
    risers = [x + 0.6 for x in nodes[:-1]] + [nodes[-1] - 0.6]
    narrow = min(STRING_WIDTHS)
    wide = max(STRING_WIDTHS)
    track = 0.7

    # rows and tracks from the top down
    taps = Row(lay, 1.5, max(n[0] for n, p, length in TAP), max(p[0] for n, p, length in TAP))
    top = taps.top + 1.0
    leg_tops = [-wide - 1.2]
    for w, length, units in LEGS[:-1]:
        leg_tops.append(leg_tops[-1] - w - 0.6)
    rpm_bottom = leg_tops[-1] - LEGS[-1][0] - 0.2
    rat_tracks = [rpm_bottom - 0.8 - i * track for i in range(len(LEGS))]
    height = Row(lay, 0.0, SWITCH_N[0], SWITCH_P[0], gap=1.6).top
    switches = Row(lay, rat_tracks[-1] - track - height, SWITCH_N[0], SWITCH_P[0], gap=1.6, lvt=True)
    ratb_tracks = [switches.y - track - i * track for i in range(len(LEGS))]
    channel = ratb_tracks[-1] - 3 * track     # kept off RATB3, which coupled 4 fF into every D node
    n_line = max(n[0] for n, p in LAUNCH + LINE_CELL)
    p_line = max(p[0] for n, p in LAUNCH + LINE_CELL)
    height = Row(lay, 0.0, n_line, p_line).top
    line = Row(lay, channel - 0.8 - height, n_line, p_line)

    # tapped strings
    for k, w in enumerate(widths):
        resistor(lay, k * pitch, 0.0, w, STRING_LENGTH)
    end = len(widths) * pitch - RES_GAP
    for x in junctions:
        lay.rect("m1", x - 0.3, -narrow + 0.03, x + 0.3, -0.03)

    # tap buffers and tap routes
    outputs = []
    for x in junctions:
        first, second = tap_buffer(taps, x)
        if second["next"] > x + pitch:
            raise SystemExit("tap buffer wider than the string pitch")
        lay.via(x, -0.3)
        lay.via(x, taps.jumper)
        lay.rect("m2", x - 0.15, -0.3, x + 0.15, taps.jumper)
        lay.via(second["out"], taps.jumper)
        lay.rect("m2", second["out"] - 0.15, taps.jumper, second["out"] + 0.15, top)
        outputs.append(second["out"])
    for k in range(32):
        x = outputs[FIRST_LINE_NODE + k]
        lay.label("m2", "S%d" % k, x - 0.15, top - 0.5, x + 0.15, top)

    # legs and their switches, right-aligned ahead of each string's far node
    for j in range(STRINGS):
        near, far = risers[j], risers[j + 1]
        leg_end = nodes[j + 1] - 20.0
        x = leg_end + 1.5
        for i, (w, length, units) in enumerate(LEGS):
            start = leg_end - 2 * HEAD - length
            resistor(lay, start, leg_tops[i], w, length)
            middle = leg_tops[i] - w / 2
            lay.rect("m1", near - 0.145, middle - 0.15, start + 0.5, middle + 0.15)
            lay.via(near, middle)
            gate = switches.switch(x, units)
            lay.rect("m1", leg_end - 0.5, middle - 0.15, gate["out"] + 0.145, middle + 0.15)
            lay.via(gate["out"], middle)
            lay.via(gate["out"], switches.jumper)
            lay.rect("m2", gate["out"] - 0.15, switches.jumper, gate["out"] + 0.15, middle)
            pad = gate["n_gate"]
            lay.via(pad[0] + 0.165, (pad[1] + pad[3]) / 2)
            lay.rect("m2", pad[0] + 0.015, ratb_tracks[i], pad[0] + 0.315, (pad[1] + pad[3]) / 2)
            lay.via2(pad[0] + 0.165, ratb_tracks[i])
            pad = gate["p_gate"]
            lay.via(pad[0] + 0.165, (pad[1] + pad[3]) / 2)
            lay.rect("m2", pad[0] + 0.015, (pad[1] + pad[3]) / 2, pad[0] + 0.315, rat_tracks[i])
            lay.via2(pad[0] + 0.165, rat_tracks[i])
            if i == 0:
                n_source, p_source = gate["n_source"], gate["p_source"]
            x = gate["next"]
        lay.rect("m1", n_source[0], n_source[1], far + 0.145, n_source[3])
        lay.rect("m1", p_source[0], p_source[1], far + 0.145, p_source[3])
        lay.via(far, (n_source[1] + n_source[3]) / 2)
        lay.via(far, (p_source[1] + p_source[3]) / 2)

    # implants over every resistor
    lay.rect("psdm", -0.11, rpm_bottom + 0.09, end + 0.11, 0.11)
    lay.rect("rpm", -0.2, rpm_bottom, end + 0.2, 0.2)

    # launch stage
    stage2 = risers[0] - 0.145 - FINGER
    stage1 = stage2 - (0.29 + FINGER * max(LAUNCH[0][0][1], LAUNCH[0][1][1]) + 1.57)
    first = line.inverter(stage1, *LAUNCH[0])
    second = line.inverter(stage2, *LAUNCH[1])
    line.jump(first["out"], second["in"])
    left = first["in"] - 3.5
    lay.rect("m1", left, line.jumper - 0.15, first["in"] + 0.165, line.jumper + 0.15)
    lay.label("m1", "START", left, line.jumper - 0.15, left + 0.5, line.jumper + 0.15)

    # line cells, each driving the node eight junctions on
    for c in range(STRINGS):
        stage_b = risers[c + 1] - 0.145 - FINGER
        stage_a = stage_b - (0.29 + FINGER * max(LINE_CELL[0][0][1], LINE_CELL[0][1][1]) + 1.57)
        a = line.inverter(stage_a, *LINE_CELL[0])
        b = line.inverter(stage_b, *LINE_CELL[1])
        line.jump(a["out"], b["in"])
        lay.via(a["in"], line.jumper)
        lay.rect("m2", a["in"] - 0.15, line.jumper, a["in"] + 0.15, channel)
        lay.via2(a["in"], channel)
        lay.via2(risers[c], channel)
        lay.rect("m3", risers[c] - 0.165, channel - 0.165, a["in"] + 0.165, channel + 0.165)

    # line nodes up to their junctions
    for x, land in zip(risers, [-wide + 0.35] * (len(risers) - 1) + [-narrow + 0.35]):
        lay.via(x, line.jumper)
        lay.via(x, land)
        lay.rect("m2", x - 0.15, line.jumper, x + 0.15, land)

    # rails, straps and supply pins
    right = junctions[-1] + 4.0
    strap_vss = (left - 2.5, left - 0.5)
    strap_vdd = (right + 0.5, right + 2.5)
    for row in (line, switches, taps):
        row.finish(strap_vss[0], strap_vdd[1])
        for x in contact_rows(2.0, 0.3, 0.5, 0.1):
            lay.via(strap_vss[0] + x + 0.15, row.y + 0.425)
            lay.via(strap_vdd[0] + x + 0.15, row.top - 0.425)
    lay.rect("m2", strap_vss[0], line.y, strap_vss[1], taps.top)
    lay.rect("m2", strap_vdd[0], line.y, strap_vdd[1], taps.top)
    lay.label("m2", "VSS", strap_vss[0], line.y, strap_vss[1], line.y + 1.0)
    lay.label("m2", "VDD", strap_vdd[0], taps.top - 1.0, strap_vdd[1], taps.top)

    # interpolator code
    for i in range(len(LEGS)):
        for name, y in (("RAT%d" % i, rat_tracks[i]), ("RATB%d" % i, ratb_tracks[i])):
            lay.rect("m3", strap_vss[0], y - 0.165, end, y + 0.165)
            lay.label("m3", name, strap_vss[0], y - 0.165, strap_vss[0] + 0.5, y + 0.165)
    return lay


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_core.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library = gdstk.Library()
    library.add(build().cell)
    library.write_gds(path)


if __name__ == "__main__":
    main()
