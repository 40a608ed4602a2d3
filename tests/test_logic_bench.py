import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


class LogicLog(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic.read_logic((CASES / "logic_known.log").read_text()), (2, 160))

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_logic((CASES / "logic_missing.log").read_text())

    def test_garbled_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_logic((CASES / "logic_garbled.log").read_text())

    def test_repeated_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_logic("cases = 4\nfailures = 0\nfailures = 1\n")

    def test_no_case_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_logic("cases = 0\nfailures = 0\n")


class ResetLog(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic.read_reset((CASES / "reset_known.log").read_text()), 7)

    def test_unfinished_trials_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset((CASES / "reset_incomplete.log").read_text())

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset("trials = 161\ncompleted = 161\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset("trials = 161\ncompleted = 161\nunknown_outputs = 1e3\n")


if __name__ == "__main__":
    unittest.main()
