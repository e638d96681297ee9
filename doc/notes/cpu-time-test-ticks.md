# CPU-time tests on a fast machine

The first CI try of this session (commit b381dba) failed in the unit tests before any bench ran. test_cpu_counted_in_a_worker_process counted 1.19 s for a call that burnt 0.3 s itself and 0.9 s in a child, against a lower bound of 1.2 s.

Cause: the child's time reaches the parent through the children's user and system times, which count whole clock ticks of 10 ms, so each child's time can fall a tick or two short. On the slower machines of earlier runs, interpreter start-up in the child padded the sum past the bound. On this machine it did not.

Fix: the lower bounds of the three CPU-time tests leave two ticks (1.15, 0.35, 0.85 and 0.57 s). A missed child or one counted twice still falls far outside them. The tests passed on every later run.
