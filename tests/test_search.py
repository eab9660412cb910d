# ==============================================================
# test_search.py  Pass and fail edge on a grid of indices
# ==============================================================

import pytest

from ritog.characterise import search


def counted(limit):
    """A test that holds up to limit, and the indices it was run at."""
    runs = []

    def test(index):
        runs.append(index)
        return index <= limit

    return test, runs


@pytest.mark.parametrize("limit", [0, 1, 37, 127, 128, 200, 255])
@pytest.mark.parametrize("guess", [None, 1, 37, 38, 120, 255, 400, -5])
def test_edge_does_not_depend_on_the_guess(limit, guess):
    test, _ = counted(limit)
    assert search.edge(test, 0, 256, guess) == limit


def test_edge_without_a_guess_bisects_from_the_ends():
    test, runs = counted(100)
    assert search.edge(test, 0, 256) == 100
    assert runs[:3] == [128, 64, 96] and len(runs) == 8


@pytest.mark.parametrize("limit, guess", [(60, 60), (60, 61)])
def test_guess_next_to_the_edge_costs_two_runs(limit, guess):
    test, runs = counted(limit)
    assert search.edge(test, 0, 256, guess) == limit
    assert len(runs) == 2


def test_guess_far_from_the_edge_steps_out():
    test, runs = counted(200)
    assert search.edge(test, 0, 256, 10) == 200
    assert runs[:4] == [10, 11, 13, 17]
    assert len(runs) <= 2 * 8


def test_ends_are_taken_without_a_run():
    for limit in (-1, 256):
        test, runs = counted(limit)
        found = search.edge(test, 0, 256, 100)
        assert found == (0 if limit < 0 else 255)
        assert 0 not in runs and 256 not in runs


def test_negative_indices():
    test, _ = counted(-40)
    assert search.edge(test, -347, 550, 0) == -40


def test_remembered_runs_each_index_once():
    test, runs = counted(5)
    once = search.remembered(test)
    assert [once(3), once(7), once(3)] == [True, False, True]
    assert runs == [3, 7]
