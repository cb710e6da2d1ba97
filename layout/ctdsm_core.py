# ctdsm_core layout

import argparse
import fnmatch
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/usr/local/share/pdk")
KIT_HD = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd")
SCHEMATIC = ["ctdsm_core.spice", "ctdsm_int1.spice", "ctdsm_dac.spice", "ctdsm_pulse.spice"]
TOP = "ctdsm_core"

DEVICE_GAP = 1400
ROW_WIDTH = 230000
TRACK_PITCH = 800
TRUNK_WIDTH = 400
STUB_WIDTH = 200
MIN_STUB_PITCH = 400
MAX_DIFFUSION = 26
TAP_WIDTH = 11650
SPINE_PITCH = 800
CLASS_GAP = 6000

# Nets that toggle every clock cycle, and the nodes that must stay clear of them
# Every other net on a kit cell pin joins the aggressors when the schematic is read.
AGGRESSORS = {"clk", "up", "upb", "dn", "dnb", "dump", "dumpb", "q", "qb", "xpulse.delay_ramp"}
STATIC = {"vdd", "vss", "pwr_on", "pwr_onb", "int_rst", "int_rstb"}
VICTIMS = {"vthr", "xpulse.ramp"}

# The DAC's filtered bias lines, which hold their charge for milliseconds: a step coupled in at wake-up
# (bypass_b, x1's common mode) stays on the line past valid, so they keep a gap from every other net.
QUIET = {"xdac.pgate", "xdac.ngate"}
QUIET_PITCHES = 2

# Channel order of the sensitive nodes: the ramp just above the drives, vthr on the top track
CHANNEL_RANK = {"xpulse.ramp": 1, "vthr": 3}

# Floorplan, bottom row first: (block, [(kind, patterns)])
# kind "row" places in the given order, "centroid" interleaves the pattern groups about the middle
FLOORPLAN = [
    ("dac_n", [("centroid", ["xdac.xmn_u[0-9]*", "xdac.xmn_d[0-9]*", "xdac.xmn_c[0-9]*"])]),
    ("dac_p", [("centroid", ["xdac.xmp_u[0-9]*", "xdac.xmp_d[0-9]*"])]),
    ("dac_misc", [("row", ["xdac.xmn_*cas", "xdac.xmp_*cas", "xdac.xms_*", "xdac.xoff_*",
                           "xdac.xcn_filt*", "xdac.xcp_filt*"])]),
    ("dac_res", [("row", ["xdac.xr*"])]),
    # The filters' bypass, pseudo-resistors and release timer sit beside the DAC rows, so that their
    # nodes stay short. From the spare rows, bypass_b's spine ran beside pgate and moved it 2.4 mV at
    # the release, and 30 fF on the pseudo-resistor's inner node fed charge into pgate for microseconds.
    ("dac_filter", [("row", ["xdac.xhold_inv*", "xdac.xbyp_c", "xdac.xmp_pbyp", "xdac.xmp_pres*",
                             "xdac.xmp_nbyp"])]),
    ("dac_hold", [("row", ["xdac.xhold_up", "xdac.xhold_c", "xdac.xhold_r", "xdac.xmp_nrep",
                           "xdac.xmn_nrs*", "xdac.xmp_nres*"])]),
    ("pulse_logic", [("cells", ["xpulse.*"])]),
    # The ramp's bias mirrors sit in the delay row, which leaves the ramp row to the detector and the ramp.
    ("pulse_delay", [("row", ["xpulse.xmp_delay", "xpulse.xmp_delays", "xpulse.xmn_delays",
                              "xpulse.xcn_delay*", "xpulse.xmn_offn", "xpulse.xmp_offp",
                              "xpulse.xmp_ref*", "xpulse.xrp_ref", "xpulse.xmn_ref*", "xpulse.xmn_fold*",
                              "xpulse.xrn_ref"])]),
    # The detector's inverter and power-down clamps sit in the ramp row, in the order of the detector's
    # nodes, so that detect_b and detect_c stay short and in one channel: on spines they took 52 and
    # 60 fF and added 10 ns to td2.
    ("pulse_ramp", [("cells", ["xpulse.xinv_clear"]),
                    ("row", ["xpulse.xmp_offc", "xpulse.xmp_gain*", "xpulse.xmn_gain", "xpulse.xmn_offb",
                             "xpulse.xmn_loadb", "xpulse.xmn_loada", "xpulse.xmp_inthr",
                             "xpulse.xmp_inramp", "xpulse.xmp_tail*",
                             "xpulse.xcn_ramp*", "xpulse.xcp_ramp*", "xpulse.xmn_reset",
                             "xpulse.xmp_ramp*"])]),
    ("int1_pair", [("centroid", ["xint1.xcore.xin_p", "xint1.xcore.xin_n"])]),
    ("int1_tail", [("row", ["xint1.xcore.xtail_*", "xint1.xcore.xib"])]),
    ("int1_res", [("centroid", ["xint1.xcore.xrd_p", "xint1.xcore.xrd_n"])]),
    ("int1_avg", [("row", ["xint1.xcore.xavg_*"])]),
    ("int1_fold", [("centroid", ["xint1.xcore.xtop_p", "xint1.xcore.xtop_n"])]),
    ("int1_out", [("row", ["xint1.xcore.xcp_*", "xint1.xcore.xcn_*", "xint1.xcore.xsk*",
                           "xint1.xcore.xrs_*"])]),
    ("int1_bias", [("row", ["xint1.xcore.x[!c]*", "xint1.xcore.xc[!1]*"])]),
    ("int1_cap", [("centroid", ["xint1.xcore.xc1p_*", "xint1.xcore.xc1n_*"])]),
]

# Blocks that keep a row and channel of their own
ALONE = {"pulse_ramp"}

# Matched devices drawn as several units, and the unit count of each
SPLIT = {"xint1.xcore.xin_p": 4, "xint1.xcore.xin_n": 4,
         "xint1.xcore.xtop_p": 8, "xint1.xcore.xtop_n": 8,
         "xint1.xcore.xrd_p": 2, "xint1.xcore.xrd_n": 2}

# Dummy units at both ends of each matched array
DUMMIES = {"dac_n": 2, "dac_p": 2, "int1_pair": 1, "int1_res": 1, "int1_fold": 1}

# Kit cell pin access points in um (mcon on li1, or a via straight onto a met1 pin)
CELL_PINS = {
    "inv_1": {"A": (0.41, 1.195), "Y": (0.935, 1.185)},
    "nand2_1": {"B": (0.24, 1.19), "Y": (0.70, 1.90), "A": (1.13, 1.20)},
    "nor2_1": {"B": (0.25, 1.20), "Y": (0.68, 0.58), "A": (1.12, 1.20)},
    "or2_1": {"B": (0.30, 1.05), "A": (1.14, 1.05), "X": (2.02, 1.30)},
    "buf_1": {"A": (0.275, 1.17), "X": (1.205, 1.16)},
    "dfrtp_1": {"CLK": (0.265, 1.45), "D": (1.645, 0.77), "RESET_B": (7.19, 1.12, "m1"),
                "Q": (9.005, 1.12)},
    "and2_1": {"A": (0.30, 1.20), "B": (1.165, 1.20), "X": (2.09, 1.20)},
    "and3_1": {"A": (0.30, 0.83), "B": (0.96, 2.21, "wide"), "C": (1.385, 1.00), "X": (2.13, 1.25)},
    "dlygate4sd3_1": {"A": (0.35, 1.30), "X": (3.455, 1.16)},
}
CELL_WIDTH = {"inv_1": 1.38, "nand2_1": 1.38, "nor2_1": 1.38, "or2_1": 2.30, "buf_1": 1.38,
              "dfrtp_1": 9.20, "and2_1": 2.30, "and3_1": 2.30, "dlygate4sd3_1": 3.68,
              "tapvpwrvgnd_1": 0.46}
CELLS_PER_TAP = 4


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, nets, params


def read_spice(paths):
    lines = []
    for path in paths:
        for raw in open(path):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
    subcircuits, current = {}, None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1]
            subcircuits[current] = (tokens[2:], [])
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            subcircuits[current][1].append(tokens)
    return subcircuits


def kit_cell_ports():
    ports = {}
    for line in open(os.path.join(KIT_HD, "spice/sky130_fd_sc_hd.spice")):
        if line.startswith(".subckt sky130_fd_sc_hd__"):
            tokens = line.split()
            ports[tokens[1]] = tokens[2:]
    return ports


def flatten(subcircuits, name, prefix="", mapping=None, ideal=None):
    ports, elements = subcircuits[name]
    mapping = mapping or {port: port for port in ports}
    devices = []

    def net(local):
        return mapping.get(local, prefix + local)

    for tokens in elements:
        instance = tokens[0]
        if instance[0].lower() != "x":
            if ideal is not None:
                ideal.append(prefix + instance)
            continue
        words = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        model, nets = words[-1], [net(n) for n in words[:-1]]
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            devices += flatten(subcircuits, model, prefix + instance + ".",
                               dict(zip(inner_ports, nets)), ideal)
        else:
            devices.append(Device(prefix + instance, model, nets, params))
    return devices


def value(text):
    scale = {"u": 1, "n": 1e-3, "m": 1e3}
    match = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    return number * scale.get(match.group(2)[:1].lower(), 1)


def split_units(device, count):
    width = value(device.params.get("w", "0")) / count
    fingers = int(device.params.get("nf", "1")) // count
    units = []
    for index in range(count):
        params = dict(device.params)
        nets = device.nets
        if device.model.startswith("sky130_fd_pr__res"):
            # chain resistor units in series
            params["l"] = str(value(device.params["l"]) / count)
            ends = [device.nets[0]] + [f"{device.name}.mid{i}" for i in range(count - 1)] + [device.nets[1]]
            nets = [ends[index], ends[index + 1]] + device.nets[2:]
        else:
            params["w"], params["nf"] = str(width), str(fingers)
        units.append(Device(f"{device.name}.u{index}", device.model, nets, params))
    return units


def narrow(device):
    # Split wide devices into parallel units, because LU.2 and LU.3 want every diffusion within
    # 15 um of a tap and a device has taps at its two ends only.
    if not device.model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
        return [device]
    fingers, length = int(device.params.get("nf", "1")), value(device.params["l"])
    for count in range(1, fingers + 1):
        if fingers % count == 0 and (fingers // count) * (length + 0.29) + 0.29 <= MAX_DIFFUSION:
            return split_units(device, count) if count > 1 else [device]
    return [device]


def centroid_order(groups):
    total = sum(len(g) for g in groups)
    slots = [None] * total
    ordered = sorted(groups, key=len)
    for group in ordered[:-1]:
        count = len(group)
        wanted = [(index + 0.5) * total / count - 0.5 for index in range(count)]
        for position, unit in zip(sorted(wanted, key=lambda p: abs(p - (total - 1) / 2)), group):
            free = sorted((abs(slot - position), abs(slot - (total - 1) / 2), slot)
                          for slot in range(total) if slots[slot] is None)
            slots[free[0][2]] = unit
    rest = iter(ordered[-1])
    return [slot if slot is not None else next(rest) for slot in slots]


def alternate(first, second):
    order = []
    for index in range(len(first)):
        pair = (first[index], second[index])
        order += pair if index % 2 == 0 else pair[::-1]
    return order


def dummy_of(device, index):
    rail = "vdd" if device.model.startswith("sky130_fd_pr__pfet") else "vss"
    nets = [rail] * len(device.nets)
    return Device(f"dummy.{device.name}.{index}", device.model, nets, dict(device.params))


class Builder:
    def __init__(self, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.devices = devices
        self.drawn = {}
        self.rows = []
        self.kit = None

    def draw(self, device):
        model, params = device.model, device.params
        if model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet"):
            w, l = value(params["w"]), value(params["l"])
            nf = int(params.get("nf", "1"))
            key = (model, w, l, nf)
            if key not in self.drawn:
                name = f"{model[14:]}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
                self.drawn[key] = dv.mos(self.layout, name, model, w, l, nf)
            return self.drawn[key], dict(zip("dgsb", device.nets))
        if model.startswith("sky130_fd_pr__res_high_po"):
            width = float(model.rsplit("_", 1)[1].replace("p", "."))
            length = value(params["l"])
            segments = max(1, int(-(-length // 50)))
            key = (model, length)
            if key not in self.drawn:
                name = f"res_w{width:g}_l{length:g}".replace(".", "p")
                self.drawn[key] = dv.res_high_po(self.layout, name, width, [length / segments] * segments)
            return self.drawn[key], {"a": device.nets[0], "b": device.nets[1]}
        if model == "sky130_fd_pr__cap_mim_m3_1":
            w, l = value(params["w"]), value(params["l"])
            key = (model, w, l)
            if key not in self.drawn:
                self.drawn[key] = dv.cap_mim(self.layout, f"mim_w{w:g}_l{l:g}", w, l)
            return self.drawn[key], {"t": device.nets[0], "b": device.nets[1]}
        if model == "substrate_tap":
            key = (model,)
            if key not in self.drawn:
                self.drawn[key] = dv.substrate_tap(self.layout, "substrate_tap", 10)
            return self.drawn[key], {"b": device.nets[0]}
        raise ValueError(f"{device.name}: no drawing for {model}")

    def kit_cell(self, model):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(os.path.join(KIT_HD, "gds/sky130_fd_sc_hd.gds"))
        existing = self.layout.cell(model)
        if existing is not None:
            return existing
        cell = self.layout.create_cell(model)
        cell.copy_tree(self.kit.cell(model))
        return cell

    def place_row(self, items, y, x=0):
        pins, top = [], y
        for device in items:
            drawn, nets = self.draw(device)
            box = drawn.bbox
            dx, dy = x - box.left, y - box.bottom
            self.top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(dx, dy)))
            for terminal, pin in drawn.pins.items():
                pins.append((nets[terminal], pin.moved(dx, dy)))
            x += box.width() + DEVICE_GAP
            top = max(top, y + box.height())
        return pins, x, top

    def place_cells(self, items, y, ports):
        x, pins = 0, []
        tap = self.kit_cell("sky130_fd_sc_hd__tapvpwrvgnd_1")
        height = 2720

        def put(cell, width):
            nonlocal x
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y + 240)))
            x += dv.nm(width)

        # start with two taps that carry the rail pins
        pins.append(("vdd", dv.Pin(x + 230, y + 240 + height)))
        put(tap, 0.46)
        pins.append(("vss", dv.Pin(x + 230, y + 240)))
        put(tap, 0.46)
        for count, device in enumerate(items):
            kind = device.model.replace("sky130_fd_sc_hd__", "")
            if kind not in CELL_PINS:
                raise ValueError(f"{device.name}: no pin access points for {device.model}")
            cell = self.kit_cell(device.model)
            for pin_name, net in zip(ports[device.model], device.nets):
                access = CELL_PINS[kind].get(pin_name)
                if access is None:
                    continue
                px, py = x + dv.nm(access[0]), y + 240 + dv.nm(access[1])
                if len(access) == 2 or access[2] == "wide":
                    # turn the pad sideways next to a rail
                    half_x, half_y = (160, 130) if len(access) == 3 else (130, 160)
                    dv.rect(self.top, "mcon", px - 85, py - 85, px + 85, py + 85)
                    dv.rect(self.top, "m1", px - half_x, py - half_y, px + half_x, py + half_y)
                pins.append((net, dv.Pin(px, py)))
            put(cell, CELL_WIDTH[kind])
            if count % CELLS_PER_TAP == CELLS_PER_TAP - 1:
                put(tap, 0.46)
        put(tap, 0.46)
        return pins, x + 190, y + 240 + height + 240

    def route(self, ports):
        channels = []
        for row in self.rows:
            pins = [(net, pin) for net, pin in row["pins"] if net is not None]
            xs = sorted(pin.x for _, pin in pins)
            for a, b in zip(xs, xs[1:]):
                if b - a < MIN_STUB_PITCH:
                    raise ValueError(f"row {row['name']}: stubs at {a} and {b} nm are too close")
            channels.append(pins)

        # count the channels of each net
        reach = {}
        for index, pins in enumerate(channels):
            for net, _ in pins:
                reach.setdefault(net, set()).add(index)
        needs_spine = {net for net, where in reach.items()
                       if len(where) > 1 or net in ports}
        right = max(row["right"] for row in self.rows) + CLASS_GAP

        # Put the spines of vthr and the ramp on the left side of the rows, and the drives and
        # then clk furthest out on the right, because 0.5 fF from clk to vthr moves the charge
        # per pulse by 0.8 % for a 10 % period shift. clk is kept apart from the drives as well.
        def rank(net):
            if net in VICTIMS:
                return 0
            if net == "clk":
                return 3
            return 2 if net in AGGRESSORS else 1

        # Take every other spine to the side nearer its pins, because a trunk across the core
        # loads slow nodes such as the detector outputs with tens of fF.
        def side(net):
            if net in VICTIMS:
                return "left"
            if net == "clk":
                return "right"
            xs = [pin.x for pins in channels for pin_net, pin in pins if pin_net == net]
            middle = sum(row["right"] for row in self.rows) / (2 * len(self.rows))
            return "left" if sum(xs) / len(xs) < middle else "right"

        spine_x = {}
        for direction in ("left", "right"):
            nets = sorted((n for n in needs_spine if side(n) == direction), key=lambda n: (rank(n), n))
            x = -CLASS_GAP if direction == "left" else right
            step = -SPINE_PITCH if direction == "left" else SPINE_PITCH
            last_rank = rank(nets[0]) if nets else 0
            for net in nets:
                if rank(net) != last_rank:
                    x += step * CLASS_GAP // SPINE_PITCH
                    last_rank = rank(net)
                # leave empty pitches either side of a quiet line
                blank = QUIET_PITCHES * step if net in QUIET else 0
                spine_x[net] = x + blank
                x += step + 2 * blank

        track_y = {}
        for index, (row, pins) in enumerate(zip(self.rows, channels)):
            nets = sorted({net for net, _ in pins},
                          key=lambda n: (isolation(n), CHANNEL_RANK.get(n, 0 if n in AGGRESSORS else 2), n))
            base = row["top"] + 2000
            slot = 0
            for position, net in enumerate(nets):
                # leave two empty tracks above clk and above the drives
                if position and isolation(net) != isolation(nets[position - 1]):
                    slot += 2
                track_y[(index, net)] = base + slot * TRACK_PITCH
                slot += 1
            row["channel_top"] = base + slot * TRACK_PITCH + 1200

            # draw stubs and trunks
            for net in nets:
                ty = track_y[(index, net)]
                xs = []
                for pin_net, pin in pins:
                    if pin_net != net:
                        continue
                    self.stub(pin, ty)
                    xs.append(pin.x)
                if net in spine_x:
                    xs.append(spine_x[net])
                    self.via2(spine_x[net], ty)
                x0, x1 = min(xs) - 200, max(xs) + 200
                if x1 - x0 < 800:
                    x0, x1 = x0 - 200, x1 + 200
                dv.rect(self.top, "m3", x0, ty - TRUNK_WIDTH // 2, x1, ty + TRUNK_WIDTH // 2)
        # run the port spines up to the top edge for the level above
        edge = self.rows[-1]["channel_top"]
        for net, sx in spine_x.items():
            ys = [track_y[(index, net)] for index in reach[net]]
            top = edge if net in ports else max(ys) + 185
            dv.rect(self.top, "m2", sx - STUB_WIDTH // 2, min(ys) - 185, sx + STUB_WIDTH // 2, top)

        # label each port on its first trunk
        for net in ports:
            if net not in reach:
                raise ValueError(f"port {net} has no device")
            index = min(reach[net])
            x = spine_x[net]
            y = track_y[(index, net)]
            self.top.shapes(dv.layer(self.layout, "m3label")).insert(db.Text(net, x, y))
            dv.rect(self.top, "m3pin", x - 150, y - 150, x + 150, y + 150)
        return spine_x

    def via2(self, x, y):
        dv.rect(self.top, "via2", x - 100, y - 100, x + 100, y + 100)
        dv.rect(self.top, "m2", x - 140, y - 185, x + 140, y + 185)
        dv.rect(self.top, "m3", x - 165, y - 165, x + 165, y + 165)

    def stub(self, pin, y):
        x = pin.x
        if pin.layer == "m1":
            dv.rect(self.top, "via", pin.x - 75, pin.y - 75, pin.x + 75, pin.y + 75)
            dv.rect(self.top, "m2", x - 130, pin.y - 160, x + 130, pin.y + 160)
        else:
            self.via2(x, pin.y)
        dv.rect(self.top, "m2", x - STUB_WIDTH // 2, pin.y, x + STUB_WIDTH // 2, y)
        self.via2(x, y)


def row_width(builder, kind, device):
    if device.model.startswith("sky130_fd_sc_hd__"):
        return dv.nm(CELL_WIDTH[device.model.replace("sky130_fd_sc_hd__", "")])
    return builder.draw(device)[0].bbox.width() + DEVICE_GAP


def passive(items):
    return any(d.model.startswith(("sky130_fd_pr__res", "sky130_fd_pr__cap")) for d in items)


def isolation(net):
    # Order the tracks clk, vss, drives, vdd, then the rest, because the trunks of a channel run
    # side by side to their spines and the supplies must shield the drives from the bias nodes.
    order = {"clk": 0, "vss": 1, "vdd": 3}
    if net in order:
        return order[net]
    if net in QUIET:
        return 5
    return 2 if net in AGGRESSORS else 4


def channel_tracks(nets):
    return len(nets) + 2 * (len({isolation(net) for net in nets}) - 1)


def arrange(devices, floorplan):
    remaining = list(devices)
    blocks = []
    # a device named in full belongs to its block, even where an earlier pattern would match it
    named = {pattern for _, entries in floorplan for _, patterns in entries for pattern in patterns
             if not any(c in pattern for c in "*?[")}
    for block, entries in floorplan:
        items, kind_of_block = [], "devices"
        for kind, patterns in entries:
            groups = []
            for pattern in patterns:
                group = [d for d in remaining if fnmatch.fnmatchcase(d.name, pattern)
                         and (d.name not in named or d.name == pattern)]
                is_cell = [d.model.startswith("sky130_fd_sc_hd__") for d in group]
                group = [d for d, cell in zip(group, is_cell) if cell == (kind == "cells")]
                remaining = [d for d in remaining if d not in group]
                units = []
                for device in group:
                    for unit in split_units(device, SPLIT[device.name]) if device.name in SPLIT else [device]:
                        units += narrow(unit)
                groups.append(units)
            if kind == "cells":
                kind_of_block = "cells"
                items += [d for g in groups for d in g]
            elif kind == "centroid" and groups and all(groups):
                if len(groups) == 2 and len(groups[0]) == len(groups[1]):
                    order = alternate(groups[0], groups[1])
                else:
                    order = centroid_order(groups)
                items += order
                kind_of_block = "matched"
            else:
                items += [d for g in groups for d in g]
        blocks.append((block, kind_of_block, items))
    if remaining:
        names = ", ".join(d.name for d in remaining)
        blocks.append(("spare", "devices", [u for d in remaining for u in narrow(d)]))
        print(f"placing devices that the floorplan does not name: {names}")
    return blocks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", default=os.path.join(ROOT, "build/layout/ctdsm_core.gds"))
    parser.add_argument("--circuits", default=os.path.join(ROOT, "circuits"))
    args = parser.parse_args()

    # read the schematic
    subcircuits = read_spice([os.path.join(args.circuits, name) for name in SCHEMATIC])
    ports = subcircuits[TOP][0]
    ideal = []
    devices = flatten(subcircuits, TOP, ideal=ideal)
    if ideal:
        print(f"not drawn, ideal elements of the schematic: {', '.join(ideal)}")
    print(f"read {len(devices)} devices of {TOP}")

    # treat the logic nets as aggressors
    for device in devices:
        if device.model.startswith("sky130_fd_sc_hd__"):
            AGGRESSORS.update(net for net in device.nets if net not in STATIC)

    builder = Builder(devices)
    kit_ports = kit_cell_ports()
    y = 0
    planned = []
    for block, kind, items in arrange(devices, FLOORPLAN):
        if not items:
            continue

        # wrap long rows, matched arrays in equal parts with their own dummies
        rows, current, width = [], [], 0
        if kind == "matched":
            total = sum(row_width(builder, kind, d) for d in items)
            parts = -(-total // ROW_WIDTH)
            size = -(-len(items) // parts)
            count = DUMMIES.get(block, 0)
            for start in range(0, len(items), size):
                chunk = items[start:start + size]
                rows.append([dummy_of(chunk[0], f"{start}l{i}") for i in range(count)] + chunk
                            + [dummy_of(chunk[-1], f"{start}r{i}") for i in range(count)])
            items = []
        for device in items:
            size = row_width(builder, kind, device)
            if current and width + size > ROW_WIDTH:
                rows.append(current)
                current, width = [], 0
            current.append(device)
            width += size
        if current:
            rows.append(current)

        # short rows join an earlier row of the same block when they fit
        family = block.split("_")[0]
        for part, row_items in enumerate(rows):
            size = sum(row_width(builder, kind, d) for d in row_items)
            for row in planned:
                tap = TAP_WIDTH if passive(row_items) and not passive(row["items"]) else 0
                if (row["family"] == family and block not in ALONE and row["block"] not in ALONE
                        and row["width"] + size + tap <= ROW_WIDTH):
                    row["items"] += row_items
                    row["width"] += size
                    row["name"] += f"+{block}{part}"
                    break
            else:
                planned.append({"name": f"{block}{part}", "block": block, "family": family,
                                "kind": kind, "items": row_items, "width": size})

    # tie the substrate beside the resistors and capacitors
    for row in planned:
        if passive(row["items"]):
            row["items"].append(Device(f"tap.{row['name']}", "substrate_tap", ["vss"], {}))

    for row in planned:
        cells = [d for d in row["items"] if d.model.startswith("sky130_fd_sc_hd__")]
        others = [d for d in row["items"] if d not in cells]
        pins, right, top = [], 0, y
        if cells:
            pins, right, top = builder.place_cells(cells, y, kit_ports)
            right += DEVICE_GAP
        if others:
            more, right, device_top = builder.place_row(others, y, right)
            pins += more
            top = max(top, device_top)
        builder.rows.append({"name": row["name"], "pins": pins, "right": right, "top": top})

        # leave room for the channel above
        nets = {net for net, _ in pins}
        y = top + 2000 + channel_tracks(nets) * TRACK_PITCH + 1200 + 1200
        print(f"row {row['name']}: {len(row['items'])} items, {right / 1000:.1f} um wide")

    builder.route(ports)
    box = builder.top.bbox()
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    builder.layout.write(args.output)
    print(f"wrote {args.output}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
