import math
from dataclasses import dataclass

import numpy as np

from model import noise
from model.params import F_DCO, RATIO, T_REF

# candidate feedback edges looked at in one cycle, enough for a DCO 50% fast
CANDIDATES = 3
LEVELS = RATIO * np.arange(CANDIDATES)[None, :]
BLOCK = 65536
HALF = RATIO // 2


@dataclass
class Cycle:
    """What the plant gives for one reference cycle, one entry a lane.

    early is the BBPD sample at the next reference edge (True when feedback
    is early), count the feedback rising edges at the BBPD between this
    reference edge and the next, times their arrival after this reference
    edge (s, NaN where unused), error the phase error at the next reference
    edge (s, feedback edge less reference edge less the decision point, late
    positive), frequency the DCO frequency over the cycle without noise (Hz)
    and output the phase of the 1.28 GHz output against an ideal one at the
    next reference edge (s, late positive)."""
    early: np.ndarray
    count: np.ndarray
    times: np.ndarray
    error: np.ndarray
    frequency: np.ndarray
    output: np.ndarray


class Plant:
    """DCO, dividers and BBPD of one corner, one reference cycle a step.

    Times are kept on the nominal grid of reference edges (k T). The DCO
    frequency changes at grid points, each reference edge at the BBPD moves
    from its grid point by the reference noise, the ref_buffer jitter and any
    reference step, and each feedback edge arrives after its DCO crossing by
    the feedback delay and its own jitter. The ref_buffer delay is common to
    the logic clock and the detector, so it is left out."""

    def __init__(self, params, lanes=1, phase=0.0, offset=0.0, noise_on=False, seed=1):
        self.params = params
        self.lanes = int(lanes)
        self.indices = np.arange(self.lanes)
        self.noise_on = bool(noise_on)
        self.rng = np.random.default_rng(seed)
        self.delay = params.feedback_delay()
        self.point = params.bbpd.decision_point
        if not params.bbpd.delay < T_REF / 2:
            raise ValueError("the BBPD's delay must stay under half a reference cycle, where its latch closes")
        self.offset = np.broadcast_to(np.asarray(offset, dtype=float), (self.lanes,)).copy()
        start = np.broadcast_to(np.asarray(phase, dtype=float), (self.lanes,))
        self.start = (start + T_REF / 2) % T_REF - T_REF / 2
        self.k = 0
        self.shift = 0.0
        self.started = False
        self._tables()
        self._grids = None
        self._block_start = None

    # frequency

    def _tables(self):
        self.maps = []
        for dco in (self.params.dco.cold, self.params.dco.hot):
            pvt, acq, trk = dco.tables()
            self.maps.append((pvt, acq, trk, dco.map))
        self.cold_temp = self.params.dco.cold.temp
        self.span = self.params.dco.hot.temp - self.cold_temp

    def frequency(self, pvt, acq, trk, temp):
        """Noiseless DCO frequency (Hz) of codes at temp, offset included."""
        if self._grids is None:
            self._grids = [self._grid(*tables) for tables in self.maps]
        values = [grid[pvt, acq, trk] for grid in self._grids]
        if np.isnan(values[0]).any() or np.isnan(values[1]).any():
            raise ValueError("capacitance lies outside the frequency map")
        w = (np.asarray(temp, dtype=float) - self.cold_temp) / self.span
        return (1 - w) * values[0] + w * values[1] + self.offset

    @staticmethod
    def _grid(pvt_table, acq_table, trk_table, frequency_map):
        """The map's frequency of every code triple, NaN where the map
        refuses the capacitance. Each entry takes the same operations as
        the map on its own code, so a look-up equals a call exactly."""
        capacitance = pvt_table[:, None, None] + acq_table[None, :, None] + trk_table[None, None, :]
        y = np.polyval(frequency_map.coefficients, (capacitance - frequency_map.reference) * 1e15)
        grid = np.full(capacitance.shape, np.nan)
        inside = y > 0
        grid[inside] = frequency_map.scale * F_DCO / np.sqrt(y[inside])
        return grid

    # noise

    def _new_block(self):
        lanes, p = self.lanes, self.params
        self._block_start = self.k
        if not self.noise_on:
            self._dco = np.zeros((BLOCK, lanes))
            self._reference = np.zeros((BLOCK + 1, lanes))
            self._jitter = np.zeros((BLOCK, lanes, CANDIDATES))
            self._aperture = np.zeros((BLOCK, lanes))
            return

        # dco phase increments in cycles, from the phase noise of every source
        carrier = p.dco_noise.frequency

        def increments(f):
            theta = noise.time_psd(p.dco_noise.ssb(f), carrier) * carrier ** 2
            return theta * (2 * np.sin(np.pi * f * T_REF)) ** 2

        self._dco = np.column_stack([noise.synthesise(increments, 1 / T_REF, BLOCK, self.rng)
                                     for _ in range(lanes)]) * F_DCO / carrier

        # reference edges in seconds, then the buffer's white jitter
        def reference(f):
            return noise.time_psd(p.reference.ssb(f), p.reference.frequency)

        drift = np.column_stack([noise.synthesise(reference, 1 / T_REF, BLOCK, self.rng) for _ in range(lanes)])
        drift = np.vstack([drift, drift[-1:]])
        buffer = p.blocks["ref_buffer"].jitter * self.rng.standard_normal((BLOCK + 1, lanes))
        self._reference = drift + buffer
        self._jitter = p.feedback_jitter() * self.rng.standard_normal((BLOCK, lanes, CANDIDATES))
        self._aperture = p.bbpd.aperture * self.rng.standard_normal((BLOCK, lanes))

    def _noise_at(self, name, offset=0):
        index = self.k - self._block_start + offset
        return getattr(self, name)[index]

    def shift_reference(self, seconds):
        """Delay every later reference edge by seconds (a reference phase
        step), one value or one a lane."""
        self.shift = self.shift + np.asarray(seconds, dtype=float)

    # start

    def _start(self, frequency):
        if self._block_start is None:
            self._new_block()
        self.r = self._noise_at("_reference") + self.shift
        arrival = self.r + self.point + self.start
        crossing = arrival - self.delay
        self.theta = -crossing * frequency
        self.theta_prev = self.theta - frequency * T_REF
        self.f_prev = frequency.copy()
        self.pending = np.zeros(self.lanes)
        self.last = np.full(self.lanes, -np.inf)

        # an edge before the first reference edge belongs to the cycle before
        gone = arrival < self.r
        self.last[gone] = arrival[gone]
        for name in ("theta", "theta_prev"):
            getattr(self, name)[gone] -= RATIO
        self.output_phase = np.zeros(self.lanes)
        self.started = True

    def initial_early(self):
        """BBPD sample at the first reference edge, from the start phase."""
        return self.start < 0

    # one cycle

    def step(self, pvt, acq, trk, temp):
        frequency = np.broadcast_to(self.frequency(pvt, acq, trk, temp), (self.lanes,)).astype(float)
        if not np.all(frequency > 0):
            raise ValueError("DCO frequency is not positive")
        if not self.started:
            self._start(frequency)
        if self.k - self._block_start >= BLOCK:
            carry = self._reference[-1]
            self._new_block()
            self._reference[0] = carry

        advance = frequency * T_REF + self._noise_at("_dco")
        effective = advance / T_REF
        theta_next = self.theta + advance
        r_next = self._noise_at("_reference", 1) + self.shift
        end = T_REF + r_next

        # feedback crossings of the next candidate edges, on this cycle's slope
        # or, for a level already passed at the grid point, on the last one
        levels = LEVELS
        theta = self.theta[:, None]
        here = (levels - theta) / effective[:, None]
        before = -T_REF + (levels - self.theta_prev[:, None]) / self.f_prev[:, None]
        crossing = np.where(levels < theta, before, here)
        jitter = self._noise_at("_jitter").copy()
        jitter[:, 0] = self.pending
        arrival = crossing + self.delay + jitter
        accepted = np.logical_and.accumulate(arrival < end[:, None], axis=1)
        count = accepted.sum(axis=1)
        if np.any(count == CANDIDATES):
            raise RuntimeError("more feedback edges in one cycle than the plant follows")

        lanes = self.indices
        times = np.where(accepted, np.maximum(arrival - self.r[:, None], 0.0), np.nan)
        upcoming = arrival[lanes, count]
        last = np.where(count > 0, arrival[lanes, np.maximum(count - 1, 0)], self.last)

        # detector: feedback is high at the sample when its last rising edge
        # came less than half a feedback period before
        sample = end + self.point + self._noise_at("_aperture")
        early = (upcoming < sample) | (sample - last < HALF / effective)
        nearest = np.where(np.abs(upcoming - end) < np.abs(last - end), upcoming, last)
        error = nearest - end - self.point

        # output phase at the next grid point
        self.output_phase = self.output_phase + T_REF - advance / F_DCO

        # next frame
        self.pending = jitter[lanes, count]
        self.theta_prev = self.theta - RATIO * count
        self.theta = theta_next - RATIO * count
        self.f_prev = effective
        self.last = last - T_REF
        self.r = r_next
        self.k += 1
        return Cycle(early, count, times, error, frequency, self.output_phase.copy())


class SinglePlant(Plant):
    """One lane of Plant in plain Python floats, for runs of hundreds of
    thousands of cycles beside the controller's twin. It draws the same
    noise as Plant with the same seed and steps identically."""

    def __init__(self, params, phase=0.0, offset=0.0, noise_on=False, seed=1):
        super().__init__(params, 1, phase, offset, noise_on, seed)
        self.offset_single = float(self.offset[0])
        self.scalar_maps = []
        for pvt, acq, trk, frequency_map in self.maps:
            self.scalar_maps.append((pvt.tolist(), acq.tolist(), trk.tolist(), frequency_map.reference,
                                     list(frequency_map.coefficients), frequency_map.scale))
        # each code triple's two map frequencies, since a long run revisits few codes
        self.known = {}

    def _new_block(self):
        super()._new_block()
        self._lists = (self._dco[:, 0].tolist(), self._reference[:, 0].tolist(),
                       self._jitter[:, 0, :].tolist(), self._aperture[:, 0].tolist())

    def frequency_single(self, pvt, acq, trk, temp):
        key = (pvt, acq, trk)
        values = self.known.get(key)
        if values is None:
            values = self.known[key] = self.map_frequencies(pvt, acq, trk)
        w = (temp - self.cold_temp) / self.span
        return (1 - w) * values[0] + w * values[1] + self.offset_single

    def map_frequencies(self, pvt, acq, trk):
        """The frequency of codes in each temperature's map, without offset."""
        values = []
        for pvt_table, acq_table, trk_table, reference, coefficients, scale in self.scalar_maps:
            x = (pvt_table[pvt] + acq_table[acq] + trk_table[trk] - reference) * 1e15
            y = 0.0
            for c in coefficients:
                y = y * x + c
            if y <= 0:
                raise ValueError("capacitance lies outside the frequency map")
            values.append(scale * F_DCO / math.sqrt(y))
        return values

    def shift_reference(self, seconds):
        self.shift += float(seconds)

    def step(self, pvt, acq, trk, temp):
        if not self.started:
            frequency = np.array([self.frequency_single(int(pvt), int(acq), int(trk), float(temp))])
            self._start(frequency)
            self.theta, self.theta_prev, self.f_prev = float(self.theta[0]), float(self.theta_prev[0]), float(frequency[0])
            self.pending, self.last, self.r = float(self.pending[0]), float(self.last[0]), float(self.r[0])
            self.output_phase = 0.0
        return self.step_single(int(pvt), int(acq), int(trk), float(temp))

    def step_single(self, pvt, acq, trk, temp):
        frequency = self.frequency_single(pvt, acq, trk, temp)
        if not frequency > 0:
            raise ValueError("DCO frequency is not positive")
        index = self.k - self._block_start
        if index >= BLOCK:
            carry = self._reference[-1].copy()
            self._new_block()
            self._reference[0] = carry
            self._lists[1][0] = float(carry[0])
            index = 0
        dco, reference, jitters, apertures = self._lists

        advance = frequency * T_REF + dco[index]
        effective = advance / T_REF
        theta = self.theta
        r_next = reference[index + 1] + self.shift
        end = T_REF + r_next

        # feedback crossings, as in Plant.step
        jitter = jitters[index]
        times = []
        count = 0
        upcoming = None
        for j in range(CANDIDATES):
            level = RATIO * j
            if level < theta:
                crossing = -T_REF + (level - self.theta_prev) / self.f_prev
            else:
                crossing = (level - theta) / effective
            arrival = crossing + self.delay + (self.pending if j == 0 else jitter[j])
            if arrival < end:
                times.append(max(arrival - self.r, 0.0))
                self.last = arrival
                count += 1
            else:
                upcoming = arrival
                self.pending = self.pending if j == 0 else jitter[j]
                break
        if upcoming is None:
            raise RuntimeError("more feedback edges in one cycle than the plant follows")

        # detector
        last = self.last
        sample = end + self.point + apertures[index]
        early = upcoming < sample or sample - last < HALF / effective
        nearest = upcoming if abs(upcoming - end) < abs(last - end) else last
        error = nearest - end - self.point
        self.output_phase += T_REF - advance / F_DCO

        # next frame
        self.theta_prev = theta - RATIO * count
        self.theta = theta + advance - RATIO * count
        self.f_prev = effective
        self.last = last - T_REF
        self.r = r_next
        self.k += 1
        return early, count, times, error, frequency, self.output_phase
