import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Crossing(unittest.TestCase):
    def test_rising_and_falling(self):
        self.assertAlmostEqual(measure.crossing([0, 1, 2], [-1, 1, 3], 0), 0.5)
        self.assertAlmostEqual(measure.crossing([0, 1, 2], [3, 1, -1], 0), 1.5)

    def test_level_on_a_point(self):
        self.assertAlmostEqual(measure.crossing([0, 1, 2], [-1, 0, 1], 0), 1.0)

    def test_none_or_two_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0, 1, 2], [1, 2, 3], 0)
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0, 1, 2, 3], [-1, 1, -1, -2], 0)


class Interpolate(unittest.TestCase):
    def test_known_answer_both_orders(self):
        self.assertAlmostEqual(measure.interpolate([0, 10], [1.0, 3.0], 2.5), 1.5)
        self.assertAlmostEqual(measure.interpolate([10, 0], [3.0, 1.0], 2.5), 1.5)

    def test_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([0, 10], [1.0, 3.0], 11)


class CoreBalance(unittest.TestCase):
    def test_known_core(self):
        # X - Y = (VREF - 1.2) / -13, X = 0.6 at balance
        rows = measure.read_table((CASES / "model_core_known.txt").read_text(), 4)
        vbal, gain, xbal = measure.core_balance(rows, 1e-3)
        self.assertAlmostEqual(vbal, 1.2, places=7)
        self.assertAlmostEqual(gain, -13.0, places=4)
        self.assertAlmostEqual(xbal, 0.6, places=7)

    def test_swapped_x_and_y_flip_the_gain(self):
        rows = measure.read_table((CASES / "model_core_known.txt").read_text(), 4)
        swapped = [[row[0], row[3], row[2], row[1]] for row in rows]
        self.assertAlmostEqual(measure.core_balance(swapped, 1e-3)[1], 13.0, places=4)

    def test_unequal_scales_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.core_balance([[1.1, 0.6, 1.2, 0.6], [1.2, 0.6, 1.2, 0.6]], 1e-3)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("1.1 0.6 1.1\n", 4)
        with self.assertRaises(measure.MeasureError):
            measure.read_table("1.1 0.6 1.1 x\n", 4)
        with self.assertRaises(measure.MeasureError):
            measure.read_table("", 4)


def path_rows(vdd=3.3, lsb=0.6e-3, half=0.3e-3):
    """A servo sweep along the model bench's path: codes 32 to 63, 63 to 0, CAL turned on, 0 to 63."""
    codes = list(range(32, 64)) + list(range(62, -1, -1))
    rows = [[0, lsb * (code - 31.5), 0, code, 0, 0.0] for code in codes]
    rows += [[0, lsb * (0 - 31.5), 0, 0, 0, vdd * step / 10] for step in range(1, 10)]
    rows += [[0, lsb * (code - 31.5) - half, 0, code, 0, vdd] for code in range(64)]
    return rows


class PathOffsets(unittest.TestCase):
    def test_known_tables(self):
        loop, cal = measure.path_offsets(path_rows(), 3.3, 20e-3)
        self.assertAlmostEqual(loop[32], -0.3e-3)
        self.assertAlmostEqual(loop[0], 18.9e-3)
        self.assertAlmostEqual(cal[32] - loop[32], 0.3e-3)
        self.assertGreater(loop[0], loop[63])

    def test_two_passes_that_disagree_fail(self):
        rows = path_rows()
        rows[0][1] += 50e-6
        with self.assertRaises(measure.MeasureError):
            measure.path_offsets(rows, 3.3, 20e-3)

    def test_servo_at_its_limit_fails(self):
        rows = path_rows()
        rows[40][1] = 0.5
        with self.assertRaises(measure.MeasureError):
            measure.path_offsets(rows, 3.3, 20e-3)

    def test_missing_code_fails(self):
        rows = [row for row in path_rows() if not (row[3] == 17 and row[5] == 3.3)]
        with self.assertRaises(measure.MeasureError):
            measure.path_offsets(rows, 3.3, 20e-3)

    def test_code_between_integers_fails(self):
        rows = path_rows()
        rows[5][3] = 36.5
        with self.assertRaises(measure.MeasureError):
            measure.path_offsets(rows, 3.3, 20e-3)


class ModelLog(unittest.TestCase):
    def test_known_log(self):
        powerup, sweep, searches = measure.read_model_log((CASES / "model_log_known.log").read_text())
        self.assertEqual(powerup, (32, 36.5))
        self.assertEqual(sweep[0], (-40.0, 1.2021))
        self.assertEqual(len(searches), 3)
        self.assertAlmostEqual(max(abs(row[3]) for row in searches), 3.1e-4)

    def test_unfinished_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_model_log((CASES / "model_log_unfinished.log").read_text())

    def test_garbled_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_model_log((CASES / "model_log_garbled.log").read_text())

    def test_empty_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_model_log("")


class LargestDifference(unittest.TestCase):
    def test_worst_in_both_orders(self):
        model = [(-40, 1.2010), (27, 1.2040), (125, 1.2030)]
        transistors = [(-40, 1.2000), (27, 1.2041), (125, 1.2050)]
        self.assertAlmostEqual(measure.largest_difference(model, transistors), 2.0e-3)
        self.assertAlmostEqual(measure.largest_difference(transistors, model), 2.0e-3)
        self.assertAlmostEqual(measure.largest_difference(model[::-1], transistors), 2.0e-3)

    def test_other_temperatures_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_difference([(-40, 1.2), (125, 1.2)], [(-40, 1.2), (120, 1.2)])

    def test_repeated_temperature_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_difference([(-40, 1.2), (-40, 1.3)], [(-40, 1.2)])


if __name__ == "__main__":
    unittest.main()
