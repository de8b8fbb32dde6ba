"""capcell: the switched cap_cmim cell of the VCO's bank, of 1, 2 or 4 units, in its guard rings."""
import klayout.db as kdb

from plutile import kit, pcells, route
from plutile.primitives import ring
from plutile.primitives.params import grid_nm, integer

# layers of "SG13G2 Layout Rules" section 2 that kit.py does not carry
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
MIM = (36, 0)

# MIM (6.11): area MIM.g, Metal5 enclosure MIM.c.  Under 2.4 um a side the cmim
# PCell fits one row of vias and draws its TopMetal1 plate 1.26 um wide, under
# TM1.a (5.22), so 2.4 um is the least side, above MIM.a and MIM.f.
MIM_MIN_UM = 2.4
MIM_MAX_AREA_UM2 = 5625.0
MIM_M5_ENC = 600
MIM_TM1_S = 600                # MIM.e: TopMetal1 space to MIM

# TopVia1 (5.21), TopMetal1 (5.22), TopVia2 (5.24), TopMetal2 (5.25)
TV1_W, TV1_S, TV1_M5_ENC, TV1_TM1_ENC = 420, 420, 100, 420
TM1_W, TM1_S = 1640, 1640
TV2_W, TV2_S, TV2_ENC = 900, 1060, 500

# the kit's SG13_dev PCell limits (nmos, pmos, rppd: maxNG, maxW a finger, maxL, minW, minL)
MOS_MAX_NF = 100
MOS_MAX_W_UM = 10.0
MOS_MAX_L_UM = 10.0
MOS_MIN_L_UM = 0.13            # Gat.a1 (5.8): 1.2 V FET channel length
RPPD_MIN_UM = 0.5              # Rppd.a (5.x) and the PCell's minW and minL
RPPD_MAX_W_UM = 10.0
RPPD_MAX_L_UM = 1000.0

# weights of the bank's cells: B0 x1, B1 x2, B2 x4
UNITS = (1, 2, 4)

# generator limits
SWITCH_MIN_W_UM = 0.7          # a finger's end pad of two Via1 (5.19): END_MIN
INV_MIN_W_UM = 0.5             # a drain stripe with its via pad: M1.d (5.16); the B bar to it: Mn.b (5.17)

PAD = route.GATE_PAD
PAD_IN = route.GATE_PAD_IN
STRAP_IN = kit.M1_S                                    # strap from the stripes' ends: M1.b
STRAP_H = kit.CNT_W + 2 * kit.M1_ENDCAP_CNT
END_MIN = 2 * kit.VIA_W + kit.VIA_S + 2 * kit.VIA_ENDCAP
B_PAD_W = 290                                          # Via1 and Via2 with their 50 nm endcaps
B_PAD_EXT = 300                                        # the pad's reach below the strap: Mn.d area
BUS_H = 1000                                           # a unit's; a cell's is BUS_H x units
BUS_S = 300
RING_MARGIN = 600                                      # contents to ring Activ: > pSD.j 300 + pSD.c1 30
STACK_W = 2600                                         # two TopVia1 columns (5.21, 5.22)
STACK_H = 2600
STACK_S = 500
M5_S = 600
PORT_PAD_W = 4000                                      # two columns of TopVia2
ROW_GAP = 1000
RING_S = 1000                                          # p+ ring to n ring: NWell 760 from P+Activ (NW.f 240)
STRIP_W = 400
RAIL_H = 600
LEG_W = 600
JOIN_W = 1000


def cap_factors(units):
    """(x, y) factors of each MIM's sides at a weight: y doubles first, then x."""
    k = UNITS.index(units)
    return 2 ** (k // 2), 2 ** ((k + 1) // 2)


# what a weight scales: "u" by the units, "x" and "y" by the MIM's side factors
WEIGHTED = {"cap_w_um": "x", "cap_l_um": "y", "sw_w_um": "u", "sw_nf": "u", "r_w_um": "u",
            "inv_nmos_w_um": "u", "inv_pmos_w_um": "u"}


def weighted(units, **unit):
    """The drawn sizes of a cell of `units` units from the unit's (the WEIGHTED keys given):
    MIM area, switch fingers, bias rppd width and inverter widths times `units`, lengths kept."""
    units = _units(units)
    fx, fy = cap_factors(units)
    factor = {"u": units, "x": fx, "y": fy}
    out = {}
    for key, value in unit.items():
        if key in WEIGHTED:
            value = value * factor[WEIGHTED[key]]
            out[key] = value if isinstance(value, int) else round(value, 6)
    return out


def _units(units):
    if isinstance(units, bool) or not isinstance(units, int):
        raise ValueError(f"units={units!r}: not an integer")
    if units not in UNITS:
        bound = "under the minimum 1" if units < UNITS[0] else \
            "over the maximum 4" if units > UNITS[-1] else "not a power of two"
        raise ValueError(f"units={units} is {bound}: a cell holds 1, 2 or 4 units")
    return units


def check(cap_w_um, cap_l_um, sw_w_um, sw_l_um, sw_nf, r_w_um, r_l_um, inv_nmos_w_um, inv_nmos_l_um,
          inv_pmos_w_um, inv_pmos_l_um, ring_width_um, ring_cont_rows, units=1):
    """The drawn sizes in nm of a cell of `units` units; the unit's sizes are checked, then the weighted."""
    unit = check_unit(cap_w_um, cap_l_um, sw_w_um, sw_l_um, sw_nf, r_w_um, r_l_um, inv_nmos_w_um, inv_nmos_l_um,
                      inv_pmos_w_um, inv_pmos_l_um, ring_width_um, ring_cont_rows)
    units = _units(units)
    if units == 1:
        return dict(unit, units=1)
    s = weighted(units, cap_w_um=cap_w_um, cap_l_um=cap_l_um, sw_w_um=sw_w_um, sw_nf=sw_nf, r_w_um=r_w_um,
                 inv_nmos_w_um=inv_nmos_w_um, inv_pmos_w_um=inv_pmos_w_um)
    area = s["cap_w_um"] * s["cap_l_um"]
    if area > MIM_MAX_AREA_UM2:
        raise ValueError(f"cap_w_um x cap_l_um at units={units} = {area:g} um2 is over the maximum "
                         f"{MIM_MAX_AREA_UM2:g} um2 (SG13G2 Layout Rules 6.11 MIM.g)")
    if s["sw_nf"] > MOS_MAX_NF:
        raise ValueError(f"sw_nf={sw_nf} at units={units} is {s['sw_nf']} fingers, over the maximum {MOS_MAX_NF}")
    given = {"r_w_um": r_w_um, "inv_nmos_w_um": inv_nmos_w_um, "inv_pmos_w_um": inv_pmos_w_um}
    for key, maximum in (("r_w_um", RPPD_MAX_W_UM), ("inv_nmos_w_um", MOS_MAX_W_UM),
                         ("inv_pmos_w_um", MOS_MAX_W_UM)):
        if s[key] > maximum + 1e-9:
            raise ValueError(f"{key}={given[key]} at units={units} is {s[key]:g} um, over the maximum {maximum} um")
    return dict(unit, units=units, cap_w=kit.um_to_nm(s["cap_w_um"]), cap_l=kit.um_to_nm(s["cap_l_um"]),
                sw_nf=s["sw_nf"], r_w=kit.um_to_nm(s["r_w_um"]),
                inv_nmos=(kit.um_to_nm(s["inv_nmos_w_um"]), unit["inv_nmos"][1]),
                inv_pmos=(kit.um_to_nm(s["inv_pmos_w_um"]), unit["inv_pmos"][1]))


def check_unit(cap_w_um, cap_l_um, sw_w_um, sw_l_um, sw_nf, r_w_um, r_l_um, inv_nmos_w_um, inv_nmos_l_um,
               inv_pmos_w_um, inv_pmos_l_um, ring_width_um, ring_cont_rows):
    cap_w = grid_nm("cap_w_um", cap_w_um, MIM_MIN_UM)
    cap_l = grid_nm("cap_l_um", cap_l_um, MIM_MIN_UM)
    area = cap_w * cap_l / 1e6
    if area > MIM_MAX_AREA_UM2:
        raise ValueError(f"cap_w_um x cap_l_um = {area:g} um2 is over the maximum {MIM_MAX_AREA_UM2:g} um2 "
                         "(SG13G2 Layout Rules 6.11 MIM.g)")

    sw_nf = integer("sw_nf", sw_nf, 1, MOS_MAX_NF)
    sw_w = grid_nm("sw_w_um", sw_w_um)
    finger = sw_w // sw_nf
    if finger * sw_nf != sw_w or not kit.on_grid(finger):
        raise ValueError(f"sw_w_um={sw_w_um} over sw_nf={sw_nf} fingers is off the {kit.GRID} nm grid "
                         "(SG13G2 Layout Rules 3.1)")
    if finger < kit.um_to_nm(SWITCH_MIN_W_UM):
        raise ValueError(f"sw_w_um={sw_w_um} gives {finger / 1000:g} um a finger, under the minimum "
                         f"{SWITCH_MIN_W_UM} um a finger")
    if finger > kit.um_to_nm(MOS_MAX_W_UM):
        raise ValueError(f"sw_w_um={sw_w_um} gives {finger / 1000:g} um a finger, over the maximum "
                         f"{MOS_MAX_W_UM} um a finger")
    sw_l = _length("sw_l_um", sw_l_um, MOS_MIN_L_UM, MOS_MAX_L_UM)

    r_w = _length("r_w_um", r_w_um, RPPD_MIN_UM, RPPD_MAX_W_UM)
    r_l = _length("r_l_um", r_l_um, RPPD_MIN_UM, RPPD_MAX_L_UM)

    inv = []
    for device, w_um, l_um in (("nmos", inv_nmos_w_um, inv_nmos_l_um), ("pmos", inv_pmos_w_um, inv_pmos_l_um)):
        inv.append((_length(f"inv_{device}_w_um", w_um, INV_MIN_W_UM, MOS_MAX_W_UM),
                    _length(f"inv_{device}_l_um", l_um, MOS_MIN_L_UM, MOS_MAX_L_UM)))

    ring.check("p", 1.0, 1.0, ring_width_um, ring_cont_rows, prefix="ring_")
    return {"cap_w": cap_w, "cap_l": cap_l, "sw_finger": finger, "sw_l": sw_l, "sw_nf": sw_nf,
            "r_w": r_w, "r_l": r_l, "inv_nmos": inv[0], "inv_pmos": inv[1],
            "ring_width": grid_nm("ring_width_um", ring_width_um), "ring_cont_rows": ring_cont_rows}


def _length(name, value_um, minimum_um, maximum_um):
    nm = grid_nm(name, value_um, minimum_um)
    if nm > kit.um_to_nm(maximum_um):
        raise ValueError(f"{name}={value_um} um is over the maximum {maximum_um} um")
    return nm


def _vias(cell, layout, spec, area, size, space, enc, array_space=None):
    """Fill `area` with square vias kept `enc` inside it; raises when none fits."""
    usable = area.enlarged(-enc, -enc)
    counts = [max(0, (extent + space) // (size + space)) for extent in (usable.width(), usable.height())]
    if min(counts) < 1:
        raise ValueError(f"no via of layer {spec} fits in {area}")
    if array_space and counts[0] > 3 and counts[1] > 3:
        space = array_space
        counts = [max(1, (extent + space) // (size + space)) for extent in (usable.width(), usable.height())]
    nx, ny = counts
    x0 = usable.left + route.snap((usable.width() - nx * size - (nx - 1) * space) // 2)
    y0 = usable.bottom + route.snap((usable.height() - ny * size - (ny - 1) * space) // 2)
    layer = route.layer(layout, spec)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            cell.shapes(layer).insert(kdb.Box(x, y, x + size, y + size))


def _via_n(cell, layout, n, area):
    """Via3 or Via4 under the Vn rules of 5.20 (the numbers of Via1 and Via2 in kit.py)."""
    _vias(cell, layout, VIA3 if n == 3 else VIA4, area, kit.VIA_W, kit.VIA_S, kit.VIA_ENDCAP, kit.VIA_S_ARRAY)


def _stack(cell, layout, area, low, high):
    """Metal boxes from metal `low` to `high` (1..5) over `area`, joined by full via arrays."""
    specs = {1: kit.METAL1, 2: kit.METAL2, 3: kit.METAL3, 4: METAL4, 5: METAL5}
    for n in range(low, high + 1):
        route.box(cell, layout, specs[n], area.left, area.bottom, area.right, area.top)
    for n in range(low, high):
        if n in (1, 2):
            route.via_array(cell, layout, n, area)
        else:
            _via_n(cell, layout, n, area)


def _stripes(layout, dev):
    """A MOS PCell's Metal1 stripes, left to right (the pmos PCell draws each twice)."""
    merged = kdb.Region(dev.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
    return sorted((p.bbox() for p in merged.each()), key=lambda b: b.left)


def _switch(cell, layout, finger, l, nf, bus_h):
    """The switch: one multi-finger nmos at the origin, its gates strapped below the row.

    SP leaves every even stripe at its bottom end for a Metal2 bus below the
    gate strap, SN every odd stripe at its top end for a bus above the row.
    Neither net's metal runs over the other's stripes: the stripes' own coupling
    already doubles the switch node's capacitance through the off switch.
    """
    dev = pcells.nmos(layout, finger * nf, l, nf)
    cell.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans()))
    gates = [b for b in pcells.boxes(layout, dev, kit.GATPOLY) if b.height() > finger]
    stripes = _stripes(layout, dev)
    if len(gates) != nf or len(stripes) != nf + 1:
        raise RuntimeError(f"nmos PCell drew {len(gates)} gates and {len(stripes)} stripes, "
                           f"expected {nf} and {nf + 1}")

    # gates contacted finger by finger into one Metal1 strap below the row
    xs = [route.gate_pad(cell, layout, g, 0, up=False)[0] for g in gates]
    odd = [s.center().x for s in stripes[1::2]]
    b_x = route.snap(min(odd, key=lambda x: abs(x - (xs[0] + xs[-1]) // 2)))
    strap = route.box(cell, layout, kit.METAL1, min(xs + [b_x]) - PAD // 2, -STRAP_IN - STRAP_H,
                      max(xs + [b_x]) + PAD // 2, -STRAP_IN)

    # B leaves the strap under an SN stripe, where no SP metal passes, on Metal3
    # the pad stops 30 nm under the strap's top, Mn.b from an SN stripe's pad that reaches the Activ's edge
    b_pad = route.box(cell, layout, kit.METAL2, b_x - B_PAD_W // 2, strap.bottom - B_PAD_EXT,
                      b_x + B_PAD_W // 2, strap.top - 30)
    via = kdb.Box(b_pad.left, strap.bottom, b_pad.right, b_pad.top)
    route.via_array(cell, layout, 1, via, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
    route.via_array(cell, layout, 2, via, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)

    # buses, and each stripe's end pad with two Via1 and a Metal2 leg into its bus
    sp_top = b_pad.bottom - kit.MN_WIDE_S - 60
    buses = {"SP": kdb.Box(stripes[0].left, sp_top - bus_h, stripes[-1].right, sp_top),
             "SN": kdb.Box(stripes[0].left, finger + BUS_S, stripes[-1].right, finger + BUS_S + bus_h)}
    half = kit.VIA_W // 2 + kit.VIA_ENC
    end_h = max(END_MIN, route.snap(finger // 2))
    for s, stripe in enumerate(stripes):
        cx = stripe.center().x
        if s % 2 == 0:
            pad = route.box(cell, layout, kit.METAL1, cx - half, 0, cx + half, end_h)
            leg = (buses["SP"].top - 10, pad.top)
        else:
            pad = route.box(cell, layout, kit.METAL1, cx - half, finger - end_h, cx + half, finger)
            leg = (pad.bottom, buses["SN"].bottom + 10)
        route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENDCAP)
        route.box(cell, layout, kit.METAL2, pad.left, leg[0], pad.right, leg[1])
        # each bus reaches over its own legs (M2.a at a leg past the row's last stripe)
        net = "SP" if s % 2 == 0 else "SN"
        buses[net] = buses[net] + kdb.Box(pad.left, buses[net].bottom, pad.right, buses[net].top)
    for bus in buses.values():
        route.box(cell, layout, kit.METAL2, bus.left, bus.bottom, bus.right, bus.top)
    return {"buses": buses, "b_pad": b_pad, "contents": cell.bbox()}


def _cap(cell, layout, w, l, x_m5, y_centre, left):
    """A cap_cmim with its Metal5 edge at x_m5 (its left edge if `left`, else its right)."""
    cap = pcells.cell(layout, "cmim", model="cap_cmim", w=pcells.um(w), l=pcells.um(l))
    x = x_m5 + MIM_M5_ENC if left else x_m5 - MIM_M5_ENC - w
    y = route.snap(y_centre - l // 2)
    cell.insert(kdb.CellInstArray(cap.cell_index(), kdb.Trans(x, y)))
    plate = pcells.boxes(layout, cap, kit.TOPMETAL1)[0].moved(x, y)
    return {"mim": kdb.Box(x, y, x + w, y + l), "m5": kdb.Box(x, y, x + w, y + l).enlarged(MIM_M5_ENC, MIM_M5_ENC),
            "plate": plate}


def _port_pad(cell, layout, cap, net, left):
    """TopMetal1 and TopMetal2 pad on the bottom plate's Metal5, beside the cap; labelled `net`."""
    m5, plate = cap["m5"], cap["plate"]
    if left:
        right = min(plate.left - TM1_S, cap["mim"].left - MIM_TM1_S)
        pad = kdb.Box(right - PORT_PAD_W, m5.bottom, right, m5.top)
        grow = kdb.Box(pad.left, m5.bottom, m5.left, m5.top)
    else:
        left_x = max(plate.right + TM1_S, cap["mim"].right + MIM_TM1_S)
        pad = kdb.Box(left_x, m5.bottom, left_x + PORT_PAD_W, m5.top)
        grow = kdb.Box(m5.right, m5.bottom, pad.right, m5.top)
    route.box(cell, layout, METAL5, grow.left, grow.bottom, grow.right, grow.top)
    for spec in (kit.TOPMETAL1, kit.TOPMETAL2):
        route.box(cell, layout, spec, pad.left, pad.bottom, pad.right, pad.top)
    inner = pad.enlarged(-(TV1_TM1_ENC - TV1_M5_ENC), -(TV1_TM1_ENC - TV1_M5_ENC))
    _vias(cell, layout, TOPVIA1, inner, TV1_W, TV1_S, TV1_M5_ENC)
    _vias(cell, layout, TOPVIA2, pad, TV2_W, TV2_S, TV2_ENC)
    route.label(cell, layout, "TM2", net, pad)
    return pad


def _plate_stack(cell, layout, cap, x0, bus, bottom, width):
    """From the top plate down to the switch's bus, returning the stack's box.

    The stack, Metal2 to TopMetal1 with full via arrays, stands beside the cap,
    at least as tall as it and `width` wide: its vias are most of the switch
    node's wiring resistance, which a shorter stack raised faster than its
    capacitance fell.
    TopMetal1 bridges it to the plate; its Metal4 runs on down to y = bottom,
    the strip to the bias rppd.
    """
    m5, plate = cap["m5"], cap["plate"]
    y0 = route.snap(bus.center().y - STACK_H // 2)
    stack = kdb.Box(x0, min(m5.bottom, y0), x0 + width, max(m5.top, y0 + STACK_H))
    _stack(cell, layout, stack, 2, 5)
    route.box(cell, layout, kit.TOPMETAL1, stack.left, stack.bottom, stack.right, stack.top)
    _vias(cell, layout, TOPVIA1, stack.enlarged(-(TV1_TM1_ENC - TV1_M5_ENC), -(TV1_TM1_ENC - TV1_M5_ENC)),
          TV1_W, TV1_S, TV1_M5_ENC)
    route.box(cell, layout, kit.TOPMETAL1, min(plate.center().x, stack.left), plate.bottom,
              max(plate.center().x, stack.right), plate.top)
    route.box(cell, layout, kit.METAL2, min(bus.left, stack.left), bus.bottom, max(bus.right, stack.right), bus.top)
    cx = stack.center().x
    route.box(cell, layout, METAL4, cx - STRIP_W // 2, bottom, cx + STRIP_W // 2, stack.bottom)
    return stack


def _inverter(cell, layout, nmos, pmos, x_centre, top, ring_width, cont_rows):
    """The VMID inverter: nmos in a p+ ring, pmos in an n ring to its right, ring tops at `top`.

    Both devices share their Activ top, and both gates are contacted above it.
    Returns the rings' outer boxes (by ring kind), the gate straps, the drains'
    and the pmos source's Metal2 pads.
    """
    sizes = {"n": nmos, "p": pmos}
    devs = {"n": pcells.nmos(layout, *nmos, 1), "p": pcells.pmos(layout, *pmos, 1)}

    # lay out in a frame whose y = 0 is the Activ top, then move the block into place
    frame = {}
    x = 0
    for kind in ("n", "p"):
        bbox = devs[kind].bbox().moved(0, -sizes[kind][0])
        content = kdb.Box(bbox.left, bbox.bottom, bbox.right, max(bbox.top, PAD_IN + PAD))
        inner = ring.opening(content, RING_MARGIN)
        shift = x + ring_width - inner.left
        frame[kind] = (shift, inner.moved(shift, 0))
        x = frame[kind][1].right + ring_width + RING_S
    left = frame["n"][1].left - ring_width
    right = frame["p"][1].right + ring_width
    dx = route.snap(x_centre - (right - left) // 2) - left
    dy = top - ring_width - max(inner.top for _, inner in frame.values())

    out = {"gates": [], "drains": [], "rings": {}}
    for kind in ("n", "p"):
        shift, inner = frame[kind]
        inner = inner.moved(dx, dy)
        w = sizes[kind][0]
        dev = devs[kind]
        origin = kdb.Trans(shift + dx, dy - w)
        cell.insert(kdb.CellInstArray(dev.cell_index(), origin))
        gate = [origin * b for b in pcells.boxes(layout, dev, kit.GATPOLY) if b.height() > w][0]
        stripes = [origin * b for b in _stripes(layout, dev)]
        if len(stripes) != 2:
            raise RuntimeError(f"{kind}mos PCell drew {len(stripes)} stripes, expected 2")
        cx = route.gate_pad(cell, layout, gate, dy, up=True)[0]
        out["gates"].append(route.box(cell, layout, kit.METAL1, cx - 250, dy + STRAP_IN, cx + 250,
                                      dy + STRAP_IN + STRAP_H))

        # nmos: source left on its ring, drain right; pmos: drain left, source right on VMID
        if kind == "n":
            source, drain = stripes
            h = max(kit.M1_W, min(600, source.height()))
            ymid = source.center().y
            route.box(cell, layout, kit.METAL1, inner.left - 10, ymid - h // 2, source.right, ymid + h // 2)
        else:
            drain, source = stripes
            out["vmid"] = _bottom_via(cell, layout, source)
        out["drains"].append(_bottom_via(cell, layout, drain))
        well = "p" if kind == "n" else "n"
        out["rings"][well] = ring.draw_into(cell, layout, well, inner.width(), inner.height(), ring_width,
                                            cont_rows, origin=(inner.left, inner.bottom))
    return out


def _bottom_via(cell, layout, stripe):
    """Via1 and a Metal2 pad at the bottom end of a device stripe."""
    cx = stripe.center().x
    half = kit.VIA_W // 2 + kit.VIA_ENC
    pad = route.box(cell, layout, kit.METAL1, cx - half, stripe.bottom, cx + half,
                    stripe.bottom + kit.VIA_W + 2 * kit.VIA_ENDCAP)
    route.via_array(cell, layout, 1, pad, enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENDCAP)
    return route.box(cell, layout, kit.METAL2, pad.left, pad.bottom, pad.right, pad.top)


def _rppd(cell, layout, w, l, x_end, y_top, towards_left):
    """A straight rppd along x: its end contact centred at x_end, the body running to the left
    or right of it, the whole within y <= y_top.  Returns the two ends' Metal1 boxes (near, far)."""
    res = pcells.cell(layout, "rppd", model="rppd", w=pcells.um(w), l=pcells.um(l), b=0)
    rot = kdb.Trans.R90 if towards_left else kdb.Trans.R270
    ends = sorted((rot * b for b in pcells.boxes(layout, res, kit.METAL1)), key=lambda b: b.left)
    if len(ends) != 2:
        raise RuntimeError(f"rppd PCell drew {len(ends)} Metal1 ends, expected 2")
    near = ends[1] if towards_left else ends[0]
    bbox = rot * res.bbox()
    dx = x_end - near.center().x
    dy = y_top - bbox.top
    cell.insert(kdb.CellInstArray(res.cell_index(), kdb.Trans(dx, dy) * rot))
    near, far = (e.moved(dx, dy) for e in (near, ends[0] if towards_left else ends[1]))
    return near, far, bbox.moved(dx, dy)


def _end_stack(cell, layout, end, top_metal, outward):
    """Metal1 to `top_metal` over a resistor end, widened `outward` (-1 left, +1 right)."""
    width = 700
    if outward < 0:
        area = kdb.Box(end.right - width, end.bottom, end.right, end.top)
    else:
        area = kdb.Box(end.left, end.bottom, end.left + width, end.top)
    _stack(cell, layout, area, 1, top_metal)
    return area


def draw(layout, *, cap_w_um, cap_l_um, sw_w_um, sw_l_um, sw_nf, r_w_um, r_l_um,
         inv_nmos_w_um, inv_nmos_l_um, inv_pmos_w_um, inv_pmos_l_um,
         ring_width_um=0.5, ring_cont_rows=1, units=1, name=None):
    """Draw a bank cell of `units` units (1, 2 or 4); returns its cell.

    The sizes are the unit's, which weighted() scales:
    cap_w_um, cap_l_um   each cap_cmim (both equal)
    sw_w_um, sw_l_um     the switch's total width and length, in sw_nf fingers
    r_w_um, r_l_um       each straight rppd from a switch node to the inverter
    inv_*                the VMID inverter's devices (one finger each)
    """
    p = check(cap_w_um, cap_l_um, sw_w_um, sw_l_um, sw_nf, r_w_um, r_l_um, inv_nmos_w_um, inv_nmos_l_um,
              inv_pmos_w_um, inv_pmos_l_um, ring_width_um, ring_cont_rows, units)
    stack_w = STACK_W * cap_factors(p["units"])[0]
    cell = layout.create_cell(name or "capcell")
    rw, rows = p["ring_width"], p["ring_cont_rows"]

    # switch and its p+ ring
    # a bus fed from one end: as tall as the cell has units, so its resistance
    # does not grow with the row's length against the switch's R_on / units
    sw = _switch(cell, layout, p["sw_finger"], p["sw_l"], p["sw_nf"], BUS_H * p["units"])
    inner = ring.opening(sw["contents"], RING_MARGIN)
    sw_ring = ring.draw_into(cell, layout, "p", inner.width(), inner.height(), rw, rows,
                             origin=(inner.left, inner.bottom), net="VSS")
    x_centre = route.snap(sw_ring.center().x)
    y_centre = route.snap(p["sw_finger"] // 2)

    # caps beside the plate stacks, ports beyond the caps
    sp_x0 = sw_ring.left - STACK_S - stack_w
    sn_x0 = sw_ring.right + STACK_S
    cap_p = _cap(cell, layout, p["cap_w"], p["cap_l"], sp_x0 - M5_S, y_centre, left=False)
    cap_n = _cap(cell, layout, p["cap_w"], p["cap_l"], sn_x0 + stack_w + M5_S, y_centre, left=True)
    _port_pad(cell, layout, cap_p, "P", left=True)
    _port_pad(cell, layout, cap_n, "N", left=False)

    # inverter below the switch ring
    inv = _inverter(cell, layout, p["inv_nmos"], p["inv_pmos"], x_centre, sw_ring.bottom - ROW_GAP, rw, rows)
    n_ring, p_ring = inv["rings"]["n"], inv["rings"]["p"]
    inv_bottom = min(n_ring.bottom, p_ring.bottom) - kit.NW_ENC_NTAP

    # X rail, then the rppd row: R1 from SP to the left, R2 from SN to the right
    rail_top = inv_bottom - ROW_GAP
    rail_bottom = rail_top - RAIL_H
    r_top = rail_bottom - ROW_GAP
    sp_cx = sp_x0 + stack_w // 2
    sn_cx = sn_x0 + stack_w // 2
    r1_near, r1_far, _ = _rppd(cell, layout, p["r_w"], p["r_l"], sp_cx, r_top, towards_left=True)
    r2_near, r2_far, _ = _rppd(cell, layout, p["r_w"], p["r_l"], sn_cx, r_top, towards_left=False)
    sp_end = _end_stack(cell, layout, r1_near, 4, +1)
    sn_end = _end_stack(cell, layout, r2_near, 4, -1)
    x1_end = _end_stack(cell, layout, r1_far, 3, -1)
    x2_end = _end_stack(cell, layout, r2_far, 3, +1)

    # plate stacks with their Metal4 strips down to the rppd ends
    _plate_stack(cell, layout, cap_p, sp_x0, sw["buses"]["SP"], sp_end.bottom, stack_w)
    _plate_stack(cell, layout, cap_n, sn_x0, sw["buses"]["SN"], sn_end.bottom, stack_w)

    # X: Metal3 rail over both far ends and the inverter's drains
    m2, m3 = kit.METAL2, kit.METAL3
    rail = route.box(cell, layout, m3, x1_end.left, rail_bottom, x2_end.right, rail_top)
    for end in (x1_end, x2_end):
        route.box(cell, layout, m3, end.left, end.bottom, end.right, rail.top)
    d_n, d_p = inv["drains"]
    bar_top = min(d_n.bottom, d_p.bottom)
    bar = route.box(cell, layout, m2, d_n.left, bar_top - LEG_W, d_p.right, bar_top)
    for d in (d_n, d_p):
        route.box(cell, layout, m2, d.left, bar.bottom, d.right, d.top)
    leg_x = route.snap(bar.center().x)
    leg = kdb.Box(leg_x - LEG_W // 2, bar.bottom, leg_x + LEG_W // 2, bar.top)
    route.box(cell, layout, m3, leg.left, rail.bottom, leg.right, leg.top)
    route.via_array(cell, layout, 2, leg)

    # B: the switch's gate tab down to a Metal2 bar over both inverter gates
    g_n, g_p = inv["gates"]
    for g in (g_n, g_p):
        route.via_array(cell, layout, 1, g, enc_x=kit.VIA_ENDCAP, enc_y=kit.VIA_ENC)
    b_pad = sw["b_pad"]
    b_bar = route.box(cell, layout, m2, min(g_n.left, b_pad.left), g_n.bottom, max(g_p.right, b_pad.right),
                      g_n.top)
    b_wire = route.box(cell, layout, m3, b_pad.left, b_bar.bottom, b_pad.right, b_pad.top)
    route.via_array(cell, layout, 2, kdb.Box(b_wire.left, b_bar.bottom, b_wire.right, b_bar.top),
                    enc_x=kit.VIA_ENC, enc_y=kit.VIA_ENC)
    route.label(cell, layout, 3, "B", kdb.Box(b_wire.left, sw_ring.bottom - ROW_GAP, b_wire.right, sw_ring.bottom))

    # VMID: from the pmos source out through the n ring on Metal2
    vmid = inv["vmid"]
    vmid_pad = route.box(cell, layout, m2, vmid.left, vmid.bottom, n_ring.right + 1500, vmid.top)
    route.label(cell, layout, 2, "VMID", kdb.Box(n_ring.right + 500, vmid_pad.bottom, vmid_pad.right, vmid_pad.top))

    # VDD on the n ring; the inverter's p+ ring joined to the switch ring (VSS)
    route.label(cell, layout, 1, "VDD", kdb.Box(n_ring.left, n_ring.bottom, n_ring.right, n_ring.bottom + rw))
    # the join runs up from the p+ ring and, where the rings do not overlap, across the gap
    x0 = p_ring.left + rw
    x1 = min(x0 + JOIN_W, p_ring.right - rw)
    xs0 = min(max(x0, sw_ring.left + rw), sw_ring.right - rw - (x1 - x0))
    y_mid = (p_ring.top + sw_ring.bottom) // 2
    route.box(cell, layout, kit.METAL1, x0, p_ring.top - rw, x1, y_mid + JOIN_W // 4)
    route.box(cell, layout, kit.METAL1, min(x0, xs0), y_mid - JOIN_W // 4, max(x1, xs0 + x1 - x0),
              y_mid + JOIN_W // 4)
    route.box(cell, layout, kit.METAL1, xs0, y_mid - JOIN_W // 4, xs0 + x1 - x0, sw_ring.bottom + rw)
    return cell
