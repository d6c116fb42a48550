#!/usr/bin/env python3
# Ramp transfer plot

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = 32
VREFN = 0.10
LSB = 0.010


def read_codes(path):
    codes = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                code = int(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: code {text!r} is not an integer") from None
            if not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: code {code} is outside 0..{CODES - 1}")
            codes.append(code)
    if not codes:
        raise ValueError(f"{path}: no codes")
    return codes


def plot(codes, inputs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # Draw the ideal staircase under the measured codes
    edges = VREFN + np.arange(CODES + 1) * LSB
    axes.stairs(np.arange(CODES), edges, baseline=None, color="0.6", linewidth=1.2, label="Ideal transfer")
    axes.plot(inputs, codes, "o", markersize=3, color="tab:red", label="Measured code")

    axes.set_title("Ramp test transfer")
    axes.set_xlabel("Input voltage (V)")
    axes.set_ylabel("Output code")
    axes.set_ylim(-1, CODES)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    run_dir = os.environ.get("SIGNOFF_DIR") or "."
    parser = argparse.ArgumentParser(description="Plot the ramp codes against the input.")
    parser.add_argument("codes", nargs="?", help="code list (default $SIGNOFF_DIR/codes.txt)")
    # the ramp benches hold each sample at the middle of its 0.32/96 V step
    parser.add_argument("--start", type=float, default=0.10 + 0.5 * 0.32 / 96,
                        help="input of sample 0 in volts")
    parser.add_argument("--step", type=float, default=0.32 / 96, help="input step per sample in volts")
    parser.add_argument("--count", type=int, default=96, help="number of samples")
    parser.add_argument("--out", help="PNG file (default ramp.png in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    codes_path = args.codes or os.path.join(run_dir, "codes.txt")
    out = args.out or os.path.join(run_dir, "ramp.png")
    try:
        if args.count < 1 or not (math.isfinite(args.start) and math.isfinite(args.step)):
            raise ValueError("--count must be 1 or more and --start, --step finite")
        print(f"plot_ramp: reading {codes_path}")
        codes = read_codes(codes_path)
        if len(codes) != args.count:
            raise ValueError(f"{codes_path}: {len(codes)} codes, expected {args.count}")
        inputs = args.start + np.arange(args.count) * args.step
        plot(codes, inputs, out)
    except (OSError, ValueError) as error:
        print(f"plot_ramp: error: {error}", file=sys.stderr)
        return 2
    print(f"plot_ramp: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
