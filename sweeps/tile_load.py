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


def point_deck(corner, setpoint, activity, check_period=0.0):
    vin, mos, res, cap, temperature = CORNERS[corner]
    text = DECK.read_text()
    text = text.replace("mos_tt", mos).replace("res_typ", res).replace("cap_typ", cap)
    text = text.replace("../", f"{ROOT}/")
    for name, value in (("temp", temperature),):
        text = re.sub(rf"(?m)^\.{name} .*$", f".{name} {value}", text)
    for name, value in (("vdd", vin), ("vtile", setpoint), ("activity", activity), ("check_period", check_period)):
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: all three")
    parser.add_argument("--folder", default=str(ROOT / "build" / "tile_load"))
    parser.add_argument("--timing", action="store_true", help="also clock the tile alone at 1.1 times the replica frequency")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    corners = args.corner or list(CORNERS)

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
