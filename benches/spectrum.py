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


class SpectrumError(Exception):
    pass


# READING
def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")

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
def amplitudes(signal, samples, step):
    # A periodic Hann window leaves an on-bin tone in its own bin at half its amplitude.
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(samples) / samples)
    spectrum = numpy.fft.rfft(signal[-samples:] * window)
    scale = 2 / numpy.sum(window)
    return [scale * abs(spectrum[int(round(frequency * samples * step))]) for frequency in frequencies()]


# Available power of a differential EMF into the 100 ohm system is Vpeak^2 / (8 R).
def available_dbm(emf_peak):
    return 10 * numpy.log10(emf_peak**2 / (8 * SYSTEM_OHM) / 1e-3)


def decibels(numerator, denominator):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return 20 * numpy.log10(numpy.float64(numerator) / denominator)


def figures(record):
    samples, step = window_length(record[:, 0])
    lower, upper, lower_product, upper_product = amplitudes(record[:, 1], samples, step)
    lower_emf, upper_emf = amplitudes(record[:, 2], samples, step)[:2]

    if min(lower_emf, upper_emf) <= 0:
        raise SpectrumError("no input tone in vemf")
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
    }
    for name, value in result.items():
        if not numpy.isfinite(value):
            raise SpectrumError(f"{name} is not finite")
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: spectrum.py WRDATA_FILE", file=sys.stderr)
        return 2
    try:
        result = figures(read_record(arguments[0]))
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
