"""mirror: degenerated sg13_lv_nmos tail mirror with switched output segments."""
import math

import klayout.db as kdb

from plutile import kit, pcells, route
from plutile.primitives import ring
from plutile.primitives.params import grid_nm, integer

MIN_L_UM = 0.13           # Gat.a1 (5.8): 1.2 V NFET channel length
RES_MIN_UM = 0.5          # Rppd.a GatPoly width and Rppd.e SalBlock length, the kit deck's rppd rules

TRACK = 300               # least Metal2 track: a Via1 with its 50 nm endcaps (5.19)
TRACK_S = kit.MN_WIDE_S   # tracks may be wider than 0.39 um (Mn.e)
TOP_CLEAR = 60            # drain tracks end this far under the Activ top, TRACK_S from the gate line
PAD = kit.CNT_W + 2 * kit.CNT_GAT_ENC                  # 300: poly bar around the gate contacts
PAD_IN = 160                                           # poly bar from the Activ edge (>= Gat.d 70)
CNT_OFF = PAD_IN + kit.CNT_GAT_ENC                     # 230: contact from Activ (>= Cnt.e 140)
STRAP_IN = kit.M1_S                                    # gate strap from the stripes' ends (M1.b)
STRAP_H = kit.CNT_W + 2 * 50                           # contact plus M1.c1 endcaps
STRAP_MIN_L = 400                                      # a lone finger's strap still meets M1.d 0.09 um2
TRACK_END = kit.VIA_W // 2 + kit.VIA_ENDCAP + 60       # a track past the centre of its last via (M2.c1)
TOP_EXTENT = PAD_IN + PAD                              # 460: reach above the Activ
S_STRAP = -180                                         # source plate top: M1.b under the drain stripes
SRC_TOP = -TRACK_S                                     # first source track, TRACK_S under the drain tracks
PSD_GATE = kit.PSD_S_NGATE + 20                        # resistor pSD from the gate ends (pSD.j)
GATE_END = 180                                         # PCell gate poly past the Activ (Gat.c)
COL_GAP = 1000
SAL_S = 420                                            # Sal.b: SalBlock space between resistors
ROW_GAP = 600
RAIL_H = 800                                           # VSS rail under each row's resistors
LEG_W = 300                                            # a dummy's tie from its source plate to the rail
BAR_W = 500
BAR_W_SEG = 1500                                       # bars that carry output current: their drop is on the drains
BAR_W_OUT = 3000
BAR_S = 400
BAR_OFF = 700
BAR_END = 100                                          # Metal3 bar past its last Via2 (M3.c1)
SW_GAP = 1000
VSS_STRAP = 800
VSS_BUS = 1500
RING_MARGIN = 600                                      # contents to ring Activ: > pSD.j 300 + pSD.c1 30
TIE_H = kit.CNT_W + 2 * kit.CNT_ACT_ENC                # substrate tie strip: one contact row
EXTBLOCK = (111, 0)                                    # section 2: the rppd's EXTBlock
CNTB_S_CNT = 220                                       # CntB.b2 (5.15): ContBar space to Cont


def drain_nets(switched):
    return ["IIN", "IOUT"] + [f"D{j}" for j in range(1, switched + 1)]


def source_nets(switched):
    return [f"S{j}" for j in range(switched + 1)]


def min_w_nm(tracks):
    """Finger width that carries `tracks` drain tracks under the gate line."""
    return tracks * TRACK + (tracks - 1) * TRACK_S + TOP_CLEAR


def check(ratio_n, w_um, l_um, nf, segments_units, r_w_um, r_l_um, switch_w_um_per_unit,
          switch_l_um, rows, ring_width_um, ring_cont_rows):
    ratio_n = integer("ratio_n", ratio_n, 2)
    if ratio_n % 2:
        raise ValueError(f"ratio_n={ratio_n}: common centroid about the one input unit "
                         "needs an even number of output units (a multiple of 2)")
    if not isinstance(segments_units, (list, tuple)) or not segments_units:
        raise ValueError(f"segments_units={segments_units!r}: not a list of integers "
                         "(always-on segment first)")
    segments = [integer(f"segments_units[{j}]", n, 1) for j, n in enumerate(segments_units)]
    if sum(segments) != ratio_n:
        raise ValueError(f"segments_units={segments} add up to {sum(segments)}, "
                         f"not ratio_n={ratio_n}")
    switched = len(segments) - 1

    # drain tracks over every row: IIN, IOUT and one per switched segment
    w = grid_nm("w_um", w_um)
    wmin = min_w_nm(switched + 2)
    if w < wmin:
        raise ValueError(f"w_um={w_um} um is under the minimum {wmin / 1000:g} um "
                         f"for {switched + 2} drain tracks over the finger")
    l = grid_nm("l_um", l_um, MIN_L_UM)
    nf = integer("nf", nf, 2)
    if nf % 2:
        raise ValueError(f"nf={nf}: both outer diffusions must be the source, "
                         "so nf must be a multiple of 2")
    r_w = grid_nm("r_w_um", r_w_um, RES_MIN_UM)
    r_l = grid_nm("r_l_um", r_l_um, RES_MIN_UM)

    # switch row: IOUT and one track per switched segment over each switch finger
    sw_w = grid_nm("switch_w_um_per_unit", switch_w_um_per_unit)
    sw_min = min_w_nm(switched + 1) - TOP_CLEAR
    if switched and sw_w < sw_min:
        raise ValueError(f"switch_w_um_per_unit={switch_w_um_per_unit} um is under the minimum "
                         f"{sw_min / 1000:g} um for {switched + 1} tracks over the switch finger")
    sw_l = grid_nm("switch_l_um", switch_l_um, MIN_L_UM)
    rows = integer("rows", rows, 1, ratio_n + 1)
    if rows % 2 == 0:
        raise ValueError(f"rows={rows}: the input unit sits in the middle row, "
                         "so rows must be odd (not a multiple of 2)")
    ring.check("p", 1.0, 1.0, ring_width_um, ring_cont_rows, prefix="ring_")
    return {"ratio_n": ratio_n, "w": w, "l": l, "nf": nf, "segments": segments,
            "r_w": r_w, "r_l": r_l, "sw_w": sw_w, "sw_l": sw_l, "rows": rows,
            "ring_w": grid_nm("ring_width_um", ring_width_um), "ring_rows": ring_cont_rows}


def columns(ratio_n, rows):
    """Odd number of columns that holds the input and ratio_n output units in `rows` rows."""
    cols = -(-(ratio_n + 1) // rows)
    return cols + 1 - cols % 2


def placement(ratio_n, segments, rows, col_pitch=1, row_pitch=1):
    """The array inside its end dummies: rows of "I" (input), a segment index, or "X" (dummy).

    Row 0 is the bottom row.  Every segment with an even count sits in pairs
    mirrored through the centre; odd counts share split pairs, nearest the
    centre.  Pairs are dealt out by distance from the centre, each to the
    segment furthest behind its share.
    """
    cols = columns(ratio_n, rows)
    rc, cc = (rows - 1) // 2, (cols - 1) // 2
    grid = [["X"] * cols for _ in range(rows)]
    grid[rc][cc] = "I"
    half = [(r, c) for r in range(rows) for c in range(cols) if (r, c) < (rc, cc)]
    half.sort(key=lambda rc_: (math.hypot((rc_[0] - rc) * row_pitch, (rc_[1] - cc) * col_pitch),
                               abs(rc_[0] - rc), rc_))

    odd = [j for j, n in enumerate(segments) if n % 2]
    deal = [(odd[i], odd[i + 1]) for i in range(0, len(odd), 2)]
    pairs_left = [n // 2 for n in segments]
    total = sum(pairs_left)
    given = [0] * len(segments)
    for step in range(total):
        share = [(step + 1) * pairs_left[j] / total - given[j] for j in range(len(segments))]
        j = max(range(len(segments)), key=lambda s: (share[s], -s))
        given[j] += 1
        deal.append((j, j))
    for (r, c), (a, b) in zip(half, deal):
        grid[r][c] = a
        grid[rows - 1 - r][cols - 1 - c] = b
    return grid


def dummy_count(ratio_n, rows):
    """Dummy units: one at each row end, and the grid places the units leave."""
    return 2 * rows + rows * columns(ratio_n, rows) - ratio_n - 1


def tie_reach(bottom, top, below, above):
    """Farthest point of the span [bottom, top] from the nearer of a tie ending at `below`
    and one starting at `above`."""
    middle = min(max((below + above) / 2, bottom), top)
    return min(middle - below, above - middle)


def tallest(gap_below, gap_above, reach=kit.LU_TIE_DIST):
    """Tallest span with the given gaps to its ties whose every point is within `reach`."""
    if reach < max(gap_below, gap_above):
        return reach - min(gap_below, gap_above)
    return 2 * reach - gap_below - gap_above


def _tracks(bottom, top, count):
    """`count` Metal2 tracks filling [bottom, top] at TRACK_S, bottom first."""
    t = route.snap((top - bottom - (count - 1) * TRACK_S) // count)
    return [(bottom + i * (t + TRACK_S), bottom + i * (t + TRACK_S) + t) for i in range(count)]


def _device(layout, pcell, width):
    gates = [b for b in pcells.boxes(layout, pcell, kit.GATPOLY) if b.height() > width]
    stripes = pcells.boxes(layout, pcell, kit.METAL1)
    activ = kdb.Region(pcell.begin_shapes_rec(layout.layer(*kit.ACTIV))).bbox()
    if len(stripes) != len(gates) + 1:
        raise RuntimeError(f"nmos PCell drew {len(gates)} gates and {len(stripes)} stripes")
    return gates, stripes, activ


def _gate_bar(cell, layout, gates, top, left=None):
    """Poly bar over the gates' top ends, a contact over each gate, the Metal1 strap."""
    poly, cnt, m1 = (route.layer(layout, s) for s in (kit.GATPOLY, kit.CONT, kit.METAL1))
    xs = [g.center().x for g in gates]
    cell.shapes(poly).insert(kdb.Box(min(xs) - PAD // 2, top + PAD_IN, max(xs) + PAD // 2,
                                     top + PAD_IN + PAD))
    for x in xs:
        cell.shapes(cnt).insert(kdb.Box(x - kit.CNT_W // 2, top + CNT_OFF, x + kit.CNT_W // 2,
                                        top + CNT_OFF + kit.CNT_W))
    reach = max(kit.CNT_W // 2 + kit.M1_ENDCAP_CNT, (STRAP_MIN_L - max(xs) + min(xs)) // 2)
    strap = kdb.Box(min(xs) - reach if left is None else left, top + STRAP_IN, max(xs) + reach,
                    top + STRAP_IN + STRAP_H)
    cell.shapes(m1).insert(strap)
    return strap


def _via_pad(cell, layout, x, track):
    """Metal1 pad on a stripe at x under a Metal2 track, with its Via1."""
    half = kit.VIA_W // 2 + kit.VIA_ENC
    pad = kdb.Box(x - half, track.bottom, x + half, track.top)
    cell.shapes(route.layer(layout, kit.METAL1)).insert(pad)
    route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENDCAP)


def draw(layout, ratio_n=20, w_um=5.0, l_um=0.5, nf=2, segments_units=(13, 1, 2, 4),
         r_w_um=1.0, r_l_um=1.0, switch_w_um_per_unit=4.0, switch_l_um=0.13, rows=3,
         ring_width_um=0.5, ring_cont_rows=1, name=None):
    """Draw the mirror; returns its cell.

    w_um, l_um, nf      finger width, length and fingers of one unit
    ratio_n             output units; the input is one unit
    segments_units      output units of the always-on segment, then of EN1, EN2, ...
    r_w_um, r_l_um      the rppd in every unit's source
    switch_w_um_per_unit, switch_l_um   series switch of a segment, width per unit
    rows                rows of the 2-D common-centroid array (odd)
    """
    p = check(ratio_n, w_um, l_um, nf, segments_units, r_w_um, r_l_um, switch_w_um_per_unit,
              switch_l_um, rows, ring_width_um, ring_cont_rows)
    w, nf, segments, rows = p["w"], p["nf"], p["segments"], p["rows"]
    switched = len(segments) - 1
    cell = layout.create_cell(name or "mirror")
    m1, m2, m3 = (route.layer(layout, kit.METALS[n][0]) for n in (1, 2, 3))

    # unit device and resistor, and the tile they make
    unit = pcells.nmos(layout, w * nf, p["l"], nf)
    res = pcells.cell(layout, "rppd", w=pcells.um(p["r_w"]), l=pcells.um(p["r_l"]), b=0)
    gates, stripes, activ = _device(layout, unit, w)
    res_bbox = res.bbox()
    res_ends = pcells.boxes(layout, res, kit.METAL1)
    res_ends.sort(key=lambda b: b.bottom)
    res_low, res_high = res_ends[0], res_ends[-1]

    drains = drain_nets(switched)
    sources = source_nets(switched)
    d_tracks = dict(zip(drains, _tracks(0, w - TOP_CLEAR, len(drains))))
    s_tracks = {}
    for j, net in enumerate(sources):
        top = SRC_TOP - j * (TRACK + TRACK_S)
        s_tracks[net] = (top - TRACK, top)
    src_bottom = min(b for b, _ in s_tracks.values())
    res_dy = min(src_bottom - res_high.top, -GATE_END - PSD_GATE - res_bbox.top)
    res_dx = route.snap(activ.center().x - res_bbox.center().x)
    plate = kdb.Box(stripes[0].left, res_high.bottom + res_dy, stripes[-1].right, S_STRAP)
    rail = (res_low.top + res_dy - RAIL_H, res_low.top + res_dy)

    # substrate tie along the foot of each rail: out of the resistors' EXTBlock (Rppd.c
    # counts every contact inside it) and CntB.b2 from their contact bars
    res_foot = min(b.bottom for spec in (kit.PSD, EXTBLOCK) for b in pcells.boxes(layout, res, spec))
    res_cont = min(b.bottom for b in pcells.boxes(layout, res, kit.CONT))
    tie_top = route.snap(min(res_foot, res_cont - CNTB_S_CNT + kit.CNT_ACT_ENC)) + res_dy
    tie = (tie_top - TIE_H, tie_top)
    rail = (min(rail[0], tie[0]), rail[1])
    col_pitch = max(activ.width() + COL_GAP, res_bbox.width() + SAL_S)
    row_pitch = w + TOP_EXTENT - rail[0] + ROW_GAP

    grid = placement(p["ratio_n"], segments, rows, col_pitch, row_pitch)
    cols = len(grid[0])

    # tiles: end dummies, then the array; every tile has its device, resistor and source plate
    row_rails, row_tracks, g_lines, spans = [], [], [], []
    for r in range(rows):
        y = r * row_pitch
        spans.append(("w_um", w_um, r + 1, y + activ.bottom, y + activ.top))
        kinds = ["X"] + grid[r] + ["X"]
        for c, kind in enumerate(kinds):
            x = c * col_pitch
            cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))
            cell.insert(kdb.CellInstArray(res.cell_index(), kdb.Trans(x + res_dx, y + res_dy)))
            st = [s.moved(x, y) for s in stripes]
            gt = [g.moved(x, y) for g in gates]
            tile_plate = plate.moved(x, y)
            cell.shapes(m1).insert(tile_plate)
            for s in st[0::2]:
                cell.shapes(m1).insert(kdb.Box(s.left, y + S_STRAP - 10, s.right, s.bottom + 10))
            if kind == "X":
                # dummy: gate, drain and source on VSS through the plate and a leg to the rail
                strap = _gate_bar(cell, layout, gt, y + w, left=st[0].left)
                cell.shapes(m1).insert(kdb.Box(st[0].left, st[0].top - 10, st[0].right, strap.top))
                for s in st[1::2]:
                    cell.shapes(m1).insert(kdb.Box(s.left, y + S_STRAP - 10, s.right, s.bottom + 10))
                cell.shapes(m1).insert(kdb.Box(tile_plate.left, y + rail[1] - 10,
                                               tile_plate.left + LEG_W, tile_plate.bottom + 10))
                continue
            strap = _gate_bar(cell, layout, gt, y + w)
            route.via_array(cell, layout, 1, strap, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
            drain = "IIN" if kind == "I" else drains[1 + kind]
            t0, t1 = d_tracks[drain]
            for s in st[1::2]:
                _via_pad(cell, layout, s.center().x, kdb.Box(s.left, y + t0, s.right, y + t1))
            if kind != "I":
                t0, t1 = s_tracks[sources[kind]]
                cx = tile_plate.center().x
                route.via_array(cell, layout, 1, kdb.Box(cx - TRACK, y + t0, cx + TRACK, y + t1),
                                enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)

        left, right = activ.left, (cols + 1) * col_pitch + activ.right
        tracks = {}
        for net, (t0, t1) in list(d_tracks.items()) + list(s_tracks.items()):
            tracks[net] = kdb.Box(left, y + t0, right, y + t1)
        g_lines.append(kdb.Box(left, y + w + STRAP_IN, right, y + w + STRAP_IN + STRAP_H))
        tracks["IIN_G"] = g_lines[-1]
        row_tracks.append(tracks)
        row_rails.append(kdb.Box(left - col_pitch, y + rail[0], right + col_pitch, y + rail[1]))

    # switch row under the array: one nmos a switched segment, source on its Dj, drain on IOUT
    sw_tracks, en_straps = {}, []
    if switched:
        sw_nets = ["IOUT"] + drains[2:]
        sw_h = p["sw_w"]
        levels = (switched + 1) // 2
        en_top = kit.MN_WIDE_S + levels * STRAP_H + (levels - 1) * kit.MN_S + kit.MN_WIDE_S
        y = rail[0] - max(ROW_GAP + TOP_EXTENT, en_top) - sw_h
        en_base = y + sw_h + kit.MN_WIDE_S
        devices = []
        for j in range(1, switched + 1):
            dev = pcells.nmos(layout, sw_h * segments[j], p["sw_l"], segments[j])
            devices.append((dev,) + _device(layout, dev, sw_h))
        span = sum(d[3].width() for d in devices) + SW_GAP * (switched - 1)
        x = route.snap(((cols + 1) * col_pitch + activ.right - span) // 2)
        placed = []
        spans.append(("switch_w_um_per_unit", switch_w_um_per_unit, 0, y + devices[0][3].bottom,
                      y + devices[0][3].top))
        for j, (dev, sg, ss, sa) in enumerate(devices, start=1):
            cell.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans(x - sa.left, y)))
            dx = x - sa.left
            placed.append((j, [g.moved(dx, y) for g in sg], [s.moved(dx, y) for s in ss]))
            x += sa.width() + SW_GAP
        left = min(st[0].center().x for _, _, st in placed) - TRACK_END
        right = max(st[-1].center().x for _, _, st in placed) + TRACK_END
        for net, (t0, t1) in zip(sw_nets, _tracks(0, sw_h, len(sw_nets))):
            sw_tracks[net] = kdb.Box(left, y + t0, right, y + t1)
        for j, gt, st in placed:
            en_straps.append((j, _gate_bar(cell, layout, gt, y + sw_h)))
            for i, s in enumerate(st):
                tb = sw_tracks[drains[1 + j] if i % 2 == 0 else "IOUT"]
                _via_pad(cell, layout, s.center().x, kdb.Box(s.left, tb.bottom, s.right, tb.top))

    # VSS mesh: Metal3 straps over the column gaps join the rows' rails and run down to a
    # bus under the array that carries the port; through the ring alone the tail current
    # would raise every source tens of millivolts and take that from the output's headroom
    gap = col_pitch - activ.width()
    bus_top = cell.bbox().bottom - ROW_GAP
    straps = [c * col_pitch + activ.left - gap // 2 for c in range(cols + 3)]
    for x in straps:
        cell.shapes(m3).insert(kdb.Box(x - VSS_STRAP // 2, bus_top - VSS_BUS, x + VSS_STRAP // 2,
                                       row_rails[-1].top))
        for rb in row_rails:
            route.via_array(cell, layout, 2, kdb.Box(x - VSS_STRAP // 2, rb.bottom, x + VSS_STRAP // 2, rb.top))
    vss_bus = kdb.Box(straps[0] - VSS_STRAP // 2, bus_top - VSS_BUS, straps[-1] + VSS_STRAP // 2, bus_top)
    cell.shapes(m3).insert(vss_bus)

    # Metal3 bars join each net's tracks: alternately left and right of the array
    content = cell.bbox()
    bar_nets = drains + sources
    bars = {}
    reach = {"l": content.left - BAR_OFF, "r": content.right + BAR_OFF}
    for i, net in enumerate(bar_nets):
        width = BAR_W_OUT if net == "IOUT" else BAR_W_SEG if net in drains[2:] else BAR_W
        if i % 2 == 0:
            xs = (reach["l"] - width, reach["l"])
            reach["l"] -= width + BAR_S
        else:
            xs = (reach["r"], reach["r"] + width)
            reach["r"] += width + BAR_S
        pieces = [t[net] for t in row_tracks if net in t]
        if net == "IIN":
            pieces += [t["IIN_G"] for t in row_tracks]
        if net in sw_tracks:
            pieces.append(sw_tracks[net])
        bar = kdb.Box(xs[0], min(b.bottom for b in pieces) - BAR_END, xs[1],
                      max(b.top for b in pieces) + BAR_END)
        cell.shapes(m3).insert(bar)
        bars[net] = bar
        for tb in pieces:
            cell.shapes(m2).insert(kdb.Box(min(tb.left, bar.left), tb.bottom, max(tb.right, bar.right),
                                           tb.top))
            route.via_array(cell, layout, 2, kdb.Box(bar.left, tb.bottom, bar.right, tb.top),
                            enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)

    # enables on Metal2 over the switch row, out to Metal3 pads beyond the bars: the left
    # half goes left, the right half right, each line a level above those it passes;
    # the lines keep Mn.e from the wide switch tracks, so Metal1 tabs lift the gate straps
    en_pads = {}
    for j, strap in en_straps:
        side = "l" if j <= levels else "r"
        level = j - 1 if side == "l" else switched - j
        bottom = en_base + level * (STRAP_H + kit.MN_S)
        if side == "l":
            xs = (reach["l"] - BAR_W, reach["l"])
            reach["l"] -= BAR_W + BAR_S
            line = kdb.Box(xs[0], bottom, strap.right, bottom + STRAP_H)
        else:
            xs = (reach["r"], reach["r"] + BAR_W)
            reach["r"] += BAR_W + BAR_S
            line = kdb.Box(strap.left, bottom, xs[1], bottom + STRAP_H)
        cell.shapes(m2).insert(line)
        cell.shapes(m1).insert(kdb.Box(strap.left, strap.top - 10, strap.right, line.top))
        route.via_array(cell, layout, 1, kdb.Box(strap.left, bottom, strap.right, line.top),
                        enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
        pad = kdb.Box(xs[0], bottom - BAR_END, xs[1], line.top + BAR_END)
        cell.shapes(m3).insert(pad)
        route.via_array(cell, layout, 2, kdb.Box(xs[0], bottom, xs[1], line.top),
                        enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
        en_pads[j] = pad

    # ports
    route.label(cell, layout, 3, "IIN", bars["IIN"])
    route.label(cell, layout, 3, "IOUT", bars["IOUT"])
    route.label(cell, layout, 3, "VSS", vss_bus)
    for j, pad in en_pads.items():
        route.label(cell, layout, 3, f"EN{j}", pad)

    # refuse any N+Activ further than LU.b from a tie; the ties span the ring, so heights decide
    inner = ring.opening(cell.bbox(), RING_MARGIN)
    ties = [inner.bottom] + [r * row_pitch + t for r in range(rows) for t in tie] + [inner.top]
    limits = {}
    for param, value, gap, bottom, top in spans:
        below, above = ties[2 * gap], ties[2 * gap + 1]
        far = tie_reach(bottom, top, below, above)
        most = route.snap(tallest(bottom - below, above - top))
        worst = limits.setdefault(param, [value, far, most])
        worst[1], worst[2] = max(worst[1], far), min(worst[2], most)
    for param, (value, far, most) in limits.items():
        if far > kit.LU_TIE_DIST:
            layout.delete_cell(cell.cell_index())
            raise ValueError(f"{param}={value} um puts N+Activ {far / 1000:g} um from the nearest "
                             f"substrate tie, past LU.b's {kit.LU_TIE_DIST / 1000:g} um (SG13G2 Layout "
                             f"Rules 7.2): the maximum here is {most / 1000:g} um")

    # the p+ ring, each row's tie strip across it, and each row's VSS rail on Metal1 and
    # Metal2, Metal1 out to the ring
    outer = ring.draw_into(cell, layout, "p", inner.width(), inner.height(), p["ring_w"],
                           p["ring_rows"], origin=(inner.left, inner.bottom))
    activ_layer, psd, cnt = (route.layer(layout, s) for s in (kit.ACTIV, kit.PSD, kit.CONT))
    pitch = kit.CNT_W + kit.CNT_S
    lo, hi = inner.left + kit.CNT_S, inner.right - kit.CNT_S
    count = (hi - lo + kit.CNT_S) // pitch
    first = lo + route.snap((hi - lo - count * pitch + kit.CNT_S) // 2)
    for r, rb in enumerate(row_rails):
        bottom, top = r * row_pitch + tie[0], r * row_pitch + tie[1]
        cell.shapes(activ_layer).insert(kdb.Box(outer.left, bottom, outer.right, top))
        cell.shapes(psd).insert(kdb.Box(outer.left - kit.PSD_ENC_ACT, bottom - kit.PSD_ENC_ACT,
                                        outer.right + kit.PSD_ENC_ACT, top + kit.PSD_ENC_ACT))
        for i in range(count):
            x = first + i * pitch
            cell.shapes(cnt).insert(kdb.Box(x, bottom + kit.CNT_ACT_ENC, x + kit.CNT_W,
                                            top - kit.CNT_ACT_ENC))
        cell.shapes(m1).insert(kdb.Box(inner.left - 10, rb.bottom, inner.right + 10, rb.top))
        cell.shapes(m2).insert(rb)
        route.via_array(cell, layout, 1, rb)
    return cell
