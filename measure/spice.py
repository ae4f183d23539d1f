import contextlib
import os
import re
import subprocess
from pathlib import Path

from .base import MeasureError
from .places import place

ERROR_MARKS = ("Error", "error:", "simulation(s) aborted")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#()\[\]]*)\s*=\s*(.*?)\s*$")


def check_log(text, source="log"):
    """Raise MeasureError on the first error, failed measure or aborted simulation in an ngspice log."""
    for number, line in enumerate(text.splitlines(), 1):
        failed_measure = "failed" in line and "meas" in line.lower()
        if failed_measure or any(mark in line for mark in ERROR_MARKS):
            raise MeasureError(f"{source} line {number}: {line.strip()}")


def parse_figures(text, source="log"):
    """Figures printed as `name = number` lines, as {name: float}. A later line wins."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        token = rest.split()[0] if rest else ""
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{source} line {number}: figure {name} has no number ({line.strip()})") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{source} line {number}: figure {name} is {token}")
        figures[name] = value
    return figures


def run_deck(deck, folder, niceness=0, counted=True, background=False):
    """Run `ngspice -b deck` in folder and return its figures.

    The log is written beside the deck as <deck>.log. The run fails on a
    non-zero exit or any error in the log. Its length is set by the deck alone,
    and a positive niceness lets it give way to other runs on a loaded machine.
    A counted run holds one of the machine's places while it runs (places.py),
    a background one among all but the last place; a run that waits on
    another run while it is paused must not be counted.
    """
    folder = Path(folder)
    if not (folder / deck).is_file():
        raise MeasureError(f"{folder / deck}: no such deck")
    log_path = folder / (Path(deck).stem + ".log")

    with place(background=background) if counted else contextlib.nullcontext():
        try:
            done = subprocess.run(
                ["ngspice", "-b", str(deck)],
                cwd=folder,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                preexec_fn=(lambda: os.nice(niceness)) if niceness else None,
                check=False,
            )
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None

    log = done.stdout.decode(errors="replace")
    log_path.write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {done.returncode}, log in {log_path}")
    check_log(log, str(log_path))
    return parse_figures(log, str(log_path))
