"""Measurements on ngspice waveforms that a .meas line cannot make."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, stop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the names asked for, plus 'time'. A
    missing file, a missing column, a line that does not parse, a time axis
    that goes backwards, or a run that ends short of `stop` raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, no waveform")
    header = lines[0].split()
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, columns["time"]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {time[-1]:.4g} s, short of {stop:.4g} s")
    result = {"time": time}
    for name in names:
        result[name] = data[:, columns[name.lower()]]
    return result


def _span(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty span {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s lies outside the run")
    inner = (time > start) & (time < stop)
    return inner


def _samples(time, value, start, stop):
    inner = _span(time, start, stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return grid, samples


def integral(time, value, start, stop):
    """Integral of a piecewise-linear waveform from start to stop."""
    grid, samples = _samples(time, value, start, stop)
    return float(np.trapezoid(samples, grid))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def peak_to_peak(time, value, start, stop):
    grid, samples = _samples(time, value, start, stop)
    return float(samples.max() - samples.min())


def efficiency(time, power_out, power_in, start, stop):
    """Output energy over input energy in the span, in per cent."""
    energy_in = integral(time, power_in, start, stop)
    if energy_in <= 0:
        raise MeasureError("no input energy in the span")
    return 100.0 * integral(time, power_out, start, stop) / energy_in


def settle_time(time, value, target, band, event):
    """Time from event until value stays within target +- band.

    Returns None when the value is outside the band at the end of the run.
    """
    after = time >= event
    outside = after & (np.abs(value - target) > band)
    if not np.any(after):
        raise MeasureError("the event lies after the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return None
    return float(time[last + 1] - event)


def rising_edges(time, value, threshold, start=None, stop=None):
    """Times at which value rises through threshold, by linear interpolation."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        crossings = crossings[crossings >= start]
    if stop is not None:
        crossings = crossings[crossings < stop]
    return crossings


def mid_cycles(time, clock, threshold):
    """Instants halfway between consecutive rising clock edges, one for each whole cycle."""
    edges = rising_edges(time, clock, threshold)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clock edges, no whole cycle to read")
    return (edges[:-1] + edges[1:]) / 2


def falling_edges(time, value, threshold, start=None, stop=None):
    """Times at which value falls through threshold."""
    return rising_edges(time, -value, -threshold, start, stop)


def pulses(time, value, threshold):
    """(start, end) of every whole high pulse, from a rise to the next fall."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            result.append((float(rise), float(later[0])))
    return result


def pulse_shortfalls(test, reference):
    """For each pulse of test, how much shorter it is than the reference pulse it overlaps.

    A test pulse that overlaps no reference pulse raises MeasureError, because the phase
    then came where the always-enabled group had none.
    """
    shortfalls = []
    for start, end in test:
        overlapping = [(other_start, other_end) for other_start, other_end in reference
                       if other_start < end and start < other_end]
        if len(overlapping) != 1:
            raise MeasureError(f"the pulse at {start * 1e9:.2f} ns overlaps {len(overlapping)} reference pulses")
        other_start, other_end = overlapping[0]
        shortfalls.append((other_end - other_start) - (end - start))
    return shortfalls


def capture_window(clock_edges, enable_edges, phase_starts):
    """The latest enable edge after a clock edge that still starts the phase in that cycle.

    Each enable edge is placed after the clock edge before it. It counts as taken in its own
    cycle when a phase pulse starts between that clock edge and the next. The window is the
    largest such offset below which every edge was taken in its own cycle.
    """
    if len(clock_edges) < 2 or not len(enable_edges):
        raise MeasureError("no enable edge inside a whole clock cycle")
    offsets = []
    for edge in enable_edges:
        before = clock_edges[clock_edges <= edge]
        after = clock_edges[clock_edges > edge]
        if not len(before) or not len(after):
            continue
        taken = np.any((phase_starts > edge) & (phase_starts < after[0]))
        offsets.append((edge - before[-1], bool(taken)))
    if not offsets:
        raise MeasureError("no enable edge inside a whole clock cycle")
    offsets.sort()
    window = 0.0
    for offset, taken in offsets:
        if not taken:
            break
        window = offset
    return window


def group_code_errors(time, clock, codes, holds, supply):
    """Clock cycles in which the group code, or what the drivers hold of it, is wrong at mid-cycle.

    codes[g] is the controller's bit for group g (groups of 1, 1, 2, 4, 8 and 16 units) and
    holds[g] the retimed level that gates the group's phases. A cycle is wrong when a level sits
    between 30 % and 70 % of supply, when group 0 is on without every other group (the one
    pattern of N = 32), or when a group's held level differs from its code.
    """
    if len(codes) != 6 or len(holds) != 6:
        raise MeasureError(f"{len(codes)} code bits and {len(holds)} held bits, six of each are needed")
    if any(len(value) != len(time) for value in [*codes, *holds]):
        raise MeasureError("a group signal has a different length from the time axis")
    instants = mid_cycles(time, clock, supply / 2)
    levels = np.array([np.interp(instants, time, value) for value in [*codes, *holds]])
    undefined = np.any((levels > 0.3 * supply) & (levels < 0.7 * supply), axis=0)
    high = levels > supply / 2
    code, held = high[:6], high[6:]
    illegal = code[0] & ~np.all(code, axis=0)
    unequal = np.any(code != held, axis=0)
    return int(np.count_nonzero(undefined | illegal | unequal))


def energy_per_cycle(time, vin, array_current, vdd, tile_clk, start, stop, decap, threshold):
    """Array input energy per replica cycle, with the decap's charge change removed.

    array_current flows from vin into the array. The decap term takes Vin/2
    times the charge that the decap gained, because the array delivers twice
    the charge it draws.
    """
    # Whole replica cycles only, from the first rising edge in the window to the last. A
    # window of six cycles at slow_cold and 0.42 V ends mid-cycle, and an edge count over the
    # window's own span was off by one of six.
    edges = rising_edges(time, tile_clk, threshold, start, stop)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} replica edges in the window, no whole cycle")
    first, last = edges[0], edges[-1]
    drawn = integral(time, vin * array_current, first, last)
    gained = decap * (np.interp(last, time, vdd) - np.interp(first, time, vdd))
    supply = np.interp(first, time, vin) / 2 + np.interp(last, time, vin) / 2
    return (drawn - supply / 2 * gained) / (len(edges) - 1)


def rank_ok(energy_first, energy_second, rank, ranked, band=0.05):
    """1 where the controller's rank matches the simulated energies.

    rank is 1 when the controller found the second (newer) setpoint cheaper.
    Energies within the band of each other are a tie, and any rank is right.
    A controller that made no comparison is never right.
    """
    if energy_first <= 0 or energy_second <= 0:
        raise MeasureError("an energy per cycle is not positive")
    if not ranked:
        return 0
    gap = abs(energy_first - energy_second) / min(energy_first, energy_second)
    if gap <= band:
        return 1
    return int(bool(rank) == (energy_second < energy_first))


def logic_levels(value, supply):
    """Sampled logic levels; a sample between 30 % and 70 % of supply takes the last level."""
    levels = np.empty(len(value), dtype=int)
    state = int(value[0] > supply / 2)
    for index, sample in enumerate(value):
        if sample > 0.7 * supply:
            state = 1
        elif sample < 0.3 * supply:
            state = 0
        levels[index] = state
    return levels


def words(bits):
    """Words from a list of level arrays, bits[0] the least significant."""
    result = np.zeros(len(bits[0]), dtype=int)
    for weight, level in enumerate(bits):
        result |= level << weight
    return result


def changes(sequence):
    """The sequence with repeats removed."""
    sequence = np.asarray(sequence)
    keep = np.concatenate(([True], sequence[1:] != sequence[:-1]))
    return sequence[keep]


def gray_to_binary(word):
    binary = word
    shift = word >> 1
    while np.any(shift):
        binary = binary ^ shift
        shift = shift >> 1
    return binary


def illegal_steps(sequence, width=4):
    """Steps of a Gray word sequence that are not one count up."""
    steps = changes(sequence)
    binary = gray_to_binary(steps)
    forward = (binary[1:] - binary[:-1]) % (1 << width)
    return int(np.count_nonzero(forward != 1))


def _common(first, second):
    """Length of the longest common subsequence."""
    table = np.zeros((len(first) + 1, len(second) + 1), dtype=int)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            table[i + 1, j + 1] = table[i, j] + 1 if a == b else max(table[i, j + 1], table[i + 1, j])
    return int(table[-1, -1])


def missed_edges(true_words, shifted_words):
    """Counts of the true Gray sequence that the shifted sequence lost or added.

    Both are sampled on one time axis, and both are compared from the sample
    before the true count first moves, so the shifters' power-up states do not
    count. The shifted copy lags, so the last count of the true sequence may be
    missing from it and is not charged.
    """
    true_words = np.asarray(true_words)
    shifted_words = np.asarray(shifted_words)
    moves = np.nonzero(true_words[1:] != true_words[:-1])[0]
    if len(moves) < 1:
        raise MeasureError("the true count never moved")
    first = moves[0]
    true_steps = list(changes(true_words[first:]))
    shifted_steps = list(changes(shifted_words[first:]))
    best = None
    for dropped in (0, 1):
        kept = true_steps[:len(true_steps) - dropped]
        common = _common(kept, shifted_steps)
        missed = (len(kept) - common) + (len(shifted_steps) - common)
        best = missed if best is None else min(best, missed)
    return best


def format_figure(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise MeasureError(f"{name} has no value")
    return f"{name} = {value:.6g}"
