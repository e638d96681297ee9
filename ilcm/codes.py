"""Code arithmetic of the logic"""

import re
from pathlib import Path

LOGIC = Path(__file__).resolve().parents[1] / "rtl" / "ilcm_ctrl.sv"
BAND_STEP_LINE = re.compile(r"^\s*localparam\s+int\s+BAND_STEP\s*=\s*(\d+)\s*;", re.MULTILINE)


class CodeError(ValueError):
    pass


def band_step(path=LOGIC):
    """Fine codes that a band hop moves the integrator by, read from the
    logic's localparam BAND_STEP, so that benches and logic agree."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeError(f"cannot read the logic's band step: {error}") from error
    found = BAND_STEP_LINE.findall(text)
    if len(found) != 1:
        raise CodeError(f"{path}: {len(found)} localparam BAND_STEP lines, expected one")
    step = int(found[0])
    if not 0 < step < 128:
        raise CodeError(f"{path}: BAND_STEP {step} outside 1 to 127")
    return step
