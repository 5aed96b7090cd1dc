import numpy as np
import pytest

from pucon import dco, spice

F0 = 2.56e9


def linear_range(top, step, codes=dco.BANK_CELLS + 1):
    return top - step * np.arange(codes)


def trapezoidal_ring(frequency, step, count):
    """Samples of an ideal LC ring integrated by the trapezoidal rule."""
    omega = 2 * np.pi * frequency
    system = np.array([[0.0, omega], [-omega, 0.0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - step * system / 2, identity + step * system / 2)
    state = np.array([0.0, -1.0])
    values = np.empty(count)
    for n in range(count):
        values[n] = state[0]
        state = update @ state
    return np.arange(count) * step, values


# codes and pins

def test_pvt_pins():
    assert dco.pvt_pins(0) == [False] * 8
    assert dco.pvt_pins(79) == [True] * 8
    assert dco.pvt_pins(21) == [True, False, True, False, True, False, False, False]
    assert dco.pvt_pins(48) == [False] * 4 + [True, True, True, False]


@pytest.mark.parametrize("code", [-1, 80, 3.0, True, "7"])
def test_pvt_code_out_of_range(code):
    with pytest.raises(ValueError):
        dco.pvt_pins(code)


def test_thermometer_pins():
    assert dco.thermometer_pins(0) == [False] * 64
    assert dco.thermometer_pins(64) == [True] * 64
    assert dco.thermometer_pins(3)[:4] == [True, True, True, False]
    with pytest.raises(ValueError):
        dco.thermometer_pins(65)
    with pytest.raises(ValueError):
        dco.Code(40, 32, -1)


def test_code_pins_cover_every_bus_bit():
    pins = dco.Code(17, 5, 60).pins()
    assert len(pins) == 8 + 64 + 64
    assert sum(pins[f"acq{i}"] for i in range(64)) == 5
    assert sum(pins[f"trk{i}"] for i in range(64)) == 60
    assert [pins[f"pvt{i}"] for i in range(8)] == dco.pvt_pins(17)


def test_pvt_capacitance_from_cells():
    weights = [1, 2, 4, 8, 16, 16, 16, 16]
    np.testing.assert_allclose(dco.pvt_capacitance(weights, 0.0), np.arange(80))

    # a heavy first thermometric cell shows at 16 and not at 15
    uneven = dco.pvt_capacitance([1, 2, 4, 8, 20, 16, 16, 16], 100.0)
    assert uneven[15] == pytest.approx(115.0)
    assert uneven[16] == pytest.approx(120.0)
    assert uneven[79] == pytest.approx(100.0 + 15 + 68)
    with pytest.raises(ValueError):
        dco.pvt_capacitance([1, 2, 4, 8, 16, 16, 16], 0.0)


# steps, overlap and span

def test_worst_step_in_both_orders():
    assert dco.worst_step([10.0, 9.0, 7.0, 6.5]) == (1, 2.0)
    assert dco.worst_step([10.0, 7.0, 6.5, 6.0]) == (0, 3.0)
    assert dco.worst_step([10.0, 9.5, 9.0, 5.0]) == (2, 4.0)


def test_rising_step_is_negative():
    sizes = dco.steps([10.0, 9.0, 9.5, 8.0])
    np.testing.assert_allclose(sizes, [1.0, -0.5, 1.5])


def test_overlap_count():
    upper = linear_range(100.0, 1.0)
    lower = linear_range(60.0, 1.0)
    assert dco.overlap_codes(upper, lower) == 25
    assert dco.overlap_codes(lower, upper) == 25


def test_overlap_takes_smaller_side():
    # steps of 1 above and 2 below: 21 upper codes against 11 lower ones
    upper = linear_range(100.0, 1.0)
    lower = linear_range(56.0, 2.0)
    assert dco.overlap_codes(upper, lower) == 11


def test_overlap_gap_is_zero():
    assert dco.overlap_codes(linear_range(100.0, 1.0), linear_range(30.0, 1.0)) == 0
    assert dco.overlap_codes(linear_range(100.0, 1.0), linear_range(36.0, 1.0)) == 1


@pytest.mark.parametrize("tops, worst, count", [
    ([300.0, 250.0, 190.0, 150.0], 1, 5),
    ([300.0, 260.0, 220.0, 160.0], 2, 5),
    ([300.0, 240.0, 200.0, 160.0], 0, 5),
])
def test_worst_overlap_anywhere(tops, worst, count):
    ranges = [linear_range(top, 1.0) for top in tops]
    assert dco.worst_overlap(ranges) == (worst, count)


@pytest.mark.parametrize("tops, worst", [([300.0, 240.9, 181.2], 1), ([300.0, 240.3, 181.2], 0)])
def test_worst_overlap_tie_goes_to_smaller_margin(tops, worst):
    ranges = [linear_range(top, 1.0) for top in tops]
    assert dco.worst_overlap(ranges) == (worst, 5)


def test_span_in_acquisition_steps():
    tracking = linear_range(1.0e6, 20e3)
    acquisition = 10e6 - np.cumsum(np.r_[0.0, np.full(64, 390e3)])
    assert dco.span_in_steps(tracking, acquisition) == pytest.approx(1.28e6 / 390e3)

    acquisition[1:] -= 10e3
    assert dco.span_in_steps(tracking, acquisition) == pytest.approx(1.28e6 / 400e3)
    acquisition[-1] -= 30e3
    assert dco.span_in_steps(tracking, acquisition) == pytest.approx(1.28e6 / 420e3)


def test_span_needs_falling_acquisition_steps():
    with pytest.raises(ValueError):
        dco.span_in_steps(linear_range(1.0e6, 20e3), np.full(65, 5e6))



# drift cover

COLD, HOT = dco.TEMPERATURES


def test_acquisition_halves():
    assert dco.acquisition_halves(2.62e9, 2.56e9, 2.51e9) == pytest.approx((60e6, 50e6))
    assert dco.acquisition_halves(2.61e9, 2.56e9, 2.50e9) == pytest.approx((50e6, 60e6))


@pytest.mark.parametrize("ends", [(2.51e9, 2.56e9, 2.62e9), (2.62e9, 2.63e9, 2.51e9), (2.62e9, 2.56e9, 2.56e9),
                                  (2.62e9, np.nan, 2.51e9), (2.62e9, "garbled", 2.51e9)])
def test_acquisition_halves_refuse_a_rising_or_garbled_bank(ends):
    with pytest.raises(ValueError):
        dco.acquisition_halves(*ends)


def test_drift_cover_known_answer():
    ends = {COLD: (2.62e9, 2.56e9, 2.51e9), HOT: (2.585e9, 2.52e9, 2.465e9)}
    assert dco.drift_cover(ends, -40e6) == pytest.approx(1.25)
    assert dco.drift_cover(ends, 40e6) == pytest.approx(1.25)
    assert dco.drift_cover(ends, -20e6) == pytest.approx(2.5)


@pytest.mark.parametrize("temp, half", [(COLD, 0), (COLD, 1), (HOT, 0), (HOT, 1)])
def test_drift_cover_takes_the_smallest_half_anywhere(temp, half):
    ends = {COLD: [2.62e9, 2.56e9, 2.50e9], HOT: [2.58e9, 2.52e9, 2.46e9]}
    ends[temp][2 * half] += -45e6 if half == 0 else 45e6
    assert dco.drift_cover(ends, -30e6) == pytest.approx(0.5)


@pytest.mark.parametrize("temps", [(COLD,), (COLD, 27.0), (COLD, HOT, 27.0)])
def test_drift_cover_needs_both_ends_of_the_range(temps):
    ends = {temp: (2.62e9, 2.56e9, 2.50e9) for temp in temps}
    with pytest.raises(ValueError):
        dco.drift_cover(ends, -40e6)


@pytest.mark.parametrize("drift", [0.0, np.nan, np.inf])
def test_drift_cover_needs_a_drift(drift):
    ends = {temp: (2.62e9, 2.56e9, 2.50e9) for temp in (COLD, HOT)}
    with pytest.raises(ValueError):
        dco.drift_cover(ends, drift)


def test_drift_cover_refuses_a_rising_bank():
    ends = {COLD: (2.62e9, 2.56e9, 2.50e9), HOT: (2.46e9, 2.52e9, 2.58e9)}
    with pytest.raises(ValueError):
        dco.drift_cover(ends, -40e6)


def test_acquisition_ends_scaled_to_the_settled_centre():
    top, bottom = dco.ACQ_ENDS
    centre = dco.Transient(dco.CENTRE, COLD, 2.55e9, 1.2, settled=2.56e9)
    records = [dco.Transient(bottom, COLD, 2.49e9, 1.1), dco.Transient(top, COLD, 2.61e9, 1.3)]
    scale = 2.56 / 2.55
    assert dco.acquisition_ends(centre, records) == pytest.approx((2.61e9 * scale, 2.56e9, 2.49e9 * scale))


def test_acquisition_ends_refuse_missing_runs():
    top, bottom = dco.ACQ_ENDS
    centre = dco.Transient(dco.CENTRE, COLD, 2.55e9, 1.2, settled=2.56e9)
    unsettled = dco.Transient(dco.CENTRE, COLD, 2.55e9, 1.2)
    elsewhere = dco.Transient(dco.Code(41, 32, 32), COLD, 2.55e9, 1.2, settled=2.56e9)
    both = [dco.Transient(top, COLD, 2.61e9, 1.3), dco.Transient(bottom, COLD, 2.49e9, 1.1)]
    with pytest.raises(ValueError):
        dco.acquisition_ends(centre, both[:1])
    with pytest.raises(ValueError):
        dco.acquisition_ends(unsettled, both)
    with pytest.raises(ValueError):
        dco.acquisition_ends(elsewhere, both)


# measurements

def test_trap_correction_on_an_lc_ring():
    step = 1 / (200 * F0)
    t, v = trapezoidal_ring(F0, step, 6000)
    read, amplitude = dco.tank_frequency(t, v, step=step, start=1e-9, stop=10e-9)
    assert read == pytest.approx(F0, rel=1e-7)
    assert amplitude == pytest.approx(1.0, rel=1e-3)


def test_trap_correction_size():
    # at 200 points a cycle the rule reads about 82 ppm low
    step = 1 / (200 * F0)
    assert (dco.trap_corrected(F0, step) / F0 - 1) * 1e6 == pytest.approx(82.2, abs=0.5)
    assert dco.trap_corrected(F0, step / 2) < dco.trap_corrected(F0, step)
    with pytest.raises(ValueError):
        dco.trap_corrected(F0, 1 / (3 * F0))
    with pytest.raises(ValueError):
        dco.trap_corrected(-F0, step)


def settling_tank(offset, tau, stop=16e-9):
    """Tank voltage whose frequency settles to F0 as F0 + offset exp(-t / tau)."""
    step = dco.STEP
    t = np.arange(int(stop / step)) * step
    frequency = F0 + offset * np.exp(-t / tau)
    return t, 1.2 * np.sin(2 * np.pi * np.cumsum(frequency) * step)


@pytest.mark.parametrize("offset", [-10e6, 4e6])
def test_settled_frequency_from_either_side(offset):
    t, v = settling_tank(offset, 6e-9)
    settled, tau = dco.settled_frequency(t, v)
    assert settled == pytest.approx(dco.trap_corrected(F0, dco.STEP), abs=20e3)
    assert tau == pytest.approx(6e-9, rel=0.05)

    # the window 3 to 5 ns still reads most of the offset
    early, amplitude = dco.tank_frequency(t, v)
    assert (early - settled) / offset == pytest.approx(np.exp(-4 / 6), rel=0.1)
    assert amplitude == pytest.approx(1.2, rel=1e-3)


def test_small_trend_counts_as_settled():
    step = dco.STEP
    t = np.arange(int(16e-9 / step)) * step
    slope = 3e12
    v = np.sin(2 * np.pi * (F0 * t + 0.5 * slope * t**2))
    settled, _ = dco.settled_frequency(t, v)
    assert settled == pytest.approx(dco.trap_corrected(F0 + slope * dco.LONG, step), abs=5e3)


def test_steady_drift_has_no_settled_frequency():
    step = dco.STEP
    t = np.arange(int(16e-9 / step)) * step
    v = np.sin(2 * np.pi * (F0 * t + 0.5 * 1e15 * t**2))
    with pytest.raises(ValueError, match="without settling"):
        dco.settled_frequency(t, v)


def test_tank_frequency_refuses_uneven_steps():
    step = 1 / (200 * F0)
    t, v = trapezoidal_ring(F0, step, 3000)
    t = t.copy()
    t[1500:] += 0.5 * step
    with pytest.raises(ValueError, match="steps"):
        dco.tank_frequency(t, v, step=step, start=1e-9, stop=5e-9)


def test_tank_frequency_refuses_short_or_flat_runs():
    step = 1 / (200 * F0)
    t, v = trapezoidal_ring(F0, step, 1000)
    with pytest.raises(ValueError, match="ends"):
        dco.tank_frequency(t, v, step=step, start=1e-9, stop=5e-9)
    with pytest.raises(ValueError, match="crossings"):
        dco.tank_frequency(t, np.full_like(t, 0.3), step=step, start=0.5e-9, stop=1.5e-9)
    with pytest.raises(ValueError):
        dco.tank_frequency(t, np.where(t > 1e-9, np.nan, v), step=step, start=0.5e-9, stop=1.5e-9)


def test_capacitance_sign_from_impedance():
    omega = 2 * np.pi * dco.F_AC
    capacitor = 1 / (1j * omega * 1e-12)
    inductor = 1j * omega * 2e-9
    values = dco.capacitances([capacitor, inductor])
    assert values[0] == pytest.approx(1e-12)
    assert values[1] == pytest.approx(-1 / (omega**2 * 2e-9))


def test_frequency_map_on_an_lc_tank():
    inductance, fixed = 2e-9, 1.2e-12
    banks = np.array([0.0, 0.4e-12, 0.9e-12])
    anchors = 1 / (2 * np.pi * np.sqrt(inductance * (fixed + banks)))
    frequency_map = dco.FrequencyMap.fit(banks - 0.5e-12, anchors)
    assert frequency_map.curvature_ppm == pytest.approx(0.0, abs=1e-6)
    for bank in (0.1e-12, 0.55e-12, 0.8e-12):
        expected = 1 / (2 * np.pi * np.sqrt(inductance * (fixed + bank)))
        assert frequency_map(bank - 0.5e-12) == pytest.approx(expected, rel=1e-9)


def test_frequency_map_reports_curvature():
    capacitances = np.array([0.0, 0.5e-12, 1.0e-12])
    straight = F0 / np.sqrt(1 + capacitances / 2e-12)
    bent = straight * np.array([1.0, 1 + 300e-6, 1.0])
    assert dco.FrequencyMap.fit(capacitances, bent).curvature_ppm == pytest.approx(300, rel=0.01)
    with pytest.raises(ValueError):
        dco.FrequencyMap.fit([0.0, 0.0, 1e-12], bent)


def synthetic_sweep(trk_cell, acq_cell, pvt_cells):
    """Impedances of the sweep states for a tank whose banks add fixed
    capacitances a cell, across 2 nH."""
    states, slices = dco.sweep_states()
    omega = 2 * np.pi * dco.F_AC
    weights = {f"trk{i}": trk_cell for i in range(64)}
    weights.update({f"acq{i}": acq_cell for i in range(64)})
    weights.update({f"pvt{i}": pvt_cells[i] for i in range(8)})
    total = np.array([1.0e-12 + sum(weights[pin] for pin, on in state.items() if on) for state in states])
    admittance = 1j * omega * total + 1 / (1j * omega * 2e-9) - 3e-3
    return 1 / admittance, slices


def test_capacitance_map_bookkeeping():
    pvt_cells = np.array([9, 18, 36, 72, 150, 144, 144, 144]) * 1e-15
    impedances, slices = synthetic_sweep(0.03e-15, 0.6e-15, pvt_cells)
    cap_map, superposition = dco.capacitance_map(impedances, slices)
    assert superposition < 1e-20

    def delta(a, b):
        return cap_map(a) - cap_map(b)

    assert delta(dco.Code(40, 32, 33), dco.CENTRE) == pytest.approx(0.03e-15, rel=1e-4)
    assert delta(dco.Code(40, 0, 32), dco.CENTRE) == pytest.approx(-32 * 0.6e-15, rel=1e-6)
    assert delta(dco.Code(16, 32, 32), dco.Code(15, 32, 32)) == pytest.approx(15e-15, rel=1e-6)
    assert delta(dco.ALL_ON, dco.ALL_OFF) == pytest.approx(64 * 0.63e-15 + pvt_cells.sum(), rel=1e-6)


# garbled input

def test_ac_log_parsed():
    log = "z0r = 1.5\nz0i = -2.0\nz1r = 3e-1\nz1i = 4\n"
    np.testing.assert_allclose(dco.ac_impedances(log, 2), [1.5 - 2j, 0.3 + 4j])


@pytest.mark.parametrize("log", [
    "z0r = 1.5\nz0i = -2.0\nz1r = 3e-1\n",
    "z0r = 1.5\nz0i = -2.0\nz1r = abc\nz1i = 4\n",
    "z0r = 1.5\nz0i = nan\nz1r = 3e-1\nz1i = 4\n",
    "",
])
def test_garbled_ac_log_fails(log):
    with pytest.raises(spice.SpiceError):
        dco.ac_impedances(log, 2)


def test_garbled_transient_file_fails(tmp_path):
    path = tmp_path / "tran0.txt"
    path.write_text("time vd\n0 0.1\n1e-12 0.2 0.3\n")
    with pytest.raises(ValueError):
        dco.tank_transient(path, dco.CENTRE, 27.0)
    path.write_text("time v(outp)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(ValueError, match="tank voltage"):
        dco.tank_transient(path, dco.CENTRE, 27.0)
    with pytest.raises(FileNotFoundError):
        dco.tank_transient(tmp_path / "missing.txt", dco.CENTRE, 27.0)


@pytest.mark.parametrize("text", [
    "* nokit\n.temp 27\n",
    ".param vdd=one\n",
    ".param vdd=18\n",
])
def test_header_without_a_good_vdd_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(ValueError):
        dco.header_vdd(header)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param vdd=1.71\n.param wire=1.1\n")
    assert dco.header_vdd(header) == 1.71


# parent ports

def write_parent(path, ports):
    path.write_text(".subckt dco " + " ".join(ports[:40]) + "\n+ " + " ".join(ports[40:]) + "\nxcoil outp outn vss coil\n.ends\n")


def contract_ports():
    return (["outp", "outn"] + [f"pvt{i}" for i in range(8)] + [f"acq{i}" for i in range(64)]
            + [f"trk{i}" for i in range(64)] + ["ibias0", "ibias1", "en", "vdd", "vss"])


def test_dco_nodes_follow_the_parent(tmp_path, monkeypatch):
    parent = tmp_path / "dco.spice"
    monkeypatch.setattr(dco, "PARENT", parent)
    pins = dco.CENTRE.pins()

    write_parent(parent, contract_ports())
    nodes = dco.dco_nodes(pins)
    assert nodes[:3] == ["outp", "outn", "pvt0"]
    assert nodes[-2:] == [dco.SUPPLY_NET, "0"]

    ports = contract_ports()
    write_parent(parent, ports[-2:] + ports[:-2])
    assert dco.dco_nodes(pins)[:3] == [dco.SUPPLY_NET, "0", "outp"]


def test_dco_nodes_refuse_a_strange_parent(tmp_path, monkeypatch):
    parent = tmp_path / "dco.spice"
    monkeypatch.setattr(dco, "PARENT", parent)
    pins = dco.CENTRE.pins()

    write_parent(parent, contract_ports()[:-1] + ["vssa"])
    with pytest.raises(ValueError, match="vssa"):
        dco.dco_nodes(pins)
    write_parent(parent, contract_ports()[:-1])
    with pytest.raises(ValueError):
        dco.dco_nodes(pins)
    parent.write_text(".subckt coil outp outn vss\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt dco"):
        dco.dco_nodes(pins)


# crossings

@pytest.fixture
def crossings(load_script):
    return load_script("benches/crossings.py")


PASSING = {"fmin_ghz": 2.40, "fmax_ghz": 2.90, "drift_cover": 1.39, "acq_overlap_codes": 60,
           "fine_step_khz": 80.0, "trk_span_acq": 2.2}


def test_crossing_passes_with_margin(crossings):
    assert crossings.misses(PASSING) == []


@pytest.mark.parametrize("name, value", [("fmin_ghz", 2.48), ("fmax_ghz", 2.64), ("drift_cover", 1.24),
                                         ("acq_overlap_codes", 0), ("fine_step_khz", 101.0),
                                         ("fine_step_khz", 9.0), ("trk_span_acq", 1.9),
                                         ("fmin_ghz", np.nan), ("drift_cover", np.nan)])
def test_crossing_misses(crossings, name, value):
    assert len(crossings.misses({**PASSING, name: value})) == 1


def test_crossing_header(crossings, monkeypatch, tmp_path):
    text = crossings.Crossing("check", "ss", 1.71, -40.0, "low").header()
    assert ".temp -40" in text and ".param vdd=1.71" in text and ".param wire=0.9" in text
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    with pytest.raises(FileNotFoundError):
        crossings.Crossing("check", "nokit", 1.71, -40.0, "low").header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        crossings.Crossing("check", "ss", 1.71, -40.0, "low").header()
