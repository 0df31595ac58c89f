#!/usr/bin/env python3
"""Layout of the sampler pair, sspd and ss_pump, as two leaf cells: python3 layout/sampler.py [folder]."""
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# kit layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))
NSDM, PSDM, LVTN, HVI, CAPM, RPM, POLYRES = (
    (93, 44), (94, 20), (125, 44), (75, 20), (89, 44), (86, 20), (66, 13))
M3_LABEL, M4_LABEL = (70, 5), (71, 5)

GRID = 0.005
CONTACT = 0.17
GATE_GAP = 0.08          # licon to gate, above the 0.055 rule
DIFF_END = 0.06          # diffusion past the last contact
ENDCAP = 0.13
BAR = 0.17               # li bars that strap sources, drains and gates
STUB = 0.3               # met2 stubs, wide enough for via2 without extra enclosure
TRACK = 0.33             # met3 tracks
TRACK_PITCH = 0.7
RISER = 0.4              # met4 risers
RISER_PITCH = 0.9
STUB_PITCH = 0.5
RING = 0.41              # tap width of a guard ring
RING_GAP = 0.45          # device li or diffusion to the ring's inner edge
GROUP_GAP = 3.0          # between guard rings, above the 2.0 um thick-oxide well spacing
DEVICE_GAP = 0.6
# differential nets whose tracks are drawn to the same length, with their risers side by side
PAIRS = (("hold_p", "hold_n"), ("vco_p", "vco_n"), ("dummy_p", "dummy_n"), ("src_p", "src_n"), ("f_p", "f_n"))
# nets whose tracks lie between ground shields; out couples to steer and steer_b, which swing in
# opposite directions at each steering edge, so any difference between the two lands on vctrl as charge
SHIELDED = PAIRS + (("out",),)
SHIELD = "vss"
SHIELD_LANE = "vss shield"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def squares(x0, x1, size, space, margin):
    """Centres of contacts of one size in a row from x0 to x1, centred, at least one."""
    room = x1 - x0 - 2 * margin
    count = max(1, int((room + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = (x0 + x1) / 2 - span / 2 + size / 2
    return [start + k * (size + space) for k in range(count)]


def cuts(cell, layer, size, x0, y0, x1, y1, space, margin):
    for x in squares(x0, x1, size, space, margin):
        for y in squares(y0, y1, size, space, margin):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# schematic

def read_devices(cell):
    """Kit devices of a schematic subcircuit: name, nodes, model, sizes."""
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"no subcircuit {cell} in circuits/{cell}.spice")
    ports = body.group(1).split()
    devices = {}
    for line in body.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Cc":
            continue
        sizes = {key.lower(): float(value) for key, value in (w.split("=") for w in words if "=" in w)}
        model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
        nodes = words[1:words.index(model)]
        devices[words[0]] = {"nodes": nodes, "model": model, "sizes": sizes}
    return ports, devices


# devices

class Pin:
    def __init__(self, net, x, y, layer, up):
        self.net, self.x, self.y, self.layer, self.up = net, x, y, layer, up


def mos(cell, x0, model, width, length, fingers, drain, gate, source):
    """One transistor with vertical gate fingers from y = 0, its drains strapped above, its sources
    below and its gate below those, so that no gate strap runs beside the drain strap. Returns its
    pins and its outline (x1, bottom, top)."""
    pitch = length + CONTACT + 2 * GATE_GAP
    first = x0 + DIFF_END + CONTACT / 2
    columns = [first + k * pitch for k in range(fingers + 1)]
    diff_x1 = columns[-1] + CONTACT / 2 + DIFF_END
    rect(cell, DIFF, x0, 0, diff_x1, width)
    implant = PSDM if "pfet" in model else NSDM
    rect(cell, implant, x0 - 0.125, -0.125, diff_x1 + 0.125, width + 0.125)

    source_y, drain_y, gate_y = -0.465, width + 0.465, -0.965
    right = max(diff_x1, x0 + 1.4)
    for k, x in enumerate(columns):
        cuts(cell, LICON, CONTACT, x, 0, x, width, CONTACT, 0.065)
        rect(cell, LI, x - 0.085, -0.015 if k % 2 else source_y, x + 0.085, drain_y if k % 2 else width + 0.015)
    for k in range(fingers):
        gx = columns[k] + CONTACT / 2 + GATE_GAP
        rect(cell, POLY, gx, gate_y - 0.165, gx + length, width + ENDCAP)
    poly_x0 = columns[0] + CONTACT / 2 + GATE_GAP
    poly_x1 = columns[-1] - CONTACT / 2 - GATE_GAP
    rect(cell, POLY, poly_x0, gate_y - 0.165, max(poly_x1, poly_x0 + 0.33), gate_y + 0.165)
    gate_x1 = max(poly_x1, poly_x0 + 0.33)
    for x in squares(poly_x0, gate_x1, CONTACT, CONTACT + 0.03, 0.08):
        rect(cell, LICON, x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)
    rect(cell, NPC, poly_x0 - 0.02, gate_y - 0.185, gate_x1 + 0.02, gate_y + 0.185)

    bars = {"s": (source_y, x0, right), "d": (drain_y, x0, right), "g": (gate_y, poly_x0, max(gate_x1, right))}
    for y, bx0, bx1 in bars.values():
        rect(cell, LI, bx0, y - BAR / 2, bx1, y + BAR / 2)
        cuts(cell, MCON, CONTACT, bx0, y, bx1, y, 0.19, 0.06)
        rect(cell, M1, bx0, y - 0.145, bx1, y + 0.145)

    if "lvt" in model:
        rect(cell, LVTN, x0 - 0.18, -ENDCAP - 0.18, diff_x1 + 0.18, width + 0.18)
    right = max(right, bars["g"][2])
    pins = [Pin(source, (x0 + right) / 2, source_y, M1, False), Pin(gate, right - 0.2, gate_y, M1, False)]
    if drain == source:
        rect(cell, LI, right - 0.17, source_y, right, drain_y)
    else:
        pins.append(Pin(drain, x0 + 0.2, drain_y, M1, True))
    return pins, (right, gate_y - 0.185, drain_y + 0.145)


def mim(cell, x0, side_w, side_l, top, bottom):
    """A MIM capacitor on met3: capm side_w by side_l, its top plate up on met4, its bottom down on met2."""
    rect(cell, CAPM, x0 + 0.2, 1.6, x0 + 0.2 + side_w, 1.6 + side_l)
    rect(cell, M3, x0, 0, x0 + side_w + 0.4, 1.8 + side_l)
    cuts(cell, VIA3, 0.2, x0 + 0.2, 1.6, x0 + 0.2 + side_w, 1.6 + side_l, 0.2, 0.3)
    cx = x0 + 0.2 + side_w / 2
    rect(cell, M4, x0 + 0.4, 1.8, x0 + side_w, side_l + 1.4)
    via2(cell, cx, 0.45)
    rect(cell, M2, cx - STUB / 2, 0.2, cx + STUB / 2, 0.7)
    pins = [Pin(top, cx, side_l + 1.0, M4, True), Pin(bottom, cx, 0.45, M2, False)]
    return pins, (x0 + side_w + 0.4, 0, side_l + 1.8)


def poly_resistor(cell, x0, width, length, segments, ends):
    """res_high_po as equal straight segments in series through met1, both ends at the bottom."""
    head = 2.08
    pitch = width + 2.0
    lows, highs = [], []
    for k in range(segments):
        x = x0 + 0.4 + k * pitch
        rect(cell, POLY, x, 0, x + width, length + 2 * head)
        rect(cell, POLYRES, x, head, x + width, head + length)
        rect(cell, RPM, x - 0.2, -0.2, x + width + 0.2, length + 2 * head + 0.2)
        rect(cell, PSDM, x - 0.11, -0.11, x + width + 0.11, length + 2 * head + 0.11)
        rect(cell, NPC, x - 0.095, -0.095, x + width + 0.095, length + 2 * head + 0.095)
        for y0 in (head - 2.0, head + length):
            for cx in squares(x, x + width, 0.19, 0.52, 0.1):
                rect(cell, LICON, cx - 0.095, y0, cx + 0.095, y0 + 2.0)
            rect(cell, LI, x, y0 - 0.08, x + width, y0 + 2.08)
            cuts(cell, MCON, CONTACT, x, y0, x + width, y0 + 2.0, 0.19, 0.06)
            rect(cell, M1, x + 0.05, y0 - 0.05, x + width - 0.05, y0 + 2.05)
        lows.append((x + width / 2, 1.08))
        highs.append((x + width / 2, length + head + 1.0))
    for k in range(segments - 1):
        a, b = (highs[k], highs[k + 1]) if k % 2 == 0 else (lows[k], lows[k + 1])
        rect(cell, M1, a[0], a[1] - 0.5, b[0], a[1] + 0.5)
    pins = [Pin(ends[0], lows[0][0], lows[0][1], M1, False), Pin(ends[1], lows[-1][0], lows[-1][1], M1, False)]
    return pins, (x0 + 0.8 + (segments - 1) * pitch + width, -0.2, length + 2 * head + 0.2)


def ring(cell, x0, y0, x1, y1, net, kind):
    """Guard ring of tap, li and met1; p+ in the substrate, n+ in the well that encloses it."""
    implant = NSDM if kind in ("p", "hv") else PSDM
    sides = ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING))
    for k, (a, b, c, d) in enumerate(sides):
        rect(cell, TAP, a, b, c, d)
        rect(cell, LI, a, b, c, d)
        rect(cell, M1, a, b, c, d)
        inset = (0.12, 0) if k < 2 else (0, 0.2)
        cuts(cell, LICON, CONTACT, a + inset[0], b + inset[1], c - inset[0], d - inset[1], 0.33, 0.12)
        cuts(cell, MCON, CONTACT, a + inset[0], b + inset[1], c - inset[0], d - inset[1], 0.3, 0.12)
    well = 0.35 if kind == "hv" else 0.2
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    rect(cell, implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    rect(cell, implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    inner = PSDM if implant == NSDM else NSDM
    if kind != "sub":
        rect(cell, inner, x0 + RING + 0.125, y0 + RING + 0.125, x1 - RING - 0.125, y1 - RING - 0.125)
    if kind in ("p", "hv"):
        rect(cell, NWELL, x0 - well, y0 - well, x1 + well, y1 + well)
    if kind == "hv":
        rect(cell, HVI, x0 - well, y0 - well, x1 + well, y1 + well)
    return Pin(net, x0 + 0.6, y1 - RING / 2, M1, True)


# placement and wiring

class Layout:
    """Rows of guarded groups, with a channel of met3 tracks under each row and one above the last;
    met2 stubs drop from each pin to its net's track, and met4 risers near each net's pins join the channels."""

    def __init__(self, name, ports, devices):
        self.cell = gdstk.Cell(name)
        self.ports, self.devices = ports, devices
        self.rows = []
        self.subcells = []

    def row(self, *groups):
        self.rows.append(groups)

    def _group(self, y, x, group):
        kind, body, items = group
        cell = self.cell
        pins, left = [], x + RING + RING_GAP + 0.4
        outlines = []
        lvt_end = None
        for item in items:
            name, fingers_from, fingers_to = item if isinstance(item, tuple) else (item, None, None)
            flipped = name.endswith("~")
            name = name.rstrip("~")
            if name.startswith("dummy"):
                model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[kind]
                width, length, fingers = 1.0, 0.15, 1
                if ":" in name:
                    model = self.devices[name.split(":")[1]]["model"]
                    ref = self.devices[name.split(":")[1]]["sizes"]
                    width, length = ref["w"] / int(ref.get("nf", 1)), ref["l"]
                nodes = [body, body, body]
            elif self.devices[name]["model"].startswith("sky130_fd_pr__cap_mim"):
                sizes = self.devices[name]["sizes"]
                top, bottom = self.devices[name]["nodes"]
                sub = gdstk.Cell(f"{self.cell.name}_{name}")
                new, outline = mim(sub, 0, sizes["w"], sizes["l"], top, bottom)
                self._place(sub, left, y, new, pins, outlines, outline)
                self.blocked.append((left - 0.5, left + outline[0] + 0.5, y))
                left += outline[0] + 1.5
                continue
            elif self.devices[name]["model"].startswith("sky130_fd_pr__res"):
                sizes = self.devices[name]["sizes"]
                a, b = self.devices[name]["nodes"][:2]
                segments = fingers_from
                sub = gdstk.Cell(f"{self.cell.name}_{name}")
                new, outline = poly_resistor(sub, 0, sizes["w"], sizes["l"] / segments, segments, (a, b))
                self._place(sub, left, y, new, pins, outlines, outline)
                left += outline[0] + DEVICE_GAP + 0.4
                continue
            else:
                device = self.devices[name]
                model, sizes = device["model"], device["sizes"]
                fingers = int(sizes.get("nf", 1))
                width, length = sizes["w"] / fingers, sizes["l"]
                if fingers_from is not None:
                    fingers = fingers_to - fingers_from
                drain, gate, source, bulk = device["nodes"]
                if bulk != body:
                    raise SystemExit(f"{name}: body {bulk} in a group tied to {body}")
                nodes = [source, gate, drain] if flipped else [drain, gate, source]
            sub = gdstk.Cell(f"{self.cell.name}_{name.replace(':', '_')}_{len(outlines)}")
            new, outline = mos(sub, 0, model, width, length, fingers, *nodes)
            self._place(sub, left, y, new, pins, outlines, outline)
            if "lvt" in model:
                if lvt_end is not None and lvt_end[0] == len(outlines) - 1:
                    rect(cell, LVTN, lvt_end[1], y - ENDCAP - 0.18, left + 0.1, y + min(lvt_end[2], width) + 0.18)
                lvt_end = (len(outlines), left, width)
            left += outline[0] + DEVICE_GAP
        bottom = min(o[1] for o in outlines) - RING_GAP - RING
        top = max(o[2] for o in outlines) + RING_GAP + RING
        x1 = left - DEVICE_GAP + RING_GAP + RING + 0.4
        pins.append(ring(cell, x, y + bottom, x1, y + top, body, kind))
        return pins, x1, y + bottom, y + top

    def _place(self, sub, x, y, new, pins, outlines, outline):
        self.cell.add(gdstk.Reference(sub, (snap(x), snap(y))))
        self.subcells.append(sub)
        for pin in new:
            pins.append(Pin(pin.net, snap(pin.x + x), snap(pin.y + y), pin.layer, pin.up))
        outlines.append(outline)

    def build(self):
        heights = [4.0] * (len(self.rows) + 1)
        for attempt in range(6):
            rows = self._place_rows(heights)
            needed = self._wire(rows, heights, dry=True)
            if needed == heights:
                break
            heights = needed
        else:
            raise SystemExit(f"{self.cell.name}: channel heights do not settle")
        self._wire(rows, heights, dry=False)
        return self.cell

    def _place_rows(self, heights):
        """Each row's bottom sits one channel above the previous row's top."""
        self.cell, self.subcells, self.blocked = gdstk.Cell(self.cell.name), [], []
        rows, floor = [], heights[0]
        for groups in self.rows:
            depth = self._row(groups, 0.0, scratch=True)[1]
            rows.append(self._row(groups, floor - depth, scratch=False))
            floor = rows[-1][2] + heights[len(rows)]
        return rows

    def _row(self, groups, y, scratch):
        keep = self.cell, self.subcells
        if scratch:
            keep = keep + (self.blocked,)
            self.cell, self.subcells, self.blocked = gdstk.Cell("scratch"), [], []
        x, row_pins, bottoms, tops = 0.0, [], [], []
        for group in groups:
            pins, x1, bottom, top = self._group(y, x, group)
            row_pins += pins
            bottoms.append(bottom)
            tops.append(top)
            x = x1 + GROUP_GAP
        if scratch:
            self.cell, self.subcells, self.blocked = keep
        return row_pins, min(bottoms), max(tops), x - GROUP_GAP

    def _wire(self, rows, heights, dry):
        """Tracks in each channel: channel k lies below row k (k = len(rows) is above the last)."""
        channels = [[] for _ in range(len(rows) + 1)]
        for k, (pins, bottom, top, _) in enumerate(rows):
            for pin in pins:
                channel = k + 1 if pin.up else k
                group = "low" if pin.up else "high"
                channels[channel].append((pin, group))
        for net in self.ports:
            if not any(p.net == net for ch in channels for p, _ in ch):
                raise SystemExit(f"port {net} reaches no device")
        spread = {}
        for k, channel in enumerate(channels):
            for pin, group in channel:
                spread.setdefault(pin.net, set()).add((k, group))
        # a riser sits near the middle of its net's pins, clear of other risers and of the MIM plates
        floors = [rows[0][1] - heights[0]] + [r[2] for r in rows]
        ceilings = [r[1] for r in rows] + [rows[-1][2] + heights[-1]]
        risers, used = {}, []
        multi = [net for net in spread if len(spread[net]) > 1]
        spread = {net: {k for k, _ in places} for net, places in spread.items()}
        partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
        for net in sorted(multi, key=lambda n: (-len(spread[n]), n)):
            if net in risers:
                continue
            twin = partner.get(net) if partner.get(net) in multi else None
            names = [net] if twin is None else sorted((net, twin))
            xs = sorted(p.x for ch in channels for p, _ in ch if p.net in names)
            places = spread[net] | (spread[twin] if twin else set())
            y0, y1 = floors[min(places)], ceilings[max(places)]
            middle = xs[len(xs) // 2]
            for step in range(400):
                x = snap(middle + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1))
                spots = [snap(x + k * RISER_PITCH) for k in range(len(names))]
                clear = all(abs(spot - ux) >= RISER_PITCH or y1 < uy0 or y0 > uy1
                            for spot in spots for ux, uy0, uy1 in used)
                clear = clear and all(not (bx0 - 0.3 < spot < bx1 + 0.3) or y1 < by
                                      for spot in spots for bx0, bx1, by in self.blocked)
                if clear and x > 0:
                    break
            else:
                raise SystemExit(f"{self.cell.name}: no room for the riser of {net}")
            for name, spot in zip(names, spots):
                risers[name] = spot
                used.append((spot, y0, y1))

        needed = []
        plan = []
        for k, channel in enumerate(channels):
            spans = {}
            for pin, group in channel:
                lo, hi = spans.get((pin.net, group), (pin.x, pin.x))
                spans[(pin.net, group)] = (min(lo, pin.x), max(hi, pin.x))
            for (net, group), (lo, hi) in list(spans.items()):
                if net in risers:
                    lo, hi = min(lo, risers[net]), max(hi, risers[net])
                if hi - lo < 0.4:
                    lo, hi = (lo + hi) / 2 - 0.2, (lo + hi) / 2 + 0.2
                spans[(net, group)] = (lo, hi)
            for a, b in PAIRS:
                for group in ("low", "high"):
                    if (a, group) in spans and (b, group) in spans:
                        both = spans[(a, group)] + spans[(b, group)]
                        spans[(a, group)] = spans[(b, group)] = (min(both), max(both))
            # each set of SHIELDED nets gets lanes of its own with a shield on each side of every
            # track, so that both sides of a pair see the same neighbours; the shields reach the
            # ground riser
            tracks = {"low": [], "high": []}
            for group in ("low", "high"):
                for nets in SHIELDED:
                    if any((net, group) not in spans for net in nets):
                        continue
                    if SHIELD not in risers:
                        raise SystemExit(f"{self.cell.name}: {', '.join(nets)} has no {SHIELD} riser for its shields")
                    ends = [spans.pop((net, group)) for net in nets]
                    lo, hi = min(end[0] for end in ends), max(end[1] for end in ends)
                    shield = (min(lo, risers[SHIELD]) - 0.5, max(hi, risers[SHIELD]) + 0.5, SHIELD_LANE)
                    if not tracks[group]:
                        tracks[group].append([shield])
                    for net, (start, stop) in zip(nets, ends):
                        tracks[group] += [[(start, stop, net)], [shield]]
            shared = {group: len(lanes) for group, lanes in tracks.items()}
            for (net, group), (lo, hi) in sorted(spans.items(), key=lambda s: s[1][0]):
                lane = tracks[group]
                for index, ends in enumerate(lane):
                    if index < shared[group]:
                        continue
                    if all(lo > e[1] + 0.8 or hi < e[0] - 0.8 for e in ends):
                        ends.append((lo, hi, net))
                        break
                else:
                    lane.append([(lo, hi, net)])
            count = len(tracks["low"]) + len(tracks["high"])
            needed.append(snap(max(3.0, 2.4 + count * TRACK_PITCH)))
            plan.append(tracks)
        if dry:
            return needed

        cell = self.cell
        track_y = {}
        for k, tracks in enumerate(plan):
            base = floors[k] + 1.2
            lanes = tracks["low"] + tracks["high"]
            for index, lane in enumerate(lanes):
                yy = base + index * TRACK_PITCH + TRACK / 2
                group = "low" if index < len(tracks["low"]) else "high"
                for lo, hi, net in lane:
                    rect(cell, M3, lo - 0.2, yy - TRACK / 2, hi + 0.2, yy + TRACK / 2)
                    if net == SHIELD_LANE:
                        track_y[(k, SHIELD, f"{group} shield {index}")] = yy
                    else:
                        track_y[(k, net, group)] = yy
        for k, channel in enumerate(channels):
            for pin, group in channel:
                yy = track_y[(k, pin.net, group)]
                if pin.layer == M4:
                    rect(cell, M4, pin.x - RISER / 2, min(pin.y, yy) - 0.2, pin.x + RISER / 2, max(pin.y, yy) + 0.2)
                    via3(cell, pin.x, yy)
                    continue
                if pin.layer == M1:
                    via1(cell, pin.x, pin.y)
                rect(cell, M2, pin.x - STUB / 2, min(pin.y, yy) - 0.2, pin.x + STUB / 2, max(pin.y, yy) + 0.2)
                via2(cell, pin.x, yy)
        for net, x in risers.items():
            ys = [y for (k, n, g), y in track_y.items() if n == net]
            rect(cell, M4, x - RISER / 2, min(ys) - 0.25, x + RISER / 2, max(ys) + 0.25)
            for y in ys:
                via3(cell, x, y)
        for net in self.ports:
            if net in risers:
                y = min(y for (k, n, g), y in track_y.items() if n == net)
                cell.add(gdstk.Label(net, (risers[net], y), layer=M4_LABEL[0], texttype=M4_LABEL[1]))
            else:
                (k, n, g), y = next(item for item in track_y.items() if item[0][1] == net)
                x = min(p.x for p, group in channels[k] if p.net == net)
                cell.add(gdstk.Label(net, (x, y), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
        return None


def halves(name, fingers):
    return (name, 0, fingers // 2), (name, fingers // 2, fingers)


def sspd():
    ports, devices = read_devices("sspd")
    lay = Layout("sspd", ports, devices)
    m1, m2, m3, m4 = (halves(n, 4) for n in ("XM1", "XM2", "XM3", "XM4"))
    lay.row(("n", "vss", ["XNF", "XDNF"]),
            ("hv", "boost_well", ["XPS", "XPP", "XPW1", "XPW2"]),
            ("hv", "dboost_well", ["XDPS", "XDPP", "XDPW1", "XDPW2"]))
    lay.row(("n", "vss", ["dummy:XM1", m1[0], m2[0], m2[1], m1[1], m3[0], m4[0], m4[1], m3[1], "dummy:XM1"]))
    lay.row(("n", "vss", ["dummy:XL1", "XL1", "XL2", "XDL1", "XDL2", "dummy:XL1",
                          "XIN1", "XIN2", "XIN3", "XDIN1", "XDIN2", "XDIN3"]),
            ("p", "vdd", ["XIP1", "XIP2", "XIP3", "XDIP1", "XDIP2", "XDIP3"]))
    lay.row(("sub", "vss", ["XCB", "XDCB", "XC3", "XC4"]))
    return lay.build(), lay.subcells


def ss_pump():
    ports, devices = read_devices("ss_pump")
    lay = Layout("ss_pump", ports, devices)
    s1, s2 = halves("XS1", 4), halves("XS2", 4)
    c1, c2 = halves("XNC1", 2), halves("XNC2", 2)
    t1, t2 = halves("XMT1~", 4), halves("XMT2~", 4)
    b4, b5 = halves("XPB4", 2), halves("XPB5", 2)
    a4, a5 = halves("XPA4~", 2), halves("XPA5~", 2)
    # the steering gates sit one row under the transmission gates, so steer, steer_b, out and pd
    # all stay in the channel between them
    lay.row(("n", "vss", ["dummy:XS1", s1[0], s2[0], s2[1], s1[1], "dummy:XS1", "XSB1~"]))
    lay.row(("p", "vdd", ["XSP1~", "XSP2", "XSP3", "XSP4", "XEP~"]),
            ("n", "vss", ["XSN1", "XSN2", "XSN3", "XSN4~", "XEN~", "dummy:XNC1", c1[0], c2[0], c2[1], c1[1],
                          "dummy:XNC1", "XBN1", "XBN2"]),
            ("p", "src_p", ["XM1~"]), ("p", "src_n", ["XM2~"]))
    lay.row(("p", "vdd", ["XTP1~", "XTP2~"]), ("n", "vss", ["XTN1~", "XTN2~"]),
            ("p", "vdd", ["dummy:XPB4", b4[0], b5[0], b5[1], b4[1], a4[0], a5[0], a5[1], a4[1], "dummy:XPA4"]),
            ("p", "vdd", ["dummy:XMT1", t1[0], t2[0], t2[1], t1[1], "dummy:XMT1", "XTB1", "XSB2", "XBN3", "XBP1",
                          "XBP2"]),
            ("sub", "vss", [("XRD", 10, None)]))
    lay.row(("n", "vss", ["XDTN", "XDN1", "XDN2", "XDN3", "XDN4", "XTB2", "XBP3"]),
            ("p", "vdd", ["XDP1", "XDP2", "XDTP", "XDP3", "XDP4"]),
            ("sub", "vss", ["XCD"]))
    return lay.build(), lay.subcells


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for build in (sspd, ss_pump):
        top, subcells = build()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(top, *subcells)
        path = folder / f"{top.name}.gds"
        lib.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
