"""Draws dco_core: the cross-coupled pairs, the tail, the centring and tracking capacitors and
the 64 tracking units, into build/dco_core.gds. Device sizes follow spice/dco_core.spice."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "dco_core.gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# pitch of the tracking columns, set by the couple capacitors' 1.34 um spacing to unrelated metal3
PITCH = 2.6
AXIS_GAP = 1.0
COLUMNS = 32

# diffusion beside a gate: licon, and its space to poly and to the diffusion edge
SD = 0.29
CONTACT = 0.17

# rows of the bank, from the couple capacitors' top at y = 0 down to the code pins
TAP_BUS = (-0.9, 0.6)
VSS_SHEET = (-4.88, -3.6)
VSS_HIGH = (-7.5, -7.0)
VSS_LOW = (-113.05, -112.65)
DRIVER_N = -113.92
SWITCH_GATE = -5.725
NWELL = (-116.9, -114.6)
VDD_LOW = (-116.7, -116.2)
BOTTOM = -117.4

# the straps at both ends and the core above the bank
VSS_STRAP = (87.3, 89.3)
VDD_STRAP = (89.8, 91.8)
EDGE = 92.3
CAP_Y = 3.0
CENTRE = 20.35
SERIES = 11.0
SERIES_GAP = 14.1
TAIL_Y = 28.6
NMOS_Y = 40.6
PMOS_Y = 52.0
PAIR_GAP = 4.0
TOP = 62.6


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), *LAYER[layer]))


def label(cell, layer, text, x, y):
    lay, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=lay, texttype=kind))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fills a box with square cuts, centred, as many as fit."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            x = _grid(left + i * pitch)
            y = _grid(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def _grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def via1(cell, x, y, vertical=True):
    """One via between metal1 and metal2, with the longer enclosure along the wire."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    long, short = 0.16, 0.13
    dx, dy = (short, long) if vertical else (long, short)
    rect(cell, "met1", x - dx, y - dy, x + dx, y + dy)
    rect(cell, "met2", x - dx, y - dy, x + dx, y + dy)


def stack(cell, x0, y0, x1, y1, bottom="met1", top="met4"):
    """Vias from one metal to another, as many as fit in a box, with each metal over the box."""
    order = ["met1", "met2", "met3", "met4"]
    cut = {"met1": ("via", 0.15, 0.17), "met2": ("via2", 0.2, 0.2), "met3": ("via3", 0.2, 0.2)}
    for lower, upper in zip(order[order.index(bottom):order.index(top)], order[order.index(bottom) + 1:order.index(top) + 1]):
        layer, size, space = cut[lower]
        rect(cell, lower, x0, y0, x1, y1)
        rect(cell, upper, x0, y0, x1, y1)
        cuts(cell, layer, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, size, space)


def mos(cell, x, y, w, l, fingers, kind, gate="top"):
    """A row of gate fingers sharing diffusion, whose strips alternate source and drain from the
    left. Every strip gets licon, li, mcon and a metal1 strip over the diffusion, and a poly bar
    with contacts, li and metal1 above or below the diffusion ties the gates. Returns the strip
    centres and the gate bar's metal1 box."""
    width = fingers * l + (fingers + 1) * SD
    rect(cell, "diff", x, y, x + width, y + w)
    implant = {"n": "nsdm", "nlvt": "nsdm", "p": "psdm", "plvt": "psdm"}[kind]
    rect(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)

    # contacts along each strip
    count = int((w - 0.12 - CONTACT) / 0.34 + 1e-9) + 1
    span = count * 0.34 - 0.17
    first = y + (w - span) / 2
    mcount = int((span - CONTACT) / 0.36 + 1e-9) + 1
    mspan = mcount * 0.36 - 0.19
    mfirst = y + (w - mspan) / 2
    metal = max(mspan + 0.12, 0.38)
    centres = []
    for strip in range(fingers + 1):
        cx = x + SD / 2 + strip * (l + SD)
        centres.append(round(cx, 3))
        for k in range(count):
            rect(cell, "licon", cx - 0.085, first + k * 0.34, cx + 0.085, first + k * 0.34 + 0.17)
        rect(cell, "li", cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
        for k in range(mcount):
            rect(cell, "mcon", cx - 0.085, mfirst + k * 0.36, cx + 0.085, mfirst + k * 0.36 + 0.17)
        rect(cell, "met1", cx - 0.115, y + w / 2 - metal / 2, cx + 0.115, y + w / 2 + metal / 2)

    # gates and their bar
    sign = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    # a poly contact keeps 0.235 um from p diffusion, 0.19 um from n
    edge += sign * (0.045 if kind.startswith("p") else 0.0)
    bar = (edge + sign * 0.11, edge + sign * 0.44)
    for finger in range(fingers):
        gx = x + SD + finger * (l + SD)
        rect(cell, "poly", gx, y - 0.13 if gate == "top" else bar[1], gx + l, bar[1] if gate == "top" else y + w + 0.13)
    left, right = x + SD, x + width - SD
    if right - left < 0.33:
        left, right = (left + right) / 2 - 0.165, (left + right) / 2 + 0.165
    rect(cell, "poly", left, bar[0], right, bar[1])
    contact = (edge + sign * 0.19, edge + sign * 0.36)
    gates = int((right - left - 0.16 - CONTACT) / 0.34 + 1e-9) + 1
    gstart = (left + right) / 2 - (gates * 0.34 - 0.17) / 2
    mgates = int((right - left - 0.16 - CONTACT) / 0.36 + 1e-9) + 1
    mstart = (left + right) / 2 - (mgates * 0.36 - 0.19) / 2
    for k in range(gates):
        rect(cell, "licon", gstart + k * 0.34, contact[0], gstart + k * 0.34 + 0.17, contact[1])
    for k in range(mgates):
        rect(cell, "mcon", mstart + k * 0.36, contact[0], mstart + k * 0.36 + 0.17, contact[1])
    rect(cell, "npc", gstart - 0.1, contact[0] - 0.1 * sign, gstart + gates * 0.34 - 0.17 + 0.1, contact[1] + 0.1 * sign)
    rect(cell, "li", left, contact[0], right, contact[1])
    bar_metal = (left, contact[0] - 0.03 * sign, right, contact[1] + 0.03 * sign)
    rect(cell, "met1", *bar_metal)
    return centres, bar_metal


def mim(cell, x, y, w, l, bottom_grow=(0.14, 0.14, 0.14, 0.14)):
    """A MIM capacitor with its lower plate on metal3 and a field of via3 cuts to metal4 on top.
    bottom_grow gives the metal3 beyond the capacitor: left, bottom, right, top."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - bottom_grow[0], y - bottom_grow[1], x + w + bottom_grow[2], y + l + bottom_grow[3])
    if w < 2:
        cx, cy = x + w / 2, y + l / 2
        rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    else:
        cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.6)
    rect(cell, "met4", x, y, x + w, y + l)


def resistor(cell, x, top, length):
    """A 0.35 um high-resistance poly resistor running down from top, with a 2 um contact head at
    each end. Returns the metal1 boxes of the upper and the lower head."""
    head = 2.08
    bottom = top - length - 2 * head
    rect(cell, "poly", x, bottom, x + 0.35, top)
    rect(cell, "polyres", x, bottom + head, x + 0.35, top - head)
    rect(cell, "rpm", x - 0.46, bottom - 0.2, x + 0.81, top + 0.2)
    # the implant runs on into the tap rows' at both ends, so that no narrow gap is left
    rect(cell, "psdm", x - 0.11, bottom - 0.6, x + 0.46, top + 0.6)
    rect(cell, "npc", x - 0.095, bottom - 0.095, x + 0.445, top + 0.095)
    heads = []
    for lo in (top - head, bottom + 0.08):
        hi = lo + 2.0
        rect(cell, "licon", x + 0.08, lo, x + 0.27, hi)
        rect(cell, "li", x, lo - 0.08, x + 0.35, hi + 0.08)
        for k in range(6):
            rect(cell, "mcon", x + 0.09, lo + 0.01 + k * 0.36, x + 0.26, lo + 0.18 + k * 0.36)
        box = (x + 0.045, lo - 0.055, x + 0.305, hi + 0.05)
        rect(cell, "met1", *box)
        heads.append(box)
    return heads


def tracking_unit():
    """One tracking column: the couple and leg capacitors, the switch, the bias resistor and its
    driver. Local x runs away from the cell's axis and y = 0 is the couple capacitor's top."""
    cell = gdstk.Cell("dco_core_unit")

    # couple capacitor, lower plate is the unit's bottom node
    mim(cell, 0.6, -1.0, 1.0, 1.0, bottom_grow=(0.14, 1.2, 0.14, 0.14))
    rect(cell, "via2", 0.6, -1.9, 0.8, -1.7)
    rect(cell, "met2", 0.515, -1.94, 0.885, -1.66)
    rect(cell, "via3", 1.3, -1.9, 1.5, -1.7)
    rect(cell, "met4", 1.235, -1.965, 1.565, -1.635)

    # leg capacitor on the shared vss sheet, its top plate back to the bottom node
    rect(cell, "capm", 0.6, -4.74, 1.6, -3.74)
    rect(cell, "via3", 1.0, -4.34, 1.2, -4.14)
    rect(cell, "met4", 0.935, -4.405, 1.565, -4.075)
    rect(cell, "met4", 1.235, -4.405, 1.565, -1.635)

    # bottom node down to the switch drain and the resistor
    rect(cell, "met2", 0.515, -8.8, 0.885, -1.66)

    # switch, drain on the left strip, source to the vss rail
    centres, bar = mos(cell, 0.3, -6.42, 0.42, 0.15, 1, "n", gate="top")
    drain, source = centres
    rect(cell, "met1", drain - 0.115, -6.86, drain + 0.115, -6.02)
    via1(cell, drain, -6.685)
    rect(cell, "met2", drain - 0.13, -6.9, 0.885, -6.5)
    rect(cell, "met1", source - 0.115, -7.2, source + 0.115, -6.02)
    rect(cell, "met1", bar[0], bar[1], 2.41, bar[3])

    # bias resistor: upper head to the bottom node, lower head to the driver
    resistor(cell, 1.6, -8.0, 100.0)
    via1(cell, 1.775, -8.6)
    rect(cell, "met2", 0.515, -8.76, 1.905, -8.44)

    # driver inverter, nmos above the nwell and pmos in it, poly shared
    n_bottom, p_top = DRIVER_N, DRIVER_N - 1.28
    n_mid, p_mid = n_bottom + 0.21, p_top - 0.21
    rect(cell, "diff", 0.61, n_bottom, 1.34, n_bottom + 0.42)
    rect(cell, "nsdm", 0.485, n_bottom - 0.125, 1.465, n_bottom + 0.545)
    rect(cell, "diff", 0.61, p_top - 0.42, 1.34, p_top)
    rect(cell, "psdm", 0.485, p_top - 0.545, 1.465, p_top + 0.125)
    rect(cell, "poly", 0.9, p_top - 0.55, 1.05, n_bottom + 0.55)
    gate_y = (n_bottom + p_top) / 2
    rect(cell, "poly", 0.57, gate_y - 0.165, 1.05, gate_y + 0.165)
    rect(cell, "licon", 0.65, gate_y - 0.085, 0.82, gate_y + 0.085)
    rect(cell, "npc", 0.55, gate_y - 0.185, 0.92, gate_y + 0.185)
    rect(cell, "li", 0.57, gate_y - 0.085, 0.9, gate_y + 0.085)
    rect(cell, "mcon", 0.65, gate_y - 0.085, 0.82, gate_y + 0.085)
    rect(cell, "met1", 0.59, gate_y - 0.115, 2.41, gate_y + 0.115)
    for diff_y in (n_mid, p_mid):
        for cx in (0.755, 1.195):
            rect(cell, "licon", cx - 0.085, diff_y - 0.085, cx + 0.085, diff_y + 0.085)
    # sources to the rails on li, drains joined on li
    rect(cell, "li", 0.67, n_mid - 0.165, 0.84, VSS_LOW[1] - 0.05)
    rect(cell, "mcon", 0.67, VSS_LOW[0] + 0.115, 0.84, VSS_LOW[0] + 0.285)
    rect(cell, "li", 0.67, VDD_LOW[0] + 0.05, 0.84, p_mid + 0.165)
    rect(cell, "mcon", 0.67, VDD_LOW[0] + 0.115, 0.84, VDD_LOW[0] + 0.285)
    rect(cell, "li", 1.11, p_mid - 0.165, 1.28, n_mid + 0.165)
    rect(cell, "mcon", 1.11, n_mid - 0.085, 1.28, n_mid + 0.085)
    via1(cell, 1.195, n_mid)
    rect(cell, "met2", 1.065, n_mid - 0.16, 1.325, -111.44)
    rect(cell, "met2", 1.065, -111.76, 1.905, -111.44)
    via1(cell, 1.775, -111.6)

    # the row's rails, taps, well, vss sheet and tap bus, abutting the next column's
    rows(cell, 0.0, PITCH, contacts=True)
    rect(cell, "met4", 0.0, TAP_BUS[0], PITCH, TAP_BUS[1])
    return cell


def rows(cell, x0, x1, contacts):
    rect(cell, "met3", x0, VSS_SHEET[0], x1, VSS_SHEET[1])
    for low, high in (VSS_HIGH, VSS_LOW):
        rect(cell, "met1", x0, low, x1, high)
        tap_row(cell, x0, x1, low + 0.1, high - 0.1, "p", contacts)
    rect(cell, "met1", x0, VDD_LOW[0], x1, VDD_LOW[1])
    tap_row(cell, x0, x1, VDD_LOW[0] + 0.1, VDD_LOW[1] - 0.1, "n", contacts)
    rect(cell, "nwell", x0, NWELL[0], x1, NWELL[1])


def bank(top, unit):
    """The 64 units, even ones on the left of the axis (tap_p) and odd ones on the right (tap_n),
    mirrored, with the rails, taps, vss sheet and tap buses that run along the row."""
    for side in (-1, 1):
        for column in range(COLUMNS):
            index = 2 * column + (0 if side < 0 else 1)
            x = side * (AXIS_GAP + column * PITCH)
            top.add(gdstk.Reference(unit, (x, 0), rotation=math.pi if side < 0 else 0, x_reflection=side < 0))
            # code line from the pin up to the driver gate and the switch gate
            line = (x + side * 2.13, x + side * 2.43)
            rect(top, "met2", line[0], BOTTOM, line[1], -5.2)
            via1(top, x + side * 2.28, DRIVER_N - 0.64)
            via1(top, x + side * 2.28, SWITCH_GATE)
            label(top, "met2", f"trk{index}", x + side * 2.28, BOTTOM + 0.2)

    # rows across the axis
    rows(top, -AXIS_GAP, AXIS_GAP, contacts=False)


def tap_row(cell, x0, x1, y0, y1, kind, contacts):
    """A substrate or well tap strip under a rail, contacted at 0.3 and 1.5 um from its start."""
    rect(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cy = (y0 + y1) / 2
    if not contacts:
        return
    rect(cell, "li", x0 + 0.2, cy - 0.085, x1 - 0.2, cy + 0.085)
    for cx in (x0 + 0.3, x0 + 1.5):
        rect(cell, "licon", cx, cy - 0.085, cx + 0.17, cy + 0.085)
        rect(cell, "mcon", cx, cy - 0.085, cx + 0.17, cy + 0.085)


def tap_bias_column():
    """The tap's bias resistor, upper head up to the tap bus, lower head to the vss rail."""
    cell = gdstk.Cell("dco_core_tap_bias")
    _, lower = resistor(cell, 1.6, -8.0, 100.0)
    via1(cell, 1.775, -8.6)
    rect(cell, "met2", 1.645, -8.76, 1.905, 2.2)
    stack(cell, 1.275, 2.0, 2.275, 3.0, bottom="met2", top="met4")
    rect(cell, "met4", 1.275, TAP_BUS[1] - 0.1, 2.275, 2.0)
    rect(cell, "met1", lower[0], VSS_LOW[1] - 0.05, lower[2], lower[1] + 0.1)
    rows(cell, 0.0, PITCH, contacts=True)
    rect(cell, "met4", 0.0, TAP_BUS[0], PITCH, TAP_BUS[1])
    return cell


def edges(top):
    """Both ends of the bank: the rows' ends and the vss and vdd straps."""
    inner = AXIS_GAP + (COLUMNS + 1) * PITCH
    for side in (-1, 1):
        def box(layer, a, y0, b, y1):
            rect(top, layer, side * a, y0, side * b, y1)
        box("met3", inner, VSS_SHEET[0], VSS_STRAP[1], VSS_SHEET[1])
        for low, high in (VSS_HIGH, VSS_LOW):
            box("met1", inner, low, VSS_STRAP[1], high)
            box("tap", inner, low + 0.1, inner + 0.4, high - 0.1)
            box("psdm", inner, low - 0.025, inner + 0.525, high + 0.025)
            a, b = sorted((side * (VSS_STRAP[0] + 0.1), side * (VSS_STRAP[1] - 0.1)))
            stack(top, a, low, b, high, bottom="met1", top="met3")
        box("met1", inner, VDD_LOW[0], VDD_STRAP[1], VDD_LOW[1])
        box("tap", inner, VDD_LOW[0] + 0.1, inner + 0.4, VDD_LOW[1] - 0.1)
        box("nsdm", inner, VDD_LOW[0] - 0.025, inner + 0.525, VDD_LOW[1] + 0.025)
        box("nwell", inner, NWELL[0], inner + 0.8, NWELL[1])
        a, b = sorted((side * (VDD_STRAP[0] + 0.1), side * (VDD_STRAP[1] - 0.1)))
        stack(top, a, VDD_LOW[0], b, VDD_LOW[1], bottom="met1", top="met3")
        box("met3", VSS_STRAP[0], BOTTOM, VSS_STRAP[1], TOP)
        box("met3", VDD_STRAP[0], BOTTOM, VDD_STRAP[1], TOP)
    label(top, "met3", "vss", -(VSS_STRAP[0] + VSS_STRAP[1]) / 2, BOTTOM + 1.0)
    label(top, "met3", "vdd", -(VDD_STRAP[0] + VDD_STRAP[1]) / 2, BOTTOM + 1.0)


def capacitors(top):
    """The centring capacitor on the axis, outp on its top plate, and the series capacitors of
    the tracking divider on either side, their lower plates down to the tap buses."""
    half = CENTRE / 2
    mim(top, -half, CAP_Y, CENTRE, CENTRE)
    rect(top, "met3", 0.8, CAP_Y + CENTRE, 2.6, CAP_Y + CENTRE + 1.9)
    cuts(top, "via3", 0.9, CAP_Y + CENTRE + 1.0, 2.5, CAP_Y + CENTRE + 1.8, 0.2, 0.2)
    for side in (-1, 1):
        inner, outer = side * SERIES_GAP, side * (SERIES_GAP + SERIES)
        x0 = min(inner, outer)
        mim(top, x0, CAP_Y, SERIES, SERIES, bottom_grow=(0.14, CAP_Y - 1.5, 0.14, 0.14))
        cuts(top, "via3", x0 + 0.1, 1.6, x0 + SERIES - 0.1, 2.3, 0.2, 0.2)
        rect(top, "met4", x0, TAP_BUS[1] - 0.1, x0 + SERIES, 2.4)
    # outp joins the left series capacitor, outn comes round to the right one
    rect(top, "met4", -SERIES_GAP, CAP_Y, -half, CAP_Y + SERIES)
    rect(top, "met4", SERIES_GAP, CAP_Y + SERIES - 0.5, SERIES_GAP + 1.5, CAP_Y + CENTRE + 1.8)
    rect(top, "met4", 0.8, CAP_Y + CENTRE + 0.8, SERIES_GAP + 1.5, CAP_Y + CENTRE + 1.8)


def pairs(top):
    """The tail on the axis, then the nmos and pmos pairs mirrored about it, each side's drains
    on a metal2 bus to its tank trunk and its gates crossing to the other trunk."""
    tail_x = -(40 * 0.5 + 41 * SD) / 2
    strips, bar = mos(top, tail_x, TAIL_Y, 10.0, 0.5, 40, "n", gate="bottom")
    for k, cx in enumerate(strips):
        if k % 2:
            rect(top, "met1", cx - 0.115, TAIL_Y + 9.0, cx + 0.115, TAIL_Y + 11.2)
        else:
            for y in (TAIL_Y + 0.8, TAIL_Y + 1.5, TAIL_Y + 2.2):
                via1(top, cx, y)
    rect(top, "met1", strips[0] - 0.115, TAIL_Y + 10.4, strips[-1] + 0.115, TAIL_Y + 11.2)
    for side in (-1, 1):
        a, b = sorted((side * (VSS_STRAP[0] + 0.1), side * (VSS_STRAP[1] - 0.1)))
        rect(top, "met2", 0, TAIL_Y + 0.5, side * VSS_STRAP[1], TAIL_Y + 2.5)
        stack(top, a, TAIL_Y + 0.5, b, TAIL_Y + 2.5, bottom="met2", top="met3")
        # substrate taps beside the tail
        x0 = side * (-tail_x + 0.65)
        x1 = side * (-tail_x + 1.25)
        xa, xb = sorted((x0, x1))
        rect(top, "tap", xa, TAIL_Y - 1.2, xb, TAIL_Y + 10.0)
        rect(top, "psdm", xa - 0.125, TAIL_Y - 1.325, xb + 0.125, TAIL_Y + 10.125)
        cx = (xa + xb) / 2
        for k in range(27):
            rect(top, "licon", cx - 0.085, TAIL_Y + 0.3 + k * 0.34, cx + 0.085, TAIL_Y + 0.47 + k * 0.34)
        rect(top, "li", cx - 0.085, TAIL_Y + 0.22, cx + 0.085, TAIL_Y + 9.7)
        for k in range(6):
            rect(top, "mcon", cx - 0.085, TAIL_Y + 0.4 + k * 0.36, cx + 0.085, TAIL_Y + 0.57 + k * 0.36)
        rect(top, "met1", cx - 0.115, TAIL_Y + 0.3, cx + 0.115, TAIL_Y + 2.7)
        via1(top, cx, TAIL_Y + 1.5)
    # tap strip under the tail's gate bar, so that its middle fingers are near a tap
    rect(top, "tap", tail_x - 1.25, TAIL_Y - 1.2, -tail_x + 1.25, TAIL_Y - 0.9)
    rect(top, "psdm", tail_x - 1.375, TAIL_Y - 1.325, -tail_x + 1.375, TAIL_Y - 0.775)
    rect(top, "li", tail_x - 1.05, TAIL_Y - 1.135, -tail_x + 1.05, TAIL_Y - 0.965)
    for k in range(30):
        cx = tail_x + 0.5 + k * 1.06
        rect(top, "licon", cx, TAIL_Y - 1.135, cx + 0.17, TAIL_Y - 0.965)

    # tail gate out to the left edge
    via1(top, bar[0] + 0.3, (bar[1] + bar[3]) / 2, vertical=False)
    rect(top, "met2", -EDGE, TAIL_Y - 0.6, bar[0] + 0.43, TAIL_Y - 0.05)
    label(top, "met2", "tail_gate", -EDGE + 0.3, TAIL_Y - 0.3)

    # pairs: nmos with gates on top, pmos with gates below, left side drives outp
    for kind, y, w, l, fingers, gate, bus in (
            ("nlvt", NMOS_Y, 8.0, 0.15, 8, "top", (NMOS_Y + 5.0, NMOS_Y + 7.0)),
            ("plvt", PMOS_Y, 8.0, 0.35, 18, "bottom", (PMOS_Y + 1.0, PMOS_Y + 3.0))):
        width = fingers * l + (fingers + 1) * SD
        bars = {}
        for side in (-1, 1):
            x = -PAIR_GAP - width if side < 0 else PAIR_GAP
            strips, bar = mos(top, x, y, w, l, fingers, kind, gate=gate)
            bars[side] = bar
            for k, cx in enumerate(strips):
                if k % 2:
                    for vy in (bus[0] + 0.4, bus[0] + 1.0, bus[0] + 1.6):
                        via1(top, cx, vy)
                elif kind == "nlvt":
                    rect(top, "met1", cx - 0.115, TAIL_Y + 10.4, cx + 0.115, y + 1.0)
                else:
                    rect(top, "met1", cx - 0.115, y + 7.0, cx + 0.115, PMOS_Y + 9.6)
            rect(top, "met2", side * 0.9, bus[0], side * (PAIR_GAP + width), bus[1])
            a, b = sorted((side * 0.9, side * 2.5))
            stack(top, a, bus[0], b, bus[1], bottom="met2", top="met4")
        # left gates (outn) cross on metal1 and drop onto the right bus, right gates (outp) on metal2
        left, right = bars[-1], bars[1]
        rect(top, "met1", left[2] - 0.1, left[1], 3.15, left[3])
        rect(top, "met1", 2.85, min(left[1], (bus[0] + bus[1]) / 2), 3.15, max(left[3], (bus[0] + bus[1]) / 2))
        via1(top, 3.0, (bus[0] + bus[1]) / 2)
        gy = (right[1] + right[3]) / 2
        via1(top, right[0] + 0.25, gy, vertical=False)
        rect(top, "met2", -3.15, gy - 0.175, right[0] + 0.38, gy + 0.175)
        rect(top, "met2", -3.15, min(gy, bus[0]), -2.85, max(gy, bus[1]))

    # pmos well, its taps and the vdd rail
    rect(top, "nwell", -16.6, PMOS_Y - 1.0, 16.6, PMOS_Y + 10.2)
    rect(top, "tap", -16.2, PMOS_Y + 8.9, 16.2, PMOS_Y + 9.3)
    rect(top, "nsdm", -16.325, PMOS_Y + 8.775, 16.325, PMOS_Y + 9.425)
    rect(top, "li", -16.1, PMOS_Y + 9.015, 16.1, PMOS_Y + 9.185)
    for k in range(40):
        cx = -15.9 + k * 0.8
        rect(top, "licon", cx, PMOS_Y + 9.015, cx + 0.17, PMOS_Y + 9.185)
        rect(top, "mcon", cx, PMOS_Y + 9.015, cx + 0.17, PMOS_Y + 9.185)
    rect(top, "met1", -16.6, PMOS_Y + 8.6, 16.6, PMOS_Y + 9.6)
    rect(top, "met2", -VDD_STRAP[1], PMOS_Y + 8.6, VDD_STRAP[1], PMOS_Y + 9.6)
    for k in range(20):
        via1(top, -15.2 + k * 1.6, PMOS_Y + 9.1, vertical=False)
    for side in (-1, 1):
        a, b = sorted((side * (VDD_STRAP[0] + 0.1), side * (VDD_STRAP[1] - 0.1)))
        stack(top, a, PMOS_Y + 8.6, b, PMOS_Y + 9.6, bottom="met2", top="met3")

    # tank trunks out through the top edge
    rect(top, "met4", -2.6, CAP_Y + CENTRE - 0.5, -0.8, TOP)
    rect(top, "met4", 0.8, CAP_Y + CENTRE + 0.8, 2.6, TOP)
    label(top, "met4", "outp", -1.7, TOP - 0.3)
    label(top, "met4", "outn", 1.7, TOP - 0.3)


def draw():
    lib = gdstk.Library("pucon", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("dco_core")
    unit = tracking_unit()
    tap_bias = tap_bias_column()
    lib.add(top, unit, tap_bias)
    bank(top, unit)
    for side in (-1, 1):
        x = side * (AXIS_GAP + COLUMNS * PITCH)
        top.add(gdstk.Reference(tap_bias, (x, 0), rotation=math.pi if side < 0 else 0, x_reflection=side < 0))
    edges(top)
    capacitors(top)
    pairs(top)
    return lib


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
