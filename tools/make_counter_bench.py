"""Writes benches/counter.sp: the replica counter started from every Gray state."""

from pathlib import Path

STATES = 16
PRESCALE = 4
SUPPLY = 0.45
PERIOD_NS = 200
CYCLES = 2 * STATES * PRESCALE + 4


def level(bit):
    return SUPPLY if bit else 0


def lines():
    yield "wurmep replica counter started from every Gray state (written by tools/make_counter_bench.py)"
    yield ""
    yield "* One instance for each Gray word, and the prescaler started in state index mod 4, so every"
    yield "* state of both registers is a start state. The two registers only meet at the prescaler's"
    yield "* output clock, so their joint start states need not all be run. The counter runs on 0.45 V"
    yield "* at every corner, so {vdd} is not used."
    yield ".options method=gear reltol=1e-3 rshunt=1e12"
    yield f".param vcount={SUPPLY} period={PERIOD_NS}n"
    yield ""
    yield "* supply"
    yield "vsupply supply 0 {vcount}"
    yield "rsupply supply vcount 1"
    yield "cdecap vcount 0 100p"
    yield ""
    yield "* clock, one buffer for every instance"
    yield "vclock clock_source 0 pulse(0 {vcount} 50n 2n 2n {period/2-2n} {period})"
    yield "rclock clock_source clock_in 1k"
    yield "xclock clk clock_in vcount 0 sg13g2_buf_16"
    yield ""
    yield "* counters"
    for index in range(STATES):
        yield f"xcount{index} clk g0_{index} g1_{index} g2_{index} g3_{index} vcount 0 replica_counter"
    yield ""
    yield "* start states, on each flop's output and its slave latch"
    for index in range(STATES):
        word = index ^ (index >> 1)
        prescale = index % PRESCALE
        for bit in range(4):
            value = level((word >> bit) & 1)
            yield f".ic v(g{bit}_{index})={value} v(xcount{index}.xgray{bit}.net5)={value}"
        for stage in range(2):
            value = level((prescale >> stage) & 1)
            yield (f".ic v(xcount{index}.stage{stage})={value} "
                   f"v(xcount{index}.xprescale{stage}.net5)={value}")
    yield ""
    yield f".tran 1n {CYCLES * PERIOD_NS + 50}n"
    names = " ".join(f"v(g{bit}_{index})" for index in range(STATES) for bit in range(4))
    yield f".save {names}"
    yield ".meas tran supply_level param='vcount'"
    yield ""
    yield ".control"
    yield "set wr_singlescale"
    yield "set wr_vecnames"
    yield "run"
    yield f"wrdata counter.txt {names}"
    yield "* leave here, or batch mode runs the netlist's .tran a second time"
    yield "quit"
    yield ".endc"
    yield ".end"


def main():
    target = Path(__file__).resolve().parent.parent / "benches" / "counter.sp"
    target.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
