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


# A linear 2.5 x EMF with IM3 products, and other lines, at the given levels below the fundamental
def lines(lower_dbc, upper_dbc, others=()):
    time = time_base()
    emf = tones(time)
    fundamental = 2.5 * EMF_PEAK
    vout = 2.5 * emf
    for hertz, dbc in [(2 * LOWER - UPPER, lower_dbc), (2 * UPPER - LOWER, upper_dbc), *others]:
        vout = vout + fundamental * 10 ** (dbc / 20) * numpy.sin(2 * math.pi * hertz * time)
    return time, vout, emf


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def passes(self, time, vout, vemf):
        result, figures = run(write(self.folder.name, time, vout, vemf))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return figures

    def fails(self, path, message):
        result, _ = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stdout.splitlines()[-1])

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
        return self.passes(*lines(lower_dbc, upper_dbc))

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
    # IM3 near -40 dBc, so that the leakage of tones just off their bins stays under the floor margin
    def cubic(self, time):
        emf = tones(time)
        return time, 2.5 * emf - 40 * emf**3, emf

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
        return time, 2.5 * emf - 0.5 * emf**3, emf

    def test_tones_just_apart(self):
        self.fails_on(*self.record(0.11), "input tones differ")

    def test_tones_just_together(self):
        self.passes(*self.record(0.09))


# NUMERICAL FLOOR
class Floor(Case):
    # Products at the given levels below the 2.5 x EMF fundamental, and a spur at a midpoint between lines
    def record(self, lower_dbc, upper_dbc, spur_dbc, spur_hz=2.4e9):
        return lines(lower_dbc, upper_dbc, [(spur_hz, spur_dbc)])

    def test_floor_just_too_near(self):
        self.fails_on(*self.record(-50.0, -50.0, -69.9), "above the numerical floor")

    def test_floor_just_far_enough(self):
        figures = self.passes(*self.record(-50.0, -50.0, -70.1))
        self.assertAlmostEqual(figures["floor_margin_db"], 20.1, delta=0.01)

    def test_weaker_lower_product_sets_the_margin(self):
        self.fails_on(*self.record(-60.0, -50.0, -79.9), "lies 19.9 dB above")

    def test_weaker_upper_product_sets_the_margin(self):
        self.fails_on(*self.record(-50.0, -60.0, -79.9), "lies 19.9 dB above")

    def test_spur_at_the_lowest_midpoint(self):
        self.fails_on(*self.record(-50.0, -50.0, -69.9, spur_hz=2.0e9), "above the numerical floor")

    def test_spur_at_the_highest_midpoint(self):
        self.fails_on(*self.record(-50.0, -50.0, -69.9, spur_hz=2.8e9), "above the numerical floor")


# INPUT TONES OFF THEIR BINS
class InputBins(Case):
    # The lower tone moved by some kHz, 25 MHz being one bin of the 40 ns window
    def record(self, offset_hz):
        time = time_base()
        emf = EMF_PEAK * numpy.sin(2 * math.pi * (LOWER + offset_hz) * time) + EMF_PEAK * numpy.sin(
            2 * math.pi * UPPER * time
        )
        return time, 2.5 * emf - 40 * emf**3, emf

    # 0.002 bin leaks -69.5 dBc into the midpoints.
    def test_tone_just_off(self):
        self.fails_on(*self.record(50e3), "not on whole bins")

    def test_tone_just_on(self):
        self.passes(*self.record(40e3))

    def test_tone_between_bins(self):
        self.fails_on(*self.record(10e6), "not on whole bins")


# RUN TABLE
# Three runs as the bench writes them, code 5 at 0.9/0.3, 1.08/0 and 1.32/0 V
RUNS = [
    (0.9, 0.3, 5),
    (1.08, 0, 5),
    (1.32, 0, 5),
]


def intercept_dbm(a1, a3):
    return 10 * math.log10(4 * a1 / (3 * abs(a3)) / 800 / 1e-3)


def cubic_for(a1, iip3_dbm):
    return -4 * a1 / (3 * 800e-3 * 10 ** (iip3_dbm / 10))


class RunTable(Case):
    # Each run is a cubic element of its own gain and IIP3.
    # A spur of (run, dBc) at 2.4 GHz, a midpoint between the lines, sets that run's floor.
    def write_runs(self, elements, rows=None, table="runs.txt", spur=None):
        time = time_base()
        emf = tones(time)
        lines = ["vih_v vil_v code record"]
        for index, ((vih, vil, code), (a1, iip3)) in enumerate(zip(RUNS, elements), start=1):
            name = f"twotone_{index}"
            vout = a1 * emf + cubic_for(a1, iip3) * emf**3
            if spur is not None and spur[0] == index:
                vout = vout + a1 * EMF_PEAK * 10 ** (spur[1] / 20) * numpy.sin(2 * math.pi * 2.4e9 * time)
            write(self.folder.name, time, vout, emf, name=name)
            lines.append(f"{vih} {vil} {code} {name}")
        if rows is not None:
            lines = rows(lines)
        path = os.path.join(self.folder.name, table)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def elements(self, pair_iip3=(-3.0, -3.0, -3.0), pair_gain=(2.5, 2.5, 2.5)):
        return list(zip(pair_gain, pair_iip3))

    def run_table(self, path):
        result, figures = run("--runs", path)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return figures

    def fails_table(self, path, message):
        result, _ = run("--runs", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stdout.splitlines()[-1])

    def test_worst_pair_first(self):
        figures = self.run_table(self.write_runs(self.elements((-4.0, -3.0, -3.5))))
        self.assertAlmostEqual(figures["iip3_dbm"], -4.0, delta=0.05)
        self.assertAlmostEqual(figures["iip3_0p9_0p3_dbm"], -4.0, delta=0.05)
        self.assertAlmostEqual(figures["iip3_1p32_0_dbm"], -3.5, delta=0.05)

    def test_worst_pair_last(self):
        figures = self.run_table(self.write_runs(self.elements((-3.0, -3.5, -4.0))))
        self.assertAlmostEqual(figures["iip3_dbm"], -4.0, delta=0.05)
        self.assertAlmostEqual(figures["iip3_0p9_0p3_dbm"], -3.0, delta=0.05)
        self.assertAlmostEqual(figures["iip3_1p08_0_dbm"], -3.5, delta=0.05)
        self.assertAlmostEqual(figures["iip3_1p32_0_dbm"], -4.0, delta=0.05)

    # Under two tones of peak A the fundamental is a1 A + 9/4 a3 A^3, which the gain follows.
    def two_tone_gain_db(self, a1, iip3):
        return 20 * math.log10(2 * (a1 + 9 / 4 * cubic_for(a1, iip3) * EMF_PEAK**2))

    # The bench reads IM3 against that compressed fundamental, so IIP3 reads low at low IIP3, by 0.43 dB
    # at -15 dBm.
    def two_tone_iip3_dbm(self, a1, iip3):
        a3 = cubic_for(a1, iip3)
        product = 3 / 4 * abs(a3) * EMF_PEAK**3
        fundamental = a1 * EMF_PEAK + 9 / 4 * a3 * EMF_PEAK**3
        return -30.0 - 10 * math.log10(product / fundamental)

    def test_gain_of_each_pair(self):
        elements = self.elements((-4.0, -3.3, -3.5), (2.2, 2.5, 2.8))
        figures = self.run_table(self.write_runs(elements))
        names = ["0p9_0p3", "1p08_0", "1p32_0"]
        expected = ["iip3_dbm"] + [f"iip3_{name}_dbm" for name in names] + [f"gain_{name}_db" for name in names]
        self.assertEqual(list(figures), expected + ["floor_margin_db"])
        for name, (a1, iip3) in zip(names, elements):
            self.assertAlmostEqual(figures[f"gain_{name}_db"], self.two_tone_gain_db(a1, iip3), delta=0.01)
            self.assertAlmostEqual(figures[f"iip3_{name}_dbm"], self.two_tone_iip3_dbm(a1, iip3), delta=0.01)

    # Against a1 times the EMF, the products of the first run at -3 dBm lie at -54 dB and those of the
    # last at -5 dBm at -50 dB, and every run without a spur has a far lower floor.
    def test_least_floor_margin_in_the_first_run(self):
        figures = self.run_table(self.write_runs(self.elements((-3.0, -4.0, -5.0)), spur=(1, -84.0)))
        self.assertAlmostEqual(figures["floor_margin_db"], 30.0, delta=0.01)

    def test_least_floor_margin_in_the_last_run(self):
        figures = self.run_table(self.write_runs(self.elements((-3.0, -4.0, -5.0)), spur=(3, -75.0)))
        self.assertAlmostEqual(figures["floor_margin_db"], 25.0, delta=0.01)

    def test_missing_run(self):
        self.fails_table(self.write_runs(self.elements(), rows=lambda lines: lines[:-1]), "no run at 1.32/0.0 V and code 5")

    def test_second_run_of_a_point(self):
        path = self.write_runs(self.elements(), rows=lambda lines: lines + [lines[2]])
        self.fails_table(path, "a second run at 1.08/0.0 V and code 5")

    def test_unplanned_levels(self):
        path = self.write_runs(self.elements(), rows=lambda lines: lines[:1] + ["1.2 0 5 twotone_1"] + lines[2:])
        self.fails_table(path, "no run is planned at 1.2/0.0 V and code 5")

    def test_unplanned_code_at_planned_levels(self):
        path = self.write_runs(self.elements(), rows=lambda lines: lines + ["0.9 0.3 2 twotone_1"])
        self.fails_table(path, "no run is planned at 0.9/0.3 V and code 2")

    def test_garbled_table_line(self):
        path = self.write_runs(self.elements(), rows=lambda lines: lines[:2] + ["1.08 O 5 twotone_2"] + lines[3:])
        self.fails_table(path, "runs.txt:3: cannot read")

    def test_table_header(self):
        path = self.write_runs(self.elements(), rows=lambda lines: ["vih_v vil_v record code"] + lines[1:])
        self.fails_table(path, "header")

    def test_missing_table(self):
        self.fails_table(os.path.join(self.folder.name, "absent.txt"), "cannot read")

    def test_missing_record(self):
        path = self.write_runs(self.elements())
        os.remove(os.path.join(self.folder.name, "twotone_2"))
        self.fails_table(path, "the run at 1.08/0.0 V and code 5: cannot read")

    def test_short_record(self):
        path = self.write_runs(self.elements())
        record = os.path.join(self.folder.name, "twotone_3")
        with open(record) as handle:
            lines = handle.read().splitlines()
        with open(record, "w") as handle:
            handle.write("\n".join(lines[:-1]) + "\n")
        self.fails_table(path, "the run at 1.32/0.0 V and code 5: the record is 49.998 ns long")


if __name__ == "__main__":
    unittest.main()
