"""Sizes of the DCO blocks from the tank budget and the kit's devices."""

import math
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402
from pucon import spice  # noqa: E402

F0 = 2.56e9
L_COIL = 2e-9
Q_COIL = 10
SWING = 1.2  # peak differential, V

# centre drift from -40 to 125 C at ss, and the smallest acquisition half over 32 nominal
# unit steps, both from the dco bench
DRIFT = 42e6
HALF_SHARE = 0.89

# from the capacitance-only extraction of the drawn core: the tap's wiring to ground and to the
# plates (tap bus, series capacitor's lower plate, bias resistor riser), and each tracking unit's
# plate node wiring to ground, both single-ended
TAP_PARASITIC = 21e-15
PLATE_WIRING = 1.75e-15

# kit passives, nominal
MIM_AREA = 2e-15  # F/um2
MIM_GROW = 0.15  # um added to each side
POLY_SHEET = 325.0  # res_high_po body, ohm/sq
POLY_HEAD = 345.83  # ohm um, one head a resistor
POLY_END = 0.247  # um added to the body length


def mim(side):
    return MIM_AREA * (side + MIM_GROW) ** 2


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_AREA) - MIM_GROW


def poly_length(resistance, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return (resistance - POLY_HEAD / (effective + 0.1558)) * effective / POLY_SHEET - POLY_END


def off_node(switch_width, bias_length=100.0):
    """Capacitance to ground of a switched plate node in the off state (switch
    drain at vdd, gate low, plus the bias resistor's own end), from a small
    AC run of the kit's devices at the typical corner."""
    area, perimeter = 0.29 * switch_width, 2 * (switch_width + 0.29)
    deck = f"""off-state plate node
{gmid.header("tt")}
vplate plate 0 dc 1.8 ac 1
vdrive drive 0 1.8
xswitch plate 0 0 0 sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
xbias plate drive 0 sky130_fd_pr__res_high_po_0p35 l={bias_length}
.control
ac lin 1 {F0} {F0}
let cnode = -imag(i(vplate)) / (2 * pi * {F0})
print cnode
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="dco_sizing_") as folder:
        log = spice.run(deck, folder, timeout_s=120)
    return spice.measures(log, required=["cnode"])["cnode"]


def switch_resistance(width):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    deck = f"""switch on-resistance
{gmid.header("tt")}
vd d 0 0.01
vg g 0 1.8
xswitch d g 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
.control
op
let ron = -0.01 / i(vd)
print ron
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="dco_sizing_") as folder:
        log = spice.run(deck, folder, timeout_s=120)
    return spice.measures(log, required=["ron"])["ron"]


def cold_slow_header(folder):
    """ss at its supply and -40 C, where the pair and tail have the least headroom."""
    text = gmid.header("ss").replace(".temp 125", ".temp -40")
    path = Path(folder) / "ss_cold.spice"
    path.write_text(text)
    return str(path)


def row(name, value, unit, note=""):
    print(f"{name:<34} {value:>10.4g} {unit:<6} {note}")


def main():
    omega = 2 * math.pi * F0

    # tank
    c_tank = 1 / (omega ** 2 * L_COIL)
    r_series = omega * L_COIL / Q_COIL
    r_parallel = (1 + Q_COIL ** 2) * r_series
    hz_per_farad = F0 / (2 * c_tank)
    print("tank")
    row("differential capacitance", c_tank * 1e15, "fF")
    row("coil series resistance", r_series, "ohm")
    row("parallel resistance", r_parallel, "ohm")
    row("frequency per fF", hz_per_farad * 1e-15 / 1e6, "MHz")

    # tail for the swing in the current-limited regime
    tail = math.pi * SWING / (4 * r_parallel)
    print("\ncore")
    row("tail current for 1.2 V peak", tail * 1e3, "mA", "3 mA chosen, banks add loss")
    tail = 3e-3
    side = tail / 2

    # pair from gm/id at tt, headroom checked at ss -40 C
    n_width, p_width = 64.0, 144.0
    n_tt = gmid.table("nfet_01v8_lvt", 0.15, "tt")
    p_tt = gmid.table("pfet_01v8_lvt", 0.35, "tt")
    gm_id_n = float(np.interp(side / n_width, n_tt["id_w"], n_tt["gm_id"]))
    gm_id_p = float(np.interp(side / p_width, p_tt["id_w"], p_tt["gm_id"]))
    gm_n, gm_p = gm_id_n * side, gm_id_p * side
    row("nmos pair gm/id at 1.5 mA", gm_id_n, "1/V", f"w = {n_width:g} um lvt")
    row("pmos pair gm/id at 1.5 mA", gm_id_p, "1/V", f"w = {p_width:g} um lvt, l = 0.35")
    row("start-up loop gain, coil only", (gm_n + gm_p) / 2 * r_parallel, "")
    with tempfile.TemporaryDirectory(prefix="dco_sizing_") as folder:
        cold = cold_slow_header(folder)
        n_cold = gmid.table("nfet_01v8_lvt", 0.15, cold)
        p_cold = gmid.table("pfet_01v8_lvt", 0.35, cold)
        t_cold = gmid.table("nfet_01v8", 0.5, cold)
    vgs_n = float(np.interp(side / n_width, n_cold["id_w"], n_cold["vgs"]))
    vsg_p = float(np.interp(side / p_width, p_cold["id_w"], p_cold["vgs"]))
    tail_width = 400.0
    vdsat_tail = 2 / float(np.interp(tail / tail_width, t_cold["id_w"], t_cold["gm_id"]))
    headroom = 1.71 - vsg_p - vgs_n
    row("vsg + vgs at ss -40 C", vsg_p + vgs_n, "V")
    row("left for the tail at ss -40 C", headroom, "V", f"tail needs {vdsat_tail:.2f} V, so its current sags there")

    # pvt bank, two plates and a floating switch a cell
    print("\npvt bank")
    lsb = 10e-15
    unit_switch = 6.0
    c_off = off_node(unit_switch)
    plate = lsb
    for _ in range(20):
        plate = math.sqrt(2 * lsb * (plate + c_off))
    r_on = switch_resistance(unit_switch)
    row("off-state node, 6 um switch", c_off * 1e15, "fF")
    row("plate for a 10 fF lsb", plate * 1e15, "fF", f"side {mim_side(plate):.2f} um, 3.3 chosen")
    row("lsb in frequency", lsb * hz_per_farad / 1e6, "MHz")
    row("range, 79 lsb", 79 * lsb * 1e15, "fF", f"{79 * lsb * hz_per_farad / 1e6:.0f} MHz")
    row("cell q when on", 1 / (omega * r_on * plate / 2), "", f"switch {r_on:.0f} ohm")

    # acquisition bank, a coupling plate over its switch a unit
    # each half of the bank must hold 1.25 times the worst centre drift over 165 C
    print("\nacquisition bank")
    half = 1.25 * DRIFT / HALF_SHARE
    step = half / 32 / hz_per_farad
    c_off = off_node(3.0)
    r_on = switch_resistance(3.0)
    coupling = mim(2.35)
    unit = coupling ** 2 / (4 * (coupling + c_off))
    row("32 nominal steps for the drift", half / 1e6, "MHz")
    row("step for that half", step * 1e15, "fF", f"{step * hz_per_farad / 1e6:.2f} MHz")
    row("off-state node, 3 um switch", c_off * 1e15, "fF")
    row("unit with 2.35 um plate", unit * 1e15, "fF", f"{unit * hz_per_farad / 1e6:.2f} MHz")
    row("unit q when on", 1 / (omega * r_on * coupling), "", f"switch {r_on:.0f} ohm")
    row("range, 64 units", 64 * unit * hz_per_farad / 1e6, "MHz")

    # tracking bank, 32 units a side on a divider tap
    print("\ntracking bank")
    c_off = off_node(0.42) + PLATE_WIRING
    unit_on, unit_leg = mim(1.0), mim(1.0)
    unit_off = unit_on * (unit_leg + c_off) / (unit_on + unit_leg + c_off)
    unit_step = unit_on - unit_off  # single-ended, at the tap
    series = mim(11.0)
    tap = 32 * unit_off + TAP_PARASITIC
    spans = tap + np.arange(33) * unit_step
    ratio = series / (series + spans)
    steps = ratio[:-1] ** 2 * unit_step / 4
    row("unit step at the tap", unit_step * 1e15, "fF", "single-ended")
    row("divider ratio, first to last", ratio[0], "", f"to {ratio[-1]:.3f}")
    row("step at the middle", steps[16] * hz_per_farad / 1e3, "kHz", "the dco bench gives 52 to 68 at tt")
    row("largest over smallest step", steps.max() / steps.min(), "", "at most 2")
    row("span in acquisition steps", 2 * steps.sum() / unit, "", "the dco bench gives 2.1 to 2.3")

    # bias, resistor over a short diode mirrored about 20:1
    print("\nbias")
    reference = 150e-6
    across = 1.8 - 0.03 - 0.79
    nominal = across / reference
    row("reference current", reference * 1e6, "uA", f"{1.8 * reference * 1e3:.2f} mW")

    # the diode channels are 0.28 um long against the tail's 0.5 um for the temperature slope, so
    # the width comes from an operating-point run of the tail current and not from the width ratio.
    # Eight in series and sixteen in parallel keep the strength of one 15/0.3 um pair with 80 times
    # its gate area, since the mirror's gain of 20 carries the diode's flicker into the tail.
    diode_area = 8 * 16 * 10.11 * 0.28
    row("diode channels", 10.11, "um", f"l = 0.28, 8 in series by 16, {diode_area:.0f} um2 of gate")
    row("diode gate area", diode_area / (2 * 7.5 * 0.3), "x", "a 15/0.3 um pair, flicker current down by its root")
    for name, share, width in (("main, 0.8 of code 2", 0.8, 1.41), ("ibias1 leg, 0.2", 0.2, 0.35),
                               ("ibias0 leg, 0.1", 0.1, 0.35)):
        resistance = nominal / share
        row(name, resistance / 1e3, "kohm", f"l = {poly_length(resistance, width):.1f} um at w = {width}")

    # Gate filter, with about 2 pF of tail gate beside the mim. The resistor's thermal noise reaches
    # the gate whole below the pole and as 4kT / (R (2 pi f C)^2) above it, so at the loop's band
    # a large R and C both lower it.
    filter_resistance = 800e3
    filter_capacitance = 40e-12
    kt = 1.380649e-23 * (273.15 - 40)
    pole = 1 / (2 * math.pi * filter_resistance * (filter_capacitance + 2e-12))
    row("filter resistor", filter_resistance / 1e3, "kohm", f"l = {poly_length(filter_resistance, 0.35):.0f} um at w = 0.35")
    row("filter capacitor", filter_capacitance * 1e12, "pF", f"side {mim_side(filter_capacitance):.0f} um")
    row("filter pole", pole / 1e3, "kHz", "under the loop's noise band")
    for frequency in (10e3, 100e3, 1e6):
        density = 4 * kt * filter_resistance / (1 + (frequency / pole) ** 2)
        row(f"resistor noise at {frequency / 1e3:g} kHz", math.sqrt(density) * 1e9, "nV/rtHz", "at the tail gate, -40 C")

    # centring capacitance left after the banks and devices at the middle codes
    print("\ncentring")
    # rest of the tank at the middle codes (banks, pair, coil shunt, buffers, wires), from the
    # settled centre frequency of the dco bench at tt and 27 C
    measured_rest = 1053e-15
    centre = c_tank - measured_rest
    row("centring capacitor", centre * 1e15, "fF", f"side {math.sqrt(centre / MIM_AREA) - MIM_GROW:.2f} um")


if __name__ == "__main__":
    main()
