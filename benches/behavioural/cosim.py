"""Deck lines that place the co-simulated ilcm_ctrl between analog nodes."""

import hashlib
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ilcm.spice import SimulationError

LIBRARY = Path(__file__).resolve().parents[2] / "build" / "cosim" / "ilcm_cosim.so"

# vector order, most significant bit first
INPUTS = (
    ["clk_ctrl", "rst_n"]
    + [f"tdc{bit}" for bit in (3, 2, 1, 0)]
    + [f"count{bit}" for bit in (4, 3, 2, 1, 0)]
    + ["bb"]
)
OUTPUTS = (
    [f"coarse{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(6, -1, -1)]
    + [f"trk_trim{bit}" for bit in range(5, -1, -1)]
    + ["bias_en", "ring_en", "inj_en", "out_en"]
)

MANUAL, ACQUIRE, TRACK, SEQUENCE = 0, 1, 2, 3

# where a preset starts the logic
START_RESET, START_CAL, START_MODE = 0, 1, 2

# enables in control register order (bias_en, ring_en, inj_en, out_en from bit 0)
ALL_ENABLES = 0b1111
NO_INJECTION = 0b1011

# bridges and logic delay
CLOCK_TO_OUTPUT = "300p"
OUTPUT_EDGE = "100p"
INPUT_DELAY = "1p"


@dataclass
class Preset:
    """Register and loop state that the logic holds at time 0.

    start is START_RESET (the sequence from BIAS, with the reset codes),
    START_CAL (CAL holding coarse and fine as the zero-detuning code, the
    trim starting at trim) or START_MODE (mode and enables as given).
    """

    ratio: int = 16
    coarse: int = 32
    fine: int = 64
    trim: int = 32
    start: int = START_MODE
    mode: int = TRACK
    enables: int = ALL_ENABLES
    bb_invert: int = 0
    kp: int = 151
    ki: int = 4
    kbb_acquire: int = 64
    kbb_track: int = 16
    target: int = 0
    skip: int = 0
    sign_changes: int = 0
    window: int = 16
    bias_time: int = 75
    trim_invert: int = 0

    def output_word(self):
        """The output vector at time 0, coarse in the top bits."""
        if self.start == START_RESET:
            enables = 0
        elif self.start == START_CAL:
            enables = 0b1110
        else:
            enables = int(f"{self.enables:04b}"[::-1], 2)
        return (self.coarse << 17) | (self.fine << 10) | (self.trim << 4) | enables

    def arguments(self):
        if self.start == START_RESET and (self.coarse, self.fine) != (32, 64):
            raise ValueError("the sequence starts at coarse 32 and fine 64")
        fields = [
            "start", "ratio", "coarse", "fine", "trim", "mode", "enables", "bb_invert",
            "trim_invert", "kp", "ki", "kbb_acquire", "kbb_track", "target", "skip",
            "sign_changes", "window", "bias_time",
        ]
        return ["+ilcm_preset"] + [f"+ilcm_{name}={getattr(self, name)}" for name in fields]


def lower_case_path(library):
    """A path to the library that ngspice can read. ngspice lowercases the
    deck, quoted model strings too, so a library under a folder with capitals
    is reached through a link in the temporary folder."""
    library = Path(library).resolve()
    if str(library) == str(library).lower():
        return library
    key = hashlib.sha256(str(library).encode()).hexdigest()[:16]
    link = Path(tempfile.gettempdir()).resolve() / f"ilcm_cosim_{key}.so"
    if str(link) != str(link).lower():
        raise SimulationError(f"no lower-case path to {library}: the temporary folder {link.parent} has capitals")
    if not (link.is_symlink() and link.resolve() == library):
        temporary = link.with_name(f"{link.name}.{os.getpid()}")
        temporary.unlink(missing_ok=True)
        temporary.symlink_to(library)
        os.replace(temporary, link)
    return link


def logic_lines(preset=None, vdd=1.8, nodes=None, trace=True, write=None,
                read_address=None, library=LIBRARY, name="logic"):
    """Instance, bridges and models of the logic, as deck text.

    nodes maps a port bit name (INPUTS, OUTPUTS) to a deck node; unmapped
    bits keep their own name. write is (cycle, address, value) for one
    register write at that falling edge, counted from 1.
    """
    library = Path(library)
    if not library.exists():
        raise SimulationError(f"missing co-simulation library {library}: run make cosim")
    library = lower_case_path(library)
    nodes = nodes or {}
    word = preset.output_word() if preset else 0

    arguments = list(preset.arguments()) if preset else []
    arguments.append(f"+ilcm_invert={word}")
    if trace:
        arguments.append("+ilcm_trace")
    if write:
        cycle, address, value = write
        arguments += [
            f"+ilcm_write_cycle={cycle}",
            f"+ilcm_write_address={address}",
            f"+ilcm_write_value={value}",
        ]
    if read_address is not None:
        arguments.append(f"+ilcm_read_address={read_address}")

    analog_in = [nodes.get(bit, bit) for bit in INPUTS]
    digital_in = [f"{name}_in_{bit}" for bit in INPUTS]
    digital_out = [f"{name}_out_{bit}" for bit in OUTPUTS]
    quoted = " ".join(f'"{argument}"' for argument in arguments)

    lines = [
        "* logic: ilcm_ctrl co-simulated by Verilator",
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_in",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}",
    ]

    # the bits that start high use an inverting bridge, see ilcm_cosim
    for index, bit in enumerate(OUTPUTS):
        inverted = (word >> (len(OUTPUTS) - 1 - index)) & 1
        model = f"{name}_inverted" if inverted else f"{name}_out"
        lines.append(f"a{name}_{bit} [{name}_out_{bit}] [{nodes.get(bit, bit)}] {model}")

    lines += [
        f".model {name}_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2}"
        f" rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY})",
        f'.model {name} d_cosim(simulation="{library}" delay={CLOCK_TO_OUTPUT}'
        f" sim_args=[{quoted}])",
        f".model {name}_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})",
        f".model {name}_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})",
    ]
    return "\n".join(lines) + "\n"


def read_trace(log):
    """Rows of the logic's per-cycle trace in an ngspice log."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("ilcm_trace "):
            continue
        words = line.split()[1:]
        if len(words) % 2:
            raise SimulationError(f"unreadable trace line: {line}")
        try:
            row = {key: value if key == "rdata" else int(value)
                   for key, value in zip(words[0::2], words[1::2])}
        except ValueError as exc:
            raise SimulationError(f"unreadable trace line: {line}") from exc
        rows.append(row)
    return rows
