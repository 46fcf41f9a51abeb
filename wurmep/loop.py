"""Cycle-level iteration of the regulation loop: array charge against the decap."""

from dataclasses import dataclass

import numpy as np

PERIOD = 62.5e-9
UNITS = 32
SUBSTEPS = 32
REFCLK_CYCLES = 16
CODE = 5e-3


@dataclass(frozen=True)
class Corner:
    name: str
    vin: float
    unit_cap: float
    tau: float


CORNERS = {
    "typ": Corner("typ", 1.20, 2.50e-12, 3.0e-9),
    "slow_cold": Corner("slow_cold", 1.08, 2.25e-12, 5.0e-9),
    "fast_hot": Corner("fast_hot", 1.32, 2.75e-12, 2.0e-9),
}


@dataclass
class Law:
    """The controller's law, N = N_int + d with N_int in quarter units, and its settle rule.

    A run of run_for_coarse +1 decisions moves N_int by coarse_step quarters a decision. A run
    of descent_run -1 decisions takes N_int >> descent_shift off it each decision, at least one
    and at most descent_limit quarters. With descent_run at 0, -1 runs take the coarse step
    like +1 runs, as the landed law did. The settle rule holds after settle_reversals reversals
    and then settle_quiet cycles without a coarse step. With settle_alternation only a coarse
    step against the direction of the coarse step before it restarts the quiet count.
    """

    fine_step: int = 1
    coarse_step: int = 2
    run_for_coarse: int = 6
    descent_run: int = 6
    descent_shift: int = 3
    descent_limit: int = 3
    quarter: int = 4
    settle_reversals: int = 4
    settle_quiet: int = 16
    settle_alternation: bool = True

    n_int: int = 0
    run: int = 0
    last: int = 0
    coarse: bool = False
    coarse_last: int = 1
    reversals: int = 0
    quiet: int = 0

    @property
    def settled(self):
        return self.reversals == self.settle_reversals and self.quiet == self.settle_quiet

    def units(self, decision):
        whole = self.n_int // self.quarter
        return int(np.clip(whole + decision, 0, UNITS))

    def step_for(self, decision, run):
        if decision < 0 and self.descent_run:
            if run < self.descent_run:
                return self.fine_step
            return max(self.fine_step, min(self.n_int >> self.descent_shift, self.descent_limit))
        return self.coarse_step if run >= self.run_for_coarse else self.fine_step

    def update(self, decision):
        longest = max(self.run_for_coarse, self.descent_run)
        run = min(self.run + 1, longest) if decision == self.last else 1
        step = self.step_for(decision, run)
        coarse = step > self.fine_step

        # settle counters, from the values before this edge as in the RTL
        counted = self.reversals
        if run == 1 and counted != self.settle_reversals:
            self.reversals += 1
        if coarse and (decision != self.coarse_last or not self.settle_alternation):
            self.quiet = 0
        elif counted == self.settle_reversals and self.quiet != self.settle_quiet:
            self.quiet += 1
        if coarse:
            self.coarse_last = decision

        self.run = run
        self.last = decision
        self.coarse = coarse
        self.n_int = int(np.clip(self.n_int + decision * step, 0, UNITS * self.quarter))

    def clear_settle(self):
        self.reversals = 0
        self.quiet = 0

    def step(self, decision):
        """One clk16 edge: update N_int and return N = N_int + d."""
        self.update(decision)
        return self.units(decision)


# the law in the RTL before the descent and the alternation rule
LANDED = {"run_for_coarse": 8, "descent_run": 0, "settle_alternation": False}


def phase_charge_fraction(corner):
    """Share of a phase's settled charge moved within one phase, with dead time taken off."""
    phase = PERIOD / 2 - 2e-9
    return 1.0 - np.exp(-phase / corner.tau)


@dataclass
class Run:
    times: np.ndarray
    trace: np.ndarray
    counts: np.ndarray
    decisions: np.ndarray
    coarse: np.ndarray
    settled: np.ndarray
    n_int: np.ndarray


def iterate(corner, vset, load, cycles, v0=None, delay=1, offset=0.0, decap=1e-9):
    """Run the loop for `cycles` clk16 periods.

    load is a function of time giving the load current. Returns the time
    points, vdd at every substep and the enabled count of every cycle.
    """
    run = simulate(corner, vset, load, cycles, v0=v0, delay=delay, offset=offset, decap=decap)
    return run.times, run.trace, run.counts


def simulate(corner, vset, load, cycles, v0=None, delay=1, offset=0.0, decap=1e-9, law=None,
             move_time=None, n_int=None):
    """Run the loop with the settle counters; vset is a value or a function of time.

    The law sees each decision `delay` cycles after the comparator's sample, and its settle
    counters are cleared at move_time (the setpoint change).
    """
    law = Law() if law is None else law
    target = vset if callable(vset) else (lambda t: vset)
    vdd = target(0.0) if v0 is None else v0
    dt = PERIOD / SUBSTEPS
    decisions = [None] * delay
    times = np.empty(cycles * SUBSTEPS)
    trace = np.empty(cycles * SUBSTEPS)
    counts = np.empty(cycles, dtype=int)
    taken = np.zeros(cycles, dtype=int)
    coarse = np.zeros(cycles, dtype=bool)
    settled = np.zeros(cycles, dtype=bool)
    levels = np.empty(cycles, dtype=int)
    if n_int is not None:
        law.n_int = n_int
    elif v0 is None:
        law.n_int = int(round(load(0) / unit_current(corner, target(0.0)) * law.quarter))
    move_cycle = None if move_time is None else int(round(move_time / PERIOD))

    for cycle in range(cycles):
        decision = decisions[-delay]
        # no decision has reached the controller yet
        units = law.units(0) if decision is None else law.step(decision)
        # the RTL clears the counters in place of that edge's count
        if cycle == move_cycle:
            law.clear_settle()
        counts[cycle] = units
        taken[cycle] = decision or 0
        coarse[cycle] = law.coarse
        settled[cycle] = law.settled
        levels[cycle] = law.n_int

        start = cycle * PERIOD
        for sub in range(SUBSTEPS):
            t = start + sub * dt
            in_phase = sub % (SUBSTEPS // 2)
            # exponential charge transfer at the start of each phase
            t0 = in_phase * dt
            share = np.exp(-t0 / corner.tau) - np.exp(-(t0 + dt) / corner.tau)
            delta = corner.vin - 2 * vdd
            charge = units * corner.unit_cap * delta * share
            vdd += (charge - load(t) * dt) / decap
            times[cycle * SUBSTEPS + sub] = t
            trace[cycle * SUBSTEPS + sub] = vdd
            if sub == 3 * SUBSTEPS // 4:
                sample = vdd
                reference = target(t)
        decisions.append(1 if sample < reference + offset else -1)
    return Run(times, trace, counts, taken, coarse, settled, levels)


def unit_current(corner, vdd):
    return 4 * corner.unit_cap / PERIOD * (corner.vin / 2 - vdd) * phase_charge_fraction(corner)


def ripple(trace, start):
    tail = trace[start:]
    return float(tail.max() - tail.min())


def recovery_time(times, trace, step_time, vset, band):
    outside = np.nonzero((times >= step_time) & (np.abs(trace - vset) > band))[0]
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1]] - step_time)


def longest_runs(decisions):
    """Longest runs of +1 and of -1 decisions."""
    longest = {1: 0, -1: 0, 0: 0}
    length = 0
    for index, decision in enumerate(decisions):
        length = length + 1 if index and decision == decisions[index - 1] else 1
        longest[decision] = max(longest[decision], length)
    return longest[1], longest[-1]


def alternations(decisions, coarse):
    """Coarse steps against the direction of the coarse step before them."""
    count = 0
    previous = 0
    for decision, flag in zip(decisions, coarse):
        if flag:
            count += previous not in (0, decision)
            previous = decision
    return count


# setpoint moves

# Two REFCLK periods after an 8-code move vset is about 0.2 mV from its target
# at slow_cold, which gives a time constant of about 0.38 us.
SETPOINT_TAU = 2e-6 / np.log(40e-3 / 0.2e-3)


def setpoint_move(start, end, at, tau=SETPOINT_TAU):
    def vset(t):
        if t < at:
            return start
        return end + (start - end) * np.exp(-(t - at) / tau)
    return vset


def window_open(run, move_cycle, wait=2, timeout=8):
    """REFCLK period after the move at which the window opens, and whether it is marked."""
    for period in range(wait, timeout + 1):
        cycle = move_cycle + period * REFCLK_CYCLES - 1
        if cycle < len(run.settled) and run.settled[cycle]:
            return period, False
    return timeout, True


# tile pipeline load

@dataclass(frozen=True)
class Tile:
    frequency: float
    charge: float
    steady: float
    capacitance: float


# Mean current and replica frequency: "Tile pipeline load", section "Results" (activity 0
# and 1). Static current and the larger capacitance column: section "Capacitance on vdd".
TILE_TABLE = {
    ("typ", 0.42): ((30.5e-6, 41.3e-6), 8.900e6, 18.47e-6, 37.3e-12),
    ("typ", 0.48): ((62.1e-6, 102.5e-6), 27.09e6, 19.42e-6, 37.3e-12),
    ("slow_cold", 0.42): ((25.6e-6, 28.8e-6), 0.660e6, 7.95e-6, 289.5e-12),
    ("slow_cold", 0.48): ((119.6e-6, 142.2e-6), 3.621e6, 8.30e-6, 290.1e-12),
    ("fast_hot", 0.42): ((28.3e-6, 86.4e-6), 61.71e6, 14.36e-6, 7.3e-12),
    ("fast_hot", 0.48): ((44.7e-6, 173.8e-6), 114.06e6, 15.13e-6, 7.5e-12),
}


def tile(corner, vdd, activity):
    """The whole bench's vdd load as a steady current and a charge once a replica cycle.

    The static current is steady, and the rest of the charge per replica cycle (26.7 and
    31.6 pC at slow_cold and 0.42 V, against the 31 pC and the 10 to 16 mV dips of the failure
    note "The whole bench's 0.42 V windows were marked at slow_cold") is taken in one pulse
    after the tile's clock edge.
    """
    currents, frequency, steady, capacitance = TILE_TABLE[(corner.name, round(vdd, 2))]
    return Tile(frequency, (currents[activity] - steady) / frequency, steady, capacitance)


# The grid's drivers at slow_cold are slow, so the pulse is spread over 30 ns.
PULSE_WIDTH = 30e-9


def tile_load(load, width=PULSE_WIDTH, phase=0.3e-6):
    period = 1.0 / load.frequency
    width = min(width, period / 2)
    pulse = load.charge / width

    def current(t):
        inside = t >= phase and ((t - phase) % period) < width
        return load.steady + (pulse if inside else 0.0)
    return current


def tile_run(corner, vset, activity, delay=1, law=None, start=None, cycles=480, width=PULSE_WIDTH):
    """The loop under the tile, from `start` (a setpoint move at 4 us) or settled at vset.

    The tile's figures are those of the final setpoint throughout. The decap is the bench's
    1 nF and the tile's own capacitance.
    """
    load = tile(corner, vset, activity)
    current = tile_load(load, width=width)
    average = load.steady + load.charge * load.frequency
    move = 4e-6
    first = vset if start is None else start
    level = int(round(average / unit_current(corner, first) * 4))
    run = simulate(corner, setpoint_move(first, vset, move), current, cycles, delay=delay,
                   decap=1e-9 + load.capacitance, law=law, move_time=move, v0=first, n_int=level)
    return run, load, int(round(move / PERIOD))


def window_mean(run, load, vset, open_cycle, periods=8):
    """Mean vdd error over the window, which spans whole pairs of replica cycles.

    The window's ends snap to moves of the Gray count, which moves once every two replica
    cycles, so it starts at a tile edge and holds the fewest pairs that cover 8 REFCLK periods.
    """
    replica = 1.0 / load.frequency
    opened = open_cycle * PERIOD
    edge = 0.3e-6 + np.ceil((opened - 0.3e-6) / (2 * replica)) * 2 * replica
    length = np.ceil(periods * REFCLK_CYCLES * PERIOD / (2 * replica)) * 2 * replica
    inside = (run.times >= edge) & (run.times < edge + length)
    if run.times[-1] < edge + length:
        raise ValueError("run ends inside the window")
    return float(run.trace[inside].mean() - vset)
