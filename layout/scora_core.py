"""SCORA bandgap core layout."""

import sys

import gdstk

from draw import (ROOT, ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, VIA1, VIA2, PSD, NWELL, CONTACT, snap,
                  pcell, boxes, rect, via, via12, via_array, vertical, pin, write_block, TAP, RING_GAP, substrate_ring)

# DTMOST unit, sg13_lv_pmos
DTMOST_W = 140.0
DTMOST_L = 0.5
DTMOST_NG = 28

# Resistor unit, straight rppd
RES_W = 4.0
RES_L = 19.84

OUTPUT = ROOT / "build" / "gds" / "scora_core.gds"

RES_PITCH = RES_W + 1.0
TIE_GAP = 1.0
WELL_MARGIN = 1.0
RING_SPACE = 1.0
PAD = 2.0
BAND_GAP = 0.6
DROP = 2.0
VA_BAND = 2

# Resistor row, left to right
# R2a and R2b sit in pairs, and the right half is the left half mirrored about R1 with the two strings
# swapped, so that every string has its centroid at the centre and every second link of an R2 string
# joins two neighbours.
ORDER = ["dummy",
         "r2a", "r2b", "r2b", "r2a", "r2a", "r2b", "r2b", "r2a", "r2a", "r2b",
         "r2b", "r2a", "r2a", "r2b", "r2b", "r2a", "r2a", "r2b", "r2b",
         "r1", "r1", "r1", "r1", "r1",
         "r2a", "r2a", "r2b", "r2b", "r2a", "r2a", "r2b", "r2b", "r2a", "r2a",
         "r2b", "r2b", "r2a", "r2a", "r2b", "r2b", "r2a", "r2a", "r2b",
         "dummy"]

# Nets of each string from its first unit, as in the schematic; every string enters at the bottom
STRINGS = {
    "r1": ["vb", "vr11", "vr12", "vr13", "vr14", "vb1"],
    "r2a": ["va"] + [f"va{k}" for k in range(1, 19)] + ["vss"],
    "r2b": ["vb"] + [f"vb{k}" for k in range(2, 20)] + ["vss"],
}

# Track of every link: end of the row, band counted out from the heads, and layer
# Band 0 holds the head pads, so Metal1 there joins two neighbours and Metal2 passes over the heads
# between. The R2a link across R1 stays on the top band 0, while the R2b link across R1 takes the
# bottom band 1 because the vb heads hold Metal2 on band 0. Top band 1 is vb1 and top band 2 takes va to DT1.
TRACKS = {
    "vr11": ("top", 0, METAL1), "vr12": ("bottom", 0, METAL1), "vr13": ("top", 0, METAL1),
    "vr14": ("bottom", 0, METAL1),
    "va1": ("top", 0, METAL2), "va2": ("bottom", 0, METAL1), "va3": ("top", 0, METAL2),
    "va4": ("bottom", 0, METAL1), "va5": ("top", 0, METAL2), "va6": ("bottom", 0, METAL1),
    "va7": ("top", 0, METAL2), "va8": ("bottom", 0, METAL1), "va9": ("top", 0, METAL2),
    "va10": ("bottom", 0, METAL1), "va11": ("top", 0, METAL2), "va12": ("bottom", 0, METAL1),
    "va13": ("top", 0, METAL2), "va14": ("bottom", 0, METAL1), "va15": ("top", 0, METAL2),
    "va16": ("bottom", 0, METAL1), "va17": ("top", 0, METAL2), "va18": ("bottom", 0, METAL1),
    "vb2": ("top", 0, METAL1), "vb3": ("bottom", 0, METAL2), "vb4": ("top", 0, METAL1),
    "vb5": ("bottom", 0, METAL2), "vb6": ("top", 0, METAL1), "vb7": ("bottom", 0, METAL2),
    "vb8": ("top", 0, METAL1), "vb9": ("bottom", 0, METAL2), "vb10": ("top", 0, METAL1),
    "vb11": ("bottom", 1, METAL2), "vb12": ("top", 0, METAL1), "vb13": ("bottom", 0, METAL2),
    "vb14": ("top", 0, METAL1), "vb15": ("bottom", 0, METAL2), "vb16": ("top", 0, METAL1),
    "vb17": ("bottom", 0, METAL2), "vb18": ("top", 0, METAL1), "vb19": ("bottom", 0, METAL2),
    "va": ("bottom", 0, METAL3), "vb": ("bottom", 0, METAL3), "vss": ("top", 0, METAL1),
    "vb1": ("top", 1, METAL3),
}

# Height of each band out from the heads
TOP_BANDS = [PAD, 3.0, 2.0]
BOTTOM_BANDS = [PAD, 2.0]


def links():
    """List every net of the row with the units it joins and the end it joins them at."""
    joined = {}
    for name, nets in STRINGS.items():
        units = [i for i, unit in enumerate(ORDER) if unit == name]
        if len(units) != len(nets) - 1:
            sys.exit(f"layout: {name} has {len(units)} units in the row and {len(nets) - 1} in its nets")
        side = "bottom"
        joined.setdefault(nets[0], []).append((side, units[0]))
        for k, unit in enumerate(units):
            side = "top" if side == "bottom" else "bottom"
            joined.setdefault(nets[k + 1], []).append((side, unit))
            if k < len(units) - 1:
                joined[nets[k + 1]].append((side, units[k + 1]))
    return joined


def check_tracks(joined):
    """Stop on a track that disagrees with the row or shares its band and layer with another net."""
    taken = {}
    for net, ends in joined.items():
        if net not in TRACKS:
            sys.exit(f"layout: net {net} has no track")
        side, band, layer = TRACKS[net]
        if any(end != side for end, _ in ends):
            sys.exit(f"layout: net {net} is given the {side} end but meets the other")
        units = sorted(unit for _, unit in ends)
        if net in STRINGS["r1"][1:-1] + STRINGS["r2a"][1:-1] + STRINGS["r2b"][1:-1]:
            if layer == METAL1 and units[1] - units[0] != 1:
                sys.exit(f"layout: net {net} joins units {units} in Metal1, which are no neighbours")
            for other, (low, high) in taken.get((side, band, layer), {}).items():
                if units[0] <= high and low <= units[-1]:
                    sys.exit(f"layout: nets {net} and {other} overlap on the {side} band {band}")
            taken.setdefault((side, band, layer), {})[net] = (units[0], units[-1])


def main():
    finger = DTMOST_W / DTMOST_NG
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"layout: a DTMOST finger of {finger:.4f} um loses its contacts in the kit's PCell")
    joined = links()
    check_tracks(joined)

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

    # Read the resistor heads
    heads = boxes(runit, METAL1)
    (_, low_head_outer), (_, low_head_inner) = heads[0]
    (_, high_head_inner), (_, high_head_outer) = heads[-1]

    # Size the block around the resistor row and the n-well
    print("layout: resistor row " + " ".join(ORDER), flush=True)
    row_width = (len(ORDER) - 1) * RES_PITCH + RES_W
    block_width = snap(max(row_width, well_width) + 2 * (TAP + 1.5))
    res_x0 = snap((block_width - row_width) / 2)
    unit_x = [res_x0 + i * RES_PITCH for i in range(len(ORDER))]
    well_x0 = snap((block_width - well_width) / 2)
    array_x0 = well_x0 + WELL_MARGIN

    # Stack the bands, the row and the n-well from the lower ring upwards
    below = sum(BOTTOM_BANDS) + BAND_GAP * (len(BOTTOM_BANDS) - 1)
    res_y0 = snap(TAP + RING_SPACE + below - low_head_outer)
    lower = [(res_y0 + low_head_outer - PAD, res_y0 + low_head_inner)]
    for height in BOTTOM_BANDS[1:]:
        lower.append((snap(lower[-1][0] - BAND_GAP - height), snap(lower[-1][0] - BAND_GAP)))
    bands = {"bottom": lower}
    upper = [(res_y0 + high_head_inner, res_y0 + high_head_outer + PAD)]
    for height in TOP_BANDS[1:]:
        upper.append((snap(upper[-1][1] + BAND_GAP), snap(upper[-1][1] + BAND_GAP + height)))
    bands["top"] = upper
    well_y0 = snap(upper[-1][1] + 1.5)
    array_y0 = snap(well_y0 + WELL_MARGIN + TIE_GAP)
    well_y1 = snap(array_y0 + array_height + TIE_GAP + WELL_MARGIN)
    block_height = snap(well_y1 + 1.5 + TAP)

    # Draw the taps
    ntap = pcell("ntap1", "core_ntap", w=f"{TAP}u", l=f"{array_height + 2 * TIE_GAP:.3f}u")
    ptap_side = pcell("ptap1", "core_ptap_side", w=f"{TAP}u", l=f"{block_height - 2 * (TAP + RING_GAP):.3f}u")
    ptap_end = pcell("ptap1", "core_ptap_end", w=f"{block_width:.3f}u", l=f"{TAP}u")

    library = gdstk.Library("scora_core")
    top = library.new_cell("scora_core")
    for device in (dtmost, runit, ntap, ptap_side, ptap_end):
        library.add(device)

    # Ring the block with substrate ties joined in Metal1
    print("layout: placing the taps and the n-well", flush=True)
    substrate_ring(top, ptap_end, ptap_side, block_width, block_height)

    # Give DT1 the centre, DT2 the eight units around it, and the ring to dummies
    roles = [["dummy"] * 5 for _ in range(5)]
    for row in range(1, 4):
        for column in range(1, 4):
            roles[row][column] = "dt2"
    roles[2][2] = "dt1"
    ties = [array_x0 + column * column_pitch for column in range(6)]
    columns = [x + TAP + TIE_GAP for x in ties[:5]]
    vss_x = [snap(x + 0.25 * unit_width) for x in columns]
    vb1_x = {column: snap(columns[column] + 0.5 * unit_width) for column in range(1, 4)}
    va_x = snap(columns[2] + 0.75 * unit_width)
    strip_x0, strip_x1 = strips[0][0][0], strips[-1][1][0]
    for column, x in list(vb1_x.items()) + [(2, va_x)]:
        if not columns[column] + strip_x0 - ax0 + DROP / 2 < x < columns[column] + strip_x1 - ax0 - DROP / 2:
            sys.exit(f"layout: anode drop at {x:.2f} um misses its DTMOST unit")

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

            # Drop vias onto the column tracks, a row of them for every anode that carries current
            via12(top, vss_x[column], y + sum(top_bar) / 2)
            anode = {"dummy": vss_x[column], "dt2": vb1_x.get(column), "dt1": va_x}[roles[row][column]]
            if roles[row][column] == "dummy":
                via12(top, anode, anode_y[row])
            else:
                via_array(top, VIA1, anode - DROP / 2 + 0.1, anode_y[row] - 0.1, anode + DROP / 2 - 0.1,
                          anode_y[row] + 0.1)

    # Run VSS up each column to the ring
    for x in vss_x:
        vertical(top, METAL2, x, anode_y[0], block_height - TAP / 2)
        via12(top, x, block_height - TAP / 2)

    # Place the resistor row
    print("layout: placing the resistor row", flush=True)
    for x in unit_x:
        top.add(gdstk.Reference(runit, (x, res_y0)))

    def pad(unit, side, band):
        """Reach from a head out to a band in Metal1."""
        x = unit_x[unit]
        reach = bands[side][band][1] if side == "top" else bands[side][band][0]
        inner = res_y0 + (high_head_inner if side == "top" else low_head_inner)
        rect(top, METAL1, x + 0.02, min(inner, reach), x + RES_W - 0.02, max(inner, reach))

    def land(unit, side, band, layer):
        """Bring a head up to a layer on its band with via arrays."""
        pad(unit, side, band)
        if layer == METAL1:
            return
        x = unit_x[unit]
        low, high = bands[side][band]
        if band == 0:
            low, high = (low + 0.05, res_y0 + low_head_outer - 0.1) if side == "bottom" else \
                        (res_y0 + high_head_outer + 0.1, high - 0.05)
        via_array(top, VIA1, x + 0.2, low + 0.1, x + RES_W - 0.2, high - 0.1)
        if layer == METAL3:
            rect(top, METAL2, x + 0.02, low, x + RES_W - 0.02, high)
            via_array(top, VIA2, x + 0.2, low + 0.1, x + RES_W - 0.2, high - 0.1)

    def strap(layer, side, band, x0, x1):
        low, high = bands[side][band]
        rect(top, layer, x0, low, x1, high)

    # Wire every link along its track
    for net, ends in joined.items():
        side, band, layer = TRACKS[net]
        units = sorted(unit for _, unit in ends)
        if net in ("vb1", "vss"):
            continue
        for unit in units:
            land(unit, side, band, layer)
        strap(layer, side, band, unit_x[units[0]] + 0.02, unit_x[units[-1]] + RES_W - 0.02)

    # Tie the end dummies and the R2 ends to the ring sides in Metal1
    right = len(ORDER) - 1
    for unit, ring_x in ((0, 0.08), (right, block_width - 0.08)):
        for side in ("bottom", "top"):
            pad(unit, side, 0)
            low, high = bands[side][0]
            rect(top, METAL1, ring_x, low, unit_x[unit] + RES_W / 2, high)
    side, band, layer = TRACKS["vss"]
    ends = sorted(unit for _, unit in joined["vss"])
    for unit in ends:
        pad(unit, side, band)
    strap(layer, side, band, unit_x[ends[0]] + 0.02, block_width - 0.08)
    vss_low, vss_high = bands[side][band]
    pin(top, layer, "vss", unit_x[ends[0]] + 0.5, vss_low + 0.3, unit_x[ends[0]] + 1.5, vss_high - 0.3)

    # Take vb1 from the last R1 unit straight along its band to the DT2 drops
    (_, last), = joined["vb1"]
    side, band, layer = TRACKS["vb1"]
    land(last, side, band, layer)
    low, high = bands[side][band]
    left = min(min(vb1_x.values()) - DROP / 2, unit_x[last])
    right_x = max(max(vb1_x.values()) + DROP / 2, unit_x[last] + RES_W)
    strap(METAL3, side, band, left, right_x)
    for x in vb1_x.values():
        via_array(top, VIA2, x - DROP / 2 + 0.1, low + 0.1, x + DROP / 2 - 0.1, high - 0.1)
        rect(top, METAL2, x - DROP / 2, low, x + DROP / 2, anode_y[3] + 0.5)

    # Carry va from its head over the left dummy and along the top band to DT1
    start = min(unit for _, unit in joined["va"])
    bottom_low, bottom_high = bands["bottom"][0]
    va_low, va_high = bands["top"][VA_BAND]
    column_x0, column_x1 = unit_x[0] + 0.5, unit_x[0] + RES_W - 0.5
    rect(top, METAL3, column_x0, bottom_low, unit_x[start] + RES_W - 0.02, bottom_high)
    rect(top, METAL3, column_x0, bottom_low, column_x1, va_high)
    rect(top, METAL3, column_x0, va_low, va_x + DROP / 2, va_high)
    via_array(top, VIA2, va_x - DROP / 2 + 0.1, va_low + 0.1, va_x + DROP / 2 - 0.1, va_high - 0.1)
    rect(top, METAL2, va_x - DROP / 2, va_low, va_x + DROP / 2, anode_y[2] + 0.5)

    # Label the ports on their heads
    for net in ("va", "vb"):
        x = unit_x[max(unit for _, unit in joined[net])]
        pin(top, METAL3, net, x + 0.5, bottom_low + 0.3, x + RES_W - 0.5, bottom_high - 0.3)

    # Write the block
    write_block(library, OUTPUT, block_width, block_height)


if __name__ == "__main__":
    main()
