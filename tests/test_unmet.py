"""Sizing past an unmet row"""

import pytest

from pawsizer.sizing.switches import Search


def closest(sizing, scores):
    """The M1 that an unmet search keeps when every count misses, with scores by count."""
    search = Search(sizing.models, progress=print, unmet=True)
    search._m1 = lambda name, counts: scores(counts.m1_n)
    return search.top_switch(sizing.counts)


def test_unmet_keeps_the_largest_when_more_helps(frontend12):
    _, _, _, sizing = frontend12
    found = closest(sizing, lambda n: 2.0 - n / 1000)
    print(f"scores fall with the count: kept {found.m1_n} + {found.m1_p} fingers")
    assert found.m1_n == 400 and found.m1_p == 200


@pytest.mark.parametrize("best", [16, 64])
def test_unmet_keeps_the_least_score(frontend12, best):
    _, _, _, sizing = frontend12
    found = closest(sizing, lambda n: 1.5 + abs(n - best) / 100)
    print(f"scores least at {best}: kept {found.m1_n} fingers")
    assert found.m1_n == best


def test_without_unmet_the_same_search_stops(frontend12):
    _, _, _, sizing = frontend12
    search = Search(sizing.models, progress=print)
    search._m1 = lambda name, counts: 2.0
    with pytest.raises(Exception) as error:
        search.top_switch(sizing.counts)
    print(f"stopped with: {error.value}")
    assert "no M1" in str(error.value)
