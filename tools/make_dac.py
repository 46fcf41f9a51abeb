"""Writes spice/dac.sp: the rppd string of 128 units and its 5-level tap tree."""

from pathlib import Path

UNITS = 128
FIRST_TAP = 80
BITS = 5


def lines():
    yield "* 5-bit reference DAC, rppd string and binary tap tree (written by tools/make_dac.py)"
    yield ".subckt dac vref c0 c1 c2 c3 c4 vset vin vss"
    yield ""
    yield "* resistor string: one 5 kohm unit between neighbouring taps, and the 80 units below"
    yield "* the first tap and the 17 above the last one in segments of 16 and 17 units"
    yield "* w = 1 um, l = 19.2 um gives 5.0 kohm at res_typ (257 ohm/um plus 70 ohm of heads)."
    yield "* A segment is one long device, so its heads count once, which is 0.1 % of its value."
    for segment in range(FIRST_TAP // 16):
        low = "vss" if segment == 0 else f"n{16 * segment}"
        yield f"xrb{segment} n{16 * (segment + 1)} {low} vss rppd w=1e-6 l={16 * 19.2 + 15 * 0.27:.2f}e-6 b=0"
    last = FIRST_TAP + (1 << BITS) - 1
    for unit in range(FIRST_TAP, last):
        yield f"xr{unit} n{unit + 1} n{unit} vss rppd w=1e-6 l=19.2e-6 b=0"
    yield f"xrt vref n{last} vss rppd w=1e-6 l={(UNITS - last) * 19.2 + (UNITS - last - 1) * 0.27:.2f}e-6 b=0"
    yield ""
    yield "* code complements"
    for bit in range(BITS):
        yield f"xinv{bit} cb{bit} c{bit} vin vss sg13g2_inv_1"
    yield ""
    yield "* tap tree, one level a bit, LSB at the taps"
    yield "* NMOS only, because a PMOS has no drive at 0.40 to 0.555 V at ss and 0 C. L = 0.5 um sits at"
    yield "* the kit's threshold minimum, 5 to 15 kohm each at ss and 0 C, so the five in series settle"
    yield "* 2 pF within 1 mV in about 1.5 us."
    nodes = [f"n{FIRST_TAP + tap}" for tap in range(1 << BITS)]
    for bit in range(BITS):
        merged = []
        for pair in range(len(nodes) // 2):
            out = "vset" if len(nodes) == 2 else f"t{bit}_{pair}"
            for side, gate in ((0, f"cb{bit}"), (1, f"c{bit}")):
                device = f"xs{bit}_{pair}_{side}"
                yield (f"{device} {nodes[2 * pair + side]} {gate} {out} vss sg13_lv_nmos "
                       "w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u")
            merged.append(out)
        nodes = merged
    yield ""
    yield "* hold capacitor, 2 pF"
    yield "xchold vset vss cap_cmim w=36.5e-6 l=36.5e-6"
    yield ""
    yield "* estimated wire load on vset"
    yield "xcwset vset vss cparasitic c=30f"
    yield ".ends dac"


def main():
    target = Path(__file__).resolve().parent.parent / "spice" / "dac.sp"
    target.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
