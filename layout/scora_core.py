"""SCORA bandgap core layout."""

import sys

import gdstk

from draw import (ROOT, ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, PSD, NWELL, TRACK, CONTACT, snap, pcell,
                  boxes, rect, via, via12, via23, vertical, horizontal, pin, write_block,
                  TAP, RING_GAP, substrate_ring)

# DTMOST unit, sg13_lv_pmos
DTMOST_W = 140.0
DTMOST_L = 0.5
DTMOST_NG = 28

# Resistor unit, straight rppd, and units per resistor
RES_W = 4.0
RES_L = 19.84
R1_UNITS = 5
R2A_UNITS = 18
R2B_UNITS = 18

OUTPUT = ROOT / "build" / "gds" / "scora_core.gds"

TRACK_PITCH = 0.6
RES_PITCH = RES_W + 1.0
TIE_GAP = 1.0
WELL_MARGIN = 1.0


def arrange():
    """Order the resistor units so that R2a and R2b share a centroid."""
    counts = {"r1": R1_UNITS, "r2a": R2A_UNITS, "r2b": R2B_UNITS}
    names = list(counts)

    # Spread every string evenly, alternating strings where they tie
    slots = sorted(((index + 0.5) / count, (index + names.index(name)) % 2, name)
                   for name, count in counts.items() for index in range(count))
    order = [name for _, _, name in slots]
    centre = (len(order) - 1) / 2

    def cost(sequence):
        sums = {name: sum(i for i, unit in enumerate(sequence) if unit == name) for name in names}
        return (abs(sums["r2a"] * counts["r2b"] - sums["r2b"] * counts["r2a"]),
                abs(sums["r1"] / counts["r1"] - centre))

    # Swap neighbours until the R2 centroids meet, keeping R1 near the middle
    while True:
        best, swap = cost(order), None
        for i in range(len(order) - 1):
            trial = order[:i] + [order[i + 1], order[i]] + order[i + 2:]
            if cost(trial) < best:
                best, swap = cost(trial), trial
        if swap is None:
            return ["dummy"] + order + ["dummy"]
        order = swap


def tracks(nets):
    """Give every net of a channel a track, left-edge first; nets maps a name to its span."""
    ends, assigned = [], {}
    for name, (low, high) in sorted(nets.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if low - end >= TRACK_PITCH:
                ends[index] = high
                break
        else:
            index = len(ends)
            ends.append(high)
        assigned[name] = index
    return assigned, len(ends)


def main():
    finger = DTMOST_W / DTMOST_NG
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"layout: a DTMOST finger of {finger:.4f} um loses its contacts in the kit's PCell")

    # Draw the devices
    print("layout: drawing the PCells", flush=True)
    dtmost = pcell("pmos", "dtmost", w=f"{DTMOST_W}u", l=f"{DTMOST_L}u", ng=DTMOST_NG)
    runit = pcell("rppd", "rppd_unit", w=f"{RES_W}u", l=f"{RES_L}u", b=0)

    # Read the DTMOST unit geometry
    (ax0, ay0), (ax1, ay1) = max(boxes(dtmost, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    strips = [box for box in boxes(dtmost, METAL1) if box[1][1] - box[0][1] > 0.5 * (ay1 - ay0)]
    fingers = boxes(dtmost, GATPOLY)
    unit_width, unit_height = ax1 - ax0, ay1 - ay0
    row_pitch = snap(unit_height + 1.5)
    column_pitch = snap(unit_width + 2 * TIE_GAP + TAP)
    array_width = 5 * column_pitch + TAP
    array_height = 4 * row_pitch + unit_height
    well_width = array_width + 2 * WELL_MARGIN

    # Chain each string left to right, alternating top and bottom ends
    order = arrange()
    print("layout: resistor row " + " ".join(order), flush=True)
    pins = {"top": {}, "bottom": {}}
    ends = {"r1": ("vb", "vb1"), "r2a": ("va", "vss"), "r2b": ("vb", "vss")}
    for name, (start, finish) in ends.items():
        units = [i for i, unit in enumerate(order) if unit == name]
        side = "top"
        pins[side].setdefault(start, []).append(units[0])
        for k, unit in enumerate(units):
            side = "bottom" if side == "top" else "top"
            net = finish if k == len(units) - 1 else f"{name}_{k + 1}"
            pins[side].setdefault(net, []).append(unit)
            if k < len(units) - 1:
                pins[side][net].append(units[k + 1])
    risers = [net for net in ("va", "vb", "vb1") if net in pins["bottom"]]

    # Size the block around the resistor row and the n-well
    row_width = (len(order) - 1) * RES_PITCH + RES_W
    res_x0 = snap(TAP + 1.5 + TRACK_PITCH * len(risers))
    block_width = snap(max(res_x0 + row_width + 1.5 + TAP, well_width + 2 * (TAP + 1.5)))
    unit_x = [res_x0 + i * RES_PITCH for i in range(len(order))]
    centre_x = [x + RES_W / 2 for x in unit_x]
    gaps = [x + RES_W + (RES_PITCH - RES_W) / 2 for x in unit_x[:-1]]
    riser_x = {net: TAP + 1.0 + TRACK_PITCH * k for k, net in enumerate(risers)}
    well_x0 = snap((block_width - well_width) / 2)
    array_x0 = well_x0 + WELL_MARGIN
    right = block_width - TAP / 2

    # Drop the DTMOST anodes between resistor units, clear of their stubs
    def drop(x):
        if not unit_x[0] < x < unit_x[-1] + RES_W:
            return snap(x)
        return min(gaps, key=lambda gap: abs(gap - x))

    roles = [["dummy"] * 5 for _ in range(5)]
    for row in range(1, 4):
        for column in range(1, 4):
            roles[row][column] = "dt2"
    roles[2][2] = "dt1"
    ties = [array_x0 + column * column_pitch for column in range(6)]
    columns = [x + TAP + TIE_GAP for x in ties[:5]]
    vss_x = [snap(x + 0.25 * unit_width) for x in columns]
    vb1_x = {column: drop(columns[column] + 0.5 * unit_width) for column in range(1, 4)}
    va_x = drop(columns[2] + 0.75 * unit_width)
    strip_x0, strip_x1 = strips[0][0][0], strips[-1][1][0]
    for column, x in list(vb1_x.items()) + [(2, va_x)]:
        if not columns[column] + strip_x0 - ax0 + 0.3 < x < columns[column] + strip_x1 - ax0 - 0.3:
            sys.exit(f"layout: anode drop at {x:.2f} um misses its DTMOST unit")
        if any(abs(x - other) < 1.0 for other in riser_x.values()):
            sys.exit(f"layout: anode drop at {x:.2f} um meets a riser")

    # Span every channel net over its pins, risers, drops and ports
    spans = {}
    for side in ("top", "bottom"):
        reach = {net: [centre_x[i] for i in units] for net, units in pins[side].items()}
        for net in risers:
            reach.setdefault(net, []).append(riser_x[net])
        if side == "top":
            reach.setdefault("va", []).extend([va_x, right])
            reach.setdefault("vb", []).append(right)
            reach.setdefault("vb1", []).extend(vb1_x.values())
        if "vss" in reach:
            reach["vss"].append(TAP / 2)
        spans[side] = {net: (min(xs), max(xs)) for net, xs in reach.items()}
    top_track, top_count = tracks(spans["top"])
    bottom_track, bottom_count = tracks(spans["bottom"])
    print(f"layout: {top_count} top and {bottom_count} bottom channel tracks", flush=True)

    # Stack the block from the lower ring upwards
    bottom_channel = TAP + 1.5
    res_y0 = snap(bottom_channel + bottom_count * TRACK_PITCH + 1.0)
    top_channel = snap(res_y0 + RES_L + 1.5)
    well_y0 = snap(top_channel + top_count * TRACK_PITCH + 1.5)
    array_y0 = snap(well_y0 + WELL_MARGIN + TIE_GAP)
    well_y1 = snap(array_y0 + array_height + TIE_GAP + WELL_MARGIN)
    block_height = snap(well_y1 + 1.5 + TAP)
    track_y = {"bottom": {net: bottom_channel + TRACK / 2 + (bottom_count - 1 - index) * TRACK_PITCH
                          for net, index in bottom_track.items()},
               "top": {net: top_channel + TRACK / 2 + index * TRACK_PITCH for net, index in top_track.items()}}

    # Draw the taps
    ntap = pcell("ntap1", "core_ntap", w=f"{TAP}u", l=f"{array_height + 2 * TIE_GAP:.3f}u")
    ptap_side = pcell("ptap1", "core_ptap_side", w=f"{TAP}u", l=f"{block_height - 2 * (TAP + RING_GAP):.3f}u")
    ptap_end = pcell("ptap1", "core_ptap_end", w=f"{block_width:.3f}u", l=f"{TAP}u")

    library = gdstk.Library("scora_core")
    top = library.new_cell("scora_core")
    for cell in (dtmost, runit, ntap, ptap_side, ptap_end):
        library.add(cell)

    # Ring the block with substrate ties joined in Metal1
    print("layout: placing the taps and the n-well", flush=True)
    substrate_ring(top, ptap_end, ptap_side, block_width, block_height)

    # Cover the DTMOST array with one n-well, tied beside every column
    rect(top, NWELL, well_x0, well_y0, well_x0 + well_width, well_y1)
    for x in ties:
        top.add(gdstk.Reference(ntap, (x, array_y0 - TIE_GAP)))

    # Place the DTMOST units
    print("layout: placing the DTMOST array", flush=True)
    top_bar = (ay1 + 0.25, ay1 + 0.55)
    bottom_bar = (ay0 - 0.55, ay0 - 0.25)
    anode_y = [array_y0 + row * row_pitch - ay0 + sum(bottom_bar) / 2 for row in range(5)]
    for row in range(5):
        for column in range(5):
            x, y = columns[column] - ax0, array_y0 + row * row_pitch - ay0
            top.add(gdstk.Reference(dtmost, (x, y)))

            # Join the gates with a contacted poly bar
            rect(top, GATPOLY, x + fingers[0][0][0], y + ay1 + 0.18, x + fingers[-1][1][0], y + ay1 + 0.62)
            rect(top, PSD, x + ax0 - 0.18, y + ay1, x + ax1 + 0.18, y + ay1 + 0.72)
            for (fx0, _), (fx1, _) in fingers:
                via(top, CONT, x + (fx0 + fx1) / 2, y + ay1 + 0.40, CONTACT)

            # Tie drains and gates to the upper bar and on to the well ties, sources to the lower bar
            rect(top, METAL1, ties[column] + TAP / 2, y + top_bar[0], ties[column + 1] + TAP / 2, y + top_bar[1])
            rect(top, METAL1, x + strip_x0, y + bottom_bar[0], x + strip_x1, y + bottom_bar[1])
            for k, ((sx0, _), (sx1, _)) in enumerate(strips):
                if k % 2:
                    rect(top, METAL1, x + sx0, y + ay1 - 0.1, x + sx1, y + top_bar[0] + 0.1)
                else:
                    rect(top, METAL1, x + sx0, y + bottom_bar[1] - 0.1, x + sx1, y + ay0 + 0.1)

            # Drop vias onto the column tracks
            via12(top, vss_x[column], y + sum(top_bar) / 2)
            anode = {"dummy": vss_x[column], "dt2": vb1_x.get(column), "dt1": va_x}[roles[row][column]]
            via12(top, anode, anode_y[row])

    # Run VSS up each column to the ring, the anodes down to the channel
    for x in vss_x:
        vertical(top, METAL2, x, anode_y[0], block_height - TAP / 2)
        via12(top, x, block_height - TAP / 2)
    for x in vb1_x.values():
        vertical(top, METAL2, x, track_y["top"]["vb1"], anode_y[3])
        via23(top, x, track_y["top"]["vb1"])
    vertical(top, METAL2, va_x, track_y["top"]["va"], anode_y[2])
    via23(top, va_x, track_y["top"]["va"])

    # Place the resistor row
    print("layout: placing the resistor row", flush=True)
    heads = boxes(runit, METAL1)
    head = {side: res_y0 + (box[0][1] + box[1][1]) / 2 for side, box in (("bottom", heads[0]), ("top", heads[-1]))}
    for x in unit_x:
        top.add(gdstk.Reference(runit, (x, res_y0)))

    # Tie the end dummies to the ring sides in Metal1
    for i, ring_x in ((0, 0.08), (len(order) - 1, block_width - 0.08)):
        for side in ("bottom", "top"):
            rect(top, METAL1, ring_x, head[side] - 0.15, centre_x[i], head[side] + 0.15)

    # Wire the strings through the two channels
    for side in ("top", "bottom"):
        for net, span in spans[side].items():
            y = track_y[side][net]
            horizontal(top, METAL3, y, *span)
            for i in pins[side].get(net, []):
                via12(top, centre_x[i], head[side])
                vertical(top, METAL2, centre_x[i], head[side], y)
                via23(top, centre_x[i], y)
        if "vss" in pins[side]:
            vertical(top, METAL2, TAP / 2, track_y[side]["vss"] - 0.15, track_y[side]["vss"] + 0.15)
            via12(top, TAP / 2, track_y[side]["vss"])
            via23(top, TAP / 2, track_y[side]["vss"])

    # Carry bottom-channel ends up to their top tracks
    for net, x in riser_x.items():
        vertical(top, METAL2, x, track_y["bottom"][net], track_y["top"][net])
        via23(top, x, track_y["bottom"][net])
        via23(top, x, track_y["top"][net])

    # Label the ports
    for net in ("va", "vb"):
        y = track_y["top"][net]
        pin(top, METAL3, net, right - 0.5, y - TRACK / 2, right + TRACK / 2, y + TRACK / 2)
    pin(top, METAL1, "vss", block_width / 2 - 0.5, 0.08, block_width / 2 + 0.5, TAP - 0.08)

    # Write the block
    write_block(library, OUTPUT, block_width, block_height)


if __name__ == "__main__":
    main()
