# ==============================================================================
# test_bench_measures.py : bench measure code on behavioural stand-ins
# ==============================================================================

import functools
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
QE = 1.602177e-19
TIMEOUT_S = 120

THRESHOLD_TOLERANCE_E = 1.0
CIN_TOLERANCE = 0.01
CT_RATIO = 1.1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ------------------------------------------------------------------------------
# Stand-in settings
# ------------------------------------------------------------------------------
# These repeat the .param lines of each deck in tests/cases.

STAND_INS = {
    #                               cin     cin_vthr  gain  offset    trip
    "threshold_linear.sp":          (60e-15, 0.0,      10,   0.8e-3,   0.3e-3),
    "threshold_first_nearer.sp":    (60e-15, 0.0,      10,   -0.6e-3,  -0.15e-3),
    "threshold_second_nearer.sp":   (60e-15, 0.0,      10,   0.4e-3,   0.7e-3),
    "threshold_coupled.sp":         (60e-15, 6e-15,    8,    0.5e-3,   0.2e-3),
    "threshold_testmode.sp":        (75e-15, 0.0,      12,   0.25e-3,  0.2e-3),
    "threshold_testmode_cubic.sp":  (75e-15, 0.0,      12,   0.25e-3,  0.2e-3),
    "fail_second_search.sp":        (60e-15, 0.0,      10,   0.8e-3,   0.3e-3),
    "search_secant_above.sp":       (60e-15, 0.0,      10,   0.8e-3,   0.28e-3),
    "search_secant_below.sp":       (60e-15, 0.0,      10,   0.8e-3,   0.27e-3),
    "search_far_centred.sp":        (60e-15, 0.0,      10,   0.8e-3,   4e-3),
    "search_far_uncentred.sp":      (60e-15, 0.0,      10,   0.8e-3,   4e-3),
}

SEARCH_WINDOW_E = 80
SEARCH_STEPS = 8
SEARCH_TOLERANCE_E = 0.05


def expected_cin_ff(deck):
    cin, cin_vthr, _, _, _ = STAND_INS[deck]
    return (cin - cin_vthr) / 1e-15


def expected_cross_e(deck):
    cin, _, _, offset, _ = STAND_INS[deck]
    return 500 + offset * cin / QE


def expected_threshold_e(deck):
    cin, _, gain, offset, trip = STAND_INS[deck]
    return 500 + (offset + trip / gain) * cin / QE


# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------

class DeckRun:

    def __init__(self, deck, completed):
        self.deck = deck
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            self.figures.setdefault(match.group(1), []).append(value)

    def values(self, name):
        return self.figures.get(name, [])

    def finite_values(self, name):
        return [value for value in self.values(name) if math.isfinite(value)]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise AssertionError(
                f"{self.deck}: expected one '{name} = number' line, found {values}\n"
                f"{self.stderr[-2000:]}")
        return values[0]

    def last(self, name):
        # A figure that a measure prints is printed again by the final print
        # lines, so the last one counts.
        values = self.values(name)
        if not values:
            raise AssertionError(f"{self.deck}: no '{name} = number' line\n{self.stderr[-2000:]}")
        return values[-1]

    def failed_measures(self):
        return re.findall(r"meas\s+\w+\s+(\w+)\b.*failed!", self.stdout)

    def errors(self):
        # ngspice writes its own errors to stderr, and the measure code echoes
        # its checks to stdout. signoff reads both. An expression on a vector
        # that is missing is only a warning in ngspice, and voids a run in
        # signoff.
        lines = self.stderr.splitlines() + self.stdout.splitlines()
        return [line for line in lines if line.startswith("Error") or "aborted" in line
                or "is not available or has zero length" in line]


@functools.lru_cache(maxsize=None)
def run_deck(deck):
    # The deck is read in place, so its relative includes resolve against
    # tests/cases. ngspice runs in an empty folder with an empty init folder, to
    # avoid reading a .spiceinit from the user, the kit or the project.
    with tempfile.TemporaryDirectory(prefix="garpix_measure_") as folder:
        init = Path(folder) / "init"
        init.mkdir()
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
        completed = subprocess.run(
            ["ngspice", "-b", str(CASES / deck)],
            cwd=folder, env=environment, capture_output=True, text=True,
            timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    return DeckRun(deck, completed)


def expected_search_e(deck, centre_e):
    # The bisection counts a cycle whose charge lies above the threshold.
    threshold = expected_threshold_e(deck)
    low, high = centre_e - SEARCH_WINDOW_E, centre_e + SEARCH_WINDOW_E
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if middle > threshold:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def refine_e(q_three, m_three, q_point, m_point):
    return q_three - m_three * (q_three - q_point) / (m_three - m_point)


# ------------------------------------------------------------------------------
# Charge per volt and crossing
# ------------------------------------------------------------------------------

class TestChargePerVolt(unittest.TestCase):

    DECKS = ["threshold_linear.sp", "threshold_first_nearer.sp",
             "threshold_second_nearer.sp", "threshold_coupled.sp",
             "threshold_testmode.sp"]

    def test_cin_ff(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                expected = expected_cin_ff(deck)
                self.assertLess(abs(run.value("cin_ff") / expected - 1), CIN_TOLERANCE)

    def test_vstep_mv(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                expected = 500 * QE / (expected_cin_ff(deck) * 1e-15) * 1e3
                self.assertLess(abs(run.value("vstep_mv") / expected - 1), CIN_TOLERANCE)

    def test_latch_input_crossing(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                self.assertAlmostEqual(run.value("cross_e"), expected_cross_e(deck),
                                       delta=THRESHOLD_TOLERANCE_E)

    def test_coupling_is_taken_out(self):
        # 6 fF of the 60 fF go to vthr, so a 1 mV threshold step moves the
        # differential by 0.9 mV and the charge per volt reads 54 fF.
        run = run_deck("threshold_coupled.sp")
        self.assertAlmostEqual(run.value("cin_ff"), 54.0, delta=54.0 * CIN_TOLERANCE)


# ------------------------------------------------------------------------------
# Secant threshold
# ------------------------------------------------------------------------------

class TestThresholdSecant(unittest.TestCase):

    def assert_clean(self, run):
        self.assertEqual(run.failed_measures(), [], run.deck)
        self.assertEqual(run.errors(), [], run.deck)

    def assert_threshold(self, run, name="threshold_e", scale=1.0):
        self.assertAlmostEqual(run.value(name), expected_threshold_e(run.deck) / scale,
                               delta=THRESHOLD_TOLERANCE_E, msg=run.deck)

    def check_refinement(self, deck, first_nearer):
        run = run_deck(deck)
        self.assert_clean(run)
        expected = expected_threshold_e(deck)

        m_one = run.value("imbalance_one")
        m_two = run.value("imbalance_two")
        m_three = run.value("imbalance_three")
        q_one = run.value("cross_e")
        q_two = q_one + 20
        q_three = run.value("secant_e")
        self.assertEqual(abs(m_one) < abs(m_two), first_nearer,
                         "the case no longer puts the intended point nearer")

        # case strength
        # The cubic must be strong enough that both the plain secant and a
        # refinement against the farther point miss by more than the tolerance.
        far_e = refine_e(q_three, m_three, q_two, m_two) if first_nearer \
            else refine_e(q_three, m_three, q_one, m_one)
        self.assertGreater(abs(q_three - expected), THRESHOLD_TOLERANCE_E)
        self.assertGreater(abs(far_e - expected), THRESHOLD_TOLERANCE_E)

        self.assert_threshold(run)

    def test_linear_between_points(self):
        run = run_deck("threshold_linear.sp")
        self.assert_clean(run)
        self.assert_threshold(run)

    def test_first_point_nearer(self):
        self.check_refinement("threshold_first_nearer.sp", first_nearer=True)

    def test_second_point_nearer(self):
        self.check_refinement("threshold_second_nearer.sp", first_nearer=False)

    def test_vthr_coupling(self):
        run = run_deck("threshold_coupled.sp")
        self.assert_clean(run)
        self.assert_threshold(run)

    def test_input_leak(self):
        # 0.5 pA leaves the input from 1 us, 27.5 e by the strobe at 9.8 us. The
        # prelude's empty cycle takes the drift out of the charge per volt, and
        # the threshold rises by the leaked charge.
        run = run_deck("threshold_leaky_input.sp")
        self.assert_clean(run)
        leak_e = 0.5e-12 * (9.8e-6 - 1.0e-6) / QE
        self.assertLess(abs(run.value("cin_ff") / 60.0 - 1), CIN_TOLERANCE)
        self.assertAlmostEqual(run.value("drift_e"), -0.5e-12 * (6.9e-6 - 1.05e-6) / QE, delta=0.5)
        self.assertAlmostEqual(run.last("threshold_e"), expected_threshold_e("threshold_linear.sp") + leak_e,
                               delta=THRESHOLD_TOLERANCE_E)

    def check_test_mode(self, deck):
        # The stand-in's Ct is CT_RATIO times the design Ct. Converted with the
        # monitor, the test charge at threshold equals the direct one, and
        # converted with the design Ct it reads low by the same ratio.
        run = run_deck(deck)
        self.assert_clean(run)
        self.assert_threshold(run, "direct_e")
        self.assert_threshold(run, "test_e")
        self.assertAlmostEqual(run.value("ct_ff"), CT_RATIO * 2.168, delta=0.01 * 2.168)
        self.assertLess(run.value("error_pct"), 0.3)
        self.assertAlmostEqual(run.value("error_design_pct"), 100 * (1 - 1 / CT_RATIO), delta=0.3)

    def test_test_mode_after_direct(self):
        self.check_test_mode("threshold_testmode.sp")

    def test_test_mode_after_direct_cubic(self):
        # With a strong cubic term the search must start near its own threshold.
        self.check_test_mode("threshold_testmode_cubic.sp")


# ------------------------------------------------------------------------------
# Secant against the bisection
# ------------------------------------------------------------------------------

class TestSearchDifference(unittest.TestCase):

    def check_difference(self, deck, secant_above):
        run = run_deck(deck)
        self.assertEqual(run.failed_measures(), [], deck)
        self.assertEqual(run.errors(), [], deck)

        # case strength
        # The threshold sits at least 0.15 e from the middle of the last
        # 0.625 e step, on the named side, so the window centre may move by
        # the prelude's error without changing the step.
        threshold = expected_threshold_e(deck)
        search = expected_search_e(deck, expected_cross_e(deck))
        self.assertEqual(threshold > search, secant_above)
        self.assertGreater(abs(threshold - search), 0.15)

        self.assertAlmostEqual(run.value("search_e"),
                               expected_search_e(deck, run.value("cross_e")),
                               delta=SEARCH_TOLERANCE_E)
        self.assertAlmostEqual(run.value("threshold_e"), threshold, delta=SEARCH_TOLERANCE_E)
        self.assertEqual(run.value("threshold_e") > run.value("search_e"), secant_above)
        # The results pass between the includes in variables of six digits.
        self.assertAlmostEqual(run.value("difference_e"),
                               abs(run.value("threshold_e") - run.value("search_e")), delta=0.01)

    def test_secant_above(self):
        self.check_difference("search_secant_above.sp", secant_above=True)

    def test_secant_below(self):
        self.check_difference("search_secant_below.sp", secant_above=False)

    def test_window_on_the_secant(self):
        # The latch offset puts the threshold 150 e above the crossing, out of
        # a window centred there, and inside one centred on the secant.
        deck = "search_far_centred.sp"
        self.assertGreater(expected_threshold_e(deck) - expected_cross_e(deck), 1.5 * SEARCH_WINDOW_E)
        run = run_deck(deck)
        self.assertEqual(run.errors(), [], deck)
        self.assertAlmostEqual(run.value("threshold_e"), expected_threshold_e(deck), delta=SEARCH_TOLERANCE_E)

        # The window is centred on the secant, which lies within a thousandth
        # of an electron of the threshold, so the last step may fall on either
        # side of it. Either way the result is half a step from the threshold.
        half_step_e = SEARCH_WINDOW_E / 2 ** SEARCH_STEPS
        self.assertAlmostEqual(run.value("search_e"), expected_threshold_e(deck),
                               delta=half_step_e + SEARCH_TOLERANCE_E)
        self.assertLess(run.value("difference_e"), 0.625)

    def test_window_on_the_crossing_misses(self):
        run = run_deck("search_far_uncentred.sp")
        self.assertNotEqual(run.errors(), [])
        self.assertEqual(run.values("difference_e"), [])

    def test_latch_never_falls(self):
        # Without a strobe no cycle is counted, so the bisection runs to the
        # top of its window, which must not pass for a threshold.
        run = run_deck("search_fail_no_strobe.sp")
        self.assertNotEqual(run.errors(), [])
        self.assertEqual(run.values("search_e"), [])
        self.assertEqual(run.values("difference_e"), [])


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

class TestFailures(unittest.TestCase):

    def test_latch_never_falls(self):
        run = run_deck("fail_no_strobe.sp")
        self.assertIn("low_one", run.failed_measures())
        self.assertNotEqual(run.errors(), [])
        self.assertEqual(run.values("secant_e"), [])
        self.assertEqual(run.values("threshold_e"), [])

    def test_charge_gives_no_input_change(self):
        run = run_deck("fail_no_input.sp")
        self.assertNotEqual(run.errors(), [])
        for name in ("cin_ff", "vstep_mv", "cross_e", "secant_e", "threshold_e"):
            with self.subTest(name=name):
                finite = [value for value in run.values(name) if math.isfinite(value)]
                self.assertEqual(finite, [], f"{name} printed from a failed probe")

    def test_second_search_without_strobe(self):
        run = run_deck("fail_second_search.sp")
        self.assertAlmostEqual(run.value("direct_e"), expected_threshold_e(run.deck),
                               delta=THRESHOLD_TOLERANCE_E)
        self.assertIn("low_three", run.failed_measures())
        self.assertNotEqual(run.errors(), [])
        self.assertEqual(run.values("threshold_e"), [])

    def test_second_search_prints_no_stale_secant(self):
        # Every vector of the first search stays in the const plot, and a let
        # that fails keeps the old value. The failed search must not print a
        # secant estimate rebuilt from them.
        run = run_deck("fail_second_search.sp")
        self.assertEqual(len(run.values("secant_e")), 1,
                         f"secant_e lines: {run.values('secant_e')}")


if __name__ == "__main__":
    unittest.main()
