# ==============================================================================
# gm_array.py  Common-centroid layout of the triode input devices
# ==============================================================================

import os

import pya

# ---- Device sizes ------------------------------------------------------------
# Total width of every device in um. Each device is drawn as two fingers of
# half this width, so a new value must halve onto the 10 nm grid.
DEVICE_W = {
    "p1a": 10.7,  "n1a": 10.7,
    "p1b": 10.7,  "n1b": 10.7,
    "p1c": 10.7,  "n1c": 10.7,
    "p2":  10.0,  "n2":  10.0,
    "p3":  10.0,  "n3":  10.0,
    "p4a": 10.0,  "n4a": 10.0,
    "p4b": 10.0,  "n4b": 10.0,
    "p5a": 10.0,  "n5a": 10.0,
    "p5b": 10.0,  "n5b": 10.0,
    "p6":  10.0,  "n6":  10.0,
    "pr":  10.0,  "nr":  10.0,
}
LENGTH     = "4u"
DUMMY_W    = 5.0

# ---- Placement ---------------------------------------------------------------
# Upper row, left to right. The lower row is the same list reversed and turned
# by 180 degrees, so the two fingers of every device share the array's centre.
# The two halves of Gm4, and of Gm5, take mirrored columns, so each of those
# units fills the same four columns in both rows.
UPPER_ROW  = ["p4a", "n4a", "p5a", "n5a", "p2", "n2", "p6", "n6", "p1a", "n1a", "pr",
              "nr", "p1b", "n1b", "p1c", "n1c", "p3", "n3", "p5b", "n5b", "p4b", "n4b"]

PITCH      = 5.40     # column pitch
ROW_GAP    = 0.80     # active row to dummy row
PAD_BAND   = 0.90     # gate contacts between a row and the first track
GATE_WIRE  = 0.24
DRAIN_WIRE = 0.38     # carries the finger current, kept under the 0.39 um wide-metal class
WIRE_GAP   = 0.22
TIE_GAP    = 1.20     # dummy Activ to substrate tie
TIE_W      = 1.00

# ---- Layers ------------------------------------------------------------------
LAYERS = {
    "activ":  (1, 0),
    "poly":   (5, 0),
    "cont":   (6, 0),
    "m1":     (8, 0),
    "m1pin":  (8, 2),
    "m1text": (8, 25),
    "via1":   (19, 0),
    "m2":     (10, 0),
    "m2pin":  (10, 2),
    "m2text": (10, 25),
    "tgo":    (44, 0),
    "marker": (63, 0),
    "heat":   (51, 0),
}


def main():
    output = globals().get("out", "build/layout/gm_array.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm_array")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def rect(name, x1, y1, x2, y2, trans=pya.DTrans()):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        top.shapes(layer[name]).insert(shape.transformed(trans))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(x, y)))

    # ---- Finger cells ----------------------------------------------------------
    fingers = {}

    def finger_cell(width):
        key = round(width * 1000)
        if key % 10:
            raise SystemExit(f"gm_array.py: finger width {width} um is off the 10 nm grid")
        if key not in fingers:
            fingers[key] = layout.create_cell(
                "nmosHV", "SG13_dev", {"w": f"{key}n", "l": LENGTH, "ng": "1"})
        return fingers[key]

    probe = finger_cell(DUMMY_W)
    finger_x = probe.dbbox_per_layer(layer["activ"]).width()
    poly = probe.dbbox_per_layer(layer["poly"])
    gate_x1 = poly.left
    row_h = max(max(DEVICE_W.values()) / 2, DUMMY_W)

    # Local frame of a finger: Activ from (0, 0), source strip on the left,
    # drain strip on the right, gate contacts below.
    source_x = (0.07, 0.23)
    drain_stub = (finger_x - 0.66, finger_x - 0.02)
    gate_stub = (gate_x1 + 0.80, gate_x1 + 1.06)

    def place(cell, trans):
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def gate_contacts(trans):
        rect("poly", gate_x1, -0.80, gate_x1 + 1.50, poly.bottom, trans)
        for x in (gate_x1 + 0.70, gate_x1 + 1.04):
            rect("cont", x, -0.62, x + 0.16, -0.46, trans)
        rect("m1", gate_x1 + 0.65, -0.67, gate_x1 + 1.25, -0.41, trans)

    # ---- Rows and columns --------------------------------------------------------
    columns = len(UPPER_ROW)
    column_x = [index * PITCH for index in range(-1, columns + 1)]
    nets = [kind + device for device in UPPER_ROW for kind in "dg"]
    track_pitch = sum((DRAIN_WIRE if net[0] == "d" else GATE_WIRE) + WIRE_GAP for net in nets)
    upper_y = 0.0
    lower_y = -(PAD_BAND + track_pitch - WIRE_GAP + PAD_BAND)
    centre_x = (column_x[1] + column_x[columns] + finger_x) / 2

    def upper(column):
        return pya.DTrans(pya.DTrans.R0, column_x[column + 1], upper_y)

    def lower(column):
        return pya.DTrans(pya.DTrans.R180, column_x[column + 1] + finger_x, lower_y)

    # ---- Channel tracks ----------------------------------------------------------
    # Drain and gate tracks alternate, so each gate track runs between two drains
    # held at vprog and sees no other filter node beside it.
    tracks = {}
    y = upper_y - PAD_BAND
    for net in nets:
        width = DRAIN_WIRE if net[0] == "d" else GATE_WIRE
        tracks[net] = (y - width / 2, width)
        y -= width + WIRE_GAP

    # ---- Active fingers ----------------------------------------------------------
    ends = {net: [] for net in tracks}
    for column, device in enumerate(UPPER_ROW):
        cell = finger_cell(DEVICE_W[device] / 2)
        height = DEVICE_W[device] / 2
        for trans in (upper(column), lower(columns - 1 - column)):
            place(cell, trans)
            gate_contacts(trans)
            rect("m1", source_x[0], height, source_x[1], row_h + 0.5, trans)
            inverse = trans.inverted()
            drain, gate = "d" + device, "g" + device
            for net, stub, top_end, vias in ((drain, drain_stub, 0.05, (-0.205, 0.205)),
                                             (gate, gate_stub, -0.41, (0.0,))):
                track_v = (inverse * pya.DPoint(0, tracks[net][0])).y
                middle = (stub[0] + stub[1]) / 2
                rect("m1", stub[0], track_v - 0.15, stub[1], top_end, trans)
                for offset in vias:
                    x = middle + offset
                    rect("via1", x - 0.095, track_v - 0.095, x + 0.095, track_v + 0.095, trans)
                    ends[net].append((trans * pya.DPoint(x, track_v)).x)

    for net, (y, width) in tracks.items():
        left, right = min(ends[net] + [centre_x]), max(ends[net] + [centre_x])
        rect("m2", left - 0.16, y - width / 2, right + 0.16, y + width / 2)
        rect("m2pin", centre_x - 0.10, y - width / 2, centre_x + 0.10, y + width / 2)
        label("m2text", net, centre_x, y)
        label("m2pin", net, centre_x, y)

    # ---- Dummy ring ---------------------------------------------------------------
    dummy = finger_cell(DUMMY_W)
    top_y = upper_y + row_h + ROW_GAP + DUMMY_W
    bottom_y = lower_y - row_h - ROW_GAP - DUMMY_W
    for column in range(-1, columns + 1):
        for trans in (pya.DTrans(pya.DTrans.R180, column_x[column + 1] + finger_x, top_y),
                      pya.DTrans(pya.DTrans.R0, column_x[column + 1], bottom_y)):
            place(dummy, trans)
            gate_contacts(trans)
    for column in (-1, columns):
        for trans in (upper(column), lower(column)):
            place(dummy, trans)
            gate_contacts(trans)

    # ---- Substrate ties -----------------------------------------------------------
    left_x = column_x[0] - TIE_GAP - TIE_W
    right_x = column_x[-1] + finger_x + TIE_GAP
    tie_top = top_y + TIE_GAP
    tie_bottom = bottom_y - TIE_GAP - TIE_W
    width_um = right_x + TIE_W - left_x
    side_um = tie_top - (tie_bottom + TIE_W) - 1.0
    for x, y, w, l in ((left_x, tie_top, width_um, TIE_W),
                       (left_x, tie_bottom, width_um, TIE_W),
                       (left_x, tie_bottom + TIE_W + 0.5, TIE_W, side_um),
                       (right_x, tie_bottom + TIE_W + 0.5, TIE_W, side_um)):
        tie = layout.create_cell("ptap1", "SG13_dev",
                                 {"w": f"{round(w * 1000)}n", "l": f"{round(l * 1000)}n"})
        place(tie, pya.DTrans(x, y))

    # ---- Source bus -----------------------------------------------------------------
    # Metal1 and Metal2 in parallel over the dummies and ties. Its drop adds to
    # every finger's V_DS, so it is fed from all four sides.
    outer_top = tie_top + TIE_W
    outer_right = right_x + TIE_W
    bus = [
        (left_x, upper_y + row_h + 0.3, outer_right, outer_top),
        (left_x, tie_bottom, outer_right, lower_y - row_h - 0.3),
        (left_x, tie_bottom, column_x[1] - 0.30, outer_top),
        (column_x[-1] - 0.40, tie_bottom, outer_right, outer_top),
    ]
    ring = pya.Region()
    for x1, y1, x2, y2 in bus:
        rect("m1", x1, y1, x2, y2)
        rect("m2", x1, y1, x2, y2)
        ring.insert(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    inside = ring.merged().sized(-100)
    grid = pya.Region()
    via_y = tie_bottom + 0.15
    while via_y < outer_top:
        via_x = left_x + 0.15
        while via_x < outer_right:
            grid.insert(pya.DBox(via_x, via_y, via_x + 0.19, via_y + 0.19).to_itype(layout.dbu))
            via_x += 0.82
        via_y += 0.82
    top.shapes(layer["via1"]).insert(grid.inside(inside))

    middle_y = (lower_y + upper_y) / 2
    rect("m1pin", left_x + 0.2, middle_y - 0.5, left_x + 1.2, middle_y + 0.5)
    label("m1text", "vss", left_x + 0.7, middle_y)
    label("m1pin", "vss", left_x + 0.7, middle_y)

    # ---- Thick gate oxide -----------------------------------------------------------
    # One marker over all fingers, so no marker edge falls between two of them.
    rect("tgo", column_x[0] - 0.27, bottom_y - 0.90, column_x[-1] + finger_x + 0.27, top_y + 0.90)

    # ---- Output ---------------------------------------------------------------------
    # The PCells' device-name texts would read as net labels after flattening.
    top.flatten(-1, True)
    for name in ("marker", "heat"):
        shapes = top.shapes(layer[name])
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f"gm_array.py: {output}, {box.width():.2f} um x {box.height():.2f} um")


main()
