"""Writes benches/driver_timing.sp: group enable edges swept over the clk16 cycle."""

from pathlib import Path

PERIOD = 62.5e-9
EDGE = 0.2e-9
COARSE = 32
FINE_STEP = 0.1e-9
FINE_END = 4.0e-9
FIRST_PAIR = 2


def offsets():
    """Enable edge times after the rise of clk16_in: the whole cycle, and the dead time finely."""
    coarse = [index * PERIOD / COARSE for index in range(COARSE)]
    fine = [index * FINE_STEP for index in range(1, round(FINE_END / FINE_STEP))]
    return sorted(set(round(value, 13) for value in coarse + fine))


def enable_points():
    """Group 0 rises at an offset into one cycle and falls at the same offset one cycle later."""
    points = [(0.0, 0)]
    for pair, offset in enumerate(offsets()):
        rise = (FIRST_PAIR + 2 * pair) * PERIOD + offset
        fall = rise + PERIOD
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return points


def lines():
    points = enable_points()
    pairs = len(offsets())
    stop = (FIRST_PAIR + 2 * pairs + 1) * PERIOD
    yield "wurmep group enable retiming: enable edges swept over the clk16 cycle (written by tools/make_driver_bench.py)"
    yield ""
    yield "* Group 0 is enabled and disabled once for each edge time, group 1 is always on and gives"
    yield "* the full ph1 and ph2 widths of the same cycle. The edges have the 0.2 ns slope of the"
    yield "* controller's output bridge, and {vdd} is Vin."
    yield ".options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu"
    yield f".param period={PERIOD:.4g}"
    yield f".param tstop={stop:.6g}"
    yield ""
    yield "* supplies"
    yield "vsupply vin 0 {vdd}"
    yield "vtile vdd 0 0.45"
    yield ""
    yield "* clock through the top's input buffer"
    yield "vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)"
    yield "rclock clk_src clk16_in 100"
    yield "xclkbuf clk16 clk16_in vin 0 sg13g2_buf_2"
    yield ""
    yield "* enables"
    yield "ven0 en0 0 pwl("
    for time, level in points:
        yield f"+ {time:.6g} {'{vdd}' if level else '0'}"
    yield "+ )"
    yield "ven1 en1 0 {vdd}"
    for group in range(2, 6):
        yield f"ven{group} en{group} 0 0"
    yield ""
    yield "* phases, two groups driven, each into its one unit"
    yield "xphase clk16 en0 en1 en2 en3 en4 en5 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2"
    yield "+ ph1_3 ph2_3 ph1_4 ph2_4 ph1_5 ph2_5 clk_cmp vin 0 phase_gen"
    yield "xccmp clk_cmp 0 cparasitic c=20f"
    yield "xdrv0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd 0 sc_driver"
    yield "xdrv1 ph1_1 ph2_1 g1_1 g2_1 g3_1 g4_1 vin vdd 0 sc_driver"
    yield "* the other groups' units rest with every switch off"
    yield "xarray vin vdd 0 g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1"
    yield "+ vin 0 0 0 vin 0 0 0 vin 0 0 0 vin 0 0 0 sc_array"
    yield ""
    yield ".save v(clk16_in) v(en0) v(g2_0) v(g3_0) v(g2_1) v(g3_1)"
    yield ".tran 0.25n {tstop} 0 0.25n"
    yield ""
    yield ".meas tran cycle param='period'"
    yield ""
    yield ".control"
    yield "set wr_singlescale"
    yield "set wr_vecnames"
    yield "run"
    yield "rusage all"
    yield "wrdata driver_timing.txt v(clk16_in) v(en0) v(g2_0) v(g3_0) v(g2_1) v(g3_1)"
    yield "quit"
    yield ".endc"
    yield ".end"


def main():
    path = Path(__file__).resolve().parent.parent / "benches" / "driver_timing.sp"
    path.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
