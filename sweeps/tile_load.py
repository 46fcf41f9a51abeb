#!/usr/bin/env python3
"""Run sweeps/tile_load.sp at every corner, setpoint and activity and print the tile load table."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sweeps" / "tile_load.sp"
SETPOINTS = (0.42, 0.48)
ACTIVITIES = (0, 1)

# name: (Vin, transistor, resistor and capacitor sections, temperature)
CORNERS = {
    "typ": (1.20, "mos_tt", "res_typ", "cap_typ", 27),
    "slow_cold": (1.08, "mos_ss", "res_wcs", "cap_bcs", 0),
    "fast_hot": (1.32, "mos_ff", "res_bcs", "cap_wcs", 85),
}


def point_deck(corner, setpoint, activity, check_period=0.0, cap_clock=-1):
    vin, mos, res, cap, temperature = CORNERS[corner]
    text = DECK.read_text()
    text = text.replace("mos_tt", mos).replace("res_typ", res).replace("cap_typ", cap)
    text = text.replace("../", f"{ROOT}/")
    for name, value in (("temp", temperature),):
        text = re.sub(rf"(?m)^\.{name} .*$", f".{name} {value}", text)
    for name, value in (("vdd", vin), ("vtile", setpoint), ("activity", activity), ("check_period", check_period),
                        ("cap_clock", cap_clock)):
        text = re.sub(rf"(?m)^\.param {name} = .*$", f".param {name} = {value:g}", text)
    return text


def spice_init(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    lines = ["set num_threads=1"]
    lines += [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models {kit}/libs.ref/sg13g2_stdcell/spice )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    iterations = re.search(r"(?m)^Total iterations = (\d+)", done.stdout)
    values["iterations"] = iterations[1] if iterations else "?"
    return {key: (float(value) if re.fullmatch(r"[-+.\deE]+", value) else value) for key, value in values.items()}


def kit_areas(width, fingers):
    """Diffusion areas and perimeters (um2, um) as the kit's subcircuit computes them."""
    finger, end, inner = width / fingers, 0.34, 0.38
    if fingers % 2:
        area = finger * (end + (fingers - 1) / 2 * inner)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + end + (fingers - 1) / 2 * inner)
        return area, area, perimeter, perimeter
    return (finger * inner / 2 * fingers, finger * (2 * end + (fingers - 2) / 2 * inner),
            (finger + inner) * fingers, 2 * (finger * (2 + (fingers - 2) / 2) + 2 * end + (fingers - 2) / 2 * inner))


def idle_device(folder, corners):
    lengths = (0.13, 0.3, 0.7, 1, 2, 3)
    shapes = {"2 um fingers": (10, 5), "10 um fingers": (20, 2)}
    devices = [(shape, length) for shape in shapes for length in lengths]
    decks = {}
    for corner in corners:
        _, mos, _, _, temperature = CORNERS[corner]
        lines = [f"Off sg13_lv_nmos at {corner}", f".lib cornerMOSlv.lib {mos}", f".temp {temperature}", ".param drain = 0.42"]
        for index, (shape, length) in enumerate(devices):
            width, fingers = shapes[shape]
            drain_area, source_area, drain_perimeter, source_perimeter = kit_areas(width, fingers)
            lines.append(f"v{index} d{index} 0 dc {{drain}} ac 1")
            lines.append(f"x{index} d{index} 0 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers} ad={drain_area:.4g}p "
                         f"as={source_area:.4g}p pd={drain_perimeter:.4g}u ps={source_perimeter:.4g}u")
        lines += [".control"]
        for drain in SETPOINTS:
            lines += [f"alterparam drain = {drain}", "reset", "op"]
            for index in range(len(devices)):
                lines += [f"let value = -i(v{index})", f"echo leak{drain * 100:.0f}_{index} = $&value"]
        lines += ["alterparam drain = 0.42", "reset", "ac lin 1 10k 10k"]
        for index in range(len(devices)):
            lines += [f"let value = imag(-i(v{index})) / (2 * pi * 1e4)", f"echo cap_{index} = $&value"]
        lines += ["quit", ".endc", ".end"]
        decks[corner] = "\n".join(lines) + "\n"
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(lambda corner: run(folder, f"idle_{corner}", decks[corner]), corners)))

    print(f"{'corner':<10} {'shape':<14} {'L':>5} {'I 0.42':>8} {'I ratio':>8} {'C':>6} {'I / C':>8}")
    print(f"{'':<10} {'':<14} {'(um)':>5} {'(pA/um)':>8} {'':>8} {'(fF/um)':>6} {'(pA/fF)':>8}")
    for corner in corners:
        values = results[corner]
        for index, (shape, length) in enumerate(devices):
            width = shapes[shape][0]
            leak, rise, cap = values[f"leak42_{index}"], values[f"leak48_{index}"], values[f"cap_{index}"]
            print(f"{corner:<10} {shape:<14} {length:5.2f} {leak / width * 1e12:8.3g} {rise / leak:8.3f} "
                  f"{cap / width * 1e15:6.3f} {leak / cap * 1e-3:8.3g}")
    return 0


def capacitance(folder, corners):
    points = [(corner, setpoint, clock) for corner in corners for setpoint in SETPOINTS for clock in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(run, folder, f"cap_{point[0]}_{point[1]:.2f}_{point[2]}",
                                   point_deck(point[0], point[1], 0, cap_clock=point[2])) for point in points}
        results = {point: job.result() for point, job in jobs.items()}

    print(f"{'corner':<10} {'vdd':>5} {'C clk 0':>8} {'C clk 1':>8} {'I clk 0':>8} {'I clk 1':>8}")
    print(f"{'':<10} {'(V)':>5} {'(pF)':>8} {'(pF)':>8} {'(uA)':>8} {'(uA)':>8}")
    failed = False
    for corner in corners:
        for setpoint in SETPOINTS:
            low, high = (results[(corner, setpoint, clock)] for clock in (0, 1))
            if not all("capacitance_pf" in values for values in (low, high)):
                print(f"{corner:<10} {setpoint:5.2f} run failed, see {folder}")
                failed = True
                continue
            print(f"{corner:<10} {setpoint:5.2f} {low['capacitance_pf']:8.1f} {high['capacitance_pf']:8.1f} "
                  f"{low['static_ua']:8.2f} {high['static_ua']:8.2f}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: all three")
    parser.add_argument("--folder", default=str(ROOT / "build" / "tile_load"))
    parser.add_argument("--timing", action="store_true", help="also clock the tile alone at 1.1 times the replica frequency")
    parser.add_argument("--capacitance", action="store_true",
                        help="only take the tile's capacitance on vdd, clock held low and high")
    parser.add_argument("--idle-device", action="store_true",
                        help="only sweep one off sg13_lv_nmos for leakage and capacitance per um")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    corners = args.corner or list(CORNERS)
    if args.capacitance:
        return capacitance(folder, corners)
    if args.idle_device:
        return idle_device(folder, corners)

    points = [(corner, setpoint, activity) for corner in corners for activity in ACTIVITIES for setpoint in SETPOINTS]
    names = {point: f"{point[0]}_{point[1]:.2f}_{point[2]}" for point in points}
    # two ngspice runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(run, folder, names[point], point_deck(*point)) for point in points}
        results = {point: job.result() for point, job in jobs.items()}
        checks = {}
        if args.timing:
            for point in points:
                if point[2] == 1 and "frequency_mhz" in results[point]:
                    period = 1e-6 / results[point]["frequency_mhz"] / 1.1
                    checks[point] = pool.submit(run, folder, names[point] + "_check", point_deck(*point, period))
            checks = {point: job.result() for point, job in checks.items()}

    print(f"{'corner':<10} {'act':>3} {'I 0.42':>8} {'I 0.48':>8} {'f 0.42':>8} {'f 0.48':>8} "
          f"{'Q 0.42':>8} {'Q 0.48':>8} {'Q ratio':>8} {'P ratio':>8} {'cheaper':>8}")
    print(f"{'':<10} {'':>3} {'(uA)':>8} {'(uA)':>8} {'(MHz)':>8} {'(MHz)':>8} {'(pC)':>8} {'(pC)':>8}")
    failed = False
    for corner in corners:
        for activity in ACTIVITIES:
            low, high = (results[(corner, setpoint, activity)] for setpoint in SETPOINTS)
            if not all("cycle_charge_pc" in values for values in (low, high)):
                print(f"{corner:<10} {activity:>3} run failed, see {folder}")
                failed = True
                continue
            charge_ratio = high["cycle_charge_pc"] / low["cycle_charge_pc"]
            power_ratio = high["current_ua"] * SETPOINTS[1] / (low["current_ua"] * SETPOINTS[0])
            cheaper = SETPOINTS[1] if charge_ratio < 1 else SETPOINTS[0]
            print(f"{corner:<10} {activity:>3} {low['current_ua']:8.1f} {high['current_ua']:8.1f} "
                  f"{low['frequency_mhz']:8.3f} {high['frequency_mhz']:8.3f} {low['cycle_charge_pc']:8.3f} "
                  f"{high['cycle_charge_pc']:8.3f} {charge_ratio:8.3f} {power_ratio:8.3f} {cheaper:8.2f}")
    print("iterations: " + ", ".join(f"{names[point]} {results[point]['iterations']}" for point in points))
    for point, values in checks.items():
        print(f"timing at 1.1 x f_replica, {names[point]}: missed toggles {values.get('missed_toggles', 'run failed')}")
        failed |= values.get("missed_toggles") != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
