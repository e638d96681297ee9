"""Edge-by-edge ring, injection, TDC, counter and sampler"""

import math
from dataclasses import dataclass

import numpy as np

from model.parameters import Parameters


@dataclass
class Outputs:
    """What the logic drives, as the model sees it."""

    coarse: int = 32
    fine: int = 64
    trim: int = 32
    bias_en: bool = False
    ring_en: bool = False
    inj_en: bool = False
    out_en: bool = False
    trim_bits: int = 6


@dataclass
class Edge:
    """What the analog blocks give the logic at one reference edge."""

    tdc: int
    count: int
    bb: int
    slot: int
    phase_error: float
    crossing: int
    phase_error_after: float = 0.0


def tdc_code(phase):
    """TDC bits tdc[3:0] for a ring phase in cycles."""
    slot = int(math.floor(8 * (phase - math.floor(phase)))) % 8
    johnson = [((slot - stage) % 8) < 4 for stage in range(4)]
    bits = [not johnson[0], johnson[1], not johnson[2], johnson[3]]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def tdc_slot(code):
    """The slot that the logic decodes from tdc[3:0]."""
    bits = [(code >> index) & 1 for index in range(4)]
    johnson = [1 - bits[0], bits[1], 1 - bits[2], bits[3]]
    ones = sum(johnson)
    return ones - 1 if johnson[0] else 7 - ones


def wrap(value, period=1.0):
    """value folded into [-period / 2, period / 2)."""
    return value - period * math.floor(value / period + 0.5)


class Ring:
    """Ring phase from one reference edge to the next."""

    def __init__(self, parameters=None, temperature=None):
        self.parameters = parameters or Parameters()
        p = self.parameters
        self.rng = np.random.default_rng(p.seed)
        self.temperature = p.temperature_nominal if temperature is None else temperature
        self.phase = p.null_phase
        self.time = 0.0
        self.reference_shift = 0.0
        self.scale = 1.0
        self.active = Outputs()
        self.pending = []
        self.positions = np.array([x for x, _ in p.correction])
        self.corrections = np.array([y for _, y in p.correction])

    # tuning law

    def frequency(self, coarse, fine, temperature=None):
        p = self.parameters
        temperature = self.temperature if temperature is None else temperature
        if p.bands:
            low, high = p.bands[coarse]
            gain = ((high / low) ** (1 / p.alpha) - 1) / (p.fine_codes - 1)
            base = low * (1 + gain * fine) ** p.alpha
        else:
            units = p.coarse_unit * coarse + fine
            base = p.f_min_hz * (1 + p.unit_gain * units) ** p.alpha
        drift = 1 + p.temperature_coefficient * (temperature - p.temperature_nominal)
        return base * drift * self.scale

    def codes_for(self, frequency, temperature=None):
        """Coarse code and fractional fine code that give frequency, fine nearest mid-range."""
        p = self.parameters
        best = None
        for coarse in range(p.coarse_codes):
            low = self.frequency(coarse, 0, temperature)
            high = self.frequency(coarse, p.fine_codes - 1, temperature)
            if not low <= frequency <= high:
                continue
            lower, upper = 0.0, float(p.fine_codes - 1)
            for _ in range(60):
                middle = (lower + upper) / 2
                if self.frequency(coarse, middle, temperature) < frequency:
                    lower = middle
                else:
                    upper = middle
            fine = (lower + upper) / 2
            if best is None or abs(fine - p.fine_codes / 2) < abs(best[1] - p.fine_codes / 2):
                best = (coarse, fine)
        return best

    def running_frequency(self, outputs):
        if not (outputs.bias_en and outputs.ring_en):
            return 0.0
        return self.frequency(outputs.coarse, outputs.fine)

    def period(self):
        frequency = self.frequency(self.active.coarse, self.active.fine)
        return 1 / frequency

    # stage-1 crossing

    def crossing(self, phase):
        """Offset from the nearer null in cycles, and 1 on the wrong crossing."""
        offset = phase - self.parameters.null_phase
        half = wrap(offset, 0.5)
        wrong = int(abs(wrap(offset - half, 1.0)) > 0.25)
        return half, wrong

    def correction(self, position):
        """Shift of a crossing that arrives position seconds after the null."""
        return float(np.interp(position, self.positions, self.corrections))

    def sampler_shift(self):
        """Sampler instant after the null at mid trim, at the present temperature."""
        p = self.parameters
        return p.sampler_offset + p.sampler_temperature_coefficient * (
            self.temperature - p.temperature_nominal)

    def sampler_instant(self, outputs):
        middle = 1 << (outputs.trim_bits - 1)
        return self.sampler_shift() + (outputs.trim - middle) * self.parameters.trim_step

    def null_trim(self, trim_bits=6):
        """Trim code, not rounded, at which the sampler instant sits on the null."""
        return (1 << (trim_bits - 1)) - self.sampler_shift() / self.parameters.trim_step

    # reference edge

    def edge(self):
        """Sample the ring at the reference edge, then inject."""
        p = self.parameters
        outputs = self.active
        fraction = self.phase - math.floor(self.phase)
        late = int((fraction - p.retime_phase) % 1.0 < p.retime_window)
        count = (math.floor(self.phase) + p.count_offset + late) % 32
        tdc = tdc_code(self.phase)

        period = self.period()
        half, wrong = self.crossing(self.phase)
        position = -half * period
        slow = position > self.sampler_instant(outputs)
        bb = int(slow) ^ wrong
        error = wrap(self.phase - p.null_phase) * period
        sample = Edge(tdc=tdc, count=count, bb=bb, slot=tdc_slot(tdc),
                      phase_error=error, crossing=wrong)

        running = outputs.bias_en and outputs.ring_en
        if outputs.inj_en and running:
            moved = position + self.correction(position)
            self.phase += (position - moved) / period
        sample.phase_error_after = wrap(self.phase - p.null_phase) * period
        return sample

    # logic outputs

    def apply(self, outputs, out_en=None):
        """Schedule what the logic set at the falling edge after this reference edge."""
        p = self.parameters
        falling = self.time + 0.5 / p.reference_hz
        effect = falling + p.code_latency / p.reference_hz
        self.pending.append((effect, "codes", outputs))
        self.pending.append((falling, "out_en", outputs.out_en if out_en is None else out_en))
        self.pending.sort(key=lambda item: item[0])

    def step_reference(self, seconds):
        """Delay every later reference edge by seconds."""
        self.reference_shift += seconds

    def advance(self):
        """Run the ring to the next reference edge; returns its output edges."""
        p = self.parameters
        end = self.time + 1 / p.reference_hz + self.reference_shift
        self.reference_shift = 0.0
        edges = 0
        now = self.time
        while True:
            due = [item for item in self.pending if item[0] <= end + 1e-15]
            stop = min(due[0][0], end) if due else end
            start_phase = self.phase
            self.phase += self.running_frequency(self.active) * max(stop - now, 0.0)
            if self.active.out_en:
                edges += math.floor(self.phase) - math.floor(start_phase)
            now = stop
            if not due:
                break
            _, kind, value = self.pending.pop(0)
            if kind == "codes":
                out_en = self.active.out_en
                self.active = Outputs(**vars(value))
                self.active.out_en = out_en
            else:
                self.active.out_en = value
        self.time = end

        jitter = self.rng.standard_normal()
        if p.noise_rms and self.running_frequency(self.active):
            self.phase += jitter * p.noise_rms * self.running_frequency(self.active)
        return edges
