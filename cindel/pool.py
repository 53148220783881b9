"""Simulation pool"""

import concurrent.futures
import contextvars
import sys
import threading
import time

from cindel import spice

# Run three parts side by side, each ngspice on its one thread
SIZE = 3

# Name of the part that the current context runs, for its progress lines
PART = contextvars.ContextVar("cindel_pool_part", default=None)


class LabelledStream:
    """A text stream that prefixes each line of a part with the part's name.

    Each thread's text is held until its line ends and then written whole, so the
    lines of parts run side by side do not mix.
    """

    def __init__(self, stream):
        self.stream = stream
        self._lock = threading.Lock()
        self._pending = {}

    def write(self, text):
        thread = threading.get_ident()
        with self._lock:
            text = self._pending.pop(thread, "") + text
            *lines, rest = text.split("\n")
            label = PART.get()
            for line in lines:
                self.stream.write(f"{label}: {line}\n" if label else line + "\n")
            if rest:
                self._pending[thread] = rest
            self.stream.flush()
        return len(text)

    def flush(self):
        self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


class Part:
    """One piece of work in the pool, its result and the CPU and wall time of its simulations."""

    def __init__(self, name):
        self.name = name
        self.meter = spice.CpuMeter()
        self.future = None
        self.start = None
        self.finish = None

    @property
    def cpu_s(self):
        return self.meter.seconds

    @property
    def wall_s(self):
        if self.start is None or self.finish is None:
            return float("nan")
        return self.finish - self.start


class PartFailed(RuntimeError):
    """A part of the pool raised, so the bench fails."""


class Pool:
    """A fixed number of worker threads, each running one part at a time.

    A part is a function that runs its simulations one after another, so the pool never
    runs more than its size of simulations at once. Results come back in the order the
    parts were submitted, whichever ends first. Use it in a with block: on an error the
    parts not yet started are dropped, and the ones running are waited for.
    """

    def __init__(self, size=SIZE, report=True):
        if int(size) != size or size < 1:
            raise ValueError(f"a pool needs a whole number of workers, not {size!r}")
        self.size = int(size)
        self.report = report
        self._executor = None
        self._stream = None

    def __enter__(self):
        self._executor = concurrent.futures.ThreadPoolExecutor(max_workers=self.size,
                                                               thread_name_prefix="cindel_pool")

        # Label the progress lines of the parts, once for nested pools
        if not isinstance(sys.stderr, LabelledStream):
            self._stream = sys.stderr
            sys.stderr = LabelledStream(sys.stderr)
        return self

    def __exit__(self, kind, error, trace):
        self._executor.shutdown(wait=True, cancel_futures=kind is not None)
        if self._stream is not None:
            sys.stderr.flush()
            sys.stderr = self._stream
            self._stream = None
        return False

    def submit(self, name, function, *arguments, **keywords):
        """Start function(*arguments, **keywords) as the part name; return its Part."""
        if self._executor is None:
            raise RuntimeError("open the pool in a with block before submitting to it")
        part = Part(name)
        context = contextvars.copy_context()
        part.future = self._executor.submit(context.run, self._run, part, function, arguments, keywords)
        return part

    def _run(self, part, function, arguments, keywords):
        PART.set(part.name)
        part.start = time.monotonic()
        try:
            with part.meter:
                value = function(*arguments, **keywords)
        finally:
            part.finish = time.monotonic()
        PART.set(None)
        if self.report:
            print(f"{part.name} took {part.cpu_s:.0f} CPU-s, {part.wall_s:.0f} s wall", file=sys.stderr, flush=True)
        return value

    def result(self, part):
        """Wait for one part and return its value, raising PartFailed where it raised."""
        try:
            return part.future.result()
        except concurrent.futures.CancelledError:
            raise PartFailed(f"{part.name} was cancelled") from None
        except Exception as error:
            raise PartFailed(f"{part.name} failed: {error}") from error

    def results(self, parts):
        """Values of parts in the order given, failing as soon as any of them fails."""
        parts = list(parts)
        pending = {part.future for part in parts}
        while pending:
            done, pending = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_EXCEPTION)
            for part in parts:
                if part.future in done and (part.future.cancelled() or part.future.exception() is not None):
                    self.result(part)
        return [self.result(part) for part in parts]


def span_s(parts):
    """Wall time from the first part's start to the last part's end."""
    parts = list(parts)
    if not parts or any(part.start is None or part.finish is None for part in parts):
        raise ValueError("every part must have run to give a span")
    return max(part.finish for part in parts) - min(part.start for part in parts)
