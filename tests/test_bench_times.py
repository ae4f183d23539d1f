import os

from scripts.bench_times import main, run_folders, wall_seconds


def make_run(root, name, log, start, end):
    folder = root / "mixlock" / "spec" / name / "tt"
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / log
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))
    return folder


def test_wall_time_is_first_to_last_file(tmp_path):
    deck = make_run(tmp_path, "ring", "run.log", 1000.0, 1084.0)
    command = make_run(tmp_path, "loop", "command.log", 2000.0, 3580.0)
    assert wall_seconds(deck) == 84.0
    assert wall_seconds(command) == 1580.0
    assert run_folders(tmp_path) == sorted([deck, command])


def test_no_run_fails(tmp_path, capsys):
    assert main(["bench_times", str(tmp_path)]) == 1
    assert "no bench run" in capsys.readouterr().out


def test_report_lists_each_run(tmp_path, capsys):
    make_run(tmp_path, "ring", "run.log", 1000.0, 1084.0)
    make_run(tmp_path, "loop", "command.log", 2000.0, 3580.0)
    assert main(["bench_times", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any("1580 s" in line and "loop" in line for line in lines)
    assert any("84 s" in line and "ring" in line for line in lines)
