#!/usr/bin/env python3
"""Draw canary_bank and canary_sense on SKY130 with klayout.db.

Usage: canary_core.py OUTDIR [--png FILE]
"""

import sys

import klayout.db as db

# device sizes (w, l) in um, as in cells/canary_bank.spice and cells/canary_sense.spice
BANK = {
    "pd": (0.64, 0.15), "pu": (0.42, 0.5), "pg": (0.42, 0.15),
    "foot": (1.0, 0.5), "feed": (4.0, 0.5),
    "source": (0.42, 8.0), "mirror": (0.42, 0.15), "lift": (0.42, 0.15), "root": (0.42, 0.15),
    "crst_n": (0.42, 0.15), "crst_p": (0.84, 0.15), "wl_n": (0.42, 0.15), "wl_p": (0.84, 0.15),
    "pre_bl": (0.42, 0.15), "pre_blb": (0.42, 0.5), "wr_bl": (0.84, 0.5), "wr_blb": (0.84, 0.15),
}
BIAS_UNITS = 32
ROOT_HOLD = (10.0, 10.0)
CANARIES = 8

SENSE = {
    "src": (0.42, 8.0), "fol": (0.42, 0.5), "tail_source": (0.42, 8.0), "tail": (0.42, 0.15),
    "in": (0.42, 1.0), "cross_p": (0.42, 0.15), "cross_n": (0.42, 1.0), "diode": (0.42, 1.0),
    "clear": (0.42, 0.15), "store": (0.42, 1.0), "hold_n": (0.42, 0.15), "hold_p": (0.42, 0.15),
    "hold_source": (0.42, 8.0), "out_n": (0.42, 0.15), "out_p": (0.42, 0.15),
    "clk_n": (0.84, 0.15), "clk_p": (1.68, 0.15), "bias": (0.42, 8.0),
}
HOLD_CAP = (4.5, 4.5)
DECOUPLE = (7.0, 7.0)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16)}

SD = 0.29      # contacted source or drain, the schematic's junction areas
PITCH = 0.4    # met2 tracks
STUB = 0.14    # met1 from a pad to its track


def snap(value):
    return round(value * 1000) / 1000


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.implants = {"nsdm": db.Region(), "psdm": db.Region()}
        self.tap_implants = {"nsdm": db.Region(), "psdm": db.Region()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if layer in self.implants:
            self.implants[layer].insert(shape.to_itype(self.layout.dbu))
        else:
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def pin(self, layer, x1, y1, x2, y2, name):
        self.box(layer, x1, y1, x2, y2)
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(shape)
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(name, shape.center().x, shape.center().y))

    def label(self, layer, x, y, name):
        """Names an inner net in the extraction without making it a port."""
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(name, snap(x), snap(y)))

    def finish(self):
        # a tap's implant is cut out of the opposite implant of its row
        for layer, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
            region = (self.implants[layer] + self.tap_implants[layer]).merged() - self.tap_implants[other]
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a box."""
        nx = max(1, int((x2 - x1 + space + 1e-6) / (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-6) / (size + space)))
        x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * (size + space), y0 + j * (size + space),
                         x0 + i * (size + space) + size, y0 + j * (size + space) + size)
        return y0, y0 + ny * size + (ny - 1) * space

    # devices

    def mos(self, x, y, size, gate_up=True, contact_x=None, contact=True):
        """Transistor with diffusion from (x, y): left and right pads and the gate pad, each (x, low, high) on met1."""
        w, l = size
        length = 2 * SD + l
        self.box("diff", x, y, x + length, y + w)
        pads = {}
        for side, xc in (("left", x + SD / 2), ("right", x + length - SD / 2)):
            low, high = self.cuts("licon", xc - 0.085, y + 0.04, xc + 0.085, y + w - 0.04, 0.17, 0.17)
            low, high = min(low - 0.08, y + w / 2 - 0.185), max(high + 0.08, y + w / 2 + 0.185)
            self.box("li", xc - 0.085, low, xc + 0.085, high)
            low, high = self.cuts("mcon", xc - 0.085, low, xc + 0.085, high, 0.17, 0.19)
            low, high = min(low - 0.06, y + w / 2 - 0.185), max(high + 0.06, y + w / 2 + 0.185)
            self.box("met1", xc - 0.115, low, xc + 0.115, high)
            pads[side] = (xc, low, high)

        sign = 1 if gate_up else -1
        edge = y + w if gate_up else y
        far = y - 0.13 if gate_up else y + w + 0.13
        self.box("poly", x + SD, far, x + SD + l, edge + sign * (0.56 if contact else 0.13))
        if contact:
            xg = x + SD + l / 2 if contact_x is None else contact_x
            self.box("poly", min(xg - 0.135, x + SD), edge + sign * 0.23, max(xg + 0.135, x + SD + l), edge + sign * 0.56)
            pads["gate"] = self.poly_contact(xg, edge + sign * 0.395)
        return pads

    def poly_contact(self, x, y):
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        return (x, y - 0.145, y + 0.145)

    def tap(self, x, y, kind, width=0.41, height=0.41):
        """Tap from (x, y) with its implant, as tall as the devices of its row; returns its met1 pad."""
        self.box("tap", x, y, x + width, y + height)
        self.cuts("licon", x + 0.12, y + 0.12, x + width - 0.12, y + height - 0.12, 0.17, 0.17)
        self.box("li", x + 0.12, y, x + width - 0.12, y + height)
        self.cuts("mcon", x + 0.12, y + 0.12, x + width - 0.12, y + height - 0.12, 0.17, 0.19)
        self.box("met1", x + 0.09, y, x + width - 0.09, y + height)
        implant = db.DBox(snap(x - 0.125), snap(y - 0.125), snap(x + width + 0.125), snap(y + height + 0.125))
        self.tap_implants["nsdm" if kind == "n" else "psdm"].insert(implant.to_itype(self.layout.dbu))
        return (x + width / 2, y, y + height)

    # wires

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def stub(self, pad, y, width=STUB):
        """Met1 from a pad to a via onto the met2 track at y."""
        x, low, high = pad
        if min(abs(y - low), abs(y - high)) < 0.5:
            width = 0.23  # a narrow stub between two wider pads leaves a notch
        self.box("met1", x - width / 2, min(y, low), x + width / 2, max(y, high))
        self.via1(x, y)

    def track(self, y, x1, x2):
        self.box("met2", min(x1, x2) - 0.16, y - 0.13, max(x1, x2) + 0.16, y + 0.13)

    def line(self, x, y1, y2, width=0.23):
        self.box("met1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def mim(self, x, y, size):
        """MIM capacitor from (x, y); the bottom plate is met3 and the top plate met4 over it."""
        w, l = size
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.8)
        self.box("met4", x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)


# canary_bank

CANARY_PITCH = 5.8
RIGHT = 3.4          # 6T columns: q side from 0, qb side ending here
LVT_X = RIGHT + 0.65  # feed above the footer


def canary(d, x0, y, nets):
    """One canary from x0; y holds the rows and tracks. nets gives bl, blb and wl (the dummies' differ)."""
    pd, pu, pg = BANK["pd"], BANK["pu"], BANK["pg"]
    right = x0 + RIGHT

    # rows: access, pull-up, pull-down; the q and qb lines run down to the pins
    pg_q = d.mos(x0, y["A"], pg)
    pg_qb = d.mos(right - 2 * SD - pg[1], y["A"], pg)
    pu_q = d.mos(x0, y["C"], pu, gate_up=False, contact=False)
    pu_qb = d.mos(right - 2 * SD - pu[1], y["C"], pu, gate_up=False, contact=False)
    pd_q = d.mos(x0, y["E"], pd, contact=False)
    pd_qb = d.mos(right - 2 * SD - pd[1], y["E"], pd, contact=False)
    d.line(pg_q["left"][0], 0, pg_q["left"][2])
    d.line(pg_qb["right"][0], 0, pg_qb["right"][2])

    # cross-coupled gates: one poly from each pull-up to its pull-down
    for xl, xr, yc in ((x0 + SD, x0 + SD + pu[1], y["cross_qb"]), (right - SD - pu[1], right - SD, y["cross_q"])):
        d.box("poly", xl, y["E"] + pd[0] + 0.075, xr, y["C"])
        d.poly_contact((xl + xr) / 2, yc)
        d.via1((xl + xr) / 2, yc)
    qb_gate, q_gate = x0 + SD + pu[1] / 2, right - SD - pu[1] / 2
    d.via1(pg_q["left"][0], y["cross_q"])
    d.via1(pg_qb["right"][0], y["cross_qb"])
    d.track(y["cross_q"], pg_q["left"][0], q_gate)
    d.track(y["cross_qb"], qb_gate, pg_qb["right"][0])

    # access devices to the bitlines and wordline, pull-ups to the rail
    d.stub(pg_q["right"], y[nets["bl"]])
    d.stub(pg_qb["left"], y[nets["blb"]])
    d.stub(pg_q["gate"], y[nets["wl"]])
    d.stub(pg_qb["gate"], y[nets["wl"]])
    d.stub(pu_q["right"], y["vrail"])
    d.stub(pu_qb["left"], y["vrail"])
    if nets["bl"] == "vrail":
        d.box("met1", pg_q["right"][0], y["vrail"] - 0.16, pu_q["right"][0], y["vrail"] + 0.16)
        d.box("met1", pu_qb["left"][0], y["vrail"] - 0.16, pg_qb["left"][0], y["vrail"] + 0.16)

    # pull-downs to ground and foot
    d.stub(pd_q["right"], y["vss_low"])
    d.stub(pd_qb["left"], y["foot"])

    # taps between the columns
    middle = x0 + RIGHT / 2 - 0.205
    d.stub(d.tap(middle, y["C"], "n", height=pu[0]), y["vrail"])
    d.stub(d.tap(middle, y["A"], "p", height=pg[0]), y["vss"])
    d.stub(d.tap(middle, y["E"], "p", height=pd[0]), y["vss_low"])

    # implants and the rail's well
    d.box("nsdm", x0 - 0.3, y["A"] - 0.125, x0 + CANARY_PITCH - 0.3, y["A"] + pg[0] + 0.125)
    d.box("nsdm", x0 - 0.3, y["E"] - 0.125, x0 + CANARY_PITCH - 0.3, y["E"] + pd[0] + 0.125)
    d.box("psdm", x0 - 0.125, y["C"] - 0.125, right + 0.125, y["C"] + pu[0] + 0.125)
    d.box("nwell", x0 - 0.2, y["C"] - 0.38, right + 0.22, y["C"] + pu[0] + 0.4)

    # raised foot: feed from vdd above the footer, both lvt
    foot_x = x0 + LVT_X
    feed = d.mos(foot_x, y["A"] + pg[0] - BANK["feed"][0], BANK["feed"])
    foot = d.mos(foot_x, y["foot_device"], BANK["foot"], gate_up=False)
    d.line(feed["right"][0], foot["right"][1], feed["right"][2])
    d.stub(feed["left"], y["vdd"])
    d.stub(feed["gate"], y["root"])
    d.stub(foot["right"], y["foot"])
    d.stub(foot["left"], y["vss_low"])
    d.stub(foot["gate"], y["vknob"])
    d.track(y["foot"], pd_qb["left"][0], feed["right"][0])
    top = y["A"] + pg[0] + 0.18
    d.box("lvtn", foot_x - 0.18, y["foot_device"] - 0.18, foot_x + 2 * SD + 0.5 + 0.18, top)
    d.box("nsdm", foot_x - 0.125, y["foot_device"] - 0.125, foot_x + 2 * SD + 0.5 + 0.125, top - 0.055)
    return {"q": pg_q["left"][0], "qb": pg_qb["right"][0], "foot": feed["right"][0]}


def canary_rows():
    y = {"vknob": 0.7, "foot_device": 1.6}
    y["E"] = 2.95
    y["vss_low"] = y["E"] - 0.9
    y["foot"] = y["E"] - 0.45
    y["cross_qb"] = y["E"] + BANK["pd"][0] + 0.395
    y["cross_q"] = y["cross_qb"] + PITCH
    y["C"] = y["cross_q"] + 0.395
    y["vrail"] = y["C"] + BANK["pu"][0] + 0.3
    y["blb"] = y["vrail"] + 0.5
    y["bl"] = y["blb"] + PITCH
    y["A"] = y["bl"] + 0.35
    y["wl"] = y["A"] + BANK["pg"][0] + 0.54 + 0.35
    y["vss"] = y["wl"] + PITCH
    y["vdd"] = y["vss"] + PITCH
    y["root"] = y["vdd"] + PITCH
    return {key: snap(value) for key, value in y.items()}


def tie(d, pad, gate):
    """Met1 from a source or drain pad to the gate pad beside it (diode or tied gate)."""
    x, low, high = pad
    xg, gate_low, gate_high = gate
    d.box("met1", x - 0.115, min(low, gate_low), x + 0.115, max(high, gate_high))
    d.box("met1", min(x, xg) - 0.115, gate_low, max(x, xg) + 0.115, gate_high)


UNIT_PITCH = 1.8
SOURCE_PITCH = 9.6
SOURCE_COLUMNS = 4


def bias(d, y0):
    """Raise bias above the canaries: root diodes, lift devices, mirror diodes and the long sources."""
    y = {"root_b": y0, "vss_b": y0 + PITCH}
    y["R"] = y["vss_b"] + 0.35
    y["vdd_l"] = y["R"] + BANK["root"][0] + 0.54 + 0.35
    y["root_l"] = y["vdd_l"] + PITCH
    y["L"] = y["root_l"] + 0.35
    y["mirror_m"] = y["L"] + BANK["lift"][0] + 0.54 + 0.35
    y["M"] = y["mirror_m"] + 0.9
    y["vss_m"] = y["M"] + BANK["mirror"][0] + 0.35
    y = {key: snap(value) for key, value in y.items()}
    units = [i * UNIT_PITCH for i in range(BIAS_UNITS)]
    for x in units:
        root = d.mos(x, y["R"], BANK["root"])
        tie(d, root["right"], root["gate"])
        d.stub(root["left"], y["vss_b"])
        d.stub(root["right"], y["root_b"])
        lift = d.mos(x, y["L"], BANK["lift"])
        d.stub(lift["left"], y["vdd_l"])
        d.stub(lift["right"], y["root_l"])
        d.stub(lift["gate"], y["mirror_m"])
        mirror = d.mos(x, y["M"], BANK["mirror"], gate_up=False)
        tie(d, mirror["right"], mirror["gate"])
        d.stub(mirror["gate"], y["mirror_m"])
        d.stub(mirror["left"], y["vss_m"])
    end = units[-1] + 2 * SD + 0.15
    for row in ("R", "L", "M"):
        d.box("nsdm", -0.125, y[row] - 0.125, end + 0.125, y[row] + 0.545)
    d.box("lvtn", -0.18, y["L"] - 0.18, end + 0.18, y["L"] + 0.6)
    d.stub(d.tap(end + 0.4, y["R"], "p"), y["vss_b"])
    d.stub(d.tap(end + 0.4, y["M"], "p"), y["vss_m"])
    for net in ("root_b", "vss_b", "vdd_l", "root_l", "mirror_m", "vss_m"):
        d.track(y[net], 0, end + 0.6)

    # long pfet_01v8_lvt sources, gate and source at vdd, each row over its own two tracks
    w, l = BANK["source"]
    rows = BIAS_UNITS // SOURCE_COLUMNS
    row_y = y["vss_m"] + 0.5
    first = row_y
    for row in range(rows):
        y[f"mirror_s{row}"] = snap(row_y)
        y[f"vdd_s{row}"] = snap(row_y + PITCH)
        device_y = snap(row_y + PITCH + 0.35)
        for column in range(SOURCE_COLUMNS):
            x = column * SOURCE_PITCH
            source = d.mos(x, device_y, BANK["source"], contact_x=x + SD + 0.135)
            tie(d, source["left"], source["gate"])
            d.stub(source["left"], y[f"vdd_s{row}"])
            d.stub(source["right"], y[f"mirror_s{row}"])
            d.box("lvtn", x - 0.18, device_y - 0.18, x + 2 * SD + l + 0.18, device_y + w + 0.18)
            tap_x = x + 2 * SD + l + 0.305
            d.stub(d.tap(tap_x, device_y, "n", height=w), y[f"vdd_s{row}"])
        d.box("psdm", -0.125, device_y - 0.125, tap_x - 0.18, device_y + w + 0.125)
        row_y = device_y + w + 0.54 + 0.35
    source_end = tap_x + 0.41
    for row in range(rows):
        d.track(y[f"mirror_s{row}"], 0, source_end)
        d.track(y[f"vdd_s{row}"], 0, source_end)
    d.box("nwell", -0.5, first + PITCH + 0.35 - 0.5, source_end + 0.3, row_y - 0.2)
    y["top"] = snap(row_y)
    return y, end


def driver(d, x0, y):
    """CRST inverters, wordline driver and the bitline bias, right of the canaries."""
    n_y = y["E"]
    crst_y = snap(n_y + 0.84 + 0.395)
    crstb_y = snap(crst_y + PITCH)
    wl_y = snap(crstb_y + PITCH)
    p_y = snap(wl_y + 0.395)
    n_top = n_y + 0.84
    columns = [
        # x, nmos, pmos, gate track of each, output; a shorter nmos lines up with the output side of its pmos
        (x0, "crst_n", "crst_p", crst_y, crst_y, "crstb"),
        (x0 + 1.5, "wl_n", "wl_p", crstb_y, crstb_y, "wl"),
        (x0 + 3.0, "wr_blb", "pre_blb", crst_y, wl_y, "blb"),
        (x0 + 4.8, None, "wr_bl", None, crstb_y, "bl"),
    ]
    outputs = {}
    for x, nmos, pmos, n_gate, p_gate, output in columns:
        pl = BANK[pmos][1]
        p = d.mos(x, p_y, BANK[pmos], gate_up=False, contact=False)
        gates = [(x + SD, pl, p_gate, p_y)]
        if nmos:
            nl = BANK[nmos][1]
            nx = x + pl - nl
            n = d.mos(nx, n_y, BANK[nmos], contact=False)
            d.stub(n["left"], y["vss_low"])
            d.line(n["right"][0], n["right"][1], p["right"][2])
            if n_gate == p_gate:
                d.box("poly", nx + SD, n_y, nx + SD + nl, p_gate)
            else:
                gates.append((nx + SD, nl, n_gate, n_y + BANK[nmos][0]))
        for poly_left, length, gate_y, edge in gates:
            contact_x = poly_left - SD / 2 if length < 0.27 else poly_left + length / 2
            d.box("poly", poly_left, min(gate_y, edge), poly_left + length, max(gate_y, edge))
            d.box("poly", min(contact_x - 0.135, poly_left), gate_y - 0.165, poly_left + length, gate_y + 0.165)
            d.poly_contact(contact_x, gate_y)
            d.via1(contact_x, gate_y)
            outputs[output + "_gate"] = contact_x
        d.stub(p["left"], y["vdd"])
        outputs[output] = p["right"]
    d.box("nsdm", x0 - 0.125, n_y - 0.125, x0 + 3.0 + 1.08 + 0.125, n_top + 0.125)
    d.box("psdm", x0 - 0.125, p_y - 0.125, x0 + 4.8 + 1.08 + 0.125, p_y + 0.84 + 0.125)
    d.stub(d.tap(x0 + 4.8 + 0.2, n_y, "p"), y["vss_low"])
    ntap = d.tap(x0 + 6.2, p_y, "n", height=0.84)
    d.stub(ntap, y["vdd"])
    d.box("nwell", x0 - 0.3, p_y - 0.38, x0 + 6.2 + 0.41 + 0.3, p_y + 0.84 + 0.38)

    # the blb precharge device's gate on the wordline
    d.via1(outputs["wl"][0], wl_y)
    d.track(wl_y, outputs["wl"][0], x0 + 3.0 + SD + BANK["pre_blb"][1] / 2)

    # outputs to their tracks; crstb also feeds the bitline bias device at the access row
    d.via1(outputs["crstb"][0], crstb_y)
    d.stub(outputs["wl"], y["wl"])
    d.stub(outputs["blb"], y["blb"])
    d.stub(outputs["bl"], y["bl"])
    pre_x = x0 + 7.4
    pre = d.mos(pre_x, y["A"], BANK["pre_bl"])
    d.stub(pre["left"], y["vrail"])
    d.stub(pre["right"], y["bl"])
    d.box("nsdm", pre_x - 0.125, y["A"] - 0.125, pre_x + 0.73 + 0.125, y["A"] + 0.42 + 0.125)
    crstb_high = pre["gate"][1] + 0.145
    d.stub(outputs["crstb"], crstb_high)
    d.track(crstb_high, outputs["crstb"][0], pre["gate"][0])
    d.via1(pre["gate"][0], crstb_high)
    d.track(crstb_y, outputs["crstb"][0], outputs["bl_gate"])
    d.track(crst_y, outputs["crstb_gate"], x0 + 9.0)
    d.pin("met2", x0 + 8.6, crst_y - 0.13, x0 + 9.0, crst_y + 0.13, "crst")
    return pre_x + 0.73


def canary_bank(layout):
    d = Drawing(layout, "canary_bank")
    y = canary_rows()
    outputs = []
    names = ["dummy"] + [str(i) for i in range(CANARIES)] + ["dummy"]
    for i, name in enumerate(names):
        nets = {"bl": "vrail", "blb": "vrail", "wl": "vss"} if name == "dummy" else {"bl": "bl", "blb": "blb", "wl": "wl"}
        outputs.append(canary(d, i * CANARY_PITCH, y, nets))
    end = driver(d, len(names) * CANARY_PITCH + 0.7, y)
    for net in ("vknob", "vss_low", "vrail", "blb", "bl", "wl", "vss", "vdd", "root"):
        d.track(y[net], -1.0, end)
    bias_y, bias_end = bias(d, y["root"] + 0.5)

    # root hold capacitor right of the sources, its top plate led down on met4 to the root track
    cap_x, cap_y = SOURCE_COLUMNS * SOURCE_PITCH + 2.6, bias_y["vss_m"] + 1.5
    d.mim(cap_x, cap_y, ROOT_HOLD)
    d.box("met3", cap_x + 1.0, bias_y["vss_m"] - 0.25, cap_x + 2.0, cap_y)
    d.via2(cap_x + 1.5, bias_y["vss_m"])
    landing = bias_end + 2.0
    d.track(bias_y["root_b"], bias_end, landing)
    d.via2(landing, bias_y["root_b"])
    d.via3(landing, bias_y["root_b"])
    d.box("met4", cap_x + ROOT_HOLD[0] - 1.0, cap_y + 0.5, landing + 0.25, cap_y + 1.0)
    d.box("met4", landing - 0.25, bias_y["root_b"], landing + 0.25, cap_y + 1.0)
    for i in range(CANARIES):
        for net in ("q", "qb"):
            x = outputs[i + 1][net]
            d.pin("met1", x - 0.115, 0, x + 0.115, 0.3, f"{net}{i}")
    for index, side in ((0, "left"), (-1, "right")):
        for net in ("q", "qb"):
            d.label("met1", outputs[index][net], 0.15, f"dummy_{net}_{side}")
        d.label("met1", outputs[index]["foot"], y["foot"], f"xdummy_{side}_foot")

    # risers left of the dummy join each net's tracks
    y.update(bias_y)
    rows = BIAS_UNITS // SOURCE_COLUMNS
    risers = {
        "vss": (-0.6, ["vss_low", "vss", "vss_b", "vss_m"]),
        "vdd": (-1.0, ["vdd", "vdd_l"] + [f"vdd_s{row}" for row in range(rows)]),
        "root": (-1.4, ["root", "root_b", "root_l"]),
        "mirror": (-1.8, ["mirror_m"] + [f"mirror_s{row}" for row in range(rows)]),
    }
    for net, (x, tracks) in risers.items():
        levels = [y[name] for name in tracks]
        d.line(x, min(levels), max(levels))
        for level in levels:
            d.via1(x, level)
            d.track(level, x, 0)
    for net in ("vknob", "vss", "vdd", "vrail"):
        d.track(y[net], -2.6, -1.0)
        d.pin("met2", -2.6, y[net] - 0.13, -2.2, y[net] + 0.13, net)
    d.finish()
    return d


# canary_sense

MIRROR = {"in_q": "in_qb", "side_q": "side_qb", "set": "reset", "reset": "set", "hold": "hold_b", "hold_b": "hold",
          "hold_b_top": "hold_top", "q": "qb"}
COMPARE_PITCH = 21.4
LONG_GAP = 1.4  # centre line to the inner end of the long devices
FOLLOWER = 3.0

# left half of one comparator, u outward from the centre: row, u, size, inner, gate, outer, contact u
COMPARE = {
    "in": ("P", 0.8, "in", "tail", "in_q", "side_q", 1.3),
    "cross_p": ("P", 2.83, "cross_p", "side_q", "reset", "set", None),
    "hold_p": ("P", 5.54, "hold_p", "hold_b_top", "hold", "hold_b", None),
    "clear_set": ("N", 0.45, "clear", "vss", "clkb", "set", None),
    "clear_side": ("N", 1.65, "clear", "vss", "clkb", "side_q", 1.8),
    "cross_n": ("N", 3.27, "cross_n", "set", "reset", "vss", None),
    "hold_n": ("N", 5.54, "hold_n", "vss", "hold", "hold_b", None),
    "diode": ("N", 7.9, "diode", "set", "set", "vss", 8.7),
}
STORES = [0.45, 2.33, 4.21, 7.75]
STORE_CONTACTS = [1.035, 2.9, 5.2, 8.6]


def compare_rows(y0):
    """Rows and tracks of a comparator from its bottom edge."""
    y = {"cs_vss": y0 + 0.6, "cs_hold": y0 + 1.0}
    y["S"] = y["cs_hold"] + 0.35 + 0.2
    y["cn_set"] = y["S"] + 0.42 + 0.54 + 0.35
    y["cn_vss"] = y["cn_set"] + PITCH
    y["N"] = y["cn_vss"] + 0.45
    for level, net in enumerate(["clkb", "set", "reset", "hold_b", "hold", "in"]):
        y["cm_" + net] = y["N"] + 0.42 + 0.395 + level * PITCH
    y["P"] = y["cm_in"] + 0.395
    for level, net in enumerate(["side", "tail", "vss", "in", "hold_b_top", "vdd"]):
        y["c3_" + net] = y["P"] + 0.42 + 0.35 + level * PITCH
    y["T3"] = y["c3_vdd"] + 0.35
    for row, channel in (("T3", "c2"), ("T2", "c1"), ("T1", "c0")):
        base = y[row] + 0.42 + 0.54 + 0.35
        if channel == "c0":
            y["c0_pbias"] = base
            y["landing"] = base + 0.5
            y["vss_top"] = base + 1.1
            break
        y[channel + "_pbias"] = base
        y[channel + "_out"] = base + PITCH
        y[channel + "_vdd"] = base + 2 * PITCH
        y["T2" if row == "T3" else "T1"] = base + 2 * PITCH + 0.35
    y["cap"] = y["vss_top"] + 0.9
    y["cf_vss"] = y["cap"] + HOLD_CAP[1] + 0.14 + 0.6
    y["cf_vdd"] = y["cf_vss"] + PITCH
    y["cf_in"] = y["cf_vdd"] + PITCH
    y["F"] = y["cf_in"] + 0.35
    y["top"] = y["F"] + 0.42 + 0.54 + 0.3
    return {key: snap(value) for key, value in y.items()}


class Half:
    """One side of a comparator: u runs outward from the centre line, nets are named as on the q side."""

    def __init__(self, d, centre, side):
        self.d, self.centre, self.side = d, centre, side

    def x(self, u):
        return self.centre + self.side * u

    def net(self, name):
        return MIRROR.get(name, name) if self.side > 0 else name

    def mos(self, u, y, size, gate_up, contact_u=None, contact=True):
        length = 2 * SD + size[1]
        left = self.x(u + length) if self.side < 0 else self.x(u)
        contact_x = None if contact_u is None else self.x(contact_u)
        pads = self.d.mos(left, y, size, gate_up=gate_up, contact_x=contact_x, contact=contact)
        inner, outer = (pads["right"], pads["left"]) if self.side < 0 else (pads["left"], pads["right"])
        return {"inner": inner, "outer": outer, "gate": pads.get("gate")}


def compare(d, centre, y, index):
    """One comparator centred on x = centre."""
    lines = {}
    for side in (-1, 1):
        h = Half(d, centre, side)
        pads = {}

        # long devices: gates up, sources out, drains in
        for row, channel, below in (("T1", "c0", "c1"), ("T2", "c1", "c2"), ("T3", "c2", "c3")):
            size = SENSE["src" if row == "T1" else "tail_source" if row == "T2" else "hold_source"]
            long = h.mos(LONG_GAP, y[row], size, True, contact_u=LONG_GAP + SD + size[1] / 2)
            d.stub(long["gate"], y[channel + "_pbias"])
            d.stub(long["outer"], y[below + "_vdd"])
            d.stub(long["inner"], y[below + ("_hold_b_top" if row == "T3" else "_out")])

        # short rows facing the middle channel
        for name, (row, u, kind, inner, gate, outer, contact_u) in COMPARE.items():
            size = SENSE[kind]
            joint = gate in ("reset", "hold") and name in ("cross_p", "cross_n", "hold_p", "hold_n")
            pads[name] = h.mos(u, y[row], size, row == "N", contact_u=contact_u, contact=not joint)
        if side < 0:
            pads["out_p"] = h.mos(6.72, y["P"], SENSE["out_p"], False, contact=False)
            pads["out_n"] = h.mos(6.72, y["N"], SENSE["out_n"], True, contact=False)
        for u, contact_u in zip(STORES, STORE_CONTACTS):
            store = h.mos(u, y["S"], SENSE["store"], True, contact_u=contact_u)
            d.stub(store["gate"], y["cn_set"])
            d.stub(store["inner"], y["cs_vss"])
            d.stub(store["outer"], y["cs_hold"])

        # joint gates of the cross pair, the latch and the output inverter: one contact on a poly bar
        joints = [("cross_p", "cross_n", 4.2, "reset"), ("hold_p", "hold_n", 5.5, "hold")]
        if "out_p" in pads:
            joints.append(("out_p", "out_n", 6.7, "hold_b"))
        for p_name, n_name, contact_u, net in joints:
            p_size, n_size = SENSE[pads_kind(p_name)], SENSE[pads_kind(n_name)]
            p_u = COMPARE[p_name][1] if p_name in COMPARE else 6.72
            n_u = COMPARE[n_name][1] if n_name in COMPARE else 6.72
            bar_y = y["cm_" + h.net(net)]
            p_poly = sorted((h.x(p_u + SD), h.x(p_u + SD + p_size[1])))
            n_poly = sorted((h.x(n_u + SD), h.x(n_u + SD + n_size[1])))
            cx = h.x(contact_u)
            d.box("poly", p_poly[0], bar_y, p_poly[1], y["P"])
            d.box("poly", n_poly[0], y["N"] + 0.42, n_poly[1], bar_y)
            d.box("poly", min(p_poly[0], n_poly[0], cx - 0.135), bar_y - 0.165,
                  max(p_poly[1], n_poly[1], cx + 0.135), bar_y + 0.165)
            d.poly_contact(cx, bar_y)
            d.via1(cx, bar_y)

        # drains shared by the p and n rows
        for p_name, p_side, n_name, n_side, net in (("in", "outer", "clear_side", "outer", "side_q"),
                                                    ("cross_p", "outer", "cross_n", "inner", "set"),
                                                    ("hold_p", "outer", "hold_n", "outer", "hold_b"),
                                                    ("out_p", "outer", "out_n", "outer", "flip")):
            if p_name in pads:
                x, low, high = pads[n_name][n_side]
                d.line(x, low, pads[p_name][p_side][2])
                lines[h.net(net)] = x
        d.via1(lines[h.net("set")], y["cm_set"] if side < 0 else y["cm_reset"])
        d.via1(lines[h.net("hold_b")], y["cm_hold_b"] if side < 0 else y["cm_hold"])

        # p row sources and drains up into the channel above
        d.stub(pads["in"]["inner"], y["c3_tail"])
        d.stub(pads["in"]["outer"], y["c3_side"])
        d.stub(pads["cross_p"]["inner"], y["c3_side"])
        d.stub(pads["hold_p"]["inner"], y["c3_hold_b_top"])
        if "out_p" in pads:
            d.stub(pads["out_p"]["inner"], y["c3_vdd"])
        d.stub(d.tap(h.x(8.105) - 0.205, y["P"], "n", height=0.42), y["c3_vdd"])

        # gates into the middle channel
        d.stub(pads["in"]["gate"], y["cm_in"])
        d.stub(pads["clear_set"]["gate"], y["cm_clkb"])
        d.stub(pads["clear_side"]["gate"], y["cm_clkb"])
        tie(d, pads["diode"]["inner"], pads["diode"]["gate"])

        # n row sources and drains down into the channel below
        for name in ("clear_set", "clear_side", "hold_n", "out_n"):
            if name in pads:
                d.stub(pads[name]["inner"], y["cn_vss"])
        d.stub(pads["cross_n"]["outer"], y["cn_vss"])
        d.stub(pads["diode"]["outer"], y["cn_vss"])
        d.stub(pads["clear_set"]["outer"], y["cn_set"])
        d.stub(pads["diode"]["inner"], y["cn_set"])
        d.line(lines[h.net("set")], y["cn_set"], y["N"] + 0.1)
        d.via1(lines[h.net("set")], y["cn_set"])
        d.line(lines[h.net("hold_b")], y["cs_hold"], y["N"] + 0.1)
        d.via1(lines[h.net("hold_b")], y["cs_hold"])
        d.stub(d.tap(h.x(10.135) - 0.205, y["N"], "p", height=0.42), y["cn_vss"])
        d.stub(d.tap(h.x(10.135) - 0.205, y["S"], "p", height=0.42), y["cs_vss"])

        # input pair gate down into the middle channel
        riser = h.x(3.81)
        d.line(riser, y["cm_in"], y["c3_in"], STUB)
        d.via1(riser, y["cm_in"])
        d.via1(riser, y["c3_in"])

        # input follower on the top edge, so that the canary node is only its gate and the pin
        fol = h.mos(FOLLOWER, y["F"], SENSE["fol"], True)
        d.stub(fol["inner"], y["cf_in"])
        d.stub(fol["outer"], y["cf_vss"])
        q = fol["gate"][0]
        d.line(q, fol["gate"][1], y["top"])
        d.pin("met1", q - 0.115, y["top"] - 0.3, q + 0.115, y["top"], f"{h.net('q')}{index}")
        d.stub(d.tap(h.x(FOLLOWER + 2.0) - 0.205, y["F"], "n", height=0.42), y["cf_vdd"])
        d.box("psdm", h.x(FOLLOWER - 0.125), y["F"] - 0.125, h.x(FOLLOWER + 1.08 + 0.125), y["F"] + 0.545)

        # in_q from the long row down to the channel above the p row and up to the hold capacitor
        in_x = h.x(0.58)
        d.line(in_x, y["c3_in"], y["cf_in"], STUB)
        for level in ("c3_in", "c1_out", "landing", "cf_in"):
            d.via1(in_x, y[level])
        d.via2(in_x, y["landing"])
        d.via3(in_x, y["landing"])
        cap_x = h.x(2.2) if side > 0 else h.x(2.2 + HOLD_CAP[0])
        d.mim(cap_x, y["cap"], HOLD_CAP)
        d.box("met4", min(in_x, cap_x + HOLD_CAP[0] / 2) - 0.25, y["landing"] - 0.25,
              max(in_x, cap_x + HOLD_CAP[0] / 2) + 0.25, y["landing"] + 0.25)
        d.box("met4", cap_x + HOLD_CAP[0] / 2 - 0.25, y["landing"] - 0.25, cap_x + HOLD_CAP[0] / 2 + 0.25, y["cap"] + 1)
        tab = h.x(6.4)
        d.box("met3", tab - 0.25, y["vss_top"] - 0.25, tab + 0.25, y["cap"])
        d.via2(tab, y["vss_top"])

        # local tracks
        d.track(y["c1_out"], h.x(0.58), h.x(LONG_GAP + SD / 2))
        d.track(y["c3_side"], h.x(2.235), h.x(2.975))
        d.track(y["c3_in"], h.x(0.58), h.x(3.81))
        d.track(y["cf_in"], h.x(0.58), fol["inner"][0])
        d.track(y["c3_hold_b_top"], h.x(LONG_GAP + SD / 2), h.x(5.685))
        d.track(y["cm_in"], h.x(1.3), h.x(3.81))
        d.track(y["cn_set"], h.x(1.035), h.x(8.6))
        d.track(y["cs_hold"], h.x(1.885), h.x(9.185))

        # implants and wells of the half
        outer_p = 8.31 + 0.125
        for row in ("P", "T1", "T2", "T3"):
            low = 0.365 + 0.125 if row == "P" else LONG_GAP - 0.125
            high = outer_p if row == "P" else LONG_GAP + 2 * SD + 8.0 + 0.125
            d.box("psdm", h.x(low), y[row] - 0.125, h.x(high), y[row] + 0.545)
        for row in ("N", "S"):
            d.box("nsdm", h.x(0.45 - 0.125), y[row] - 0.125, h.x(10.34 + 0.125), y[row] + 0.545)
        d.box("lvtn", h.x(0.8 - 0.18), y["P"] - 0.18, h.x(0.8 + 1.58 + 0.18), y["P"] + 0.6)

    # centre: tail switch between the two halves
    tail = d.mos(centre - 0.365, y["P"], SENSE["tail"], gate_up=False)
    d.stub(tail["gate"], y["cm_clkb"])
    d.stub(tail["right"], y["c3_tail"])
    d.line(centre - 0.22, y["P"], y["c2_out"], STUB)
    d.via1(centre - 0.22, y["c2_out"])
    d.box("psdm", centre - 0.49, y["P"] - 0.125, centre + 0.49, y["P"] + 0.545)
    d.track(y["c3_tail"], centre - 0.945, centre + 0.945)
    d.track(y["c2_out"], centre - LONG_GAP - SD / 2, centre + LONG_GAP + SD / 2)
    d.track(y["cm_set"], lines["set"], centre + 4.2)
    d.track(y["cm_reset"], centre - 4.2, lines["reset"])
    d.track(y["cm_hold_b"], centre - 6.7, centre + 5.5)
    d.track(y["cm_hold"], centre - 5.5, lines["hold"])
    d.box("nwell", centre - COMPARE_PITCH / 2, y["P"] - 0.4, centre + COMPARE_PITCH / 2, y["c0_pbias"] - 0.2)
    d.box("nwell", centre - COMPARE_PITCH / 2, y["F"] - 0.4, centre + COMPARE_PITCH / 2, y["F"] + 0.42 + 0.4)
    x = lines["flip"]
    d.line(x, 0, y["N"] + 0.1)
    d.pin("met1", x - 0.115, 0, x + 0.115, 0.3, f"flip{index}")
    return lines


def pads_kind(name):
    return COMPARE[name][2] if name in COMPARE else name


def canary_sense(layout):
    d = Drawing(layout, "canary_sense")
    y = compare_rows(0.0)
    for index in range(CANARIES):
        compare(d, index * COMPARE_PITCH, y, index)
    end = (CANARIES - 1) * COMPARE_PITCH + COMPARE_PITCH / 2

    # bias stack: long pmos diode in the first long row, two long nmos diodes below
    x = -23.0
    bias_p = d.mos(x, y["T1"], SENSE["bias"], contact_x=x + SD + 4.0)
    d.stub(bias_p["gate"], y["c0_pbias"])
    d.stub(bias_p["left"], y["c1_vdd"])
    d.stub(bias_p["right"], y["c1_pbias"])
    upper = d.mos(x, y["N"], SENSE["bias"], contact_x=x + 8.0)
    tie(d, upper["right"], upper["gate"])
    d.stub(upper["gate"], y["cm_reset"])
    d.stub(upper["left"], y["cn_set"])
    lower = d.mos(x, y["S"], SENSE["bias"], contact_x=x + 8.0)
    tie(d, lower["right"], lower["gate"])
    d.stub(lower["gate"], y["cn_set"])
    d.stub(lower["left"], y["cs_vss"])
    d.track(y["cn_set"], upper["left"][0], lower["gate"][0])
    for row in ("N", "S"):
        d.box("nsdm", x - 0.125, y[row] - 0.125, x + 8.705, y[row] + 0.545)
    d.box("psdm", x - 0.125, y["T1"] - 0.125, x + 8.705, y["T1"] + 0.545)

    # clock inverter, sclk on a joint gate in the middle channel
    x = -13.7
    clk_p = d.mos(x, y["P"], SENSE["clk_p"], gate_up=False, contact=False)
    clk_n = d.mos(x, y["N"], SENSE["clk_n"], contact=False)
    bar = y["cm_hold_b"]
    d.box("poly", x + SD, y["N"] + SENSE["clk_n"][0], x + SD + 0.15, y["P"])
    d.box("poly", x + 0.01, bar - 0.165, x + SD + 0.15, bar + 0.165)
    d.poly_contact(x + SD / 2, bar)
    d.via1(x + SD / 2, bar)
    d.line(clk_n["right"][0], clk_n["right"][1], clk_p["right"][2])
    d.via1(clk_n["right"][0], y["cm_clkb"])
    d.stub(clk_p["left"], y["c3_vdd"])
    d.stub(clk_n["left"], y["cn_vss"])
    d.box("psdm", x - 0.125, y["P"] - 0.125, x + 0.855, y["P"] + SENSE["clk_p"][0] + 0.125)
    d.box("nsdm", x - 0.125, y["N"] - 0.125, x + 0.855, y["N"] + SENSE["clk_n"][0] + 0.125)
    d.stub(d.tap(-20.0, y["P"], "n", height=0.42), y["c3_vdd"])
    d.box("psdm", -20.0 - 0.125, y["P"] - 0.125, -20.0 + 0.535, y["P"] + 0.545)
    d.box("nwell", -23.5, y["P"] - 0.4, -COMPARE_PITCH / 2, y["c0_pbias"] - 0.2)

    # decoupling of pbias to vdd, top plate led to the first pbias track
    cap_x = -22.0
    d.mim(cap_x, y["cap"], DECOUPLE)
    island = cap_x + DECOUPLE[0] + 1.7
    d.via2(island, y["c0_pbias"])
    d.via3(island, y["c0_pbias"])
    d.box("met4", cap_x + DECOUPLE[0] - 1.0, y["c0_pbias"] - 0.25, island + 0.25, y["cap"] + 1.0)
    tab = cap_x + 0.5
    d.box("met3", tab - 0.25, y["landing"] - 0.25, tab + 0.25, y["cap"])
    d.via2(tab, y["landing"])

    # risers join the tracks of each supply and of pbias; two short tracks reach the decoupling capacitor's
    # bottom plate and the upper diode's gate
    ends = {"landing": tab, "cm_reset": upper["gate"][0]}
    risers = {
        "vss": (-24.0, ["cf_vss", "vss_top", "c3_vss", "cn_vss", "cs_vss"]),
        "vdd": (-24.4, ["cf_vdd", "landing", "c1_vdd", "c2_vdd", "c3_vdd"]),
        "pbias": (-24.8, ["c0_pbias", "c1_pbias", "c2_pbias", "cm_reset"]),
    }
    for net, (rx, tracks) in risers.items():
        levels = [y[name] for name in tracks]
        d.line(rx, min(levels), max(levels))
        for name in tracks:
            d.via1(rx, y[name])
            d.track(y[name], rx, ends.get(name, end))
    d.track(y["cm_clkb"], clk_n["right"][0], end)
    d.track(y["cm_hold_b"], -25.6, x + SD / 2)
    d.pin("met2", -25.6, y["cm_hold_b"] - 0.13, -25.2, y["cm_hold_b"] + 0.13, "sclk")
    for net, level in (("vss", "cs_vss"), ("vdd", "c3_vdd")):
        d.track(y[level], -25.6, -24.0)
        d.pin("met2", -25.6, y[level] - 0.13, -25.2, y[level] + 0.13, net)
    d.finish()
    return d


def picture(path):
    """Both cells, the bank above the latches, drawn with the kit's layer colours."""
    import os
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("canary_core")
    y = 0.0
    for build in (canary_sense, canary_bank):
        cell = build(layout).cell
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-box.left, y - box.bottom))))
        y += box.height() + 4.0
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1400, 600)


def main(argv):
    outdir = argv[1]
    for build in (canary_bank, canary_sense):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = build(layout)
        layout.write(f"{outdir}/{drawing.cell.name}.gds")
    if "--png" in argv:
        picture(argv[argv.index("--png") + 1])


if __name__ == "__main__":
    main(sys.argv)
