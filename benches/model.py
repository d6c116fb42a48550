#!/usr/bin/env python3
# Real-number model bench

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import calibration_check  # noqa: E402
import enob  # noqa: E402
import model_params  # noqa: E402
from model_params import MeasurementError  # noqa: E402

TOP = ROOT / "circuits" / "cerise_flash.spice"
MODEL = ROOT / "model" / "cerise_flash.sv"
MODEL_BENCH = ROOT / "benches" / "model_tb.sv"
CALIBRATION_BENCH = ROOT / "benches" / "calibration_tb.sv"
MACHINE = ROOT / "rtl" / "cal_fsm.sv"

CODES = range(6)
SLICES = 31
VREFN = 0.10
LSB = 0.010

# mismatch seed of the fixed-seed trip run, and of the model's noise
TRIP_SEED = 1
NOISE_SEED = 1
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                      "cornerHBT.lib")

# converter trip points, 5 mV steps with interpolated crossings
TRIP_START, TRIP_STOP, TRIP_STEP = 0.09, 0.43, 0.005

# one slice on a tap driven like the delay bench's
SLICE_TAP = 0.26
SLICE_SWEEP = (0.09, 0.43, 0.002)

# steps of one slice, 90 mV from the far side to each overdrive, both directions
# The clock runs at 10 MS/s, the calibration's slow clock, so that the slow codes
# can finish. A delay that the window does not hold is written as 1 us, so the
# model never decides there.
OVERDRIVES_MV = (1, 2, 5, 10, 30)
PRE_STATE = 0.090
STEP_HALF_PERIOD = 50e-9
UNDECIDED_NS = 1000.0

# The comparator integrates from the release of its reset, about 0.3 ns after
# the falling edge, to the strobe, so noise is counted up to 1 / (2 x 1.6 ns).
# Below the 1024-sample record's bin spacing it acts as offset. The output noise
# is referred to the input by the gain at the lowest frequency, so that a slow
# code's falling gain does not inflate it.
NOISE_BAND = (250e6 / 1024, 1 / (2 * 1.6e-9))

# ENOB sine and 350 MS/s ramp
SINE_SAMPLES, SINE_CYCLES = 1024, 41
SINE_MIDDLE, SINE_AMPLITUDE = 0.26, 0.16
PERIOD_250_PS = 4000
RAMP_STEPS = 96
WARMUP = 2
PERIOD_350_PS = 2857

# calibration machine, from the state sequence of rtl/cal_fsm.sv: one edge to
# leave IDLE, then at each of six codes SETTLE edges of settling and
# SAMPLES + LATENCY + 1 of measuring, the last of which decides
SETTLE, SAMPLES, LATENCY = 512, 64, 3
WORST_CYCLES = 1 + 6 * (SETTLE + SAMPLES + LATENCY + 1)
CALIBRATION_CLOCKS = (("250 MS/s", PERIOD_250_PS), ("10 MS/s", 100000))
LEVELS = {0: 0.185, 1: 0.335}
EXPECTED = {0: 8, 1: 23}
LEAD_SAMPLES = 8

SIMULATORS = ("icarus", "verilator")


class BenchError(Exception):
    pass


STARTED = time.monotonic()


def progress(message):
    print(f"model: {time.monotonic() - STARTED:4.0f} s: {message}", flush=True)


def code_bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def run(command, log, cwd):
    """Run one tool to completion and keep its output in log."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


NGSPICE_TROUBLE = re.compile(
    r"^\s*(error|pperror)\b|too many iterations|timestep too small|simulation interrupted",
    re.IGNORECASE | re.MULTILINE)


def ngspice(deck, run_dir):
    log = deck.with_suffix(".log")
    text = run(["ngspice", "-b", str(deck)], log, run_dir)
    found = NGSPICE_TROUBLE.search(Path(log).read_text())
    if found:
        raise BenchError(f"{deck.name}: ngspice reported '{found.group(0).strip()}', see {log}")
    return text


def mismatch_header(header, seed):
    """The corner's model header with the kit's mismatch sections and a fixed seed."""
    lines = []
    switched = 0
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".lib"] and len(fields) == 3:
            if fields[2].endswith("_mismatch"):
                raise BenchError(f"{header} already has mismatch sections")
            if Path(fields[1]).name in MISMATCH_LIBRARIES:
                line = f"{line}_mismatch"
                switched += 1
        elif line.lower().startswith(".option seed"):
            continue
        lines.append(line)
    if switched != len(MISMATCH_LIBRARIES):
        raise BenchError(f"{header}: found {switched} of the {len(MISMATCH_LIBRARIES)} corner "
                         "sections that have mismatch")
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


# ngspice decks

SUPPLY = """vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1"""


def converter_trip_deck(header, netlist, vdd, label):
    lines = [
        f"* cerise-flash model bench, DC trip points of the 31 slices, {label}",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        SUPPLY,
        "vrp vrefp_src 0 0.42", "rrp vrefp_src vrefp 10",
        "vrn vrefn_src 0 0.10", "rrn vrefn_src vrefn 10",
        "vsrc vin_src 0 0.26", "rin vin_src vin 50",
        "* clock held low, so the comparators track and EQ stays low",
        "vclk clk 0 0",
        "vc0 code0 0 0", "vc1 code1 0 0", "vc2 code2 0 0",
        "xadc vdd 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash",
        "* the encoder's bit lines float with the clock held",
        ".option rshunt=1e12 klu",
        ".control",
        "set num_threads=1",
    ]
    margins = " ".join(f"v(xadc.xs{k}.out)-v(xadc.xs{k}.ref)" for k in range(1, SLICES + 1))
    for code in CODES:
        bits = code_bits(code, vdd)
        lines += [f"alter vc{bit} dc={bits[bit]}" for bit in range(3)]
        lines += [f"dc vsrc {TRIP_START} {TRIP_STOP} {TRIP_STEP}",
                  f"wrdata trips_{label}_code{code}.txt {margins}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SLICE_FIXTURE = """* tap and the tap below it through 100 ohm, as in the delay bench
vtp tap_src 0 {tap}
rtp tap_src tap 100
vtl taplo_src 0 {taplo}
rtl taplo_src taplo 100
rclk clk_src clk 50
xclk vdd 0 clk clkl clklb pre eval clkr eqn clock_driver
rin vin_src vin 50
xdut vdd 0 vin vbias taplo tap clkl clklb eqn tout toutb slice
ct tout 0 4f
ctb toutb 0 4f"""


def slice_fixture():
    return SLICE_FIXTURE.format(tap=SLICE_TAP, taplo=SLICE_TAP - LSB)


def slice_dc_deck(header, netlist, vdd):
    start, stop, step = SLICE_SWEEP
    lines = [
        "* cerise-flash model bench, one slice: bias, trip point and noise at each code",
        f".include {header}",
        f".include {netlist}",
        SUPPLY,
        slice_fixture(),
        "xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder",
        "xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux",
        "xcdec vbias vdd cap_cmim w=50u l=50u",
        "vclk clk_src 0 0",
        "vsrc vin_src 0 dc 0.26 ac 1",
        "vc0 code0 0 0", "vc1 code1 0 0", "vc2 code2 0 0",
        ".control",
        "set num_threads=1",
    ]
    for code in CODES:
        bits = code_bits(code, vdd)
        lines += [f"alter vc{bit} dc={bits[bit]}" for bit in range(3)]
        lines += [
            f"dc vsrc {start} {stop} {step}",
            "let margin = v(xdut.out) - v(xdut.ref)",
            f"wrdata slice_dc_code{code}.txt margin v(vbias)",
            "meas dc trip when margin=0 cross=1",
            "alter vsrc dc = trip",
            f'echo "$&trip" > slice_noise_input_code{code}.txt',
            f"noise v(xdut.out,xdut.ref) vsrc dec 20 {NOISE_BAND[0] / 2:.4g} {NOISE_BAND[1] * 2:.4g}",
            "setplot previous",
            f"wrdata slice_noise_code{code}.txt onoise_spectrum inoise_spectrum",
            "alter vsrc dc = 0.26",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_levels(trip):
    """VIN at each falling edge: a lead-in, then per overdrive low, up, high, down."""
    levels = [trip - PRE_STATE]
    steps = []
    for overdrive in OVERDRIVES_MV:
        levels.append(trip - PRE_STATE)
        levels.append(trip + overdrive / 1000)
        steps.append((len(levels) - 1, overdrive, True))
        levels.append(trip + PRE_STATE)
        levels.append(trip - overdrive / 1000)
        steps.append((len(levels) - 1, overdrive, False))
    return levels, steps


def slice_step_deck(header, netlist, code, vbias, trip):
    half = STEP_HALF_PERIOD
    period = 2 * half
    levels, _ = step_levels(trip)
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * period, levels[index - 1]), (index * period + 0.2e-9, levels[index])]
    pwl = "\n".join(f"+ {time:.6e} {volts:.6f}" for time, volts in points)
    lines = [
        f"* cerise-flash model bench, one slice: steps at code {code}",
        f".include {header}",
        f".include {netlist}",
        SUPPLY,
        slice_fixture(),
        "* VBIAS from the operating point of the bias ladder and mux at this code; the",
        "* slice's kick on the decoupled line is left out to halve the run time",
        f"vbias vbias 0 {vbias:.6f}",
        f"vclk clk_src 0 pulse(0 {{vdd}} {half - 0.05e-9:.6e} 0.1n 0.1n {half - 0.1e-9:.6e} {period:.6e})",
        "vsrc vin_src 0 pwl(",
        pwl,
        "+ )",
        ".option klu",
        ".save v(xdut.out) v(xdut.ref) v(tout) v(clk)",
        ".control",
        "set num_threads=1",
        f"tran 1n {len(levels) * period:.6e} 0 1n",
        "let margin = v(xdut.out) - v(xdut.ref)",
        f"wrdata slice_steps_code{code}.txt margin v(tout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurements of the block runs

def read_single_value(path):
    try:
        text = Path(path).read_text().strip()
        return float(text)
    except (OSError, ValueError):
        raise BenchError(f"cannot read a number from {path}") from None


def slice_results(run_dir):
    """VBIAS, trip point and noise estimate of the slice at each code."""
    results = {}
    for code in CODES:
        x, (margin, vbias) = model_params.read_wrdata(run_dir / f"slice_dc_code{code}.txt", 2)
        trip = model_params.rising_crossing(x, margin)
        used = read_single_value(run_dir / f"slice_noise_input_code{code}.txt")
        if abs(used - trip) > SLICE_SWEEP[2]:
            raise BenchError(f"code {code}: the noise run sat at {used:.5f} V, the trip is {trip:.5f} V")
        frequency, (output, referred) = model_params.read_wrdata(
            run_dir / f"slice_noise_code{code}.txt", 2)
        density = model_params.output_noise_at_input(output, referred)
        sigma = model_params.noise_sigma(frequency, density, *NOISE_BAND)
        results[code] = {"vbias": float(vbias[0]), "trip": trip, "noise_mv": 1e3 * sigma}
    return results


def step_results(run_dir, code, trip, vdd):
    """Delay in ns against overdrive in mV, the worse direction, None when not decided."""
    times, (margin, decision) = model_params.read_wrdata(run_dir / f"slice_steps_code{code}.txt", 2)
    period = 2 * STEP_HALF_PERIOD
    _, steps = step_levels(trip)
    found = {}
    for index, overdrive, rising in steps:
        delay = model_params.step_delay(times, margin, decision, index * period,
                                        index * period + STEP_HALF_PERIOD, rising, vdd)
        found[(overdrive, rising)] = delay
    delays = {}
    for overdrive in OVERDRIVES_MV:
        worst = model_params.worst_delay(found[(overdrive, True)], found[(overdrive, False)])
        delays[overdrive] = None if worst is None else worst * 1e9
    return delays, found


def converter_trips(run_dir, label):
    trips = {}
    for code in CODES:
        x, margins = model_params.read_wrdata(run_dir / f"trips_{label}_code{code}.txt", SLICES)
        try:
            trips[code] = model_params.trip_points(x, margins)
        except MeasurementError as error:
            raise BenchError(f"{label} trip run, code {code}: {error}") from None
    return trips


def params_text(trips, delays, noise_mv, title):
    lines = [f"# {title}", "# Generated by benches/model.py; rerun the bench, do not edit."]
    for code in CODES:
        for k, volts in enumerate(trips[code], start=1):
            lines.append(f"trip {code} {k} {volts:.6f}")
    for code in CODES:
        for overdrive in OVERDRIVES_MV:
            delay = delays[code][overdrive]
            if delay is None:
                lines.append(f"delay {code} {overdrive} {UNDECIDED_NS:.1f}  # not decided in the window")
            else:
                lines.append(f"delay {code} {overdrive} {delay:.4f}")
    lines.append(f"noise_mv {noise_mv:.4f}")
    lines.append(f"seed {NOISE_SEED}")
    return "\n".join(lines) + "\n"


def shown_delay(seconds):
    return "-" if seconds is None else f"{seconds * 1e9:.3f}"


# model runs

def sine_stimulus():
    """The coherent sine, led in by the two samples before it so that every kept sample has history."""
    volts = [SINE_MIDDLE + SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_SAMPLES)
             for n in range(-WARMUP, SINE_SAMPLES)]
    return [(value, 0) for value in volts]


def ramp_stimulus(code):
    """The ramp bench's staircase: two warm-up samples, then 96 steps across the range."""
    step = (0.42 - VREFN) / RAMP_STEPS
    values = [VREFN + 0.5 * step] * WARMUP + [VREFN + (i + 0.5) * step for i in range(RAMP_STEPS)]
    return [(value, code) for value in values]


def write_stimulus(path, samples):
    Path(path).write_text("".join(f"{volts:.9f} {code}\n" for volts, code in samples))
    return path


class Simulators:
    """The model benches built once in each simulator."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.commands = {}

    def build(self, name, top, sources):
        build_dir = self.run_dir / f"{name}_build"
        build_dir.mkdir(exist_ok=True)
        sources = [str(source) for source in sources]
        image = build_dir / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
            build_dir / "icarus.log", self.run_dir)
        run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", top,
             "-Mdir", str(build_dir / "verilator"), *sources],
            build_dir / "verilator.log", self.run_dir)
        self.commands[(name, "icarus")] = ["vvp", "-n", str(image)]
        self.commands[(name, "verilator")] = [str(build_dir / "verilator" / f"V{top}")]

    def run(self, name, simulator, plusargs, log):
        return run(self.commands[(name, simulator)] + plusargs, log, self.run_dir)


def model_codes(simulators, run_dir, label, samples, params, period_ps, keep):
    """Codes of one stimulus in both simulators, which must agree to the last sample."""
    stimulus = write_stimulus(run_dir / f"{label}.stim", samples)
    records = {}
    for simulator in SIMULATORS:
        out = run_dir / f"{label}.{simulator}.codes"
        simulators.run("model", simulator,
                       [f"+model_params={params}", f"+stimulus={stimulus}", f"+codes_out={out}",
                        f"+period_ps={period_ps}"], run_dir / f"{label}.{simulator}.log")
        try:
            records[simulator] = enob.read_codes(out, len(samples))
        except enob.MeasurementError as error:
            raise BenchError(f"{label}, {simulator}: {error}") from None
    first, second = (records[simulator] for simulator in SIMULATORS)
    if first != second:
        where = next(i for i, (a, b) in enumerate(zip(first, second)) if a != b)
        raise BenchError(f"{label}: Icarus and Verilator differ from sample {where} "
                         f"({first[where]} against {second[where]})")
    return first[-keep:] if keep else first


def calibrate(simulators, run_dir, label, params, period_ps):
    """One calibration in both simulators, which must agree."""
    outcomes = {}
    for simulator in SIMULATORS:
        log = run_dir / f"calibration_{label}.{simulator}.txt"
        simulators.run("calibration", simulator,
                       [f"+model_params={params}", f"+period_ps={period_ps}",
                        f"+limit={2 * WORST_CYCLES}", f"+log={log}"],
                       run_dir / f"calibration_{label}.{simulator}.log")
        try:
            outcomes[simulator] = calibration_check.read_log(log)
        except calibration_check.CheckError as error:
            raise BenchError(f"calibration at {label}, {simulator}: {error}") from None
    if outcomes["icarus"] != outcomes["verilator"]:
        raise BenchError(f"calibration at {label}: Icarus and Verilator disagree")
    return outcomes["icarus"]


def direct_level_tests(simulators, run_dir, label, params, period_ps, dwells):
    """Apply the machine's levels at each code directly and judge every sample."""
    samples = []
    segments = []
    for code in sorted(CODES, reverse=True):
        levels = dwells.get(code) or dwells[min(dwells)]
        segment = [levels[0]] * LEAD_SAMPLES + levels
        segments.append((code, len(samples) + LEAD_SAMPLES, levels))
        samples += [(LEVELS[level], code) for level in segment]
    codes = model_codes(simulators, run_dir, f"levels_{label}", samples, params, period_ps, 0)
    passes = {}
    for code, first, levels in segments:
        read = codes[first:first + len(levels)]
        passes[code] = calibration_check.level_test_passes(read, [EXPECTED[level] for level in levels])
    return passes


# bench

def signoff_environment():
    """Run folder, model header, netlist, supply and corner that signoff passes."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]).resolve(),
                Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                float(os.environ["SIGNOFF_VDD"]),
                os.environ.get("SIGNOFF_CORNER", "unnamed"))
    except (KeyError, ValueError) as error:
        raise BenchError(f"run this bench from signoff ({error})") from None


def main():
    try:
        run_dir, header, netlist, vdd, corner = signoff_environment()
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    if os.environ.get("SIGNOFF_SEED"):
        print("model: error: the bench sets its own mismatch seed; run it without samples",
              file=sys.stderr)
        return 1

    try:
        figures = characterise_and_run(run_dir, header, netlist, vdd, corner)
    except (BenchError, MeasurementError, calibration_check.CheckError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def characterise_and_run(run_dir, header, netlist, vdd, corner):
    for tool in ("ngspice", "iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in (TOP, MODEL, MODEL_BENCH, CALIBRATION_BENCH):
        if not source.is_file():
            raise BenchError(f"missing {source.relative_to(ROOT)}")
    with_machine = MACHINE.is_file()
    os.environ["OMP_NUM_THREADS"] = "1"

    # Write the decks
    seeded_header = run_dir / "header_mismatch.spice"
    seeded_header.write_text(mismatch_header(header, TRIP_SEED))
    decks = {
        "slice_dc": slice_dc_deck(header, netlist, vdd),
        "trips_nominal": converter_trip_deck(header, netlist, vdd, "nominal"),
        "trips_seed": converter_trip_deck(seeded_header, netlist, vdd, "seed"),
    }
    for name, text in decks.items():
        (run_dir / f"{name}.sp").write_text(text)
    simulators = Simulators(run_dir)

    # Run two jobs at a time: the slice's DC run first, since the step runs need it
    progress(f"corner {corner}: block runs in ngspice, two at a time")
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        slice_job = pool.submit(ngspice, run_dir / "slice_dc.sp", run_dir)
        jobs = [pool.submit(ngspice, run_dir / f"{name}.sp", run_dir)
                for name in ("trips_nominal", "trips_seed")]
        jobs.append(pool.submit(simulators.build, "model", "model_tb", [MODEL, MODEL_BENCH]))
        if with_machine:
            jobs.append(pool.submit(simulators.build, "calibration", "calibration_tb",
                                    [MACHINE, MODEL, CALIBRATION_BENCH]))

        slice_job.result()
        slices = slice_results(run_dir)
        for code in CODES:
            deck = run_dir / f"slice_steps_code{code}.sp"
            deck.write_text(slice_step_deck(header, netlist, code, slices[code]["vbias"],
                                            slices[code]["trip"]))
            jobs.append(pool.submit(ngspice, deck, run_dir))
        for job in jobs:
            job.result()
    finally:
        # Drop the queued runs after a failure; the running ones finish on their own
        pool.shutdown(wait=True, cancel_futures=True)

    # Read the block runs
    delays = {}
    for code in CODES:
        delays[code], directions = step_results(run_dir, code, slices[code]["trip"], vdd)
        shown = ", ".join(f"{overdrive} mV {shown_delay(directions[(overdrive, True)])}/"
                          f"{shown_delay(directions[(overdrive, False)])}" for overdrive in OVERDRIVES_MV)
        progress(f"code {code}: VBIAS {slices[code]['vbias']:.4f} V, slice trip "
                 f"{slices[code]['trip']:.5f} V, noise estimate {slices[code]['noise_mv']:.3f} mV, "
                 f"delay up/down in ns at {shown}")
        if None in delays[code].values():
            progress(f"code {code}: a dash is no decision within {STEP_HALF_PERIOD * 1e9:.0f} ns, "
                     f"written as {UNDECIDED_NS:.0f} ns")
    nominal = converter_trips(run_dir, "nominal")
    seeded = converter_trips(run_dir, "seed")
    offsets = {}
    for code in CODES:
        taps = [VREFN + k * LSB for k in range(1, SLICES + 1)]
        shift = sum(t - tap for t, tap in zip(nominal[code], taps)) / SLICES
        differences = [1e3 * (s - n) for s, n in zip(seeded[code], nominal[code])]
        offsets[code] = math.sqrt(sum(d * d for d in differences) / SLICES)
        progress(f"code {code}: nominal trips {1e3 * shift:+.2f} mV from the taps on average, "
                 f"seed {TRIP_SEED} offsets {offsets[code]:.2f} mV rms, "
                 f"largest {max(differences, key=abs):+.2f} mV")
        for label, trips in (("nominal", nominal), (f"seed {TRIP_SEED}", seeded)):
            beyond = [k for k, volts in enumerate(trips[code], start=1)
                      if not TRIP_START + 1e-6 < volts < TRIP_STOP - 1e-6]
            if beyond:
                progress(f"code {code}: {label} trip points of comparators {beyond} lie beyond "
                         f"the {TRIP_START} to {TRIP_STOP} V sweep and are held at its ends")

    # Write the parameter files
    noise_ramp = slices[0]["noise_mv"]
    noise_worst = max(slices[code]["noise_mv"] for code in CODES)
    params = {
        "seed": params_text(seeded, delays, noise_ramp,
                            f"cerise-flash model at {corner}, trip points with mismatch seed {TRIP_SEED}"),
        "nominal": params_text(nominal, delays, noise_ramp,
                               f"cerise-flash model at {corner}, nominal trip points"),
        "calibration_seed": params_text(
            seeded, delays, noise_worst,
            f"cerise-flash model at {corner}, mismatch seed {TRIP_SEED}, largest noise of the codes"),
        "calibration_nominal": params_text(
            nominal, delays, noise_worst,
            f"cerise-flash model at {corner}, nominal trip points, largest noise of the codes"),
    }
    paths = {}
    for name, text in params.items():
        paths[name] = run_dir / f"params_{name}.txt"
        paths[name].write_text(text)

    # ENOB sine and the 350 MS/s ramps
    progress("model runs in Icarus and Verilator")
    sine = model_codes(simulators, run_dir, "sine", sine_stimulus(), paths["seed"], PERIOD_250_PS,
                       SINE_SAMPLES)
    sinad = enob.sinad_db(sine, SINE_CYCLES)
    bits = enob.enob_bits(sinad)
    ramp = model_codes(simulators, run_dir, "ramp350_nominal", ramp_stimulus(0), paths["nominal"],
                       PERIOD_350_PS, RAMP_STEPS)
    ramp_seed = model_codes(simulators, run_dir, "ramp350_seed", ramp_stimulus(0), paths["seed"],
                            PERIOD_350_PS, RAMP_STEPS)
    progress(f"ENOB sine {SINE_CYCLES} cycles in {SINE_SAMPLES} at 250 MS/s: SINAD {sinad:.2f} dB")
    progress(f"350 MS/s ramp, nominal trips: {' '.join(map(str, ramp))}")
    progress(f"350 MS/s ramp, seed {TRIP_SEED} trips: {' '.join(map(str, ramp_seed))}")

    figures = [
        ("enob_bits", f"{bits:.3f}"),
        ("missing_codes_350", enob.missing_codes(ramp)),
        ("missing_codes_350_fixed_seed", enob.missing_codes(ramp_seed)),
    ]

    # Calibration on the model
    if with_machine:
        failures = 0
        for label, period_ps in CALIBRATION_CLOCKS:
            tag = label.split()[0]
            failures += calibration_failures(simulators, run_dir, tag, label, period_ps, paths)
        figures.insert(1, ("calibration_failures", failures))
    else:
        progress("rtl/cal_fsm.sv is not there yet, so the calibration checks are left out")

    figures += [
        ("noise_estimate_mv", f"{noise_ramp:.3f}"),
        ("noise_estimate_worst_code_mv", f"{noise_worst:.3f}"),
        ("offset_rms_fixed_seed_mv", f"{offsets[0]:.3f}"),
        ("delay_10mv_code000_ns", f"{delays[0][10]:.3f}" if delays[0][10] is not None else UNDECIDED_NS),
    ]
    return figures


def calibration_failures(simulators, run_dir, tag, label, period_ps, paths):
    """Failed checks of one calibration at one clock."""
    outcome = calibrate(simulators, run_dir, tag, paths["calibration_seed"], period_ps)
    dwells = calibration_check.dwells(outcome.samples)
    if not dwells:
        raise BenchError(f"calibration at {label}: the machine never held a code while busy")
    passes = direct_level_tests(simulators, run_dir, tag, paths["calibration_seed"], period_ps, dwells)
    predicted = calibration_check.predicted_lock(passes)
    progress(f"calibration at {label}: done {outcome.finished} after {outcome.cycles} cycles "
             f"(bound {WORST_CYCLES}), locked {outcome.code:03b}, no_margin {outcome.no_margin}, "
             f"failed {outcome.failed}")
    progress(f"calibration at {label}: level test at each code "
             + ", ".join(f"{code:03b} {'pass' if passes[code] else 'fail'}" for code in sorted(passes, reverse=True))
             + f"; predicted lock {predicted[0]:03b}")

    # Ramp of the locked code at this clock
    ramp = model_codes(simulators, run_dir, f"ramp_{tag}_nominal", ramp_stimulus(outcome.code),
                       paths["calibration_nominal"], period_ps, RAMP_STEPS)
    ramp_seed = model_codes(simulators, run_dir, f"ramp_{tag}_seed", ramp_stimulus(outcome.code),
                            paths["calibration_seed"], period_ps, RAMP_STEPS)
    missing = enob.missing_codes(ramp)
    progress(f"calibration at {label}: ramp at the locked code misses {missing} codes on nominal "
             f"trips, {enob.missing_codes(ramp_seed)} on seed {TRIP_SEED} trips")

    checks = calibration_check.failed_checks(outcome, WORST_CYCLES, predicted, missing)
    for check in checks:
        progress(f"calibration at {label}: check failed: {check}")
    return len(checks)


if __name__ == "__main__":
    sys.exit(main())
