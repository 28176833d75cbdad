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
# standby switches on the fold nodes and output gates sit in the rows of the devices they hold
STANDBY_N = [("XOFFSR", "switch_ref"), ("XOFFCN", "cascode_n"), ("XOFFAN", "ab_n"), ("XOFFSN", "stack_n"),
             ("XOFFST", "steer"), ("XOFFRN", "rail_sn"), ("XOFFTP", "tail_p"), ("XOFFTN", "tail_n")]
STANDBY_SINK = [("XOFFFN1", "fold_n1"), ("XOFFFN2", "fold_n2"), ("XOFFBN", "branch_n")]
STANDBY_FOLD_N = [("XOFFFP1", "fold_p1"), ("XOFFFP2", "fold_p2")]
STANDBY_P = [("XENP", "en_n"), ("XOFFIB", "IB"), ("XOFFSP", "stack_p"), ("XOFFAP", "ab_p"),
             ("XOFFCP", "cascode_p"), ("XOFFRP", "rail_sp")]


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
    ("nmosHV", [("VSS", [single(name, 0.6, 1, net, "en_n", "VSS") for name, net in STANDBY_SINK]
                 + [fold_sinks(), single("XENN", 0.6, 1, "en_n", "EN", "VSS")]
                 + [single(name, 0.6, 1, net, "en_n", "VSS") for name, net in STANDBY_N]
                 + [fet("XMNSW", 1, 10, ["VSS", "switch_ref", "VSS"], "switch_ref"),
                    single("XMNC", 8, 1, "cascode_n", "cascode_n", "VSS"),
                    single("XMNM1", 2, 10, "steer", "steer", "VSS"),
                    single("XMNM2", 2, 8.2, "tail_n", "steer", "VSS"),
                    single("XMNM3", 4.5, 0.5, "ab_n", "steer", "VSS")], 0)]),
    ("nmosHV", [("VSS", [single("XMN5", 1, 10, "branch_n", "cascode_n", "fold_n1"),
                         single("XMN6", 1, 10, "gate_n", "cascode_n", "fold_n2")]
                 + [single(name, 0.6, 1, net, "en_n", "VSS") for name, net in STANDBY_FOLD_N]
                 + pair(["XMN1", "XMN2"], ["fold_p1", "fold_p2"], ["source_n1", "source_n2"], ["INN", "INP"],
                        [(0, 2), (1, 4), (0, 2)], 1, 5, "VSS")
                 + [single("XMN7", 1, 5, "branch_p", "ab_n", "branch_n"),
                    single("XMN8", 1, 5, "gate_p", "ab_n", "gate_n"),
                    single("XOFFGN", 0.6, 1, "gate_n", "en_n", "VSS"),
                    single("XMNS2", 1, 8, "ab_n", "ab_n", "stack_n"),
                    single("XMNB2", 0.6, 1.15, "cascode_p", "stack_n", "VSS"),
                    single("XMNB1", 0.6, 4.6, "ab_p", "stack_n", "VSS"),
                    single("XMNS1", 0.6, 4.6, "stack_n", "stack_n", "rail_sn"),
                    single("XFNS", 0.6, 1.84, "rail_sn", "EN", "VSS"),
                    fet("XMNO", 0.6, 10, draw.alternate(["OUT"] * 3, 5, "rail_n"), "gate_n"),
                    fet("XFN", 0.6, 10, ["VSS", "rail_n", "VSS"], "EN")], 0)]),
    ("pmosHV", [("VDD", pair(["XMP1", "XMP2"], ["fold_n1", "fold_n2"], ["source_p1", "source_p2"], ["INN", "INP"],
                             [(0, 2), (1, 4), (0, 4), (1, 4), (0, 2)], 1, 6.25, "VDD")
                 + [single("XMP5", 1, 10, "branch_p", "cascode_p", "fold_p1"),
                    single("XMP6", 1, 10, "gate_p", "cascode_p", "fold_p2"),
                    single("XOFFBP", 0.5, 2, "branch_p", "EN", "VDD"),
                    single("XMP7", 1, 10, "branch_n", "ab_p", "branch_p"),
                    single("XMP8", 1, 10, "gate_n", "ab_p", "gate_p"),
                    single("XOFFGP", 0.5, 2, "gate_p", "EN", "VDD"),
                    fet("XMSW", 1, 10, draw.alternate(["steer"] * 4, 8, "tail_p"), "switch_ref"),
                    single("XHPS", 1, 1.7, "rail_sp", "en_n", "VDD"),
                    fet("XHP", 1, 10, ["VDD", "rail_p", "VDD"], "en_n")], 0),
                ("rail_p", [fet("XMPO", 0.5, 85 / 9, draw.alternate(["OUT"] * 5, 9, "rail_p"), "gate_p")], 6.5),
                ("rail_sp", [single("XMPS1", 0.5, 7.2, "stack_p", "stack_p", "rail_sp")], 6.5)]),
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


# nets that carry the signal; where one of them runs, the tracks on either side stay empty
SIGNAL = ["fold_p1", "fold_p2", "fold_n2", "branch_n", "gate_n", "gate_p", "branch_p", "fold_n1", "INN", "INP",
          "OUT", "source_n1", "source_n2", "source_p1", "source_p2", "tail_n", "tail_p", "miller_p", "miller_n"]


def spans(pins, spines):
    xs = {}
    for net, x, _, _ in pins:
        xs.setdefault(net, []).append(x)
    for net, x in spines.items():
        xs[net] += x
    return {net: (min(points) - 0.25, max(points) + 0.25) for net, points in xs.items()}


def assign_tracks(pins, spines):
    # left-edge packing, signal nets first so that they take the lowest tracks and the shortest risers
    extent = spans(pins, spines)
    quiet = sorted((net for net in extent if net not in SIGNAL), key=lambda net: extent[net][0] - extent[net][1])
    used = []
    tracks = {}

    def clash(track, low, high, gap, signal_only):
        if track < 0 or track >= len(used):
            return False
        return any(low - gap < other_high and other_low < high + gap
                   for other, other_low, other_high in used[track] if not signal_only or other in SIGNAL)

    for net in [net for net in SIGNAL if net in extent] + quiet:
        low, high = extent[net]
        track = 0
        while True:
            if track == len(used):
                used.append([])
            free = not clash(track, low, high, 0.8, False)
            if free:
                beside = net not in SIGNAL
                free = not (clash(track - 1, low, high, 1.0, beside) or clash(track + 1, low, high, 1.0, beside))
            if free:
                break
            track += 1
        used[track].append((net, low, high))
        tracks[net] = track
    return tracks, len(used)


def channel_height(count):
    return 0.45 + count * TRACK_PITCH + 0.3


def channel(cell, pins, base, spines, tracks_out):
    # spines maps a net to the x of every spine segment that stops in this channel
    tracks, count = assign_tracks(pins, spines)
    extent = spans(pins, spines)
    for net, track in tracks.items():
        y = base + 0.45 + track * TRACK_PITCH
        for name, x, pin_y, level in [pin for pin in pins if pin[0] == net]:
            if level != "m3":
                pin_stack(cell, x, pin_y, bus=(level == "bus"))
            low, high = sorted((pin_y, y))
            draw.rect(cell, "Metal3", x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            draw.cut(cell, "Via2", x, y, 0.19)
        for x in sorted(set(spines.get(net, []))):
            draw.via(cell, "Metal2", "Metal4", x, y)
        tracks_out[net] = y
        draw.rect(cell, "Metal2", extent[net][0], y - 0.15, extent[net][1], y + 0.15)
    return count


def place_spines(rows, shared, width, keepout):
    # Metal4 spine segments join each channel of a net to the next one that holds it, each placed
    # where the pins of both channels overlap, clear of their risers, of other segments and of the
    # capacitors
    segments = []
    capacitor_pins = [pin[1] for pins in rows for pin in pins if pin[3] == "m3"]
    hops = []
    for net in shared:
        stops = [index for index, pins in enumerate(rows) if any(pin[0] == net for pin in pins)]
        for low, high in (zip(stops, stops[1:]) if len(stops) > 1 else [(stops[0], stops[0])]):
            hops.append((net, low, high))
    hops.sort(key=lambda hop: (hop[0] not in SIGNAL, hop[1] - hop[2]))
    for net, low, high in hops:
        ranges = []
        for index in (low, high):
            xs = [pin[1] for pin in rows[index] if pin[0] == net]
            ranges.append((min(xs), max(xs)))
        left, right = max(ranges[0][0], ranges[1][0]), min(ranges[0][1], ranges[1][1])
        centre = (left + right) / 2
        ends = [rows[low], rows[high]]

        def cost(x):
            return sum(max(0.0, start - x) + max(0.0, x - end) for start, end in ranges) + 0.01 * abs(x - centre)

        def free(x):
            # a segment may land on a riser of its own net
            for pins in ends:
                for pin in pins:
                    if abs(x - pin[1]) < 0.55 and not (pin[0] == net and abs(x - pin[1]) < 0.001):
                        return False
            for other, other_low, other_high, other_x in segments:
                if other != net and other_low <= high and low <= other_high and abs(x - other_x) < 0.9:
                    return False
            if any(edge_low - 0.5 < x < edge_high + 0.5 for edge_low, edge_high in keepout):
                return False
            return 0.5 < x < width and all(abs(x - pin) > 0.8 for pin in capacitor_pins)

        candidates = [grid(centre + (step // 2) * 0.05 * (1 if step % 2 else -1)) for step in range(4000)]
        candidates += [pin[1] for pins in ends for pin in pins if pin[0] == net]
        candidates = [x for x in candidates if free(x)]
        if not candidates:
            raise RuntimeError("no spine for " + net)
        segments.append((net, low, high, min(candidates, key=cost)))
    return segments


def build(cell, counts):
    # counts holds the track count of every channel, so that the rows above can be placed
    rows = []
    tap_y = 0.0
    width = 0.0
    tops = []
    for index, (kind, islands) in enumerate(ROWS):
        pins, top, right = device_row(cell, kind, islands, 0.0, tap_y)
        rows.append(pins)
        width = max(width, right)
        tops.append(top + 0.3)
        tap_y = top + 0.3 + channel_height(counts[index]) + 3.0

    transistors = width

    # miller capacitors beside the output rows, both on the channel that holds both output gates
    cap_x = transistors + 1.5
    cap_p = tops[2] + 2.0
    cap_n = cap_p + 17.5
    capacitor(cell, cap_x, cap_p, ["gate_p", "miller_p"], rows[2])
    capacitor(cell, cap_x + 1.5, cap_n, ["gate_n", "miller_n"], rows[2])
    keepout = [(cap_x - 0.6, cap_x + 14.5)]

    # source resistors side by side
    pins = []
    y = max(tap_y, cap_n + 15.0)
    right = resistor(cell, 0.5, 9, 2.0, y, ["source_p1", "tail_p"], pins)
    resistor(cell, 0.5, 9, 3.0, y + 2.0, ["source_p2", "tail_p"], pins)
    resistor(cell, 0.5, 12, right + 3.0, y, ["source_n1", "tail_n"], pins)
    resistor(cell, 0.5, 12, right + 4.0, y + 2.0, ["source_n2", "tail_n"], pins)
    rows.append(pins)
    tops.append(y + 3.2)
    y = y + 3.2 + channel_height(counts[len(ROWS)]) + 2.0

    # miller resistors, their miller ends towards the capacitors
    pins = []
    end = resistor(cell, 1, 130, 2.0, y, ["OUT", "miller_p"], pins)
    resistor(cell, 1, 130, 3.0, y + 2.5, ["OUT", "miller_n"], pins)
    rows.append(pins)
    tops.append(y + 4.0)
    width = max(width, end + 1.0, cap_x + 15.5)

    count = {}
    for pins in rows:
        for net in {pin[0] for pin in pins}:
            count[net] = count.get(net, 0) + 1
    shared = sorted(net for net in count if count[net] > 1 or net in PORTS)
    segments = place_spines(rows, shared, width, keepout)

    tracks = []
    used = []
    for index, (pins, base) in enumerate(zip(rows, tops)):
        stops = {}
        for net, low, high, x in segments:
            if index in (low, high):
                stops.setdefault(net, []).append(x)
        tracks.append({})
        used.append(channel(cell, pins, base, stops, tracks[index]))
    labelled = set()
    for net, low, high, x in segments:
        bottom, top = tracks[low][net], tracks[high][net]
        draw.rect(cell, "Metal4", x - 0.2, bottom - 0.3, x + 0.2, top + 0.3)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            draw.label(cell, net, "Metal4", draw.rect(cell, "Metal4", x - 0.2, top - 0.3, x + 0.2, top + 0.3))

    # thick oxide over the transistor rows
    draw.rect(cell, "ThickGateOx", -0.7, -0.7, transistors + 0.7, tops[len(ROWS) - 1] + 0.2)
    return used


def draw_buffer(cell):
    # a first pass in a scratch layout counts the tracks of every channel, which only the pin
    # positions along the rows decide
    scratch = draw.new_layout()
    counts = build(scratch.create_cell("scratch"), [40] * (len(ROWS) + 2))
    assert build(cell, counts) == counts


if __name__ == "__main__":
    draw.build("crail_buffer", draw_buffer)
