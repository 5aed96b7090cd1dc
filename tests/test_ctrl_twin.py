import random
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from model import ctrl
from model.lock_detect import LockDetect
from model.monitor import Monitor

ROOT = Path(__file__).resolve().parents[1]

PVT_STEP = 0.0028
ACQ_STEP = 6.6e-4
TRK_STEP = 2.4e-5


class Plant:
    """Feedback phase in reference cycles, from the codes the controller drives."""

    def __init__(self, offset, seed, mid_cycle=False):
        self.offset = offset
        # locks with the feedback edges half a cycle from the reference's rising edges, where the
        # monitor's count is never ambiguous, in place of on them
        self.mid_cycle = mid_cycle
        self.phase = 0.49 if mid_cycle else 0.3
        self.random = random.Random(seed)
        self.noise = 0.02
        self.extra = 0.0
        self.ramp = 0.0

    def advance(self, twin):
        self.extra += self.ramp
        ratio = 1.0 + self.offset + self.extra - PVT_STEP * (twin.pvt_code - 40) \
            - ACQ_STEP * (twin.acq_code - 32) - TRK_STEP * (twin.trk_code - 32)
        if not twin.dco_en:
            ratio = 0.0
        old = self.phase
        self.phase += ratio
        edges = int(self.phase) - int(old)
        lead = self.phase - int(self.phase)
        early = lead >= 0.5 if self.mid_cycle else lead < 0.5
        if self.random.random() < self.noise:
            early = not early
        return int(early), min(edges, 3)


class Stimulus:
    def __init__(self, twin):
        self.twin = twin
        self.lines = []
        self.fb_count = 0
        self.pending = []

    def queue_read(self, address):
        self.pending += [(1, 0, 0, address, 0), (1, 1, 0, address, 0)]

    def queue_write(self, address, data):
        self.pending += [(1, 0, 1, address, data), (1, 1, 1, address, data)]

    def cycle(self, early, edges, rst_n=1):
        # The replay puts a line's feedback edges after the last falling edge of the reference
        # and before its rising edge, so the edge sees the count of the lines before.
        bus = self.pending.pop(0) if self.pending else (0, 0, 0, 0, 0)
        self.lines.append((rst_n, early, edges) + bus)
        self.twin.step(early, self.fb_count, rst_n, *bus)
        self.fb_count = 0 if not rst_n else (self.fb_count + edges) & 0xFFFF

    def write(self, path):
        with open(path, "w") as handle:
            for line in self.lines:
                handle.write("%d %d %d %d %d %d %d %x\n" % line)


def snapshot(twin):
    return (twin.pvt, twin.acq, twin.trk, twin.ibias, twin.dco_en, twin.locked, twin.cal_fail, twin.mon_flag,
            twin.prdata, twin.pready, twin.pslverr, twin.state, twin.integral, twin.acq_integral, twin.fb_sync, twin.ref_count, twin.d0)


FIELDS = ["pvt", "acq", "trk", "ibias", "dco_en", "locked", "cal_fail", "mon_flag", "prdata", "pready",
          "pslverr", "state", "integral", "acq_integral", "fb_sync", "ref_count", "d0"]


def closed_loop(twin, cycles, offset, seed, bus_rate=0.05, events=()):
    """Run the twin around the plant and record the stimulus and the twin's outputs."""
    rng = random.Random(seed)
    plant = Plant(offset, seed)
    stimulus = Stimulus(twin)
    expected = []
    events = dict(events)
    for n in range(cycles):
        event = events.get(n)
        rst_n = 1
        if event == "reset" or n < 2:
            rst_n = 0
        elif event == "stuck":
            plant.noise = -1.0
            plant.extra = 2e-4
        elif event == "free":
            plant.noise = 0.02
            plant.extra = 0.0
            plant.ramp = 0.0
        elif event == "slip":
            plant.phase += 2.0
        elif event == "drift_up":
            plant.ramp = 1.5e-7
        elif event == "drift_down":
            plant.ramp = -1.5e-7
        elif isinstance(event, tuple) and event[0] == "offset":
            plant.offset = event[1]
        elif isinstance(event, tuple):
            stimulus.queue_write(*event)
        if not stimulus.pending and rng.random() < bus_rate:
            stimulus.queue_read(4 * rng.randrange(12) + (1 if rng.random() < 0.05 else 0))
        early, edges = plant.advance(twin)
        stimulus.cycle(early, edges, rst_n)
        expected.append(snapshot(twin))
    return stimulus, expected


def chaos(twin, cycles, seed):
    """Random levels, feedback edges, register traffic and resets, without a plant."""
    rng = random.Random(seed)
    stimulus = Stimulus(twin)
    expected = []
    bias = 0.5
    for n in range(cycles):
        if n % 512 == 0:
            bias = rng.choice([0.5, 0.5, 0.1, 0.9, 0.0, 1.0])
        rst_n = 0 if rng.random() < 0.0005 or n < 2 else 1
        if not stimulus.pending:
            pick = rng.random()
            if pick < 0.03:
                stimulus.queue_read(rng.randrange(64))
            elif pick < 0.036:
                address = 4 * rng.randrange(12)
                data = rng.getrandbits(32)
                if address == ctrl.CTRL:
                    data = (data & ~0x01) | 1 if rng.random() < 0.9 else data
                    data &= ~0x100 if rng.random() < 0.7 else ~0
                stimulus.queue_write(address, data)
        early = int(rng.random() < bias)
        edges = rng.choice([1, 1, 1, 1, 1, 1, 0, 2])
        stimulus.cycle(early, edges, rst_n)
        expected.append(snapshot(twin))
    return stimulus, expected


def replay(stimulus, expected, name, parameters, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    stimulus_path = folder / f"{name}.stim"
    outputs_path = folder / f"{name}.out"
    vvp = folder / f"{name}.vvp"
    stimulus.write(stimulus_path)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    top = "tb_pucon_ctrl_replay"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top]
    for key, value in parameters.items():
        command += ["-P", f"{top}.{key}={value}"]
    command += sources + [str(ROOT / "tb" / "tb_pucon_ctrl_replay.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus_path}", f"+outputs={outputs_path}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    lines = outputs_path.read_text().splitlines()
    assert len(lines) == len(expected), run.stdout
    for n, (line, twin) in enumerate(zip(lines, expected)):
        words = line.split()
        if any(c in line for c in "xXzZ"):
            pytest.fail(f"{name}: unknown output at cycle {n}: {line}")
        rtl = tuple(int(word, 16) for word in words)
        if rtl != twin:
            diff = [f"{field} rtl {a:x} twin {b:x}" for field, a, b in zip(FIELDS, rtl, twin) if a != b]
            pytest.fail(f"{name}: cycle {n}: " + ", ".join(diff))
    return lines


# the RTL against the twin

def test_cold_start_matches_the_rtl(tmp_path):
    twin = ctrl.Ctrl()
    events = {30000: "slip", 36000: "stuck", 36400: "free", 52000: "drift_up", 60000: (ctrl.CTRL, 0x199),
              61000: (ctrl.GAINS, ctrl.gains_word(kp2=-1, ki2=6)), 70000: "reset"}
    stimulus, expected = closed_loop(twin, 76000, offset=0.031, seed=3, events=events)
    states = {line[11] for line in expected}
    assert {ctrl.SEARCH, ctrl.ACQUIRE, ctrl.TRACK1, ctrl.TRACK2, ctrl.CALIBRATE} <= states
    assert any(line[5] for line in expected)
    replay(stimulus, expected, "cold", {}, tmp_path)


def test_warm_starts_and_manual_mode_match_the_rtl(tmp_path):
    warm2 = ctrl.ctrl_word(mode=1)
    parameters = {"CTRL_RESET": warm2, "GAINS_RESET": ctrl.gains_word(gear1_cycles=0),
                  "PRESET_RESET": ctrl.preset_word(40, 32, 44), "BIAS_CYCLES": 20}
    twin = ctrl.Ctrl(**parameters)
    events = {3000: (ctrl.CTRL, ctrl.ctrl_word(mode=2)), 3400: (ctrl.PRESET, ctrl.preset_word(39, 33, 45)),
              4000: (ctrl.GAINS, ctrl.gains_word(gear1_cycles=300)), 4100: (ctrl.CTRL, ctrl.ctrl_word(mode=1)),
              9000: "drift_down", 13000: "drift_up", 21000: "free", 24000: (ctrl.RECENTRE, ctrl.recentre_word(20 << 10, 36 << 10)),
              26000: (ctrl.CTRL, ctrl.ctrl_word(enable=0)), 26100: (ctrl.CTRL, ctrl.ctrl_word(mode=1))}
    stimulus, expected = closed_loop(twin, 32000, offset=0.0003, seed=5, events=events)
    states = {line[11] for line in expected}
    assert {ctrl.MANUAL, ctrl.TRACK1, ctrl.TRACK2, ctrl.RECENTRE, ctrl.CALIBRATE, ctrl.OFF} <= states
    replay(stimulus, expected, "warm", parameters, tmp_path)


def test_acquisition_misses_and_band_search_failure_match_the_rtl(tmp_path):
    # gear 2 as this scenario was written for (KP 2^-3 without the quarter bit): the tracking
    # before the offset jump sets where the restart's searches land, and with these gains
    # they run out of range to the band search failure that this replay is for
    parameters = {"SEARCH_RESET": 23, "BIAS_CYCLES": 20, "GAINS_RESET": ctrl.gains_word(kp2=-3)}
    twin = ctrl.Ctrl(**parameters)
    events = {9000: ("offset", 0.25), 9001: (ctrl.CTRL, ctrl.ctrl_word() | 0x100)}
    stimulus, expected = closed_loop(twin, 28000, offset=0.02, seed=7, events=events)
    assert max(line[6] for line in expected) == 1
    assert ctrl.FAIL in {line[11] for line in expected}
    replay(stimulus, expected, "misses", parameters, tmp_path)


def test_lock_on_a_run_past_the_count_saturation_matches_the_rtl(tmp_path):
    # LOCK_CHANGES of zero, which only the reset parameter can set now, lets a stuck detector lock.
    # The detector sticks through manual mode until the run count saturates at 1,023, and the
    # warm start that follows must lose lock at the first locked edge.
    parameters = {"CTRL_RESET": ctrl.ctrl_word(mode=2), "GAINS_RESET": ctrl.gains_word(gear1_cycles=0),
                  "LOCKCFG_RESET": ctrl.LOCKCFG_DEFAULT & ~0x3F, "BIAS_CYCLES": 20}
    twin = ctrl.Ctrl(**parameters)
    stimulus = Stimulus(twin)
    expected = []
    runs = []
    for n in range(2400):
        if n == 1400:
            stimulus.queue_write(ctrl.CTRL, ctrl.ctrl_word(mode=1))
        stimulus.cycle(1, 1, 0 if n < 2 else 1)
        expected.append(snapshot(twin))
        runs.append(twin.lock.run)
    locked = [line[5] for line in expected]
    rises = [n for n in range(1, len(locked)) if locked[n] and not locked[n - 1]]
    assert max(runs[:1400]) == 1023 and rises
    assert all(locked[n + 1] == 0 for n in rises) and twin.losses == len(rises)
    replay(stimulus, expected, "saturated", parameters, tmp_path)


@pytest.mark.parametrize("acq, trk, ramp", [(64, 48, -5e-8), (0, 14, 5e-8)])
def test_calibration_at_a_rail_waits_until_its_step_fits_and_matches_the_rtl(acq, trk, ramp, tmp_path):
    # Locked at an acquisition rail with I where the one step that the rail leaves would take I
    # past its own rail. A drift then moves I toward the middle, and stops when calibration starts.
    parameters = {"CTRL_RESET": ctrl.ctrl_word(mode=1), "PRESET_RESET": ctrl.preset_word(40, acq, trk),
                  "BIAS_CYCLES": 20}
    twin = ctrl.Ctrl(**parameters)
    plant = Plant(ACQ_STEP * (acq - 32) + TRK_STEP * (trk + 0.5 - 32), seed=9, mid_cycle=True)
    stimulus = Stimulus(twin)
    expected = []
    states = []
    integrals = []
    for n in range(20000):
        plant.ramp = ramp if twin.locked and twin.state == ctrl.TRACK2 and not twin.cal_done else 0.0
        integrals.append(twin.integral)
        early, edges = plant.advance(twin)
        stimulus.cycle(early, edges, 0 if n < 2 else 1)
        expected.append(snapshot(twin))
        states.append(twin.state)
        if twin.cal_done and len(states) > states.index(ctrl.CALIBRATE) + 3000:
            break
    locked = [line[5] for line in expected]
    first_lock = locked.index(1)
    entered = states.index(ctrl.CALIBRATE)
    assert twin.cal_done and twin.losses == 0 and all(locked[first_lock:])

    # integrals[n] is I before edge n, on which the step into CALIBRATE was decided
    if acq == 64:
        fits = [value + ctrl.RATIO_DEFAULT + ctrl.RAIL_ROOM <= ctrl.INTEGRAL_TOP for value in integrals]
    else:
        fits = [value >= ctrl.RATIO_DEFAULT + ctrl.RAIL_ROOM for value in integrals]
    assert fits[entered] and not any(fits[first_lock:entered])
    assert entered - first_lock > 1000 and all(state == ctrl.TRACK2 for state in states[first_lock:entered])

    # the one ratio measured away from the rail is the plant's, 27.5 tracking steps
    measured = twin.ratio_down if acq == 64 else twin.ratio_up
    assert abs(measured / ctrl.ONE - ACQ_STEP / TRK_STEP) < 1.0
    replay(stimulus, expected, f"rail_{acq}", parameters, tmp_path)


def test_random_traffic_matches_the_rtl(tmp_path):
    twin = ctrl.Ctrl(BIAS_CYCLES=40)
    stimulus, expected = chaos(twin, 40000, seed=11)
    replay(stimulus, expected, "chaos", {"BIAS_CYCLES": 40}, tmp_path)


def test_a_changed_output_is_reported(tmp_path):
    twin = ctrl.Ctrl()
    stimulus, expected = closed_loop(twin, 400, offset=0.0, seed=1)
    broken = list(expected)
    broken[300] = (broken[300][0] ^ 1,) + broken[300][1:]
    with pytest.raises(pytest.fail.Exception, match="cycle 300"):
        replay(stimulus, broken, "broken", {}, tmp_path)


def test_twin_runs_fast_enough_for_the_model():
    twin = ctrl.Ctrl(CTRL_RESET=ctrl.ctrl_word(mode=1), GAINS_RESET=ctrl.gains_word(gear1_cycles=0))
    rng = random.Random(2)
    samples = [rng.random() < 0.5 for _ in range(60000)]
    begin = time.process_time()
    count = 0
    for early in samples:
        count += 1
        twin.step(early, count)
    rate = len(samples) / (time.process_time() - begin)
    assert rate > 30000


# parts of the twin with known answers

def test_sigma_delta_mean_equals_the_filter_output():
    twin = ctrl.Ctrl(CTRL_RESET=ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0),
                     GAINS_RESET=ctrl.gains_word(kp2=-3, ki2=10, gear1_cycles=0),
                     PRESET_RESET=ctrl.preset_word(40, 32, 30), BIAS_CYCLES=1)
    count = 0
    for _ in range(4):
        twin.step(0, count)
    assert twin.state == ctrl.TRACK2
    codes = outputs = 0
    taken = 0
    for n in range(1024):
        early = int(n % 4 != 0)
        count += 1
        twin.step(early, count)
        # the filter acts on the decision that the edge before took
        codes += twin.trk_code
        outputs += twin.integral + (1 if taken else -1) * (ctrl.ONE >> 3)
        taken = early
    # the accumulator starts at zero, so the sums differ by less than one code
    assert twin.state == ctrl.TRACK2 and twin.losses == 0
    assert abs(codes * ctrl.ONE - outputs) < ctrl.ONE
    assert codes % 1024 != 0


def test_sigma_delta_turns_a_quarter_code_into_one_carry_in_four():
    twin = ctrl.Ctrl(CTRL_RESET=ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0),
                     GAINS_RESET=ctrl.gains_word(kp2=-2, ki2=10, gear1_cycles=0),
                     PRESET_RESET=ctrl.preset_word(40, 32, 30), BIAS_CYCLES=1)
    for _ in range(4):
        twin.step(1, 0)
    assert twin.state == ctrl.TRACK2
    codes = []
    for n in range(64):
        twin.step(n % 2, 0)
        codes.append(twin.trk_code)
    assert set(codes) <= {29, 30, 31}
    assert sum(codes) / 64 == pytest.approx(30.0, abs=1 / 32)


def test_gray_code_round_trip_and_single_bit_steps():
    for value in list(range(2048)) + [0xFFFF, 0x8000, 0x7FFF]:
        assert ctrl.binary(ctrl.gray(value)) == value
        step = ctrl.gray(value) ^ ctrl.gray((value + 1) & 0xFFFF)
        assert step and step & (step - 1) == 0
    assert ctrl.gray(5) == 0b111


def test_feedback_count_of_a_falling_edge_reaches_the_logic_at_the_next_edge():
    twin = ctrl.Ctrl(BIAS_CYCLES=10 ** 4)
    for _ in range(3):
        twin.step(0, 0)
    assert twin.fb_sync == 0
    twin.step(0, 5)
    assert twin.fb_sync == 5
    twin.step(0, 7)
    assert twin.fb_sync == 7


def test_count_error_is_scaled_to_sixteenths_over_1024_cycles():
    assert ctrl.count_error(260, 256, 511, 6) == 256
    assert ctrl.count_error(510, 512, 1023, 5) == -64
    assert ctrl.count_error(1025, 1024, 2047, 4) == 16
    assert ctrl.count_error(0, 256, 511, 6) == -256 * 64
    assert ctrl.count_error(2000, 256, 511, 6) == 511 * 64


def search_to_acquisition(offset, step=ctrl.SEARCH_DEFAULT):
    twin = ctrl.Ctrl(SEARCH_RESET=step, BIAS_CYCLES=4)
    plant = Plant(offset, 0)
    plant.noise = 0.0
    count = 0
    for _ in range(4000):
        early, edges = plant.advance(twin)
        count += edges
        twin.step(early, count)
        if twin.state == ctrl.ACQUIRE:
            return twin
    raise AssertionError("the band search did not end")


def best_code(offset):
    return min(range(80), key=lambda code: abs(offset - PVT_STEP * (code - 40)))


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012, 0.06, -0.06, 0.09])
def test_band_search_lands_within_one_code_of_the_best(offset):
    twin = search_to_acquisition(offset)
    assert abs(twin.pvt_code - best_code(offset)) <= 1


def test_band_search_uses_the_measured_step_after_a_long_jump():
    # the default step is half the true one, so the first jump overshoots twice over
    twin = search_to_acquisition(0.06, step=23)
    assert twin.step_codes >= 16
    assert abs(twin.pvt_code - best_code(0.06)) <= 1


def test_band_search_keeps_the_default_step_after_a_short_jump():
    twin = search_to_acquisition(0.012)
    assert twin.step_codes == 1 and twin.step_size == ctrl.SEARCH_DEFAULT


def test_divider_matches_floor_division_and_saturates_on_zero():
    assert ctrl.divide(1000, 46) == 21
    assert ctrl.divide(45, 46) == 0
    assert ctrl.divide(5, 0) == ctrl.DIVIDE_MASK


def acquisition_window_end(acq_integral, window_sum, ratio_up, ratio_down):
    """A twin in the acquisition gear one edge before the end of a window that passes the settling test."""
    twin = ctrl.Ctrl(RECENTRE_RESET=ctrl.recentre_word(ratio_up, ratio_down))
    twin.reset_sync = 3
    twin.state = ctrl.ACQUIRE
    twin.count = 1023
    twin.lock.window = 63
    twin.lock.changes = 12
    twin.acq_integral = acq_integral
    twin.acq_mark = acq_integral >> 10
    twin.acq_window_sum = window_sum
    return twin


# the integral steps to 31.75 and the bank code to 32 on this edge, so the
# window holds 1933 + 32, 1983 + 32 and 2048 + 32 sixty-fourths of a code
@pytest.mark.parametrize("window_sum, acq, integral", [
    (1933, 31, 32 - 19 / 64 * 36),
    (1983, 31, 32 + 31 / 64 * 20),
    (2048, 33, 32 - 32 / 64 * 36),
])
def test_hand_over_rounds_the_mean_bank_code_and_presets_the_remainder(window_sum, acq, integral):
    twin = acquisition_window_end(int(31.5 * ctrl.ONE), window_sum, 20 << 10, 36 << 10)
    twin.step(1, 0)
    assert twin.state == ctrl.TRACK1
    assert twin.acq_code == acq
    assert twin.integral == integral * ctrl.ONE
    assert twin.trk_code == int(integral)
    assert twin.acq_window_sum == 0


def test_hand_over_waits_for_the_settling_test():
    twin = acquisition_window_end(int(31.5 * ctrl.ONE), 1933, 20 << 10, 36 << 10)
    twin.lock.changes = 3
    twin.step(1, 0)
    assert twin.state == ctrl.ACQUIRE
    assert twin.acq_window_sum == 0


def hand_over_residual(offset, seed):
    """Frequency left at the hand-over with the preset integral, in acquisition steps."""
    twin = ctrl.Ctrl(BIAS_CYCLES=4)
    plant = Plant(offset, seed)
    count = 0
    for _ in range(20000):
        early, edges = plant.advance(twin)
        count += edges
        before = twin.state
        twin.step(early, count)
        if before == ctrl.ACQUIRE and twin.state == ctrl.TRACK1:
            ratio = plant.offset - PVT_STEP * (twin.pvt_code - 40) - ACQ_STEP * (twin.acq_code - 32) \
                - TRK_STEP * (twin.integral / ctrl.ONE - 32)
            return ratio / ACQ_STEP
    raise AssertionError("no hand-over to tracking gear 1")


def test_hand_over_leaves_a_quarter_of_an_acquisition_step_at_most():
    # the plant's ratio is 27.5 tracking steps an acquisition step, near the default 28
    residuals = [hand_over_residual(0.0014 * n / 8 + 0.0001, seed=20 + n) for n in range(8)]
    assert max(abs(value) for value in residuals) < 0.25, residuals


def test_window_half_width_covers_the_ratio():
    for whole in range(4, 40):
        ratio = (whole << 10) + 1023
        assert 2 * ctrl.window_half(ratio) * ctrl.ONE >= ratio + 8 * ctrl.ONE


def test_bus_errors():
    assert ctrl.Ctrl.bus_error(0x2C, 0)
    assert ctrl.Ctrl.bus_error(0x01, 0)
    assert ctrl.Ctrl.bus_error(ctrl.STATUS, 1)
    assert not ctrl.Ctrl.bus_error(ctrl.STATUS, 0)
    assert not ctrl.Ctrl.bus_error(ctrl.SEARCH_REG, 1)
    # LOSS_RUN is refused below its reset value of 40 and above 48, on writes only
    assert ctrl.LOSS_RUN_LOW == ctrl.LOSS_RUN_DEFAULT == (ctrl.LOCKCFG_DEFAULT >> 8) & 0x3F == 40
    assert not ctrl.Ctrl.bus_error(ctrl.LOCKCFG, 1, ctrl.LOCKCFG_DEFAULT)
    for run, refused in ((39, True), (40, False), (48, False), (49, True), (24, True), (0, True)):
        word = (ctrl.LOCKCFG_DEFAULT & ~(0x3F << 8)) | (run << 8)
        assert ctrl.Ctrl.bus_error(ctrl.LOCKCFG, 1, word) == refused
        assert not ctrl.Ctrl.bus_error(ctrl.LOCKCFG, 0, word)
    # and so is LOCK_CHANGES of zero
    for changes, refused in ((0, True), (1, False), (63, False)):
        word = (ctrl.LOCKCFG_DEFAULT & ~0x3F) | changes
        assert ctrl.Ctrl.bus_error(ctrl.LOCKCFG, 1, word) == refused
        assert not ctrl.Ctrl.bus_error(ctrl.LOCKCFG, 0, word)
    assert not ctrl.Ctrl.bus_error(ctrl.GAINS, 1, ctrl.LOCKCFG_DEFAULT & ~0x3F)


def test_a_garbled_stimulus_fails(tmp_path):
    twin = ctrl.Ctrl()
    stimulus, expected = closed_loop(twin, 400, offset=0.0, seed=1)
    write = stimulus.write

    def garbled(path):
        write(path)
        lines = Path(path).read_text().splitlines()
        lines[200] = "1 1 one 0 0 0 0 0"
        Path(path).write_text("\n".join(lines) + "\n")

    stimulus.write = garbled
    with pytest.raises(AssertionError):
        replay(stimulus, expected, "garbled", {}, tmp_path)


def test_kp_quarter_bit():
    # 2^-3 is 128/1024 codes, and the quarter bit adds 32: 5/32 of a code
    assert ctrl.kp_value(5) == 128 and ctrl.kp_value(5, 1) == 160
    assert ctrl.kp_value(2, 1) == 5120 and ctrl.kp_value(4, 1) == 80
    assert ctrl.kp_fields(-3 + ctrl.QUARTER) == (5, 1)
    assert ctrl.kp_fields(2) == (2, 0)
    assert ctrl.gains_word(kp2=-3 + ctrl.QUARTER, kp1=2 + ctrl.QUARTER, gear1_cycles=0) & 0xFFFF == 0x3A8D
    for wrong in (-3.5, -5, 3):
        with pytest.raises(ValueError):
            ctrl.kp_fields(wrong)
    assert ctrl.kp_text(ctrl.GEAR2_KP_LOG2) == "2^-3 x 1.25"


# the lock detector's one-sided test and the monitor's slip count

def equal_decisions_to_loss(level, config=ctrl.LOCKCFG_DEFAULT):
    """Decisions of one level in a row, after alternating ones that end on
    that level, until the one-sided test fires. The run counts its first."""
    lock = LockDetect()
    for n in range(9):
        decision = (n + level) % 2
        lock.decide(decision, 32, config)
        lock.commit(decision, 0, 0, 0)
    assert lock.early_last == level
    for run in range(2, 2000):
        lock.decide(level, 32, config)
        if lock.one_sided:
            return run
        lock.commit(level, 0, 0, 0)
    return None


@pytest.mark.parametrize("level", [0, 1])
def test_one_sided_test_fires_on_the_640th_equal_decision(level):
    assert equal_decisions_to_loss(level) == 16 * ctrl.LOSS_RUN_DEFAULT == 640
    longest = (ctrl.LOCKCFG_DEFAULT & ~(0x3F << 8)) | (ctrl.LOSS_RUN_HIGH << 8)
    assert equal_decisions_to_loss(level, longest) == 768


@pytest.mark.parametrize("level", [0, 1])
def test_one_sided_test_holds_at_the_saturated_run(level):
    lock = LockDetect()
    for n in range(1500):
        lock.decide(level, 32, ctrl.LOCKCFG_DEFAULT)
        assert lock.one_sided == (n >= 639)
        lock.commit(level, 0, 0, 0)
    assert lock.run == 1023
    lock.decide(1 - level, 32, ctrl.LOCKCFG_DEFAULT)
    assert not lock.one_sided


def test_a_sign_change_restarts_the_run_and_a_change_of_state_does_not():
    lock = LockDetect()
    for n in range(700):
        decision = 1 if n != 400 else 0
        lock.decide(decision, 32, ctrl.LOCKCFG_DEFAULT)
        assert not lock.one_sided
        lock.commit(decision, n == 200, 0, n == 300)
    assert lock.run == 700 - 401


def monitor_in_lock(extra_at=None, extra=0, cycles=40):
    """The monitor with one feedback edge a cycle, locked at cycle 4, and
    extra edges counted from cycle extra_at on. Returns mon_flag by cycle."""
    monitor = Monitor()
    flags = []
    count = 0
    for n in range(cycles):
        count += 1 + (extra if n == extra_at else 0)
        monitor.commit(count, n == 4)
        flags.append(monitor.mon_flag)
    return flags


def test_monitor_flags_a_slip_of_one_count_either_way():
    assert not any(monitor_in_lock())
    for extra in (1, -1):
        flags = monitor_in_lock(20, extra)
        # the count of a falling edge is seen at the next rising edge, and the flag a rising edge later
        assert not any(flags[:21]) and all(flags[21:])
