"""Driver chains of the top cell"""

import math

import pytest

from pawsizer.cells import Mos
from pawsizer.frontend import FrontendError, Stage, chain, pair, scales, soft_chain

INVERTER = Stage(Mos("n", 1, 420), Mos("p", 1, 840))


def fanouts(sizes, load):
    return [after / before for before, after in zip(sizes, sizes[1:] + [load])]


@pytest.mark.parametrize("load, inverting, count", [
    (1.0, True, 1), (1.0, False, 2), (4.0, True, 1), (4.0, False, 2), (16.0, False, 2),
    (16.0, True, 3), (4.01, True, 3), (4.01, False, 2), (64.0, True, 3), (65.0, True, 5),
])
def test_stage_count_and_fanout(load, inverting, count):
    sizes = scales(load, 4, inverting)
    print(f"load {load}, inverting {inverting}: {[round(s, 3) for s in sizes]}")
    assert len(sizes) == count
    assert len(sizes) % 2 == int(inverting)
    assert sizes[0] == 1.0
    assert max(fanouts(sizes, load)) <= 4 * (1 + 1e-9)


def test_even_spread_by_hand():
    # 16 inputs over three stages: 16 ** (1/3) = 2.52 a stage
    sizes = scales(16.0, 4, True)
    step = 16 ** (1 / 3)
    print(f"sizes {sizes}, step {step:.4f}")
    assert sizes == pytest.approx([1.0, step, step ** 2])


@pytest.mark.parametrize("load, fanout", [(0.0, 4), (-1.0, 4), (math.nan, 4), (4.0, 1.0),
                                          (4.0, math.inf)])
def test_bad_load_or_fanout_is_refused(load, fanout):
    with pytest.raises(FrontendError):
        scales(load, fanout, False)


def polarity(item, net):
    """True when net carries the source's polarity, from its stage index."""
    index = item.nets().index(net)
    return index % 2 == 0


@pytest.mark.parametrize("loads", [(100.0, 10.0), (10.0, 100.0), (1.0, 1.0), (300.0, 300.0)])
def test_pair_polarity_and_last_stage(loads):
    item = pair("drv", "phi", ("on", "off"), loads, INVERTER, 4)
    nets = item.nets()
    print(f"loads {loads}: nets {nets}, stages {[s.n.width_um for s in item.stages]}")
    assert nets[0] == "phi"
    assert polarity(item, "on")
    assert not polarity(item, "off")
    assert set(nets[-2:]) == {"on", "off"}


def test_pair_puts_the_heavier_net_last_where_it_can():
    heavy_on = pair("drv", "phi", ("on", "off"), (200.0, 5.0), INVERTER, 4)
    heavy_off = pair("drv", "phi", ("on", "off"), (5.0, 200.0), INVERTER, 4)
    print(f"heavy on: {heavy_on.nets()}; heavy off: {heavy_off.nets()}")
    assert heavy_on.nets()[-1] == "on"
    assert heavy_off.nets()[-1] == "off"


@pytest.mark.parametrize("inverting, device", [(False, Mos("p", 2, 840)), (True, Mos("n", 1, 420))])
def test_soft_chain_swaps_only_the_turn_on_device(inverting, device):
    plain = chain("drv", "phi", "out", 300.0, inverting, INVERTER, 4)
    soft = soft_chain("drv", "phi", "out", 300.0, inverting, INVERTER, 4, device)
    print(f"inverting {inverting}: last stage {plain.stages[-1]} becomes {soft.stages[-1]}")
    assert soft.nets() == plain.nets()
    assert soft.stages[:-1] == plain.stages[:-1]
    last, before = soft.stages[-1], plain.stages[-1]
    if device.kind == "p":
        assert (last.p, last.n) == (device, before.n)
    else:
        assert (last.n, last.p) == (device, before.p)
