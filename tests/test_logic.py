"""Reading the logic bench's simulation output."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

from benches import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def case(name):
    return (CASES / name).read_text()


class TestFigures(unittest.TestCase):

    def test_known_runs(self):
        result = logic.judge(case("logic_conversions.log"), case("logic_reset.log"), case("logic_activity.log"))
        self.assertEqual(result, {"failures": 0, "checked": 340, "overloads": 24, "recovery_checked": 44,
                                  "end_ramp_checked": 32, "unknown_outputs": 0, "reset_cases": 65,
                                  "activity_conversions": 64})

    def test_failures_of_both_runs_add_up(self):
        reset = case("logic_reset.log").replace("failures = 0", "failures = 7")
        reset = reset.replace("unknown_outputs = 0", "unknown_outputs = 2")
        result = logic.judge(case("logic_conversions_short_window.log"), reset, case("logic_activity.log"))
        self.assertEqual(result["failures"], 639)
        self.assertEqual(result["unknown_outputs"], 2)

    def test_fail_lines_count_when_the_summary_is_lower(self):
        conversions = "FAIL conversion 3: input 12.000 LSB gave code 11\n" + case("logic_conversions.log")
        self.assertEqual(logic.judge(conversions, case("logic_reset.log"), case("logic_activity.log"))["failures"], 1)

    def test_missing_reset_cases_are_failures(self):
        reset = case("logic_reset.log").replace("reset_cases = 65", "reset_cases = 61")
        self.assertEqual(logic.judge(case("logic_conversions.log"), reset, case("logic_activity.log"))["failures"], 4)

    def test_missing_line_fails(self):
        for name in ("checked", "overloads", "recovery_checked", "end_ramp_checked", "failures", "unknown_outputs"):
            text = "\n".join(line for line in case("logic_conversions.log").splitlines()
                             if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                logic.judge(text, case("logic_reset.log"), case("logic_activity.log"))
        text = case("logic_reset.log").replace("reset_cases = 65\n", "")
        with self.assertRaises(logic.BenchError):
            logic.judge(case("logic_conversions.log"), text, case("logic_activity.log"))

    def test_garbled_line_fails(self):
        cases = [("checked = 340", garbled) for garbled in ("checked = 3x00", "checked = ", "checked = -340",
                                                            "checked = 340.0")]
        cases.append(("overloads = 24", "overloads = twenty"))
        for line, garbled in cases:
            text = case("logic_conversions.log").replace(line, garbled)
            with self.subTest(garbled=garbled), self.assertRaises(logic.BenchError):
                logic.judge(text, case("logic_reset.log"), case("logic_activity.log"))

    def test_repeated_line_fails(self):
        text = case("logic_conversions.log") + "failures = 0\n"
        with self.assertRaises(logic.BenchError):
            logic.judge(text, case("logic_reset.log"), case("logic_activity.log"))

    def test_activity_failures_count(self):
        activity = case("logic_activity.log").replace("failures = 0", "failures = 3")
        result = logic.judge(case("logic_conversions.log"), case("logic_reset.log"), activity)
        self.assertEqual(result["failures"], 3)

    def test_overloaded_activity_run_fails(self):
        activity = case("logic_activity.log").replace("overloads = 0", "overloads = 2")
        result = logic.judge(case("logic_conversions.log"), case("logic_reset.log"), activity)
        self.assertEqual(result["failures"], 2)

    def test_short_activity_run_fails(self):
        for recorded, failures in (("19", 1), ("20", 0)):
            activity = case("logic_activity.log").replace("recorded = 64", f"recorded = {recorded}")
            with self.subTest(recorded=recorded):
                result = logic.judge(case("logic_conversions.log"), case("logic_reset.log"), activity)
                self.assertEqual(result["failures"], failures)
                self.assertEqual(result["activity_conversions"], int(recorded))

    def test_missing_activity_line_fails(self):
        for name in logic.ACTIVITY_FIGURES:
            text = "\n".join(line for line in case("logic_activity.log").splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                logic.judge(case("logic_conversions.log"), case("logic_reset.log"), text)

    def test_timeout_fails(self):
        text = "FAIL timeout\n"
        with self.assertRaises(logic.BenchError):
            logic.judge(text, case("logic_reset.log"), case("logic_activity.log"))


class TestCommand(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="nilshape_logic_test_")
        self.addCleanup(self.folder.cleanup)

    def run_bench(self, path):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name, PATH=path)
        return subprocess.run([sys.executable, "-m", "benches.logic"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=600)

    def test_missing_simulator_fails(self):
        result = self.run_bench(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog", result.stderr)
        self.assertNotIn("failures =", result.stdout)

    def test_missing_testbench_fails(self):
        with mock.patch.object(logic, "CASES", pathlib.Path(self.folder.name) / "nowhere"):
            with self.assertRaises(logic.BenchError):
                logic.simulate("tb_nilshape_ctrl", [logic.CTRL, logic.CASES / "tb_nilshape_ctrl.sv"],
                               pathlib.Path(self.folder.name))

    def test_activity_run_without_file_fails(self):
        if shutil.which("iverilog") is None:
            self.fail("iverilog is not on PATH")
        bench = pathlib.Path(self.folder.name) / "tb_nilshape_activity.sv"
        bench.write_text("module tb_nilshape_activity;\n"
                         "  initial $display(\"recorded = 64\\noverloads = 0\\nfailures = 0\\nunknown_outputs = 0\");\n"
                         "endmodule\n")
        with mock.patch.object(logic, "ACTIVITY_BENCH", bench):
            with self.assertRaises(logic.BenchError):
                logic.record_activity([logic.CTRL], pathlib.Path(self.folder.name))

    def test_activity_run_with_missing_design_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.record_activity([pathlib.Path(self.folder.name) / "nowhere.v"], pathlib.Path(self.folder.name))

    def test_compile_error_fails(self):
        if shutil.which("iverilog") is None:
            self.fail("iverilog is not on PATH")
        broken = pathlib.Path(self.folder.name) / "tb_broken.sv"
        broken.write_text("module tb_broken; initial $display(\"checked = 1\") endmodule\n")
        with self.assertRaises(logic.BenchError):
            logic.simulate("tb_broken", [broken], pathlib.Path(self.folder.name))


if __name__ == "__main__":
    unittest.main()
