#!/usr/bin/env python3
"""Summarise the S2/S3 device sweep (wrdata output of device_sweep.sp) and pick the length."""
import argparse
import sys

import numpy as np

GATE_LIMIT_FF = 40.0
COLUMNS = ("length_um", "width_um", "fingers", "ron_ohm", "qg_fc", "cgg_ff", "qswing_fc")


def load(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    # wrdata repeats the plot's scale in the first column
    if len(header) == len(COLUMNS) + 1:
        header, rows = header[1:], rows[:, 1:]
    if tuple(header) != COLUMNS or rows.shape[0] == 0:
        raise ValueError(f"{path}: unexpected columns {header}")
    return {name: rows[:, k] for k, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="device_sweep.dat")
    args = parser.parse_args()
    try:
        table = load(args.data)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    print(f"{'L (um)':>8} {'W (um)':>8} {'ng':>3} {'Ron (Ohm)':>10} {'Qg (fC)':>8} {'Cgg (fF)':>9} {'Q 0..Vin (fC)':>14}")
    for k in range(len(table["length_um"])):
        print(f"{table['length_um'][k]:8.2f} {table['width_um'][k]:8.2f} {int(table['fingers'][k]):3d} "
              f"{table['ron_ohm'][k]:10.0f} {table['qg_fc'][k]:8.2f} {table['cgg_ff'][k]:9.2f} "
              f"{table['qswing_fc'][k]:14.2f}")

    best = int(np.argmin(table["qg_fc"]))
    cgg = table["cgg_ff"][best]
    print(f"best_length_um = {table['length_um'][best]:.2f}")
    print(f"best_cgg_ff = {cgg:.2f}")
    print(f"bootstrap_needed = {int(cgg > GATE_LIMIT_FF)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
