# Checks of a calibration on the model

from dataclasses import dataclass

CODES = range(6)
TOLERANCE = 1


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    finished: bool
    cycles: int
    code: int
    no_margin: bool
    failed: bool
    samples: tuple


def read_log(path):
    """Read the calibration testbench's log: one line a sample, then one result line."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None

    samples = []
    results = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number in {line!r}") from None
        if fields[:1] == ["sample"] and len(values) == 3:
            code, level, busy = values
            if not (0 <= code <= 7 and level in (0, 1) and busy in (0, 1)):
                raise CheckError(f"{path}:{number}: sample out of range: {line!r}")
            samples.append((code, level, busy))
        elif fields[:1] == ["result"] and len(values) == 5:
            results.append(values)
        else:
            raise CheckError(f"{path}:{number}: cannot read {line!r}")

    if len(results) != 1:
        raise CheckError(f"{path}: expected one result line, found {len(results)}")
    finished, cycles, code, no_margin, failed = results[0]
    return Outcome(bool(finished), cycles, code, bool(no_margin), bool(failed), tuple(samples))


def dwells(samples):
    """The levels applied at each code while the machine was busy, in order."""
    found = {}
    previous = None
    for code, level, busy in samples:
        if not busy:
            previous = None
            continue
        if code != previous:
            if code in found:
                raise CheckError(f"code {code:03b} held twice in one calibration")
            found[code] = []
        found[code].append(level)
        previous = code
    return found


def level_test_passes(codes, expected):
    """Every code within one LSB of the code expected for its level."""
    if len(codes) != len(expected) or not codes:
        raise CheckError(f"{len(codes)} codes read for {len(expected)} levels")
    return all(abs(code - want) <= TOLERANCE for code, want in zip(codes, expected))


def predicted_lock(passes):
    """Code, no_margin and failed that the level test at each code predicts."""
    missing = [code for code in CODES if code not in passes]
    if missing:
        raise CheckError(f"no level test at codes {missing}")
    for code in sorted(CODES, reverse=True):
        if passes[code]:
            return (code - 1, False, False) if code > 0 else (0, True, False)
    return (0, False, True)


def failed_checks(outcome, worst_cycles, predicted, missing_codes):
    """Names of the checks that the calibration fails."""
    checks = []
    if outcome.failed:
        checks.append("failed is set")
    if not outcome.finished or outcome.cycles > worst_cycles:
        checks.append(f"no done within {worst_cycles} cycles")
    if outcome.code != predicted[0]:
        checks.append(f"locked {outcome.code:03b}, the level test predicts {predicted[0]:03b}")
    if missing_codes:
        checks.append(f"ramp at the locked code misses {missing_codes} codes")
    return checks
