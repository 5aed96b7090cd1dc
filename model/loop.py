from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model.params import T_REF

# the controller's monitor samples the feedback count at the falling edge of the reference
HALF_PERIOD = T_REF / 2


def falling_edge_count(edges, times):
    """The feedback count at the falling edge of a cycle, from the count
    before the cycle and the arrival times (s) of the cycle's edges."""
    return edges + sum(time < HALF_PERIOD for time in times)


@dataclass
class Trace:
    """Per-cycle records of a closed-loop run, cycles along the first axis
    and lanes along the second. error and output are in seconds, codes are
    those that act over each cycle, early is the sample at the end of it."""
    error: np.ndarray
    output: np.ndarray
    pvt: np.ndarray
    acq: np.ndarray
    trk: np.ndarray
    early: np.ndarray
    count: np.ndarray
    extra: dict = field(default_factory=dict)


def temperature_schedule(value):
    if callable(value):
        return value
    return lambda k: value


def close(plant, controller, cycles, temp, shift=None, record=True, watch=None):
    """Run plant and controller together for cycles reference cycles.

    The codes that the controller gives at edge k act over cycle k. The
    sample that the plant takes at edge k reaches the controller at edge
    k + delay_cycles, which is the BBPD's falling-edge latch for a delay of
    one, and the feedback count at the falling edge of cycle k reaches it
    at edge k + 1. temp is a number or a function of the cycle, shift a dict of
    reference phase steps {cycle: seconds}, each moving the reference edge
    that ends that cycle and every later one. watch(k,
    cycle, controller) may return True to stop the run early."""
    temp = temperature_schedule(temp)
    delay = plant.params.loop.delay_cycles
    samples = deque([plant.initial_early()] * (delay + 1), maxlen=delay + 1)
    edges = np.zeros(plant.lanes, dtype=np.int64)
    pvt, acq, trk = (np.asarray(c) for c in controller.codes())
    shift = shift or {}
    names = ("error", "output", "pvt", "acq", "trk", "early", "count")
    kept = None
    last = 0

    for k in range(cycles):
        if k in shift:
            plant.shift_reference(shift[k])
        cycle = plant.step(pvt, acq, trk, temp(k))
        values = (cycle.error, cycle.output, pvt, acq, trk, cycle.early, cycle.count)
        if record:
            # rows filled in place, each array of the type of its first row
            if kept is None:
                kept = [np.empty((cycles, plant.lanes), dtype=np.asarray(value).dtype) for value in values]
            for array, value in zip(kept, values):
                array[k] = value
        half = edges + np.sum(cycle.times < HALF_PERIOD, axis=1)
        edges = edges + cycle.count
        samples.append(cycle.early)
        pvt, acq, trk = (np.asarray(c) for c in controller.edge(samples[0], half))
        last = k + 1
        if watch is not None and watch(k, cycle, controller):
            break

    if kept is None:
        trace = Trace(*(np.array([]) for _ in names))
    else:
        trace = Trace(*(array[:last] for array in kept))
    trace.extra["cycles"] = last
    trace.extra["seconds"] = last * T_REF
    return trace


class Twin:
    """The controller's bit-true twin as one lane of the loop. resets are
    the register reset values of the RTL (CTRL_RESET, GAINS_RESET, ...)."""

    def __init__(self, **resets):
        from model import ctrl
        self.ctrl = ctrl.Ctrl(**resets)
        self.module = ctrl

    def edge(self, early, count):
        c = self.ctrl
        c.step(early, count)
        return c.pvt_code, c.acq_code, c.trk_code

    def codes(self):
        c = self.ctrl
        return c.pvt_code, c.acq_code, c.trk_code


class SingleLoop:
    """One lane of the loop in plain Python, a SinglePlant with a controller
    whose edge() takes and gives scalars. Successive run() calls continue
    the same loop, with the feedback count and the detector latch kept."""

    def __init__(self, plant, controller):
        self.plant = plant
        self.controller = controller
        delay = plant.params.loop.delay_cycles
        self.samples = deque([bool(plant.initial_early()[0])] * (delay + 1), maxlen=delay + 1)
        self.edges = 0
        self.cycle = 0
        self.codes = tuple(int(c) for c in controller.codes())

    def run(self, cycles, temp, shift=None, watch=None, record=True):
        """Run up to cycles reference cycles. temp is a number or a function
        of the cycle counted from this call, shift a dict of reference
        steps {cycle: seconds} as in close(), and watch(k, result, controller), given the
        tuple that SinglePlant.step() returns, may return True to stop."""
        temp = temperature_schedule(temp)
        plant, controller, samples = self.plant, self.controller, self.samples
        shift = shift or {}
        kept = {name: [] for name in ("error", "output", "pvt", "acq", "trk", "early", "count")}
        error_list, output_list = kept["error"], kept["output"]
        pvt_list, acq_list, trk_list = kept["pvt"], kept["acq"], kept["trk"]
        early_list, count_list = kept["early"], kept["count"]
        pvt, acq, trk = self.codes
        edges = self.edges
        done = 0

        for k in range(cycles):
            if k in shift:
                plant.shift_reference(shift[k])
            result = plant.step(pvt, acq, trk, temp(k))
            early, count, times, error, _, output = result
            if record:
                error_list.append(error)
                output_list.append(output)
                pvt_list.append(pvt)
                acq_list.append(acq)
                trk_list.append(trk)
                early_list.append(early)
                count_list.append(count)
            half = falling_edge_count(edges, times)
            edges += count
            samples.append(early)
            pvt, acq, trk = controller.edge(samples[0], half)
            done = k + 1
            if watch is not None and watch(k, result, controller):
                break

        self.codes = (pvt, acq, trk)
        self.edges = edges
        self.cycle += done
        trace = Trace(*(np.array(kept[name]).reshape(-1, 1) for name in
                        ("error", "output", "pvt", "acq", "trk", "early", "count")))
        trace.extra["cycles"] = done
        trace.extra["seconds"] = done * T_REF
        return trace
