"""Wall time of every bench run that signoff left under build/signoff."""

import sys
from pathlib import Path


def run_folders(root):
    """Each run's folder: a deck's holds run.log, a command bench's command.log."""
    logs = [*root.glob("*/spec/*/**/run.log"), *root.glob("*/spec/*/**/command.log")]
    return sorted({log.parent for log in logs})


def wall_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times)


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    folders = list(run_folders(root))
    if not folders:
        print(f"bench times: no bench run found under {root}")
        return 1
    for folder in folders:
        print(f"{wall_seconds(folder):8.0f} s  {folder.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
