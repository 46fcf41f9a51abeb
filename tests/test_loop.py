import pytest

from wurmep.loop import CORNERS, iterate, recovery_time, ripple

CYCLES = 160


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
@pytest.mark.parametrize("vset, load", [(0.40, 200e-6), (0.45, 200e-6), (0.45, 150e-6)])
def test_ripple_and_mean(corner, delay, vset, load):
    times, vdd, counts = iterate(CORNERS[corner], vset, lambda t: load, CYCLES, delay=delay)
    settled = len(times) // 2
    assert ripple(vdd, settled) <= 25e-3
    assert abs(vdd[settled:].mean() - vset) <= 3e-3


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
def test_load_step(corner, delay):
    step = 1e-6
    times, vdd, counts = iterate(CORNERS[corner], 0.45, lambda t: 20e-6 if t < step else 100e-6, 96, delay=delay)
    after = times >= step
    assert 0.45 - vdd[after].min() <= 60e-3
    assert recovery_time(times, vdd, step, 0.45, 15e-3) <= 3e-6


def test_whole_unit_coarse_step_rings():
    # the plan's first law: a whole unit a decision in long runs
    from wurmep import loop

    class WholeStep(loop.Law):
        def __init__(self, **kw):
            super().__init__(coarse_step=4, **kw)

    original = loop.Law
    loop.Law = WholeStep
    try:
        times, vdd, counts = iterate(CORNERS["typ"], 0.45, lambda t: 20e-6 if t < 1e-6 else 100e-6, 96)
    finally:
        loop.Law = original
    assert recovery_time(times, vdd, 1e-6, 0.45, 15e-3) > 3e-6
