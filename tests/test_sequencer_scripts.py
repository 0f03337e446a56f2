# ==============================================================================
# test_sequencer_scripts.py : figures of the sequencer benches and the flow
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import read_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# A clean route leaves an empty DRC report.
CLEAN_REPORT = ""


def run_reader(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "read_figures.py"), *arguments],
                          capture_output=True, text=True)


class TestFigures(unittest.TestCase):

    def test_passing_bench(self):
        self.assertEqual(read_figures.figures(case("sequencer_bench_pass.txt"), ["failures"]),
                         {"failures": 0.0})

    def test_failing_bench_gives_its_count(self):
        self.assertEqual(read_figures.figures(case("sequencer_bench_failed.txt"), ["failures"]),
                         {"failures": 3.0})

    def test_cut_log_fails(self):
        with self.assertRaises(ValueError):
            read_figures.figures(case("sequencer_bench_cut.txt"), ["failures"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            read_figures.figures(case("sequencer_bench_garbled.txt"), ["failures"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(ValueError):
            read_figures.figures(case("sequencer_bench_twice.txt"), ["failures"])

    def test_reset_figures(self):
        self.assertEqual(read_figures.figures(case("sequencer_reset_pass.txt"), ["unknown_outputs"]),
                         {"unknown_outputs": 0.0})
        self.assertEqual(read_figures.figures(case("sequencer_reset_unknown.txt"), ["unknown_outputs"]),
                         {"unknown_outputs": 1.0})

    def test_slack(self):
        values = read_figures.figures(case("flow_timing_slow.txt"), ["setup_slack_slow_ns", "hold_slack_slow_ns"])
        self.assertAlmostEqual(values["setup_slack_slow_ns"], 77.417)
        self.assertAlmostEqual(values["hold_slack_slow_ns"], 0.2577)

    def test_slack_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            read_figures.figures(case("flow_timing_nan.txt"), ["setup_slack_fast_ns", "hold_slack_fast_ns"])

    def test_slack_of_the_other_corner_fails(self):
        with self.assertRaises(ValueError):
            read_figures.figures(case("flow_timing_slow.txt"), ["setup_slack_fast_ns"])


class TestRouteViolations(unittest.TestCase):

    def test_last_count_of_a_clean_route(self):
        self.assertEqual(read_figures.route_violations(case("flow_route_clean.txt"), CLEAN_REPORT), 0)

    def test_violations_left(self):
        self.assertEqual(read_figures.route_violations(case("flow_route_dirty.txt"),
                                                       case("flow_route_dirty_drc.txt")), 2)

    def test_stopped_route_fails(self):
        with self.assertRaises(ValueError):
            read_figures.route_violations(case("flow_route_stopped.txt"), CLEAN_REPORT)

    def test_log_against_report_fails(self):
        with self.assertRaises(ValueError):
            read_figures.route_violations(case("flow_route_clean.txt"), case("flow_route_dirty_drc.txt"))


class TestReaderCommand(unittest.TestCase):

    def test_prints_the_figure(self):
        result = run_reader(str(CASES / "sequencer_bench_failed.txt"), "failures")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "failures = 3")

    def test_missing_log_fails(self):
        result = run_reader(str(CASES / "no_such_log.txt"), "failures")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_figure_prints_nothing(self):
        result = run_reader(str(CASES / "sequencer_bench_cut.txt"), "failures")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_route_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "5_route_drc.rpt"
            report.write_text(CLEAN_REPORT)
            result = run_reader("--route-log", str(CASES / "flow_route_clean.txt"), "--drc-report", str(report))
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "route_violations = 0")

    def test_missing_report_fails(self):
        result = run_reader("--route-log", str(CASES / "flow_route_clean.txt"),
                            "--drc-report", str(CASES / "no_such_report.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class TestBenchWrapper(unittest.TestCase):
    """The wrapper around Icarus, on stand-in benches."""

    def run_wrapper(self, bench, figure="failures"):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([str(ROOT / "scripts" / "sequencer_sim.sh"), f"tests/cases/{bench}", figure],
                                  cwd=ROOT, env=environment, capture_output=True, text=True)

    def test_figure_passes_through(self):
        result = self.run_wrapper("sequencer_prints_figure_tb.sv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual([line for line in result.stdout.splitlines() if "=" in line], ["failures = 0"])

    def test_bench_without_figure_fails(self):
        result = self.run_wrapper("sequencer_prints_nothing_tb.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_bench_that_does_not_compile_fails(self):
        result = self.run_wrapper("sequencer_broken_tb.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_wrong_figure_name_fails(self):
        result = self.run_wrapper("sequencer_prints_figure_tb.sv", figure="unknown_outputs")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
