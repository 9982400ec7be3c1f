"""Reset stage of the phase generator"""

from pathlib import Path

import pytest

from pawsizer.sizing.array import SizingError
from pawsizer.sizing.delays import LENGTHS_UM, ResetDelay, parse, reset_delay
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9


def table(delays=(8.0, 12.0, 21.0, 35.0, 61.0, 87.0)):
    return ResetDelay(LENGTHS_UM, {"a": tuple(value * NS for value in delays)})


def test_interpolation_both_ways():
    found = table()
    print(f"3 um: {found.at('a', 3.0) / NS:.3f} ns; 28 ns: {found.length_for('a', 28 * NS):.4f} um")
    assert found.at("a", 3.0) == pytest.approx(28 * NS)
    assert found.length_for("a", 28 * NS) == pytest.approx(3.0)
    assert found.at("a", found.length_for("a", 50 * NS)) == pytest.approx(50 * NS)


@pytest.mark.parametrize("length", [0.49, 12.01])
def test_length_just_outside_refused(length):
    with pytest.raises(SizingError, match="outside"):
        table().at("a", length)


@pytest.mark.parametrize("seconds", [7.9 * NS, 87.1 * NS])
def test_delay_just_outside_refused(seconds):
    with pytest.raises(SizingError, match="outside"):
        table().length_for("a", seconds)


def test_falling_delays_refused():
    with pytest.raises(SizingError, match="do not rise"):
        table((8.0, 12.0, 11.0, 35.0, 61.0, 87.0)).at("a", 1.0)


def test_missing_corner_refused():
    with pytest.raises(SizingError, match="no delay at b"):
        table().at("b", 1.0)


def printed(values):
    return "\n".join(f"dly{index:<10d} = {value:.6e}" for index, value in enumerate(values))


def test_parse_reads_every_stage():
    values = [8e-9, 12e-9, 21e-9, 35e-9, 61e-9, 87e-9]
    assert parse("tt", printed(values)) == pytest.approx(tuple(values))


@pytest.mark.parametrize("text", [
    printed([8e-9, 12e-9, 21e-9, 35e-9, 61e-9]),
    printed([8e-9, 12e-9, 21e-9, 35e-9, 61e-9, -1e-9]),
    "dly0 = garbled",
    "",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(SizingError):
        parse("tt", text)


def test_stage_at_two_corners_against_the_schematic():
    # The phase generator with a 2 x 2 um capacitor read a reset of 21.42 ns at ss_cold and
    # 17.05 ns at ff_cold on the schematic of commit 78cfb31 (its settling bench)
    spec = load_spec(ROOT / "specs" / "frontend12.toml")
    found = reset_delay(spec, ROOT / "build", progress=print)
    for corner, bench in (("ss_cold", 21.42 * NS), ("ff_cold", 17.05 * NS)):
        value = found.at(corner, 2.0)
        print(f"{corner}: stage {value / NS:.2f} ns, generator on the schematic {bench / NS:.2f} ns")
        assert value == pytest.approx(bench, rel=0.05)
