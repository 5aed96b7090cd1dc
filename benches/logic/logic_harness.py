import os
import sys
from collections import deque
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadWrite, RisingEdge, Timer

from logic_measure import (PINS_WIDTH, T_REF_PS, Checks, PinError, Pins, decode_pins, edge_delays, encode_pins,
                           pvt_code, thermometer_code)

PINS_MASK = (1 << PINS_WIDTH) - 1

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

REGISTERS = {"CTRL": 0x00, "GAINS": 0x04, "PRESET": 0x08, "RECENTRE": 0x0C, "LOCKCFG": 0x10,
             "SEARCH": 0x14, "STATUS": 0x18, "CODES": 0x1C, "FREQ_ERR": 0x20, "MONITOR": 0x24,
             "INTEGRAL": 0x28}


def results_folder():
    folder = Path(os.environ.get("LOGIC_RESULTS", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def load_params():
    return model_params.load(os.environ.get("LOGIC_PARAMS", PARAMS_FILE))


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

    def __init__(self, params, lanes, phase=0.0, offset=0.0, noise_on=True, seed=1):
        self.lanes = lanes
        phases = np.broadcast_to(np.asarray(phase, dtype=float), (lanes,))
        offsets = np.broadcast_to(np.asarray(offset, dtype=float), (lanes,))
        self.vector = lanes >= self.VECTOR_LANES
        if self.vector:
            self.plant = model_plant.Plant(params, lanes, phases, offsets.copy(), noise_on, seed)
        else:
            self.singles = [model_plant.SinglePlant(params, phases[lane], offsets[lane], noise_on, seed + lane)
                            for lane in range(lanes)]
        self.started = False

    def set_offset(self, lane, value):
        if self.vector:
            self.plant.offset[lane] = value
        else:
            self.singles[lane].offset_single = float(value)

    def step(self, pvt, acq, trk, temp):
        """Advance one reference cycle. Returns, a lane each, the detector
        sample at the next edge, the feedback edge times and the frequency."""
        self.started = True
        temps = np.broadcast_to(np.asarray(temp, dtype=float), (self.lanes,))
        if self.vector:
            cycle = self.plant.step(np.asarray(pvt), np.asarray(acq), np.asarray(trk), temps)
            return [(bool(cycle.early[lane]), cycle.times[lane, :int(cycle.count[lane])], float(cycle.frequency[lane]))
                    for lane in range(self.lanes)]
        out = []
        for lane, single in enumerate(self.singles):
            early, _, times, _, frequency, _ = single.step(pvt[lane], acq[lane], trk[lane], temps[lane])
            out.append((bool(early), times, frequency))
        return out


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.lanes = len(dut.sample)
        self.checks = Checks(case)
        self.plant = None
        self.stimulus = None
        self.adjust = None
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
        self.mismatches = [[] for _ in range(self.lanes)]
        self.mismatch_cycles = [0] * self.lanes
        self._fresh()

    def _fresh(self):
        lanes = self.lanes
        self.pending = [[] for _ in range(lanes)]
        self.decisions = [deque([0, 0], maxlen=2) for _ in range(lanes)]
        self.fb_total = [0] * lanes
        self.trace = {name: [[] for _ in range(lanes)]
                      for name in ("pvt", "acq", "trk", "locked", "cal_fail", "mon_flag", "early")}
        self.internal = {name: [[] for _ in range(lanes)] for name in self.watch}

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "apb_lane", "sample", "launch",
                     "fb_count", "fb_delay", "fb_width", "rst_n"):
            getattr(dut, name).value = 0
        cocotb.start_soon(Clock(dut.clk_ref, T_REF_PS, unit="ps").start())
        await Timer(T_REF_PS // 4, unit="ps")

    def set_reset(self, level):
        self.dut.rst_n.value = (1 << self.lanes) - 1 if level else 0
        self.rst_level = level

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

    def since_release(self):
        return self.cycle - self.release

    def _read_pins(self):
        lanes = self.lanes
        text = bits(self.dut.pins)
        try:
            value = int(text, 2)
        except ValueError:
            if not self.rst_level:
                return None, None
            bad = sorted({lanes - 1 - index // PINS_WIDTH for index, bit in enumerate(text) if bit not in "01"})
            raise PinError(f"unknown output pins at cycle {self.cycle} on lanes {bad}") from None
        raw = [(value >> (PINS_WIDTH * lane)) & PINS_MASK for lane in range(lanes)]
        return raw, [decode_pins(word) for word in raw]

    def _compare(self, lane, raw, used, fb_before, bus):
        twin = self.twins[lane]
        psel, penable, pwrite, paddr, pwdata = bus
        twin.step(used, fb_before, self.rst_level_before, (psel >> lane) & 1, penable, pwrite, paddr, pwdata)
        expected = twin_pins(twin)
        seen = {}
        if raw is None:
            seen["pins"] = (expected, None)
        elif raw[lane] != encode_pins(expected):
            rtl = decode_pins(raw[lane])
            for field in expected.__dataclass_fields__:
                if getattr(expected, field) != getattr(rtl, field):
                    seen[field] = (getattr(expected, field), getattr(rtl, field))
        ctrl = self.dut.lanes[lane].ctrl
        for name in ("state", "integral", "acq_integral", "sd_acc", "gray_sync", "ref_count", "d0", "prdata", "pready",
                     "pslverr"):
            text = bits(getattr(ctrl, name))
            value = int(text, 2) if set(text) <= {"0", "1"} else text
            if value != getattr(twin, name):
                seen[name] = (getattr(twin, name), value)
        if seen:
            self.mismatch_cycles[lane] += 1
            if len(self.mismatches[lane]) < 4:
                self.mismatches[lane].append((self.since_release() if self.release is not None else self.cycle, seen))

    async def step(self):
        dut = self.dut
        lanes = self.lanes
        bus = self.bus
        self.rst_level_before = self.rst_level
        await RisingEdge(dut.clk_ref)
        await ReadWrite()
        self.cycle += 1

        raw, pins = self._read_pins()
        if pins is None:
            pins = [None] * lanes
        self.pins = pins

        # the decision that each lane took at this edge, and its feedback count
        used = [self.decisions[lane][0] for lane in range(lanes)]
        fb_before = list(self.fb_total)
        if self.twins is not None:
            for lane in range(lanes):
                self._compare(lane, raw, used[lane], fb_before[lane], bus)

        drive = None
        plant = self.plant
        if plant is not None and self.rst_level and pins[0] is not None and (
                plant.started or all(p.dco_en for p in pins)):
            if self.adjust is not None:
                self.adjust(self, pins)
            drive = plant.step([p.pvt for p in pins], [p.acq for p in pins], [p.trk for p in pins], self.temp)
            drive = [(early, times, frequency) if pin.dco_en else (False, (), None)
                     for pin, (early, times, frequency) in zip(pins, drive)]
        elif self.stimulus is not None and self.rst_level:
            drive = self.stimulus(self)

        samples = [0] * lanes
        if drive is not None:
            counts = delays = widths = 0
            for lane, (early, times, frequency) in enumerate(drive):
                now, self.pending[lane] = edge_delays(times, self.pending[lane])
                if len(now) > 3:
                    raise RuntimeError(f"{len(now)} feedback edges in cycle {self.cycle} on lane {lane}")
                counts |= len(now) << (2 * lane)
                for index, delay in enumerate(now):
                    delays |= delay << (48 * lane + 16 * index)
                width = T_REF_PS // 2 if frequency is None else int(min(0.5e12 * 32 / frequency, T_REF_PS / 2))
                widths |= width << (16 * lane)
                samples[lane] = int(early)
                self.fb_total[lane] = (self.fb_total[lane] + len(now)) & 0xFFFF
            dut.fb_count.value = counts
            dut.fb_delay.value = delays
            dut.fb_width.value = widths
            self.launches += 1
            dut.launch.value = self.launches & 0xFFFFFFFF
        else:
            for pending in self.pending:
                pending.clear()
        dut.sample.value = sum(bit << lane for lane, bit in enumerate(samples))

        record = self.record and self.rst_level_before and pins[0] is not None
        trace = self.trace
        for lane, pin in enumerate(pins):
            self.decisions[lane].append(samples[lane])
            if record:
                trace["pvt"][lane].append(pin.pvt)
                trace["acq"][lane].append(pin.acq)
                trace["trk"][lane].append(pin.trk)
                trace["locked"][lane].append(pin.locked)
                trace["cal_fail"][lane].append(pin.cal_fail)
                trace["mon_flag"][lane].append(pin.mon_flag)
                trace["early"][lane].append(used[lane])
                for name in self.watch:
                    self.internal[name][lane].append(int(bits(getattr(dut.lanes[lane].ctrl, name)), 2))
        for hook in self.hooks:
            hook(self)
        return pins

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(bench) holds.
        Returns the number of cycles run."""
        for index in range(cycles):
            await self.step()
            if until is not None and until(self):
                return index + 1
        return cycles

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
