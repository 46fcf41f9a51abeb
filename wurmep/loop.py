"""Cycle-level iteration of the regulation loop: array charge against the decap."""

from dataclasses import dataclass, field

import numpy as np

PERIOD = 62.5e-9
UNITS = 32
SUBSTEPS = 32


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
    """The controller's law: N = N_int + d, N_int in quarter units."""

    fine_step: int = 1
    coarse_step: int = 2
    run_for_coarse: int = 8
    delay: int = 1
    quarter: int = 4

    n_int: int = 0
    run: int = 0
    last: int = 0
    pending: list = field(default_factory=list)

    def units(self, decision):
        whole = self.n_int // self.quarter
        return int(np.clip(whole + decision, 0, UNITS))

    def update(self, decision):
        if decision == self.last:
            self.run = min(self.run + 1, self.run_for_coarse)
        else:
            self.run = 1
        self.last = decision
        step = self.coarse_step if self.run >= self.run_for_coarse else self.fine_step
        self.n_int = int(np.clip(self.n_int + decision * step, 0, UNITS * self.quarter))


def phase_charge_fraction(corner):
    """Share of a phase's settled charge moved within one phase, with dead time taken off."""
    phase = PERIOD / 2 - 2e-9
    return 1.0 - np.exp(-phase / corner.tau)


def iterate(corner, vset, load, cycles, v0=None, delay=1, offset=0.0, decap=1e-9):
    """Run the loop for `cycles` clk16 periods.

    load is a function of time giving the load current. Returns the time
    points, vdd at every substep and the enabled count of every cycle.
    """
    law = Law(delay=delay)
    vdd = vset if v0 is None else v0
    dt = PERIOD / SUBSTEPS
    decisions = [0] * delay
    times = np.empty(cycles * SUBSTEPS)
    trace = np.empty(cycles * SUBSTEPS)
    counts = np.empty(cycles, dtype=int)
    if v0 is None:
        law.n_int = int(round(load(0) / unit_current(corner, vset) * law.quarter))
    for cycle in range(cycles):
        decision = decisions[-delay]
        units = law.units(decision)
        counts[cycle] = units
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
        d = 1 if sample < vset + offset else -1
        decisions.append(d)
        law.update(d)
    return times, trace, counts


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
