import time
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, read_wrdata, run_deck

from ..deck import SPICEINIT

WORKERS = 3
TIMEOUT = 900


def write_deck(corner, name, title, body, control, options="", preamble=()):
    """A deck on the corner's models and cells, with its control block."""
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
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
    return name


def simulate(corner, name, title, body, control, options="", timeout=TIMEOUT, preamble=()):
    """Write and run one deck; its figures as {name: value} and its wall time."""
    deck = write_deck(corner, name, title, body, control, options, preamble)
    start = time.monotonic()
    figures = run_deck(deck, corner.folder, timeout)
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
