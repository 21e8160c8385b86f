import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "spectrum.py")
LOWER = 2.35e9
UPPER = 2.45e9
STEP = 2e-12
DURATION = 50e-9

# -30 dBm per tone is a 28.28 mV peak differential EMF: 28.28 mV^2 / (8 x 100 ohm) = 1 uW.
EMF_PEAK = math.sqrt(8 * 100 * 1e-6)


def time_base(step=STEP, duration=DURATION):
    return numpy.arange(int(round(duration / step)) + 1) * step


def tones(time, lower=EMF_PEAK, upper=EMF_PEAK):
    return lower * numpy.sin(2 * math.pi * LOWER * time) + upper * numpy.sin(2 * math.pi * UPPER * time)


def write(folder, time, vout, vemf, header="time vout vemf", name="twotone.txt"):
    path = os.path.join(folder, name)
    numpy.savetxt(path, numpy.column_stack((time, vout, vemf)), fmt="% .15e", header=f" {header}", comments="")
    return path


def run(*arguments):
    result = subprocess.run(
        [sys.executable, SCRIPT, *arguments], capture_output=True, text=True, check=False
    )
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def passes(self, time, vout, vemf):
        result, figures = run(write(self.folder.name, time, vout, vemf))
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def fails(self, path, message):
        result, _ = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)

    def fails_on(self, time, vout, vemf, message):
        self.fails(write(self.folder.name, time, vout, vemf), message)


# IDEAL CUBIC ELEMENT
class CubicElement(Case):
    # y = a1 x + a3 x^3 of the EMF x: the gain is 20 log10(2 a1), and the intercept EMF per tone is
    # sqrt(4 a1 / (3 |a3|)), whose available power is A^2 / (8 x 100 ohm).
    def check(self, a1, a3):
        time = time_base()
        emf = tones(time)
        figures = self.passes(time, a1 * emf + a3 * emf**3, emf)

        intercept = math.sqrt(4 * a1 / (3 * abs(a3)))
        self.assertAlmostEqual(figures["pin_dbm"], -30.0, delta=0.01)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(2 * a1), delta=0.05)
        self.assertAlmostEqual(figures["iip3_dbm"], 10 * math.log10(intercept**2 / 800 / 1e-3), delta=0.05)
        return figures

    def test_compressive_element_at_0_dbm(self):
        figures = self.check(2.5, -4 * 2.5 / (3 * 0.8))
        self.assertAlmostEqual(figures["gain_db"], 13.98, delta=0.05)
        self.assertAlmostEqual(figures["iip3_dbm"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["im3_lower_dbc"], -60.0, delta=0.1)

    def test_expansive_element_at_5_dbm(self):
        intercept = math.sqrt(800e-3 * 10**0.5)
        figures = self.check(1.0, 4 / (3 * intercept**2))
        self.assertAlmostEqual(figures["gain_db"], 6.02, delta=0.05)
        self.assertAlmostEqual(figures["iip3_dbm"], 5.0, delta=0.05)


# WORST IM3 SIDE
class WorstSide(Case):
    def record(self, lower_dbc, upper_dbc):
        time = time_base()
        emf = tones(time)
        fundamental = 2.5 * EMF_PEAK
        vout = (
            2.5 * emf
            + fundamental * 10 ** (lower_dbc / 20) * numpy.sin(2 * math.pi * (2 * LOWER - UPPER) * time)
            + fundamental * 10 ** (upper_dbc / 20) * numpy.sin(2 * math.pi * (2 * UPPER - LOWER) * time)
        )
        return self.passes(time, vout, emf)

    def test_upper_side_worse(self):
        figures = self.record(-60.0, -50.0)
        self.assertAlmostEqual(figures["iip3_lower_dbm"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_upper_dbm"], -5.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], -5.0, delta=0.01)

    def test_lower_side_worse(self):
        figures = self.record(-50.0, -60.0)
        self.assertAlmostEqual(figures["iip3_lower_dbm"], -5.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_upper_dbm"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], -5.0, delta=0.01)


# INPUTS THAT MUST FAIL
class BadInput(Case):
    def clean(self):
        time = time_base()
        emf = tones(time)
        return time, 2.5 * emf - 0.5 * emf**3, emf

    def lines(self):
        path = write(self.folder.name, *self.clean())
        with open(path) as handle:
            return path, handle.read().splitlines()

    def rewrite(self, path, lines):
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_no_argument(self):
        result, _ = run()
        self.assertEqual(result.returncode, 2)

    def test_missing_file(self):
        self.fails(os.path.join(self.folder.name, "absent.txt"), "cannot read")

    def test_empty_file(self):
        self.fails(self.rewrite(os.path.join(self.folder.name, "empty.txt"), []), "empty")

    def test_header_only(self):
        path, lines = self.lines()
        self.fails(self.rewrite(path, lines[:1]), "0 data rows")

    def test_swapped_columns(self):
        path, lines = self.lines()
        lines[0] = " time vemf vout"
        self.fails(self.rewrite(path, lines), "header")

    def test_garbled_line(self):
        path, lines = self.lines()
        fields = lines[5000].split()
        lines[5000] = f"{fields[0]} {fields[1]}x {fields[2]}"
        self.fails(self.rewrite(path, lines), ":5001: not a number")

    def test_truncated_line(self):
        path, lines = self.lines()
        lines[-1] = " ".join(lines[-1].split()[:2])
        self.fails(self.rewrite(path, lines), "2 columns, expected 3")

    def test_extra_column(self):
        path, lines = self.lines()
        lines[100] += " 0.0"
        self.fails(self.rewrite(path, lines), "4 columns, expected 3")

    def test_nan(self):
        path, lines = self.lines()
        fields = lines[7000].split()
        lines[7000] = f"{fields[0]} nan {fields[2]}"
        self.fails(self.rewrite(path, lines), "not a number")

    def test_overflow_to_infinity(self):
        path, lines = self.lines()
        fields = lines[7000].split()
        lines[7000] = f"{fields[0]} {fields[1]} 1e999"
        self.fails(self.rewrite(path, lines), "non-finite")

    def test_no_input_tone(self):
        time, vout, emf = self.clean()
        self.fails_on(time, vout, 0 * emf, "no input tone")

    def test_no_output(self):
        time, vout, emf = self.clean()
        self.fails_on(time, 0 * vout, emf, "not finite")


# TIME BASE LIMITS
class TimeBase(Case):
    def cubic(self, time):
        emf = tones(time)
        return time, 2.5 * emf - 0.5 * emf**3, emf

    def test_one_step_short(self):
        self.fails_on(*self.cubic(time_base(duration=DURATION - STEP)), "ns long")

    def test_just_long_enough(self):
        self.passes(*self.cubic(time_base()))

    def test_raw_transient_steps(self):
        time = time_base()
        time[12000] += 0.011 * STEP
        self.fails_on(*self.cubic(time), "not uniform")

    def test_step_jitter_within_tolerance(self):
        time = time_base()
        time[12000] += 0.009 * STEP
        self.passes(*self.cubic(time))

    def test_three_picosecond_step(self):
        self.fails_on(*self.cubic(time_base(step=3e-12)), "not on a whole bin")

    def test_two_and_a_half_picosecond_step(self):
        self.passes(*self.cubic(time_base(step=2.5e-12)))

    # The upper IM3 product at 2.55 GHz is bin 102, so a relative step error e moves it by 102 e bins.
    def test_window_just_off_the_bins(self):
        step = STEP * (1 + 0.0011 / 102)
        self.fails_on(*self.cubic(time_base(step=step)), "not on a whole bin")

    def test_window_just_on_the_bins(self):
        step = STEP * (1 + 0.0009 / 102)
        self.passes(*self.cubic(time_base(step=step)))


# TONE BALANCE
class ToneBalance(Case):
    def record(self, difference_db):
        time = time_base()
        emf = tones(time, upper=EMF_PEAK * 10 ** (difference_db / 20))
        return time, 2.5 * emf, emf

    def test_tones_just_apart(self):
        self.fails_on(*self.record(0.11), "input tones differ")

    def test_tones_just_together(self):
        self.passes(*self.record(0.09))


if __name__ == "__main__":
    unittest.main()
