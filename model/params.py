import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

F_DCO = 2.56e9
F_REF = 80e6
T_REF = 1.0 / F_REF
RATIO = 32
PVT_CODES = 80
BANK_CODES = 65
TEMPERATURES = (-40.0, 125.0)
BLOCKS = ("tank_buffer", "div2", "div16", "ref_buffer")


class ParameterError(ValueError):
    pass


def _number(value, name, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if positive and not value > 0:
        raise ParameterError(f"{name} must be positive, got {value}")
    if nonnegative and value < 0:
        raise ParameterError(f"{name} must not be negative, got {value}")
    return value


def _values(values, name, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"{name} must hold {count} values")
    return tuple(_number(v, f"{name}[{i}]") for i, v in enumerate(values))


def _section(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{where}: no {key!r}")
    return data[key]


@dataclass(frozen=True)
class CapacitanceMap:
    pvt: tuple
    acq: tuple
    trk: tuple
    base: tuple = (0, 0, 32)

    def __post_init__(self):
        object.__setattr__(self, "pvt", _values(self.pvt, "cap_map.pvt", PVT_CODES))
        object.__setattr__(self, "acq", _values(self.acq, "cap_map.acq", BANK_CODES))
        object.__setattr__(self, "trk", _values(self.trk, "cap_map.trk", BANK_CODES))
        base = self.base
        if (not isinstance(base, (list, tuple)) or len(base) != 3
                or not all(isinstance(b, int) and not isinstance(b, bool) for b in base)
                or not (0 <= base[0] < PVT_CODES and 0 <= base[1] < BANK_CODES and 0 <= base[2] < BANK_CODES)):
            raise ParameterError(f"cap_map.base must be three codes, got {base!r}")
        object.__setattr__(self, "base", tuple(base))
        if not all(c > 0 for c in self.pvt + self.acq + self.trk):
            raise ParameterError("cap_map holds a capacitance that is not positive")

    @classmethod
    def from_dict(cls, data):
        return cls(*(_section(data, key, "cap_map") for key in ("pvt", "acq", "trk", "base")))

    def __call__(self, pvt, acq, trk):
        pvt_table, acq_table, trk_table = self.arrays()
        return (pvt_table[pvt] + (acq_table[acq] - acq_table[self.base[1]])
                + (trk_table[trk] - trk_table[self.base[2]]))

    def arrays(self):
        return np.array(self.pvt), np.array(self.acq), np.array(self.trk)


@dataclass(frozen=True)
class FrequencyMap:
    reference: float
    coefficients: tuple
    scale: float = 1.0

    def __post_init__(self):
        object.__setattr__(self, "reference", _number(self.reference, "map.reference", positive=True))
        if not isinstance(self.coefficients, (list, tuple)) or not 1 <= len(self.coefficients) <= 4:
            raise ParameterError("map.coefficients must hold one to four values")
        coefficients = _values(self.coefficients, "map.coefficients", len(self.coefficients))
        object.__setattr__(self, "coefficients", coefficients)
        object.__setattr__(self, "scale", _number(self.scale, "map.scale", positive=True))

    @classmethod
    def from_dict(cls, data):
        return cls(*(_section(data, key, "map") for key in ("reference", "coefficients", "scale")))

    def __call__(self, capacitance):
        y = np.polyval(self.coefficients, (np.asarray(capacitance, dtype=float) - self.reference) * 1e15)
        if np.any(y <= 0):
            raise ValueError("capacitance lies outside the frequency map")
        return self.scale * F_DCO / np.sqrt(y)


@dataclass(frozen=True)
class DcoAtTemperature:
    temp: float
    cap_map: CapacitanceMap
    map: FrequencyMap

    @classmethod
    def from_dict(cls, data):
        return cls(_number(_section(data, "temp", "dco"), "dco.temp"),
                   CapacitanceMap.from_dict(_section(data, "cap_map", "dco")),
                   FrequencyMap.from_dict(_section(data, "map", "dco")))

    @classmethod
    def from_characterised(cls, temp, found):
        """From the dict that pucon.dco.characterise() returns at temp."""
        cap_map, frequency_map = found["cap_map"], found["map"]
        base = cap_map.base
        return cls(float(temp),
                   CapacitanceMap(tuple(map(float, cap_map.pvt)), tuple(map(float, cap_map.acq)),
                                  tuple(map(float, cap_map.trk)), (int(base.pvt), int(base.acq), int(base.trk))),
                   FrequencyMap(frequency_map.reference, tuple(frequency_map.coefficients), frequency_map.scale))

    def frequency(self, pvt, acq, trk):
        return self.map(self.cap_map(pvt, acq, trk))

    def tables(self):
        """Frequency tables over each bank's codes, with the capacitance
        offsets kept apart so that codes add as capacitance."""
        pvt, acq, trk = self.cap_map.arrays()
        base_acq, base_trk = acq[self.cap_map.base[1]], trk[self.cap_map.base[2]]
        return pvt, acq - base_acq, trk - base_trk


@dataclass(frozen=True)
class Dco:
    cold: DcoAtTemperature
    hot: DcoAtTemperature

    def __post_init__(self):
        if not self.cold.temp < self.hot.temp:
            raise ParameterError("dco temperatures must be two distinct values")

    @classmethod
    def from_list(cls, data):
        if not isinstance(data, list) or len(data) != 2:
            raise ParameterError("dco must hold the maps at two temperatures")
        cold, hot = sorted((DcoAtTemperature.from_dict(d) for d in data), key=lambda d: d.temp)
        return cls(cold, hot)

    def weight(self, temp):
        return (np.asarray(temp, dtype=float) - self.cold.temp) / (self.hot.temp - self.cold.temp)

    def frequency(self, pvt, acq, trk, temp):
        """DCO frequency (Hz), linear in temperature between the two maps."""
        w = self.weight(temp)
        return (1 - w) * self.cold.frequency(pvt, acq, trk) + w * self.hot.frequency(pvt, acq, trk)


@dataclass(frozen=True)
class NoiseSource:
    name: str
    level_dbc: float
    corner_hz: float
    band_dbc: tuple = ()

    @classmethod
    def from_dict(cls, data):
        name = _section(data, "name", "dco_noise source")
        if not isinstance(name, str) or not name:
            raise ParameterError("a dco_noise source needs a name")
        band = data.get("band_dbc", [])
        if not isinstance(band, (list, tuple)):
            raise ParameterError(f"{name}.band_dbc must be a list")
        return cls(name, _number(_section(data, "level_dbc", name), f"{name}.level_dbc"),
                   _number(_section(data, "corner_hz", name), f"{name}.corner_hz", nonnegative=True),
                   _values(band, f"{name}.band_dbc", len(band)))

    def formula(self, offsets, offset_hz):
        """The 1/f^2 level at offset_hz with its 1/f^3 corner."""
        f = np.asarray(offsets, dtype=float)
        return 10 ** (self.level_dbc / 10) * (offset_hz / f) ** 2 * (1 + self.corner_hz / f)


# a band's value at its top offset must meet the source's level and corner within this
BAND_MATCH_DB = 0.01


@dataclass(frozen=True)
class DcoNoise:
    """Phase noise of each group of DCO devices. Above the band, or with no
    band, a source is its 1/f^2 level at offset_hz with a 1/f^3 corner.
    Inside the band (band_hz, ending at offset_hz) it is read from its
    band_dbc, interpolated in log frequency, so that noise behind a filter
    keeps its shape, and below the band it goes on as 1/f^3."""
    sources: tuple
    offset_hz: float = 1e6
    frequency: float = F_DCO
    band_hz: tuple = ()

    def __post_init__(self):
        band = tuple(_number(f, "dco_noise.band_hz", positive=True) for f in self.band_hz)
        object.__setattr__(self, "band_hz", band)
        if band:
            if len(band) < 2 or any(b <= a for a, b in zip(band, band[1:])):
                raise ParameterError("dco_noise.band_hz must hold at least two rising offsets")
            if not math.isclose(band[-1], self.offset_hz, rel_tol=1e-9):
                raise ParameterError(f"dco_noise.band_hz ends at {band[-1]:g} Hz, not at offset_hz {self.offset_hz:g}")
        for s in self.sources:
            if len(s.band_dbc) != len(band):
                raise ParameterError(f"{s.name} holds {len(s.band_dbc)} band values for {len(band)} band offsets")
            if band:
                top = 10 * math.log10(float(s.formula(self.offset_hz, self.offset_hz)))
                if abs(s.band_dbc[-1] - top) > BAND_MATCH_DB:
                    raise ParameterError(f"{s.name}: the band ends at {s.band_dbc[-1]:.3f} dBc/Hz where its level and "
                                         f"corner give {top:.3f}")

    @classmethod
    def from_dict(cls, data):
        sources = _section(data, "sources", "dco_noise")
        if not isinstance(sources, list) or not sources:
            raise ParameterError("dco_noise needs at least one source")
        parsed = tuple(NoiseSource.from_dict(s) for s in sources)
        if len({s.name for s in parsed}) != len(parsed):
            raise ParameterError("dco_noise source names must differ")
        band = data.get("band_hz", [])
        if not isinstance(band, (list, tuple)):
            raise ParameterError("dco_noise.band_hz must be a list")
        return cls(parsed, _number(_section(data, "offset_hz", "dco_noise"), "dco_noise.offset_hz", positive=True),
                   _number(_section(data, "frequency", "dco_noise"), "dco_noise.frequency", positive=True),
                   tuple(band))

    @classmethod
    def from_estimate(cls, estimate):
        """From the dict of the DCO noise bench (pucon.dco_noise.estimate),
        which must hold the band."""
        sources = _section(estimate, "sources", "dco noise estimate")
        if not isinstance(sources, dict) or not sources:
            raise ParameterError("the DCO noise estimate holds no source")
        band = _section(estimate, "band_hz", "dco noise estimate")
        if not isinstance(band, (list, tuple)) or not band:
            raise ParameterError("the DCO noise estimate holds no band")

        def source(name, s):
            values = _section(s, "band_dbc", name)
            if not isinstance(values, (list, tuple)):
                raise ParameterError(f"{name}.band_dbc must be a list")
            return NoiseSource(name, _number(_section(s, "l1m_dbc", name), f"{name}.l1m_dbc"),
                               _number(_section(s, "corner_hz", name), f"{name}.corner_hz", nonnegative=True),
                               _values(values, f"{name}.band_dbc", len(values)))

        return cls(tuple(source(name, s) for name, s in sources.items()), 1e6,
                   _number(_section(estimate, "frequency_hz", "dco noise estimate"), "frequency_hz", positive=True),
                   tuple(band))

    def ssb(self, offsets, source=None):
        """L(f) in linear units (1/Hz) of one source or of the sum."""
        f = np.asarray(offsets, dtype=float)
        chosen = self.sources if source is None else [s for s in self.sources if s.name == source]
        if not chosen:
            raise KeyError(source)
        total = np.zeros_like(f)
        for s in chosen:
            total = total + self._source(s, f)
        return total

    def _source(self, s, f):
        values = s.formula(f, self.offset_hz)
        if not self.band_hz:
            return values
        band = np.log(self.band_hz)
        level = np.log(10 ** (np.asarray(s.band_dbc) / 10))
        x = np.log(np.maximum(f, 1e-300))
        inside = np.exp(np.interp(x, band, level))
        below = np.exp(level[0]) * (self.band_hz[0] / f) ** 3
        return np.where(f >= self.band_hz[-1], values, np.where(f >= self.band_hz[0], inside, below))


@dataclass(frozen=True)
class Block:
    jitter: float
    delay: float

    @classmethod
    def from_measured(cls, measured, name):
        """From a block bench's {"delay_s", "jitter_s"}."""
        return cls(_number(_section(measured, "jitter_s", name), f"{name}.jitter_s", nonnegative=True),
                   _number(_section(measured, "delay_s", name), f"{name}.delay_s", nonnegative=True))

    @classmethod
    def from_dict(cls, data, name):
        return cls(_number(_section(data, "jitter", name), f"{name}.jitter", nonnegative=True),
                   _number(_section(data, "delay", name), f"{name}.delay", nonnegative=True))


@dataclass(frozen=True)
class Bbpd:
    decision_point: float
    aperture: float
    delay: float

    @classmethod
    def from_dict(cls, data):
        return cls(_number(_section(data, "decision_point", "bbpd"), "bbpd.decision_point"),
                   _number(_section(data, "aperture", "bbpd"), "bbpd.aperture", nonnegative=True),
                   _number(_section(data, "delay", "bbpd"), "bbpd.delay", nonnegative=True))


@dataclass(frozen=True)
class Reference:
    frequency: float = F_REF
    level_dbc: float = -135.0
    offset_hz: float = 10e3
    floor_dbc: float = -155.0

    @classmethod
    def from_dict(cls, data):
        return cls(*(_number(_section(data, key, "reference"), f"reference.{key}")
                     for key in ("frequency", "level_dbc", "offset_hz", "floor_dbc")))

    def ssb(self, offsets):
        """L(f) of the reference, a 1/f^2 skirt through the level at
        offset_hz on top of the floor."""
        f = np.asarray(offsets, dtype=float)
        return 10 ** (self.level_dbc / 10) * (self.offset_hz / f) ** 2 + 10 ** (self.floor_dbc / 10)


@dataclass(frozen=True)
class Loop:
    delay_cycles: int = 1

    @classmethod
    def from_dict(cls, data):
        delay = _section(data, "delay_cycles", "loop")
        if isinstance(delay, bool) or not isinstance(delay, int) or not 0 <= delay <= 4:
            raise ParameterError(f"loop.delay_cycles must be an integer from 0 to 4, got {delay!r}")
        return cls(delay)


@dataclass(frozen=True)
class Params:
    dco: Dco
    dco_noise: DcoNoise
    blocks: dict
    bbpd: Bbpd
    reference: Reference = field(default_factory=Reference)
    loop: Loop = field(default_factory=Loop)
    corner: str = ""
    origin: str = ""

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        blocks = _section(data, "blocks", "parameters")
        if not isinstance(blocks, dict):
            raise ParameterError("blocks must be an object")
        missing = [name for name in BLOCKS if name not in blocks]
        if missing:
            raise ParameterError(f"blocks: no {', '.join(missing)}")
        origin = data.get("origin", "")
        corner = data.get("corner", "")
        if not isinstance(origin, str) or not isinstance(corner, str):
            raise ParameterError("origin and corner must be strings")
        return cls(Dco.from_list(_section(data, "dco", "parameters")),
                   DcoNoise.from_dict(_section(data, "dco_noise", "parameters")),
                   {name: Block.from_dict(blocks[name], name) for name in BLOCKS},
                   Bbpd.from_dict(_section(data, "bbpd", "parameters")),
                   Reference.from_dict(_section(data, "reference", "parameters")),
                   Loop.from_dict(_section(data, "loop", "parameters")),
                   corner, origin)

    def to_dict(self):
        def dco(d):
            return {"temp": d.temp,
                    "cap_map": {"pvt": list(d.cap_map.pvt), "acq": list(d.cap_map.acq), "trk": list(d.cap_map.trk),
                                "base": list(d.cap_map.base)},
                    "map": {"reference": d.map.reference, "coefficients": list(d.map.coefficients),
                            "scale": d.map.scale}}

        return {
            "origin": self.origin,
            "corner": self.corner,
            "dco": [dco(self.dco.cold), dco(self.dco.hot)],
            "dco_noise": {"frequency": self.dco_noise.frequency, "offset_hz": self.dco_noise.offset_hz,
                          "band_hz": list(self.dco_noise.band_hz),
                          "sources": [dict(asdict(s), band_dbc=list(s.band_dbc)) for s in self.dco_noise.sources]},
            "blocks": {name: asdict(block) for name, block in self.blocks.items()},
            "bbpd": asdict(self.bbpd),
            "reference": asdict(self.reference),
            "loop": asdict(self.loop),
        }

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    # derived figures

    def feedback_delay(self):
        return sum(self.blocks[name].delay for name in ("tank_buffer", "div2", "div16"))

    def feedback_jitter(self):
        return math.sqrt(sum(self.blocks[name].jitter ** 2 for name in ("tank_buffer", "div2", "div16")))

    def output_jitter(self):
        return math.hypot(self.blocks["tank_buffer"].jitter, self.blocks["div2"].jitter)

    def tracking_step(self, temp, pvt=40, acq=32, trk=32):
        """Mean fall in frequency a tracking code around trk (Hz)."""
        low, high = max(trk - 4, 0), min(trk + 4, BANK_CODES - 1)
        f = self.dco.frequency(pvt, acq, np.array([low, high]), temp)
        return float((f[0] - f[1]) / (high - low))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return Params.from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
