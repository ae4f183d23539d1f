import heapq
import itertools
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor

from measure import MeasureError, read_wrdata, run_deck

from ..deck import write_spiceinit

WORKERS = 3

# raised by a bench whose fit should give way to its other runs
niceness = 0

# the default solver: klu stopped the v2i gain run at fast on a time step of 2.5e-21 s,
# where the default one runs through
TRANSIENT_OPTIONS = "method=trap gminsteps=0"

# decks written by this thread's shared fit run, which keys its result on their blocks
recording = threading.local()


def write_deck(corner, name, title, body, control, options="", preamble=()):
    """A deck on the corner's models and cells, with its control block."""
    write_spiceinit(corner.folder)
    text = "\n".join([
        title,
        *preamble,
        f".include {corner.header}",
        f".include {corner.netlist}",
        *body,
        f".options {options}".rstrip() if options else "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *control,
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    (corner.folder / name).write_text(text)
    decks = getattr(recording, "decks", None)
    if decks is not None:
        decks.append(text)
    return name


def simulate(corner, name, title, body, control, options="", preamble=()):
    """Write and run one deck; its figures as {name: value} and its wall time."""
    deck = write_deck(corner, name, title, body, control, options, preamble)
    start = time.monotonic()
    figures = run_deck(deck, corner.folder, niceness, background=True)
    return figures, time.monotonic() - start


def data(corner, name):
    return read_wrdata(corner.folder / name, single_scale=True)


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"figures missing from the run: {', '.join(missing)}")
    return [figures[name] for name in names]


def side_by_side(jobs):
    """Independent jobs (callables) on at most three single-threaded ngspice runs."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


class Scheduler:
    """At most WORKERS jobs at once, the lowest priority number first, then in order of submission."""

    def __init__(self, workers=WORKERS):
        self.queue = []
        self.order = itertools.count()
        self.lock = threading.Condition()
        self.closed = False
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, priority, job):
        future = Future()
        with self.lock:
            heapq.heappush(self.queue, (priority, next(self.order), job, future))
            self.lock.notify()
        return future

    def work(self):
        while True:
            with self.lock:
                while not self.queue and not self.closed:
                    self.lock.wait()
                if not self.queue:
                    return
                _, _, job, future = heapq.heappop(self.queue)
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(job())
            except BaseException as error:
                future.set_exception(error)

    def close(self, cancel=False):
        with self.lock:
            if cancel:
                for *_, future in self.queue:
                    future.cancel()
                self.queue.clear()
            self.closed = True
            self.lock.notify_all()
        for thread in self.threads:
            thread.join()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(cancel=error is not None)
