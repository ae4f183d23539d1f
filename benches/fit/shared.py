"""Fit runs made once in a sign-off run and read by every bench that needs them.

The model and loop benches fit the same corner's blocks with the same decks.
The key, the lock and the store are described in the Block-bench fits document.
"""

import fcntl
import hashlib
import json
import os
import pickle
from contextlib import contextmanager
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from measure import MeasureError

from ..deck import ROOT
from . import run as deck_runs

FOLDER_NAME = ".fit_runs"
CODE_FOLDERS = ("benches", "measure")
# devices of the kit come from the model header, which the key holds whole
KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Shared:
    value: object
    folder: str


@dataclass
class Netlist:
    common: list
    blocks: dict


@cache
def code_digest(root=ROOT):
    digest = hashlib.sha256()
    for folder in CODE_FOLDERS:
        for path in sorted((Path(root) / folder).rglob("*.py")):
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def statements(text):
    """SPICE statements with their continuations joined, comment and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instantiated(statement):
    """The subcircuit that an instance statement calls, in lower case, else None."""
    if statement[0] not in "xX":
        return None
    names = [field for field in statement.split()[1:] if "=" not in field and field.lower() != "params:"]
    return names[-1].lower() if names else None


def defined(text):
    return {statement.split()[1].lower() for statement in statements(text)
            if statement.lower().startswith(".subckt ") and len(statement.split()) > 1}


def parse_netlist(text):
    common, blocks, open_blocks = [], {}, []
    for statement in statements(text):
        fields = statement.split()
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1:
            open_blocks.append(fields[1].lower())
            blocks[open_blocks[-1]] = [statement]
        elif word == ".ends" and open_blocks:
            blocks[open_blocks.pop()].append(statement)
        elif open_blocks:
            blocks[open_blocks[-1]].append(statement)
        else:
            common.append(statement)
    if open_blocks:
        raise MeasureError(f"netlist: subcircuit {open_blocks[-1]} has no .ends")
    return Netlist(common, blocks)


def read_netlist(path):
    return parse_netlist(Path(path).read_text())


def deck_blocks(netlist, decks):
    """Netlist blocks that the decks instantiate themselves, sorted."""
    local = set().union(*(defined(text) for text in decks))
    held = set()
    for text in decks:
        for statement in statements(text):
            name = instantiated(statement)
            if name is None or name in local or name.startswith(KIT_PREFIX):
                continue
            if name not in netlist.blocks:
                raise MeasureError(f"a fit deck instantiates {name}, which the netlist does not hold")
            held.add(name)
    return sorted(held)


def with_children(netlist, blocks):
    """The blocks and every subcircuit that they instantiate, sorted."""
    found, waiting = set(), list(blocks)
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        if name not in netlist.blocks:
            raise MeasureError(f"the netlist holds no block {name}")
        found.add(name)
        for statement in netlist.blocks[name][1:]:
            child = instantiated(statement)
            if child is not None and not child.startswith(KIT_PREFIX):
                waiting.append(child)
    return sorted(found)


def corner_identity(corner):
    return (corner.name, repr(corner.vdd), repr(corner.temp),
            hashlib.sha256(Path(corner.header).read_bytes()).hexdigest(),
            *(os.environ.get(name, "") for name in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP")))


def run_key(function, corner, arguments, root=ROOT):
    """The key of a run apart from its blocks: function, arguments, corner and Python sources."""
    digest = hashlib.sha256()
    digest.update(f"{function.__module__}.{function.__qualname__}".encode())
    digest.update(repr(corner_identity(corner)).encode())
    digest.update(code_digest(root).encode())
    digest.update(pickle.dumps(arguments, protocol=4))
    return digest.hexdigest()


def block_key(key, netlist, blocks):
    """The run key with the text of the blocks its decks hold, their children included."""
    digest = hashlib.sha256(key.encode())
    digest.update("\n".join(netlist.common).encode())
    for name in with_children(netlist, blocks):
        digest.update(b"\0" + name.encode() + b"\0")
        digest.update("\n".join(netlist.blocks[name]).encode())
    return digest.hexdigest()


def store_folder(directory):
    """The store of the sign-off run that a bench's run folder (OUT/spec/BENCH/CORNER) belongs to.

    signoff runs a planted fault as a run of its own in OUT/faults/NAME/run,
    so such a run uses the store of the enclosing run, where the main run's
    fits lie. A result there holds only if the fault leaves every block of its
    decks unchanged, which its key checks.
    """
    tree = Path(directory).resolve().parent.parent
    out = tree.parent
    while out.name == "run" and out.parent.parent.name == "faults" \
            and (out.parent.parent.parent / tree.name).is_dir():
        out = out.parent.parent.parent
    return out / tree.name / FOLDER_NAME


def default_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return store_folder(folder) if folder else None


@contextmanager
def recorded_decks():
    previous = getattr(deck_runs.recording, "decks", None)
    deck_runs.recording.decks = []
    try:
        yield deck_runs.recording.decks
    finally:
        deck_runs.recording.decks = previous


def read_pickle(path):
    try:
        return pickle.loads(path.read_bytes())
    except (pickle.UnpicklingError, EOFError, AttributeError) as error:
        raise MeasureError(f"{path}: unreadable shared fit run ({error})") from None


def read_manifest(path):
    """Block lists that runs under one key have held so far."""
    if not path.is_file():
        return []
    try:
        entries = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable block list ({error})") from None
    if not isinstance(entries, list) or not all(
            isinstance(entry, list) and all(isinstance(name, str) for name in entry) for entry in entries):
        raise MeasureError(f"{path}: unreadable block list")
    return entries


def write_whole(path, data):
    partial = path.with_name(path.name + ".partial")
    partial.write_bytes(data)
    partial.replace(path)


def run(function, corner, *arguments, folder=None, root=ROOT):
    """function(corner, *arguments), or the result of the same run made by another bench.

    Returns a Shared whose folder is the run folder that made the result. With
    no folder (outside a sign-off run) every call runs.
    """
    folder = Path(folder) if folder is not None else default_folder()
    if folder is None:
        return Shared(function(corner, *arguments), str(corner.folder))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = read_netlist(corner.netlist)
    key = run_key(function, corner, arguments, root)
    manifest = folder / f"{key}.blocks"
    # closing the lock file releases the lock, also when the run fails
    with open(folder / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        known = read_manifest(manifest)
        for blocks in known:
            result = folder / f"{block_key(key, netlist, blocks)}.pickle"
            if result.is_file():
                return read_pickle(result)
        with recorded_decks() as decks:
            shared = Shared(function(corner, *arguments), str(corner.folder))
        blocks = deck_blocks(netlist, decks)
        write_whole(folder / f"{block_key(key, netlist, blocks)}.pickle", pickle.dumps(shared, protocol=4))
        if blocks not in known:
            write_whole(manifest, json.dumps([*known, blocks]).encode())
        return shared
