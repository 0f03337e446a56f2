# ==============================================================================
# test_records.py : pulse generator and record parsing
# ==============================================================================

import csv
import sys
import tempfile
import unittest
from pathlib import Path

from test_bench_measures import CASES, run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import leakage_shift  # noqa: E402
import scurve_pwl     # noqa: E402
import scurve_table   # noqa: E402

QE = 1.602177e-19

CASE_CYCLES  = 4
CASE_SEED    = 20
CASE_STEP_E  = 500
CASE_SIGMA_E = 40
CHARGE_TOLERANCE_E = 0.05


def area(points, start, end):
    """Trapezoidal integral of (time, current) corners between two times."""
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 >= start and t1 <= end:
            total += (t1 - t0) * (i0 + i1) / 2
    return total


# ------------------------------------------------------------------------------
# Pulse generator
# ------------------------------------------------------------------------------

class TestPulses(unittest.TestCase):

    def asked_e(self):
        return [CASE_STEP_E + CASE_SIGMA_E * value for value in scurve_pwl.deviations(CASE_CYCLES, CASE_SEED)]

    def test_each_corner_list_integrates_to_its_charge(self):
        charges = scurve_pwl.charges_c(CASE_STEP_E, CASE_SIGMA_E, 6)
        points = scurve_pwl.points(charges)
        for cycle, charge in enumerate(charges):
            start = cycle * scurve_pwl.PERIOD_S
            measured = area(points, start, start + scurve_pwl.PERIOD_S)
            self.assertAlmostEqual(measured / QE, charge / QE, delta=1e-6)
            self.assertGreater(abs(2 * measured - charge) / QE, 100)

    def test_pulses_sit_in_their_cycles(self):
        points = scurve_pwl.points(scurve_pwl.charges_c(CASE_STEP_E, CASE_SIGMA_E, 3))
        live = [time for time, current in points if current > 0]
        for time in live:
            offset = time % scurve_pwl.PERIOD_S
            self.assertGreaterEqual(offset, 3e-6)
            self.assertLessEqual(offset, 5e-6 + 1e-12)

    def test_seed_repeats(self):
        self.assertEqual(scurve_pwl.netlist(12, 7), scurve_pwl.netlist(12, 7))
        self.assertNotEqual(scurve_pwl.netlist(12, 7), scurve_pwl.netlist(12, 8))

    def test_deviations_are_unit_gaussian(self):
        values = scurve_pwl.deviations(4000)
        mean = sum(values) / len(values)
        spread = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        self.assertLess(abs(mean), 0.05)
        self.assertLess(abs(spread - 1), 0.05)

    def test_case_file_is_current(self):
        text = (CASES / "scurve_pulses_case.spice").read_text()
        self.assertEqual(text, scurve_pwl.netlist(CASE_CYCLES, CASE_SEED))

    def test_simulated_pulses_carry_the_asked_charge(self):
        run = run_deck("scurve_pulse_charge.sp")
        self.assertEqual(run.errors(), [])
        measured = [run.last(f"pulse_{cycle}") for cycle in range(CASE_CYCLES)]
        for value, asked in zip(measured, self.asked_e()):
            self.assertAlmostEqual(value, asked, delta=CHARGE_TOLERANCE_E)
            self.assertGreater(abs(value - 2 * asked), 100 * CHARGE_TOLERANCE_E)
        self.assertAlmostEqual(run.last("off_e"), 0.0, delta=CHARGE_TOLERANCE_E)


# ------------------------------------------------------------------------------
# Hit count
# ------------------------------------------------------------------------------

class TestHitCount(unittest.TestCase):

    def test_two_hits_in_four_cycles(self):
        run = run_deck("scurve_count_pass.sp")
        self.assertEqual(run.errors(), [])
        self.assertEqual(run.last("cycles"), 4)
        self.assertEqual(run.last("hits"), 2)
        self.assertEqual(run.last("fraction"), 0.5)
        self.assertEqual(run.last("charge_e"), 512.5)

    def test_mid_rail_hit_prints_no_fraction(self):
        run = run_deck("scurve_count_unknown.sp")
        self.assertIn("Error: a hit level read neither low nor high", run.errors())
        self.assertEqual(run.values("fraction"), [])
        self.assertEqual(run.values("hits"), [])

    def test_short_transient_prints_no_fraction(self):
        run = run_deck("scurve_count_short.sp")
        self.assertIn("Error: the transient ended before the last read", run.stdout)
        self.assertEqual(run.failed_measures(), ["hit_level"])
        self.assertEqual(run.values("fraction"), [])


# ------------------------------------------------------------------------------
# S-curve table
# ------------------------------------------------------------------------------

def write_run(folder, bench, name, log, deck=""):
    run = folder / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "run.sp").write_text(deck)


def scurve_log(charge, cycles, hits, fraction=None):
    fraction = hits / cycles if fraction is None else fraction
    return (f"charge_e            =  {charge:e}\n"
            f"charge_e = {charge:.10e}\ncycles = {cycles:.10e}\n"
            f"hits = {hits:.10e}\nfraction = {fraction:.10e}\n")


class TestScurveTable(unittest.TestCase):

    def test_steps_span_two_sigma(self):
        steps = scurve_table.steps(525.0, 43.5, 9)
        self.assertEqual(len(steps), 9)
        self.assertAlmostEqual(steps[0], 438.0)
        self.assertAlmostEqual(steps[4], 525.0)
        self.assertAlmostEqual(steps[-1], 612.0)
        self.assertAlmostEqual(steps[1] - steps[0], 21.75)

    def test_centre_from_the_spread_log(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_run(folder, "spread", "tt", "secant_e = 5.2e+02\nthreshold_e = 5.2512e+02\n")
            self.assertAlmostEqual(scurve_table.centre(folder, "tt"), 525.12)
            with self.assertRaises(ValueError):
                scurve_table.centre(folder, "ff_hot")

    def run_counts(self, logs, cycles=40, expected=(500.0, 525.0)):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            for index, log in enumerate(logs):
                write_run(folder, "scurve", f"tt_qstep_e_{index}", log)
            return scurve_table.counts(folder, cycles, list(expected))

    def test_counts_in_charge_order(self):
        rows = self.run_counts([scurve_log(525.0, 40, 21), scurve_log(500.0, 40, 12)])
        self.assertEqual(rows, [(500.0, 40, 12, 0.3), (525.0, 40, 21, 0.525)])

    def test_missing_fraction_fails(self):
        log = scurve_log(525.0, 40, 21).replace("fraction", "Error: a hit level read neither low nor high\nx")
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12), log])

    def test_garbled_hits_fail(self):
        log = scurve_log(525.0, 40, 21).replace("hits = 2.1000000000e+01", "hits = 2.1O00e+01")
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12), log])

    def test_fraction_against_hits_fails(self):
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12), scurve_log(525.0, 40, 21, fraction=0.2625)])

    def test_short_run_fails(self):
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12), scurve_log(525.0, 20, 10)])

    def test_missing_step_fails(self):
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12)])

    def test_wrong_charge_fails(self):
        with self.assertRaises(ValueError):
            self.run_counts([scurve_log(500.0, 40, 12), scurve_log(550.0, 40, 30)])

    def test_record_holds_four_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "records" / "scurve_tt.csv"
            scurve_table.write_record(path, [(481.5, 40, 6, 0.15), (525.0, 40, 19, 0.475)])
            with path.open() as handle:
                rows = list(csv.reader(handle))
        self.assertEqual(rows[0], ["charge_e", "cycles", "hits", "fraction"])
        self.assertEqual(rows[1:], [["481.50", "40", "6", "0.1500"], ["525.00", "40", "19", "0.4750"]])

    def test_curve_is_the_model_phi(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "records" / "scurve_tt_phi.csv"
            scurve_table.write_curve(path, 525.0, 43.5)
            with path.open() as handle:
                rows = list(csv.DictReader(handle))
        charges = [float(row["charge_e"]) for row in rows]
        values = [float(row["probability"]) for row in rows]
        self.assertAlmostEqual(charges[0], 525.0 - 4 * 43.5, places=2)
        self.assertAlmostEqual(charges[-1], 525.0 + 4 * 43.5, places=2)
        self.assertAlmostEqual(values[len(values) // 2], 0.5, places=6)
        below = charges.index(min(charges, key=lambda charge: abs(charge - 481.5)))
        self.assertAlmostEqual(values[below], 0.158655, places=4)
        self.assertTrue(all(later >= earlier for earlier, later in zip(values, values[1:])))

    def test_seeded_fraction_counts_charges_above_q50(self):
        self.assertEqual(scurve_table.seeded_fraction(1000.0, 525.0, 43.5, 40), 1.0)
        self.assertEqual(scurve_table.seeded_fraction(0.0, 525.0, 43.5, 40), 0.0)
        values = scurve_pwl.deviations(40)
        expected = sum(1 for value in values if 481.5 + 43.5 * value > 525.0) / 40
        self.assertEqual(scurve_table.seeded_fraction(481.5, 525.0, 43.5, 40), expected)


# ------------------------------------------------------------------------------
# Leakage shifts
# ------------------------------------------------------------------------------

def spread_log(threshold, drift=-18.1):
    return f"drift_e = {drift:.10e}\nsecant_e = {threshold:.6e}\nthreshold_e = {threshold:.10e}\n"


def function_log(errors=0):
    return (f"decision_1 = 0.0000000000e+00\ndecision_2 = 1.0000000000e+00\n"
            f"decision_3 = 0.0000000000e+00\nerrors = {errors:.10e}\n")


FIXTURE_DARK = ".param ileak = 0\nidark    0 in dc {ileak}\n"


class TestLeakageShift(unittest.TestCase):

    def write_spread(self, folder, runs):
        for corner, (log, deck) in runs.items():
            write_run(folder, "spread", corner, log, deck)

    def test_shift_against_the_reference(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_spread(folder, {
                "ff_hot":     (spread_log(544.0), FIXTURE_DARK),
                "ff_hot_1pa": (spread_log(489.0), ".param ileak=1e-12\n" + FIXTURE_DARK + ".param ileak=1e-12\n"),
            })
            rows = leakage_shift.thresholds(folder, "ff_hot", ["ff_hot_1pa"])
        self.assertEqual(rows[0][1], 0.0)
        self.assertAlmostEqual(rows[1][1], 1e-12)
        self.assertAlmostEqual(rows[1][4], -55.0)
        self.assertAlmostEqual(rows[1][5], 54.93, places=2)

    def test_fixture_value_last_means_no_override(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "run.sp"
            deck.write_text(".param ileak=1e-12\n" + FIXTURE_DARK)
            self.assertEqual(leakage_shift.dark_current(deck), 0.0)
            deck.write_text(FIXTURE_DARK + ".param ileak=0.1p\n")
            self.assertAlmostEqual(leakage_shift.dark_current(deck), 1e-13)

    def test_reference_with_dark_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_spread(folder, {"ff_hot": (spread_log(544.0), FIXTURE_DARK + ".param ileak=1e-13\n")})
            with self.assertRaises(ValueError):
                leakage_shift.thresholds(folder, "ff_hot", [])

    def test_missing_threshold_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_spread(folder, {
                "ff_hot":     (spread_log(544.0), FIXTURE_DARK),
                "ff_hot_1pa": ("drift_e = 1.2e+01\nsecant_e = 4.9e+02\n", FIXTURE_DARK + ".param ileak=1e-12\n"),
            })
            with self.assertRaises(ValueError):
                leakage_shift.thresholds(folder, "ff_hot", ["ff_hot_1pa"])

    def test_garbled_dark_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "run.sp"
            deck.write_text(FIXTURE_DARK + ".param ileak={1e-12}\n")
            with self.assertRaises(ValueError):
                leakage_shift.dark_current(deck)
            deck.write_text("idark    0 in dc 1e-12\n")
            with self.assertRaises(ValueError):
                leakage_shift.dark_current(deck)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_spread(folder, {"ff_hot": (spread_log(544.0), FIXTURE_DARK)})
            with self.assertRaises(ValueError):
                leakage_shift.thresholds(folder, "ff_hot", ["ff_hot_1pa"])

    def test_function_decisions(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_run(folder, "function", "ff_hot_1pa", function_log(), FIXTURE_DARK + ".param ileak=1e-12\n")
            self.assertEqual(leakage_shift.decisions(folder, "ff_hot_1pa"), (1e-12, 0.0, 1.0, 0.0, 0.0))

    def test_function_without_decisions_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_run(folder, "function", "ff_hot_1pa", "cin_ff = 6.2e+01\nError: a count bit read neither 0 nor 1\n",
                      FIXTURE_DARK + ".param ileak=1e-12\n")
            with self.assertRaises(ValueError):
                leakage_shift.decisions(folder, "ff_hot_1pa")


if __name__ == "__main__":
    unittest.main()
