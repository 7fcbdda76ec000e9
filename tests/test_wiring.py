import pathlib
import subprocess
import sys
import tempfile
import unittest

from tools import wiring

ROOT = pathlib.Path(__file__).resolve().parent.parent

NETLIST = """* comparator, extracted by Magic
.subckt comparator INP INN VSS
X0 xp INP tail VDDA sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u
C0 xp INP 0.5f
C1 xp VSS 2e-15
C2 xn VSS 1000a
c3 INN xn 0.25F
C4 xp vss 0.001p
.ends
"""


class Capacitors(unittest.TestCase):
    def setUp(self):
        self.found = wiring.capacitors(NETLIST)

    def test_known_sums(self):
        # xp: 0.5 + 2 + 1 fF, the last capacitor written to vss in lower case
        self.assertAlmostEqual(wiring.wiring(self.found, "XP") * 1e15, 3.5, places=9)
        self.assertAlmostEqual(wiring.wiring(self.found, "xn") * 1e15, 1.25, places=9)
        self.assertAlmostEqual(wiring.wiring(self.found, "INP") * 1e15, 0.5, places=9)
        self.assertAlmostEqual(wiring.wiring(self.found, "vss") * 1e15, 4.0, places=9)

    def test_units(self):
        self.assertAlmostEqual(wiring.farads("1.5f") * 1e15, 1.5, places=12)
        self.assertAlmostEqual(wiring.farads("3a") * 1e18, 3.0, places=12)
        self.assertAlmostEqual(wiring.farads("2e-15") * 1e15, 2.0, places=12)
        self.assertAlmostEqual(wiring.farads("0.1p") * 1e15, 100.0, places=9)
        self.assertEqual(wiring.farads("0"), 0.0)

    def test_unknown_net_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.wiring(self.found, "outp")

    def test_garbled_value_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.capacitors(NETLIST.replace("0.25F", "0.2x5"))

    def test_garbled_line_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.capacitors(NETLIST.replace("C1 xp VSS 2e-15", "C1 xp"))

    def test_no_capacitors_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.capacitors("* nothing\n.subckt a B\n.ends\n")


class Command(unittest.TestCase):
    def run_tool(self, *args):
        return subprocess.run([sys.executable, "-m", "tools.wiring", *args], cwd=ROOT,
                              capture_output=True, text=True)

    def test_prints_each_net(self):
        path = pathlib.Path(tempfile.mkdtemp()) / "cell.spice"
        path.write_text(NETLIST)
        result = self.run_tool(str(path), "XP", "xn")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["XP = 3.500", "xn = 1.250"])

    def test_missing_file_fails(self):
        result = self.run_tool("/nonexistent/cell.spice", "XP")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wiring:", result.stderr)


if __name__ == "__main__":
    unittest.main()
