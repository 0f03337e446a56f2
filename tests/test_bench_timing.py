# ==============================================================================
# test_bench_timing.py : settle and function bench measures on stand-ins
# ==============================================================================

import collections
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
SETTLE_FIXTURE = plain_params(CASES / "settle_fixture.spice")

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

COUPLING_F = 200e-15
STAGE_TWO_F = 20e-15
SWITCH_ON_V = 0.65
SWITCH_OFF_V = 0.55

CYCLE_S = TICKS["tc"]
HOLD_S = 5e-6
FIT_FROM_S = 3e-6
FIT_TO_S = 4.9e-6
HELD_READ_S = HOLD_S + READ_S - RELEASE_OOS2_S
LATCH_SHARE = 100e-15 / 110e-15
STORE_F = 1e-12
AGREEMENT_V = 1e-5

TAU_GRID_S = 2e-9
TAU_PULSE_S = 40e-9
TAU_LEAST_POINTS = 20
TAU_HOLD_TAUS = 3
BUMP_DELAY_S = 120e-9
CLOSED_SCALE_US = 4

CIN_TOLERANCE = 0.001
COUNT_TOLERANCE = 1e-6
ELECTRON_TOLERANCE_E = 0.05
STORED_TOLERANCE = 0.002
SETTLED_SHARE_PCT = 0.01
TAU_TOLERANCE = 0.02
RESISTANCE_TOLERANCE = 0.005

SLOPE = re.compile(r"^set probe_slope_value = (\S+)$", re.MULTILINE)

# ------------------------------------------------------------------------------
# Settle stand-ins
# ------------------------------------------------------------------------------
# The input and stage-1 outputs of settle_core.spice are integrated here from
# the cycle start, after a hit and after an empty cycle, at the deck's own rst
# release where it sets one, with exact exponential
# steps of 50 ps. Stage 2 starts from the charge that the first cycle left on
# its floating inputs, the threshold step through cthr and the hit through
# Cc1. That charge still follows thr, oos1 and stage 1 until oos1 closes the
# storage switches, 1.08 ns into the cycle, and stage 2 then sees no input up
# to the end of the model, so its outputs only recover from the eq tick. In
# the long phases every node of these decks settles to its level (the input
# to vreset), and to ground in the eq phase. A node's time is the last 2 ns
# grid point outside 0.1 % of either.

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
        "o2p": (p["level2p"], p["gain2p"], p["tau2"], p["eq2_on"]),
        "o2n": (p["level2n"], p["gain2n"], p["tau2"], p["eq2_on"]),
    }


def integrate(deck, hit):
    p = settings(deck)
    vdd = p["vdd"]
    outputs = stand_in_outputs(p)
    clamp = lambda value: max(0.0, min(vdd, value))
    release_rst = p.get("tick_rst", RELEASE_RST_S)
    vin = VRESET + (FULL_SCALE_E * QE / p["cin"] if hit else 0.0)
    cthr, cinj = SETTLE_FIXTURE["cthr"], p["cinj"]
    positive_f = COUPLING_F + STAGE_TWO_F + cinj + cthr
    negative_f = COUPLING_F + STAGE_TWO_F
    closing_s = EDGE_S * SWITCH_ON_V / vdd

    # stage-2 inputs left by the first cycle
    start = {name: clamp(level + gain * (vin - VRESET))
             for name, (level, gain, _, _) in outputs.items() if name.startswith("o1")}
    left_p = (COUPLING_F * (start["o1p"] - p["level1p"]) + cthr * vdd
              - cinj * SWITCH_OFF_V) / positive_f
    left_n = COUPLING_F * (start["o1n"] - p["level1n"]) / negative_f

    def stage_two_input(time):
        # i2p - i2n until the storage switches close
        if time >= closing_s:
            return 0.0
        line = vdd * time / EDGE_S
        moved_p = (COUPLING_F * (state["o1p"] - start["o1p"]) + cthr * (line - vdd)
                   + cinj * line) / positive_f
        moved_n = COUPLING_F * (state["o1n"] - start["o1n"]) / negative_f
        return left_p + moved_p - left_n - moved_n

    state = dict(start)
    for name in ("o2p", "o2n"):
        level, gain, _, _ = outputs[name]
        state[name] = clamp(level + gain * (left_p - left_n))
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
        drive = {"o1p": vin - VRESET, "o1n": vin - VRESET}
        drive["o2p"] = drive["o2n"] = stage_two_input(time)
        for name, (level, gain, tau, eq_on) in outputs.items():
            target = (1 - eq_on * eq / vdd) * clamp(level + gain * drive[name])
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
# Stored-error stand-ins
# ------------------------------------------------------------------------------
# In settle_stored_core.spice, o2p - o2n is gain2 times the input against the
# threshold since the oos1 storage, plus a disturbance that decays from the
# middle of the oos1 edge. The first cycle ends on the threshold step, the hit
# and its drift, and the held cycle settles on the drift line of its own oos1
# release, so the step holds the drift of the 9 us from the real release to
# the cycle start. The latch inputs keep o2p - o2n through Cc2 from the
# moment the oos2 switches open.

STORED_FIGURES = ["settle_stored_pct", "settle_stored_us",
                  "settle_stored_hit_pct", "settle_stored_empty_pct",
                  "settle_stored_hit_us", "settle_stored_empty_us",
                  "settle_step_hit_mv", "settle_step_empty_mv",
                  "settle_stored_hit_e", "settle_stored_empty_e"]

CASE_HITS = (("hit", True), ("empty", False))

StoredCase = collections.namedtuple("StoredCase", "step share late latch")


def reset_step(deck, hit):
    p = settings(deck)
    signal = FULL_SCALE_E * QE / p["cin"] if hit else 0.0
    return p["gain2"] * (signal - p["thr_v"] + p["drift"] * (CYCLE_S - RELEASE_OOS2_S))


def stored_case(deck, hit):
    # reset step (V), stored share (%), last time outside (s) and latch-input
    # error against the held cycle (V)
    p = settings(deck)
    amplitude, tau = (p["dist_hit"], p["tau_hit"]) if hit else (p["dist_empty"], p["tau_empty"])
    release = RELEASE_OOS1_S + EDGE_S / 2
    opening = EDGE_S * (1 - SWITCH_OFF_V / p["vdd"])

    def disturbance(time):
        return amplitude * math.exp(-(time - release) / tau)

    step = reset_step(deck, hit)
    share = 100 * disturbance(RELEASE_OOS2_S) / step
    crossing = release + tau * math.log(abs(amplitude) / (BAND * abs(step)))
    late = (math.ceil(crossing / STEP_S) - 1) * STEP_S
    real = disturbance(READ_S) - disturbance(RELEASE_OOS2_S + opening)
    held = disturbance(HELD_READ_S) - disturbance(HOLD_S + opening)
    return StoredCase(step, share, late, LATCH_SHARE * (real - held))


def probe_per_electron(deck):
    return float(SLOPE.search((CASES / deck).read_text()).group(1)) * QE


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

    def test_reset_step(self):
        # The held cycle settles at the stage-2 levels, and stage 2 has settled
        # long before oos2, so nothing is stored and both reads agree.
        for deck in self.KNOWN:
            p = settings(deck)
            run = run_deck(deck)
            for case, hit in CASE_HITS:
                traces = integrate(deck, hit)
                start = traces["o2p"][0] - traces["o2n"][0]
                expected_mv = (start - (p["level2p"] - p["level2n"])) * 1e3
                with self.subTest(deck=deck, case=case):
                    self.assertLess(abs(run.value(f"settle_step_{case}_mv") / expected_mv - 1),
                                    STORED_TOLERANCE)
                    self.assertAlmostEqual(run.value(f"settle_stored_{case}_pct"), 0,
                                           delta=SETTLED_SHARE_PCT)
                    self.assertAlmostEqual(run.value(f"settle_stored_{case}_e"), 0,
                                           delta=ELECTRON_TOLERANCE_E)

    def test_threshold_step_strength(self):
        # case strength
        # The threshold step alone leaves 100 mV, and the hit of
        # settle_memory.sp drives stage 2 to the rails. A latch read of the
        # held cycle at the real read time, with its oos2 still closed, would
        # miss by the threshold step on lp - ln.
        p = settings("settle_memory.sp")
        empty, hit = integrate("settle_memory.sp", False), integrate("settle_memory.sp", True)
        threshold_v = empty["o2p"][0] - empty["o2n"][0] - (p["level2p"] - p["level2n"])
        self.assertGreater(threshold_v, 0.09)
        self.assertEqual(hit["o2p"][0] - hit["o2n"][0], p["vdd"])
        self.assertGreater(threshold_v * LATCH_SHARE / probe_per_electron("settle_memory.sp"), 100)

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

    def test_stored_error_cancels(self):
        # lp - ln grows at the same rate from each cycle's own oos2 release,
        # so the held cycle read at its own time holds what the real one does.
        for deck in self.DECKS:
            run = run_deck(deck)
            for name in ("settle_stored_hit_e", "settle_stored_empty_e"):
                with self.subTest(deck=deck, name=name):
                    self.assertAlmostEqual(run.value(name), 0, delta=ELECTRON_TOLERANCE_E)

    def test_stored_error_strength(self):
        # case strength
        # The held cycle still has oos2 closed at the real read time, so a
        # read there would take the whole growth, over 10 e in each case.
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                hit, empty, _, per_electron = strobe_readings(deck)
                self.assertGreater(min(abs(hit), abs(empty)) / abs(per_electron), 10)

    def test_missing_slope(self):
        for deck in ("settle_strobe_no_slope.sp", "settle_strobe_nan_slope.sp"):
            run = run_deck(deck)
            for name in ("settle_memory_e", "settle_residue_e"):
                with self.subTest(deck=deck, name=name):
                    self.assert_failed(run, name)


# ------------------------------------------------------------------------------
# Error stored at the oos2 release
# ------------------------------------------------------------------------------

class TestSettleStored(StandInChecks, unittest.TestCase):

    ORDERS = ["settle_stored_hit_larger.sp", "settle_stored_empty_larger.sp"]
    DECKS = ORDERS + ["settle_stored_drift.sp"]

    def assert_ratio(self, run, name, expected):
        measured = run.value(name)
        self.assertLess(abs(measured / expected - 1), STORED_TOLERANCE,
                        f"{run.deck} {name}: {measured} against {expected}")

    def test_steps(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            for case, hit in CASE_HITS:
                with self.subTest(deck=deck, case=case):
                    self.assert_ratio(run, f"settle_step_{case}_mv", stored_case(deck, hit).step * 1e3)

    def test_shares(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            for case, hit in CASE_HITS:
                with self.subTest(deck=deck, case=case):
                    self.assert_ratio(run, f"settle_stored_{case}_pct", stored_case(deck, hit).share)

    def test_times(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            for case, hit in CASE_HITS:
                with self.subTest(deck=deck, case=case):
                    measured_s = run.value(f"settle_stored_{case}_us") * 1e-6
                    self.assertLessEqual(abs(measured_s - stored_case(deck, hit).late),
                                         STEP_S + 0.5e-9)

    def test_worst_case(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            cases = [stored_case(deck, hit) for _, hit in CASE_HITS]
            with self.subTest(deck=deck):
                self.assert_ratio(run, "settle_stored_pct", max(abs(case.share) for case in cases))
                self.assertLessEqual(abs(run.value("settle_stored_us") * 1e-6
                                         - max(case.late for case in cases)), STEP_S + 0.5e-9)

    def test_worst_in_both_orders(self):
        # case strength
        # The hit stores the larger share in the first deck and the empty
        # cycle in the second, by over a third, and the other case settles
        # later in each, by over 10 grid steps. A worst figure that kept one
        # case, or took both from the case with the larger share, misses.
        for deck, larger in zip(self.ORDERS, (True, False)):
            with self.subTest(deck=deck):
                first, second = stored_case(deck, larger), stored_case(deck, not larger)
                self.assertGreater(abs(first.share), 1.3 * abs(second.share))
                self.assertGreater(second.late - first.late, 10 * STEP_S)
                run = run_deck(deck)
                larger_case, later_case = ("hit", "empty") if larger else ("empty", "hit")
                self.assert_ratio(run, "settle_stored_pct",
                                  abs(run.value(f"settle_stored_{larger_case}_pct")))
                self.assertEqual(run.value("settle_stored_us"),
                                 run.value(f"settle_stored_{later_case}_us"))

    def test_known_answer_strength(self):
        # case strength
        # Each deck has a reset step of each sign, and the two order decks
        # hold shares of both signs, so a lost sign or one case's step used
        # for the other misses. The disturbance is under 1e-6 of the step when
        # the fit window opens, so the fitted line is the drift alone. A step
        # read 2 ns into the cycle, once thr has fallen, loses the threshold
        # step of the empty cycle.
        for deck in self.DECKS:
            p = settings(deck)
            hit, empty = stored_case(deck, True), stored_case(deck, False)
            with self.subTest(deck=deck):
                self.assertLess(hit.step * empty.step, 0)
                self.assertGreater(abs(p["gain2"] * p["thr_v"]), 0.5 * abs(empty.step))
                for case, amplitude, tau in ((hit, p["dist_hit"], p["tau_hit"]),
                                             (empty, p["dist_empty"], p["tau_empty"])):
                    remaining = amplitude * math.exp(-(FIT_FROM_S - RELEASE_OOS1_S) / tau)
                    self.assertLess(abs(remaining / case.step), 1e-6)
        signs = {math.copysign(1, stored_case(deck, hit).share)
                 for deck in self.ORDERS for _, hit in CASE_HITS}
        self.assertEqual(signs, {-1.0, 1.0})

    def test_drift_line(self):
        # case strength
        # From the real release to the middle of the fit window the drift
        # moves o2p - o2n by over 100 times the tolerance on each share, so a
        # settled state without the line's slope would miss. The line read at
        # the cycle start instead of the real release misses by over twice
        # the tolerance on each step.
        p = settings("settle_stored_drift.sp")
        ramp = p["gain2"] * p["drift"]
        middle = (FIT_FROM_S + FIT_TO_S) / 2
        for case, hit in CASE_HITS:
            with self.subTest(case=case):
                stored = stored_case("settle_stored_drift.sp", hit)
                shift_pct = 100 * ramp * (middle - RELEASE_OOS2_S) / stored.step
                self.assertGreater(abs(shift_pct), 100 * STORED_TOLERANCE * abs(stored.share))
                self.assertGreater(abs(ramp * RELEASE_OOS2_S), 2 * STORED_TOLERANCE * abs(stored.step))

    def test_electrons(self):
        for deck in self.DECKS:
            run = run_deck(deck)
            for case, hit in CASE_HITS:
                with self.subTest(deck=deck, case=case):
                    expected = stored_case(deck, hit).latch / probe_per_electron(deck)
                    self.assertAlmostEqual(run.value(f"settle_stored_{case}_e"), expected,
                                           delta=ELECTRON_TOLERANCE_E)

    def test_electron_strength(self):
        # case strength
        # The figures have both signs, one deck has a negative probe slope,
        # and each is over 2 e. The held cycle still has oos2 closed at the
        # real read time, so a read there would miss by the threshold step on
        # lp - ln, over 100 e.
        signs = set()
        for deck in self.DECKS:
            p = settings(deck)
            per_electron = probe_per_electron(deck)
            for _, hit in CASE_HITS:
                figure = stored_case(deck, hit).latch / per_electron
                self.assertGreater(abs(figure), 2)
                signs.add(math.copysign(1, figure))
            self.assertGreater(abs(p["gain2"] * p["thr_v"] * LATCH_SHARE / per_electron), 100)
        self.assertEqual(signs, {-1.0, 1.0})
        self.assertLess(probe_per_electron("settle_stored_empty_larger.sp"), 0)

    def test_held_run_leaves_early(self):
        # case strength
        # The early line moves o2p - o2n far beyond the agreement asked at the
        # real release.
        p = settings("settle_stored_early.sp")
        self.assertGreater(abs(p["gain2"] * p["q_early"] / STORE_F), 100 * AGREEMENT_V)
        run = run_deck("settle_stored_early.sp")
        for name in STORED_FIGURES:
            with self.subTest(name=name):
                self.assert_failed(run, name)
        self.assertNotEqual(finite_values(run, "settle_us"), [])

    def test_held_run_stopped(self):
        run = run_deck("settle_stored_stopped.sp")
        for name in STORED_FIGURES:
            with self.subTest(name=name):
                self.assert_failed(run, name)

    def test_no_reset_step(self):
        # case strength
        # Only the hit cycle has a step.
        self.assertEqual(reset_step("settle_stored_no_step.sp", False), 0)
        self.assertGreater(abs(reset_step("settle_stored_no_step.sp", True)), 0.1)
        run = run_deck("settle_stored_no_step.sp")
        for name in STORED_FIGURES:
            with self.subTest(name=name):
                self.assert_failed(run, name)
        self.assertNotEqual(finite_values(run, "settle_us"), [])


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
