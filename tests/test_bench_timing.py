# ==============================================================================
# test_bench_timing.py : settle and function bench measures on stand-ins
# ==============================================================================

import functools
import math
import re
import unittest

from test_bench_figures import PARAM, settings, spice_number
from test_bench_measures import CASES, QE, run_deck

BENCH = CASES.parent.parent / "bench"


def plain_params(path):
    # the .param lines of a bench file that hold plain numbers
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line)
        if match:
            try:
                values[match.group(1)] = spice_number(match.group(2))
            except ValueError:
                continue
    return values


TICKS = plain_params(BENCH / "settle_phases.spice")
TAU_TIMING = plain_params(BENCH / "settle_tau_measure.spice")

EDGE_S = 2e-9
STEP_S = 2e-9
MODEL_STEP_S = 0.05e-9
MODEL_STOP_S = 0.8e-6
BAND = 1e-3
VRESET = 0.45
FULL_SCALE_E = 1e5
RELEASE_EQ_S = TICKS["tick_eq"]
RELEASE_RST_S = TICKS["tick_rst"]
RELEASE_OOS1_S = TICKS["tick_oos1"]
RELEASE_OOS2_S = TICKS["tick_oos2"]
STRETCH_S = 3e-6
EXTRA_S = 2 * STRETCH_S - (RELEASE_OOS2_S - RELEASE_RST_S)
STROBE_US = 9.8
READ_S = STROBE_US * 1e-6 - 4e-9

TAU_GRID_S = 2e-9
TAU_PULSE_S = 40e-9
TAU_LEAST_POINTS = 20
TAU_HOLD_TAUS = 3
BUMP_DELAY_S = 120e-9
CLOSED_SCALE_US = 4

CIN_TOLERANCE = 0.001
COUNT_TOLERANCE = 1e-6
ELECTRON_TOLERANCE_E = 0.05
TAU_TOLERANCE = 0.02
RESISTANCE_TOLERANCE = 0.005

SLOPE = re.compile(r"^set probe_slope_value = (\S+)$", re.MULTILINE)

# ------------------------------------------------------------------------------
# Settle stand-ins
# ------------------------------------------------------------------------------
# The input and stage-1 outputs of settle_core.spice are integrated here from
# the cycle start, after a hit and after an empty cycle, at the deck's own rst
# release where it sets one, with exact exponential
# steps of 50 ps. Stage 2 has a gain of zero until its input is released, so
# its outputs only recover from the eq tick. In the long phases every node of
# these decks settles to its level (the input to vreset), and to ground in the
# eq phase. A node's time is the last 2 ns grid point outside 0.1 % of either.

def phase_level(time, fall, vdd):
    # high from the cycle start until fall, with 2 ns edges
    if time < EDGE_S:
        return vdd * time / EDGE_S
    if time < fall:
        return vdd
    if time < fall + EDGE_S:
        return vdd * (1 - (time - fall) / EDGE_S)
    return 0.0


def stand_in_outputs(p):
    return {
        "o1p": (p["level1p"], p["gain1p"], p["tau1p"], p["eq1_on"]),
        "o1n": (p["level1n"], p["gain1n"], p["tau1n"], p["eq1_on"]),
        "o2p": (p["level2p"], 0.0, p["tau2"], p["eq2_on"]),
        "o2n": (p["level2n"], 0.0, p["tau2"], p["eq2_on"]),
    }


def integrate(deck, hit):
    p = settings(deck)
    vdd = p["vdd"]
    outputs = stand_in_outputs(p)
    clamp = lambda value: max(0.0, min(vdd, value))
    release_rst = p.get("tick_rst", RELEASE_RST_S)
    vin = VRESET + (FULL_SCALE_E * QE / p["cin"] if hit else 0.0)
    state = {name: clamp(level + gain * (vin - VRESET))
             for name, (level, gain, _, _) in outputs.items()}
    traces = {name: [] for name in ["in", *outputs]}
    per_point = round(STEP_S / MODEL_STEP_S)
    for index in range(round(MODEL_STOP_S / MODEL_STEP_S) + 1):
        if index % per_point == 0:
            traces["in"].append(vin)
            for name in outputs:
                traces[name].append(state[name])
        time = (index + 0.5) * MODEL_STEP_S
        rate = phase_level(time, release_rst, vdd) / vdd / p["input_tau"]
        vin = VRESET + (vin - VRESET) * math.exp(-rate * MODEL_STEP_S)
        eq = phase_level(time, RELEASE_EQ_S, vdd)
        for name, (level, gain, tau, eq_on) in outputs.items():
            target = (1 - eq_on * eq / vdd) * clamp(level + gain * (vin - VRESET))
            state[name] = target + (state[name] - target) * math.exp(-MODEL_STEP_S / tau)
    return traces


def last_outside(trace, reference):
    late = 0.0
    for index, (value, wanted) in enumerate(zip(trace, reference)):
        if abs(value - wanted) > BAND * abs(wanted):
            late = index * STEP_S
    return late


@functools.lru_cache(maxsize=None)
def settle_model(deck):
    # times against the empty cycle, the long phases and both, for each node
    p = settings(deck)
    after_hit, after_empty = integrate(deck, True), integrate(deck, False)
    levels = {name: values[0] for name, values in stand_in_outputs(p).items()}
    levels["in"] = VRESET
    times = {}
    for name, trace in after_hit.items():
        held = name != "in" and (p["eq1_on"] if name.startswith("o1") else p["eq2_on"])
        settled = [0.0 if held and index * STEP_S < RELEASE_EQ_S else levels[name]
                   for index in range(len(trace))]
        early = last_outside(trace, after_empty[name])
        long = last_outside(trace, settled)
        times[name] = {"early": early, "long": long, "both": max(early, long)}
    return times


# ------------------------------------------------------------------------------
# Latch-input error stand-ins
# ------------------------------------------------------------------------------
# In settle_strobe_core.spice, lp - ln grows from the oos2 release by
# memory_gain * mem + residue_v * exp(-closed / 4) each microsecond. mem is
# the peak of the input above vreset (the full-scale hit or nothing), and
# closed is the time that oos1 has been closed since time zero, in
# microseconds. Each 2 ns edge counts for half its length.

def strobe_readings(deck):
    # lp - ln of the hit, empty and long-phase cycles at their reads, and the
    # latch-input change per electron
    p = settings(deck)
    slope = float(SLOPE.search((CASES / deck).read_text()).group(1))
    grown_us = (READ_S - RELEASE_OOS2_S - EDGE_S / 2) * 1e6
    closed_real_us = (2 * RELEASE_OOS1_S + EDGE_S / 2) * 1e6
    closed_long_us = (RELEASE_OOS1_S + EDGE_S / 2 + 3 * STRETCH_S) * 1e6
    peak = FULL_SCALE_E * QE / p["cin"]
    empty = grown_us * p["residue_v"] * math.exp(-closed_real_us / CLOSED_SCALE_US)
    hit = empty + grown_us * p["memory_gain"] * peak
    long = grown_us * p["residue_v"] * math.exp(-closed_long_us / CLOSED_SCALE_US)
    return hit, empty, long, slope * QE


def strobe_errors_e(deck):
    # settle_memory_e and settle_residue_e
    hit, empty, long, per_electron = strobe_readings(deck)
    return (hit - empty) / per_electron, (hit - long) / per_electron


# ------------------------------------------------------------------------------
# Function stand-ins
# ------------------------------------------------------------------------------
# The counts are read in cycles 0 to 3. Cycle 2 holds the hit.

FUNCTION_STAND_INS = {
    #                             cin     cin_vthr  counts
    "function_pass.sp":           (75e-15, 0.0,      (7, 7, 8, 8)),
    "function_empty_counted.sp":  (60e-15, 6e-15,    (3, 4, 5, 5)),
    "function_hit_late.sp":       (90e-15, 0.0,      (11, 11, 11, 12)),
}

HIT_CYCLE = 2


def expected_decisions(deck):
    counts = FUNCTION_STAND_INS[deck][2]
    return [counts[cycle] - counts[cycle - 1] for cycle in (1, 2, 3)]


def expected_errors(deck):
    decisions = expected_decisions(deck)
    wanted = [1 if cycle == HIT_CYCLE else 0 for cycle in (1, 2, 3)]
    return sum(decision != want for decision, want in zip(decisions, wanted))


def finite_values(run, name):
    return [value for value in run.values(name) if math.isfinite(value)]


class StandInChecks:
    """Checks shared by the stand-in cases. DECKS lists the decks that must run clean."""

    DECKS = []

    def test_runs_clean(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                self.assert_clean(run_deck(deck))

    def assert_clean(self, run):
        self.assertEqual(run.failed_measures(), [], run.deck)
        self.assertEqual(run.errors(), [], run.deck)

    def assert_failed(self, run, name):
        self.assertEqual(finite_values(run, name), [],
                         f"{run.deck}: {name} printed from a failed step")
        shown = run.errors() + run.failed_measures()
        self.assertNotEqual(shown, [], f"{run.deck}: no error and no failed measure")


# ------------------------------------------------------------------------------
# Settle times
# ------------------------------------------------------------------------------

class TestSettle(StandInChecks, unittest.TestCase):

    KNOWN = ["settle_o1p_slower.sp", "settle_o1n_slower.sp", "settle_memory.sp"]
    DECKS = KNOWN + ["settle_drift.sp"]

    def assert_time(self, run, name, expected_s):
        measured_s = run.value(f"settle_{name}_us") * 1e-6
        self.assertLessEqual(abs(measured_s - expected_s), STEP_S + 0.5e-9,
                             f"{run.deck} {name}: {measured_s} against {expected_s}")

    def test_node_times(self):
        for deck in self.KNOWN:
            run = run_deck(deck)
            for name, times in settle_model(deck).items():
                with self.subTest(deck=deck, name=name):
                    self.assert_time(run, name, times["both"])

    def test_quiet_nodes(self):
        # ibias and vbp are fixed sources and stage 2 settles before oos2.
        for deck in self.KNOWN:
            run = run_deck(deck)
            for name in ("ibias", "vbp", "lp", "ln"):
                with self.subTest(deck=deck, name=name):
                    self.assertEqual(run.value(f"settle_{name}_us"), 0.0)

    def check_slowest(self, deck, slower, faster):
        # case strength
        times = settle_model(deck)
        self.assertGreater(times[slower]["both"] - times[faster]["both"], 10 * STEP_S)
        run = run_deck(deck)
        self.assertEqual(run.value("settle_us"), run.value(f"settle_{slower}_us"))
        self.assert_time(run, slower, times[slower]["both"])

    def test_slowest_node_o1p(self):
        self.check_slowest("settle_o1p_slower.sp", "o1p", "o1n")

    def test_slowest_node_o1n(self):
        self.check_slowest("settle_o1n_slower.sp", "o1n", "o1p")

    def test_settle_is_the_slowest_node(self):
        names = ["in", "ibias", "vbp", "o1p", "o1n", "o2p", "o2n", "lp", "ln"]
        for deck in self.KNOWN + ["settle_stage2_slow.sp"]:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                slowest = max(run.value(f"settle_{name}_us") for name in names)
                self.assertEqual(run.value("settle_us"), slowest)

    def test_either_reference(self):
        # case strength
        # On o1p the hit outlasts the recovery from the eq tick, so the empty
        # cycle sees it longer, and on o1n the long phases do. A bench that
        # took one reference alone would miss one of them by over 10 steps.
        times = settle_model("settle_memory.sp")
        self.assertGreater(times["o1p"]["early"] - times["o1p"]["long"], 10 * STEP_S)
        self.assertGreater(times["o1n"]["long"] - times["o1n"]["early"], 10 * STEP_S)
        run = run_deck("settle_memory.sp")
        self.assert_time(run, "o1p", times["o1p"]["both"])
        self.assert_time(run, "o1n", times["o1n"]["both"])

    def test_input_drift_is_not_settling(self):
        # case strength
        # Over the 5.2 us that the long phases add, 1 mV/us moves the input
        # by ten times its band, so a raw comparison would count it.
        drift = settings("settle_drift.sp")["drift"]
        self.assertGreater(drift * EXTRA_S, 10 * BAND * VRESET)
        self.assertEqual(settings("settle_memory.sp")["drift"], 0)

        # The drift has run for a whole cycle when the reset closes, so the
        # input starts up to 2.5 ns further away.
        still, drifting = run_deck("settle_memory.sp"), run_deck("settle_drift.sp")
        self.assertLessEqual(abs(drifting.value("settle_us") - still.value("settle_us")),
                             STEP_S * 1e6 + 1e-6)
        for name in ("in", "o1p", "o1n", "o2p", "o2n", "lp", "ln"):
            with self.subTest(name=name):
                self.assertLessEqual(abs(drifting.value(f"settle_{name}_us")
                                         - still.value(f"settle_{name}_us")),
                                     2 * STEP_S * 1e6 + 1e-6)

    def check_stored_error(self, deck, stage_output):
        # The unsettled stage is still outside its band at the oos2 release,
        # where its comparison ends, and the latch inputs then differ from the
        # long phases up to the strobe.
        run = run_deck(deck)
        self.assertAlmostEqual(run.value(f"settle_{stage_output}_us"), 1.0, delta=STEP_S * 1e6 + 1e-6)
        for name in ("lp", "ln", ""):
            with self.subTest(name=name):
                figure = f"settle_{name}_us" if name else "settle_us"
                self.assertAlmostEqual(run.value(figure), STROBE_US, delta=STEP_S * 1e6)

    def test_stage_two_slower_than_its_phase(self):
        self.check_stored_error("settle_stage2_slow.sp", "o2p")

    def test_stage_one_unsettled_at_oos2(self):
        self.check_stored_error("settle_cl1_slow.sp", "o1p")

    def test_no_full_scale_hit(self):
        self.assert_failed(run_deck("settle_no_hit.sp"), "settle_us")

    def test_missing_latch_input(self):
        run = run_deck("settle_no_lp.sp")
        self.assert_failed(run, "settle_us")
        self.assert_failed(run, "settle_lp_us")


# ------------------------------------------------------------------------------
# Latch-input error in electrons
# ------------------------------------------------------------------------------

class TestSettleElectrons(StandInChecks, unittest.TestCase):

    DECKS = ["settle_strobe_error.sp", "settle_strobe_inverted.sp"]

    def test_memory_and_residue(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            memory_e, residue_e = strobe_errors_e(deck)
            for name, expected in (("settle_memory_e", memory_e), ("settle_residue_e", residue_e)):
                with self.subTest(deck=deck, name=name):
                    self.assertAlmostEqual(run.value(name), expected, delta=ELECTRON_TOLERANCE_E)

    def test_case_strength(self):
        # case strength
        # The two references differ by over 10 e in each deck, and the second
        # deck has a negative slope, so a swapped reference, a lost sign or a
        # slope taken by its magnitude misses by far more than the tolerance.
        # The long-phase cycle holds over 5 e at its own read and nothing at
        # the real cycle's read time, when its oos2 is still closed, so a read
        # that is not aligned on the oos2 release misses too.
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                memory_e, residue_e = strobe_errors_e(deck)
                _, _, long, per_electron = strobe_readings(deck)
                self.assertGreater(abs(memory_e - residue_e), 10)
                self.assertGreater(min(abs(memory_e), abs(residue_e)), 10)
                self.assertGreater(abs(long / per_electron), 5)
        self.assertGreater(strobe_errors_e("settle_strobe_error.sp")[0], 0)
        self.assertLess(strobe_errors_e("settle_strobe_inverted.sp")[0], 0)

    def test_missing_slope(self):
        for deck in ("settle_strobe_no_slope.sp", "settle_strobe_nan_slope.sp"):
            run = run_deck(deck)
            for name in ("settle_memory_e", "settle_residue_e"):
                with self.subTest(deck=deck, name=name):
                    self.assert_failed(run, name)


# ------------------------------------------------------------------------------
# Reset-configuration time constants
# ------------------------------------------------------------------------------
# Every line of settle_tau_fixture.spice is a first-order RC, so each figure is
# the deck's own time constant and oos2_kohm is r_switch.

TAU_FIGURES = {
    "tau1_ns":      "tau_stage1",
    "tau2_ns":      "tau_stage2",
    "ibias_tau_ns": "tau_ibias",
    "vbp_tau_ns":   "tau_vbp",
}


class TestSettleTau(StandInChecks, unittest.TestCase):

    DECKS = ["settle_tau_stage1_slower.sp", "settle_tau_stage2_slower.sp"]

    def assert_tau(self, run, figure):
        expected_ns = settings(run.deck)[TAU_FIGURES[figure]] * 1e9
        self.assertLess(abs(run.value(figure) / expected_ns - 1), TAU_TOLERANCE,
                        f"{run.deck} {figure}: {run.value(figure)} against {expected_ns}")

    def test_time_constants(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            for figure in TAU_FIGURES:
                with self.subTest(deck=deck, figure=figure):
                    self.assert_tau(run, figure)

    def test_on_resistance(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                expected_kohm = settings(deck)["r_switch"] / 1e3
                measured_kohm = run_deck(deck).value("oos2_kohm")
                self.assertLess(abs(measured_kohm / expected_kohm - 1), RESISTANCE_TOLERANCE)

    def test_pairs_in_both_orders(self):
        # case strength
        # Each pair differs by a factor of 2, one way in each deck, so figures
        # that swapped their traces would miss by 100 % in both.
        first, second = (settings(deck) for deck in self.DECKS)
        for slower, faster in (("tau_stage1", "tau_stage2"), ("tau_ibias", "tau_vbp")):
            with self.subTest(pair=(slower, faster)):
                self.assertGreaterEqual(first[slower], 2 * first[faster])
                self.assertGreaterEqual(second[faster], 2 * second[slower])
        self.assertNotEqual(first["r_switch"], second["r_switch"])

    def test_missing_node(self):
        run = run_deck("settle_tau_no_o1n.sp")
        self.assert_failed(run, "tau1_ns")
        for figure in ("tau2_ns", "ibias_tau_ns", "vbp_tau_ns"):
            with self.subTest(figure=figure):
                self.assert_tau(run, figure)

    def test_overshoot(self):
        # case strength
        # A series RLC of damping 0.6 overshoots by 9.5 %, three times the
        # band that the decay must keep after the window.
        p = settings("settle_tau_overshoot.sp")
        damping = 0.5 * 1e3 * math.sqrt(p["tau_stage1"] / 1e3 / p["l_stage1"])
        self.assertGreater(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), 0.09)
        run = run_deck("settle_tau_overshoot.sp")
        self.assert_failed(run, "tau1_ns")
        self.assert_tau(run, "tau2_ns")

    def test_not_monotonic(self):
        # case strength
        # The second kick takes a tenth of the first off vbp again, inside the
        # window from 30 % to 3 %.
        p, fixture = settings("settle_tau_bump.sp"), settings("settle_tau_fixture.spice")
        first_kick = FULL_SCALE_E * QE / fixture["c_input"] * fixture["c_kick"]
        self.assertGreater(p["q_bump"] / first_kick, 0.09)
        self.assertLess(math.log(1 / 0.3) * p["tau_vbp"], BUMP_DELAY_S)
        self.assertGreater(math.log(1 / 0.03) * p["tau_vbp"], BUMP_DELAY_S)
        run = run_deck("settle_tau_bump.sp")
        self.assert_failed(run, "vbp_tau_ns")
        self.assert_tau(run, "ibias_tau_ns")

    def test_too_few_points(self):
        # case strength
        # From 30 % to 3 % takes ln(10) time constants.
        tau = settings("settle_tau_fast.sp")["tau_stage2"]
        self.assertLess(math.log(10) * tau / TAU_GRID_S, TAU_LEAST_POINTS)
        run = run_deck("settle_tau_fast.sp")
        self.assert_failed(run, "tau2_ns")
        self.assert_tau(run, "tau1_ns")

    def test_hold_too_short(self):
        # case strength
        # The decay reaches 3 % ln(1 / 0.03) time constants after the end of the
        # 40 ns kick, and the hold ends at test_off.
        tau = settings("settle_tau_slow.sp")["tau_stage2"]
        hold = TAU_TIMING["test_off"] - TAU_TIMING["kick_output"] - TAU_PULSE_S
        self.assertLess(hold - math.log(1 / 0.03) * tau, TAU_HOLD_TAUS * tau)
        run = run_deck("settle_tau_slow.sp")
        self.assert_failed(run, "tau2_ns")
        self.assert_tau(run, "tau1_ns")


# ------------------------------------------------------------------------------
# Function decisions
# ------------------------------------------------------------------------------

class TestFunction(StandInChecks, unittest.TestCase):

    DECKS = list(FUNCTION_STAND_INS)

    def test_charge_per_volt(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                cin, cin_vthr, _ = FUNCTION_STAND_INS[deck]
                expected_ff = (cin - cin_vthr) / 1e-15
                expected_mv = 500 * QE / (cin - cin_vthr) * 1e3
                self.assertLess(abs(run.value("cin_ff") / expected_ff - 1), CIN_TOLERANCE)
                self.assertLess(abs(run.value("vstep_mv") / expected_mv - 1), CIN_TOLERANCE)

    def test_threshold_set_at_stop(self):
        # vthr_set is read by the deck at 15 us, after the resume.
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                cin, cin_vthr, _ = FUNCTION_STAND_INS[deck]
                expected_mv = 500 * QE / (cin - cin_vthr) * 1e3
                step_mv = (run.value("vthr_set") - VRESET) * 1e3
                self.assertLess(abs(step_mv / expected_mv - 1), CIN_TOLERANCE)

    def test_decisions(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                run = run_deck(deck)
                for cycle, expected in zip((1, 2, 3), expected_decisions(deck)):
                    self.assertAlmostEqual(run.value(f"decision_{cycle}"), expected,
                                           delta=COUNT_TOLERANCE, msg=f"cycle {cycle}")

    def test_errors(self):
        # One deck for each count of errors: none, the empty cycle 1 counted,
        # and the hit counted in cycle 3 instead of cycle 2.
        for deck, expected in (("function_pass.sp", 0), ("function_empty_counted.sp", 1),
                               ("function_hit_late.sp", 2)):
            with self.subTest(deck=deck):
                self.assertEqual(expected_errors(deck), expected, "the case no longer has its errors")
                self.assertAlmostEqual(run_deck(deck).value("errors"), expected,
                                       delta=COUNT_TOLERANCE)

    def test_count_bit_not_wired(self):
        run = run_deck("function_no_count3.sp")
        self.assertIn("count_0", run.failed_measures())
        self.assert_failed(run, "errors")

    def test_unknown_count_bit(self):
        # The top bit sits at the bridges' 0.5 V for an unknown bit while the
        # low bits count right.
        self.assert_failed(run_deck("function_unknown_bit.sp"), "errors")


if __name__ == "__main__":
    unittest.main()
