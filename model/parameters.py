"""Model parameters"""

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path


class ParameterError(ValueError):
    pass


def _default_correction():
    # Assumed curve for runs that pass no measured one: slope -0.88
    # at the null (the first loop's figure with vring held by a voltage),
    # peaking at 80 ps of correction 150 ps from the null.
    width = 150e-12
    picoseconds = (-400, -300, -200, -150, -100, -50, -10, 0, 10, 50, 100, 150, 200, 300, 400)
    points = []
    for value in picoseconds:
        position = value * 1e-12
        points.append((position, -0.88 * position * math.exp(-0.5 * (position / width) ** 2)))
    return tuple(points)


@dataclass
class Parameters:
    # tuning at tt (schematic, tuning bench)
    f_min_hz: float = 516e6
    f_max_hz: float = 1109e6
    alpha: float = 0.761
    # coarse step of the DAC in fine steps (DAC bench, tt)
    coarse_unit: float = 66.2
    fine_codes: int = 128
    coarse_codes: int = 64
    # measured band ends (f at fine 0, f at the top fine code), lowest band
    # first, which replace the law above when given
    bands: tuple = ()
    # Estimate from the design review (4 to 9% over 100 K), not from a run.
    temperature_coefficient: float = -600e-6
    temperature_nominal: float = 27.0

    # injection: (position of the stage-1 crossing after the null, correction) in s
    correction: tuple = field(default_factory=_default_correction)
    # ring phase at the reference edge, in cycles, where the crossing sits at the null
    null_phase: float = 1 / 16

    # tracking sampler instant after the null at mid trim, and the trim step
    sampler_offset: float = 0.0
    trim_step: float = 2.5e-12
    # sampler instant moved later per kelvin above temperature_nominal
    sampler_temperature_coefficient: float = 0.0

    # counter capture
    count_offset: int = 3
    retime_phase: float = 0.5
    retime_window: float = 0.05

    # codes set at the falling edge take effect this many reference cycles later
    code_latency: float = 0.5

    reference_hz: float = 50e6
    noise_rms: float = 0.0
    seed: int = 1

    def __post_init__(self):
        self.correction = tuple((float(x), float(y)) for x, y in self.correction)
        self.bands = tuple((float(low), float(high)) for low, high in self.bands)
        self.check()

    def check(self):
        for name in ("f_min_hz", "f_max_hz", "alpha", "coarse_unit", "reference_hz", "trim_step"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        if self.f_max_hz <= self.f_min_hz:
            raise ParameterError("f_max_hz must exceed f_min_hz")
        if self.bands and len(self.bands) != self.coarse_codes:
            raise ParameterError(f"bands needs {self.coarse_codes} rows, not {len(self.bands)}")
        if any(not 0 < low < high for low, high in self.bands):
            raise ParameterError("every band needs 0 < f at fine 0 < f at the top fine code")
        coefficient = self.sampler_temperature_coefficient
        if not isinstance(coefficient, (int, float)) or not math.isfinite(coefficient):
            raise ParameterError(f"sampler_temperature_coefficient must be a number, not {coefficient!r}")
        if self.noise_rms < 0:
            raise ParameterError("noise_rms must not be negative")
        if not 0 <= self.code_latency <= 1:
            raise ParameterError("code_latency must lie between 0 and 1 reference cycle")
        positions = [x for x, _ in self.correction]
        if len(positions) < 2 or any(b <= a for a, b in zip(positions, positions[1:])):
            raise ParameterError("correction needs at least two points in rising position")
        if not positions[0] < 0 < positions[-1]:
            raise ParameterError("correction must span the null")

    @property
    def units(self):
        """DAC units at the highest code, in fine units."""
        return self.coarse_unit * (self.coarse_codes - 1) + self.fine_codes - 1

    @property
    def unit_gain(self):
        """One fine unit of current over the base current."""
        ratio = (self.f_max_hz / self.f_min_hz) ** (1 / self.alpha)
        return (ratio - 1) / self.units

    @property
    def beta(self):
        """Share of a small crossing error that one injection removes."""
        positions = [x for x, _ in self.correction]
        values = [y for _, y in self.correction]
        high = next(index for index, x in enumerate(positions) if x > 0)
        low = high - 1
        if positions[low] == 0 and low > 0:
            low -= 1
        slope = (values[high] - values[low]) / (positions[high] - positions[low])
        return -slope

    def to_json(self):
        data = dataclasses.asdict(self)
        data["correction"] = [list(point) for point in self.correction]
        data["bands"] = [list(band) for band in self.bands]
        return json.dumps(data, indent=2)


def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("a parameter file holds one JSON object")
    known = {item.name for item in dataclasses.fields(Parameters)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    try:
        return Parameters(**data)
    except (TypeError, ValueError) as error:
        raise ParameterError(str(error)) from error


def load(path):
    """Parameters from a JSON file, defaults for the keys it leaves out."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return from_dict(data)


def save(parameters, path):
    Path(path).write_text(parameters.to_json() + "\n")
