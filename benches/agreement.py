#!/usr/bin/env python3
# Model against transistors on a sine

import importlib.util
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import enob  # noqa: E402
import model_params  # noqa: E402
import ramp_codes  # noqa: E402


def load_model_bench():
    """The model bench as a module, so that the parameters come from its own code."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load_model_bench()
BenchError = model_bench.BenchError

# 5 cycles in 96 samples at 250 MS/s, 13.02 MHz
SAMPLES, CYCLES = 96, 5
MIDDLE, AMPLITUDE = 0.26, 0.16
CODE = 0
PERIOD_NS = 4.0
EDGE_NS = 0.2

# Three warm-up samples, then D of sample j is read at the falling edge after
# rising edge j + 1, which is reading j + 1 of the wrdata file.
WARMUP = 3
SKIP = WARMUP + 1
STOP_NS = (SKIP + SAMPLES) * PERIOD_NS + 1.0

TRANSISTOR_DECK = "agreement_transistors.sp"
TRANSISTOR_DATA = "agreement_transistors.txt"
ERRORS = (BenchError, model_params.MeasurementError, ramp_codes.MeasurementError,
          enob.MeasurementError)


def progress(message):
    print(f"agreement: {message}", file=sys.stderr, flush=True)


# stimulus

def sine_samples():
    """VIN of every sample to 1 uV, the warm-up samples continuing the sine backwards."""
    return [round(MIDDLE + AMPLITUDE * math.sin(2 * math.pi * CYCLES * n / SAMPLES), 6)
            for n in range(-WARMUP, SAMPLES)]


def vin_points(samples):
    """PWL corners in ns and V: each sample is applied at a falling edge and held a period,
    as the model bench applies it, so that both see the same 96 values."""
    points = [(0.0, samples[0])]
    for index in range(1, len(samples)):
        start = index * PERIOD_NS
        points.append((start, samples[index - 1]))
        points.append((start + EDGE_NS, samples[index]))
    return points


def transistor_deck(header, netlist, samples):
    pwl = "\n".join(f"+ {time:.3f}n {volts:.6f}" for time, volts in vin_points(samples))
    lines = [
        f"* cerise-flash agreement, {SAMPLES}-sample sine at 250 MS/s, code 000",
        f".include {header}",
        f".include {netlist}",
        f".include {model_bench.TOP}",
        "",
        "* supplies and references",
        "vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd 1",
        "vrp vrefp_src 0 0.42",
        "rrp vrefp_src vrefp 10",
        "vrn vrefn_src 0 0.10",
        "rrn vrefn_src vrefn 10",
        "",
        "* sine samples through 50 ohm, changed at the falling edges",
        "vsrc vin_src 0 pwl(",
        pwl,
        "+ )",
        "rin vin_src vin 50",
        "",
        "* clock through 50 ohm, rising edges at 2 ns + 4 ns k",
        "vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)",
        "rclk clk_src clk 50",
        "",
        "* bias code 000",
        "vc0 code0 0 0",
        "vc1 code1 0 0",
        "vc2 code2 0 0",
        "",
        "xadc vdd 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash",
        "",
        "* output loads",
        *(f"cl{bit} d{bit} 0 10f" for bit in range(5)),
        "",
        ".option method=trap klu rshunt=1e12",
        ".save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4)",
        "",
        ".control",
        "set num_threads=1",
        f"tran 100p {STOP_NS:.0f}n",
        f"wrdata {TRANSISTOR_DATA} v(clk) v(d0) v(d1) v(d2) v(d3) v(d4)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_nominal(header):
    """Refuse a header that selects the kit's mismatch sections."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {header}: {error.strerror}") from None
    sections = [line.split()[2] for line in lines
                if line.split()[:1] == [".lib"] and len(line.split()) == 3]
    if not sections:
        raise BenchError(f"{header} selects no model section")
    seeded = [section for section in sections if section.endswith("_mismatch")]
    if seeded:
        raise BenchError(f"{header} selects mismatch sections ({', '.join(seeded)}); "
                         "the agreement runs on nominal devices")


# measurements

def transistor_codes(path, vdd):
    """The record's codes from the converter's clock and D bits."""
    return ramp_codes.measure(path, vdd, SKIP, SAMPLES)


def enob_of(codes):
    return enob.enob_bits(enob.sinad_db(codes, CYCLES))


def agreement_figures(transistors, model):
    for name, record in (("transistor", transistors), ("model", model)):
        if len(record) != SAMPLES:
            raise BenchError(f"{name} record holds {len(record)} codes, expected {SAMPLES}")
    transistor_bits = enob_of(transistors)
    model_bits = enob_of(model)
    return [
        ("enob_transistors_bits", transistor_bits),
        ("enob_model_bits", model_bits),
        ("enob_error_bits", abs(transistor_bits - model_bits)),
    ]


# bench

def model_parameters(run_dir, header, netlist, vdd, corner, pool, simulators):
    """Nominal trip points, delay table and noise estimate, made as the model bench makes them."""
    mb = model_bench
    for name, text in (("slice_dc", mb.slice_dc_deck(header, netlist, vdd)),
                       ("trips_nominal", mb.converter_trip_deck(header, netlist, vdd, "nominal"))):
        (run_dir / f"{name}.sp").write_text(text)

    # Run the slice's DC run first, since the step runs need its trip and VBIAS
    slice_job = pool.submit(mb.ngspice, run_dir / "slice_dc.sp", run_dir)
    jobs = [pool.submit(mb.ngspice, run_dir / "trips_nominal.sp", run_dir),
            pool.submit(simulators.build, "model", "model_tb", [mb.MODEL, mb.MODEL_BENCH])]
    slice_job.result()
    slices = mb.slice_results(run_dir)
    for code in mb.CODES:
        deck = run_dir / f"slice_steps_code{code}.sp"
        deck.write_text(mb.slice_step_deck(header, netlist, code, slices[code]["vbias"],
                                           slices[code]["trip"]))
        jobs.append(pool.submit(mb.ngspice, deck, run_dir))
    for job in jobs:
        job.result()

    # Read the block runs
    delays = {}
    for code in mb.CODES:
        delays[code], _ = mb.step_results(run_dir, code, slices[code]["trip"], vdd)
    trips = mb.converter_trips(run_dir, "nominal")
    noise_mv = slices[CODE]["noise_mv"]
    shown = ", ".join(
        f"{overdrive} mV {'-' if delay is None else f'{delay:.3f}'}"
        for overdrive, delay in delays[CODE].items())
    progress(f"code 000: noise estimate {noise_mv:.3f} mV, delay in ns at {shown}")

    path = run_dir / "params_nominal.txt"
    path.write_text(mb.params_text(trips, delays, noise_mv,
                                   f"cerise-flash model at {corner}, nominal trip points"))
    return path


def run_bench(run_dir, header, netlist, vdd, corner):
    mb = model_bench
    for tool in ("ngspice", "iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in (mb.TOP, mb.MODEL, mb.MODEL_BENCH):
        if not source.is_file():
            raise BenchError(f"missing {source.relative_to(ROOT)}")
    check_nominal(header)
    os.environ["OMP_NUM_THREADS"] = "1"

    samples = sine_samples()
    (run_dir / TRANSISTOR_DECK).write_text(transistor_deck(header, netlist, samples))
    simulators = mb.Simulators(run_dir)

    # Run the converter beside the block runs, two simulations at a time
    progress(f"corner {corner}: converter transient and block runs in ngspice, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        converter = pool.submit(mb.ngspice, run_dir / TRANSISTOR_DECK, run_dir)
        try:
            params = model_parameters(run_dir, header, netlist, vdd, corner, pool, simulators)

            progress("model runs in Icarus and Verilator")
            model = mb.model_codes(simulators, run_dir, "agreement_model",
                                   [(volts, CODE) for volts in samples], params,
                                   mb.PERIOD_250_PS, SAMPLES)
            converter.result()
        except BaseException:
            # Drop the queued runs; the transient already running still finishes
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    transistors = transistor_codes(run_dir / TRANSISTOR_DATA, vdd)
    differing = sum(1 for a, b in zip(transistors, model) if a != b)
    progress(f"transistor codes: {' '.join(map(str, transistors))}")
    progress(f"model codes:      {' '.join(map(str, model))}")
    progress(f"{differing} of {SAMPLES} codes differ")
    return agreement_figures(transistors, model)


def main():
    try:
        run_dir, header, netlist, vdd, corner = model_bench.signoff_environment()
    except BenchError as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    if os.environ.get("SIGNOFF_SEED"):
        print("agreement: error: the bench runs on nominal devices; run it without samples",
              file=sys.stderr)
        return 1

    try:
        figures = run_bench(run_dir, header, netlist, vdd, corner)
    except ERRORS as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
