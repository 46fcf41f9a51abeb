from pathlib import Path

import numpy as np
import pytest

from wurmep import measure
from wurmep.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_reads_sine_and_clock():
    data = measure.read_wrdata(CASES / "sine_and_clock.txt", ["v(vdd)", "v(tile_clk)"], stop=1e-6)
    assert len(data["time"]) == 201
    assert measure.mean(data["time"], data["v(vdd)"], 0, 1e-6) == pytest.approx(0.45, abs=2e-4)
    assert measure.peak_to_peak(data["time"], data["v(vdd)"], 0, 1e-6) == pytest.approx(0.02, rel=0.02)
    assert len(measure.rising_edges(data["time"], data["v(tile_clk)"], 0.225)) in (49, 50)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "no_clock.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(vdd)", "v(tile_clk)"], stop=1e-6)


def test_mean_of_step_weights_time():
    time = np.array([0.0, 1.0, 1.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.mean(time, value, 0.0, 4.0) == pytest.approx(0.75)
    assert measure.mean(time, value, 2.0, 4.0) == pytest.approx(1.0)


def test_span_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0.5, 2.0)


def test_ripple_of_triangle():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.45 + 0.012 * np.abs(((time * 16e6) % 1) - 0.5)
    assert measure.peak_to_peak(time, value, 0.1e-6, 0.9e-6) == pytest.approx(0.006, rel=0.01)


def test_efficiency_known_ratio():
    time = np.linspace(0, 1e-6, 101)
    power_in = np.full_like(time, 100e-6)
    power_out = np.full_like(time, 64e-6)
    assert measure.efficiency(time, power_out, power_in, 0, 1e-6) == pytest.approx(64.0)
    # swapped arguments must not pass as the same figure
    assert measure.efficiency(time, power_in, power_out, 0, 1e-6) == pytest.approx(156.25)


def test_efficiency_without_input_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.efficiency(time, time, -np.ones(11), 0, 1)


def test_settle_time():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.45 - 0.05 * np.exp(-np.maximum(time - 1e-6, 0) / 1e-6) * (time >= 1e-6)
    # 50 mV decaying with 1 us: inside 15 mV after ln(50/15) us
    settle = measure.settle_time(time, value, 0.45, 0.015, 1e-6)
    assert settle == pytest.approx(np.log(50 / 15) * 1e-6, rel=0.01)
    assert measure.settle_time(time, value - 0.03, 0.45, 0.015, 1e-6) is None


def test_energy_per_cycle_removes_decap_term():
    time = np.linspace(0, 8e-6, 8001)
    vin = np.full_like(time, 1.2)
    current = np.full_like(time, 75e-6)
    vdd = 0.45 + 0.01 * time / 8e-6
    clock = 0.45 * ((time * 10e6) % 1 < 0.5)
    energy = measure.energy_per_cycle(time, vin, current, vdd, clock, 0, 8e-6, 1e-9, 0.225)
    # 100 ns a cycle, and the decap gains 0.01 V over 80 cycles
    drawn = 1.2 * 75e-6 * 100e-9
    gained = 1e-9 * 0.01 / 80
    assert energy == pytest.approx(drawn - 0.6 * gained, rel=1e-3)
    # a falling vdd adds the decap's charge back
    falling = measure.energy_per_cycle(time, vin, current, vdd[::-1], clock, 0, 8e-6, 1e-9, 0.225)
    assert falling > energy


def pulsed_tile(periods, pulse_charge):
    # one current pulse of 20 ns after every rising edge of a 1 us replica clock
    time = np.linspace(0, periods * 1e-6, periods * 2000 + 1)
    phase = (time * 1e6) % 1
    clock = 0.42 * (phase < 0.5)
    current = np.where((phase > 0.01) & (phase < 0.03), pulse_charge / 20e-9, 0.0)
    return time, clock, current


@pytest.mark.parametrize("start, stop", [(0.3e-6, 6.005e-6), (1.005e-6, 7.5e-6), (0.1e-6, 7.9e-6)])
def test_energy_per_cycle_takes_whole_cycles(start, stop):
    # a short window that ends mid-cycle, as at slow_cold and 0.42 V
    time, clock, current = pulsed_tile(9, 30e-12)
    vin = np.full_like(time, 1.08)
    vdd = np.full_like(time, 0.42)
    energy = measure.energy_per_cycle(time, vin, current, vdd, clock, start, stop, 1e-9, 0.21)
    assert energy == pytest.approx(1.08 * 30e-12, rel=2e-3)


def test_energy_per_cycle_needs_a_whole_cycle():
    time, clock, current = pulsed_tile(3, 30e-12)
    vin = np.full_like(time, 1.08)
    vdd = np.full_like(time, 0.42)
    with pytest.raises(MeasureError):
        measure.energy_per_cycle(time, vin, current, vdd, clock, 0.3e-6, 1.2e-6, 1e-9, 0.21)


@pytest.mark.parametrize(
    "first, second, rank, expected",
    [
        (1.0, 0.8, 1, 1),
        (1.0, 0.8, 0, 0),
        (0.8, 1.0, 0, 1),
        (0.8, 1.0, 1, 0),
        (1.0, 0.97, 0, 1),
        (0.97, 1.0, 1, 1),
    ],
)
def test_rank_ok_both_orders(first, second, rank, expected):
    assert measure.rank_ok(first, second, rank, ranked=1) == expected


def test_rank_ok_needs_a_comparison():
    assert measure.rank_ok(1.0, 0.8, 1, ranked=0) == 0
    assert measure.rank_ok(1.0, 0.99, 0, ranked=0) == 0


def test_rank_ok_rejects_bad_energy():
    with pytest.raises(MeasureError):
        measure.rank_ok(0.0, 1.0, 1, 1)


def gray(count):
    return count ^ (count >> 1)


def test_gray_sequence_is_legal():
    sequence = [gray(count % 16) for count in range(40) for _ in range(3)]
    assert measure.illegal_steps(sequence) == 0


def test_gray_sequence_with_skip_and_reverse():
    counts = list(range(10)) + [12, 11, 13]
    sequence = [gray(count) for count in counts]
    # 9 to 12 skips, 12 to 11 goes back, 11 to 13 skips
    assert measure.illegal_steps(sequence) == 3


def test_missed_edges():
    true = [gray(count) for count in range(14) for _ in range(4)]
    lagged = [true[0]] * 2 + true[:-2]
    assert measure.missed_edges(true, lagged) == 0
    lost = [word for word in lagged]
    # the shifted copy holds count 5 through count 6
    lost = [gray(5) if word == gray(6) else word for word in lost]
    assert measure.missed_edges(true, lost) == 1
    with pytest.raises(MeasureError):
        measure.missed_edges([3] * 10, [3] * 10)


def test_logic_levels_hold_between_thresholds():
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.1])
    assert list(measure.logic_levels(value, 1.0)) == [0, 0, 1, 1, 0]


def test_post_reads_figures_and_rejects_missing():
    from wurmep import post

    found = post.figures("setpoint = 4.5e-01\nnoise line\nstep_time =  3.1e-06 at= 1\n")
    assert found == {"setpoint": 0.45, "step_time": 3.1e-06}
    with pytest.raises(MeasureError):
        post.need(found, "decap")


def test_post_reads_controller_windows():
    from wurmep import post

    log = "x\nwindow code=4 sum=444 cycles=96 energy=8524800 marked=0\nwindow code=16 sum=666 cycles=144 energy=11508480 marked=1\n"
    assert post.windows_of(log) == [(4, 444, 96, 8524800, 0), (16, 666, 144, 11508480, 1)]


def write_level_shift(folder, lost=None):
    time = np.arange(0, 40e-6, 0.1e-6)
    counts = (time // 2e-6).astype(int)
    shifted_counts = ((time - 0.3e-6) // 2e-6).clip(min=0).astype(int)
    if lost is not None:
        shifted_counts = np.where(shifted_counts == lost, lost - 1, shifted_counts)
    true_words = counts ^ (counts >> 1)
    shifted_words = shifted_counts ^ (shifted_counts >> 1)
    columns = [time]
    columns += [0.40 * ((true_words >> bit) & 1) for bit in range(4)]
    columns += [1.2 * ((shifted_words >> bit) & 1) for bit in range(4)]
    names = ["time"] + [f"v(g{bit})" for bit in range(4)] + [f"v(s{bit})" for bit in range(4)]
    rows = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    (folder / "level_shift.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("tile_level = 0.40\nsupply_level = 1.2\n")


def test_post_level_shift(tmp_path, monkeypatch, capsys):
    from wurmep import post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_level_shift(tmp_path)
    assert post.main(["post", "level_shift"]) == 0
    assert "missed_edges = 0" in capsys.readouterr().out
    write_level_shift(tmp_path, lost=6)
    assert post.main(["post", "level_shift"]) == 0
    assert "missed_edges = 1" in capsys.readouterr().out
    (tmp_path / "level_shift.txt").write_text("time v(g0)\n0 0\n")
    assert post.main(["post", "level_shift"]) == 1


def test_missed_edges_ignores_power_up_words():
    true = [0] * 6 + [gray(count) for count in range(1, 12) for _ in range(4)]
    shifted = [15, 15, 11, 3, 0, 0] + [gray(0)] * 2 + true[6:-2]
    assert measure.missed_edges(true, shifted) == 0
    # a glitch inside a count adds a spurious word and a repeat of the count
    spurious = list(shifted)
    spurious[21] = 9
    assert measure.missed_edges(true, spurious) == 2


def group_pattern(units):
    """The group code of N units, groups of 1, 1, 2, 4, 8 and 16, group 0 first."""
    if units == 32:
        return [1] * 6
    return [0] + [(units >> bit) & 1 for bit in range(5)]


def clk16_and_groups(time, stray_group=None, stray_cycles=(), illegal_cycles=()):
    """clk16 at 1.2 V, the six group bits and their held copies, a new code at each rising edge.

    Cycle c enables (7 c) mod 33 units. For 10 ns after the edge every code bit is high, which
    only a read near the edge sees, and the held copies follow 3 ns late. The held copy of
    stray_group is inverted through stray_cycles, and group 0 alone is forced high through
    illegal_cycles in both the code and its copy.
    """
    clock = 1.2 * ((time * 16e6) % 1 < 0.5)
    cycle = np.floor(time * 16e6).astype(int)
    phase = (time * 16e6) % 1
    patterns = np.array([group_pattern(units) for units in range(33)])
    codes = patterns[(7 * cycle) % 33].T.astype(bool)
    codes[0] |= np.isin(cycle, illegal_cycles)
    settled = np.where(phase < 10e-9 * 16e6, True, codes)
    held = np.where(phase < 3e-9 * 16e6, patterns[(7 * (cycle - 1)) % 33].T.astype(bool), codes)
    if stray_group is not None:
        held[stray_group] ^= np.isin(cycle, stray_cycles)
    columns = {}
    for group in range(6):
        columns[f"v(xwurmep.en{group})"] = 1.2 * settled[group]
    for group in range(6):
        columns[f"v(xwurmep.xphase.hold{group})"] = 1.2 * held[group]
    return clock, columns


def write_whole(folder, rank, ranked=1, codes=(4, 16), cycles=(80, 160), stray_group=None, stray_cycles=(),
                marked=(0, 0)):
    """Two windows of 8 us: 1.2 V at 30 uA into the array at 0.42 V, then 40 uA at 0.48 V.

    The replica runs at 10 MHz in the first window and 20 MHz in the second, so the energy per
    cycle is 1.2 * 30 uA / 10 MHz = 3.6 pJ, then 1.2 * 40 uA / 20 MHz = 2.4 pJ, and the windows
    hold 80 and 160 replica cycles.
    """
    time = np.arange(0, 20e-6, 5e-9)
    first = (time >= 1e-6) & (time < 9e-6)
    second = (time >= 11e-6) & (time < 19e-6)
    vdd = np.where(time < 10e-6, 0.42, 0.48)
    current = np.where(time < 10e-6, 30e-6, 40e-6)
    frequency = np.where(time < 10e-6, 10e6, 20e6)
    phase = np.cumsum(frequency) * 5e-9
    clock = vdd * ((phase % 1) < 0.5)
    window = 1.2 * (first | second)
    clk16, enables = clk16_and_groups(time, stray_group, stray_cycles)
    columns = {
        "time": time, "v(vdd)": vdd, "i(varray)": current, "v(vin)": np.full_like(time, 1.2),
        "v(tile_clk)": clock, "v(window)": window, "v(rank)": np.full_like(time, 1.2 * rank),
        "v(ranked)": np.where(time > 19.5e-6, 1.2 * ranked, 0.0), "v(decap_node)": np.zeros_like(time),
        "v(clk16_in)": clk16, **enables,
    }
    rows = [" ".join(columns)] + [" ".join(f"{columns[name][k]:.9e}" for name in columns) for k in range(len(time))]
    (folder / "whole.txt").write_text("\n".join(rows) + "\n")
    log = [
        "decap = 1e-09", "first_setpoint = 4.2e-01", "second_setpoint = 4.8e-01",
        f"window code={codes[0]} sum=600 cycles={cycles[0]} energy=7200000 marked={marked[0]}",
        f"window code={codes[1]} sum=800 cycles={cycles[1]} energy=8000000 marked={marked[1]}",
    ]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def post_figures(folder, bench, monkeypatch, capsys):
    """Exit code, the printed figures and the whole output of the post-processing of a bench."""
    from wurmep import post

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["post", bench])
    output = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in output.splitlines() if " = " in line), output


def whole_figures(folder, monkeypatch, capsys):
    return post_figures(folder, "whole", monkeypatch, capsys)[:2]


def test_post_whole_energies_and_rank(tmp_path, monkeypatch, capsys):
    write_whole(tmp_path, rank=1)
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(found["energy_first_fj"]) == pytest.approx(3600, rel=0.01)
    assert float(found["energy_second_fj"]) == pytest.approx(2400, rel=0.01)
    assert float(found["vdd_error_mv"]) == pytest.approx(0, abs=0.01)
    assert float(found["controller_ratio"]) == pytest.approx((8000000 * 80) / (7200000 * 160))
    assert found["rank_ok"] == "1"


def test_post_whole_wrong_rank_and_missing_comparison(tmp_path, monkeypatch, capsys):
    write_whole(tmp_path, rank=0)
    assert whole_figures(tmp_path, monkeypatch, capsys)[1]["rank_ok"] == "0"
    write_whole(tmp_path, rank=1, ranked=0)
    assert whole_figures(tmp_path, monkeypatch, capsys)[1]["rank_ok"] == "0"
    write_whole(tmp_path, rank=1, codes=(4, 8))
    assert whole_figures(tmp_path, monkeypatch, capsys)[1]["rank_ok"] == "0"


def test_post_whole_truncated_run_fails(tmp_path, monkeypatch, capsys):
    write_whole(tmp_path, rank=1)
    lines = (tmp_path / "whole.txt").read_text().splitlines()
    (tmp_path / "whole.txt").write_text("\n".join(lines[:2500]) + "\n")
    assert whole_figures(tmp_path, monkeypatch, capsys)[0] == 1


def test_post_whole_counts_replica_cycles(tmp_path, monkeypatch, capsys):
    write_whole(tmp_path, rank=1)
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert [int(found[f"cycles_counted_{label}"]) for label in ("first", "second")] == [80, 160]
    assert [int(found[f"cycles_controller_{label}"]) for label in ("first", "second")] == [80, 160]
    # within P = 2 of the waveform passes, beyond it fails
    write_whole(tmp_path, rank=1, cycles=(82, 158))
    assert whole_figures(tmp_path, monkeypatch, capsys)[0] == 0
    write_whole(tmp_path, rank=1, cycles=(83, 160))
    assert whole_figures(tmp_path, monkeypatch, capsys)[0] == 1
    # a controller that takes the prescaler for half what the circuit divides by
    write_whole(tmp_path, rank=1, cycles=(40, 80))
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert found["cycles_controller_second"] == "80" and found["cycles_counted_second"] == "160"


def test_group_pattern_sums_to_the_count():
    sizes = [1, 1, 2, 4, 8, 16]
    patterns = {tuple(group_pattern(units)) for units in range(33)}
    assert len(patterns) == 33
    assert all(sum(size * bit for size, bit in zip(sizes, group_pattern(units))) == units for units in range(33))


def group_levels(columns):
    return ([columns[f"v(xwurmep.en{group})"] for group in range(6)],
            [columns[f"v(xwurmep.xphase.hold{group})"] for group in range(6)])


def test_group_code_errors_known_cycles():
    time = np.arange(0, 20e-6, 5e-9)
    clock, columns = clk16_and_groups(time)
    codes, holds = group_levels(columns)
    assert measure.group_code_errors(time, clock, codes, holds, 1.2) == 0
    # group 4's held copy wrong in cycles 5, 40, 41 and 200
    clock, columns = clk16_and_groups(time, stray_group=4, stray_cycles=[5, 40, 41, 200])
    assert measure.group_code_errors(time, clock, *group_levels(columns), 1.2) == 4
    # group 0 on without the others in cycles 3 and 9, unless the count was 32 there anyway
    clock, columns = clk16_and_groups(time, illegal_cycles=[3, 9])
    assert measure.group_code_errors(time, clock, *group_levels(columns), 1.2) == 2
    # read at the falling edges, mid-cycle falls on the rising edges, where the code moves
    assert measure.group_code_errors(time, 1.2 - clock, codes, holds, 1.2) > 100
    # a bit at half the supply is no level at all
    codes = list(codes)
    codes[5] = np.full_like(time, 0.6)
    assert measure.group_code_errors(time, clock, codes, holds, 1.2) == len(measure.mid_cycles(time, clock, 0.6))


def test_group_code_errors_order_of_groups():
    time = np.arange(0, 20e-6, 5e-9)
    clock, columns = clk16_and_groups(time)
    codes, holds = group_levels(columns)
    # the bits taken with group 5 first: group 0's place then holds the 16-unit bit
    cycles = np.floor(measure.mid_cycles(time, clock, 0.6) * 16e6).astype(int)
    patterns = np.array([group_pattern((7 * cycle) % 33) for cycle in cycles])
    wrong = np.count_nonzero(patterns[:, 5].astype(bool) & ~np.all(patterns.astype(bool), axis=1))
    assert measure.group_code_errors(time, clock, codes[::-1], holds[::-1], 1.2) == wrong


def test_group_code_errors_needs_input():
    time = np.arange(0, 1e-6, 5e-9)
    clock, columns = clk16_and_groups(time)
    codes, holds = group_levels(columns)
    with pytest.raises(MeasureError):
        measure.group_code_errors(time[:10], clock[:10], [value[:10] for value in codes], [value[:10] for value in holds], 1.2)
    with pytest.raises(MeasureError):
        measure.group_code_errors(time, clock, [codes[0][:-1]] + codes[1:], holds, 1.2)
    with pytest.raises(MeasureError):
        measure.group_code_errors(time, clock, codes[:5], holds, 1.2)


def test_post_whole_enables(tmp_path, monkeypatch, capsys):
    write_whole(tmp_path, rank=1)
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 0 and found["enable_errors"] == "0"
    write_whole(tmp_path, rank=1, stray_group=2, stray_cycles=[10, 11, 12])
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 1 and found["enable_errors"] == "3"
    # a held level missing from the waveform file
    text = (tmp_path / "whole.txt").read_text().replace("v(xwurmep.xphase.hold5)", "v(xwurmep.xphase.hold9)", 1)
    (tmp_path / "whole.txt").write_text(text)
    assert whole_figures(tmp_path, monkeypatch, capsys)[0] == 1


@pytest.mark.parametrize("marked", [(1, 0), (0, 1)])
def test_post_whole_fails_on_a_marked_window(tmp_path, monkeypatch, capsys, marked):
    write_whole(tmp_path, rank=1, marked=marked)
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert found["rank_ok"] == "1"


def test_post_whole_prints_expected_and_reported_rank(tmp_path, monkeypatch, capsys):
    # the second window is cheaper per cycle (2.4 against 3.6 pJ), so 1 is expected
    write_whole(tmp_path, rank=0)
    code, found = whole_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["rank_expected"] == "1" and found["rank"] == "0" and found["rank_ok"] == "0"


def counts_from(start, counts=16):
    return [start + cycle for cycle in range(counts + 1)]


def write_counter(folder, changed=None):
    """16 counters on 0.45 V taking a new count each 1 us from 0.5 us, with edges of 40 ns.

    Instance k steps through the counts of changed[k] where given, else k, k + 1, ... on to
    16 counts, and holds its last word to the end of the run. Both bits of a two-bit change
    ramp together, so they cross the thresholds on the same sample.
    """
    changed = changed or {}
    time = np.arange(1750) * 10e-9
    columns = {"time": time}
    for index in range(16):
        words = [gray(count % 16) for count in changed.get(index, counts_from(index))]
        knots = [0.0]
        for step in range(1, len(words)):
            knots += [(step - 0.5) * 1e-6, (step - 0.5) * 1e-6 + 40e-9]
        for bit in range(4):
            levels = [(words[0] >> bit) & 1]
            for step in range(1, len(words)):
                levels += [(words[step - 1] >> bit) & 1, (words[step] >> bit) & 1]
            columns[f"v(g{bit}_{index})"] = 0.45 * np.interp(time, knots, levels)
    rows = [" ".join(columns)] + [" ".join(f"{columns[name][k]:.6e}" for name in columns) for k in range(len(time))]
    (folder / "counter.txt").write_text("\n".join(rows) + "\n")


def test_post_counter_legal_counts(tmp_path):
    from wurmep import post

    write_counter(tmp_path)
    assert post.counter(tmp_path, {"supply_level": 0.45}) == {"illegal_steps": 0, "fewest_counts": 16}


def test_post_counter_two_illegal_steps(tmp_path):
    from wurmep import post

    # instance 3 skips count 8, a two-bit change; instance 12 steps back from count 22 to 21
    skipped = [count + (count >= 8) for count in counts_from(3)]
    back = [count - 2 * (count >= 23) for count in counts_from(12)]
    write_counter(tmp_path, {3: skipped, 12: back})
    assert post.counter(tmp_path, {"supply_level": 0.45}) == {"illegal_steps": 2, "fewest_counts": 16}


def test_post_counter_short_count_fails(tmp_path):
    from wurmep import post

    write_counter(tmp_path, {7: counts_from(7, counts=15)})
    with pytest.raises(MeasureError, match="only 15 times"):
        post.counter(tmp_path, {"supply_level": 0.45})


@pytest.mark.parametrize("index", [0, 9])
def test_post_counter_wrong_start_fails(tmp_path, index):
    from wurmep import post

    # sixteen legal counts from the next instance's word
    write_counter(tmp_path, {index: counts_from(index + 1)})
    with pytest.raises(MeasureError, match=f"instance {index} "):
        post.counter(tmp_path, {"supply_level": 0.45})


def cut_mid_line(lines):
    return lines[:800] + [lines[800][:100]]


def drop_instance(lines):
    return [" ".join(line.split()[:-4]) for line in lines]


def drop_fields(lines):
    return lines[:1] + [" ".join(line.split()[:-4]) for line in lines[1:]]


def cut_half_way(lines):
    return lines[:900]


@pytest.mark.parametrize(
    "damage, reason",
    [
        (None, "no such file"),
        (cut_mid_line, "8 fields, expected 65"),
        (drop_instance, "no column v\\(g0_15\\)"),
        (drop_fields, "61 fields, expected 65"),
        # whole lines to 9 us, so the counts run short
        (cut_half_way, "only 9 times"),
    ],
)
def test_post_counter_bad_files_fail(tmp_path, damage, reason):
    from wurmep import post

    if damage is not None:
        write_counter(tmp_path)
        lines = (tmp_path / "counter.txt").read_text().splitlines()
        (tmp_path / "counter.txt").write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(MeasureError, match=reason):
        post.counter(tmp_path, {"supply_level": 0.45})


# group enable retiming

def square(time, edges, low=0.0, high=1.2):
    """A waveform that rises and falls at the given (rise, fall) pairs, 0.1 ns edges."""
    points_time, points_value = [0.0], [low]
    for rise, fall in edges:
        points_time += [rise, rise + 0.1e-9, fall, fall + 0.1e-9]
        points_value += [low, high, high, low]
    return np.interp(time, points_time, points_value)


def test_pulses_known_widths():
    time = np.linspace(0, 200e-9, 20001)
    value = square(time, [(10e-9, 40e-9), (100e-9, 105e-9)])
    found = measure.pulses(time, value, 0.6)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(30e-9, abs=0.02e-9)
    assert found[1][1] - found[1][0] == pytest.approx(5e-9, abs=0.02e-9)


def test_pulses_drop_a_pulse_cut_by_the_end():
    time = np.linspace(0, 100e-9, 10001)
    value = square(time, [(10e-9, 20e-9), (90e-9, 150e-9)])
    assert len(measure.pulses(time, value, 0.6)) == 1


@pytest.mark.parametrize("short_first", [True, False])
def test_pulse_shortfalls_find_the_sliver_in_either_place(short_first):
    reference = [(0e-9, 30e-9), (62.5e-9, 92.5e-9)]
    sliver = (20e-9, 30e-9) if short_first else (82.5e-9, 92.5e-9)
    whole = (62.5e-9, 92.5e-9) if short_first else (0e-9, 30e-9)
    test = [sliver, whole] if short_first else [whole, sliver]
    shortfalls = measure.pulse_shortfalls(test, reference)
    assert max(shortfalls) == pytest.approx(20e-9)
    assert min(shortfalls) == pytest.approx(0.0)


def test_pulse_shortfalls_reject_a_pulse_without_reference():
    with pytest.raises(MeasureError, match="overlaps 0"):
        measure.pulse_shortfalls([(40e-9, 50e-9)], [(0e-9, 30e-9)])


def test_capture_window_stops_at_the_first_late_edge():
    clock = np.arange(0, 10) * 62.5e-9
    # edges 1, 2 and 3 ns after the clock; the phase starts 2.5 ns after each clock edge,
    # so the 3 ns edge waits a cycle, and a later 1.5 ns edge that was taken does not count
    enables = np.array([62.5e-9 + 1e-9, 187.5e-9 + 2e-9, 312.5e-9 + 3e-9, 437.5e-9 + 1.5e-9])
    phases = clock[1:] + 2.5e-9
    assert measure.capture_window(clock, enables, phases) == pytest.approx(2e-9)
    assert measure.capture_window(clock, enables[::-1], phases) == pytest.approx(2e-9)


def test_capture_window_needs_an_edge():
    with pytest.raises(MeasureError):
        measure.capture_window(np.array([0.0, 62.5e-9]), np.array([]), np.array([]))


# load step and release

def write_load_step(folder, dip_end=3.0e-6, overshoot_end=6.5e-6, stop=8.0e-6):
    """0.45 V, a dip to 0.40 V at the step (2 us) that is back within 15 mV at dip_end, and an
    overshoot to 0.50 V at the release (5 us) that is back within 15 mV at overshoot_end."""
    time = np.arange(0, stop, 5e-9)
    vdd = np.full_like(time, 0.45)
    vdd += np.interp(time, [2e-6, 2.1e-6, dip_end - 10e-9, dip_end], [0, -0.05, -0.016, 0])
    vdd += np.interp(time, [5e-6, 5.1e-6, overshoot_end - 10e-9, overshoot_end], [0, 0.05, 0.016, 0])
    rows = ["time v(vdd)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, vdd)]
    (folder / "load_step.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("step_time = 2e-06\nrelease_time = 5e-06\nsetpoint = 4.5e-01\n")


def load_step_figures(folder, monkeypatch, capsys):
    return post_figures(folder, "load_step", monkeypatch, capsys)


def test_post_load_step_recovery_and_release(tmp_path, monkeypatch, capsys):
    write_load_step(tmp_path)
    code, found, _ = load_step_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(found["recovery_us"]) == pytest.approx(1.0, abs=0.01)
    assert float(found["release_back_us"]) == pytest.approx(1.5, abs=0.01)


def test_post_load_step_release_not_back_is_said(tmp_path, monkeypatch, capsys):
    write_load_step(tmp_path, overshoot_end=9e-6)
    code, found, output = load_step_figures(tmp_path, monkeypatch, capsys)
    assert code == 0 and "release_back_us" not in found
    assert "still outside 15 mV" in output


def test_post_load_step_not_recovered_before_release_fails(tmp_path, monkeypatch, capsys):
    write_load_step(tmp_path, dip_end=5.5e-6)
    assert load_step_figures(tmp_path, monkeypatch, capsys)[0] == 1


def test_post_load_step_truncated_before_release_fails(tmp_path, monkeypatch, capsys):
    write_load_step(tmp_path, stop=4.0e-6)
    assert load_step_figures(tmp_path, monkeypatch, capsys)[0] == 1


# start-up

def write_startup(folder, ring_period=0.65e-6, ring_stops=None, stop=8e-6):
    """vdd ramps from 0 to 0.45 V by 2 us; the ring runs from 2.5 us with the period given."""
    time = np.arange(0, stop, 5e-9)
    vdd = np.interp(time, [0, 2e-6], [0, 0.45])
    phase = np.clip(time - 2.5e-6, 0, None) / ring_period
    clock = np.where((time > 2.5e-6) & ((phase % 1) < 0.5), 0.45, 0.0)
    if ring_stops is not None:
        clock = np.where(time > ring_stops, 0.0, clock)
    rows = ["time v(vdd) v(tile_clk)"] + [f"{t:.9e} {v:.9e} {c:.9e}" for t, v, c in zip(time, vdd, clock)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("setpoint = 4.5e-01\nreset_release = 1e-07\n")


def startup_figures(folder, monkeypatch, capsys):
    return post_figures(folder, "startup", monkeypatch, capsys)[:2]


def test_post_startup_slow_ring(tmp_path, monkeypatch, capsys):
    # vdd enters 15 mV of 0.45 V at 2 us * 435 / 450, 1.8333 us after the release
    write_startup(tmp_path)
    code, found = startup_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(found["settle_us"]) == pytest.approx(2e-6 * 435 / 450 * 1e6 - 0.1, abs=0.01)


def test_post_startup_stopped_ring_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, ring_stops=5.5e-6)
    assert startup_figures(tmp_path, monkeypatch, capsys)[0] == 1


def test_post_startup_truncated_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(lines[:100]) + "\n1.0e-06 0.2\n")
    assert startup_figures(tmp_path, monkeypatch, capsys)[0] == 1
