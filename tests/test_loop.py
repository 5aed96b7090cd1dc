import numpy as np
import pytest

from pucon import loop, spice

VDD = 1.8
T = loop.T_REF


def square(t, edges, width=T / 2, rise=40e-12):
    """Clock with rising edges (50% crossings) at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def trace(count=12, step=1e-12):
    return np.arange(0, (count + 1) * T, step)


# phase error

def test_phase_error_is_positive_when_feedback_is_late():
    t = trace()
    ref_edges = 1e-9 + T * np.arange(10)
    late = np.linspace(3e-12, 12e-12, 10)
    ref = square(t, ref_edges)
    fb = square(t, ref_edges + late)
    errors = loop.phase_errors(t, ref, fb, VDD / 2, ref_edges, 0.0)
    assert errors == pytest.approx(late, abs=0.05e-12)


def test_phase_error_subtracts_the_detector_offset():
    t = trace()
    ref_edges = 1e-9 + T * np.arange(5)
    ref = square(t, ref_edges)
    fb = square(t, ref_edges + 25e-12)
    errors = loop.phase_errors(t, ref, fb, VDD / 2, ref_edges, 19e-12)
    assert errors == pytest.approx(np.full(5, 6e-12), abs=0.05e-12)


def test_phase_error_without_feedback_fails():
    t = trace()
    ref_edges = 1e-9 + T * np.arange(5)
    with pytest.raises(RuntimeError):
        loop.phase_errors(t, square(t, ref_edges), np.zeros_like(t), VDD / 2, ref_edges, 0.0)


# decisions and lock windows

def test_decisions_read_the_latched_output_of_each_edge():
    t = trace()
    ref_edges = 1e-9 + T * np.arange(6)
    pattern = [1, 0, 0, 1, 0, 1]
    early = np.zeros_like(t)
    for edge, value in zip(ref_edges, pattern):
        # the latch passes each sample on at the falling edge after it
        early[(t >= edge + T / 2) & (t < edge + 1.5 * T)] = VDD * value
    assert list(loop.decisions(t, early, ref_edges, VDD)) == [bool(v) for v in pattern]


def test_window_needs_errors_inside_the_limit_and_enough_sign_changes():
    signs = np.tile([1, -1], 32)
    errors = 2e-12 * signs
    ok, changes = loop.window_ok(errors, signs, 64, 64)
    assert ok and changes == 63

    ok, _ = loop.window_ok(np.append(errors[:-1], 10.5e-12), signs, 64, 64)
    assert not ok
    ok, _ = loop.window_ok(np.append(errors[:-1], -10.5e-12), signs, 64, 64)
    assert not ok


def test_window_fails_on_too_few_sign_changes_or_unequal_counts():
    few = np.array([1] * 60 + [-1, 1, -1, 1])
    ok, changes = loop.window_ok(np.zeros(64), few, 64, 64)
    assert changes == 4 and not ok
    signs = np.tile([1, -1], 32)
    assert not loop.window_ok(np.zeros(64), signs, 64, 63)[0]
    assert not loop.window_ok(np.zeros(64), signs, 63, 64)[0]


# reference and alignment

def test_reference_edges_shift_and_step():
    rising, falling = loop.reference_edges(10, shift_from=3, shift=100e-12, step_at=6, step=20e-12)
    base = loop.FIRST_EDGE + T * np.arange(10)
    assert rising[:3] == pytest.approx(base[:3])
    assert rising[3:6] == pytest.approx(base[3:6] + 100e-12)
    assert rising[6:] == pytest.approx(base[6:] + 120e-12)
    # the falling edge before a moved rising edge moves with it, so no pulse is cut
    assert falling[2] == pytest.approx(base[2] + T / 2 + 100e-12)
    assert falling[1] == pytest.approx(base[1] + T / 2)
    assert falling[5] == pytest.approx(base[5] + T / 2 + 120e-12)


def test_alignment_starts_the_loop_late_by_the_wanted_error():
    cycle = 5
    delay, offset = 120e-12, 19e-12
    nominal = loop.FIRST_EDGE + cycle * T
    fb_edges = nominal + np.array([-4e-9, 1.5e-9, 1.5e-9 + T])
    shift = loop.alignment_shift(fb_edges, delay, offset, cycle, error=20e-12)
    ref_clk = nominal + shift + loop.REF_EDGE / 2 + delay
    assert fb_edges[1] - ref_clk - offset == pytest.approx(20e-12, abs=1e-16)


def test_alignment_without_a_usable_edge_fails():
    with pytest.raises(RuntimeError):
        loop.alignment_shift(np.array([0.0]), 0.0, 0.0, 5)


def test_edges_are_carried_on_by_whole_periods_up_to_the_limit():
    edges = np.array([1.0e-9, 13.4e-9])
    extended = loop.extended_edges(edges, 12.4e-9, 40e-9)
    assert extended == pytest.approx([1.0e-9, 13.4e-9, 25.8e-9, 38.2e-9], abs=1e-18)
    # nothing is added where the last edge already reaches the limit
    assert loop.extended_edges(edges, 12.4e-9, 20e-9) == pytest.approx(edges, abs=1e-18)


def test_carried_edges_align_the_reference_as_the_simulated_edge_would():
    cycle, delay, offset = 3, 120e-12, 19e-12
    period = loop.T_REF * (1 + 2e-6)
    simulated = loop.FIRST_EDGE + 1.1e-9 + period * np.arange(cycle + 2)
    cut = simulated[simulated < loop.FIRST_EDGE + (cycle + 0.125) * T]
    assert cut.size < simulated.size
    carried = loop.extended_edges(cut, period, loop.FIRST_EDGE + (cycle + 1) * T)
    assert loop.alignment_shift(carried, delay, offset, cycle) == pytest.approx(
        loop.alignment_shift(simulated, delay, offset, cycle), abs=1e-18)


def test_carrying_edges_without_an_edge_or_period_fails():
    with pytest.raises(RuntimeError):
        loop.extended_edges(np.array([]), T, 1e-6)
    with pytest.raises(ValueError):
        loop.extended_edges(np.array([1e-9]), 0.0, 1e-6)


def test_tank_frequency_reads_a_differential_sine():
    t = np.arange(0, 20e-9, 1.0 / loop.F_NOM / 200)
    f = 2.5612e9
    outp = 0.9 + 0.3 * np.sin(2 * np.pi * f * t)
    outn = 0.9 - 0.3 * np.sin(2 * np.pi * f * t)
    assert loop.tank_frequency(t, outp, outn, 2e-9, 18e-9) == pytest.approx(f, rel=2e-6)


def test_transient_time_is_parsed_and_its_absence_fails():
    assert loop.transient_seconds("x\nTransient analysis time = 12.5\n") == 12.5
    with pytest.raises(RuntimeError):
        loop.transient_seconds("no timing here\n")


def test_corner_needs_the_sign_off_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        loop.corner_from_env()


def test_logic_outputs_are_listed_most_significant_bit_first():
    outputs = loop.logic_outputs()
    assert outputs[:2] == ["pvt7", "pvt6"]
    assert outputs[8] == "acq63" and outputs[71] == "acq0"
    assert outputs[72] == "trk63" and outputs[-1] == "trk0"
    assert len(outputs) == 136


def test_centring_moves_acquisition_then_tracking_the_right_way():
    presets = loop.Presets(40, 32, 32)
    # 1.6 MHz fast: four 400 kHz acquisition steps up, rest on tracking
    centred, f = loop.centre_codes(presets, loop.F_NOM + 1.6e6 + 44e3, 20e3, 400e3)
    assert (centred.acq, centred.trk) == (36, 34)
    assert f == pytest.approx(loop.F_NOM + 4e3)
    centred, f = loop.centre_codes(presets, loop.F_NOM - 1.6e6 - 44e3, 20e3, 400e3)
    assert (centred.acq, centred.trk) == (28, 30)


def test_decision_point_lies_between_the_two_decisions():
    skews = np.array([3.0, 9.0, 5.0, 12.0, 7.0]) * 1e-12
    early = np.array([True, False, True, False, True])
    assert loop.decision_point(skews, early) == pytest.approx(8e-12)
    assert loop.decision_point(skews[::-1], early[::-1]) == pytest.approx(8e-12)
    with pytest.raises(RuntimeError):
        loop.decision_point(skews, np.ones(5, dtype=bool))


def test_centring_on_tracking_alone_keeps_the_acquisition_code():
    centred, f = loop.centre_codes(loop.Presets(41, 35, 24), loop.F_NOM - 101e3, 20e3)
    assert (centred.acq, centred.trk) == (35, 19)
    assert f == pytest.approx(loop.F_NOM - 1e3)


# controller wrapper

def test_logic_cards_feed_the_feedback_clock_to_the_controller():
    cards = loop.logic_cards("logic.vvp", VDD, 70e-9).splitlines()
    bridge = next(line for line in cards if line.startswith("abridge_in"))
    assert bridge.startswith("abridge_in [fb_clk start manual early rst_n ref_clk] [d_fb d_start")
    assert any(line.startswith("actrl [d_fb d_start d_manual d_early d_rst d_clk]") for line in cards)


def test_build_logic_compiles_the_controller_wrapper(tmp_path):
    name = loop.build_logic(tmp_path, "logic_test", loop.Presets(41, 30, 20), gear1_cycles=0)
    assert name == "logic_test.vvp"
    assert (tmp_path / name).stat().st_size > 0


def test_build_logic_refuses_an_unknown_wrapper_or_name(tmp_path):
    with pytest.raises(RuntimeError):
        loop.build_logic(tmp_path, "logic_test", loop.Presets(40, 32, 32), top="pucon_dlf_cosim")
    with pytest.raises(ValueError):
        loop.build_logic(tmp_path, "Logic", loop.Presets(40, 32, 32))


def test_reset_release_reaches_the_reset_source():
    cards = loop.logic_cards("logic.vvp", VDD, 70e-9, reset_release=65e-9).splitlines()
    reset = next(line for line in cards if line.startswith("vrst"))
    assert reset == f"vrst rst_n 0 pwl( 0e-14 0 6500000e-14 0 6510000e-14 {VDD:g} )"
    default = next(line for line in loop.logic_cards("logic.vvp", VDD, 70e-9).splitlines() if line.startswith("vrst"))
    assert " 50000e-14 0 " in default  # the default release, 0.5 ns


# loop delay

def test_latch_delay_is_read_from_the_falling_reference_edge():
    t = trace(count=4)
    ref_edges = 1e-9 + T * np.arange(4)
    ref = square(t, ref_edges)
    # one decision changes 150 ps after its falling edge, the other 90 ps after
    early = np.zeros_like(t)
    early[(t >= ref_edges[0] + T / 2 + 150e-12) & (t < ref_edges[2] + T / 2 + 90e-12)] = VDD
    assert loop.latch_delays(t, ref, early, VDD)[1] == pytest.approx(150e-12, abs=2e-12)


def test_latch_delays_give_the_shortest_and_longest_in_either_order():
    t = trace(count=4)
    ref_edges = 1e-9 + T * np.arange(4)
    ref = square(t, ref_edges)
    for first, second in ((150e-12, 90e-12), (90e-12, 150e-12)):
        early = np.zeros_like(t)
        early[(t >= ref_edges[0] + T / 2 + first) & (t < ref_edges[2] + T / 2 + second)] = VDD
        assert loop.latch_delays(t, ref, early, VDD) == pytest.approx((90e-12, 150e-12), abs=2e-12)


EARLY_SDC = """set_input_delay -max 0.4 -clock clk_ref -clock_fall [get_ports early]
set_input_delay -min 0.05 -clock clk_ref -clock_fall [get_ports early]
"""


def test_early_window_reads_the_falling_edge_delays():
    assert loop.early_window(EARLY_SDC) == pytest.approx((0.05e-9, 0.4e-9))
    assert loop.early_window(loop.SDC.read_text())[0] <= loop.early_window(loop.SDC.read_text())[1]


@pytest.mark.parametrize("text", [
    EARLY_SDC.replace(" -clock_fall", ""),
    EARLY_SDC.splitlines()[0],
    EARLY_SDC + EARLY_SDC.splitlines()[1],
    EARLY_SDC.replace("0.05", "five"),
    EARLY_SDC.replace("0.05", "0.5"),
    "",
])
def test_early_window_refuses_a_garbled_sdc(text):
    with pytest.raises(ValueError):
        loop.early_window(text)


def test_latch_delay_without_a_change_fails():
    t = trace(count=4)
    ref = square(t, 1e-9 + T * np.arange(4))
    with pytest.raises(RuntimeError):
        loop.latch_delays(t, ref, np.zeros_like(t), VDD)


def test_delay_cycles_count_the_edge_that_first_reads_the_latch():
    assert loop.delay_cycles(150e-12) == 1
    assert loop.delay_cycles(T / 2 + 1e-12) == 2
    with pytest.raises(ValueError):
        loop.delay_cycles(0.0)


def test_reference_edges_keep_their_resolution_past_ten_microseconds():
    rising, falling = loop.reference_edges(2100, shift_from=5, shift=3.3e-12, step_at=1029, step=20e-12)
    text = loop.reference_cards(VDD, rising, falling)
    words = " ".join(line.lstrip("+") for line in text.splitlines() if not line.startswith("*"))
    values = words.split("pwl(")[1].split(")")[0].split()
    times = np.array([float(v) for v in values[0::2]])
    written = times[1::4]
    assert written[-1] > 25e-6
    assert np.max(np.abs(written - rising)) < 0.01e-12


def test_pwl_times_meant_as_one_instant_are_written_alike():
    # the manual release and a shifted reference edge a few 1e-21 s apart stopped the
    # transistor run when written at full precision; on the grid they are one number
    t = loop.FIRST_EDGE + 3.5 * loop.T_REF + 3.3e-12
    assert spice.pwl_time(t) == spice.pwl_time(t + 4e-21)
    # times one grid step apart stay apart, in the right order
    assert float(spice.pwl_time(t + 10e-15)) - float(spice.pwl_time(t)) == pytest.approx(10e-15, rel=1e-6)
    assert float(spice.pwl_time(t - 10e-15)) < float(spice.pwl_time(t))


def test_every_loop_pwl_is_on_the_grid():
    rising, falling = loop.reference_edges(8, shift_from=5, shift=3.3e-12)
    text = "\n".join([loop.reference_cards(VDD, rising, falling),
                      loop.logic_cards("x.vvp", VDD, manual_release=falling[4])])
    cards = " ".join(line.lstrip("+") for line in text.splitlines() if not line.startswith("*"))
    names = [part.split()[-3] for part in cards.split("pwl(")[:-1]]
    pwls = dict(zip(names, [part.split(")")[0].split() for part in cards.split("pwl(")[1:]]))
    assert sorted(pwls) == ["vmanual", "vrefsrc", "vrst", "vstart"]
    for words in pwls.values():
        for time in words[0::2]:
            assert time == "0e-14" or time.endswith("e-14")
            count = int(time[:-4])
            assert count >= 0
    # the manual release falls on the reference's falling edge exactly
    assert pwls["vmanual"][2] in pwls["vrefsrc"][0::2]


# saved vectors

def _saves_and_writes(deck):
    lines = deck.splitlines()
    saves = [i for i, line in enumerate(lines) if line.startswith("save ")]
    writes = [i for i, line in enumerate(lines) if line.startswith("wrdata ")]
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert len(saves) == 1 and len(writes) == 1
    assert saves[0] < tran < writes[0]
    return lines[saves[0]].split()[1:], lines[writes[0]].split()[2:]


def test_every_loop_deck_saves_only_the_vectors_it_writes(tmp_path):
    corner = loop.Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice")
    rising, falling = loop.reference_edges(8)
    fit = {"f_start": 2.56e9, "gain": 2e5, "preset_trk": 32, "phase": 0.0}
    decks = {
        "settling": loop.settling_deck(corner, "x.vvp", rising, falling, fit, falling[5], 1e-7, 2e-11, "@OUT@"),
        "transistor": loop.transistor_deck(corner, "x.vvp", rising, falling, falling[5], 1e-7, 8e-12, "@OUT@",
                                           ("xana.outp", "xana.outn")),
        "detector": loop.bbpd_offset_deck(corner, [0.0, 1e-12], 1e-10)[0],
        "behavioural": loop.behavioural_deck(VDD, "x.vvp", rising, falling, fit, falling[5], 1e-7, 2e-11),
    }
    for name, deck in decks.items():
        saved, written = _saves_and_writes(deck)
        assert saved == written, name
        assert {"v(ref_clk)", "v(fb_clk)", "v(early)"} <= set(saved), name
    saved, _ = _saves_and_writes(decks["transistor"])
    assert saved[-3:] == ["v(xana.outp)", "v(xana.outn)", "i(vdd)"]
    saved, written = _saves_and_writes(loop.bbpd_offset_deck(corner, [0.0], 1e-10, extra=["v(xbbpd.x)"])[0])
    assert saved == written == ["v(ref_clk)", "v(fb_clk)", "v(early)", "v(xbbpd.x)"]
    # the alignment runs read the clocks, and the tank in the transistor run
    align = loop.settling_deck(corner, "x.vvp", rising, falling, fit, 1e-6, 1e-7, 2e-11, "@OUT@",
                               vectors=loop.ALIGN_VECTORS)
    assert _saves_and_writes(align) == (["v(ref_clk)", "v(fb_clk)"],) * 2
    align = loop.transistor_deck(corner, "x.vvp", rising, falling, 1e-6, 1e-7, 8e-12, "@OUT@",
                                 ("xana.outp", "xana.outn"), vectors=["v(ref_clk)", "v(fb_clk)", "v(xana.outp)"])
    assert _saves_and_writes(align) == (["v(ref_clk)", "v(fb_clk)", "v(xana.outp)"],) * 2


def _bridged_pins(deck):
    text = " ".join(line.lstrip("+") for line in deck.splitlines())
    card = text[text.index("abridge_out ["):]
    return card.split("[")[2].split("]")[0].split()


def _code_at(deck, voltages):
    """Value of the deck's code node for the given node voltages."""
    lines = deck.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("bcode code 0 v ="))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    expression = "".join(line.lstrip("+") for line in lines[start:end])[len("bcode code 0 v ="):]
    for name in sorted(voltages, key=len, reverse=True):
        expression = expression.replace(f"v({name})", repr(voltages[name]))
    return eval(expression)


def test_the_settling_deck_bridges_only_the_count_that_its_oscillator_reads(tmp_path):
    corner = loop.Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice")
    rising, falling = loop.reference_edges(8)
    fit = {"f_start": 2.56e9, "gain": 2e5, "preset_trk": 32, "phase": 0.0}
    settle = loop.settling_deck(corner, "x.vvp", rising, falling, fit, falling[5], 1e-7, 2e-11, "@OUT@")
    assert _bridged_pins(settle) == [f"count{i}" for i in range(6, -1, -1)]
    text = " ".join(line.lstrip("+") for line in settle.splitlines())
    assert "actrl [d_fb d_early d_rst d_clk] [ d_count6 d_count5" in text
    assert "abridge_in [fb_clk early rst_n ref_clk]" in text
    # the manual and start pins of the transistor run's wrapper are not there
    assert "vmanual" not in text and "vstart" not in text
    transistor = loop.transistor_deck(corner, "x.vvp", rising, falling, falling[5], 1e-7, 8e-12, "@OUT@",
                                      ("xana.outp", "xana.outn"))
    assert _bridged_pins(transistor) == loop.logic_outputs()
    with pytest.raises(ValueError):
        loop.logic_cards("x.vvp", VDD, 1e-8, analog=["trk0", "nopin"])


def test_the_code_node_reads_the_count_and_the_pins_alike(tmp_path):
    corner = loop.Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice")
    rising, falling = loop.reference_edges(8)
    fit = {"f_start": 2.56e9, "gain": 2e5, "preset_trk": 32, "phase": 0.0}
    settle = loop.settling_deck(corner, "x.vvp", rising, falling, fit, falling[5], 1e-7, 2e-11, "@OUT@")
    transistor = loop.transistor_deck(corner, "x.vvp", rising, falling, falling[5], 1e-7, 8e-12, "@OUT@",
                                      ("xana.outp", "xana.outn"))
    for code in (0, 1, 37, 26, 64):
        count = {f"count{i}": VDD * ((code >> i) & 1) for i in range(loop.COUNT_BITS)}
        pins = {f"trk{i}": VDD * (i < code) for i in range(64)}
        assert _code_at(settle, count) == pytest.approx(code, abs=1e-12)
        assert _code_at(transistor, pins) == pytest.approx(code, abs=1e-12)
    # halfway along a dac edge from 31 to 32, every bit halfway, the code is halfway too
    halfway = {f"count{i}": VDD / 2 for i in range(loop.COUNT_BITS - 1)}
    halfway["count6"] = 0.0
    assert _code_at(settle, halfway) == pytest.approx(31.5, abs=1e-12)


def test_the_settling_deck_needs_a_controller_that_gives_the_count(tmp_path):
    corner = loop.Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(ValueError):
        loop.settling_run(corner, tmp_path, loop.Presets(40, 32, 32), 2.56e9, 60e3, 0.0, 10)
