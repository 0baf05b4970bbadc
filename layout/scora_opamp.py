"""SCORA op-amp layout."""

import sys

import gdstk

from draw import (ROOT, ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA1, VIA2, VIA3,
                  VIA4, TOPVIA1, PSD, NWELL, TRACK, CONTACT, snap, pcell, boxes, rect, via, via12, via23,
                  vertical, horizontal, pin, write_block,
                  TAP, RING_GAP, substrate_ring)

# Input pair, M1 and M2 in one PCell with their drains interleaved
PAIR_W = 480.0
PAIR_L = 1.0
PAIR_NG = 60

# Mirror load, M3 and M4 in one PCell
LOAD_W = 82.0
LOAD_L = 8.0
LOAD_NG = 8

# One dummy finger at each end of the pair and of the load, drawn in the same PCell
END_DUMMIES = 2

# Second stage and tail
M6_W, M6_L, M6_NG = 41.0, 8.0, 6
M5_W, M5_L, M5_NG = 37.3, 1.0, 8
M7_W, M7_L, M7_NG = 20.7, 1.0, 4

# Switches, minimum length
MPD_W = 2.0
MNPD_W = 1.0
MF6_W = 2.0
SWITCH_L = 0.13

# Miller capacitor plates, both on x, their top plates joined across TopMetal1's spacing (TM1.b)
CAP_SIDE = 64.0
TOP_SPACE = 1.64

# Straight rppd units, two each for R5 and R7 and three for Rz
# R5 and R7 are split so that both ends drop from the bottom of the bank. The kit's rppd model puts
# 35 Ohm um / w in each head, as much as 0.27 um of body for a pair, so each unit gives up 0.135 um
# to keep the schematic's 51.3 um and 46.1 um.
R5_W, R5_L = 2.0, 25.515
R7_W, R7_L = 1.0, 22.915
RZ_W, RZ_L = 2.0, 23.2

OUTPUT = ROOT / "build" / "gds" / "scora_opamp.gds"


TOP_VIA = 0.42
TIE_GAP = 1.0
WELL_MARGIN = 1.0
DEVICE_GAP = 1.5
RES_GAP = 1.0

# Metal and vias between Metal1 and Metal5, bottom first
STACK = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None)]


def stack(cell, x, y, low, high):
    """Drop vias from one metal to another at a point, with pads on the metals between."""
    levels = [metal for metal, _ in STACK]
    first, last = levels.index(low), levels.index(high)
    for level in range(first, last):
        via(cell, STACK[level][1], x, y)
        if level > first:
            rect(cell, STACK[level][0], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


class Mos:
    """A kit transistor with its active area, source and drain strips, and gate fingers."""

    def __init__(self, cell):
        self.cell = cell
        (ax0, ay0), (ax1, ay1) = max(boxes(cell, ACTIV),
                                     key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.origin = (ax0, ay0)
        self.width, self.height = ax1 - ax0, ay1 - ay0
        self.strips = [(box[0][0] - ax0, box[1][0] - ax0) for box in boxes(cell, METAL1)
                       if box[1][1] - box[0][1] > 0.5 * self.height]
        self.fingers = [(box[0][0] - ax0, box[1][0] - ax0) for box in boxes(cell, GATPOLY)]


class Placed:
    """Where a placed transistor's strips and gate bars lie."""

    def __init__(self, centres, bars, gate_y):
        self.centres = centres
        self.bars = bars
        self.gate_y = gate_y

    def gate(self):
        _, low, high = self.bars[0]
        return (low + high) / 2, self.gate_y


def place(top, mos, x, y, nets, gates, rails=None, down=None, up=(), pmos=False):
    """Place a transistor with its active corner at (x, y) and wire its strips and gates.

    A strip whose net is in rails gets a via onto a Metal2 rail at that height, one in down
    runs in Metal1 down to that height, and one in up joins the gate bar of a neighbouring
    finger whose gate is on the same net.
    """
    rails, down = rails or {}, down or {}
    if len(nets) != len(mos.strips) or len(gates) != len(mos.fingers):
        sys.exit(f"layout: {len(nets)} strips and {len(gates)} gates given for a device with "
                 f"{len(mos.strips)} and {len(mos.fingers)}")
    top.add(gdstk.Reference(mos.cell, (x - mos.origin[0], y - mos.origin[1])))
    y1 = y + mos.height
    centres = [x + (s0 + s1) / 2 for s0, s1 in mos.strips]

    # Find the strips that join a neighbouring gate of their own net
    lifted = [net in up and net in gates[max(k - 1, 0):k + 1] for k, net in enumerate(nets)]

    # Tie the strips to their rails and runners
    spans = {}
    for cx, net, lift in zip(centres, nets, lifted):
        if net in rails:
            rect(top, METAL1, cx - 0.13, rails[net] - 0.145, cx + 0.13, rails[net] + 0.145)
            via12(top, cx, rails[net])
            spans.setdefault(net, []).append(cx)
        if net in down:
            rect(top, METAL1, cx - 0.08, down[net], cx + 0.08, y + 0.1)
        if lift:
            rect(top, METAL1, cx - 0.08, y1 - 0.1, cx + 0.08, y1 + 0.58)
    for net, xs in spans.items():
        horizontal(top, METAL2, rails[net], min(xs) - 0.1, max(xs) + 0.1)

    # Group the fingers into runs of one gate net
    runs = []
    for k, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = k
        else:
            runs.append([net, k, k])

    # Join each run with a contacted poly bar under a Metal1 bar
    bars = []
    for net, first, last in runs:
        fingers = [(x + f0, x + f1) for f0, f1 in mos.fingers[first:last + 1]]
        middles = [(f0 + f1) / 2 for f0, f1 in fingers]
        rect(top, GATPOLY, min(fingers[0][0], middles[0] - 0.15), y1 + 0.18,
             max(fingers[-1][1], middles[-1] + 0.15), y1 + 0.62)
        for middle in middles:
            via(top, CONT, middle, y1 + 0.40, CONTACT)
        low, high = middles[0] - 0.15, middles[-1] + 0.15
        joined = [cx for cx, strip, lift in zip(centres[first:last + 2], nets[first:last + 2],
                                                lifted[first:last + 2]) if lift and strip == net]
        if joined:
            low, high = min(low, min(joined) - 0.08), max(high, max(joined) + 0.08)
        rect(top, METAL1, low, y1 + 0.22, high, y1 + 0.58)
        bars.append((net, low, high))
    if pmos:
        rect(top, PSD, x - 0.18, y1, x + mos.width + 0.18, y1 + 0.72)
    return Placed(centres, bars, y1 + 0.40)


def main():
    # Draw the devices
    print("layout: drawing the PCells", flush=True)
    pair_ng, load_ng = PAIR_NG + END_DUMMIES, LOAD_NG + END_DUMMIES
    pair_w, load_w = PAIR_W / PAIR_NG * pair_ng, LOAD_W / LOAD_NG * load_ng
    pair = Mos(pcell("pmos", "opamp_pair", w=f"{pair_w:g}u", l=f"{PAIR_L}u", ng=pair_ng))
    load = Mos(pcell("nmos", "opamp_load", w=f"{load_w:g}u", l=f"{LOAD_L}u", ng=load_ng))
    m6 = Mos(pcell("nmos", "opamp_m6", w=f"{M6_W}u", l=f"{M6_L}u", ng=M6_NG))
    m5 = Mos(pcell("pmos", "opamp_m5", w=f"{M5_W}u", l=f"{M5_L}u", ng=M5_NG))
    m7 = Mos(pcell("pmos", "opamp_m7", w=f"{M7_W}u", l=f"{M7_L}u", ng=M7_NG))
    mpd = Mos(pcell("pmos", "opamp_mpd", w=f"{MPD_W}u", l=f"{SWITCH_L}u", ng=1))
    mnpd = Mos(pcell("nmos", "opamp_mnpd", w=f"{MNPD_W}u", l=f"{SWITCH_L}u", ng=1))
    mf6 = Mos(pcell("nmos", "opamp_mf6", w=f"{MF6_W}u", l=f"{SWITCH_L}u", ng=1))
    cap = pcell("cmim", "opamp_cap", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    r5 = pcell("rppd", "opamp_r5", w=f"{R5_W}u", l=f"{R5_L}u", b=0)
    r7 = pcell("rppd", "opamp_r7", w=f"{R7_W}u", l=f"{R7_L}u", b=0)
    rz = pcell("rppd", "opamp_rz", w=f"{RZ_W}u", l=f"{RZ_L}u", b=0)

    # Read the plates, Metal5 below and TopMetal1 on top
    (px0, py0), (px1, _) = boxes(cap, METAL5)[0]
    (tx0, ty0), (tx1, ty1) = boxes(cap, TOPMETAL1)[0]
    plate = px1 - px0
    pitch = snap(tx1 - tx0 + TOP_SPACE)

    # Set out the NMOS row along the lower ring
    nmos_y = TAP + 1.5
    load_x = TAP + 1.5
    m6_x = load_x + load.width + DEVICE_GAP
    mf6_x = m6_x + m6.width + DEVICE_GAP
    mnpd_x = mf6_x + mf6.width + DEVICE_GAP
    nmos_right = mnpd_x + mnpd.width
    x_rail = nmos_y + m6.height + 0.40
    s6_rail, low_out_rail = nmos_y + 1.0, nmos_y + 3.0

    # Set out the input pair above it in its own well
    tail_tap_y = snap(nmos_y + load.height + 2.25)
    pmos_y = tail_tap_y + TAP + TIE_GAP
    pair_x = load_x + 0.5
    pair_top = pmos_y + pair.height
    rails = {"tail": pmos_y + 1.0, "x": pmos_y + 3.0, "n3": pmos_y + 5.0}
    inn_rail, inp_rail = pair_top + 1.4, pair_top + 2.0
    tail_well = (pair_x - WELL_MARGIN, tail_tap_y - 0.5, pair_x + pair.width + WELL_MARGIN, pair_top + 1.1)

    # Hang the supply-well devices from one top line, right of the pair's well and above the second stage
    vdd_top = pmos_y + m5.height
    ntap_left_x = snap(tail_well[2] + 2.5)
    mpd_x = ntap_left_x + TAP + DEVICE_GAP
    m5_x = mpd_x + mpd.width + DEVICE_GAP
    m7_x = m5_x + m5.width + DEVICE_GAP
    ntap_right_x = m7_x + m7.width + DEVICE_GAP
    vdd_bottom = vdd_top - max(m5.height, m7.height)
    vdd_line = vdd_bottom + 0.55
    e5_rail, e7_rail, high_out_rail = pmos_y + 3.0, vdd_line + 1.0, vdd_top - 1.0
    vdd_well = (ntap_left_x - 0.5, vdd_bottom - 0.5, ntap_right_x + TAP + 0.5, vdd_top + 1.2)
    if vdd_well[0] - tail_well[2] < 1.8:
        sys.exit("layout: the supply well is too close to the tail well")
    if vdd_well[1] - (nmos_y + m6.height + 0.62) < 3.0:
        sys.exit("layout: the supply well is too close to the second stage")

    # Put the capacitor on top, from the left ring, and the bank beside it
    cap_x = TAP + 1.5
    cap_y = snap(inp_rail + 1.0)
    bank_x = cap_x + pitch + plate + DEVICE_GAP
    bank_y = cap_y + 0.6
    units = [("rza", RZ_W), ("rzb", RZ_W), ("r5a", R5_W), ("r5b", R5_W), ("r7a", R7_W), ("r7b", R7_W)]
    column = {}
    for name, width in units:
        column[name] = bank_x + sum(w for _, w in units[:len(column)]) + RES_GAP * len(column)
    bank_right = column["r7b"] + R7_W
    if bank_x < vdd_well[2]:
        sys.exit("layout: the resistor bank's drops land inside the supply well")
    block_width = snap(max(vdd_well[2] + 0.5, bank_right + DEVICE_GAP, nmos_right + DEVICE_GAP) + TAP)
    block_height = snap(cap_y + plate + DEVICE_GAP + TAP)

    library = gdstk.Library("scora_opamp")
    top = library.new_cell("scora_opamp")
    for mos in (pair, load, m6, m5, m7, mpd, mnpd, mf6):
        library.add(mos.cell)
    library.add(cap, r5, r7, rz)

    # Ring the block with substrate ties joined in Metal1
    print("layout: placing the ring and the wells", flush=True)
    ptap_side = pcell("ptap1", "opamp_ptap_side", w=f"{TAP}u", l=f"{block_height - 2 * (TAP + RING_GAP):.3f}u")
    ptap_end = pcell("ptap1", "opamp_ptap_end", w=f"{block_width:.3f}u", l=f"{TAP}u")
    library.add(ptap_side, ptap_end)
    substrate_ring(top, ptap_end, ptap_side, block_width, block_height)
    ring = TAP / 2

    # Draw the wells and tie them
    rect(top, NWELL, *tail_well)
    rect(top, NWELL, *vdd_well)
    tail_tap = pcell("ntap1", "opamp_tail_tap", w=f"{pair.width:.3f}u", l=f"{TAP}u")
    vdd_tap = pcell("ntap1", "opamp_vdd_tap", w=f"{TAP}u", l=f"{vdd_top - vdd_bottom:.3f}u")
    library.add(tail_tap, vdd_tap)
    top.add(gdstk.Reference(tail_tap, (pair_x, tail_tap_y)))
    for x in (ntap_left_x, ntap_right_x):
        top.add(gdstk.Reference(vdd_tap, (x, vdd_bottom)))
        via12(top, x + TAP / 2, vdd_line)
    horizontal(top, METAL2, vdd_line, ntap_left_x + TAP / 2, ntap_right_x + TAP / 2)
    pin(top, METAL2, "vdd", ntap_right_x, vdd_line - TRACK / 2, ntap_right_x + TAP / 2, vdd_line + TRACK / 2)

    # Place the input pair, drains alternating so that both halves share one centroid
    print("layout: placing the input pair and the load", flush=True)
    nets = ["tail" if k % 2 else ("x" if k % 4 == 0 else "n3") for k in range(PAIR_NG + 1)]
    drains = [nets[k] if k % 2 == 0 else nets[k + 1] for k in range(PAIR_NG)]
    gates = ["inp" if net == "x" else "inn" for net in drains]

    # Turn the end dummies off, gate to their source and the well
    nets, gates = ["tail"] + nets + ["tail"], ["tail"] + gates + ["tail"]
    placed = place(top, pair, pair_x, pmos_y, nets, gates, rails=rails, down={"tail": tail_tap_y + TAP / 2},
                   up=("tail",), pmos=True)

    # Lift each gate run to its input rail
    for net, low, high in placed.bars:
        if net == "tail":
            continue
        rail = inn_rail if net == "inn" else inp_rail
        middle = (low + high) / 2
        rect(top, METAL1, middle - 0.13, pair_top + 0.3, middle + 0.13, rail + 0.145)
        via12(top, middle, rail)
    for net, rail in (("inn", inn_rail), ("inp", inp_rail)):
        horizontal(top, METAL2, rail, ring, pair_x + pair.width)
        pin(top, METAL2, net, ring - TRACK / 2, rail - TRACK / 2, TAP, rail + TRACK / 2)

    # Place the load, M3 drains at the ends and the centre, M4 drains between
    # The end dummies have n3 on both sides and their gates on VSS. With VSS on the outer strips they
    # leaked a few nA from n3 at fast_hot, which moved core_drift by 9 ppm/C.
    drains = ["n3", "x", "n3", "x", "n3"]
    load_nets = ["n3"] + ["vss" if k % 2 else drains[k // 2] for k in range(LOAD_NG + 1)] + ["n3"]
    gates = ["vss"] + ["n3"] * LOAD_NG + ["vss"]
    mirror = place(top, load, load_x, nmos_y, load_nets, gates, rails={"x": x_rail, "n3": nmos_y + 1.0},
                   down={"vss": ring}, up=("n3",))

    # Tie the dummy gates to the ring, the left one straight across and the right one down the gap
    _, low, _ = mirror.bars[0]
    bar_low, bar_high = nmos_y + load.height + 0.22, nmos_y + load.height + 0.58
    rect(top, METAL1, 0.08, bar_low, low, bar_high)
    _, _, high = mirror.bars[-1]
    gap_x = load_x + load.width + DEVICE_GAP / 2
    rect(top, METAL1, high - 0.1, bar_low, gap_x + 0.15, bar_high)
    rect(top, METAL1, gap_x - 0.15, 0.5, gap_x + 0.15, bar_high)

    # Join the pair and the load, one riser for each drain net
    centre = mirror.centres[len(load_nets) // 2]
    n3_x, x_x = centre + 2.0, centre + 6.0
    stack(top, n3_x, mirror.gate_y, METAL1, METAL3)
    vertical(top, METAL3, n3_x, mirror.gate_y, rails["n3"])
    via23(top, n3_x, rails["n3"])
    via23(top, x_x, x_rail)
    via23(top, x_x, rails["x"])

    # Place the second stage and the switches beside it
    print("layout: placing the second stage and the switches", flush=True)
    second = place(top, m6, m6_x, nmos_y, ["s6" if k % 2 == 0 else "out" for k in range(M6_NG + 1)], ["x"] * M6_NG,
                   rails={"s6": s6_rail, "out": low_out_rail})
    for f0, f1 in m6.fingers:
        via12(top, m6_x + (f0 + f1) / 2, x_rail)
    footer = place(top, mf6, mf6_x, nmos_y, ["s6", "vss"], ["pdb"], rails={"s6": s6_rail}, down={"vss": ring})
    clamp = place(top, mnpd, mnpd_x, x_rail - mnpd.height / 2, ["x", "vss"], ["pd"], rails={"x": x_rail},
                  down={"vss": ring})
    horizontal(top, METAL2, s6_rail, m6_x, footer.centres[0])

    # Run x from the left edge, where the start-up reaches it, across the load and M6 to the clamp
    horizontal(top, METAL2, x_rail, ring, clamp.centres[0])
    pin(top, METAL2, "x", ring - TRACK / 2, x_rail - TRACK / 2, TAP, x_rail + TRACK / 2)

    # Place the tail source, M7 and the pull-up in the supply well
    print("layout: placing the supply-well devices", flush=True)
    lift = place(top, mpd, mpd_x, vdd_top - mpd.height, ["out", "vdd"], ["pdb"],
                 rails={"out": high_out_rail, "vdd": vdd_line}, down={"vdd": vdd_line - 0.15}, pmos=True)
    nets = ["tail" if k % 2 else "e5" for k in range(M5_NG + 1)]
    tail = place(top, m5, m5_x, vdd_top - m5.height, nets, ["bias"] * M5_NG,
                 rails={"e5": e5_rail, "tail": rails["tail"]}, pmos=True)
    nets = ["out" if k % 2 else "e7" for k in range(M7_NG + 1)]
    source = place(top, m7, m7_x, vdd_top - m7.height, nets, ["bias"] * M7_NG,
                   rails={"e7": e7_rail, "out": high_out_rail}, pmos=True)
    horizontal(top, METAL2, rails["tail"], pair_x, tail.centres[-2])
    horizontal(top, METAL2, high_out_rail, lift.centres[0], source.centres[1])

    # Join the gates of M5 and M7 in Metal1
    rect(top, METAL1, tail.bars[0][1], vdd_top + 0.22, source.bars[0][2], vdd_top + 0.58)
    bias_x = tail.bars[0][1] + 0.15
    via12(top, bias_x, tail.gate_y)
    vertical(top, METAL2, bias_x, tail.gate_y, tail.gate_y + 1.0)
    pin(top, METAL2, "bias", bias_x - TRACK / 2, tail.gate_y + 0.5, bias_x + TRACK / 2, tail.gate_y + 1.15)

    # Run pdb down the gap between the wells to the footer
    pdb_x = ntap_left_x - 1.0
    gate_x, gate_y = lift.gate()
    via12(top, gate_x, gate_y)
    horizontal(top, METAL2, gate_y, pdb_x, gate_x)
    via23(top, pdb_x, gate_y)
    gate_x, gate_y = footer.gate()
    via12(top, gate_x, gate_y)
    horizontal(top, METAL2, gate_y, gate_x, pdb_x)
    via23(top, pdb_x, gate_y)
    vertical(top, METAL3, pdb_x, footer.gate_y, lift.gate_y)
    pin(top, METAL3, "pdb", pdb_x - TRACK / 2, footer.gate_y + 0.5, pdb_x + TRACK / 2, footer.gate_y + 1.5)

    # Bring pd out through the lower ring
    gate_x, gate_y = clamp.gate()
    stack(top, gate_x, gate_y, METAL1, METAL3)
    vertical(top, METAL3, gate_x, ring, gate_y)
    pin(top, METAL3, "pd", gate_x - TRACK / 2, ring - TRACK / 2, gate_x + TRACK / 2, TAP)

    # Carry out from the second stage up to M7 and the pull-up
    out_x = (lift.centres[-1] + m5_x) / 2
    horizontal(top, METAL2, low_out_rail, second.centres[1], out_x)
    via23(top, out_x, low_out_rail)
    vertical(top, METAL3, out_x, low_out_rail, high_out_rail)
    via23(top, out_x, high_out_rail)
    pin(top, METAL3, "out", out_x - TRACK / 2, low_out_rail + 1.0, out_x + TRACK / 2, low_out_rail + 2.0)

    # Place the capacitor plates side by side
    print("layout: placing the capacitor and the resistor bank", flush=True)
    for k in range(2):
        top.add(gdstk.Reference(cap, (cap_x - px0 + k * pitch, cap_y - py0)))

    # Join the bottom plates, and the top plates, across the gap
    rect(top, METAL5, cap_x + plate - 1.0, cap_y, cap_x + pitch + 1.0, cap_y + plate)
    left_top = cap_x - px0 + tx1
    rect(top, TOPMETAL1, left_top - 1.0, cap_y - py0 + ty0, left_top + TOP_SPACE + 1.0, cap_y - py0 + ty1)

    # Take x off the left top plate through a tab below the capacitor
    if not cap_x - px0 + tx0 + 1.0 < x_x < cap_x - px0 + tx1 - 1.0:
        sys.exit("layout: the x tab below the capacitor misses its top plate")
    tab_y = cap_y - 0.25 - 0.31
    rect(top, METAL5, x_x - 0.31, tab_y - 0.31, x_x + 0.31, tab_y + 0.31)
    via(top, TOPVIA1, x_x, tab_y, TOP_VIA)
    rect(top, TOPMETAL1, x_x - 0.82, tab_y - 0.63, x_x + 0.82, cap_y - py0 + ty0 + 1.0)
    stack(top, x_x, tab_y, METAL3, METAL5)
    vertical(top, METAL3, x_x, x_rail, tab_y)

    # Place the resistor bank, Rz as two units up the first column and one at the top of the second
    foot = bank_y - 0.28
    rise = RZ_L + 1.2
    for name, cell, y in [("rza", rz, bank_y), ("rza", rz, bank_y + rise), ("rzb", rz, bank_y + rise),
                          ("r5a", r5, bank_y), ("r5b", r5, bank_y), ("r7a", r7, bank_y), ("r7b", r7, bank_y)]:
        top.add(gdstk.Reference(cell, (column[name], y)))

    # Chain the units through their upper heads
    rect(top, METAL1, column["rza"] + 0.02, bank_y + RZ_L + 0.13, column["rza"] + RZ_W - 0.02,
         bank_y + rise - 0.13)
    for left, right, width, length in [("rza", "rzb", RZ_W, rise + RZ_L), ("r5a", "r5b", R5_W, R5_L),
                                       ("r7a", "r7b", R7_W, R7_L)]:
        y = bank_y + length + 0.28
        rect(top, METAL1, column[left] + 0.02, y - 0.15, column[right] + width - 0.02, y + 0.15)

    # Drop the lower heads onto their nets
    middle = {name: column[name] + width / 2 for name, width in units}
    stack(top, middle["rza"], foot, METAL1, METAL5)
    rect(top, METAL5, cap_x + pitch + plate - 0.6, foot - 0.3, middle["rza"] + 0.3, foot + 0.3)
    vdd_end = ntap_right_x + TAP / 2
    for name, head, target, start in [("rzb", bank_y + rise - 0.28, high_out_rail, source.centres[-2]),
                                      ("r5a", foot, vdd_line, vdd_end), ("r5b", foot, e5_rail, tail.centres[-1]),
                                      ("r7a", foot, vdd_line, vdd_end), ("r7b", foot, e7_rail, source.centres[-1])]:
        stack(top, middle[name], head, METAL1, METAL3)
        vertical(top, METAL3, middle[name], target, head)
        via23(top, middle[name], target)
        horizontal(top, METAL2, target, start, middle[name])

    # Label the ground ring
    pin(top, METAL1, "vss", block_width / 2 - 0.5, 0.08, block_width / 2 + 0.5, TAP - 0.08)

    # Write the block
    write_block(library, OUTPUT, block_width, block_height)


if __name__ == "__main__":
    main()
