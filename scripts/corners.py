"""Crossing corners: the block benches at the corners the specification's ranges allow.

The locked corners cannot change, so a configuration of its own is written under build/
with the crossings, the project's cells and benches, and every row that those benches
feed, then handed to signoff sim. The dividers also run at the kit's skewed process corners.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "slow_passive_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "fast_passive_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

# the dividers' races and dynamic nodes depend on the balance of n and p devices
PROCESS_CROSSINGS = [
    {"name": "sf_cold", "process": "sf", "vdd": 1.71, "temp": -40},
    {"name": "sf_hot", "process": "sf", "vdd": 1.71, "temp": 125},
    {"name": "fs_cold", "process": "fs", "vdd": 1.71, "temp": -40},
    {"name": "fs_hot", "process": "fs", "vdd": 1.71, "temp": 125},
]

WHOLE_BENCHES = ["ring", "detector"]
PROCESS_BENCHES = ["div2", "div456", "dividers"]
# the divider deck's rows hold each locked corner's own ring range, so it is only printed here
PRINTED_BENCHES = ["dividers"]
ROW_KEYS = ["name", "figure", "min", "max", "unit", "stretch", "about"]


class CornersError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CornersError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornersError(f"{path}: {error}") from error


def load_config(path):
    config = read_toml(path)
    include = config.get("include")
    if include:
        locked = read_toml(include)
        for key, value in locked.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def crossing_benches(config):
    benches = []
    for bench in config.get("bench", []):
        deck = bench.get("deck", "")
        if (deck.startswith("benches/blocks/") or bench["name"] in WHOLE_BENCHES
                or bench["name"] in PROCESS_BENCHES):
            benches.append(bench)
    names = {bench["name"] for bench in benches}
    missing = [name for name in WHOLE_BENCHES + PROCESS_BENCHES if name not in names]
    if missing:
        raise CornersError(f"no bench {', '.join(missing)} in the configuration")
    return benches


def crossing_row(row):
    """One row for the crossings: every corner, one point of each swept parameter."""
    out = {key: row[key] for key in ROW_KEYS if key in row}
    at = {}
    for name, values in row.get("at", {}).items():
        if name in ("temp", "vdd"):
            continue
        at[name] = values[-1] if isinstance(values, list) else values
    if at:
        out["at"] = at
    return out


def crossing_config(config):
    for key in ("kind", "kit", "library"):
        if key not in config:
            raise CornersError(f"the configuration has no {key}")
    benches = crossing_benches(config)
    names = {bench["name"] for bench in benches} - set(PRINTED_BENCHES)
    rows = [crossing_row(row) for row in config.get("spec", [])
            if row["figure"].split(".")[0] in names]
    out = {"kind": config["kind"], "kit": config["kit"]}
    if "models" in config:
        out["models"] = config["models"]
    out["library"] = config["library"]
    if "spice" in config:
        out["spice"] = config["spice"]
    out["corner"] = CROSSINGS + PROCESS_CROSSINGS
    out["bench"] = benches
    out["spec"] = rows
    return out


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CornersError(f"cannot write {value!r}")


def to_toml(config):
    lines = []
    for key, value in config.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and not
                                                     all(isinstance(item, dict) for item in value)):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"]
            lines += [f"{name} = {toml_value(item)}" for name, item in value.items()]
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for table in value:
                lines += ["", f"[[{key}]]"]
                lines += [f"{name} = {toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/mixlock.toml")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args(argv)

    try:
        crossing = crossing_config(load_config(args.config))
    except CornersError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "crossings.toml"
    path.write_text("# written by scripts/corners.py from " + args.config + "\n" + to_toml(crossing))
    if args.write_only:
        return 0

    runs = [
        ([bench["name"] for bench in crossing["bench"] if bench["name"] not in PRINTED_BENCHES],
         CROSSINGS, out / "signoff"),
        (PROCESS_BENCHES, PROCESS_CROSSINGS, out / "signoff_process"),
    ]
    status = 0
    with open(out / "crossings.log", "w") as log:
        for benches, corners, folder in runs:
            command = ["signoff", "sim", str(path), *benches,
                       "--corner", ",".join(corner["name"] for corner in corners),
                       "-j", args.jobs, "--out", str(folder)]
            log.write(" ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
            status = status or result.returncode
    print((out / "crossings.log").read_text(), end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
