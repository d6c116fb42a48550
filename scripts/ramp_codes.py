#!/usr/bin/env python3
# Ramp output codes

import argparse
import math
import os
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError

COLUMNS = 12
BITS = 5
CODES = 1 << BITS
UNDECIDED_FRACTION = 0.10


def progress(message):
    print(f"ramp_codes: {message}", file=sys.stderr)


def parse_ramp(path):
    """Return time, clk and the D bits (LSB first) from a wrdata file."""
    time, vectors = wrdata.read(path, COLUMNS // 2, strictly_rising=False)
    return time, vectors[0], vectors[1:]


def falling_edges(time, clk, vdd):
    """Return the times where clk falls through vdd/2, interpolated."""
    threshold = vdd / 2
    high = clk[:-1] >= threshold
    low_next = clk[1:] < threshold
    index = np.nonzero(high & low_next)[0]
    before = clk[index] - threshold
    after = clk[index + 1] - threshold
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def read_codes(time, bits, edges, vdd):
    """Read every D bit at each edge time and return the codes (D0 is the LSB)."""
    threshold = vdd / 2
    margin = UNDECIDED_FRACTION * vdd
    codes = []
    for edge in edges:
        code = 0
        for weight, trace in enumerate(bits):
            level = float(np.interp(edge, time, trace))
            if abs(level - threshold) < margin:
                raise MeasurementError(
                    f"D bit undecided: D{weight} = {level:.4f} V at t = {edge:.6g} s")
            if level > threshold:
                code |= 1 << weight
        codes.append(code)
    return codes


def select_samples(codes, skip, samples):
    """Drop the latency readings and keep exactly the requested samples."""
    kept = codes[skip:skip + samples]
    if len(kept) < samples:
        raise MeasurementError(
            f"too few readings: {len(codes)} falling edges, need {skip} + {samples}")
    return kept


def missing_codes(codes):
    return CODES - len(set(codes) & set(range(CODES)))


def reversals(codes):
    return sum(1 for first, second in zip(codes, codes[1:]) if second < first)


def resolve_vdd(option):
    if option is not None:
        text, source = option, "--vdd"
    elif os.environ.get("SIGNOFF_VDD"):
        text, source = os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"
    else:
        raise MeasurementError("supply unknown: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"{source} is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"{source} must be a positive voltage, got {text!r}")
    return vdd


def measure(path, vdd, skip, samples):
    time, clk, bits = parse_ramp(path)
    edges = falling_edges(time, clk, vdd)
    codes = read_codes(time, bits, edges, vdd)
    return select_samples(codes, skip, samples)


def main(argv=None):
    run_dir = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(description="Output codes of the ramp test.")
    parser.add_argument("ramp", nargs="?", help="wrdata file (default $SIGNOFF_DIR/ramp.txt)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--skip", type=int, default=2, help="latency readings to drop")
    parser.add_argument("--samples", type=int, default=96, help="readings to keep")
    parser.add_argument("--codes-out", help="code list (default codes.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.skip < 0 or args.samples < 1:
            raise MeasurementError("--skip must be 0 or more and --samples 1 or more")
        if args.ramp is not None:
            path = args.ramp
        elif run_dir:
            path = os.path.join(run_dir, "ramp.txt")
        else:
            raise MeasurementError("no input: give the ramp file or set SIGNOFF_DIR")
        codes_out = args.codes_out or os.path.join(run_dir or ".", "codes.txt")
        vdd = resolve_vdd(args.vdd)

        progress(f"reading {path} at vdd = {vdd} V")
        codes = measure(path, vdd, args.skip, args.samples)
        progress(f"kept {len(codes)} readings after skipping {args.skip}")

        # Write the code list before printing figures
        try:
            with open(codes_out, "w", encoding="ascii") as handle:
                handle.writelines(f"{code}\n" for code in codes)
        except OSError as error:
            raise MeasurementError(f"cannot write {codes_out}: {error.strerror}") from None
        progress(f"wrote {codes_out}")
    except MeasurementError as error:
        print(f"ramp_codes: error: {error}", file=sys.stderr)
        return 2

    print(f"missing_codes = {missing_codes(codes)}")
    print(f"reversals = {reversals(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
