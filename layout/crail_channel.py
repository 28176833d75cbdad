import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import crail_buffer
import crail_clamp
import crail_core
import crail_inject

# input node: spine west of the bank, line under the pad, drop east of the pad to the clamp
SPINE_X = -73.0
IN_Y = 18.0
DROP_X = -3.0
PAD_X = -38.0
PAD_PARAMS = {"shape": "octagon", "diameter": "30u", "FlipChip": "yes", "stack": "t",
              "bottomMetal": "TM1", "topMetal": "TM2"}

# clamp below the ota, test unit below the pad, offsets of their own origins
CLAMP_X, CLAMP_Y = 1.9, -48.6
INJECT_X, INJECT_Y = -27.3, -11.4

# buses, the corridor under the ota and the supply rails at the bottom
IBBUF_Y, IBCL_Y, EN_Y = -2.0, -4.0, -6.0
IBCL_JOG_X = 56.0
CLAMP_VDD_X, CLAMP_VSS_X = 58.0, 60.0
VREF_X = -6.5
VSS_Y, VDD_Y = -82.0, -84.5
BOTTOM = -86.5

# alley between the core and the buffer, one metal3 track for each net
ALLEY = {"VDD": 2.0, "VSS": 4.0, "EN": 6.0, "IB": 8.0}
ALLEY_WIDTH = 10.0
CTIA_WIDTH = 0.3


def vertical(cell, layer, x, y1, y2, width=0.3):
    return draw.wire(cell, layer, x, y1, x, y2, width)


def horizontal(cell, layer, x1, x2, y, width=0.3):
    return draw.wire(cell, layer, x1, y, x2, y, width)


def place(top, cell, x, y, ports):
    shift = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    return {name: (layer, box.transformed(shift)) for name, (layer, box) in ports.items()}


def take_labels(cell):
    # ports of a block that labels itself: the merged metal under each text, and the texts removed
    # so that only the top cell names nets
    layout = cell.layout()
    ports = {}
    for name, (number, datatype) in draw.LAYERS.items():
        index = layout.find_layer(number, draw.LABEL_DATATYPE)
        if index is None:
            continue
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        metal = pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        for text in texts:
            point = pya.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            hits = [polygon for polygon in metal.each() if polygon.inside(point)]
            ports[text.text_string] = (name, hits[0].bbox().to_dtype(layout.dbu))
        for text in texts:
            cell.shapes(index).erase(text)
    return ports


def height(low, high, x1, x2, blocked):
    # a metal5 run from x1 to x2 inside a spine's span, 1 um clear of every blocked box
    margin = min(1.0, (high - low) / 2)
    start = (low + high) / 2
    for step in range(1000):
        for y in (start + step * 0.25, start - step * 0.25):
            run = pya.DBox(min(x1, x2) - 1.0, y - 1.0, max(x1, x2) + 1.0, y + 1.0)
            if low + margin <= y <= high - margin and not any(run.overlaps(box) for box in blocked):
                return y
    raise RuntimeError("no free height between %g and %g" % (low, high))


def draw_channel(top):
    layout = top.layout()

    # blocks
    core_cell = layout.create_cell("crail_core")
    core = place(top, core_cell, 0, 0, crail_core.draw_core(core_cell, labels=False))
    clamp_cell = layout.create_cell("crail_clamp")
    clamp = place(top, clamp_cell, CLAMP_X, CLAMP_Y, crail_clamp.draw_clamp(clamp_cell, labels=False))
    inject_cell = layout.create_cell("crail_inject")
    inject = place(top, inject_cell, INJECT_X, INJECT_Y, crail_inject.draw_inject(inject_cell, labels=False))
    buffer_cell = layout.create_cell("crail_buffer")
    crail_buffer.draw_buffer(buffer_cell)
    buffer_ports = take_labels(buffer_cell)
    core_frame, buffer_frame = core_cell.dbbox(), buffer_cell.dbbox()

    # the buffer east of the core, low enough that ctia runs straight from the gap onto INP
    ctia_y = core["OUT"][1].bottom + 0.55
    spine = buffer_ports["INP"][1]
    buffer_y = 0.0
    if ctia_y < spine.bottom + 1.5:
        buffer_y = ctia_y - spine.bottom - 1.5
    elif ctia_y > spine.top - 1.5:
        buffer_y = ctia_y - spine.top + 1.5
    alley = core_frame.right
    buffer_x = alley + ALLEY_WIDTH - buffer_frame.left
    buffer = place(top, buffer_cell, buffer_x, buffer_y, buffer_ports)

    ports = {}

    # in: core IN over to the spine, down to the line under the pad
    port = core["IN"][1]
    y = port.center().y
    horizontal(top, "Metal2", SPINE_X, port.center().x, y)
    draw.via(top, "Metal2", "Metal3", SPINE_X, y)
    vertical(top, "Metal3", SPINE_X, y, IN_Y)
    horizontal(top, "Metal3", SPINE_X, DROP_X, IN_Y)

    # bump pad over the line. Its TopMetal1 is only a ring under the TopVia2 cuts, so the line
    # comes up under the ring, between two of those cuts
    draw.place(top, "bondpad", PAD_PARAMS, PAD_X, IN_Y)
    rim = PAD_X + 13.0
    draw.via(top, "Metal3", "Metal5", rim, IN_Y)
    draw.rect(top, "Metal5", rim - 0.5, IN_Y - 0.5, rim + 0.5, IN_Y + 1.7)
    draw.cut(top, "TopVia1", rim, IN_Y + 1.2, 0.42)
    ports["IN"] = ("TopMetal2", pya.DBox(PAD_X - 2.0, IN_Y - 2.0, PAD_X + 2.0, IN_Y + 2.0))

    # drop to INM and the clamp, stub down to the test unit
    port = clamp["IN"][1]
    vertical(top, "Metal3", DROP_X, IN_Y, port.center().y)
    draw.via(top, "Metal2", "Metal3", DROP_X, port.center().y)
    horizontal(top, "Metal2", DROP_X, port.right - 0.15, port.center().y)
    port = core["INM"][1]
    draw.via(top, "Metal2", "Metal3", DROP_X, port.center().y)
    horizontal(top, "Metal2", DROP_X, port.left + 0.5, port.center().y)
    port = inject["IN"][1]
    x = port.center().x
    vertical(top, "Metal3", x, IN_Y, port.center().y)
    draw.cut(top, "Via3", x, port.center().y, 0.19)
    draw.rect(top, "Metal3", x - 0.2, port.center().y - 0.2, x + 0.2, port.center().y + 0.2)

    # ctia: metal5 from the core's output through the gap onto the INP spine
    out = core["OUT"][1]
    target = buffer["INP"][1].center().x
    draw.cut(top, "Via4", out.center().x, ctia_y, 0.19)
    draw.rect(top, "Metal5", out.center().x - 0.2, ctia_y - 0.2, out.center().x + 0.2, ctia_y + 0.2)
    horizontal(top, "Metal5", out.center().x, target, ctia_y, CTIA_WIDTH)
    draw.via(top, "Metal4", "Metal5", target, ctia_y)

    # alley nets onto their spines on metal5, shortest spine first, clear of the buffer's own metal5
    blocked = [pya.DBox(out.center().x, ctia_y - 0.15, target, ctia_y + 0.15)]
    metal5 = pya.Region(buffer_cell.begin_shapes_rec(layout.layer(*draw.LAYERS["Metal5"])))
    for polygon in metal5.each():
        blocked.append(polygon.bbox().to_dtype(layout.dbu).moved(pya.DVector(buffer_x, buffer_y)))
    column = {net: alley + offset for net, offset in ALLEY.items()}
    tap = {}
    for net in sorted(ALLEY, key=lambda name: buffer[name][1].height()):
        spine = buffer[net][1]
        x = column[net]
        tap[net] = height(spine.bottom, spine.top, x, spine.center().x, blocked)
        blocked.append(horizontal(top, "Metal5", x, spine.center().x, tap[net]))
        draw.via(top, "Metal3", "Metal5", x, tap[net])
        draw.via(top, "Metal4", "Metal5", spine.center().x, tap[net])

    # col: INN and OUT joined on metal5 east of every port's spine, out to the east edge
    east = buffer_x + buffer_frame.right + 1.0
    inn, out_spine = buffer["INN"][1], buffer["OUT"][1]
    joint = max(box.right for layer, box in buffer.values()) + 2.0
    inn_y = height(inn.bottom, inn.top, inn.center().x, joint, blocked)
    blocked.append(horizontal(top, "Metal5", inn.center().x, joint, inn_y))
    out_y = height(out_spine.bottom, out_spine.top, out_spine.center().x, east, blocked)
    riser = pya.DBox(joint - 1.0, min(inn_y, out_y), joint + 1.0, max(inn_y, out_y))
    if any(riser.overlaps(box) for box in blocked[:-1]):
        raise RuntimeError("the COL riser crosses another metal5 run")
    horizontal(top, "Metal5", out_spine.center().x, east, out_y)
    vertical(top, "Metal5", joint, inn_y, out_y)
    for spine, y in ((inn, inn_y), (out_spine, out_y)):
        draw.via(top, "Metal4", "Metal5", spine.center().x, y)
    ports["COL"] = ("Metal5", pya.DBox(east - 0.5, out_y - 0.15, east, out_y + 0.15))

    # ibbuf and ibcl down from the ota into the corridor
    port = core["IBBUF"][1]
    x = port.center().x
    vertical(top, "Metal3", x, port.bottom + 0.2, IBBUF_Y)
    draw.via(top, "Metal2", "Metal3", x, IBBUF_Y)
    horizontal(top, "Metal2", x, column["IB"], IBBUF_Y)
    draw.via(top, "Metal2", "Metal3", column["IB"], IBBUF_Y)
    vertical(top, "Metal3", column["IB"], IBBUF_Y, tap["IB"])

    port = core["IBCL"][1]
    x = port.center().x
    clamp_ibcl = clamp["IBCL"][1].center()
    vertical(top, "Metal3", x, port.bottom + 0.2, IBCL_Y)
    draw.via(top, "Metal2", "Metal3", x, IBCL_Y)
    horizontal(top, "Metal2", x, IBCL_JOG_X, IBCL_Y)
    draw.via(top, "Metal2", "Metal3", IBCL_JOG_X, IBCL_Y)
    vertical(top, "Metal3", IBCL_JOG_X, IBCL_Y, clamp_ibcl.y)
    draw.via(top, "Metal2", "Metal3", IBCL_JOG_X, clamp_ibcl.y)
    horizontal(top, "Metal2", clamp["IBCL"][1].left + 0.15, IBCL_JOG_X, clamp_ibcl.y)

    # en: the ota's pin down to the bottom edge, over to the clamp and along the corridor
    port = core["EN"][1]
    x = port.center().x
    clamp_en = clamp["EN"][1].center()
    vertical(top, "Metal3", x, port.bottom + 0.2, BOTTOM)
    ports["EN"] = ("Metal3", pya.DBox(x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5))
    draw.via(top, "Metal2", "Metal3", x, clamp_en.y)
    horizontal(top, "Metal2", clamp["EN"][1].left + 0.15, x, clamp_en.y)
    draw.via(top, "Metal2", "Metal3", x, EN_Y)
    horizontal(top, "Metal2", x, column["EN"], EN_Y)
    draw.via(top, "Metal2", "Metal3", column["EN"], EN_Y)
    vertical(top, "Metal3", column["EN"], EN_Y, tap["EN"])

    # ibias and vref straight down to the bottom edge
    port = core["IBIAS"][1]
    x = port.center().x
    vertical(top, "Metal3", x, port.bottom + 0.2, BOTTOM)
    ports["IBIAS"] = ("Metal3", pya.DBox(x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5))
    port = core["VREF"][1]
    y = port.center().y
    draw.rect(top, "Metal1", -1.5, port.bottom, port.left + 0.5, port.top)
    draw.via(top, "Metal1", "Metal2", -1.2, y, ends=(0.31, 0.4))
    horizontal(top, "Metal2", VREF_X, -1.2, y)
    draw.via(top, "Metal2", "Metal3", VREF_X, y)
    vertical(top, "Metal3", VREF_X, y, BOTTOM)
    ports["VREF"] = ("Metal3", pya.DBox(VREF_X - 0.15, BOTTOM, VREF_X + 0.15, BOTTOM + 0.5))

    # test pins down from the injector's tracks
    for net, end in (("TESTEN", "left"), ("VTEST", "right")):
        track = inject[net][1]
        x = track.left + 0.2 if end == "left" else track.right - 0.2
        draw.via(top, "Metal2", "Metal3", x, track.center().y)
        vertical(top, "Metal3", x, track.center().y, BOTTOM)
        ports[net] = ("Metal3", pya.DBox(x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5))

    # supply rails along the bottom, vss from the bank's corner, vdd from the gap's east end
    vss = core["VSS"][1]
    vss_x = vss.center().x
    vertical(top, "Metal2", vss_x, vss.center().y, VSS_Y, 0.6)
    horizontal(top, "Metal2", vss_x, column["VSS"], VSS_Y, 1.0)
    draw.via(top, "Metal2", "Metal3", column["VSS"], VSS_Y)
    vertical(top, "Metal3", column["VSS"], VSS_Y, tap["VSS"], 0.6)

    vdd = core["VDD"][1]
    horizontal(top, "Metal2", vdd.center().x, column["VDD"], vdd.center().y, 0.6)
    draw.via(top, "Metal2", "Metal3", column["VDD"], vdd.center().y)
    vertical(top, "Metal3", column["VDD"], VDD_Y, tap["VDD"], 0.6)
    draw.via(top, "Metal2", "Metal3", column["VDD"], VDD_Y)

    # injector supplies off its own metal1 pads
    port = inject["VSS"][1]
    x = port.left - 15.0
    draw.rect(top, "Metal1", x - 0.2, port.bottom, port.right, port.top)
    draw.via(top, "Metal1", "Metal3", x, port.center().y)
    vertical(top, "Metal3", x, port.center().y, VSS_Y)
    draw.via(top, "Metal2", "Metal3", x, VSS_Y)
    port = inject["VDD"][1]
    x = port.right + 2.5
    draw.rect(top, "Metal1", port.left, port.bottom, x + 0.2, port.top)
    draw.via(top, "Metal1", "Metal3", x, port.center().y)
    vertical(top, "Metal3", x, port.center().y, VDD_Y)
    draw.via(top, "Metal2", "Metal3", x, VDD_Y)
    horizontal(top, "Metal2", x, column["VDD"], VDD_Y, 1.0)

    # clamp supplies east to their own risers
    for net, x, rail in (("VDD", CLAMP_VDD_X, VDD_Y), ("VSS", CLAMP_VSS_X, VSS_Y)):
        port = clamp[net][1]
        horizontal(top, "Metal2", port.left + 0.2, x, port.center().y, 0.4)
        draw.via(top, "Metal2", "Metal3", x, port.center().y)
        vertical(top, "Metal3", x, port.center().y, rail)
        draw.via(top, "Metal2", "Metal3", x, rail)

    for net, rail in (("VSS", VSS_Y), ("VDD", VDD_Y)):
        x = VREF_X + (3.0 if net == "VSS" else 4.5)
        vertical(top, "Metal3", x, rail, BOTTOM)
        draw.via(top, "Metal2", "Metal3", x, rail)
        ports[net] = ("Metal3", pya.DBox(x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5))

    # range and reset pins already sit on the core's top edge
    for net in ("RST", "B0", "B1", "B2", "B3"):
        ports[net] = core[net]

    draw.labels(top, ports)
    return ports


if __name__ == "__main__":
    draw.build("crail_channel", draw_channel)
