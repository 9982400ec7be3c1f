"""Printed value parsing"""

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.printed import read, read_file

LOG = """\
Circuit: settling bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
held_fsp_short = 1.234e-01
top_max             =  1.900000e+00 at=  2.100000e-07
x = -3.2e-3 from= 1e-9 to= 2e-9
No. of Data Rows : 2041
Reference value :  0.00000e+00
"""


def test_reads_print_echo_and_meas_lines():
    print("a print, a meas with at= and a meas with from= to=, among other lines")
    values = read(LOG, ["held_fsp_short", "top_max", "x"])
    assert values == {"held_fsp_short": 0.1234, "top_max": 1.9, "x": -3.2e-3}


def test_returns_only_wanted_names():
    print("asking for one name of three")
    assert read(LOG, ["x"]) == {"x": -3.2e-3}


def test_names_are_case_insensitive():
    print("HELD_P printed, Held_P asked for, held_p returned")
    assert read("HELD_P = 2.5e-1\n", ["Held_P"]) == {"held_p": 0.25}


def test_ignores_lines_of_other_forms():
    print("lines without 'name = number' and unwanted names with garbled values")
    text = "held_p is 1.0\nnoise = nan\nheld_p: 3\nother = 1.2.3\nheld_p = 5e-1\n"
    assert read(text, ["held_p"]) == {"held_p": 0.5}


def test_same_value_twice_is_accepted():
    print("held_p printed twice as 0.5")
    assert read("held_p = 0.5\nheld_p = 5.0e-01\n", ["held_p"]) == {"held_p": 0.5}


@pytest.mark.parametrize("text", ["held_p = 0.5\nheld_p = 0.6\n",
                                  "held_p = 0.6\nheld_p = 0.5\n",
                                  "held_p = 0.5\nHELD_P = 0.5000001\n"])
def test_different_values_twice_raise(text):
    print(f"held_p printed twice with different values: {text!r}")
    with pytest.raises(MeasureError, match="twice"):
        read(text, ["held_p"])


def test_missing_name_raises():
    print("held_n is not printed")
    with pytest.raises(MeasureError, match="held_n"):
        read("held_p = 0.5\n", ["held_p", "held_n"])


@pytest.mark.parametrize("value", ["nan", "NaN", "-nan", "inf", "-inf", "1e999", "1.2.3",
                                   "1.5u", "1_000", "failed", "1.0,"])
def test_garbled_value_raises(value):
    print(f"held_p = {value} must be refused")
    with pytest.raises(MeasureError, match="held_p"):
        read(f"held_p = {value}\n", ["held_p"])


def test_garbled_tail_raises():
    print("a wanted value followed by words that are not 'at=' pairs")
    with pytest.raises(MeasureError, match="followed"):
        read("top_max = 1.9 at= later\n", ["top_max"])


def test_empty_text_raises():
    print("nothing printed")
    with pytest.raises(MeasureError, match="not printed"):
        read("", ["held_p"])


def test_read_file(tmp_path):
    print("the same values from a log file")
    path = tmp_path / "settling.log"
    path.write_text(LOG)
    assert read_file(path, ["top_max"]) == {"top_max": 1.9}


def test_empty_file_raises(tmp_path):
    print("an empty log file")
    path = tmp_path / "empty.log"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty.log"):
        read_file(path, ["held_p"])


def test_missing_file_raises(tmp_path):
    print("a log file that was never written")
    with pytest.raises(MeasureError, match="absent.log"):
        read_file(tmp_path / "absent.log", ["held_p"])


def test_folder_raises(tmp_path):
    print("a folder in place of a log file")
    with pytest.raises(MeasureError):
        read_file(tmp_path, ["held_p"])
