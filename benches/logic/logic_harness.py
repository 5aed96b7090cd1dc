import hashlib
import os
import sys
from collections import deque
from pathlib import Path

import numpy as np

from cocotb import simulator
from cocotb.triggers import FallingEdge, ReadWrite, RisingEdge, Timer

from logic_measure import PINS_WIDTH, T_REF_PS, Checks, PinError, Pins, decode_bus, edge_delays, pvt_code, thermometer_code

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model import plant as model_plant  # noqa: E402

# typical parameters until the model bench writes measured ones
PARAMS_FILE = ROOT / "tests" / "cases" / "model" / "params_tt.json"

APB_TIMEOUT = 16
RESET_CYCLES = 4
SYNC_CYCLES = 3
DEPOSIT = 0
# runs at least this long go through bare simulator callbacks
CHAINED = 64
# whole pins words kept decoded; a few lanes in lock repeat a few hundred
BUS_WORDS = 4096

# internal registers that the twin cases compare with the twin's, by their path in pucon_ctrl
COMPARED = ("state", "integral", "acq_integral", "sd_acc", "monitor.gray_sync", "monitor.ref_count", "monitor.d0",
            "prdata", "pready", "pslverr")
# the monitor samples the feedback count on the reference's falling edge
HALF_PS = T_REF_PS // 2

REGISTERS = {"CTRL": 0x00, "GAINS": 0x04, "PRESET": 0x08, "RECENTRE": 0x0C, "LOCKCFG": 0x10,
             "SEARCH": 0x14, "STATUS": 0x18, "CODES": 0x1C, "FREQ_ERR": 0x20, "MONITOR": 0x24,
             "INTEGRAL": 0x28}


def results_folder():
    folder = Path(os.environ.get("LOGIC_RESULTS", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def load_params():
    return model_params.load(os.environ.get("LOGIC_PARAMS", PARAMS_FILE))


def case_part():
    """The part of a case that runs in several simulators, or None."""
    part = os.environ.get("LOGIC_PART")
    return None if part is None else int(part)


def case_lanes(width):
    """The lanes that a case uses, the first of the simulation's width."""
    lanes = int(os.environ.get("LOGIC_LANES", width))
    if not 1 <= lanes <= width:
        raise ValueError(f"a case of {lanes} lanes does not fit a simulation of {width}")
    return lanes


def case_name(name):
    return name if case_part() is None else f"{name}.{case_part()}"


def bits(handle):
    """A signal's value as a string of 0, 1, x and z, most significant first.
    LogicArray builds one object a bit, which costs milliseconds a cycle on
    the wide pins bus, so the simulator's string is read directly."""
    try:
        return handle._handle.get_signal_val_binstr().lower()
    except AttributeError:
        return str(handle.value).lower()


class Plants:
    """One plant a lane: the model's scalar plant for a few lanes, its
    vector plant for many. Offsets are in Hz and may change between cycles."""

    VECTOR_LANES = 8

    # codes of the vector plant's lanes that no controller follows
    IDLE_CODES = (40, 32, 32)

    def __init__(self, params, lanes, phase=0.0, offset=0.0, noise_on=True, seed=1, follow=None):
        """follow picks the lanes of a vector plant that the bench's lanes
        are, in order. The plant steps every lane, the others on IDLE_CODES,
        so that each followed lane meets the noise it meets in a bench of all
        the plant's lanes."""
        phases = np.broadcast_to(np.asarray(phase, dtype=float), (lanes,))
        offsets = np.broadcast_to(np.asarray(offset, dtype=float), (lanes,))
        self.vector = lanes >= self.VECTOR_LANES
        self.follow = list(range(lanes)) if follow is None else list(follow)
        if not self.follow or not set(self.follow) <= set(range(lanes)) or len(set(self.follow)) != len(self.follow):
            raise ValueError(f"lanes {self.follow} are not distinct lanes of a plant of {lanes}")
        if not self.vector and len(self.follow) != lanes:
            raise ValueError("only the vector plant follows some of its lanes")
        self.lanes = len(self.follow)
        self.plant_lanes = lanes
        if self.vector:
            self.plant = model_plant.Plant(params, lanes, phases, offsets.copy(), noise_on, seed)
            self.codes = np.array([np.full(lanes, code) for code in self.IDLE_CODES])
            self.window = np.array(self.follow)
        else:
            self.singles = [model_plant.SinglePlant(params, phases[lane], offsets[lane], noise_on, seed + lane)
                            for lane in range(lanes)]
        self.started = False
        self.parked = set()

    def park(self, lane):
        """Stops stepping a lane of the scalar plants, whose controller is held
        in reset. Each scalar plant has its own noise, so the others step on as
        they would have."""
        if self.vector:
            raise ValueError("the vector plant steps every lane")
        self.parked.add(lane)

    def set_offset(self, lane, value):
        if self.vector:
            self.plant.offset[self.follow[lane]] = value
        else:
            self.singles[lane].offset_single = float(value)

    def offset(self, lane):
        return float(self.plant.offset[self.follow[lane]]) if self.vector else self.singles[lane].offset_single

    def step(self, pvt, acq, trk, temp):
        """Advance one reference cycle. Returns, a lane each, the detector
        sample at the next edge, the feedback edge times and the frequency."""
        self.started = True
        if self.vector:
            temps = np.broadcast_to(np.asarray(temp, dtype=float), (self.plant_lanes,))
            if self.lanes == self.plant_lanes:
                codes = (np.asarray(pvt), np.asarray(acq), np.asarray(trk))
            else:
                codes = self.codes.copy()
                codes[:, self.window] = (pvt, acq, trk)
            cycle = self.plant.step(*codes, temps)
            times, counts = cycle.times.tolist(), cycle.count.tolist()
            early, frequency = cycle.early.tolist(), cycle.frequency.tolist()
            return [(bool(early[lane]), times[lane][:counts[lane]], frequency[lane]) for lane in self.follow]
        temps = [temp] * self.lanes if isinstance(temp, (int, float)) else temp
        out = []
        for lane, single in enumerate(self.singles):
            if lane in self.parked:
                out.append((False, [], None))
                continue
            early, _, times, _, frequency, _ = single.step(pvt[lane], acq[lane], trk[lane], temps[lane])
            out.append((bool(early), times, frequency))
        return out


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.width = len(dut.sample)
        self.lanes = case_lanes(self.width)
        self.checks = Checks(case)
        self.plant = None
        self.stimulus = None
        self.adjust = None
        # lanes whose detector is stuck, and at which level
        self.stuck = {}
        self.twins = None
        self.watch = ()
        self.temp = 27.0
        self.cycle = 0
        self.release = None
        self.launches = 0
        self.pins = [None] * self.lanes
        self.hooks = []
        self.record = True
        self.rst_level = 0
        self.rst_level_before = 0
        self.bus = (0, 0, 0, 0, 0)
        self.applied = 0
        self.digest = hashlib.blake2b(digest_size=16)
        self.read_cycles = 0
        self.mismatches = [[] for _ in range(self.lanes)]
        self.mismatch_cycles = [0] * self.lanes

        # simulator handles, looked up once
        self.rising = RisingEdge(dut.clk_ref)
        self.settled = ReadWrite()
        self.clock_handle = dut.clk_ref._handle
        self.wake_handle = dut.wake._handle
        self.woken = RisingEdge(dut.wake)
        self.pins_handle = dut.pins._handle
        self.decoded = {}
        self.decoded_bus = {}
        self.inputs = {name: (getattr(dut, name)._handle, len(getattr(dut, name)))
                       for name in ("sample", "launch", "fb_count", "fb_delay", "fb_width")}
        self.internal_handles = {}
        self._fresh()

    def controller(self, lane):
        """The controller of one lane. Verilator, with only some signals
        public, gives no array of the generate blocks, so each is looked up
        by its name."""
        return self.dut._id(f"lanes[{lane}]", extended=False).ctrl

    def _ctrl_handles(self, name):
        handles = self.internal_handles.get(name)
        if handles is None:
            handles = []
            for lane in range(self.lanes):
                handle = self.controller(lane)
                for part in name.split("."):
                    handle = getattr(handle, part)
                handles.append(handle._handle)
            self.internal_handles[name] = handles
        return handles

    def _fresh(self):
        lanes = self.lanes
        self.pending = [[] for _ in range(lanes)]
        self.decisions = [deque([0, 0], maxlen=2) for _ in range(lanes)]
        self.fb_total = [0] * lanes
        self.fb_half = [0] * lanes
        self.trace = {name: [[] for _ in range(lanes)]
                      for name in ("pvt", "acq", "trk", "locked", "cal_fail", "mon_flag", "early")}
        self.internal = {name: [[] for _ in range(lanes)] for name in self.watch}
        self.watched = [(self.internal[name], self._ctrl_handles(name)) for name in self.watch]

    def _put(self, name, value):
        """Deposit an input at once, unless it holds the value already. Only
        called in the ReadWrite phase, where cocotb would apply the write at
        once too."""
        if self.written[name] == value:
            return
        self.written[name] = value
        handle, width = self.inputs[name]
        if width <= 32:
            handle.set_signal_val_int(DEPOSIT, value)
        else:
            handle.set_signal_val_binstr(DEPOSIT, format(value, f"0{width}b"))

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "apb_lane", "sample", "launch",
                     "fb_count", "fb_delay", "fb_width", "rst_n", "wake", "apply"):
            getattr(dut, name).value = 0
        self.written = dict.fromkeys(self.inputs, 0)
        dut.live.value = (1 << self.lanes) - 1
        self._apply()
        await Timer(T_REF_PS // 4, unit="ps")

    def _apply(self):
        """Hands the bus and rst_n as now driven to the controllers. A count
        and not a toggle, because two toggles in one time step would leave
        no change for Verilator to see."""
        self.applied = (self.applied + 1) & 0xFFFFFFFF
        self.dut.apply.value = self.applied

    def set_reset(self, level):
        self.dut.rst_n.value = (1 << self.lanes) - 1 if level else 0
        self.rst_level = level
        self._apply()

    def park(self, lanes):
        """Holds the given lanes in reset from the next edge on, stops their
        clocks from the edge after and their plants, so that a case can follow
        its other lanes alone."""
        for lane in lanes:
            self.plant.park(lane)
        kept = sum(1 << lane for lane in range(self.lanes) if lane not in lanes)
        self.dut.rst_n.value = kept
        self.dut.live.value = kept
        self._apply()

    async def reset(self, plant=None, cycles=RESET_CYCLES):
        """Assert rst_n on every lane, swap in a fresh plant, and release on a
        reference edge, returning once the bus can be used."""
        self.set_reset(0)
        self.plant = None
        self._fresh()
        for _ in range(cycles):
            await self.step()
        if plant is not None and plant.lanes != self.lanes:
            raise ValueError(f"plant has {plant.lanes} lanes, the bench {self.lanes}")
        self.plant = plant
        self._fresh()
        self.set_reset(1)
        self.release = self.cycle

        # the controller's reset synchroniser ignores the bus for two edges
        await self.run(SYNC_CYCLES)

    def pins_digest(self):
        return {"cycles": self.read_cycles, "blake2b": self.digest.hexdigest()}

    def save_traces(self, folder):
        """The recorded traces, one array a name with a row a lane."""
        arrays = {name: np.array(values, dtype=np.int64) for name, values in {**self.trace, **self.internal}.items()}
        path = Path(folder) / f"{self.checks.case}.traces.npz"
        np.savez_compressed(path, **arrays)
        return path

    def since_release(self):
        return self.cycle - self.release

    def _read_pins(self):
        text = self.pins_handle.get_signal_val_binstr()
        if self.width != self.lanes:
            text = text[-PINS_WIDTH * self.lanes:]
        self.digest.update(text.encode())
        self.read_cycles += 1
        pins = self.decoded_bus.get(text)
        if pins is not None:
            return pins
        try:
            pins = decode_bus(text, self.lanes, self.decoded)
        except PinError as error:
            if not self.rst_level:
                return None
            raise PinError(f"{error} at cycle {self.cycle}") from None
        if len(self.decoded_bus) < BUS_WORDS:
            self.decoded_bus[text] = pins
        return pins

    def _compare(self, lane, pins, used, fb_half, bus):
        twin = self.twins[lane]
        psel, penable, pwrite, paddr, pwdata = bus
        twin.step(used, fb_half, self.rst_level_before, (psel >> lane) & 1, penable, pwrite, paddr, pwdata)
        expected = twin_pins(twin)
        seen = {}
        if pins is None:
            seen["pins"] = (expected, None)
        elif pins[lane] != expected:
            rtl = pins[lane]
            for field in expected.__dataclass_fields__:
                if getattr(expected, field) != getattr(rtl, field):
                    seen[field] = (getattr(expected, field), getattr(rtl, field))
        for name in COMPARED:
            text = self._ctrl_handles(name)[lane].get_signal_val_binstr()
            value = int(text, 2) if text.count("0") + text.count("1") == len(text) else text.lower()
            expected_value = getattr(twin, name.split(".")[-1])
            if value != expected_value:
                seen[name] = (expected_value, value)
        if seen:
            self.mismatch_cycles[lane] += 1
            if len(self.mismatches[lane]) < 4:
                self.mismatches[lane].append((self.since_release() if self.release is not None else self.cycle, seen))

    async def step(self):
        self.rst_level_before = self.rst_level
        await self.rising
        await self.settled
        return self._cycle()

    def _cycle(self):
        """One reference cycle, in the ReadWrite phase after its rising edge."""
        lanes = self.lanes
        bus = self.bus
        level_before = self.rst_level_before
        self.cycle += 1

        pins = self._read_pins()
        known = pins is not None
        if not known:
            pins = [None] * lanes
        self.pins = pins

        # the decision that each lane took at this edge, and its feedback count at the falling edge before
        decisions = self.decisions
        if self.twins is not None:
            for lane in range(lanes):
                self._compare(lane, pins if known else None, decisions[lane][0], self.fb_half[lane], bus)

        drive = None
        gated = False
        plant = self.plant
        if plant is not None and self.rst_level and known and (
                plant.started or all(pin.dco_en for pin in pins)):
            if self.adjust is not None:
                self.adjust(self, pins)
            drive = plant.step([pin.pvt for pin in pins], [pin.acq for pin in pins], [pin.trk for pin in pins],
                               self.temp)
            gated = True
        elif self.stimulus is not None and self.rst_level:
            drive = self.stimulus(self)

        sample = 0
        pending = self.pending
        fb_half = self.fb_half
        if drive is not None:
            counts = delays = widths = 0
            fb_total = self.fb_total
            for lane in range(lanes):
                early, times, frequency = drive[lane]
                if gated and not pins[lane].dco_en:
                    early, times, frequency = False, (), None
                early = self.stuck.get(lane, early)
                now, pending[lane] = edge_delays(times, pending[lane])
                count = len(now)
                if count > 3:
                    raise RuntimeError(f"{count} feedback edges in cycle {self.cycle} on lane {lane}")
                counts |= count << (2 * lane)
                for index, delay in enumerate(now):
                    delays |= delay << (48 * lane + 16 * index)
                width = T_REF_PS // 2 if frequency is None else int(min(0.5e12 * 32 / frequency, T_REF_PS / 2))
                widths |= width << (16 * lane)
                if early:
                    sample |= 1 << lane
                fb_half[lane] = (fb_total[lane] + sum(delay < HALF_PS for delay in now)) & 0xFFFF
                fb_total[lane] = (fb_total[lane] + count) & 0xFFFF

            # the launch count goes last, because its change schedules the feedback edges
            self._put("fb_count", counts)
            self._put("fb_delay", delays)
            self._put("fb_width", widths)
            self.launches += 1
            self._put("launch", self.launches & 0xFFFFFFFF)
        else:
            for waiting in pending:
                waiting.clear()
            fb_half[:] = self.fb_total
        self._put("sample", sample)

        if self.record and level_before and known:
            trace = self.trace
            for name in ("pvt", "acq", "trk", "locked", "cal_fail", "mon_flag"):
                for lane, values in enumerate(trace[name]):
                    values.append(getattr(pins[lane], name))
            for lane, values in enumerate(trace["early"]):
                values.append(decisions[lane][0])
            for values, handles in self.watched:
                for lane in range(lanes):
                    values[lane].append(int(handles[lane].get_signal_val_binstr(), 2))
        for lane in range(lanes):
            decisions[lane].append((sample >> lane) & 1)
        for hook in self.hooks:
            hook(self)
        return pins

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(bench) holds.
        Returns the number of cycles run."""
        if cycles >= CHAINED:
            return await self._chained(cycles, until)
        for index in range(cycles):
            await self.step()
            if until is not None and until(self):
                return index + 1
        return cycles

    async def _chained(self, cycles, until):
        """run() for long stretches. The cycles follow each other through bare
        simulator callbacks, an edge and a ReadWrite each, which cost about
        half as much as cocotb's triggers. The last cycle raises wake, whose
        edge resumes the test in the same time step."""
        state = {"ran": 0, "error": None}
        clock = self.clock_handle

        def rising():
            simulator.register_rwsynch_callback(settled)

        def settled():
            try:
                self._cycle()
                state["ran"] += 1
                more = state["ran"] < cycles and not (until is not None and until(self))
            except Exception as error:
                state["error"] = error
                more = False
            if more:
                self.rst_level_before = self.rst_level
                simulator.register_value_change_callback(clock, rising, simulator.RISING)
            else:
                self.wake_handle.set_signal_val_int(DEPOSIT, 1)

        self.wake_handle.set_signal_val_int(DEPOSIT, 0)
        self.rst_level_before = self.rst_level
        simulator.register_value_change_callback(clock, rising, simulator.RISING)
        await self.woken
        if state["error"] is not None:
            raise state["error"]
        return state["ran"]

    # apb3 requester, driven just after a rising edge

    def _mask(self, lanes):
        if lanes is None:
            return (1 << self.lanes) - 1, list(range(self.lanes))
        lanes = [lanes] if isinstance(lanes, int) else list(lanes)
        return sum(1 << lane for lane in lanes), lanes

    def _drive_bus(self, psel, penable, pwrite, paddr, pwdata):
        dut = self.dut
        dut.psel.value = psel
        dut.penable.value = penable
        dut.pwrite.value = pwrite
        dut.paddr.value = paddr
        dut.pwdata.value = pwdata
        self.bus = (psel, penable, pwrite, paddr, pwdata)
        self._apply()

    async def _transfer(self, address, data, write, lanes):
        dut = self.dut
        mask, chosen = self._mask(lanes)
        data = data if write else 0
        dut.apb_lane.value = chosen[0]
        self._drive_bus(mask, 0, int(write), address, data)
        await self.step()
        self._drive_bus(mask, 1, int(write), address, data)
        for _ in range(APB_TIMEOUT):
            await FallingEdge(dut.clk_ref)
            ready = bits(dut.pready)
            rdata = bits(dut.prdata)
            error = bits(dut.pslverr)
            await self.step()
            if not set(ready) <= {"0", "1"}:
                raise PinError(f"unknown pready at address {address:#x}")
            ready = int(ready, 2) & mask
            if ready and ready != mask:
                raise RuntimeError(f"lanes differ in pready at address {address:#x}")
            if ready:
                self._drive_bus(0, 0, 0, 0, 0)
                if not set(rdata + error) <= {"0", "1"}:
                    raise PinError(f"unknown prdata or pslverr at address {address:#x}")
                errors = int(error, 2)
                return int(rdata, 2), [(errors >> lane) & 1 for lane in chosen]
        raise RuntimeError(f"no pready within {APB_TIMEOUT} cycles at address {address:#x}")

    async def write(self, address, data, lanes=None):
        """Write to every lane given (all by default), returning pslverr of each."""
        _, errors = await self._transfer(REGISTERS.get(address, address), data, True, lanes)
        return errors

    async def read(self, address, lane=0):
        value, errors = await self._transfer(REGISTERS.get(address, address), 0, False, lane)
        return value, errors[0]

    async def read_value(self, address, lane=0):
        value, error = await self.read(address, lane)
        if error:
            raise RuntimeError(f"pslverr reading {address} on lane {lane}")
        return value

    async def write_ok(self, address, data, lanes=None):
        if any(await self.write(address, data, lanes)):
            raise RuntimeError(f"pslverr writing {data:#x} to {address}")


def twin_pins(twin):
    return Pins(pvt=pvt_code(twin.pvt), acq=thermometer_code(twin.acq, 64), trk=thermometer_code(twin.trk, 64),
                ibias=twin.ibias, dco_en=twin.dco_en, locked=twin.locked, cal_fail=twin.cal_fail,
                mon_flag=twin.mon_flag)
