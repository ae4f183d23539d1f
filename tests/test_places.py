import threading

import pytest

from measure import MeasureError
from measure.places import place


def test_places_never_exceed_their_count(tmp_path):
    count, inside, most = 2, [0], [0]
    changed = threading.Condition()
    release = threading.Event()
    numbers = []

    def job():
        with place(count, tmp_path) as number:
            with changed:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
                numbers.append(number)
                changed.notify_all()
            release.wait()
            with changed:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(5)]
    for thread in threads:
        thread.start()
    # two take their places and hold them; the other three wait
    with changed:
        changed.wait_for(lambda: len(numbers) == count)
        assert sorted(numbers) == [0, 1]
    release.set()
    for thread in threads:
        thread.join()
    assert most[0] == count
    assert len(numbers) == 5 and set(numbers) == {0, 1}


def test_a_place_is_free_again_after_a_failure(tmp_path):
    with pytest.raises(RuntimeError):
        with place(1, tmp_path):
            raise RuntimeError("the run failed")
    with place(1, tmp_path) as number:
        assert number == 0


def test_no_places_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        with place(0, tmp_path):
            pass


def test_a_background_run_leaves_the_last_place(tmp_path):
    with place(2, tmp_path, background=True) as number:
        assert number == 0
        # the last place stays free for a run that is not in the background
        with place(2, tmp_path) as other:
            assert other == 1
