# Closed-loop figure tests

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import loop_figures as figures  # noqa: E402

STEP = 0.011


def cycle_log(phes, locks, fine_p=None):
    fine_p = fine_p or [64] * len(phes)
    return "\n".join(f"{index} {phe:.6f} {lock} 60 {code} 5 {index % 64}"
                     for index, (phe, lock, code) in enumerate(zip(phes, locks, fine_p)))


class ReadFigures(unittest.TestCase):
    def test_known_values(self):
        text = "noise\nrange_ps = 912.5\nlsb_ps = 1.7e+00\n"
        self.assertEqual(figures.read_figures(text, ["range_ps", "lsb_ps"]),
                         {"range_ps": 912.5, "lsb_ps": 1.7})

    def test_missing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_figures("range_ps = 900\n", ["range_ps", "lsb_ps"])

    def test_garbled_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_figures("range_ps = 9x0\n", ["range_ps"])
        with self.assertRaises(figures.FigureError):
            figures.read_figures("range_ps = nan\n", ["range_ps"])


class CycleLog(unittest.TestCase):
    def test_reads_rows(self):
        rows = figures.read_cycle_log(cycle_log([0.02, -0.01], [0, 1]))
        self.assertEqual(len(rows), 2)
        self.assertAlmostEqual(rows[0]["phe"], 0.02)
        self.assertEqual(rows[1]["lock"], 1)

    def test_truncated_fails(self):
        text = cycle_log([0.0] * 40, [1] * 40)
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log(text, expected=72)
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log(text.rsplit(" ", 1)[0])

    def test_skipped_cycle_fails(self):
        lines = cycle_log([0.0] * 5, [1] * 5).splitlines()
        del lines[2]
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log("\n".join(lines))

    def test_empty_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log("# header only\n")


class SettleResult(unittest.TestCase):
    def test_locked_ramp(self):
        phes = [2 * STEP * math.exp(-k / 8) for k in range(72)]
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 20 + [1] * 52))
        result = figures.settle_result(rows, STEP)
        self.assertEqual(result["locked"], 1)
        self.assertEqual(result["lock_cycle"], 20)

    def test_large_tail_is_not_locked(self):
        # 1.5 steps at the very end, in either place of the window
        for place in (40, 71):
            phes = [0.0] * 72
            phes[place] = 1.5 * STEP
            rows = figures.read_cycle_log(cycle_log(phes, [1] * 72))
            self.assertEqual(figures.settle_result(rows, STEP)["locked"], 0)

    def test_negative_error_counts(self):
        phes = [0.0] * 72
        phes[60] = -1.2 * STEP
        rows = figures.read_cycle_log(cycle_log(phes, [1] * 72))
        self.assertEqual(figures.settle_result(rows, STEP)["locked"], 0)

    def test_flag_low_at_end_is_not_locked(self):
        rows = figures.read_cycle_log(cycle_log([0.0] * 72, [1] * 71 + [0]))
        self.assertEqual(figures.settle_result(rows, STEP)["locked"], 0)

    def test_short_record_fails(self):
        rows = figures.read_cycle_log(cycle_log([0.0] * 20, [1] * 20))
        with self.assertRaises(figures.FigureError):
            figures.settle_result(rows, STEP)


class TransistorResult(unittest.TestCase):
    def test_late_dco_speeds_up(self):
        phes = [2.5 * STEP] + [2.0 * STEP] * 9
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 10, [64] + [54] * 9))
        result = figures.transistor_result(rows, STEP)
        self.assertEqual(result["locked"], 1)
        self.assertEqual(result["correction_sign_right"], 1)

    def test_wrong_sign_fails(self):
        phes = [2.5 * STEP] * 10
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 10, [64] + [74] * 9))
        self.assertEqual(figures.transistor_result(rows, STEP)["locked"], 0)
        phes = [-2.5 * STEP] * 10
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 10, [64] + [54] * 9))
        self.assertEqual(figures.transistor_result(rows, STEP)["locked"], 0)

    def test_count_error_fails(self):
        phes = [2.5 * STEP] * 10
        phes[6] = 1.0 + 2.5 * STEP
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 10, [64] + [54] * 9))
        result = figures.transistor_result(rows, STEP)
        self.assertEqual(result["count_errors"], 1)
        self.assertEqual(result["locked"], 0)


class LockCodes(unittest.TestCase):
    def setUp(self):
        self.dco = {"f_all_off_ghz": 2.72, "l_eff_nh": 4.0, "c_fine_i_lsb_af": 17.0,
                    "c_fine_p_lsb_af": 17.0}
        for bit in range(5):
            self.dco[f"c_coarse{bit}_ff"] = 14.0 * 2 ** bit
            self.dco[f"c_medium{bit}_ff"] = 1.3 * 2 ** bit

    def test_codes_hit_target(self):
        codes = figures.lock_codes(self.dco, 2.44e9)
        frequency = figures.dco_frequency(self.dco, codes["coarse"], codes["medium"], codes["fine_i"], 64)
        self.assertAlmostEqual(frequency / 2.44e9, 1.0, places=9)
        self.assertTrue(30 <= codes["fine_i"] <= 97)

    def test_frequency_falls_with_code(self):
        low = figures.dco_frequency(self.dco, 3, 5, 64, 64)
        high = figures.dco_frequency(self.dco, 3, 5, 64, 63)
        self.assertGreater(high, low)
        capacitance = 1 / ((2 * math.pi * low) ** 2 * 4e-9)
        expected = low / 2 * 17e-18 / capacitance
        self.assertAlmostEqual((high - low) / expected, 1.0, places=3)

    def test_unreachable_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.lock_codes(self.dco, 3.5e9)


class Waveforms(unittest.TestCase):
    def test_reads_columns(self):
        columns = figures.read_waveforms("time v(ckr)\n0 0\n1e-9 1.2\n")
        self.assertEqual(columns["v(ckr)"], [0.0, 1.2])

    def test_truncated_or_garbled_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_waveforms("time v(ckr)\n0 0\n1e-9\n")
        with self.assertRaises(figures.FigureError):
            figures.read_waveforms("time v(ckr)\n0 0\n1e-9 x\n")
        with self.assertRaises(figures.FigureError):
            figures.read_waveforms("time v(ckr)\n")

    def test_crossings_of_a_sine(self):
        times = [index * 1e-12 for index in range(3501)]
        values = [0.6 + 0.6 * math.sin(2 * math.pi * 1e9 * time) for time in times]
        crossings = figures.rising_crossings(times, values, 0.6)
        # Rising through the middle at 1, 2 and 3 ns (not at 0, where it starts on the level)
        self.assertEqual(len(crossings), 3)
        for expected, found in zip([1e-9, 2e-9, 3e-9], crossings):
            self.assertAlmostEqual(found, expected, delta=1e-15)

    def test_falling_edges_are_not_counted(self):
        crossings = figures.rising_crossings([0, 1, 2, 3], [1.2, 0.0, 0.0, 1.2], 0.6)
        self.assertEqual(crossings, [2.5])

    def test_acquisition_interval(self):
        ckr = [5e-9, 25e-9, 45e-9, 65e-9]
        start = [1.0e-9, 21.0e-9, 41.0e-9, 61.0e-9]
        stop = [1.05e-9, 21.06e-9, 41.07e-9, 61.08e-9]
        interval, when = figures.acquisition_interval(ckr, start, stop, 10e-9, 2)
        self.assertAlmostEqual(interval, 70e-12, delta=1e-18)
        self.assertEqual(when, 45e-9)
        with self.assertRaises(figures.FigureError):
            figures.acquisition_interval(ckr, start, stop, 10e-9, 4)

    def test_wrap(self):
        self.assertAlmostEqual(figures.wrap(0.7, 1.0), -0.3)
        self.assertAlmostEqual(figures.wrap(-0.7, 1.0), 0.3)
        self.assertAlmostEqual(figures.wrap(0.2, 1.0), 0.2)
        self.assertAlmostEqual(figures.wrap(2.2, 1.0), 0.2)


if __name__ == "__main__":
    unittest.main()
