import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

PORTS = ["INP", "INN", "OUT", "IB", "EN", "VDD", "VSS"]
GAP = 1.2
TRACK_PITCH = 0.9
RISER = 0.2


def fet(name, l, finger, strips, gate):
    return {"name": name, "l": l, "finger": finger, "strips": strips, "gate": gate}


def single(name, l, w, drain, gate, source):
    return fet(name, l, w, [drain, source], gate)


def dummy(l, finger, rail):
    return fet("dummy", l, finger, [rail, rail], rail)


# rows from the bottom up: (device kind, islands of (rail, devices, space before))
STANDBY_N = [("XOFFSR", "switch_ref"), ("XOFFCN", "cascode_n"), ("XOFFAN", "ab_n"), ("XOFFSN", "stack_n"),
             ("XOFFST", "steer"), ("XOFFBN", "branch_n"), ("XOFFGN", "gate_n"), ("XOFFRN", "rail_sn"),
             ("XOFFTP", "tail_p"), ("XOFFTN", "tail_n"), ("XOFFFP1", "fold_p1"), ("XOFFFP2", "fold_p2"),
             ("XOFFFN1", "fold_n1"), ("XOFFFN2", "fold_n2")]
STANDBY_P = [("XENP", "en_n"), ("XOFFIB", "IB"), ("XOFFSP", "stack_p"), ("XOFFAP", "ab_p"),
             ("XOFFCP", "cascode_p"), ("XOFFBP", "branch_p"), ("XOFFGP", "gate_p"), ("XOFFRP", "rail_sp")]


def fold_sinks():
    units = ["fold_n1", "fold_n2", "fold_n2", "fold_n1"]
    return fet("XMN3 XMN4", 1.5, 1.5, draw.alternate(units, 8, "VSS"), "branch_n")


def fold_sources():
    units = ["fold_p1", "fold_p2", "fold_p2", "fold_p1"]
    return fet("XMP3 XMP4", 2, 2.75, draw.alternate(units, 8, "VDD"), "IB")


def pair(names, drains, sources, gates, plan, l, finger, rail):
    # common centroid along the row, one dummy finger at each end
    def unit(side, ng):
        return fet(names[side], l, finger, draw.alternate([drains[side]] * (ng // 2), ng, sources[side]), gates[side])
    return [dummy(l, finger, rail)] + [unit(side, ng) for side, ng in plan] + [dummy(l, finger, rail)]


ROWS = [
    ("nmosHV", [("VSS", [single("XENN", 0.6, 1, "en_n", "EN", "VSS")]
                 + [single(name, 0.6, 1, net, "en_n", "VSS") for name, net in STANDBY_N]
                 + [fet("XMNSW", 1, 10, ["VSS", "switch_ref", "VSS"], "switch_ref"),
                    single("XMNC", 8, 1, "cascode_n", "cascode_n", "VSS"),
                    single("XMNM1", 2, 10, "steer", "steer", "VSS"),
                    single("XMNM2", 2, 8.2, "tail_n", "steer", "VSS"),
                    single("XMNM3", 4.5, 0.5, "ab_n", "steer", "VSS"),
                    fold_sinks()], 0)]),
    ("nmosHV", [("VSS", pair(["XMN1", "XMN2"], ["fold_p1", "fold_p2"], ["source_n1", "source_n2"], ["INN", "INP"],
                             [(0, 2), (1, 4), (0, 2)], 1, 5, "VSS")
                 + [single("XMN5", 1, 10, "branch_n", "cascode_n", "fold_n1"),
                    single("XMN6", 1, 10, "gate_n", "cascode_n", "fold_n2"),
                    single("XMN7", 1, 5, "branch_p", "ab_n", "branch_n"),
                    single("XMN8", 1, 5, "gate_p", "ab_n", "gate_n"),
                    single("XMNS2", 1, 8, "ab_n", "ab_n", "stack_n"),
                    single("XMNB2", 0.6, 1.15, "cascode_p", "stack_n", "VSS"),
                    single("XMNB1", 0.6, 4.6, "ab_p", "stack_n", "VSS"),
                    single("XMNS1", 0.6, 4.6, "stack_n", "stack_n", "rail_sn"),
                    single("XFNS", 0.6, 1.84, "rail_sn", "EN", "VSS"),
                    fet("XMNO", 0.6, 10, draw.alternate(["OUT"] * 3, 5, "rail_n"), "gate_n"),
                    fet("XFN", 0.6, 10, ["VSS", "rail_n", "VSS"], "EN")], 0)]),
    ("pmosHV", [("VDD", [single(name, 0.5, 2, net, "EN", "VDD") for name, net in STANDBY_P]
                 + [single("XMPB", 2, 5, "IB", "IB", "VDD"),
                    single("XMPT", 2, 10.8, "tail_p", "IB", "VDD"),
                    fold_sources(),
                    single("XMPB1", 3, 0.3, "switch_ref", "IB", "VDD"),
                    single("XMPB2", 2, 1, "cascode_n", "IB", "VDD"),
                    single("XMPB3", 2, 4, "ab_n", "IB", "VDD"),
                    single("XMPB4", 2, 0.3, "steer", "IB", "VDD"),
                    single("XMPC", 8, 1, "cascode_p", "cascode_p", "VDD"),
                    fet("XMPS2", 1, 8, ["stack_p", "ab_p", "stack_p"], "ab_p")], 0)]),
    ("pmosHV", [("VDD", pair(["XMP1", "XMP2"], ["fold_n1", "fold_n2"], ["source_p1", "source_p2"], ["INN", "INP"],
                             [(0, 2), (1, 4), (0, 4), (1, 4), (0, 2)], 1, 6.25, "VDD")
                 + [fet("XMSW", 1, 10, draw.alternate(["steer"] * 4, 8, "tail_p"), "switch_ref"),
                    single("XMP5", 1, 10, "branch_p", "cascode_p", "fold_p1"),
                    single("XMP6", 1, 10, "gate_p", "cascode_p", "fold_p2"),
                    single("XMP7", 1, 10, "branch_n", "ab_p", "branch_p"),
                    single("XMP8", 1, 10, "gate_n", "ab_p", "gate_p"),
                    single("XHPS", 1, 1.7, "rail_sp", "en_n", "VDD"),
                    fet("XHP", 1, 10, ["VDD", "rail_p", "VDD"], "en_n")], 0),
                ("rail_p", [fet("XMPO", 0.5, 85 / 9, draw.alternate(["OUT"] * 5, 9, "rail_p"), "gate_p")], 6.5),
                ("rail_sp", [single("XMPS1", 0.5, 7.2, "stack_p", "stack_p", "rail_sp")], 6.5)]),
]


def grid(value, up=False):
    # the kit's 5 nm drawing grid, for fingers such as 85/9 um
    steps = value / 0.005
    return (math.ceil(steps - 1e-6) if up else round(steps)) * 0.005


def pin_stack(cell, x, y, bus=False):
    # Via1 and Via2 on narrow pads, so that risers 0.44 um apart keep their space
    if not bus:
        draw.rect(cell, "Metal1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    draw.cut(cell, "Via1", x, y, 0.19)
    draw.rect(cell, "Metal2", x - 0.105, y - 0.345, x + 0.105, y + 0.345)
    draw.cut(cell, "Via2", x, y, 0.19)


def device(cell, kind, unit, x, y, tap_y, pins):
    strips = unit["strips"]
    ng = len(strips) - 1
    dev = draw.mos(cell, kind, unit["finger"] * ng, unit["l"], ng, x, y)
    dev["y1"] = grid(dev["y1"], up=True)
    bus = draw.gate_bus(cell, dev, list(range(ng)), 1)
    rail = unit.get("rail")
    if unit["name"] == "dummy":
        draw.rect(cell, "Metal1", dev["strips"][0] - 0.08, bus.bottom, dev["strips"][-1] + 0.08, bus.top)
        for strip_x in dev["strips"]:
            draw.rect(cell, "Metal1", strip_x - 0.08, y, strip_x + 0.08, bus.top)
    else:
        gate_x = sum(dev["gates"][0]) / 2
        pins.append((unit["gate"], gate_x, bus.center().y, "bus"))
    for strip_x, net in zip(dev["strips"], strips):
        if net == rail:
            draw.strip_to(cell, dev, strip_x, tap_y + 0.5)
        elif unit["name"] != "dummy":
            pins.append((net, strip_x, grid(y + unit["finger"] / 2), "m1"))
    return x + ng * (unit["l"] + 0.38) + 0.3, dev["y1"] + 0.46


def device_row(cell, kind, islands, x0, tap_y):
    pins = []
    y = tap_y + 2.0
    x = x0
    top = y
    wells = []
    for rail, units, space in islands:
        x += space
        start = x
        pins.append((rail, x + 0.5, tap_y + 0.5, "m1"))
        x += 1.5
        for unit in units:
            unit["rail"] = rail
            x, height = device(cell, kind, unit, x, y, tap_y, pins)
            top = max(top, height)
            x += GAP
        draw.tap(cell, "ptap1" if kind == "nmosHV" else "ntap1", start, tap_y, x - GAP + 0.5 - start, vertical=False)
        wells.append((start - 0.8, x - GAP + 1.3))
    if kind == "pmosHV":
        for left, right in wells:
            draw.rect(cell, "NWell", left, tap_y - 0.8, right, top - 0.46 + 0.62)
    return pins, top, x


def resistor(cell, w, l, x, y, nets, pins):
    # lying along x, heads at both ends
    centre = x + l + 0.61
    draw.place(cell, "rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": "0"}, centre, y, rotation=1)
    pins.append((nets[0], centre - l - 0.28, y + w / 2, "m1"))
    pins.append((nets[1], centre + 0.28, y + w / 2, "m1"))
    return centre + 0.61


def capacitor(cell, x, y, nets, pins):
    # top plate through a TopMetal1 strap below the unit, bottom plate through a Metal5 tab
    draw.place(cell, "cmim", {"w": "12.4u", "l": "12.4u"}, x, y)
    top_x, bottom_x = x + 9.0, x + 3.0
    pad_y = y - 1.7
    draw.rect(cell, "TopMetal1", top_x - 1.0, pad_y - 0.7, top_x + 1.0, y + 1.5)
    draw.cut(cell, "TopVia1", top_x, pad_y, 0.42)
    draw.cut(cell, "Metal5", top_x, pad_y, 1.0)
    draw.cut(cell, "Via4", top_x, pad_y, 0.19)
    draw.via(cell, "Metal3", "Metal4", top_x, pad_y)
    draw.rect(cell, "Metal5", bottom_x - 0.5, pad_y - 0.5, bottom_x + 0.5, y)
    draw.via(cell, "Metal3", "Metal5", bottom_x, pad_y)
    pins.append((nets[0], top_x, pad_y, "m3"))
    pins.append((nets[1], bottom_x, pad_y, "m3"))


def channel(cell, pins, base, spines, tracks_out):
    nets = sorted({pin[0] for pin in pins})
    xs = sorted(pin[1] for pin in pins)
    for left, right in zip(xs, xs[1:]):
        assert right - left > 0.43, (left, right)
    for index, net in enumerate(nets):
        y = base + 0.45 + index * TRACK_PITCH
        points = [pin for pin in pins if pin[0] == net]
        for name, x, pin_y, level in points:
            if level != "m3":
                pin_stack(cell, x, pin_y, bus=(level == "bus"))
            low, high = sorted((pin_y, y))
            draw.rect(cell, "Metal3", x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            draw.cut(cell, "Via2", x, y, 0.19)
        xs = [pin[1] for pin in points]
        if net in spines:
            xs.append(spines[net])
            draw.via(cell, "Metal2", "Metal4", spines[net], y)
            tracks_out.setdefault(net, []).append(y)
        left, right = min(xs) - 0.25, max(xs) + 0.25
        draw.rect(cell, "Metal2", left, y - 0.15, right, y + 0.15)
    return base + 0.45 + len(nets) * TRACK_PITCH + 0.3


def place_spines(rows, shared, width):
    # a Metal4 spine for every net that leaves its channel, near the middle of its pins and clear
    # of the risers in each channel that it stops at
    spines = {}
    capacitor_pins = [pin[1] for pins in rows for pin in pins if pin[3] == "m3"]
    for net in shared:
        stops = [pins for pins in rows if any(pin[0] == net for pin in pins)]
        xs = sorted(pin[1] for pins in stops for pin in pins if pin[0] == net)
        centre = xs[len(xs) // 2]

        def free(x):
            if any(abs(x - pin[1]) < 0.55 for pins in stops for pin in pins):
                return False
            if any(abs(x - other) < 0.9 for other in spines.values()):
                return False
            return 0.5 < x < width and all(abs(x - pin) > 0.8 for pin in capacitor_pins)

        for step in range(4000):
            x = grid(centre + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1))
            if free(x):
                spines[net] = x
                break
        else:
            raise RuntimeError("no spine for " + net)
    return spines


def draw_buffer(cell):
    # transistor rows
    rows = []
    tap_y = 0.0
    width = 0.0
    tops = []
    for kind, islands in ROWS:
        pins, top, right = device_row(cell, kind, islands, 0.0, tap_y)
        rows.append(pins)
        width = max(width, right)
        base = top + 0.3
        height = base + 0.45 + len({pin[0] for pin in pins}) * TRACK_PITCH + 0.3
        tops.append(base)
        tap_y = height + 3.0

    transistors = width

    # source resistors side by side, then the miller branches and their capacitors
    pins = []
    y = tap_y
    right = resistor(cell, 0.5, 9, 2.0, y, ["source_p1", "tail_p"], pins)
    resistor(cell, 0.5, 9, 3.0, y + 2.0, ["source_p2", "tail_p"], pins)
    resistor(cell, 0.5, 12, right + 3.0, y, ["source_n1", "tail_n"], pins)
    right = resistor(cell, 0.5, 12, right + 4.0, y + 2.0, ["source_n2", "tail_n"], pins)
    rows.append(pins)
    tops.append(y + 3.2)
    y = y + 3.2 + 0.45 + len({pin[0] for pin in pins}) * TRACK_PITCH + 2.0

    pins = []
    end = resistor(cell, 1, 130, 2.0, y, ["miller_p", "OUT"], pins)
    resistor(cell, 1, 130, 3.0, y + 2.5, ["miller_n", "OUT"], pins)
    base = y + 4.0
    cap_y = base + 0.45 + 5 * TRACK_PITCH + 3.0
    capacitor(cell, 50.0, cap_y, ["gate_p", "miller_p"], pins)
    capacitor(cell, 67.0, cap_y, ["gate_n", "miller_n"], pins)
    rows.append(pins)
    tops.append(base)
    width = max(width, end + 1.0)

    count = {}
    for pins in rows:
        for net in {pin[0] for pin in pins}:
            count[net] = count.get(net, 0) + 1
    shared = sorted(net for net in count if count[net] > 1 or net in PORTS)
    spines = place_spines(rows, shared, width)

    tracks = {}
    for pins, base in zip(rows, tops):
        channel(cell, pins, base, spines, tracks)
    for net, x in spines.items():
        low, high = min(tracks[net]), max(tracks[net])
        draw.rect(cell, "Metal4", x - 0.2, low - 0.3, x + 0.2, high + 0.3)
        if net in PORTS:
            draw.label(cell, net, "Metal4", draw.rect(cell, "Metal4", x - 0.2, high - 0.3, x + 0.2, high + 0.3))

    # thick oxide over the transistor rows
    draw.rect(cell, "ThickGateOx", -0.7, -0.7, transistors + 0.7, tops[len(ROWS) - 1] + 0.2)


if __name__ == "__main__":
    layout = draw.new_layout()
    top = layout.create_cell("crail_buffer")
    draw_buffer(top)
    draw.write(layout, top, "build/layout/crail_buffer.gds")
