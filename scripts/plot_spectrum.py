#!/usr/bin/env python3
# Spectrum of the model's ENOB sine

import argparse
import sys

import numpy as np

import enob


def spectrum_db(codes):
    """One-sided power spectrum in dB relative to the largest bin, DC left out."""
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:(len(values) + 1) // 2] *= 2
    power[0] = 0.0
    return 10.0 * np.log10(np.maximum(power, 1e-30) / power.max())


def main():
    parser = argparse.ArgumentParser(description="Plot the spectrum of a coherent sine record")
    parser.add_argument("codes", help="output codes, one a line; warm-up samples may lead")
    parser.add_argument("--samples", type=int, default=1024)
    parser.add_argument("--cycles", type=int, default=41)
    parser.add_argument("--rate", type=float, default=250.0, help="sample rate in MS/s")
    parser.add_argument("--png", required=True)
    args = parser.parse_args()

    # Keep the last record, after the warm-up samples
    try:
        with open(args.codes, encoding="ascii") as handle:
            count = sum(1 for line in handle if line.strip())
        if count < args.samples:
            raise enob.MeasurementError(f"{args.codes}: {count} codes, expected at least {args.samples}")
        lines = open(args.codes, encoding="ascii").read().split()[-args.samples:]
        record = [int(text) for text in lines]
        bits = enob.enob_bits(enob.sinad_db(record, args.cycles))
    except (OSError, ValueError, enob.MeasurementError) as error:
        print(f"plot_spectrum: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_spectrum: ENOB {bits:.3f} bits from {args.samples} samples", file=sys.stderr)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    level = spectrum_db(record)
    frequency = np.arange(len(level)) * args.rate / args.samples
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency, level, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB of the input bin)")
    axes.set_title(f"model, 250 MS/s, code 000: ENOB {bits:.2f} bits", fontsize=9)
    axes.set_ylim(-80, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
