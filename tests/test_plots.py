# ==============================================================================
# test_plots.py : sources and drawing of the datasheet plots
# ==============================================================================

import shutil
import struct
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

try:
    import matplotlib  # noqa: F401
    DRAWING = True
except ImportError:
    DRAWING = False

NO_DRAWING = "matplotlib is not installed, so the plots are not drawn"


def png_size(path):
    header = Path(path).read_bytes()[:24]
    if header[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG file")
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Values tables
# ------------------------------------------------------------------------------

class TestValues(unittest.TestCase):

    def test_gain_points(self):
        values = plots.read_values(CASES / "plot_gain_values.csv")
        gains = plots.gain_points(values, corners=["tt", "ss_cold"])
        self.assertEqual(gains["tt"][(1.08, 70.0)], 55.0)
        self.assertEqual(gains["tt"][(1.32, 70.0)], 63.125)
        self.assertEqual(gains["ss_cold"][(1.32, 0.0)], 92.0)
        self.assertEqual(len(gains["ss_cold"]), 4)

    def test_missing_gain_point(self):
        values = plots.read_values(CASES / "plot_gain_missing_point.csv")
        with self.assertRaises(plots.SourceError):
            plots.gain_points(values, corners=["tt", "ss_cold"])

    def test_missing_corner(self):
        values = plots.read_values(CASES / "plot_gain_values.csv")
        with self.assertRaises(plots.SourceError):
            plots.gain_points(values, corners=["tt", "ss_cold", "ff_hot"])

    def test_corner_outside_the_plot(self):
        values = plots.read_values(CASES / "plot_gain_values.csv")
        with self.assertRaises(plots.SourceError):
            plots.gain_points(values, corners=["tt"])

    def test_row_value(self):
        values = plots.read_values(CASES / "plot_noise_values.csv")
        self.assertAlmostEqual(plots.row_value(values, "noise", "tt"), 48.288750462)
        with self.assertRaises(plots.SourceError):
            plots.row_value(values, "noise", "ss_cold")

    def test_garbled_value(self):
        with self.assertRaises(plots.SourceError):
            plots.read_values(CASES / "plot_values_garbled.csv")

    def test_not_a_values_table(self):
        with self.assertRaises(plots.SourceError):
            plots.read_values(CASES / "plot_noise_density.txt")

    def test_missing_table(self):
        with self.assertRaises(plots.SourceError):
            plots.read_values(CASES / "plot_no_such_values.csv")

    def test_limits(self):
        self.assertEqual(plots.spec_limit("gain", "min", CASES / "plot_limits.toml"), 50.0)
        self.assertEqual(plots.spec_limit("noise", "max", CASES / "plot_limits.toml"), 70.0)
        with self.assertRaises(plots.SourceError):
            plots.spec_limit("gain", "max", CASES / "plot_limits.toml")
        with self.assertRaises(plots.SourceError):
            plots.spec_limit("gain", "min", CASES / "plot_gain_values.csv")

    def test_where(self):
        self.assertEqual(plots.split_where("ss_cold temp=0 vdd=1.08"), ("ss_cold", {"temp": 0.0, "vdd": 1.08}))
        self.assertEqual(plots.split_where("ss_cold"), ("ss_cold", {}))
        with self.assertRaises(plots.SourceError):
            plots.split_where("ss_cold temp")
        with self.assertRaises(plots.SourceError):
            plots.split_where("temp=70")


# ------------------------------------------------------------------------------
# Waveform and density files
# ------------------------------------------------------------------------------

class TestWaveforms(unittest.TestCase):

    def test_density(self):
        frequency, density = plots.read_density(CASES / "plot_noise_density.txt")
        self.assertEqual(len(frequency), 4)
        self.assertEqual(frequency[0], 100.0)
        self.assertAlmostEqual(density[2], 2.8970791073e-06, places=16)

    def test_garbled_density(self):
        with self.assertRaises(plots.SourceError):
            plots.read_density(CASES / "plot_noise_garbled.txt")

    def test_falling_frequency(self):
        with self.assertRaises(plots.SourceError):
            plots.read_density(CASES / "plot_noise_falling.txt")

    def test_missing_density(self):
        with self.assertRaises(plots.SourceError):
            plots.read_density(CASES / "plot_no_such_density.txt")

    def test_weight(self):
        weight = plots.double_sampling_weight([1 / (2 * 8.8e-6), 1 / 8.8e-6, 2e6])
        np.testing.assert_allclose(weight, [4.0, 0.0, 2.0], atol=1e-9)

    def test_settle_waveforms(self):
        time, traces = plots.read_waveforms(CASES / "plot_settle_waveforms.txt")
        np.testing.assert_allclose(time, [0, 2e-9, 4e-9, 6e-9])
        np.testing.assert_allclose(traces["o1p"] - traces["o1n"], [0.05, 0.06, 0.07, 0.08])
        np.testing.assert_allclose(traces["lp"] - traces["ln"], [0, 0.001, 0.002, 0.003], atol=1e-12)

    def test_cycle_window(self):
        time, traces = plots.read_waveforms(CASES / "plot_settle_waveforms.txt")
        offset, window = plots.cycle_window(time, traces, start=2e-9, span=2e-9)
        np.testing.assert_allclose(offset, [0, 2e-9], atol=1e-18)
        np.testing.assert_allclose(window["o2p"], [0.49, 0.48])
        with self.assertRaises(plots.SourceError):
            plots.cycle_window(time, traces, start=2e-9, span=6e-9)

    def test_two_time_scales(self):
        with self.assertRaises(plots.SourceError):
            plots.read_waveforms(CASES / "plot_settle_two_scales.txt")

    def test_wrong_vector_count(self):
        with self.assertRaises(plots.SourceError):
            plots.read_waveforms(CASES / "plot_noise_density.txt")


# ------------------------------------------------------------------------------
# S-curves
# ------------------------------------------------------------------------------

class TestScurves(unittest.TestCase):

    def test_model_curve(self):
        charge, probability = plots.read_model_curve(CASES / "plot_scurve_model.csv")
        self.assertEqual(len(charge), 9)
        q50, sigma = plots.curve_points(charge, probability)
        self.assertAlmostEqual(q50, 500.0, places=6)
        self.assertAlmostEqual(sigma, 40.0, delta=0.01)

    def test_record(self):
        charge, cycles, hits = plots.read_scurve_record(CASES / "plot_scurve_record.csv")
        np.testing.assert_allclose(charge, [440, 500, 560])
        np.testing.assert_allclose(hits / cycles, [0.06, 0.51, 0.93])

    def test_bad_record(self):
        with self.assertRaises(plots.SourceError):
            plots.read_scurve_record(CASES / "plot_scurve_record_bad.csv")

    def test_model_curve_is_not_a_record(self):
        with self.assertRaises(plots.SourceError):
            plots.read_scurve_record(CASES / "plot_scurve_model.csv")

    def test_wilson_interval(self):
        low, high = plots.wilson_interval([0, 50, 100], [100, 100, 100])
        self.assertAlmostEqual(low[0], 0.0, places=12)
        self.assertAlmostEqual(high[0], 1 / 101, places=9)
        self.assertAlmostEqual(low[1], 0.5 - 0.05 / (1 + 1 / 100) * np.sqrt(1 + 1 / 100), places=9)
        self.assertAlmostEqual(high[2], 1.0)


# ------------------------------------------------------------------------------
# Footer and command line
# ------------------------------------------------------------------------------

def copy_runs(folder):
    """Output folders of the three benches and the records, from the cases."""
    gain, noise, settle, records = (folder / name for name in ("gain", "noise", "settle", "records"))
    for run, bench, corner, files in ((gain, "gain", "tt_temp_0_vdd_1.08", []),
                                      (noise, "noise", "tt_temp_70", [("plot_noise_density.txt", "noise_density.txt")]),
                                      (settle, "settle", "ss_cold", [])):
        (run / "spec" / bench / corner).mkdir(parents=True)
        (run / "command.txt").write_text(f"signoff sim signoff/garpix.toml {bench}\n")
        for source, target in files:
            shutil.copy(CASES / source, run / "spec" / bench / corner / target)
    lines = (CASES / "plot_gain_values.csv").read_text().splitlines()
    for corner in ("ff_hot", "ff_hot_low", "ss_hot_low"):
        lines += [line.replace("ss_cold", corner) for line in lines if line.startswith("gain,ss_cold")]
    (gain / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "plot_noise_values.csv", noise / "spec" / "values.csv")
    (settle / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsettle,ss_cold,9.8,us,layout\n")
    time = np.arange(0, 12e-6 + 1e-15, 2e-9)
    columns = [0.60 + 0.05 * np.exp(-time / 100e-9), np.full_like(time, 0.55),
               0.50 - 0.05 * np.exp(-time / 150e-9), np.full_like(time, 0.52),
               np.full_like(time, 0.30), np.full_like(time, 0.30)]
    rows = [" ".join(f"{t:.8e} {column[index]:.8e}" for column in columns) for index, t in enumerate(time)]
    for name in ("settle_hit.txt", "settle_empty.txt"):
        (settle / "spec" / "settle" / "ss_cold" / name).write_text("\n".join(rows) + "\n")
    records.mkdir()
    shutil.copy(CASES / "plot_scurve_model.csv", records / "scurve_model_tt.csv")
    return ["--gain", str(gain), "--noise", str(noise), "--settle", str(settle), "--records", str(records),
            "--out", str(folder / "doc")]


class TestCommandLine(unittest.TestCase):

    def test_uncommitted_tree(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(plots.commit_label(Path(folder)), "uncommitted tree")

    def test_missing_command(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.SourceError):
                plots.read_command(Path(folder))

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            arguments = copy_runs(folder)
            (folder / "settle" / "spec" / "settle" / "ss_cold" / "settle_empty.txt").unlink()
            self.assertEqual(plots.main(arguments), 1)
            self.assertFalse((folder / "doc").exists())

    def test_missing_model_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            arguments = copy_runs(folder)
            (folder / "records" / "scurve_model_tt.csv").unlink()
            self.assertEqual(plots.main(arguments), 1)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@unittest.skipUnless(DRAWING, NO_DRAWING)
class TestDrawing(unittest.TestCase):

    NAMES = ["plot_gain_corners.png", "plot_noise_density.png", "plot_settle.png", "plot_scurve.png"]

    def draw(self, record=False):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            arguments = copy_runs(folder)
            if record:
                shutil.copy(CASES / "plot_scurve_record.csv", folder / "records" / "scurve_tt.csv")
            self.assertEqual(plots.main(arguments), 0)
            return {name: png_size(folder / "doc" / name) for name in self.NAMES}

    def test_every_plot_is_drawn(self):
        for name, size in self.draw().items():
            self.assertEqual(size, (640, 400), name)

    def test_scurve_with_record(self):
        self.assertEqual(self.draw(record=True)["plot_scurve.png"], (640, 400))


if __name__ == "__main__":
    unittest.main()
