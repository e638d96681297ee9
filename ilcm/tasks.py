"""Bench tasks on a few workers"""

import io
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor


class TaskOutput:
    """Standard output that gives each task thread its own buffer; the main
    thread writes straight through."""

    def __init__(self, stream):
        self.stream = stream
        self.local = threading.local()

    def target(self):
        buffer = getattr(self.local, "buffer", None)
        return self.stream if buffer is None else buffer

    def write(self, text):
        return self.target().write(text)

    def flush(self):
        self.target().flush()

    def run(self, buffer, work, args):
        self.local.buffer = buffer
        try:
            values = [arg.result() if isinstance(arg, Future) else arg for arg in args]
            return work(*values)
        finally:
            self.local.buffer = None


class Tasks:
    """A pool of workers whose tasks print into buffers of their own, so that
    their lines come out in the order that the bench reports them, whatever
    the order in which they ran.

    A task's arguments may be futures of earlier tasks, which it waits for.
    Workers take tasks in the order submitted, so a task that waits only on
    earlier ones can't deadlock the pool.
    """

    def __init__(self, workers):
        self.workers = workers
        self.buffers = {}
        self.futures = {}
        self.output = None
        self.pool = None

    def __enter__(self):
        self.output = TaskOutput(sys.stdout)
        sys.stdout = self.output
        self.pool = ThreadPoolExecutor(max_workers=self.workers)
        return self

    def __exit__(self, *exc):
        self.pool.shutdown(wait=True, cancel_futures=True)
        sys.stdout = self.output.stream
        return False

    def submit(self, name, work, *args):
        if name in self.futures:
            raise ValueError(f"task {name} submitted twice")
        buffer = self.buffers[name] = io.StringIO()
        future = self.futures[name] = self.pool.submit(self.output.run, buffer, work, args)
        return future

    def report(self, name):
        """Wait for one task, print its lines and return its result; a task
        that failed prints its lines and raises its error."""
        future = self.futures[name]
        error = future.exception()
        self.output.stream.write(self.buffers[name].getvalue())
        self.output.stream.flush()
        if error is not None:
            raise error
        return future.result()
