import os
import re
import sys

import numpy

LOWER_TONE_HZ = 2.35e9
UPPER_TONE_HZ = 2.45e9
WINDOW_S = 40e-9
SETTLING_S = 10e-9
SYSTEM_OHM = 100.0
COLUMNS = ("time", "vout", "vemf")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Tones and products must sit within this many bins of a whole bin. At 0.01 bin the Hann leakage of a
# tone four bins away is near -76 dBc, close enough to IM3 to move it by about 1 dB.
BIN_TOLERANCE = 1e-3
STEP_TOLERANCE = 1e-2
TONE_BALANCE_DB = 0.1

# The floor is read at the midpoints between the tones and their odd-order products, 2 bins from each,
# where a periodic Hann window leaves nothing of an on-bin line. Each IM3 product must stand this far
# above the largest of them.
FLOOR_MARGIN_DB = 20.0
FLOOR_HZ = tuple(2.0e9 + 0.1e9 * index for index in range(9))

# An input tone off its bin leaks into the midpoints, -70 dBc at 0.002 bin and -55 dBc at 0.01 bin.
INPUT_PURITY_DBC = -70.0

# RUNS
# Code 5 at three logic-level pairs. The detector's 1.2/0 V is left to manvel trust, which runs every code
# there.
LEVEL_PAIRS = ((0.9, 0.3), (1.08, 0.0), (1.32, 0.0))
CODE = 5
RUN_COLUMNS = ("vih_v", "vil_v", "code", "record")
LEVEL_TOLERANCE_V = 1e-6


class SpectrumError(Exception):
    pass


# READING
def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")


def read_record(path):
    lines = read_lines(path)
    if not lines:
        raise SpectrumError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise SpectrumError(f"{path}: header is {' '.join(header)!r}, expected {' '.join(COLUMNS)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SpectrumError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise SpectrumError(f"{path}:{number}: not a number in {line.strip()!r}")
        values = [float(field) for field in fields]
        if not all(numpy.isfinite(values)):
            raise SpectrumError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)

    if len(rows) < 2:
        raise SpectrumError(f"{path}: {len(rows)} data rows")
    return numpy.array(rows)


# TIME BASE
def window_length(time):
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > STEP_TOLERANCE * step:
        raise SpectrumError("the time base is not uniform (run linearize before wrdata)")

    duration = time[-1] - time[0]
    if duration < WINDOW_S + SETTLING_S - step / 2:
        raise SpectrumError(
            f"the record is {duration * 1e9:.3f} ns long, "
            f"at least {(WINDOW_S + SETTLING_S) * 1e9:.0f} ns are needed"
        )

    samples = int(round(WINDOW_S / step))
    for frequency in frequencies():
        found = frequency * samples * step
        if abs(found - round(frequency * WINDOW_S)) > BIN_TOLERANCE:
            raise SpectrumError(
                f"{frequency / 1e9:.3f} GHz falls on bin {found:.4f} of the last "
                f"{samples} samples, not on a whole bin"
            )
    return samples, step


def frequencies():
    return (
        LOWER_TONE_HZ,
        UPPER_TONE_HZ,
        2 * LOWER_TONE_HZ - UPPER_TONE_HZ,
        2 * UPPER_TONE_HZ - LOWER_TONE_HZ,
    )


# SPECTRUM
def amplitudes(signal, samples, step, lines):
    # A periodic Hann window leaves an on-bin tone in its own bin at half its amplitude.
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(samples) / samples)
    spectrum = numpy.fft.rfft(signal[-samples:] * window)
    scale = 2 / numpy.sum(window)
    return [scale * abs(spectrum[int(round(frequency * samples * step))]) for frequency in lines]


# Available power of a differential EMF into the 100 ohm system is Vpeak^2 / (8 R).
def available_dbm(emf_peak):
    return 10 * numpy.log10(emf_peak**2 / (8 * SYSTEM_OHM) / 1e-3)


def decibels(numerator, denominator):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return 20 * numpy.log10(numpy.float64(numerator) / denominator)


def figures(record):
    samples, step = window_length(record[:, 0])
    lower, upper, lower_product, upper_product = amplitudes(record[:, 1], samples, step, frequencies())
    lower_emf, upper_emf = amplitudes(record[:, 2], samples, step, frequencies())[:2]
    floor = max(amplitudes(record[:, 1], samples, step, FLOOR_HZ))
    input_floor = max(amplitudes(record[:, 2], samples, step, FLOOR_HZ))

    if min(lower_emf, upper_emf) <= 0:
        raise SpectrumError("no input tone in vemf")
    input_purity = decibels(input_floor, min(lower_emf, upper_emf))
    if input_purity > INPUT_PURITY_DBC:
        raise SpectrumError(
            f"the input tones are not on whole bins: vemf shows {input_purity:.1f} dBc between them, "
            f"at most {INPUT_PURITY_DBC:.0f} dBc is allowed"
        )
    pin_lower = available_dbm(lower_emf)
    pin_upper = available_dbm(upper_emf)
    if abs(pin_lower - pin_upper) > TONE_BALANCE_DB:
        raise SpectrumError(f"the input tones differ by {abs(pin_lower - pin_upper):.3f} dB")

    gain_lower = decibels(2 * lower, lower_emf)
    gain_upper = decibels(2 * upper, upper_emf)
    im3_lower = decibels(lower_product, lower)
    im3_upper = decibels(upper_product, upper)
    iip3_lower = pin_lower - im3_lower / 2
    iip3_upper = pin_upper - im3_upper / 2
    for name, value in (("gain", gain_lower + gain_upper), ("IM3", im3_lower + im3_upper)):
        if not numpy.isfinite(value):
            raise SpectrumError(f"the {name} is not finite")
    floor_margin = decibels(min(lower_product, upper_product), floor)
    if not floor_margin >= FLOOR_MARGIN_DB:
        raise SpectrumError(
            f"IM3 lies {floor_margin:.1f} dB above the numerical floor, "
            f"at least {FLOOR_MARGIN_DB:.0f} dB are needed"
        )

    result = {
        "pin_dbm": (pin_lower + pin_upper) / 2,
        "gain_lower_db": gain_lower,
        "gain_upper_db": gain_upper,
        "gain_db": (gain_lower + gain_upper) / 2,
        "im3_lower_dbc": im3_lower,
        "im3_upper_dbc": im3_upper,
        "iip3_lower_dbm": iip3_lower,
        "iip3_upper_dbm": iip3_upper,
        "iip3_dbm": min(iip3_lower, iip3_upper),
        "floor_margin_db": floor_margin,
    }
    for name, value in result.items():
        if not numpy.isfinite(value):
            raise SpectrumError(f"{name} is not finite")
    return result


# RUN TABLE
def read_runs(path):
    lines = read_lines(path)
    if not lines or tuple(lines[0].split()) != RUN_COLUMNS:
        raise SpectrumError(f"{path}: the header is not {' '.join(RUN_COLUMNS)!r}")

    runs = {}
    folder = os.path.dirname(path)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if (
            len(fields) != len(RUN_COLUMNS)
            or not all(NUMBER.fullmatch(field) for field in fields[:2])
            or not fields[2].isdigit()
        ):
            raise SpectrumError(f"{path}:{number}: cannot read {line.strip()!r}")
        vih, vil, code = float(fields[0]), float(fields[1]), int(fields[2])
        key = (level_pair(vih, vil), code)
        if key not in planned():
            raise SpectrumError(f"{path}:{number}: no run is planned at {vih}/{vil} V and code {code}")
        if key in runs:
            raise SpectrumError(f"{path}:{number}: a second run at {vih}/{vil} V and code {code}")
        runs[key] = os.path.join(folder, fields[3])

    for key in planned():
        if key not in runs:
            high, low = LEVEL_PAIRS[key[0]]
            raise SpectrumError(f"{path}: no run at {high}/{low} V and code {key[1]}")
    return runs


def level_pair(vih, vil):
    for index, (high, low) in enumerate(LEVEL_PAIRS):
        if abs(vih - high) <= LEVEL_TOLERANCE_V and abs(vil - low) <= LEVEL_TOLERANCE_V:
            return index
    return None


def planned():
    return [(pair, CODE) for pair in range(len(LEVEL_PAIRS))]


def level_name(volts):
    return f"{volts:g}".replace(".", "p")


def run_figures(runs):
    measured = {}
    for key, record in runs.items():
        try:
            measured[key] = figures(read_record(record))
        except SpectrumError as error:
            high, low = LEVEL_PAIRS[key[0]]
            raise SpectrumError(f"the run at {high}/{low} V and code {key[1]}: {error}")

    names = [f"{level_name(high)}_{level_name(low)}" for high, low in LEVEL_PAIRS]
    pairs = [measured[(pair, CODE)] for pair in range(len(LEVEL_PAIRS))]
    result = {"iip3_dbm": min(figure["iip3_dbm"] for figure in pairs)}
    for name, figure in zip(names, pairs):
        result[f"iip3_{name}_dbm"] = figure["iip3_dbm"]
    for name, figure in zip(names, pairs):
        result[f"gain_{name}_db"] = figure["gain_db"]
    result["floor_margin_db"] = min(figure["floor_margin_db"] for figure in measured.values())
    return result


def main(arguments):
    if len(arguments) == 1:
        job = lambda: figures(read_record(arguments[0]))
    elif len(arguments) == 2 and arguments[0] == "--runs":
        job = lambda: run_figures(read_runs(arguments[1]))
    else:
        print("usage: spectrum.py WRDATA_FILE | spectrum.py --runs RUN_TABLE", file=sys.stderr)
        return 2

    # signoff quotes the last line of a failed post, so the reason goes last on stdout.
    try:
        result = job()
    except SpectrumError as error:
        print(f"spectrum.py: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
