import subprocess
from pathlib import Path

import pytest

from wurmep.loop import (CODE, CORNERS, LANDED, REFCLK_CYCLES, Law, iterate, longest_runs,
                         recovery_time, ripple, setpoint_move, simulate, tile_run, window_mean,
                         window_open)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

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
            super().__init__(coarse_step=4, **{**loop.LANDED, **kw})

    original = loop.Law
    loop.Law = WholeStep
    try:
        times, vdd, counts = iterate(CORNERS["typ"], 0.45, lambda t: 20e-6 if t < 1e-6 else 100e-6, 96)
    finally:
        loop.Law = original
    assert recovery_time(times, vdd, 1e-6, 0.45, 15e-3) > 3e-6


# the law by hand

def steps(law, decisions):
    levels = []
    for decision in decisions:
        law.update(decision)
        levels.append(law.n_int)
    return levels


def test_rise_takes_half_units_from_the_sixth_decision():
    law = Law(n_int=40, last=-1)
    assert steps(law, [1] * 8) == [41, 42, 43, 44, 45, 47, 49, 51]
    assert law.coarse


def test_descent_takes_an_eighth_from_one_to_three_quarters():
    law = Law(n_int=100, last=1)
    # 95 >> 3 is 11, held at 3; 16 >> 3 is 2; 7 >> 3 is 0, raised to 1
    assert steps(law, [-1] * 6) == [99, 98, 97, 96, 95, 92]
    law = Law(n_int=21, last=1)
    assert steps(law, [-1] * 8) == [20, 19, 18, 17, 16, 14, 13, 12]
    law = Law(n_int=7, last=1)
    assert steps(law, [-1] * 9) == [6, 5, 4, 3, 2, 1, 0, 0, 0]


def test_clamps_and_units():
    law = Law(n_int=127, last=1, run=6)
    law.update(1)
    assert law.n_int == 128
    assert law.units(1) == 32
    law = Law(n_int=3)
    assert law.units(-1) == 0 and law.units(1) == 1


def test_landed_law_by_hand():
    law = Law(n_int=40, last=-1, **LANDED)
    assert steps(law, [1] * 9) == [41, 42, 43, 44, 45, 46, 47, 49, 51]
    assert steps(law, [-1] * 9) == [50, 49, 48, 47, 46, 45, 44, 42, 40]


def test_settle_counts_four_reversals_then_sixteen_cycles():
    law = Law(n_int=40, last=1, run=3)
    flags = []
    for decision in [1, -1, 1, -1, 1] + [1, -1] * 10:
        law.update(decision)
        flags.append(law.settled)
    # the fourth reversal is the fifth decision; sixteen counts follow it
    assert flags.index(True) == 4 + 16
    assert all(flags[4 + 16:])


def test_settle_restarts_only_at_a_coarse_step_against_the_last():
    law = Law(n_int=40, last=1, reversals=4, quiet=16, coarse_last=1)
    steps(law, [1] * 7)
    assert law.settled
    steps(law, [-1] * 6)
    assert law.quiet == 0
    landed = Law(n_int=40, last=1, reversals=4, quiet=16, **LANDED)
    steps(landed, [1] * 8)
    assert landed.quiet == 0


# the landed law's faults

def test_landed_law_f1_cycle():
    at = 4e-6
    vset = setpoint_move(0.41, 0.45, at)
    run = simulate(CORNERS["slow_cold"], vset, lambda t: 30e-6, 640, delay=2, law=Law(**LANDED), move_time=at)
    tail = slice(320, None)
    assert run.coarse[tail].sum() > 100
    assert longest_runs(list(run.decisions[tail])) == (14, 14)
    assert not run.settled[64:].any()


def test_simple_plant_gives_f1_only_with_two_cycles_of_delay():
    at = 4e-6
    vset = setpoint_move(0.41, 0.45, at)
    run = simulate(CORNERS["slow_cold"], vset, lambda t: 30e-6, 640, delay=1, law=Law(**LANDED), move_time=at)
    assert not run.coarse[320:].any()


@pytest.mark.parametrize("delay", [1, 2])
@pytest.mark.parametrize("activity", [0, 1])
def test_landed_law_marks_slow_cold_tile(delay, activity):
    run, load, move = tile_run(CORNERS["slow_cold"], 0.42, activity, delay=delay, law=Law(**LANDED))
    assert window_open(run, move) == (8, True)
    assert longest_runs(list(run.decisions[move:]))[0] >= 12


# the new law against the requirements

@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
def test_no_coarse_cycle_after_setpoint_moves(corner, delay):
    at = 4e-6
    cycling = []
    for load in (20e-6, 30e-6, 100e-6, 200e-6):
        for codes in (1, 2, 4, 8):
            for start, end in ((0.41, 0.41 + codes * CODE), (0.45, 0.45 - codes * CODE)):
                run = simulate(CORNERS[corner], setpoint_move(start, end, at), lambda t: load, 640,
                               delay=delay, move_time=at)
                if run.coarse[320:].any():
                    cycling.append((load, start, end))
    assert cycling == []


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
@pytest.mark.parametrize("vset", [0.42, 0.48])
@pytest.mark.parametrize("activity", [0, 1])
@pytest.mark.parametrize("moved", [False, True])
def test_tile_windows_open_unmarked(corner, delay, vset, activity, moved):
    start = (0.48 if vset == 0.42 else 0.42) if moved else None
    run, load, move = tile_run(CORNERS[corner], vset, activity, delay=delay, start=start)
    period, marked = window_open(run, move)
    assert not marked
    assert period <= (7 if moved else 5)
    limit = 2e-3 if vset == 0.42 else 1.5e-3
    assert abs(window_mean(run, load, vset, move + period * REFCLK_CYCLES)) <= limit


def test_settle_rule_never_holds_in_the_f1_cycle():
    at = 4e-6
    vset = setpoint_move(0.41, 0.45, at)
    cycle = simulate(CORNERS["slow_cold"], vset, lambda t: 30e-6, 640, delay=2, law=Law(**LANDED), move_time=at)
    law = Law(n_int=9)
    flags = []
    for decision in cycle.decisions[320:]:
        law.update(int(decision))
        flags.append(law.settled)
    assert not any(flags)


@pytest.mark.xfail(strict=True, reason="with three cycles of delay the new law falls into a cycle "
                   "with coarse steps up only, and the settle rule holds in it")
def test_settle_rule_in_a_forced_rising_cycle():
    at = 4e-6
    vset = setpoint_move(0.41, 0.45, at)
    run = simulate(CORNERS["slow_cold"], vset, lambda t: 20e-6, 640, delay=3, move_time=at)
    assert run.coarse[320:].any()
    assert not run.settled[320:].any()


def limit_cycle(corner, vset, delay, law):
    return simulate(CORNERS[corner], vset, lambda t: 200e-6, 320, delay=delay, law=law)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
@pytest.mark.parametrize("vset", [0.40, 0.45])
def test_ripple_no_worse_than_landed(corner, delay, vset):
    new = limit_cycle(corner, vset, delay, Law())
    old = limit_cycle(corner, vset, delay, Law(**LANDED))
    half = len(new.trace) // 2
    assert ripple(new.trace, half) <= min(ripple(old.trace, half) + 1e-4, 25e-3)
    # the descent must not fire inside the limit cycle
    assert longest_runs(list(new.decisions[160:]))[1] < Law().descent_run


def step_figures(corner, delay, law, before, after, at):
    run = simulate(CORNERS[corner], 0.45, lambda t: before if t < at else after, 160, delay=delay, law=law)
    late = run.times >= at
    extreme = run.trace[late].min() if after > before else run.trace[late].max()
    return abs(extreme - 0.45), recovery_time(run.times, run.trace, at, 0.45, 15e-3)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("delay", [1, 2])
def test_load_step_margins_kept(corner, delay):
    new = step_figures(corner, delay, Law(), 20e-6, 100e-6, 1e-6)
    old = step_figures(corner, delay, Law(**LANDED), 20e-6, 100e-6, 1e-6)
    assert new[0] <= min(old[0] + 1e-4, 60e-3)
    assert new[1] <= min(old[1] + 0.05e-6, 3e-6)


SLOWER_RELEASE = pytest.mark.xfail(strict=True, reason="at fast_hot the descent falls to fine "
                                   "steps below 4 units, and the release recovers 0.1 to 0.3 us later")


@pytest.mark.parametrize("corner", ["typ", "slow_cold", pytest.param("fast_hot", marks=SLOWER_RELEASE)])
@pytest.mark.parametrize("delay", [1, 2])
def test_release_faster_than_landed(corner, delay):
    new = step_figures(corner, delay, Law(), 200e-6, 20e-6, 2e-6)
    old = step_figures(corner, delay, Law(**LANDED), 200e-6, 20e-6, 2e-6)
    assert new[0] <= old[0] + 1e-4
    assert new[1] < old[1]


@pytest.mark.xfail(strict=True, reason="the release overshoots 49 to 65 mV and takes 2.7 to 3.7 us")
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_release_aim(corner):
    overshoot, recovery = step_figures(corner, 2, Law(), 200e-6, 20e-6, 2e-6)
    assert overshoot <= 40e-3 and recovery <= 2e-6


# the RTL against the law

def test_rtl_gives_the_law_units(tmp_path):
    decisions = [int(word) for word in (CASES / "law_decisions.txt").read_text().split()]
    law = Law()
    lines = []
    for decision in decisions:
        units = law.step(decision)
        lines.append(f"{units} {int(law.settled)}")
    expected = tmp_path / "expected.txt"
    expected.write_text("\n".join(lines) + "\n")

    image = tmp_path / "law_tb.vvp"
    sources = [str(ROOT / "rtl" / "wurmep_ctrl.sv"), str(ROOT / "tests" / "law_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+decisions={CASES / 'law_decisions.txt'}",
                             f"+expected={expected}"], capture_output=True, text=True, timeout=120)
    assert f"law_tb: {len(decisions)} cycles, 0 mismatches" in result.stdout, result.stdout
