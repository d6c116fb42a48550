#!/usr/bin/env python3
# Trip point linearity

import argparse
import math
import os
import sys

import numpy as np

SLICES = 31


class MeasurementError(Exception):
    pass


def progress(message):
    print(f"trip_linearity: {message}", file=sys.stderr)


def parse_trips(path):
    """Return the trip voltages of slices 1..31 as an array indexed k - 1."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    trips = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'k trip_volts', got {line.strip()!r}")
        try:
            slice_index = int(fields[0])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: slice number {fields[0]!r} is not an integer") from None
        try:
            volts = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: trip {fields[1]!r} is not a number") from None
        if not 1 <= slice_index <= SLICES:
            raise MeasurementError(f"{path}:{number}: slice {slice_index} is outside 1..{SLICES}")
        if not math.isfinite(volts):
            raise MeasurementError(f"{path}:{number}: trip of slice {slice_index} is not finite")
        if slice_index in trips:
            raise MeasurementError(f"{path}:{number}: slice {slice_index} appears twice")
        trips[slice_index] = volts

    missing = [k for k in range(1, SLICES + 1) if k not in trips]
    if missing:
        listed = ", ".join(str(k) for k in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise MeasurementError(f"{path}: no trip for slice {listed}")
    return np.array([trips[k] for k in range(1, SLICES + 1)])


def linearity(trips):
    """Return (lsb, dnl, inl) by the endpoint definition."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (SLICES,) or not np.all(np.isfinite(trips)):
        raise MeasurementError(f"need {SLICES} finite trip points")

    # Reject endpoints that cannot define a step, because every figure divides by it
    lsb = (trips[-1] - trips[0]) / (SLICES - 1)
    if not lsb > 0:
        raise MeasurementError(
            f"trip 31 ({trips[-1]:.6g} V) is not above trip 1 ({trips[0]:.6g} V)")

    dnl = np.diff(trips) / lsb - 1
    ideal = trips[0] + np.arange(SLICES) * lsb
    inl = (trips - ideal) / lsb
    return lsb, dnl, inl


def peak(values):
    """Return the value of largest magnitude with its sign."""
    return float(values[int(np.argmax(np.abs(values)))])


def taps(vrefn=0.10, lsb_ideal=0.010):
    """Return the ideal tap voltages of slices 1..31."""
    return vrefn + lsb_ideal * np.arange(1, SLICES + 1)


def figures(trips, vrefn=0.10, lsb_ideal=0.010):
    lsb, dnl, inl = linearity(trips)
    return {
        "dnl_lsb": abs(peak(dnl)),
        "inl_lsb": abs(peak(inl)),
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_min_lsb": float(inl.min()),
        "inl_max_lsb": float(inl.max()),
        "lsb_mv": lsb * 1e3,
        "offset_mv": (float(trips[0]) - (vrefn + lsb_ideal)) * 1e3,
        "trip_shift_mv": float(np.mean(trips - taps(vrefn, lsb_ideal))) * 1e3,
    }


def main(argv=None):
    run_dir = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(description="Static linearity from slice trip points.")
    parser.add_argument("trips", nargs="?", help="trip file (default $SIGNOFF_DIR/trips.txt)")
    parser.add_argument("--vrefn", type=float, default=0.10, help="bottom reference in volts")
    parser.add_argument("--lsb-ideal", type=float, default=0.010, help="ideal LSB in volts")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.vrefn) and math.isfinite(args.lsb_ideal)):
            raise MeasurementError("--vrefn and --lsb-ideal must be finite")
        if args.trips is not None:
            path = args.trips
        elif run_dir:
            path = os.path.join(run_dir, "trips.txt")
        else:
            raise MeasurementError("no input: give the trip file or set SIGNOFF_DIR")

        progress(f"reading {path}")
        trips = parse_trips(path)
        results = figures(trips, args.vrefn, args.lsb_ideal)
        progress(f"{SLICES} trip points from {trips[0]:.6g} V to {trips[-1]:.6g} V")
    except MeasurementError as error:
        print(f"trip_linearity: error: {error}", file=sys.stderr)
        return 2

    for name, value in results.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
