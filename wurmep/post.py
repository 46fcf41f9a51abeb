"""Figures of the benches that need more than a .meas, from a run folder.

Usage: python3 -m wurmep.post BENCH, run by the sign-off tool after each run
with SIGNOFF_DIR naming the run folder.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from wurmep import measure
from wurmep.measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
WINDOW = re.compile(r"^window code=(\d+) sum=(\d+) cycles=(\d+) energy=(\d+) marked=(\d)")


def figures(log):
    """The 'name = value' lines of a run log; the last value of a name stands."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, name):
    if name not in found:
        raise MeasureError(f"the run log has no figure {name}")
    return found[name]


def windows_of(log):
    return [tuple(int(field) for field in match.groups()) for match in map(WINDOW.match, log.splitlines()) if match]


def load_step(folder, found):
    vset = need(found, "setpoint")
    step = need(found, "step_time")
    release = need(found, "release_time")
    data = measure.read_wrdata(folder / "load_step.txt", ["v(vdd)"], stop=release)
    time, vdd = data["time"], data["v(vdd)"]
    before = time <= release
    recovery = measure.settle_time(time[before], vdd[before], vset, 15e-3, step)
    if recovery is None:
        raise MeasureError("vdd is outside 15 mV of the setpoint when the load is released")
    results = {"recovery_us": recovery * 1e6}
    back = measure.settle_time(time, vdd, vset, 15e-3, release)
    if back is None:
        print(f"release: vdd still outside 15 mV of the setpoint {(time[-1] - release) * 1e6:.2f} us after the release")
    else:
        results["release_back_us"] = back * 1e6
    return results


def startup(folder, found):
    vset = need(found, "setpoint")
    release = need(found, "reset_release")
    data = measure.read_wrdata(folder / "startup.txt", ["v(vdd)", "v(tile_clk)"])
    settle = measure.settle_time(data["time"], data["v(vdd)"], vset, 15e-3, release)
    if settle is None:
        raise MeasureError("vdd is outside 15 mV of the setpoint at the end of the run")
    # two periods of the slowest ring at the setpoint (0.7 us at slow_cold)
    last = data["time"][-1]
    running = measure.rising_edges(data["time"], data["v(tile_clk)"], vset / 2, last - 2e-6, last)
    if len(running) < 2:
        raise MeasureError("the replica ring is not running at the end of start-up")
    return {"settle_us": settle * 1e6}


def level_shift(folder, found):
    tile = need(found, "tile_level")
    supply = need(found, "supply_level")
    bits = ["v(g0)", "v(g1)", "v(g2)", "v(g3)"]
    shifted = ["v(s0)", "v(s1)", "v(s2)", "v(s3)"]
    data = measure.read_wrdata(folder / "level_shift.txt", bits + shifted)
    true_words = measure.words([measure.logic_levels(data[name], tile) for name in bits])
    shifted_words = measure.words([measure.logic_levels(data[name], supply) for name in shifted])
    counts = len(measure.changes(true_words)) - 1
    if counts < 16:
        raise MeasureError(f"the true count moved {counts} times, 16 are needed to toggle every bit both ways")
    return {"counts": counts, "missed_edges": measure.missed_edges(true_words, shifted_words)}


def counter(folder, found, instances=16):
    supply = need(found, "supply_level")
    names = [f"v(g{bit}_{index})" for index in range(instances) for bit in range(4)]
    data = measure.read_wrdata(folder / "counter.txt", names)
    illegal = 0
    shortest = None
    for index in range(instances):
        bits = [measure.logic_levels(data[f"v(g{bit}_{index})"], supply) for bit in range(4)]
        sequence = measure.words(bits)
        if sequence[0] != index ^ (index >> 1):
            raise MeasureError(f"instance {index} did not start from its Gray word")
        illegal += measure.illegal_steps(sequence)
        steps = len(measure.changes(sequence)) - 1
        shortest = steps if shortest is None else min(shortest, steps)
    if shortest < 16:
        raise MeasureError(f"an instance counted only {shortest} times, 16 are needed")
    return {"illegal_steps": illegal, "fewest_counts": shortest}


def driver_timing(folder, found):
    period = need(found, "cycle")
    names = ["v(clk16_in)", "v(en0)", "v(g2_0)", "v(g3_0)", "v(g2_1)", "v(g3_1)"]
    data = measure.read_wrdata(folder / "driver_timing.txt", names)
    time = data["time"]
    supply = float(np.max(data["v(clk16_in)"]))
    half = supply / 2
    ph1_test, ph1_reference = (measure.pulses(time, data[name], half) for name in ("v(g2_0)", "v(g2_1)"))
    ph2_test, ph2_reference = (measure.pulses(time, data[name], half) for name in ("v(g3_0)", "v(g3_1)"))
    cycles = round((time[-1] - time[0]) / period)
    if len(ph2_reference) < cycles - 2:
        raise MeasureError(f"the always-enabled group had {len(ph2_reference)} ph2 pulses in {cycles} cycles")
    if not ph2_test:
        raise MeasureError("the swept group never had a ph2 pulse")
    clock_edges = measure.rising_edges(time, data["v(clk16_in)"], half)
    enable_edges = measure.rising_edges(time, data["v(en0)"], half)
    ph1_starts = np.array([start for start, _ in ph1_test])
    return {
        "ph2_shortfall_ns": max(measure.pulse_shortfalls(ph2_test, ph2_reference)) * 1e9,
        "ph1_shortfall_ns": max(measure.pulse_shortfalls(ph1_test, ph1_reference)) * 1e9,
        "ph2_pulses": len(ph2_test),
        "capture_ns": measure.capture_window(clock_edges, enable_edges, ph1_starts) * 1e9,
    }


def whole(folder, found, log, prescale=2):
    code_bits = [f"v(xwurmep.en{group})" for group in range(6)]
    held_bits = [f"v(xwurmep.xphase.hold{group})" for group in range(6)]
    names = ["v(vdd)", "i(varray)", "v(vin)", "v(tile_clk)", "v(window)", "v(rank)", "v(ranked)", "v(decap_node)",
             "v(clk16_in)", *code_bits, *held_bits]
    data = measure.read_wrdata(folder / "whole.txt", names)
    time = data["time"]
    supply = float(np.median(data["v(vin)"]))
    window = measure.logic_levels(data["v(window)"], supply)
    opens = time[1:][np.diff(window) == 1]
    closes = time[1:][np.diff(window) == -1]
    if len(opens) < 2 or len(closes) < 2:
        raise MeasureError(f"{len(opens)} windows opened and {len(closes)} closed, two of each are needed")
    setpoints = [need(found, "first_setpoint"), need(found, "second_setpoint")]
    decap = need(found, "decap")
    # the array's supply current flows out of the ammeter's negative node
    array_current = data["i(varray)"]
    vdd = data["v(vdd)"]
    results = {}
    energies = []
    errors = []
    counted = []
    for index, (start, stop, vset) in enumerate(zip(opens[:2], closes[:2], setpoints)):
        label = ("first", "second")[index]
        errors.append((measure.mean(time, vdd, start, stop) - vset) * 1000)
        results[f"open_error_{label}_mv"] = (np.interp(start, time, vdd) - vset) * 1000
        energy = measure.energy_per_cycle(time, data["v(vin)"], array_current, vdd - data["v(decap_node)"],
                                          data["v(tile_clk)"], start, stop, decap, vset / 2)
        energies.append(energy)
        results[f"energy_{label}_fj"] = energy * 1e15
        counted.append(len(measure.rising_edges(time, data["v(tile_clk)"], vset / 2, start, stop)))
    results["vdd_error_mv"] = max(errors, key=abs)
    results["energy_ratio"] = energies[1] / energies[0]

    reported = windows_of(log)
    codes = [entry[0] for entry in reported]
    if len(reported) < 2:
        raise MeasureError(f"the controller reported {len(reported)} windows, two are needed")
    first, second = reported[0], reported[1]
    # E_tot * N_clk of the other window, as the controller compares them
    results["controller_ratio"] = (second[3] * first[2]) / (first[3] * second[2])
    end = time[-1]
    rank = int(np.interp(end, time, data["v(rank)"]) > supply / 2)
    ranked = int(np.interp(end, time, data["v(ranked)"]) > supply / 2)
    compared_both = codes[:2] == [round((vset - 0.40) / 0.005) for vset in setpoints]
    results["rank"] = rank
    results["rank_expected"] = int(energies[1] < energies[0])
    results["rank_ok"] = measure.rank_ok(energies[0], energies[1], rank, ranked and compared_both)

    # N_clk against the replica edges in the same window
    # The window's ends snap to Gray moves read two clk16 cycles late, so the two counts
    # may differ by up to the prescaler's division.
    problems = []
    for label, entry, edges in zip(("first", "second"), (first, second), counted):
        results[f"cycles_controller_{label}"] = entry[2]
        results[f"cycles_counted_{label}"] = edges
        if abs(entry[2] - edges) > prescale:
            problems.append(f"the controller counted {entry[2]} replica cycles in the {label} window, "
                            f"the waveform {edges}")

    # group code at the controller and as the drivers hold it
    enable_errors = measure.group_code_errors(time, data["v(clk16_in)"], [data[name] for name in code_bits],
                                              [data[name] for name in held_bits], supply)
    results["enable_errors"] = enable_errors
    if enable_errors:
        problems.append(f"in {enable_errors} clk16 cycles the group code was wrong or not held by the drivers")

    marked = [label for label, entry in zip(("first", "second"), (first, second)) if entry[4]]
    if marked:
        problems.append(f"the controller marked the {' and '.join(marked)} window")

    if problems:
        for name, value in results.items():
            print(measure.format_figure(name, float(value)))
        raise MeasureError(", and ".join(problems))
    return results


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m wurmep.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log_path = folder / "run.log"
    try:
        if not log_path.is_file():
            raise MeasureError(f"{log_path}: no such file")
        log = log_path.read_text(errors="replace")
        found = figures(log)
        if bench == "load_step":
            results = load_step(folder, found)
        elif bench == "startup":
            results = startup(folder, found)
        elif bench == "counter":
            results = counter(folder, found)
        elif bench == "level_shift":
            results = level_shift(folder, found)
        elif bench == "driver_timing":
            results = driver_timing(folder, found)
        elif bench == "whole":
            results = whole(folder, found, log)
        else:
            raise MeasureError(f"no post-processing for bench {bench}")
        for name, value in results.items():
            print(measure.format_figure(name, float(value)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
