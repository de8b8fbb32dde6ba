"""xpair: two matched sg13_lv_nmos, interdigitated common-centroid, in a p+ ring.

Each row is one multi-finger SG13_dev nmos PCell: the two devices' fingers in
ABBA order (A = half 1, B = half 2), so each half's centroid falls on the row's
centre, with one dummy finger at each end.  A dummy's gate and outer side are
on S, so it is off and sees the pair's own D - S across its gate and drain,
where a dummy on VSS would see the whole tank swing.  With rows=2 the second
row is BAAB, which puts the halves on the diagonals (2-D common centroid) and
gives D1 and D2 the same number of end diffusions.

Neighbouring fingers share diffusion: stripes run D_A, S, D_B, S, D_A, ... so
each drain stripe serves two fingers of one half and the sources are common.
Gates of one half are contacted on one side of the row (G1 above, G2 below),
each finger through its own poly contact into a Metal1 strap: at 5 GHz a poly
strap's resistance would add gate loss (thesis "Design of a 5 GHz class-C
oscillator ...", section 1.3: the tank Q sets the start-up margin, and gate
resistance loads it).  Drains and sources go up to three Metal2 tracks over
the row (D1 below, S in the middle, D2 above), so that with cross=True each
gate strap meets the opposite drain track beside it: G1 (top) to D2 (top
track), G2 (bottom) to D1 (bottom track).

Ports: D1 D2 G1 G2 S VSS.  Lengths in the code are nm.
"""
import klayout.db as kdb

from plutile import kit, pcells, route
from plutile.primitives import ring
from plutile.primitives.params import grid_nm, integer

MIN_W_UM = 1.5     # three Metal2 tracks with a via each over one finger (5.17, 5.19)
MIN_L_UM = 0.13    # Gat.a1 (5.8): 1.2 V NFET channel length

# gate contact geometry above/below the Activ edge (5.8, 5.14, 5.16)
PAD = route.GATE_PAD
STRAP_IN = kit.M1_S                                    # strap from the stripes' ends: M1.b
STRAP_H = kit.CNT_W + 2 * 50                           # contact + M1.c1 endcap both sides
PAD_IN = route.GATE_PAD_IN
ROW_EXTENT = max(PAD_IN + PAD, STRAP_IN + STRAP_H)     # 460: reach beyond Activ on each side
ROW_GAP = 1200                                         # pad to pad >= Gat.b, strap to strap >= M1.b
TRACK_S = kit.MN_WIDE_S                                # Mn.e 0.24: tracks may be wider than 0.39
BAR_W = 500                                            # Metal3 bars joining the rows
BAR_S = 400
PAD_OVER = 100                                         # M2 pad past its Metal3 bar (5.17 Mn.d)
END = kit.CNT_W // 2 + kit.M1_ENDCAP_CNT                # M1.c1: Metal1 past a contact at a line end
RING_MARGIN = 600                                      # contents to ring Activ: > pSD.j 300 + pSD.c1 30


def check(w_um, l_um, nf, rows, ring_width_um, ring_cont_rows):
    w = grid_nm("w_um", w_um, MIN_W_UM)
    l = grid_nm("l_um", l_um, MIN_L_UM)
    rows = integer("rows", rows, 1, 2)
    nf = integer("nf", nf, 2)
    if nf % (2 * rows):
        raise ValueError(f"nf={nf}: ABBA common-centroid needs fingers per side a multiple of "
                         f"{2 * rows} with rows={rows}")
    ring.check("p", 1.0, 1.0, ring_width_um, ring_cont_rows, prefix="ring_")
    return w, l, nf, rows


def _row(cell, layout, w, l, fingers, swap, y, cross):
    """One row at height y.  fingers = per side in this row.  Returns its features."""
    ng = 2 * fingers + 2
    dev = pcells.nmos(layout, w * ng, l, ng)
    cell.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans(0, y)))
    gates = [b.moved(0, y) for b in pcells.boxes(layout, dev, kit.GATPOLY)
             if b.height() > w]
    stripes = [b.moved(0, y) for b in pcells.boxes(layout, dev, kit.METAL1)]
    if len(gates) != ng or len(stripes) != ng + 1:
        raise RuntimeError(f"nmos PCell drew {len(gates)} gates and {len(stripes)} stripes, "
                           f"expected {ng} and {ng + 1}")
    top, bottom = y + w, y

    # stripe nets: 0 and ng are the dummies' outer sides (S); then D_A S D_B S D_A ...
    # half "A" is half 1 in a plain row, half 2 in a swapped row
    a, b = ("2", "1") if swap else ("1", "2")
    nets = ["S"] + [("D" + a if s % 4 == 1 else "D" + b) if s % 2 else "S"
                    for s in range(1, ng)] + ["S"]
    halves = [None] + [a if k % 4 in (0, 3) else b for k in range(2 * fingers)] + [None]

    # three Metal2 tracks over the Activ: D1, S, D2 from the bottom
    t = route.snap((w - 2 * TRACK_S) // 3)
    tracks = {}
    for i, net in enumerate(("D1", "S", "D2")):
        y0 = bottom + i * (t + TRACK_S)
        tracks[net] = kdb.Box(stripes[0].left, y0, stripes[-1].right, y0 + t)

    # carry S past the outer stripes' vias by the Metal2 endcap (M2.c1, 5.17)
    reach = kit.VIA_W // 2 + kit.VIA_ENDCAP
    s_track = tracks["S"]
    tracks["S"] = kdb.Box(min(s_track.left, stripes[0].center().x - reach), s_track.bottom,
                          max(s_track.right, stripes[-1].center().x + reach), s_track.top)

    m1, m2 = route.layer(layout, kit.METAL1), route.layer(layout, kit.METAL2)
    for net, tb in tracks.items():
        cell.shapes(m2).insert(tb)
    for s, net in enumerate(nets):
        tb = tracks[net]
        cx = stripes[s].center().x
        half = kit.VIA_W // 2 + kit.VIA_ENC
        pad = kdb.Box(cx - half, tb.bottom, cx + half, tb.top)
        cell.shapes(m1).insert(pad)
        # side enclosure 10 nm across the stripe; 50 nm along it, where a stripe may end
        route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENDCAP)

    # gate contacts: half 1 above (G1), half 2 below (G2); dummies on S,
    # the left one contacted above, the right one below (the G straps leave that corner free)
    straps = {"G1": [], "G2": []}
    dummy_pads = []
    for k, g in enumerate(gates):
        half = halves[k]
        above = (half == "1") if half else (k == 0)
        cx, cy0 = route.gate_pad(cell, layout, g, top if above else bottom, above)
        if half:
            straps["G" + half].append(cx)
        else:
            dummy_pads.append((k, cx, cy0))

    strap_boxes = {}
    for net, xs in straps.items():
        above = net == "G1"
        sy0 = top + STRAP_IN if above else bottom - STRAP_IN - STRAP_H
        sb = kdb.Box(min(xs) - PAD // 2, sy0, max(xs) + PAD // 2, sy0 + STRAP_H)
        cell.shapes(m1).insert(sb)
        strap_boxes[net] = sb

    # dummies: contact Metal1 joined to the outer stripe (S)
    for k, cx, cy0 in dummy_pads:
        st = stripes[0] if k == 0 else stripes[-1]
        if cy0 > top:
            poly_m1 = kdb.Box(min(st.left, cx - END), top + STRAP_IN,
                              max(st.right, cx + END), top + STRAP_IN + STRAP_H)
            leg = kdb.Box(st.left, st.top - 10, st.right, poly_m1.top)
        else:
            poly_m1 = kdb.Box(min(st.left, cx - END), bottom - STRAP_IN - STRAP_H,
                              max(st.right, cx + END), bottom - STRAP_IN)
            leg = kdb.Box(st.left, poly_m1.bottom, st.right, st.bottom + 10)
        cell.shapes(m1).insert(poly_m1)
        cell.shapes(m1).insert(leg)

    if cross:
        # G1 strap (top) to the D2 track, G2 strap (bottom) to the D1 track, through Via1
        for g, d in (("G1", "D2"), ("G2", "D1")):
            sb, tb = strap_boxes[g], tracks[d]
            ext = kdb.Box(sb.left, min(sb.bottom, tb.top), sb.right, max(sb.top, tb.bottom))
            cell.shapes(m2).insert(ext)
            route.via_array(cell, layout, 1, sb, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
    return {"tracks": tracks, "straps": strap_boxes, "stripes": stripes, "top": top,
            "bottom": bottom}


def draw(layout, w_um=3.0, l_um=0.13, nf=10, rows=1, cross=False,
         ring_width_um=0.5, ring_cont_rows=1, name=None):
    """Draw the pair; returns its cell.

    w_um   finger width (every finger, both halves and the dummies)
    l_um   channel length
    nf     fingers per half, a multiple of 2 x rows (ABBA in every row)
    rows   1, or 2 for a 2-D common centroid
    cross  tie G1 to D2 and G2 to D1 inside the cell
    """
    w, l, nf, rows = check(w_um, l_um, nf, rows, ring_width_um, ring_cont_rows)
    cell = layout.create_cell(name or ("xpair_x" if cross else "xpair"))
    pitch = w + 2 * ROW_EXTENT + ROW_GAP
    built = [_row(cell, layout, w, l, nf // rows, swap=(r % 2 == 1), y=r * pitch, cross=cross)
             for r in range(rows)]
    first = built[0]
    stripes = first["stripes"]
    m1, m2, m3 = (route.layer(layout, kit.METALS[n][0]) for n in (1, 2, 3))

    if rows > 1:
        # Metal3 bars join the rows: G2, D1, S left of the rows; D2, G1 right of them
        # bars run 100 nm past the outer straps: Via2 endcap enclosure (M3.c1, 5.17)
        ybot = first["straps"]["G2"].bottom - 100
        ytop = built[-1]["straps"]["G1"].top + 100
        left_edge, right_edge = stripes[0].left, stripes[-1].right
        plan = [("S", "left", 1), ("D1", "left", 2), ("G2", "left", 3),
                ("D2", "right", 1), ("G1", "right", 2)]
        for net, side, k in plan:
            if side == "left":
                bx1 = left_edge - 700 - (k - 1) * (BAR_W + BAR_S)
                bar = kdb.Box(bx1 - BAR_W, ybot, bx1, ytop)
            else:
                bx0 = right_edge + 700 + (k - 1) * (BAR_W + BAR_S)
                bar = kdb.Box(bx0, ybot, bx0 + BAR_W, ytop)
            cell.shapes(m3).insert(bar)
            for row in built:
                if net in row["tracks"]:
                    tb = row["tracks"][net]
                    ext = kdb.Box(min(tb.left, bar.left), tb.bottom, max(tb.right, bar.right), tb.top)
                    cell.shapes(m2).insert(ext)
                    route.via_array(cell, layout, 2, kdb.Box(bar.left, tb.bottom, bar.right, tb.top))
                else:
                    sb = row["straps"][net]
                    # the M1 strap runs out under the bar; a short M2 pad carries Via1 and Via2
                    ext = kdb.Box(min(sb.left, bar.left - PAD_OVER), sb.bottom,
                                  max(sb.right, bar.right + PAD_OVER), sb.top)
                    cell.shapes(m1).insert(ext)
                    # the pad keeps Mn.b (5.17) from the nearest track: 50 nm off the strap's track side
                    # and reaches 100 nm past the bar on both sides for M2.d (area >= 0.144 um2)
                    if net == "G1":
                        pad = kdb.Box(bar.left - PAD_OVER, sb.bottom + 50, bar.right + PAD_OVER, sb.top)
                    else:
                        pad = kdb.Box(bar.left - PAD_OVER, sb.bottom, bar.right + PAD_OVER, sb.top - 50)
                    cell.shapes(m2).insert(pad)
                    route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
                    route.via_array(cell, layout, 2, kdb.Box(bar.left, pad.bottom, bar.right, pad.top),
                                    enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)

    # ports: tracks and straps of the first row
    for net in ("D1", "S", "D2"):
        route.label(cell, layout, 2, net, first["tracks"][net])
    for net in ("G1", "G2"):
        route.label(cell, layout, 1, net, first["straps"][net])

    # the p+ ring around everything
    inner = ring.opening(cell.bbox(), RING_MARGIN)
    rw = grid_nm("ring_width_um", ring_width_um)
    ring.draw_into(cell, layout, "p", inner.width(), inner.height(), rw, ring_cont_rows,
                   origin=(inner.left, inner.bottom), net="VSS")
    return cell
