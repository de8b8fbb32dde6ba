"""Wires, via stacks, straps and port labels drawn in klayout.db.

All coordinates are integer nanometres.  Via arrays follow "SG13G2 Layout
Rules" sections 5.19 and 5.20: vias are 190 nm squares at 220 nm space, 290 nm
in arrays larger than 3 x 3 (V1.b1, Vn.b1), with the metal enclosing them.
"""
import klayout.db as kdb

from plutile import kit


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, layout, spec, left, bottom, right, top):
    b = kdb.Box(int(left), int(bottom), int(right), int(top))
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty box on layer {spec}: {left},{bottom},{right},{top}")
    cell.shapes(layer(layout, spec)).insert(b)
    return b


def via_array(cell, layout, n, area, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENDCAP):
    """Fill `area` (a kdb.Box inside metal n and n+1) with Via n, kept enc_x and
    enc_y inside its edges (V1.c/V1.c1, Vn.c/Vn.c1: 10 nm at a side, 50 nm at a
    line end).

    Returns the number of vias.  Raises when not even one fits: a missing via
    would be an open that only LVS sees.
    """
    usable = area.enlarged(-enc_x, -enc_y)
    count = []
    for extent in (usable.width(), usable.height()):
        k = max(0, (extent + kit.VIA_S) // (kit.VIA_W + kit.VIA_S))
        count.append(int(k))
    nx, ny = count
    if nx < 1 or ny < 1:
        raise ValueError(f"no Via{n} fits in {area}")
    space = kit.VIA_S_ARRAY if (nx > 3 and ny > 3) else kit.VIA_S
    nx = min(nx, int((usable.width() + space) // (kit.VIA_W + space)))
    ny = min(ny, int((usable.height() + space) // (kit.VIA_W + space)))
    span_x = nx * kit.VIA_W + (nx - 1) * space
    span_y = ny * kit.VIA_W + (ny - 1) * space
    x0 = usable.left + snap((usable.width() - span_x) // 2)
    y0 = usable.bottom + snap((usable.height() - span_y) // 2)
    li = layer(layout, kit.VIAS[n])
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (kit.VIA_W + space)
            y = y0 + j * (kit.VIA_W + space)
            cell.shapes(li).insert(kdb.Box(x, y, x + kit.VIA_W, y + kit.VIA_W))
    return nx * ny




# gate contact beyond the Activ edge (5.8 Gat.d, 5.14 Cnt.d and Cnt.e)
GATE_PAD = kit.CNT_W + 2 * kit.CNT_GAT_ENC             # 300: poly pad around one contact
GATE_CNT_OFF = 230                                     # contact edge from Activ: >= Cnt.e 140
GATE_PAD_IN = GATE_CNT_OFF - kit.CNT_GAT_ENC           # 160: pad edge from Activ


def gate_pad(cell, layout, gate, y_edge, up):
    """Poly pad and contact beyond one end of a gate; returns (contact x centre, contact bottom)."""
    cx = gate.center().x
    if up:
        py0, cy0 = y_edge + GATE_PAD_IN, y_edge + GATE_CNT_OFF
    else:
        py0, cy0 = y_edge - GATE_PAD_IN - GATE_PAD, y_edge - GATE_CNT_OFF - kit.CNT_W
    poly = layer(layout, kit.GATPOLY)
    cell.shapes(poly).insert(kdb.Box(cx - GATE_PAD // 2, py0, cx + GATE_PAD // 2, py0 + GATE_PAD))
    cell.shapes(poly).insert(kdb.Box(gate.left, min(py0, gate.bottom), gate.right, max(py0 + GATE_PAD, gate.top)))
    cell.shapes(layer(layout, kit.CONT)).insert(kdb.Box(cx - kit.CNT_W // 2, cy0, cx + kit.CNT_W // 2, cy0 + kit.CNT_W))
    return cx, cy0


def snap(value):
    return int(value) // kit.GRID * kit.GRID


def label(cell, layout, metal, text, area):
    """A port: the name as text on the metal's text and pin layers, and a pin box.

    The kit's LVS reads names on the metal's text purpose (section 2: Metal1
    text 8/25); Magic and the layout viewer read pin shapes (purpose 2).
    """
    drawing, pin, text_layer = kit.METALS[metal]
    centre = area.center()
    cell.shapes(layer(layout, pin)).insert(area)
    for spec in (pin, text_layer):
        t = kdb.Text(text, kdb.Trans(centre.x, centre.y))
        t.size = 100
        cell.shapes(layer(layout, spec)).insert(t)
