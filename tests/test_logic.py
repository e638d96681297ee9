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
