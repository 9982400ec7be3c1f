"""Tapered drivers"""

import math

import pytest

from pawsizer.sizing.drivers import MAX_STAGES, Chain, DriverError, taper

INPUT = 1.5e-15


@pytest.mark.parametrize("ratio, stages, last", [
    (1, 1, 1.0), (4, 1, 4.0), (4.01, 2, 1.0025), (16, 2, 4.0), (16.01, 3, 16.01 / 16),
    (64, 3, 4.0), (256, 4, 4.0), (100, 4, 100 / 64), (0.5, 1, 0.5)])
def test_stage_count_by_hand(ratio, stages, last):
    chain = taper(ratio * INPUT, INPUT)
    print(f"load {ratio} x input: {chain.stages} stages {chain.scales}, "
          f"last fan-out {chain.last_fanout:.4f}, expected {stages} and {last:.4f}")
    assert chain.stages == stages
    assert chain.scales == tuple(4.0 ** k for k in range(stages))
    assert chain.last_fanout == pytest.approx(last, rel=1e-12)
    assert chain.load == ratio * INPUT and chain.input == INPUT and chain.fanout == 4.0


@pytest.mark.parametrize("ratio, inverting, stages", [
    (100, None, 4), (100, False, 4), (100, True, 5),
    (4, None, 1), (4, True, 1), (4, False, 2),
    (16, True, 3), (16, False, 2), (64, False, 4), (64, True, 3)])
def test_parity(ratio, inverting, stages):
    chain = taper(ratio * INPUT, INPUT, inverting=inverting)
    print(f"load {ratio} x input, inverting={inverting}: {chain.stages} stages, "
          f"last fan-out {chain.last_fanout:.4f}, expected {stages} stages")
    assert chain.stages == stages
    assert chain.last_fanout == pytest.approx(ratio / 4.0 ** (stages - 1), rel=1e-12)


def test_exact_power_of_other_fanout():
    print("27 fF on a 1 fF input at a fan-out of 3 takes exactly 3 stages")
    chain = taper(27e-15, 1e-15, fanout=3)
    print(f"  scales {chain.scales}, last fan-out {chain.last_fanout!r}")
    assert chain.scales == (1.0, 3.0, 9.0)
    assert chain.last_fanout == pytest.approx(3.0, rel=1e-12)

    print("27.01 fF takes 4")
    assert taper(27.01e-15, 1e-15, fanout=3).stages == 4


@pytest.mark.parametrize("ratio", [3.99, 4.0, 4.01, 17.5, 100.0, 1000.0, 5e5])
def test_fewest_stages(ratio):
    chain = taper(ratio * INPUT, INPUT)
    shorter = ratio / 4.0 ** (chain.stages - 2) if chain.stages > 1 else 0.0
    print(f"load {ratio} x input: {chain.stages} stages, last fan-out "
          f"{chain.last_fanout:.4f}, one stage fewer would give {shorter:.4f}")
    assert chain.last_fanout <= 4.0 * (1 + 1e-12)
    assert chain.stages == 1 or shorter > 4.0


def test_widths():
    chain = taper(100 * INPUT, INPUT)
    widths = chain.widths(0.42, 0.84)
    print(f"widths of a 100 x chain from 0.42/0.84 um: {widths}")
    expected = [(0.42, 0.84), (1.68, 3.36), (6.72, 13.44), (26.88, 53.76)]
    assert len(widths) == chain.stages
    for (n, p), (n_hand, p_hand) in zip(widths, expected):
        assert n == pytest.approx(n_hand) and p == pytest.approx(p_hand)


@pytest.mark.parametrize("n_um, p_um", [(0, 1), (1, -1), (math.nan, 1), (1, "2"), (None, 1)])
def test_widths_refused(n_um, p_um):
    print(f"widths from {n_um!r}, {p_um!r} must be refused")
    with pytest.raises(DriverError):
        taper(10 * INPUT, INPUT).widths(n_um, p_um)


@pytest.mark.parametrize("load, input, fanout, inverting", [
    (0, INPUT, 4, None), (-1e-15, INPUT, 4, None), (math.nan, INPUT, 4, None),
    (math.inf, INPUT, 4, None), ("1f", INPUT, 4, None), (True, INPUT, 4, None),
    (1e-13, 0, 4, None), (1e-13, math.nan, 4, None), (1e-13, None, 4, None),
    (1e-13, INPUT, 1.0, None), (1e-13, INPUT, 0.5, None), (1e-13, INPUT, math.nan, None),
    (1e-13, INPUT, math.inf, None), (1e-13, INPUT, 4, "yes"), (1e-13, INPUT, 4, 1)])
def test_refused(load, input, fanout, inverting):
    print(f"taper({load!r}, {input!r}, {fanout!r}, {inverting!r}) must be refused")
    with pytest.raises(DriverError):
        taper(load, input, fanout, inverting)


def test_too_many_stages():
    print(f"a load that needs more than {MAX_STAGES} stages must be refused")
    taper(4.0 ** MAX_STAGES * INPUT, INPUT)
    with pytest.raises(DriverError):
        taper(4.0 ** MAX_STAGES * 1.01 * INPUT, INPUT)


def test_thesis_case():
    """Print the chains of the thesis's sample-and-hold example.

    The example is in "Applying the Split-ADC Architecture to a 16 bit, 1MS/s
    differential Successive Approximation ADC" thesis, section 5.5. The loads are
    taken as gate widths against one 0.36 um gate, as both are at the same length.
    """
    minimum = 0.36
    print(f"chains from a {minimum} um minimum inverter at a fan-out of 4")
    for name, width, thesis in (("M1", 233.3, 2), ("M2", 933.1, 4), ("M3", 113.6, 5)):
        chain = taper(width, minimum)
        widths = ", ".join(f"{n:.2f}" for n, _ in chain.widths(minimum, minimum))
        print(f"  {name} {width} um: {chain.stages} stages ({widths} um), last fan-out "
              f"{chain.last_fanout:.2f}; the thesis used {thesis}")
        assert isinstance(chain, Chain) and 1 < chain.last_fanout <= 4
