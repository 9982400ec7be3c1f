"""Edge times and wrdata files"""

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.edges import before, crossing, order, read_wrdata

NAN = float("nan")


def test_rise_by_hand():
    print("0 to 1 between 1 s and 2 s crosses 0.25 at 1 + 0.25 = 1.25 s")
    assert crossing([0, 1, 2, 3], [0, 0, 1, 1], 0.25, "rise") == pytest.approx(1.25)


def test_fall_by_hand():
    print("1 to 0 between 1 s and 2 s crosses 0.25 at 1 + 0.75 = 1.75 s")
    assert crossing([0, 1, 2, 3], [1, 1, 0, 0], 0.25, "fall") == pytest.approx(1.75)


def test_level_on_a_sample():
    print("a rise that reaches 0.5 exactly at the 1 s sample")
    assert crossing([0, 1, 2], [0, 0.5, 1], 0.5, "rise") == 1


def test_after_skips_earlier_crossings():
    print("0, 1, 0, 1 crosses 0.5 rising at 0.5 s and 2.5 s")
    times, values = [0, 1, 2, 3], [0, 1, 0, 1]
    assert crossing(times, values, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(times, values, 0.5, "rise", after=0.5) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, "rise", after=0.5 + 1e-9) == pytest.approx(2.5)
    assert crossing(times, values, 0.5, "fall", after=0.5) == pytest.approx(1.5)


def test_after_the_last_crossing_raises():
    print("no rise through 0.5 after 2.5 s")
    with pytest.raises(MeasureError, match="rise"):
        crossing([0, 1, 2, 3], [0, 1, 0, 1], 0.5, "rise", after=2.5 + 1e-9)


@pytest.mark.parametrize("values, level, direction", [
    ([0, 0.4, 0.49], 0.5, "rise"), ([0, 1, 1], 0.5, "fall"), ([0.5, 1, 2], 0.5, "rise"),
    ([1, 0.5 + 1e-12, 1], 0.5, "fall")])
def test_no_crossing_raises(values, level, direction):
    print(f"{values} never goes {direction} through {level}")
    with pytest.raises(MeasureError, match="does not"):
        crossing([0, 1, 2], values, level, direction)


@pytest.mark.parametrize("times, values, direction", [
    ([0, 1], [0, 1, 2], "rise"), ([], [], "rise"), ([0, 1, 2], [0, NAN, 1], "rise"),
    ([0, NAN, 2], [0, 0.5, 1], "rise"), ([0, 2, 1], [0, 0.5, 1], "rise"),
    ([0, 1, 1], [0, 0.5, 1], "rise"), ([0, 1, 2], [0, 0.5, 1], "up"),
    ([0, 1, 2], [0, 0.5, 1], "Rise"), ([0, 1, 2], ["0", "x", "1"], "rise")])
def test_garbled_waveform_raises(times, values, direction):
    print(f"times {times}, values {values}, direction {direction!r} must be refused")
    with pytest.raises(MeasureError):
        crossing(times, values, 0.25, direction)


@pytest.mark.parametrize("level, after", [(NAN, None), (None, None), (0.5, NAN)])
def test_garbled_level_raises(level, after):
    print(f"level {level!r}, after {after!r}")
    with pytest.raises(MeasureError):
        crossing([0, 1], [0, 1], level, "rise", after=after)


def test_order_in_both_orders():
    print("from 1 ns to 3 ns is +2 ns, from 3 ns to 1 ns is -2 ns")
    assert order(1e-9, 3e-9) == pytest.approx(2e-9)
    assert order(3e-9, 1e-9) == pytest.approx(-2e-9)


def test_order_of_a_missing_edge_raises():
    print("an edge time of nan or None")
    with pytest.raises(MeasureError):
        order(NAN, 1e-9)
    with pytest.raises(MeasureError):
        order(1e-9, None)


def test_before_at_the_margin():
    print("1 s plus a 2 s margin against 3 s: met exactly, then missed by 1 us")
    assert before(1.0, 3.0, 2.0)
    assert not before(1.0, 3.0, 2.0 + 1e-6)
    assert not before(3.0, 1.0, 0.0)
    assert before(1.0, 3.0, 0.0)


@pytest.mark.parametrize("first, second, margin", [(NAN, 1, 0), (0, None, 0), (0, 1, NAN)])
def test_before_of_a_missing_edge_raises(first, second, margin):
    print(f"before({first!r}, {second!r}, {margin!r}) must be refused")
    with pytest.raises(MeasureError):
        before(first, second, margin)


WRDATA = """\
 time                    v(top_p)                v(clk)
 0.00000000e+00  1.00000000e-01  0.00000000e+00
 1.00000000e-09  2.00000000e-01  1.80000000e+00
 2.00000000e-09  3.00000000e-01  1.80000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    print("three timepoints of v(top_p) and v(clk)")
    times, columns = read_wrdata(write(tmp_path, WRDATA), ["v(clk)", "V(TOP_P)"])
    assert list(times) == [0, 1e-9, 2e-9]
    assert list(columns) == ["v(clk)", "V(TOP_P)"]
    assert list(columns["v(clk)"]) == [0, 1.8, 1.8]
    assert list(columns["V(TOP_P)"]) == [0.1, 0.2, 0.3]


def test_read_wrdata_feeds_crossing(tmp_path):
    print("the clock rises through 0.9 V halfway between 0 and 1 ns")
    times, columns = read_wrdata(write(tmp_path, WRDATA), ["v(clk)"])
    assert crossing(times, columns["v(clk)"], 0.9, "rise") == pytest.approx(0.5e-9)


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    (" time v(top_p) v(clk)\n", "no rows"),
    (WRDATA.replace("time", "index"), "not time"),
    (WRDATA.replace("v(clk)", "v(top_p)"), "2 times"),
    (WRDATA + " 3.0e-09 4.0e-01\n", "line 5"),
    (WRDATA + " 3.0e-09 4.0e-01 1.8 0.0\n", "line 5"),
    (WRDATA + " 3.0e-09 4.0e-01 1.2.3\n", "line 5"),
    (WRDATA + " 3.0e-09 nan 1.8\n", "line 5"),
    (WRDATA + "\n 3.0e-09 0.4 1_8\n", "line 6")])
def test_garbled_wrdata_raises(tmp_path, text, match):
    print(f"a wrdata file refused for {match!r}")
    with pytest.raises(MeasureError, match=match):
        read_wrdata(write(tmp_path, text), ["v(top_p)"])


def test_wrdata_missing_column_raises(tmp_path):
    print("no v(bottom) column")
    with pytest.raises(MeasureError, match="v\\(bottom\\)"):
        read_wrdata(write(tmp_path, WRDATA), ["v(top_p)", "v(bottom)"])


def test_wrdata_missing_file_raises(tmp_path):
    print("a wrdata file that was never written")
    with pytest.raises(MeasureError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt", ["v(top_p)"])
