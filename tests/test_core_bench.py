import numpy as np
import pytest

from pucon import core, dco, kit, spice

OMEGA = 2 * np.pi * dco.F_AC
PORTS = dco.subckt_ports(dco.ROOT / "spice" / "dco_core.spice", "dco_core")

# unit capacitances of a synthetic core, with one large and one small unit
UNITS = 100e-18 + 0.25e-18 * np.arange(64)
UNITS[40] = 140e-18
UNITS[3] = 80e-18


def impedances(capacitances, conductance=-0.02):
    """Differential impedance of a tank of the given capacitances, with the
    negative conductance of a cross-coupled pair across it."""
    return 1 / (conductance + 1j * OMEGA * np.asarray(capacitances))


def ac_text(values):
    return "".join(f"z{k}r = {z.real:.12e}\nz{k}i = {z.imag:.12e}\n" for k, z in enumerate(values))


def synthetic_core():
    """dco_core of ideal parts: unit k joins outp and outn through its own
    capacitor and a conductance of 1 S times v(trk<k>) / 1.8 V. ngspice's
    own switch keeps its initial state in an AC analysis, so it can't stand in."""
    lines = [".subckt dco_core " + " ".join(PORTS),
             "cbase outp outn 1p",
             "rdc outp vss 1g",
             "rgate tail_gate vss 1meg",
             "rsupply vdd vss 1meg"]
    for k, unit in enumerate(UNITS):
        lines += [f"cunit{k} outp mid{k} {unit:.6e}", f"roff{k} mid{k} outn 1e12",
                  f"bunit{k} mid{k} outn i = v(mid{k},outn) * v(trk{k},vss) / 1.8"]
    lines += [".ends"]
    return "\n".join(lines) + "\n"


# steps

def test_steps_of_a_known_sweep():
    capacitances = 1.2e-12 + np.concatenate(([0.0], np.cumsum(UNITS)))
    figures = core.step_figures(dco.capacitances(impedances(capacitances)))
    assert figures["fine_step_af"] == pytest.approx(140.0, rel=1e-6)
    assert figures["fine_step_code"] == 40
    assert figures["step_min_af"] == pytest.approx(80.0, rel=1e-6)
    assert figures["span_ff"] == pytest.approx(UNITS.sum() * 1e15, rel=1e-6)


def test_worst_step_in_both_orders():
    rising = core.step_figures([0.0, 100e-18, 230e-18])
    falling = core.step_figures([0.0, 130e-18, 230e-18])
    assert (rising["fine_step_af"], rising["fine_step_code"]) == (pytest.approx(130.0), 1)
    assert (falling["fine_step_af"], falling["fine_step_code"]) == (pytest.approx(130.0), 0)
    assert rising["step_min_af"] == pytest.approx(100.0)
    assert falling["step_min_af"] == pytest.approx(100.0)


def test_falling_capacitance_gives_negative_steps():
    capacitances = 1.2e-12 - np.arange(5) * 100e-18
    figures = core.step_figures(dco.capacitances(impedances(capacitances)))
    assert figures["fine_step_af"] == pytest.approx(-100.0, rel=1e-6)
    assert figures["span_ff"] == pytest.approx(-0.4, rel=1e-6)


def test_inductive_reading_is_not_a_capacitance():
    capacitances = 1.2e-12 + np.arange(3) * 100e-18
    swapped = np.conj(impedances(capacitances))
    assert core.step_figures(dco.capacitances(swapped))["fine_step_af"] == pytest.approx(-100.0, rel=1e-6)


@pytest.mark.parametrize("values", [[1e-12], [], [1e-12, np.nan, 1.1e-12]])
def test_too_few_or_broken_capacitances_fail(values):
    with pytest.raises(ValueError):
        core.step_figures(values)


# sweep results

def test_sweep_file_read(tmp_path):
    capacitances = 1.2e-12 + np.arange(4) * 110e-18
    path = tmp_path / "ac.txt"
    path.write_text("Z" + ac_text(impedances(capacitances))[1:])
    np.testing.assert_allclose(core.read_sweep(path, 4), capacitances, rtol=1e-9)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core.read_sweep(tmp_path / "ac.txt", 4)


@pytest.mark.parametrize("garble", ["short", "word", "nan", "empty"])
def test_garbled_sweep_file_fails(tmp_path, garble):
    text = ac_text(impedances(1.2e-12 + np.arange(4) * 110e-18))
    lines = text.splitlines()
    if garble == "short":
        text = "\n".join(lines[:-2]) + "\n"
    elif garble == "word":
        text = text.replace(lines[5], "z2i = abc")
    elif garble == "nan":
        text = text.replace(lines[5], "z2i = nan")
    else:
        text = ""
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        core.read_sweep(path, 4)


# deck

def test_core_nodes_follow_the_netlist_order():
    shuffled = PORTS[::-1]
    nodes = core.core_nodes(shuffled)
    assert nodes[shuffled.index("vdd")] == core.SUPPLY_NET
    assert nodes[shuffled.index("vss")] == "0"
    assert nodes[shuffled.index("trk17")] == "trk17"
    with pytest.raises(ValueError, match="tap_p"):
        core.core_nodes(PORTS + ["tap_p"])
    with pytest.raises(ValueError, match="trk63"):
        core.core_nodes(PORTS[:-3] + PORTS[-2:])


def test_sweep_deck_steps_one_unit_a_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(synthetic_core())
    setup = dco.Setup(tmp_path / "header.spice", netlist, 1.8, 27.0)
    deck = core.sweep_deck(setup, range(core.TRACKING_CODES))
    assert deck.count("ac lin 1") == core.TRACKING_CODES
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    assert alters == [f"alter vtrk{k} dc = 1.8" for k in range(64)]
    assert "vtrk0 trk0 0 dc 0" in deck
    assert "xcore." not in deck


def test_setup_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(synthetic_core())
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.8"}
    assert dco.setup_from_env(environ).temp == -40.0
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        dco.setup_from_env({**environ, "SIGNOFF_VDD": ""})
    with pytest.raises(RuntimeError, match="disagrees"):
        dco.setup_from_env({**environ, "SIGNOFF_VDD": "1.71"})
    with pytest.raises(FileNotFoundError):
        dco.setup_from_env({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


# whole sweep on ideal units

def test_sweep_of_a_synthetic_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt", 1.8, 27, "typical", 1.0, "tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(synthetic_core())
    setup = dco.Setup(header, netlist, 1.8, 27.0)
    capacitances = core.sweep(setup, tmp_path / "run")
    assert capacitances.size == core.TRACKING_CODES
    assert capacitances[0] == pytest.approx(1e-12, rel=1e-4)
    figures = core.step_figures(capacitances)
    assert figures["fine_step_af"] == pytest.approx(140.0, rel=1e-4)
    assert figures["fine_step_code"] == 40
    assert figures["step_min_af"] == pytest.approx(80.0, rel=1e-4)
    assert figures["span_ff"] == pytest.approx(UNITS.sum() * 1e15, rel=1e-4)


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt", 1.8, 27, "typical", 1.0, "tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(synthetic_core().replace("cbase outp outn 1p", "xbase outp outn nokit_cap"))
    with pytest.raises(spice.SpiceError):
        core.sweep(dco.Setup(header, netlist, 1.8, 27.0), tmp_path / "run")
