import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_slow_known.txt"
FAST = CASES / "flow_fast_known.txt"
CHECKS = CASES / "flow_checks_known.txt"


def lines(path):
    return path.read_text().splitlines()


def swap_paths(text):
    head, rest = text.split("Startpoint:", 1)
    first, rest = rest.split("\nStartpoint:", 1)
    second, tail = rest.split("\nsection worst", 1)
    return f"{head}Startpoint:{second}\n\nStartpoint:{first.rstrip()}\n\n\nsection worst{tail}"


def run_main(*paths):
    stdout = io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(io.StringIO()):
        status = report.main(["report.py", *map(str, paths)])
    return status, stdout.getvalue()


class Timing(unittest.TestCase):
    def test_setup_known_answer(self):
        worst = report.parse_timing(lines(SLOW), "setup", "slow")
        self.assertAlmostEqual(worst.slack, 3.0, places=4)
        self.assertEqual(worst.startpoint, "CMP")
        self.assertEqual(worst.endpoint, "TRIM[5]$_DFFE_PN1P_")

    def test_hold_known_answer(self):
        worst = report.parse_timing(lines(FAST), "hold", "fast")
        self.assertAlmostEqual(worst.slack, 0.0625, places=4)
        self.assertEqual(worst.endpoint, "EQ$_DFFE_PN0P_")

    def test_worst_picked_in_both_orders(self):
        for path, check, slack in ((SLOW, "setup", 3.0), (FAST, "hold", 0.0625)):
            swapped = swap_paths(path.read_text())
            self.assertNotEqual(swapped, path.read_text())
            for text in (path.read_text(), swapped):
                worst = report.parse_timing(text.splitlines(), check, path.name)
                self.assertAlmostEqual(worst.slack, slack, places=4)

    def test_violation_keeps_its_sign(self):
        text = FAST.read_text()
        text = text.replace("0.0625   slack (MET)", "-0.0310   slack (VIOLATED)")
        text = text.replace("worst slack min 0.0625", "worst slack min -0.0310")
        worst = report.parse_timing(text.splitlines(), "hold", "fast")
        self.assertAlmostEqual(worst.slack, -0.031, places=4)

    def test_negative_slack_marked_met_fails(self):
        text = SLOW.read_text().replace("3.0000   slack (MET)", "-3.0000   slack (MET)")
        with self.assertRaises(report.ReportError):
            report.parse_timing(text.splitlines(), "setup", "slow")

    def test_summary_disagreeing_with_paths_fails(self):
        text = SLOW.read_text().replace("worst slack max 3.0000", "worst slack max 1.5000")
        with self.assertRaises(report.ReportError):
            report.parse_timing(text.splitlines(), "setup", "slow")

    def test_wrong_corner_fails(self):
        with self.assertRaises(report.ReportError):
            report.parse_timing(lines(SLOW), "hold", "slow")

    def test_garbled_fails(self):
        with self.assertRaises(report.ReportError):
            report.parse_timing(lines(CASES / "flow_garbled.txt"), "setup", "garbled")

    def test_no_paths_fails(self):
        with self.assertRaises(report.ReportError):
            report.parse_timing(lines(CASES / "flow_no_paths.txt"), "setup", "no paths")

    def test_cut_short_fails(self):
        text = SLOW.read_text()
        with self.assertRaises(report.ReportError):
            report.parse_timing(text[: text.index("section worst")].splitlines(), "setup", "cut")


class Checks(unittest.TestCase):
    def test_known_answer(self):
        violations, cells, area = report.parse_checks(lines(CHECKS), "checks")
        self.assertEqual(violations, 2)
        self.assertEqual(cells, 163)
        self.assertAlmostEqual(area, 2430.512, places=3)

    def test_count_disagreeing_with_list_fails(self):
        text = CHECKS.read_text().replace("markers 2", "markers 0")
        with self.assertRaises(report.ReportError):
            report.parse_checks(text.splitlines(), "checks")

    def test_missing_logic_section_fails(self):
        text = CHECKS.read_text()
        text = text[: text.index("section logic")] + "end\n"
        with self.assertRaises(report.ReportError):
            report.parse_checks(text.splitlines(), "checks")


class Main(unittest.TestCase):
    def test_figures(self):
        status, out = run_main(SLOW, FAST, CHECKS)
        self.assertEqual(status, 0)
        self.assertEqual(
            out.splitlines(),
            [
                "violations = 2",
                "setup_slack_ns = 3.0000",
                "hold_slack_ns = 0.0625",
                "area_um2 = 2430.512",
                "cells = 163",
            ],
        )

    def test_missing_report_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = run_main(SLOW, pathlib.Path(folder) / "fast.rpt", CHECKS)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")

    def test_empty_report_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = pathlib.Path(folder) / "final.rpt"
            empty.write_text("")
            status, out = run_main(SLOW, FAST, empty)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")

    def test_garbled_report_prints_nothing(self):
        status, out = run_main(CASES / "flow_garbled.txt", FAST, CHECKS)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
