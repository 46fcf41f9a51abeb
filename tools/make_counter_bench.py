"""Writes benches/counter.sp: the replica counter started from every Gray state."""

from pathlib import Path

STATES = 16
PRESCALE = 2
COUNTS = 16
STAGES = 5
SUPPLY = 0.45

# replica period at 0.45 V by corner, from the replica frequency table
RING_PERIOD = {"slow_cold": "633n", "typ": "62.1n", "fast_hot": "11.7n"}

# P rises a count and one more where the prescaler starts high. The last count lands about 0.8
# of a period after its rise, more than a period before the end of the run.
CYCLES = COUNTS * PRESCALE + 1


def level(bit):
    return "{vcount}" if bit else "0"


def lines():
    yield "wurmep replica counter started from every Gray state (written by tools/make_counter_bench.py)"
    yield ""
    yield "* One instance for each Gray word, with the prescaler started in state index mod 2, so 16 of"
    yield "* the 32 states are start states and every instance passes through all 32. The counter runs"
    yield "* on 0.45 V at every corner, and {vdd} only names the corner."
    yield "* abstol as in the level_shift bench"
    yield ".options method=gear reltol=1e-3 abstol=1e-11 rshunt=1e12"
    yield ""
    yield "* clock 1.1 times faster than the replica at 0.45 V, as in the tile pipeline's timing check"
    slow, typ, fast = RING_PERIOD["slow_cold"], RING_PERIOD["typ"], RING_PERIOD["fast_hot"]
    yield f".param vcount={SUPPLY}"
    yield f".param ring_period={{vdd < 1.14 ? {slow} : (vdd < 1.26 ? {typ} : {fast})}}"
    yield ".param period={ring_period / 1.1}"
    yield f".param tstop={{(0.5 + {CYCLES}) * period}}"
    yield "* flop outputs switch in about a 30th of a period, and larger steps cost as many iterations"
    yield ".param tmax={period / 40}"
    yield ""
    yield "* supplies"
    yield "* The clock buffer has its own source, so vsupply carries the counters' current alone."
    yield "vsupply vcount 0 {vcount}"
    yield "vbuffer vbuffer_node 0 {vcount}"
    yield ""
    yield "* clock, one buffer for every instance"
    yield "vclock clock_in 0 pulse(0 {vcount} {period/2} {period/20} {period/20} {period*0.45} {period})"
    yield "xclock clk clock_in vbuffer_node 0 sg13g2_buf_16"
    yield ""
    yield "* counters"
    for index in range(STATES):
        yield f"xcount{index} clk g0_{index} g1_{index} g2_{index} g3_{index} vcount 0 replica_counter"
    yield ""
    yield "* start states, on both storage nodes of each stage"
    yield "* Instance index starts at count 2 index + index mod 2 with clk low. Slave k holds bit k of the"
    yield "* count, master 0 holds its complement, and master k > 0 the XOR of bits k and k - 1."
    for index in range(STATES):
        count = PRESCALE * index + index % PRESCALE
        bits = [(count >> stage) & 1 for stage in range(STAGES)]
        masters = [1 - bits[0]] + [bits[stage] ^ bits[stage - 1] for stage in range(1, STAGES)]
        values = [f"v(xcount{index}.master{stage})={level(masters[stage])}" for stage in range(STAGES)]
        values += [f"v(xcount{index}.slave{stage})={level(bits[stage])}" for stage in range(STAGES)]
        yield ".ic " + " ".join(values)
    yield ""
    yield ".tran {tmax} {tstop} 0 {tmax}"
    names = " ".join(f"v(g{bit}_{index})" for index in range(STATES) for bit in range(4))
    yield f".save {names} i(vsupply)"
    yield ".meas tran supply_level param='vcount'"
    yield ".meas tran clock_mhz param='1/period/1e6'"
    yield "* current of one counter, over the second half of the run"
    yield ".meas tran supply_charge integ i(vsupply) from={tstop/2} to={tstop}"
    yield f".meas tran counter_current_na param='-supply_charge/(tstop/2)/{STATES}*1e9'"
    yield ""
    yield ".control"
    yield "set wr_singlescale"
    yield "set wr_vecnames"
    yield "run"
    yield "rusage all"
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
