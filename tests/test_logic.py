"""Logic checks: lint, synthesis and Icarus testbenches of ilcm_ctrl."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "logic"


def run(command, cwd):
    print("running", " ".join(command[:3]), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def simulate(name, tmp_path, minimum):
    """Run one Icarus testbench and require its summary line with no failure."""
    need("iverilog")
    need("vvp")
    bench = BENCHES / f"{name}.sv"
    assert bench.exists(), f"missing testbench {bench}"
    done = run(["iverilog", "-g2012", "-s", name, "-o", "logic.vvp", str(bench)] + SOURCES, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run(["vvp", "-n", "logic.vvp"], tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.MULTILINE)
    assert summary, "the testbench printed no summary"
    assert int(summary.group(2)) == 0, done.stdout
    assert int(summary.group(1)) >= minimum, done.stdout


def test_lint():
    need("verilator")
    done = run(["verilator", "--lint-only", "-Wall", "--top-module", "ilcm_ctrl"] + SOURCES, ROOT)
    assert done.returncode == 0, done.stdout + done.stderr


def test_cosim_lint():
    need("verilator")
    wrapper = str(ROOT / "rtl" / "cosim" / "ilcm_cosim.v")
    done = run(["verilator", "--lint-only", "-Wall", "--top-module", "ilcm_cosim", wrapper] + SOURCES, ROOT)
    assert done.returncode == 0, done.stdout + done.stderr


def test_synthesis():
    need("yosys")
    script = f"read_slang {' '.join(SOURCES)}; synth -top ilcm_ctrl; check -assert"
    done = run(["yosys", "-q", "-p", script], ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "latch" not in done.stdout.lower(), done.stdout


def test_reset(tmp_path):
    simulate("test_reset", tmp_path, 17)


def test_modes(tmp_path):
    simulate("test_modes", tmp_path, 30)


def test_sequence(tmp_path):
    simulate("test_sequence", tmp_path, 40)


COSIM_DECK = """cosim preset {name}
vclock ref 0 PULSE(0 1.8 5n 100p 100p 9.9n 20n)
vreset rst_n 0 1.8
vbb bb 0 {bb}
vtdc0 tdc0 0 1.8
vtdc1 tdc1 0 0
vtdc2 tdc2 0 0
vtdc3 tdc3 0 0
vcount0 count0 0 0
vcount1 count1 0 0
vcount2 count2 0 0
vcount3 count3 0 0
vcount4 count4 0 0
{logic}
.control
tran 1n 1.2u
.endc
.end
"""


def cosim_trace(name, preset, bb, folder):
    """Trace rows of the co-simulated logic with fixed inputs."""
    from benches.behavioural.cosim import logic_lines, read_trace
    from ilcm import spice

    need("ngspice")
    logic = logic_lines(preset, nodes={"clk_ctrl": "ref"})
    log = spice.run(COSIM_DECK.format(name=name, bb=bb, logic=logic), name, folder=folder)
    rows = read_trace(log)
    assert len(rows) >= 55, f"{len(rows)} trace lines"
    return rows


def test_cosim_reset_preset(tmp_path):
    from benches.behavioural.cosim import START_RESET, Preset

    rows = cosim_trace("reset", Preset(start=START_RESET, bias_time=2), 0.0, tmp_path)
    states = [row["state"] for row in rows]
    assert states[:8] == [1] * 8, states[:10]
    assert states[8:16] == [2] * 8, states[:20]
    assert states[16] == 3, states[:20]
    assert rows[0]["trim"] == 32 and rows[0]["fine"] == 64


def test_cosim_cal_preset(tmp_path):
    from benches.behavioural.cosim import START_CAL, Preset

    preset = Preset(start=START_CAL, coarse=29, fine=80, trim=20, skip=2)
    rows = cosim_trace("cal", preset, 1.8, tmp_path)
    assert [row["state"] for row in rows[:3]] == [6, 6, 6]
    assert [row["trim"] for row in rows[:4]] == [20, 20, 21, 22]
    assert all((row["coarse"], row["fine"]) == (29, 80) for row in rows[:40])

    # bb never changes sign, so the trim sits at 63 and CAL gives up. A first
    # failure is taken as the wrong crossing: the target moves by four slots
    # and ACQUIRE runs again, with the calibration error still clear.
    failed = next(index for index, row in enumerate(rows) if row["state"] != 6)
    assert rows[failed]["state"] == 4
    assert rows[failed]["calibration_error"] == 0
    assert int(rows[failed]["rdata"], 16) >> 11 & 1 == 1
    assert rows[failed - 1]["trim"] == 63


def test_library_under_capitals_is_reached_in_lower_case(tmp_path):
    from benches.behavioural.cosim import lower_case_path

    folder = tmp_path / "Clone.AbC"
    folder.mkdir()
    library = folder / "ilcm_cosim.so"
    library.write_bytes(b"library")
    path = lower_case_path(library)
    print(f"{library} is reached as {path}")
    assert str(path) == str(path).lower()
    assert path.resolve() == library.resolve()
    assert lower_case_path(library) == path

    # a path in lower case is kept as it is
    plain = tmp_path / "plain.so"
    plain.write_bytes(b"library")
    if str(plain.resolve()) == str(plain.resolve()).lower():
        assert lower_case_path(plain) == plain.resolve()


def test_model_line_names_the_lower_case_path(tmp_path):
    from benches.behavioural.cosim import Preset, logic_lines

    folder = tmp_path / "Build"
    folder.mkdir()
    library = folder / "ilcm_cosim.so"
    library.write_bytes(b"library")
    lines = logic_lines(Preset(ratio=16), library=library)
    model = next(line for line in lines.splitlines() if "d_cosim" in line)
    print(model)
    assert "Build" not in model and "ilcm_cosim_" in model


def test_missing_library_fails(tmp_path):
    from benches.behavioural.cosim import Preset, logic_lines
    from ilcm.spice import SimulationError

    with pytest.raises(SimulationError, match="missing co-simulation library"):
        logic_lines(Preset(ratio=16), library=tmp_path / "Build" / "ilcm_cosim.so")
