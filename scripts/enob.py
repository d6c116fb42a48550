#!/usr/bin/env python3
# ENOB and missing codes of code records

import argparse
import math
import sys

import numpy as np

BITS = 5
CODES = 1 << BITS


class MeasurementError(Exception):
    pass


def progress(message):
    print(f"enob: {message}", file=sys.stderr)


def read_codes(path, samples):
    """Return the output codes of a record, one integer a line, exactly `samples` of them."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        try:
            code = int(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a code: {text!r}") from None
        if not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        codes.append(code)

    if len(codes) != samples:
        raise MeasurementError(f"{path}: {len(codes)} codes, expected {samples}")
    return codes


def sinad_db(record, cycles):
    """SINAD of a coherent sine record whose input sits in DFT bin `cycles`."""
    values = np.asarray(record, dtype=float)
    count = len(values)
    if count < 8:
        raise MeasurementError(f"record of {count} samples is too short")
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"input bin {cycles} outside 1 to {count // 2 - 1}")
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples repeat the same phases")

    # Fold the spectrum to one side, the Nyquist bin counted once
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0

    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0:
        raise MeasurementError("no power in the input bin")
    if rest <= 0:
        raise MeasurementError("no noise or distortion at all, SINAD is unbounded")
    return 10.0 * math.log10(signal / rest)


def enob_bits(sinad):
    return (sinad - 1.76) / 6.02


def missing_codes(codes):
    return CODES - len(set(codes) & set(range(CODES)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENOB of a sine record or missing codes of a ramp.")
    parser.add_argument("kind", choices=["sine", "ramp"])
    parser.add_argument("codes", help="code record, one code a line")
    parser.add_argument("--samples", type=int, required=True, help="codes the record must hold")
    parser.add_argument("--cycles", type=int, help="input cycles in a sine record")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.codes, args.samples)
        progress(f"read {len(codes)} codes from {args.codes}")
        if args.kind == "sine":
            if args.cycles is None:
                raise MeasurementError("a sine record needs --cycles")
            sinad = sinad_db(codes, args.cycles)
            figures = {"sinad_db": sinad, "enob_bits": enob_bits(sinad)}
        else:
            figures = {"missing_codes": missing_codes(codes)}
    except MeasurementError as error:
        print(f"enob: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
