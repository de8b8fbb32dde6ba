"""Inversion-mode MOS varactor."""
import klayout.db as kdb

from plutile import kit, pcells, route
from plutile.primitives import ring
from plutile.primitives.params import grid_nm, integer

M1_AREA = 90000              # M1.d (5.16): min Metal1 area, nm2
# Each source/drain stripe carries a Metal1 pad 0.21 um wide and as long as the
# finger, which must hold M1.d, so a finger is at least 0.43 um wide.  That also
# covers the PCell's stripe contacts, which need 0.3 um of Activ (Cnt.a, Cnt.c, 5.14).
MIN_W_UM = 0.43
MIN_L_UM = 0.13               # Gat.a1 (5.8): 1.2 V FET channel length
# The SG13_dev pmos PCell's own limits (its technology table: pmos_maxW, pmos_maxL,
# pmos_maxNG), w read as the width of one finger
MAX_W_UM = 10.0
MAX_L_UM = 10.0
MAX_GATES = 100

# gate contacts above and below the Activ, as in xpair (5.8, 5.14, 5.16)
PAD = route.GATE_PAD
STRAP_IN = kit.M1_S
STRAP_H = kit.CNT_W + 2 * kit.M1_ENDCAP_CNT
END = kit.CNT_W // 2 + kit.M1_ENDCAP_CNT
RING_MARGIN = 300


def check(w_um, l_um, nf, pair=False, ring_width_um=0.5, ring_cont_rows=1):
    """Refuse what the kit or the rules forbid; returns (w, l, nf) in nm and fingers."""
    w = grid_nm("w_um", w_um, MIN_W_UM)
    if w > kit.um_to_nm(MAX_W_UM):
        raise ValueError(f"w_um={w_um} um is over the maximum {MAX_W_UM:g} um (SG13_dev pmos PCell)")
    l = grid_nm("l_um", l_um, MIN_L_UM)
    if l > kit.um_to_nm(MAX_L_UM):
        raise ValueError(f"l_um={l_um} um is over the maximum {MAX_L_UM:g} um (SG13_dev pmos PCell)")
    if not isinstance(pair, bool):
        raise ValueError(f"pair={pair!r}: must be True or False")
    halves = 2 if pair else 1
    # ABBA needs two fingers a side; the row, dummies included, is one PCell of at most MAX_GATES gates
    nf = integer("nf", nf, halves, (MAX_GATES - 2) // halves)
    ring.check("n", 1.0, 1.0, ring_width_um, ring_cont_rows, prefix="ring_")
    return w, l, nf


def finger_order(nf, pair):
    """Half of each active finger, left to right: 'A' (G or G1) or 'B' (G2).

    The pair repeats ABBA.  With an odd nf the row ends in AB, which leaves the
    halves' centroids 1/nf of a finger pitch apart and gives each half one end.
    """
    if not pair:
        return ["A"] * nf
    return ["ABBA"[k % 4] for k in range(2 * nf)]


def _unique(boxes):
    seen = []
    for b in boxes:
        if b not in seen:
            seen.append(b)
    return seen


def draw(layout, w_um=2.0, l_um=0.5, nf=8, pair=False, ring_width_um=0.5, ring_cont_rows=1, name=None):
    """Draw the varactor (ports G SD W) or, with pair=True, two in one row (G1 G2 SD W)."""
    w, l, nf = check(w_um, l_um, nf, pair, ring_width_um, ring_cont_rows)
    cell = layout.create_cell(name or ("varactor_pair" if pair else "varactor"))
    halves = [None] + finger_order(nf, pair) + [None]
    ng = len(halves)

    # place the row: one multi-finger pmos PCell
    dev = pcells.pmos(layout, w * ng, l, ng)
    cell.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans()))
    gates = _unique(b for b in pcells.boxes(layout, dev, kit.GATPOLY) if b.height() > w)
    stripes = _unique(pcells.boxes(layout, dev, kit.METAL1))
    if len(gates) != ng or len(stripes) != ng + 1:
        raise RuntimeError(f"pmos PCell drew {len(gates)} gates and {len(stripes)} stripes, "
                           f"expected {ng} and {ng + 1}")
    top, bottom = w, 0
    m1, m2 = route.layer(layout, kit.METAL1), route.layer(layout, kit.METAL2)

    # join every stripe but the dummies' outer ones on one Metal2 track
    half_pad = kit.VIA_W // 2 + kit.VIA_ENC
    xs = [stripes[s].center().x for s in range(1, ng)]
    track = kdb.Box(min(xs) - half_pad, bottom, max(xs) + half_pad, top)
    cell.shapes(m2).insert(track)
    for cx in xs:
        pad = kdb.Box(cx - half_pad, bottom, cx + half_pad, top)
        cell.shapes(m1).insert(pad)
        route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENDCAP)

    # contact each gate: half A above the row, half B below; a dummy on the side
    # away from its neighbour, so that its Metal1 clears the neighbour's strap
    straps = {"A": [], "B": []}
    dummy_pads = []
    for k, g in enumerate(gates):
        half = halves[k]
        if half:
            above = half == "A"
        else:
            neighbour = halves[1] if k == 0 else halves[-2]
            above = neighbour == "B"
        cx, cy0 = route.gate_pad(cell, layout, g, top if above else bottom, above)
        if half:
            straps[half].append(cx)
        else:
            dummy_pads.append((k, cx, above))

    strap_boxes = {}
    for half, centres in straps.items():
        if not centres:
            continue
        y0 = top + STRAP_IN if half == "A" else bottom - STRAP_IN - STRAP_H
        # grow a one-finger strap to M1.d
        reach = max(PAD // 2, -route.snap(-M1_AREA // STRAP_H // 2))
        strap_boxes[half] = kdb.Box(min(centres) - reach, y0, max(centres) + reach, y0 + STRAP_H)
        cell.shapes(m1).insert(strap_boxes[half])

    # tie each dummy's gate to its outer stripe
    for k, cx, above in dummy_pads:
        st = stripes[0] if k == 0 else stripes[-1]
        if above:
            bar = kdb.Box(min(st.left, cx - END), top + STRAP_IN, max(st.right, cx + END), top + STRAP_IN + STRAP_H)
            leg = kdb.Box(st.left, st.top - 10, st.right, bar.top)
        else:
            bar = kdb.Box(min(st.left, cx - END), bottom - STRAP_IN - STRAP_H, max(st.right, cx + END), bottom - STRAP_IN)
            leg = kdb.Box(st.left, bar.bottom, st.right, st.bottom + 10)
        cell.shapes(m1).insert(bar)
        cell.shapes(m1).insert(leg)

    # label the ports
    if pair:
        route.label(cell, layout, 1, "G1", strap_boxes["A"])
        route.label(cell, layout, 1, "G2", strap_boxes["B"])
    else:
        route.label(cell, layout, 1, "G", strap_boxes["A"])
    route.label(cell, layout, 2, "SD", track)

    # close the n-well ring around the row; its tap is W, and so are the dummies' outer stripes
    inner = ring.opening(cell.bbox(), RING_MARGIN)
    rw = grid_nm("ring_width_um", ring_width_um)
    ring.draw_into(cell, layout, "n", inner.width(), inner.height(), rw, ring_cont_rows,
                   origin=(inner.left, inner.bottom), net="W")
    ymid = (bottom + top) // 2
    h = max(kit.M1_W, min(600, top - bottom))
    for x0, x1 in ((inner.left - 10, stripes[0].right), (stripes[-1].left, inner.right + 10)):
        cell.shapes(m1).insert(kdb.Box(x0, ymid - h // 2, x1, ymid + h // 2))
    return cell
