"""CPU time and lines of the loop bench's worker processes"""

import multiprocessing
import subprocess
import sys
import time
from concurrent.futures import Future, ProcessPoolExecutor

import pytest

from benches import loop
from ilcm.spice import SimulationError

BURN = """
import time
while time.process_time() < {seconds}:
    pass
"""


def burn(seconds, child_seconds):
    """Print, spend CPU here and in a child, and return both figures."""
    print(f"burning {seconds} s here and {child_seconds} s in a child")
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
    subprocess.run([sys.executable, "-c", BURN.format(seconds=child_seconds)], check=True)
    return seconds, child_seconds


def fail(message):
    print("about to fail")
    raise SimulationError(message)


def test_lines_value_and_cpu_of_a_call():
    print("a call that spends 0.3 s itself and 0.6 s in a child")
    value, error, lines, minutes = loop.charged(burn, 0.3, 0.6)
    assert value == (0.3, 0.6)
    assert error is None
    assert lines == "burning 0.3 s here and 0.6 s in a child\n"
    # A child's time counts in whole clock ticks of 10 ms, so the sum can
    # fall a tick or two short of the burnt seconds; a missed or doubled
    # part still lies far outside.
    assert 0.85 <= minutes * 60 < 1.4


def test_a_failed_call_keeps_its_lines_and_error():
    print("a call that fails")
    value, error, lines, _ = loop.charged(fail, "no deck")
    assert value is None
    assert isinstance(error, SimulationError) and str(error) == "no deck"
    assert lines == "about to fail\n"


def test_collect_prints_then_returns_or_raises(capsys):
    done = Future()
    done.set_result(((1, 2), None, "first line\n", 0.25))
    assert loop.collect(done) == ((1, 2), 0.25)
    failed = Future()
    failed.set_result((None, SimulationError("CAL failed"), "second line\n", 0.5))
    with pytest.raises(SimulationError, match="CAL failed"):
        loop.collect(failed)
    assert capsys.readouterr().out == "first line\nsecond line\n"


def test_cpu_counted_in_a_worker_process(capsys):
    print("two calls in forked workers, each counting its own process and child")
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(loop.WORKERS, mp_context=context) as pool:
        short = pool.submit(loop.charged, burn, 0.2, 0.2)
        long = pool.submit(loop.charged, burn, 0.3, 0.9)
        failed = pool.submit(loop.charged, fail, "worker failed")
        (_, short_minutes), (_, long_minutes) = loop.collect(short), loop.collect(long)
        with pytest.raises(SimulationError, match="worker failed"):
            loop.collect(failed)
    # a child's time counts in whole clock ticks of 10 ms (see above)
    assert 0.35 <= short_minutes * 60 < 0.8
    assert 1.15 <= long_minutes * 60 < 1.7
    assert capsys.readouterr().out.endswith(
        "burning 0.2 s here and 0.2 s in a child\nburning 0.3 s here and 0.9 s in a child\nabout to fail\n")


USAGE = """Accepted timepoints = 584
Rejected timepoints = 16
Transient iterations = 2388
Transient analysis time = 10.9372
"""


def test_usage_figures_of_the_whole_deck():
    print("accepted and rejected points, iterations and transient time, each from its own line")
    assert loop.simulation_cost(USAGE) == (584, 16, 2388, 10.9372)
    with pytest.raises(SimulationError):
        loop.simulation_cost(USAGE.replace("Rejected timepoints = 16\n", ""))
    with pytest.raises(SimulationError):
        loop.simulation_cost(USAGE.replace("= 2388", "= many"))
