# ==============================================================================
# test_model.py : model equations and its bench runner
# ==============================================================================

import math
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import garpix_model as model  # noqa: E402
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flat_noise(density, c2=300e-15, c3=170e-15, temp_c=27.0):
    frequency = [100.0 * 10 ** (k / 200) for k in range(1401)]
    return model.Noise(frequency, [density] * len(frequency), c2, c3, 60.0, 75e-15, temp_c)


GAIN = model.Gain(a1=9.0, div1=0.85, a2=9.5, div2=0.8, div2_off=0.9)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

class TestEquations(unittest.TestCase):

    def test_gain_is_the_product(self):
        self.assertAlmostEqual(model.a12(GAIN), 9.0 * 0.85 * 9.5 * 0.8)
        self.assertAlmostEqual(model.a12_off(GAIN), 9.0 * 0.85 * 9.5 * 0.9)

    def test_half_at_q50(self):
        for sigma_e in (10.0, 48.0):
            self.assertAlmostEqual(model.hit_probability(525.0, 525.0, sigma_e), 0.5)

    def test_sigma_scales(self):
        # One sigma above Q50 is Phi(1) whatever the sigma, and a curve twice as
        # wide needs twice the distance.
        for sigma_e in (20.0, 40.0):
            self.assertAlmostEqual(model.hit_probability(500.0 + sigma_e, 500.0, sigma_e), 0.841345, places=5)
        self.assertAlmostEqual(model.hit_probability(540.0, 500.0, 20.0),
                               model.hit_probability(580.0, 500.0, 40.0))
        self.assertLess(model.hit_probability(460.0, 500.0, 40.0), 0.5)

    def test_sigma_must_be_positive(self):
        with self.assertRaises(ValueError):
            model.hit_probability(500.0, 500.0, 0.0)

    def test_threshold_known_answer(self):
        # 1.2 mV on 66.75 fF is 500 e. A latch offset 1.6 mV above the residue
        # at 160 uV/e adds 10 e, and its sign follows the difference.
        cq = 66.75e-15
        vstep = 500 * model.Q_E / cq
        above = model.Threshold(cq, vstep, residual=-4.0e-3, offset=-2.4e-3)
        below = model.Threshold(cq, vstep, residual=-2.4e-3, offset=-4.0e-3)
        self.assertAlmostEqual(model.threshold_e(above, 160e-6), 510.0, places=6)
        self.assertAlmostEqual(model.threshold_e(below, 160e-6), 490.0, places=6)

    def test_volts_per_electron(self):
        self.assertAlmostEqual(model.volts_per_electron(GAIN, 75e-15),
                               model.a12_off(GAIN) * model.Q_E / 75e-15)

    def test_weight_mean_above_a_megahertz(self):
        self.assertEqual(model.double_sampling_weight(2e6), 2.0)
        self.assertAlmostEqual(model.double_sampling_weight(1 / (2 * model.T_DOUBLE_SAMPLING)), 4.0)
        self.assertAlmostEqual(model.double_sampling_weight(0.0), 0.0)

    def test_noise_flat_density(self):
        # With no kTC the chain term alone is S^2 times the weight's integral.
        noise = flat_noise(40e-9, c2=1.0, c3=1.0)
        weights = [model.double_sampling_weight(f) for f in noise.frequency]
        expected = math.sqrt(40e-9 ** 2 * model.integrate(noise.frequency, weights)) \
            / (noise.a12_ac * model.Q_E / noise.csig)
        self.assertAlmostEqual(model.noise_e(noise, GAIN) / expected, 1.0, places=4)

    def test_noise_scales_with_density(self):
        once = model.noise_e(flat_noise(40e-9, c2=1.0, c3=1.0), GAIN)
        twice = model.noise_e(flat_noise(80e-9, c2=1.0, c3=1.0), GAIN)
        self.assertAlmostEqual(twice / once, 2.0, places=6)

    def test_noise_ktc_term(self):
        # A latch node of 170 fF alone gives sqrt(2 kT / C3) at the latch input.
        noise = flat_noise(0.0, c2=1.0, c3=170e-15)
        kt = model.K_B * 300.15
        expected = math.sqrt(2 * kt / 170e-15) / (noise.a12_ac * model.Q_E / noise.csig)
        self.assertAlmostEqual(model.noise_e(noise, GAIN) / expected, 1.0, places=4)

    def test_noise_rises_with_temperature(self):
        cold = model.noise_e(flat_noise(0.0, temp_c=0.0), GAIN)
        hot = model.noise_e(flat_noise(0.0, temp_c=70.0), GAIN)
        self.assertAlmostEqual(hot / cold, math.sqrt(343.15 / 273.15), places=6)

    def test_spread_known_answer(self):
        offsets = [1e-3, -1e-3, 3e-3, -3e-3]
        residuals = [0.0] * 4
        expected = model.sigma([6.25, -6.25, 18.75, -18.75])
        self.assertAlmostEqual(model.spread_e(offsets, residuals, 160e-6), expected)

    def test_spread_either_order(self):
        first = model.spread_e([2e-3, -1e-3, 0.5e-3], [0.2e-3, 0.1e-3, -0.3e-3], 150e-6)
        second = model.spread_e([0.5e-3, -1e-3, 2e-3], [-0.3e-3, 0.1e-3, 0.2e-3], 150e-6)
        self.assertAlmostEqual(first, second)

    def test_spread_needs_pairs(self):
        with self.assertRaises(ValueError):
            model.spread_e([1e-3, 2e-3], [0.0], 150e-6)
        with self.assertRaises(ValueError):
            model.sigma([1.0])


# ------------------------------------------------------------------------------
# Bench runner
# ------------------------------------------------------------------------------

class TestDecks(unittest.TestCase):

    def test_mismatch_header(self):
        header = "\n".join([
            "* tt",
            ".lib /kit/cornerMOSlv.lib mos_tt",
            ".lib /kit/cornerCAP.lib cap_typ",
            ".lib /kit/cornerDIO.lib dio_tt",
            ".option seed=1 method=gear",
            ".param vdd=1.2",
        ])
        lines = model_bench.mismatch_header(header, 17).splitlines()
        self.assertEqual(lines[1], ".lib /kit/cornerMOSlv.lib mos_tt_mismatch")
        self.assertEqual(lines[2], ".lib /kit/cornerCAP.lib cap_typ_mismatch")
        self.assertEqual(lines[3], ".lib /kit/cornerDIO.lib dio_tt")
        self.assertEqual(lines[4], ".option seed=17 method=gear")
        self.assertEqual(model_bench.corner_parameters(header), [".param vdd=1.2"])

    def test_expand_drops_configured_cells(self):
        lines = model_bench.expand(CASES / "model_deck_top.sp", {"drawn_core"},
                                   {"swapped.spice": ["* swapped in"]})
        text = "\n".join(lines)
        self.assertIn(".subckt kept_block a b", text)
        self.assertNotIn("drawn_core a b", text)
        self.assertNotIn("inside the drawn core", text)
        self.assertIn("* swapped in", text)
        self.assertNotIn(".end\n", text + "\n")

    def test_figures_take_the_last(self):
        values = model_bench.figures("a = 1\nthreshold_e = 5.0e+02\nthreshold_e = 5.25e+02\n")
        self.assertEqual(values["threshold_e"], 525.0)

    def test_garbled_figure_is_not_read(self):
        values = model_bench.figures("threshold_e = 5.2.5e+02\nnoise_e = nan\n")
        self.assertNotIn("threshold_e", values)
        self.assertNotIn("noise_e", values)

    def test_density_must_parse(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise_density.txt"
            with self.assertRaises(model_bench.BenchError):
                model_bench.read_density(path)
            path.write_text(" 1.0e+02  2.8e-06\n 1.1e+02  oops\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.read_density(path)
            path.write_text(" 1.0e+02  2.8e-06\n 1.1e+02  2.9e-06\n")
            self.assertEqual(model_bench.read_density(path), ([100.0, 110.0], [2.8e-06, 2.9e-06]))


class TestRuns(unittest.TestCase):
    """run() against a stand-in ngspice that prints a given log."""

    def run_with_log(self, log, exit_code=0, needed=("threshold_e",)):
        with tempfile.TemporaryDirectory() as folder:
            tools = Path(folder) / "tools"
            tools.mkdir()
            fake = tools / "ngspice"
            fake.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit {exit_code}\n")
            fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
            run_folder = Path(folder) / "run"
            run_folder.mkdir()
            (run_folder / "run.sp").write_text("* stand-in\n.end\n")
            path = os.environ["PATH"]
            os.environ["PATH"] = f"{tools}:{path}"
            try:
                return model_bench.run(run_folder, list(needed))
            finally:
                os.environ["PATH"] = path

    def test_good_log(self):
        self.assertEqual(self.run_with_log("threshold_e = 5.25e+02")["threshold_e"], 525.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_with_log("latch_offset_uv = -6.1e+02")

    def test_garbled_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_with_log("threshold_e = 5.25e+0x2")

    def test_error_line_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_with_log("Error: no such vector as v(lp)\nthreshold_e = 5.25e+02")

    def test_timestep_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_with_log("doAnalyses: TRAN:  Timestep too small\nthreshold_e = 5.25e+02")

    def test_exit_code_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_with_log("threshold_e = 5.25e+02", exit_code=1)


if __name__ == "__main__":
    unittest.main()
