import threading
import time

import pytest

from benches.deck import Corner
from benches.fit import shared
from measure import MeasureError

CALLS = []


def counted(corner, value):
    CALLS.append((corner.folder, value))
    return {"value": value * 2, "seconds": 1.0}


def slow(corner, value):
    CALLS.append((corner.folder, value))
    time.sleep(0.3)
    return {"value": value, "seconds": 0.3}


def failing(corner, value):
    CALLS.append((corner.folder, value))
    raise MeasureError("no convergence")


def corner_in(tmp_path, name, netlist="* The cells of bench model\nxr a b ring\n"):
    folder = tmp_path / name
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return Corner("tt", 1.8, 27.0, header, cells, folder)


@pytest.fixture(autouse=True)
def fresh_calls():
    CALLS.clear()


def test_second_bench_reads_the_first_run(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model", "* The cells of bench model\nxr a b ring\n")
    loop = corner_in(tmp_path, "loop", "* The cells of bench loop\nxr a b ring\n")
    first = shared.run(counted, model, 3, folder=memo)
    second = shared.run(counted, loop, 3, folder=memo)
    assert first.value == second.value == {"value": 6, "seconds": 1.0}
    assert [value for _, value in CALLS] == [3]
    assert second.folder == str(model.folder)


def test_other_arguments_or_netlist_run_again(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    changed = corner_in(tmp_path, "fault", "* The cells of bench model\nxr a c ring\n")
    shared.run(counted, model, 3, folder=memo)
    shared.run(counted, model, 4, folder=memo)
    shared.run(counted, changed, 3, folder=memo)
    assert [value for _, value in CALLS] == [3, 4, 3]


def test_other_corner_runs_again(tmp_path):
    memo = tmp_path / "memo"
    typical = corner_in(tmp_path, "tt")
    hot = corner_in(tmp_path, "hot")
    hot.temp = 125.0
    shared.run(counted, typical, 3, folder=memo)
    shared.run(counted, hot, 3, folder=memo)
    assert len(CALLS) == 2


def test_failed_run_leaves_nothing(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    with pytest.raises(MeasureError):
        shared.run(failing, model, 3, folder=memo)
    with pytest.raises(MeasureError):
        shared.run(failing, model, 3, folder=memo)
    assert len(CALLS) == 2
    assert not list(memo.glob("*.pickle"))


def test_waiting_bench_gets_the_running_result(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    loop = corner_in(tmp_path, "loop")
    results = {}

    def bench(name, corner):
        results[name] = shared.run(slow, corner, 5, folder=memo)

    first = threading.Thread(target=bench, args=("model", model))
    first.start()
    time.sleep(0.05)
    second = threading.Thread(target=bench, args=("loop", loop))
    second.start()
    first.join()
    second.join()
    assert len(CALLS) == 1
    assert results["model"].value == results["loop"].value
    assert results["loop"].folder == str(model.folder)


def test_garbled_result_fails(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    shared.run(counted, model, 3, folder=memo)
    (result,) = memo.glob("*.pickle")
    result.write_bytes(b"not a pickle")
    with pytest.raises(MeasureError, match="unreadable"):
        shared.run(counted, model, 3, folder=memo)


def test_outside_signoff_every_call_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    model = corner_in(tmp_path, "model")
    shared.run(counted, model, 3)
    shared.run(counted, model, 3)
    assert len(CALLS) == 2


def test_folder_is_the_run_tree(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "spec" / "model" / "tt"))
    assert shared.default_folder() == (tmp_path / "out" / "spec" / shared.FOLDER_NAME).resolve()


def test_code_digest_follows_sources(tmp_path):
    for folder in ("benches", "measure", "circuits"):
        (tmp_path / folder).mkdir()
    source = tmp_path / "benches" / "fit.py"
    source.write_text("a = 1\n")
    before = shared.code_digest.__wrapped__(tmp_path)
    source.write_text("a = 2\n")
    assert shared.code_digest.__wrapped__(tmp_path) != before


def test_spiceinit_replaces_a_partial_file(tmp_path):
    from benches.deck import SPICEINIT, write_spiceinit
    (tmp_path / ".spiceinit").write_text("set num_")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    write_spiceinit(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
