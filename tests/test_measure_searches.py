"""Track length searches"""

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.searches import threshold_time

NAN = float("nan")


def test_threshold_by_hand():
    print("error 4 LSB at 100 ns and 0.25 at 200 ns: log-linear, 1 LSB at 150 ns")
    assert threshold_time([50e-9, 100e-9, 200e-9], [16, 4, 0.25], 1) == pytest.approx(150e-9)


def test_threshold_in_the_first_bracket():
    print("error 16 at 50 ns and 4 at 100 ns: 8 LSB halfway in log, at 75 ns")
    assert threshold_time([50e-9, 100e-9, 200e-9], [16, 4, 0.25], 8) == pytest.approx(75e-9)


def test_threshold_right_at_a_point():
    print("error exactly at the limit on the last point gives that track")
    assert threshold_time([50e-9, 100e-9], [16, 0.5], 0.5) == pytest.approx(100e-9)


def test_threshold_takes_the_first_fall():
    print("the error dips below 1 LSB at 100 ns, rises, then falls again")
    tracks, errors = [50e-9, 100e-9, 150e-9, 200e-9], [2, 0.5, 2, 0.5]
    assert threshold_time(tracks, errors, 1) == pytest.approx(50e-9 + 50e-9 / 2)


def test_threshold_still_above_raises():
    print("0.5 + 1e-9 LSB at the longest track is above 0.5")
    with pytest.raises(MeasureError, match="still"):
        threshold_time([50e-9, 100e-9], [4, 0.5 + 1e-9], 0.5)


def test_threshold_already_below_raises():
    print("the shortest track already meets the limit: undecided")
    with pytest.raises(MeasureError, match="undecided"):
        threshold_time([50e-9, 100e-9], [0.5, 0.1], 0.5)


@pytest.mark.parametrize("tracks, errors, limit", [
    ([100e-9, 50e-9], [4, 0.1], 0.5), ([50e-9, 50e-9], [4, 0.1], 0.5),
    ([50e-9, 100e-9], [4], 0.5), ([], [], 0.5), ([50e-9, 100e-9], [4, 0], 0.5),
    ([50e-9, 100e-9], [4, -0.1], 0.5), ([50e-9, 100e-9], [4, NAN], 0.5),
    ([50e-9, 100e-9], [4, 0.1], 0), ([50e-9, 100e-9], [4, 0.1], NAN),
    ([0, 100e-9], [4, 0.1], 0.5)])
def test_threshold_garbled_input_raises(tracks, errors, limit):
    print(f"tracks {tracks}, errors {errors}, limit {limit} must be refused")
    with pytest.raises(MeasureError):
        threshold_time(tracks, errors, limit)
