# SKY130 device drawing

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "hvi": (75, 20), "lvtn": (125, 44),
    "hvntm": (125, 20), "hvtp": (78, 44), "native": (81, 60), "rpm": (86, 20), "polyres": (66, 13),
    "m1label": (68, 5), "m2label": (69, 5), "m3label": (70, 5), "m3pin": (70, 16),
}

SD = 290
CUT = 170


class Pin:
    def __init__(self, x, y, layer="m1"):
        self.x, self.y, self.layer = x, y, layer

    def moved(self, dx, dy):
        return Pin(self.x + dx, self.y + dy, self.layer)


class Drawn:
    def __init__(self, cell, pins, bbox):
        self.cell, self.pins, self.bbox = cell, pins, bbox


def nm(value_um):
    return int(round(value_um * 1000 / 5)) * 5


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(cell, name, x0, y0, x1, y1, size, space, margin_x, margin_y):
    pitch = size + space
    count_x = max(1, (x1 - x0 - 2 * margin_x + space) // pitch)
    count_y = max(1, (y1 - y0 - 2 * margin_y + space) // pitch)
    start_x = (x0 + x1 - (count_x * pitch - space)) // 2
    start_y = (y0 + y1 - (count_y * pitch - space)) // 2
    start_x -= start_x % 5
    start_y -= start_y % 5
    for i in range(count_x):
        for j in range(count_y):
            cx, cy = start_x + i * pitch, start_y + j * pitch
            rect(cell, name, cx, cy, cx + size, cy + size)


def contact_column(cell, xc, y0, y1, diff_margin=60):
    rect(cell, "li", xc - 85, y0 + diff_margin - 80, xc + 85, y1 - diff_margin + 80)
    cuts(cell, "licon", xc - 85, y0, xc + 85, y1, CUT, 170, 0, diff_margin)
    height = max(y1 - y0, 320)
    middle = (y0 + y1) // 2
    box = (xc - 115, middle - height // 2, xc + 115, middle + height // 2)
    cuts(cell, "mcon", xc - 85, max(box[1], y0 - 20), xc + 85, min(box[3], y1 + 20), CUT, 190, 0, 60)
    return box


def mos(layout, name, model, w, l, nf):
    cell = layout.create_cell(name)
    finger_w = nm(w / nf)
    length = nm(l)
    thick = model == "sky130_fd_pr__nfet_03v3_nvt"
    pmos = model.startswith("sky130_fd_pr__pfet")
    width = nf * length + (nf + 1) * SD

    def column_x(index):
        return SD // 2 + index * (SD + length)

    # draw diffusion and fingers
    rect(cell, "diff", 0, 0, width, finger_w)
    strap_y0, strap_y1 = finger_w + 200, finger_w + 500
    for f in range(nf):
        x0 = SD + f * (SD + length)
        rect(cell, "poly", x0, -200 if thick else -130, x0 + length, strap_y1)
    gate_x = -400
    rect(cell, "poly", gate_x - 165, strap_y0, SD + (nf - 1) * (SD + length) + length, strap_y1)

    # contact the gate strap
    gate_y = (strap_y0 + strap_y1) // 2
    rect(cell, "licon", gate_x - 85, gate_y - 85, gate_x + 85, gate_y + 85)
    rect(cell, "npc", gate_x - 185, gate_y - 185, gate_x + 185, gate_y + 185)
    rect(cell, "li", gate_x - 125, gate_y - 165, gate_x + 125, gate_y + 165)
    rect(cell, "mcon", gate_x - 85, gate_y - 85, gate_x + 85, gate_y + 85)
    rect(cell, "m1", gate_x - 160, gate_y - 160, gate_x + 160, gate_y + 160)

    # join sources below and drains above
    source_y0, source_y1 = -600, -300
    drain_y0, drain_y1 = finger_w + 700, finger_w + 1000
    for index in range(nf + 1):
        xc = column_x(index)
        box = contact_column(cell, xc, 0, finger_w)
        if index % 2 == 0:
            rect(cell, "m1", box[0], source_y0, box[2], box[3])
        else:
            rect(cell, "m1", box[0], box[1], box[2], drain_y1)
    last_source = column_x(nf if nf % 2 == 0 else nf - 1)
    last_drain = column_x(nf if nf % 2 == 1 else nf - 1)
    rect(cell, "m1", column_x(0) - 215, source_y0, last_source + 215, source_y1)
    rect(cell, "m1", column_x(1) - 215, drain_y0, last_drain + 215, drain_y1)

    # add the body tap
    tap_x0 = width + (600 if thick else 400)
    tap_x1 = tap_x0 + SD
    rect(cell, "tap", tap_x0, 0, tap_x1, finger_w)
    tap_box = contact_column(cell, (tap_x0 + tap_x1) // 2, 0, finger_w, 120)
    rect(cell, "m1", tap_box[0] - 45, tap_box[1], tap_box[2] + 45, tap_box[3])
    implant_edge = width + (300 if thick else 200)
    device_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    rect(cell, device_implant, -125, -125, implant_edge, finger_w + 125)
    rect(cell, tap_implant, implant_edge, -125, tap_x1 + 125, finger_w + 125)

    # Add a tap on the far side of wide devices, because LU.2 and LU.3 want every diffusion
    # within 15 um of a tap. It is tied through the well or substrate only.
    left, well_left = gate_x - 200, -200
    if width > 10000:
        left_x1 = gate_x - 600
        left_x0 = left_x1 - SD
        rect(cell, "tap", left_x0, 0, left_x1, finger_w)
        rect(cell, "li", left_x0 + 60, 0, left_x1 - 60, finger_w)
        cuts(cell, "licon", left_x0 + 60, 0, left_x1 - 60, finger_w, CUT, 170, 0, 120)
        rect(cell, tap_implant, left_x0 - 125, -125, left_x1 + 125, finger_w + 125)
        left = well_left = left_x0 - 250

    # add wells and markers
    if pmos:
        rect(cell, "nwell", well_left, -250, tap_x1 + 250, finger_w + 250)
    if model.endswith("_hvt"):
        rect(cell, "hvtp", -200, -180, width + 200, finger_w + 180)
    if model.endswith("_lvt") or thick:
        rect(cell, "lvtn", SD - 180, -180, width - SD + 180, finger_w + 180)
    if thick:
        rect(cell, "hvntm", -185, -185, width + 185, finger_w + 185)
        for f in range(nf):
            x0 = SD + f * (SD + length)
            rect(cell, "native", x0 - 100, -100, x0 + length + 100, finger_w + 100)
        rect(cell, "hvi", gate_x - 400, -800, tap_x1 + 300, drain_y1 + 300)

    pins = {
        "g": Pin(gate_x, gate_y),
        "s": Pin(column_x(0), (source_y0 + source_y1) // 2),
        "d": Pin(column_x(1), (drain_y0 + drain_y1) // 2),
        "b": Pin((tap_x0 + tap_x1) // 2, (tap_box[1] + tap_box[3]) // 2),
    }
    bbox = db.Box(left, source_y0, tap_x1 + (250 if pmos else 125), drain_y1)
    if thick:
        bbox = db.Box(gate_x - 400, -800, tap_x1 + 300, drain_y1 + 300)
    return Drawn(cell, pins, bbox)


def res_high_po(layout, name, w, lengths):
    # Long resistors are drawn as straight segments in series, because netgen merges series
    # resistors while a bent one reads wider than its schematic.
    cell = layout.create_cell(name)
    width = nm(w)
    head = 2080
    pitch = width + (1150 if width < 1000 else 1300)
    slots = 1 if width < 1000 else 2
    top = 0
    tops = []
    for index, length in enumerate(lengths):
        x0 = index * pitch
        body = nm(length)
        y_top = 2 * head + body
        tops.append(y_top)
        top = max(top, y_top)
        rect(cell, "poly", x0, 0, x0 + width, y_top)
        rect(cell, "polyres", x0, head, x0 + width, head + body)
        for y0 in (0, head + body):
            # cut slotted contacts in each head
            if slots == 1:
                centres = [x0 + width // 2]
            else:
                centres = [x0 + 350, x0 + width - 350]
            for xc in centres:
                if y0 == 0:
                    rect(cell, "licon", xc - 95, 80, xc + 95, head)
                else:
                    rect(cell, "licon", xc - 95, y0, xc + 95, y0 + 2000)
            rect(cell, "li", x0, y0, x0 + width, y0 + head)
            cuts(cell, "mcon", x0, y0 + 80, x0 + width, y0 + head - 80, CUT, 190, 40, 0)
            rect(cell, "m1", x0 + width // 2 - 160, y0 + 30, x0 + width // 2 + 160, y0 + head - 30)
            if slots == 2:
                rect(cell, "m1", x0 + 50, y0 + 30, x0 + width - 50, y0 + head - 30)

    # link the segments
    for index in range(len(lengths) - 1):
        x0 = index * pitch + width // 2
        if index % 2 == 0:
            y0 = tops[index] - head + 30
            y1 = min(tops[index], tops[index + 1]) - 30
            rect(cell, "m1", x0, y1 - 320, x0 + pitch, y1)
        else:
            rect(cell, "m1", x0, 30, x0 + pitch, 350)

    # cover the chain with its markers
    span = (len(lengths) - 1) * pitch + width
    margin = max(200, (1270 - width) // 2)
    rect(cell, "rpm", -margin, -200, span + margin, top + 200)
    rect(cell, "psdm", -margin, -200, span + margin, top + 200)
    rect(cell, "npc", -95, -95, span + 95, top + 95)

    # move the first end pin aside so that both stubs run clear
    xa = width // 2
    rect(cell, "m1", -margin - 700, 30, xa + 160, 350)
    last = len(lengths) - 1
    xb = last * pitch + width // 2
    if last % 2 == 0:
        pin_b = Pin(xb, tops[last] - head // 2)
    else:
        rect(cell, "m1", xb - 160, 30, span + margin + 700, 350)
        pin_b = Pin(span + margin + 540, 190)
    pins = {"a": Pin(-margin - 540, 190), "b": pin_b}
    bbox = db.Box(-margin - 700, -200, span + margin + 700, top + 200)
    return Drawn(cell, pins, bbox)


def cap_mim(layout, name, w, l):
    cell = layout.create_cell(name)
    width, height = nm(w), nm(l)
    rect(cell, "capm", 0, 0, width, height)
    rect(cell, "m4", 195, 195, width - 195, height - 195)
    cuts(cell, "via3", 195, 195, width - 195, height - 195, 200, 200, 200, 200)
    rect(cell, "m3", -200, -200, width + 200, height + 200)

    # Bring the top plate out on met4 to a met3 pad 1.8 um from the bottom plate, to keep
    # capm.2b and capm.11.
    pad_x0 = width + 2000
    rect(cell, "m4", width - 1000, height - 1400, pad_x0 + 800, height - 400)
    rect(cell, "m3", pad_x0, height - 1400, pad_x0 + 800, height - 400)
    cuts(cell, "via3", pad_x0, height - 1400, pad_x0 + 800, height - 400, 200, 200, 150, 150)
    pins = {
        "t": Pin(pad_x0 + 400, height - 900, "m3"),
        "b": Pin(width // 2, height + 600, "m3"),
    }
    rect(cell, "m3", width // 2 - 400, height, width // 2 + 400, height + 1000)
    bbox = db.Box(-200, -200, pad_x0 + 800, height + 1000)
    return Drawn(cell, pins, bbox)


def substrate_tap(layout, name, length):
    cell = layout.create_cell(name)
    size = nm(length)
    rect(cell, "tap", 0, 0, size, SD)
    rect(cell, "psdm", -125, -125, size + 125, SD + 125)
    rect(cell, "li", 0, 0, size, SD)
    cuts(cell, "licon", 0, 0, size, SD, CUT, 170, 120, 60)
    cuts(cell, "mcon", 0, 60, size, SD - 60, CUT, 190, 60, 0)
    rect(cell, "m1", 0, -15, size, SD + 15)
    pins = {"b": Pin(size // 2, SD // 2)}
    return Drawn(cell, pins, db.Box(-125, -125, size + 125, SD + 125))
