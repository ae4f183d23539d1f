"""A machine-wide count of the simulations that the project's benches run at once.

signoff runs up to one bench run per core, and a command bench starts several
simulations of its own, so without a common count the sign-off carried four to
five single-threaded runs per core. A run then takes far more processor time
than alone: a fit's band run took 28 s alone, 38 s with seven others and 49 s
with fifteen others on eight cores (Design failures, "Sign-off over an hour:
where the CPU time goes"). Every simulation that a bench starts through
``place()`` holds one of os.cpu_count() places for as long as it runs. A place
is an exclusive lock on a file in a folder under the system's temporary
directory; the lock goes with the process that holds it, so a run that dies
frees its place.
"""

import contextlib
import fcntl
import os
import random
import tempfile
import time
from pathlib import Path

from .base import MeasureError

# seconds between looks while every place is taken: how often a waiting run checks, not a limit
LOOK_INTERVAL = 0.25


def default_folder():
    return Path(tempfile.gettempdir()) / f"mixlock-places-{os.getuid()}"


def place_count():
    return os.cpu_count() or 1


@contextlib.contextmanager
def place(count=None, folder=None, background=False):
    """Hold one of `count` places (one per core by default) while the block runs; yields its number.

    Waits, without limit, until a place is free. The places are tried from a
    random one on, so that no waiting run is always behind another. A
    background run (a fit's) leaves the last place to the others, so that a
    run that another one waits for is never queued behind a whole fit.
    """
    count = place_count() if count is None else count
    if count < 1:
        raise MeasureError(f"places: {count} places")
    if background and count > 1:
        count -= 1
    folder = Path(folder) if folder is not None else default_folder()
    folder.mkdir(parents=True, exist_ok=True)
    handle, number = take(folder, count)
    while handle is None:
        time.sleep(LOOK_INTERVAL)
        handle, number = take(folder, count)
    try:
        yield number
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def take(folder, count):
    """A free place's locked file and its number, or (None, None) while every place is taken."""
    first = random.randrange(count)
    for offset in range(count):
        number = (first + offset) % count
        handle = open(folder / f"place{number}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle, number
    return None, None
