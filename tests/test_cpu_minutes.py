"""CPU minutes of a bench and its ngspice runs"""

import subprocess
import sys
import time

from ilcm import spice

BURN = """
import time
while time.process_time() < {seconds}:
    pass
"""


def test_counts_a_finished_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.6)], check=True)
    spent = (spice.cpu_minutes() - before) * 60
    print(f"child burnt 0.6 s, counted {spent:.3f} s")
    # a child's time counts in whole clock ticks of 10 ms, so it can fall a
    # tick or two short; a missed or doubled child lies far outside
    assert 0.57 <= spent < 1.0


def test_counts_the_process_itself():
    before = spice.cpu_minutes()
    start = time.process_time()
    while time.process_time() - start < 0.4:
        pass
    spent = (spice.cpu_minutes() - before) * 60
    print(f"process burnt 0.4 s, counted {spent:.3f} s")
    assert 0.4 <= spent < 0.6

