# ==============================================================================
# test_core_wiring.py : wiring sums of the extracted core
# ==============================================================================

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))
import core_wiring  # noqa: E402

CASES = HERE / "cases"


class TestWiring(unittest.TestCase):

    def test_sums(self):
        totals = core_wiring.wiring(CASES / "core_wiring_full.spice")
        expected = {"in": 1.25, "vthr": 1.5, "o1n": 13.0, "o1p": 16.0, "i2n": 2.5, "i2p": 2.45,
                    "o2p": 4.0, "o2n": 4.0, "lp": 2.1, "ln": 2.6, "xlatch_xn": 3.0, "xlatch_xp": 3.05,
                    "dn": 2.5, "dp": 1.0}
        for net, value in expected.items():
            self.assertAlmostEqual(totals[net], value, places=9, msg=net)

    def test_worst_of_pair_either_order(self):
        # o1p carries more than o1n, ln more than lp: each pair is judged on its larger net.
        lines = core_wiring.report(core_wiring.wiring(CASES / "core_wiring_full.spice"))
        row = {line.split()[0]: line for line in lines[1:]}
        self.assertIn("15 fF OVER", row["o1n"])
        self.assertIn("pair OVER", row["o1n"])
        self.assertIn("3 fF met", row["lp"])
        self.assertIn("pair OVER", row["lp"])
        self.assertIn("3 fF met", row["i2n"])
        self.assertIn("pair met", row["i2n"])
        self.assertIn("pair met", row["o2p"])

    def test_latch_pairs_without_budget(self):
        # The latch's inner nodes are judged on their balance alone.
        lines = core_wiring.report(core_wiring.wiring(CASES / "core_wiring_full.spice"))
        row = {line.split()[0]: line for line in lines[1:]}
        self.assertEqual(row["xlatch_xn"].split()[-2:], ["pair", "met"])
        self.assertEqual(row["dn"].split()[-2:], ["pair", "OVER"])
        self.assertNotIn("fF", row["dn"].split("   ")[-1])

    def test_missing_net_fails(self):
        totals = core_wiring.wiring(CASES / "core_wiring_no_ln.spice")
        with self.assertRaisesRegex(core_wiring.WiringError, "ln"):
            core_wiring.report(totals)
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            self.assertEqual(core_wiring.main([str(CASES / "core_wiring_no_ln.spice")]), 1)

    def test_missing_file_fails(self):
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()) as error:
            self.assertEqual(core_wiring.main([str(CASES / "no_such_core.spice")]), 1)
        self.assertIn("no extracted netlist", error.getvalue())

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(core_wiring.WiringError, "unreadable"):
            core_wiring.wiring(CASES / "core_wiring_garbled.spice")

    def test_no_wiring_fails(self):
        with self.assertRaisesRegex(core_wiring.WiringError, "no Cw"):
            core_wiring.wiring(CASES / "function_fixture.spice")


if __name__ == "__main__":
    unittest.main()
