"""The logic's band step as the benches read it"""

import pytest

from ilcm.codes import CodeError, band_step


def test_band_step_known_answer(tmp_path):
    path = tmp_path / "logic.sv"
    path.write_text("module m;\n    localparam int FRACTION = 6;\n    localparam int BAND_STEP = 66;\nendmodule\n")
    assert band_step(path) == 66


def test_band_step_of_the_shipped_logic_is_in_range():
    assert 0 < band_step() < 128


@pytest.mark.parametrize("text", [
    "module m;\nendmodule\n",
    "localparam int BAND_STEP = 66;\nlocalparam int BAND_STEP = 80;\n",
    "localparam int BAND_STEP = 0;\n",
    "localparam int BAND_STEP = sixty;\n",
])
def test_missing_or_garbled_band_step_fails(tmp_path, text):
    path = tmp_path / "logic.sv"
    path.write_text(text)
    with pytest.raises(CodeError):
        band_step(path)


def test_missing_logic_fails(tmp_path):
    with pytest.raises(CodeError):
        band_step(tmp_path / "absent.sv")
