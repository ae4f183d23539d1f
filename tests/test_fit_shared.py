import json
import threading
import time

import pytest

from benches.deck import Corner
from benches.fit import ring, shared
from benches.fit.blocks import PORTS
from benches.fit.run import write_deck
from measure import MeasureError

CALLS = []

CELLS = """* The cells of bench model
.subckt ring a b
xs a b stage
r1 a b 1k
.ends ring
.subckt stage a b
c1 a b 1f
.ends stage
.subckt mixer a b
r1 a b 2k
.ends mixer
"""


def ring_deck(corner):
    write_deck(corner, "fit_ring.sp", "ring", ["xr a b ring", "xm a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"], [])


def counted(corner, value):
    CALLS.append((corner.folder, value))
    ring_deck(corner)
    return {"value": value * 2, "seconds": 1.0}


def mixing(corner, value):
    CALLS.append((corner.folder, value))
    write_deck(corner, "fit_mixer.sp", "mixer", ["xm a b", "+ mixer"], [])
    return {"value": value, "seconds": 1.0}


def slow(corner, value):
    CALLS.append((corner.folder, value))
    ring_deck(corner)
    time.sleep(0.3)
    return {"value": value, "seconds": 0.3}


def failing(corner, value):
    CALLS.append((corner.folder, value))
    ring_deck(corner)
    raise MeasureError("no convergence")


def corner_in(tmp_path, name, netlist=CELLS):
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
    model = corner_in(tmp_path, "model")
    loop = corner_in(tmp_path, "loop", CELLS.replace("bench model", "bench loop"))
    first = shared.run(counted, model, 3, folder=memo)
    second = shared.run(counted, loop, 3, folder=memo)
    assert first.value == second.value == {"value": 6, "seconds": 1.0}
    assert [value for _, value in CALLS] == [3]
    assert second.folder == str(model.folder)


def test_other_arguments_or_netlist_run_again(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    changed = corner_in(tmp_path, "fault", CELLS.replace("r1 a b 1k", "r1 a b 3k"))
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


def test_fault_run_uses_the_main_runs_store(tmp_path):
    main = tmp_path / "out"
    (main / "spec" / "model" / "tt").mkdir(parents=True)
    fault = main / "faults" / "mixer_trim_cells" / "run" / "spec" / "model" / "tt"
    fault.mkdir(parents=True)
    assert shared.store_folder(fault) == (main / "spec" / shared.FOLDER_NAME).resolve()


def test_fault_run_without_a_main_tree_keeps_its_own(tmp_path):
    fault = tmp_path / "out" / "faults" / "mixer_trim_cells" / "run" / "spec" / "model" / "tt"
    fault.mkdir(parents=True)
    assert shared.store_folder(fault) == (fault.parent.parent / shared.FOLDER_NAME).resolve()


def test_code_digest_follows_sources(tmp_path):
    for folder in ("benches", "measure", "circuits"):
        (tmp_path / folder).mkdir()
    source = tmp_path / "benches" / "fit.py"
    source.write_text("a = 1\n")
    circuit = tmp_path / "circuits" / "mixer.spice"
    circuit.write_text("r1 a b 1k\n")
    before = shared.code_digest.__wrapped__(tmp_path)
    circuit.write_text("r1 a b 2k\n")
    assert shared.code_digest.__wrapped__(tmp_path) == before
    source.write_text("a = 2\n")
    assert shared.code_digest.__wrapped__(tmp_path) != before


# keys on the blocks a deck holds

def keyed(netlist_text, blocks):
    netlist = shared.parse_netlist(netlist_text)
    return shared.block_key("run", netlist, blocks)


def test_block_change_reaches_only_the_decks_that_hold_it():
    changed = CELLS.replace("r1 a b 2k", "r1 a b 4k")
    assert keyed(changed, ["mixer"]) != keyed(CELLS, ["mixer"])
    assert keyed(changed, ["ring"]) == keyed(CELLS, ["ring"])


def test_child_change_reaches_its_parents_decks():
    changed = CELLS.replace("c1 a b 1f", "c1 a b 2f")
    assert keyed(changed, ["ring"]) != keyed(CELLS, ["ring"])
    assert keyed(changed, ["mixer"]) == keyed(CELLS, ["mixer"])
    assert shared.with_children(shared.parse_netlist(CELLS), ["ring"]) == ["ring", "stage"]


def test_comment_lines_do_not_count():
    assert keyed(CELLS.replace("c1 a b 1f", "* load\nc1 a b 1f"), ["ring"]) == keyed(CELLS, ["ring"])


def test_deck_blocks_skip_kit_devices_and_read_continuations():
    netlist = shared.parse_netlist(CELLS)
    decks = ["t\nxr a b ring\nxm a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nxq a\n+ b mixer\n"]
    assert shared.deck_blocks(netlist, decks) == ["mixer", "ring"]


def test_block_missing_from_the_netlist_fails():
    netlist = shared.parse_netlist(CELLS.replace(".subckt stage a b\nc1 a b 1f\n.ends stage\n", ""))
    with pytest.raises(MeasureError, match="stage"):
        shared.block_key("run", netlist, ["ring"])
    with pytest.raises(MeasureError, match="v2i"):
        shared.deck_blocks(netlist, ["t\nxv a b v2i\n"])


def test_fault_in_one_block_reruns_only_the_decks_that_hold_it(tmp_path):
    memo = tmp_path / "memo"
    clean = corner_in(tmp_path, "clean")
    fault = corner_in(tmp_path, "fault", CELLS.replace("r1 a b 2k", "r1 a b 4k"))
    for corner in (clean, fault):
        shared.run(counted, corner, 3, folder=memo)
        shared.run(mixing, corner, 3, folder=memo)
    assert [(folder.name, value) for folder, value in CALLS] == [("clean", 3), ("clean", 3), ("fault", 3)]
    assert CALLS[-1][0] == fault.folder


def test_netlist_without_a_held_block_fails(tmp_path):
    memo = tmp_path / "memo"
    shared.run(counted, corner_in(tmp_path, "clean"), 3, folder=memo)
    broken = corner_in(tmp_path, "broken", CELLS.replace(".subckt ring a b", ".subckt rung a b"))
    with pytest.raises(MeasureError, match="ring"):
        shared.run(counted, broken, 3, folder=memo)


def test_garbled_block_list_fails(tmp_path):
    memo = tmp_path / "memo"
    model = corner_in(tmp_path, "model")
    shared.run(counted, model, 3, folder=memo)
    (manifest,) = memo.glob("*.blocks")
    assert json.loads(manifest.read_text()) == [["ring"]]
    manifest.write_text("[[\"ring\"")
    with pytest.raises(MeasureError, match="unreadable"):
        shared.run(counted, model, 3, folder=memo)


def test_spiceinit_replaces_a_partial_file(tmp_path):
    from benches.deck import SPICEINIT, write_spiceinit
    (tmp_path / ".spiceinit").write_text("set num_")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    write_spiceinit(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_band_decks_hold_no_proportional_front_and_no_dac():
    netlist = shared.parse_netlist("".join(f".subckt {name} a\n.ends {name}\n" for name in PORTS))
    corner = Corner("tt", 1.8, 27.0, None, None, None)
    band = ring.oscillator(corner, 3, ring.held_dac(1024), "vdd vdd 0 1.8")
    front = ring.oscillator(corner, 3, [], "vdd vdd 0 1.8", front=True)
    assert shared.deck_blocks(netlist, ["\n".join(band)]) == ["bias", "div2", "outbuf", "ring"]
    assert {"mixer", "amp", "v2i"} <= set(shared.deck_blocks(netlist, ["\n".join(front)]))
