"""Fit runs made once in a sign-off run and read by every bench that needs them.

The model and loop benches fit the same corner's blocks with the same decks.
The key and the lock are described in the Block-bench fits document.
"""

import fcntl
import hashlib
import os
import pickle
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from measure import MeasureError

from ..deck import ROOT

FOLDER_NAME = ".fit_runs"
CODE_FOLDERS = (("benches", "*.py"), ("measure", "*.py"), ("circuits", "*.spice"))


@dataclass
class Shared:
    value: object
    folder: str


@cache
def code_digest(root=ROOT):
    digest = hashlib.sha256()
    for folder, pattern in CODE_FOLDERS:
        for path in sorted((Path(root) / folder).rglob(pattern)):
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def netlist_lines(path):
    """The netlist without its comment lines."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def corner_identity(corner):
    return (corner.name, repr(corner.vdd), repr(corner.temp),
            hashlib.sha256(Path(corner.header).read_bytes()).hexdigest(),
            hashlib.sha256(netlist_lines(corner.netlist).encode()).hexdigest(),
            *(os.environ.get(name, "") for name in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP")))


def run_key(function, corner, arguments, root=ROOT):
    digest = hashlib.sha256()
    digest.update(f"{function.__module__}.{function.__qualname__}".encode())
    digest.update(repr(corner_identity(corner)).encode())
    digest.update(code_digest(root).encode())
    digest.update(pickle.dumps(arguments, protocol=4))
    return digest.hexdigest()


def default_folder():
    """The sign-off run's bench tree (OUT/spec), two levels above the bench's run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    return Path(folder).resolve().parent.parent / FOLDER_NAME


def run(function, corner, *arguments, folder=None, root=ROOT):
    """function(corner, *arguments), or the result of the same run made by another bench.

    Returns a Shared whose folder is the run folder that made the result. With
    no folder (outside a sign-off run) every call runs.
    """
    folder = Path(folder) if folder is not None else default_folder()
    if folder is None:
        return Shared(function(corner, *arguments), str(corner.folder))
    folder.mkdir(parents=True, exist_ok=True)
    key = run_key(function, corner, arguments, root)
    result = folder / f"{key}.pickle"
    # closing the lock file releases the lock, also when the run fails
    with open(folder / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if result.is_file():
            try:
                return pickle.loads(result.read_bytes())
            except (pickle.UnpicklingError, EOFError, AttributeError) as error:
                raise MeasureError(f"{result}: unreadable shared fit run ({error})") from None
        shared = Shared(function(corner, *arguments), str(corner.folder))
        partial = result.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(shared, protocol=4))
        partial.replace(result)
        return shared
