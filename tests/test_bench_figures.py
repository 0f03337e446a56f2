# ==============================================================================
# test_bench_figures.py : noise, gain and power measure code on stand-ins
# ==============================================================================

import functools
import math
import re
import unittest

from test_bench_measures import CASES, QE, run_deck

BOLTZMANN = 1.380649e-23
PROBE_HZ = 20e3
SWEEP_LOW_HZ = 100.0
SWEEP_HIGH_HZ = 1e9
HOLD_S = 8.8e-6
PROBE_CHARGE_E = 150
PROBE_WINDOW_S = 1.4e-6
INPUT_CAP = 60e-15
MILLER_FACTOR = 10
BURST_S = 2e-6 + 10e-9
AVERAGE_S = 20e-6

EXACT = 2e-4
POLE_TOLERANCE = 1e-3
BANDWIDTH_TOLERANCE = 2e-3
NOISE_TOLERANCE = 0.01

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# Deck settings
# ------------------------------------------------------------------------------
# The closed forms read the .param and .temp lines and the charge per volt
# straight from each deck, so the settings are written once.

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a plain SPICE number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@functools.lru_cache(maxsize=None)
def settings(deck):
    values = {"temp": 27.0}
    for line in (CASES / deck).read_text().splitlines():
        match = PARAM.match(line)
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2))
        elif line.lower().startswith(".temp"):
            values["temp"] = float(line.split()[1])
        elif line.startswith("let cin_ff"):
            values["cin_ff"] = float(line.split("=")[1])
    return values


class FigureCase(unittest.TestCase):

    DECKS = []

    def check_clean_runs(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                self.assert_clean(run_deck(deck))

    def check_figures(self, expected):
        for deck in self.DECKS:
            run = run_deck(deck)
            for name, value in expected(deck).items():
                with self.subTest(deck=deck, name=name):
                    self.assert_figure(run, name, value, EXACT)

    def assert_clean(self, run):
        self.assertEqual(run.failed_measures(), [], run.deck)
        self.assertEqual(run.errors(), [], run.deck)

    def assert_figure(self, run, name, expected, tolerance):
        measured = run.last(name)
        self.assertLessEqual(abs(measured - expected), tolerance * abs(expected),
                             f"{run.deck}: {name} = {measured}, expected {expected}")

    def assert_failed(self, run, names):
        self.assertTrue(run.errors() or run.failed_measures(),
                        f"{run.deck}: no error and no failed measure")
        for name in names:
            with self.subTest(name=name):
                self.assertEqual(run.finite_values(name), [],
                                 f"{run.deck}: {name} printed from a failed step")


# ------------------------------------------------------------------------------
# Noise closed forms
# ------------------------------------------------------------------------------
# The stand-in chain has two single poles a and b behind ideal gains. With
# |H|^2 = 1 / ((1 + f^2/a^2) (1 + f^2/b^2)), the band integral is
#   a^2 b^2 / (b^2 - a^2) * [atan(f/a) / a - atan(f/b) / b]
# and the integral of cos(2 pi f T) |H|^2 from 0 to infinity is
#   pi/2 * a^2 b^2 / (b^2 - a^2) * [exp(-2 pi a T) / a - exp(-2 pi b T) / b].
# The weight 4 sin^2(pi f T) is 2 - 2 cos(2 pi f T). Its cosine part above
# 1 MHz, where the estimate uses the mean of 2, is left out because it averages
# out. Below 100 Hz it is taken as 1. The -3 dB points are found from the gain
# at 20 kHz, so a pole p reads p sqrt(1 + 2 (20 kHz / p)^2).

def pole_power(frequency, pole):
    return 1 / (1 + (frequency / pole) ** 2)


def band_integral(a, b, low, high):
    scale = a * a * b * b / (b * b - a * a)

    def primitive(frequency):
        return scale * (math.atan(frequency / a) / a - math.atan(frequency / b) / b)

    return primitive(high) - primitive(low)


def cosine_integral(a, b, delay):
    scale = a * a * b * b / (b * b - a * a)
    return math.pi / 2 * scale * (math.exp(-2 * math.pi * a * delay) / a
                                  - math.exp(-2 * math.pi * b * delay) / b)


def signal_capacitance(deck):
    # The input Miller load of standin_chain.spice sees ten times the input.
    return INPUT_CAP + MILLER_FACTOR * settings(deck)["cmiller"]


def expected_noise(deck, hold=HOLD_S):
    # hold=None gives the flat weight of 2 at every frequency.
    p = settings(deck)
    pole1, pole2 = p["pole1"], p["pole2"]
    response = pole_power(PROBE_HZ, pole1) * pole_power(PROBE_HZ, pole2)
    a1 = p["gain1"] * math.sqrt(pole_power(PROBE_HZ, pole1))
    a2 = p["gain2"] * math.sqrt(pole_power(PROBE_HZ, pole2))
    div1 = p["cc1"] / (p["cc1"] + p["cp2"])
    div2 = p["cc2"] / (p["cc2"] + p["cp3"])
    a12 = a1 * div1 * a2 * div2
    c2 = p["cc1"] + p["cp2"]
    c3 = p["cc2"] + p["cp3"]

    band = band_integral(pole1, pole2, SWEEP_LOW_HZ, SWEEP_HIGH_HZ)
    weighted = 2 * band
    if hold is not None:
        weighted -= 2 * (cosine_integral(pole1, pole2, hold) - SWEEP_LOW_HZ)
    kt = BOLTZMANN * (p["temp"] + 273.15)
    v_chain = 4 * kt * p["rnoise"] * weighted / response
    v_ktc = 2 * kt / (c2 * (a1 * div1) ** 2) + 2 * kt / (c3 * a12 ** 2)
    csig = signal_capacitance(deck)
    electrons = csig / QE

    return {
        "temp_c": p["temp"],
        "a1": a1, "div1": div1, "a2": a2, "div2_off": div2, "a12": a12,
        "c2_ff": c2 * 1e15, "c3_ff": c3 * 1e15,
        "cin_ff": p["cin_ff"], "csig_ff": csig * 1e15, "latch_uv_per_e": a12 * QE / csig * 1e6,
        "pole1_mhz": pole1 * math.sqrt(1 + 2 * (PROBE_HZ / pole1) ** 2) / 1e6,
        "pole2_mhz": pole2 * math.sqrt(1 + 2 * (PROBE_HZ / pole2) ** 2) / 1e6,
        "nbw_mhz": band / response / 1e6,
        "chain_e": electrons * math.sqrt(v_chain),
        "ktc_e": electrons * math.sqrt(v_ktc),
        "noise_e": electrons * math.sqrt(v_chain + v_ktc),
    }


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

class TestNoiseEstimate(FigureCase):

    # Stage 1 swings mostly on p in the first deck and on n in the second, and
    # stage 2 the other way. Poles, gains and storage capacitances are ordered
    # one way in the first deck and the other way in the second. The third
    # puts the stage-1 pole at 30 kHz, inside the double-sampling weight.
    DECKS = ["noise_p_first.sp", "noise_n_first.sp", "noise_low_pole.sp"]

    def check(self, names, tolerance):
        for deck in self.DECKS:
            run = run_deck(deck)
            expected = expected_noise(deck)
            for name in names:
                with self.subTest(deck=deck, name=name):
                    self.assert_figure(run, name, expected[name], tolerance)

    def test_clean_run(self):
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                self.assert_clean(run_deck(deck))

    def test_temperature(self):
        self.check(["temp_c"], EXACT)

    def test_gains_and_divisions(self):
        self.check(["a1", "div1", "a2", "div2_off", "a12"], EXACT)

    def test_storage_capacitance(self):
        self.check(["c2_ff", "c3_ff"], EXACT)

    def test_charge_referral(self):
        # case strength
        # The signal capacitance lies above the charge per volt of threshold
        # in the first deck and below it in the second, each by over 10 %, so
        # a noise referred with cin_ff misses.
        for deck, above in (("noise_p_first.sp", True), ("noise_n_first.sp", False)):
            with self.subTest(deck=deck):
                ratio = signal_capacitance(deck) / (settings(deck)["cin_ff"] * 1e-15)
                self.assertEqual(ratio > 1, above)
                self.assertGreater(abs(ratio - 1), 0.1)
        self.check(["cin_ff", "csig_ff", "latch_uv_per_e"], EXACT)

    def test_poles(self):
        self.check(["pole1_mhz", "pole2_mhz"], POLE_TOLERANCE)

    def test_noise_bandwidth(self):
        self.check(["nbw_mhz"], BANDWIDTH_TOLERANCE)

    def test_storage_ktc(self):
        self.check(["ktc_e"], EXACT)

    def test_chain_noise(self):
        self.check(["chain_e", "noise_e"], NOISE_TOLERANCE)

    def test_double_sampling_weight(self):
        # The 30 kHz stage-1 pole puts most of the noise where 4 sin^2(pi f T)
        # departs from its mean, so a wrong hold time or a flat weight of 2
        # misses by more than the tolerance.
        deck = "noise_low_pole.sp"
        run = run_deck(deck)
        for hold in (HOLD_S / 2, None):
            with self.subTest(hold=hold):
                other = expected_noise(deck, hold)["chain_e"]
                self.assertGreater(abs(other / run.value("chain_e") - 1), 5 * NOISE_TOLERANCE)


class TestNoiseFailures(FigureCase):

    def test_threshold_line_held(self):
        run = run_deck("noise_fail_no_drive.sp")
        self.assertIn("a12_ac", run.failed_measures())
        self.assert_failed(run, ["a12", "chain_e", "ktc_e", "noise_e"])

    def test_input_held(self):
        run = run_deck("noise_fail_no_charge.sp")
        self.assertNotEqual(run.errors(), [])
        self.assert_failed(run, ["csig_ff", "chain_e", "ktc_e", "noise_e"])

    def test_no_charge_per_volt(self):
        run = run_deck("noise_fail_no_cin.sp")
        self.assertNotEqual(run.errors(), [])
        self.assert_failed(run, ["chain_e", "ktc_e", "noise_e"])


# ------------------------------------------------------------------------------
# Gain closed forms
# ------------------------------------------------------------------------------
# Every stage is ideal and settles within a few ns, so each ratio is exact.
# While the strobe is high, clatch joins the latch input divider with its far
# plate at latch_miller times the stage-2 output.

def expected_gain(deck):
    p = settings(deck)
    div1 = p["cc1"] / (p["cc1"] + p["cp2"])
    div2_off = p["cc2"] / (p["cc2"] + p["cp3"])
    div2 = (p["cc2"] + p["latch_miller"] * p["clatch"]) / (p["cc2"] + p["cp3"] + p["clatch"])
    chain = p["gain1"] * div1 * p["gain2"]
    return {
        "a1": p["gain1"], "div1": div1, "a2": p["gain2"],
        "div2": div2, "div2_off": div2_off,
        "a12": chain * div2, "a12_off": chain * div2_off,
    }


# Before storage the chain sees the standing input of 1 mV (vreset less vref),
# and stage 2 sees none, because its inputs have not moved since the operating
# point.

STANDING_INPUT = 1e-3


def expected_levels(deck):
    p = settings(deck)
    o1p = 0.6 + p["offset1"] / 2 + p["split1"] * p["gain1"] * STANDING_INPUT
    o1n = 0.6 - p["offset1"] / 2 - (1 - p["split1"]) * p["gain1"] * STANDING_INPUT
    o2p = 0.6 + p["offset2"] / 2
    o2n = 0.6 - p["offset2"] / 2
    return {
        "o1_cm": (o1p + o1n) / 2, "o2_cm": (o2p + o2n) / 2,
        "vds1p": o1p - p["tail1"], "vds1n": o1n - p["tail1"],
        "vds2p": o2p - p["tail2"], "vds2n": o2n - p["tail2"],
        "vds_tail1": p["tail1"], "vds_tail2": p["tail2"],
    }


class TestGainMeasure(FigureCase):

    # The first deck swings stage 1 on p and stage 2 on n, has A1 above A2, a
    # rising drift and a latch load that lowers the division. The second deck
    # reverses each of them.
    DECKS = ["gain_p_first.sp", "gain_n_first.sp"]

    def test_clean_run(self):
        self.check_clean_runs()

    def test_figures(self):
        self.check_figures(expected_gain)

    def test_storage_levels(self):
        # case strength
        # The p side sits higher in one stage and lower in the other, and the
        # tail levels are ordered one way in the first deck and the other way
        # in the second, so a swapped side or stage is caught.
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                levels = expected_levels(deck)
                self.assertGreater(abs(levels["vds1p"] - levels["vds1n"]), 0.002)
                self.assertGreater(abs(levels["vds2p"] - levels["vds2n"]), 0.002)
                self.assertNotEqual(levels["vds1p"] > levels["vds1n"], levels["vds2p"] > levels["vds2n"])
        orders = [expected_levels(deck)["vds_tail1"] > expected_levels(deck)["vds_tail2"]
                  for deck in self.DECKS]
        self.assertEqual(sorted(orders), [False, True])
        self.check_figures(expected_levels)

    def test_case_strength(self):
        # The drift over a window must be comparable with the probe step, and
        # the two latch states must differ, for the cases to tell the
        # differences and the windows apart.
        step = PROBE_CHARGE_E * QE / INPUT_CAP
        for deck in self.DECKS:
            with self.subTest(deck=deck):
                drift = abs(settings(deck)["drift"]) * PROBE_WINDOW_S / 6e-6
                self.assertGreater(drift, 0.5 * step)
                expected = expected_gain(deck)
                self.assertGreater(abs(expected["div2"] / expected["div2_off"] - 1), 0.1)


class TestGainFailures(FigureCase):

    def test_input_held(self):
        run = run_deck("gain_fail_no_charge.sp")
        self.assertNotEqual(run.errors(), [])
        self.assert_failed(run, ["a1", "a12", "a12_off"])

    def test_transient_stops_early(self):
        run = run_deck("gain_fail_stopped.sp")
        self.assertIn("lat_3", run.failed_measures())
        self.assert_failed(run, ["a12"])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# Each load is an ideal current source, so every figure is a sum of V * I.

REFERENCE_LEVELS = {"i_reset": 0.45, "i_cm": 0.45, "i_cml": 0.6, "i_ref": 0.45,
                    "i_refhi": 0.451, "i_tlo": 0.2}


def expected_power(deck):
    p = settings(deck)
    supply = p["vdd"] * (p["i_pixel"] + p["i_burst"] * BURST_S / AVERAGE_S)
    reference = sum(level * p[name] for name, level in REFERENCE_LEVELS.items())
    reference += p["v_thi"] * p["i_thi"]
    return {
        "supply_uw": supply * 1e6,
        "reference_uw": reference * 1e6,
        "array_uw": p["vdda"] * p["i_array"] * 1e6,
        "power_uw": (supply + reference) * 1e6,
    }


class TestPowerMeasure(FigureCase):

    # The pixel supply is the higher one in the first deck and the array
    # supply in the second. Every reference that delivers power in one deck
    # absorbs it in the other.
    DECKS = ["power_pixel_heavy.sp", "power_array_heavy.sp"]

    def test_clean_run(self):
        self.check_clean_runs()

    def test_figures(self):
        self.check_figures(expected_power)


class TestPowerFailures(FigureCase):

    def test_reference_missing(self):
        run = run_deck("power_fail_no_reference.sp")
        self.assertIn("reference_w", run.failed_measures())
        self.assert_failed(run, ["reference_uw", "power_uw"])

    def test_transient_stops_early(self):
        # The transient stops at 10 us. An average measure still returns a
        # value over the part that ran, so power_uw must not be printed.
        run = run_deck("power_fail_stopped.sp")
        self.assert_failed(run, ["supply_uw", "reference_uw", "power_uw"])


if __name__ == "__main__":
    unittest.main()
