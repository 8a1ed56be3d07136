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


FREF = 48e6


def settle(rows, count_right=True, pin_high=True):
    return figures.settle_result(rows, STEP, FREF, count_right, pin_high, 20.0)


class SettleResult(unittest.TestCase):
    def test_locked_decay(self):
        phes = [2 * STEP * math.exp(-k / 8) for k in range(72)]
        rows = figures.read_cycle_log(cycle_log(phes, [0] * 20 + [1] * 52))
        result = settle(rows)
        self.assertEqual(result["locked"], 1)
        self.assertEqual(result["lock_cycle"], 20)

    def test_large_tail_is_not_locked(self):
        # 1.5 steps at the very end, in either place of the window
        for place in (40, 71):
            phes = [0.0] * 72
            phes[place] = 1.5 * STEP
            self.assertEqual(settle(figures.read_cycle_log(cycle_log(phes, [1] * 72)))["locked"], 0)

    def test_negative_error_counts(self):
        phes = [0.0] * 72
        phes[60] = -1.2 * STEP
        self.assertEqual(settle(figures.read_cycle_log(cycle_log(phes, [1] * 72)))["locked"], 0)

    def test_flag_or_pin_low_at_end_is_not_locked(self):
        rows = figures.read_cycle_log(cycle_log([0.0] * 72, [1] * 71 + [0]))
        self.assertEqual(settle(rows)["locked"], 0)
        rows = figures.read_cycle_log(cycle_log([0.0] * 72, [1] * 72))
        self.assertEqual(settle(rows, pin_high=False)["locked"], 0)

    def test_missing_cycles_are_not_locked(self):
        rows = figures.read_cycle_log(cycle_log([0.0] * 72, [1] * 72))
        self.assertEqual(settle(rows, count_right=False)["locked"], 0)

    def test_drift_inside_one_step_is_not_locked(self):
        # An open loop 40 kHz fast drifts 1.2 steps over the last 32 cycles,
        # centred so that |PHE| stays within 0.6 step
        drift = -40e3 / (2 * FREF)
        phes = [drift * (k - 56) for k in range(72)]
        result = settle(figures.read_cycle_log(cycle_log(phes, [1] * 72)))
        self.assertEqual(result["locked"], 0)
        self.assertAlmostEqual(result["frequency_khz"], 40.0, delta=0.01)

    def test_short_record_fails(self):
        rows = figures.read_cycle_log(cycle_log([0.0] * 20, [1] * 20))
        with self.assertRaises(figures.FigureError):
            settle(rows)


class FrequencyError(unittest.TestCase):
    def test_known_slope_and_sign(self):
        # A DCO 20 kHz slow falls behind by 20e3 / (2 f_ref) CKVD2 periods a cycle
        late = 20e3 / (2 * FREF)
        self.assertAlmostEqual(figures.frequency_error_khz([late * k for k in range(32)], FREF), -20.0)
        self.assertAlmostEqual(figures.frequency_error_khz([-late * k for k in range(32)], FREF), 20.0)

    def test_too_short_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.frequency_error_khz([0.1], FREF)


def transistor(phes, fine_p):
    rows = figures.read_cycle_log(cycle_log(phes, [0] * len(phes), fine_p))
    return figures.transistor_result(rows, STEP, 2.5)


class TransistorResult(unittest.TestCase):
    def test_late_dco_speeds_up(self):
        phes = [2.5 * STEP * 0.8 ** k for k in range(10)]
        result = transistor(phes, [64] + [54] * 9)
        self.assertEqual(result["locked"], 1)
        self.assertEqual(result["correction_sign_right"], 1)
        self.assertEqual(result["error_falls"], 1)

    def test_wrong_sign_fails(self):
        # A swapped TDC reads the planted lateness as early and diverges
        phes = [-2.5 * STEP * 1.1 ** k for k in range(10)]
        result = transistor(phes, [64] + [74] * 9)
        self.assertEqual(result["locked"], 0)
        self.assertEqual(result["error_falls"], 0)

    def test_wrong_correction_fails(self):
        phes = [2.5 * STEP * 0.8 ** k for k in range(10)]
        self.assertEqual(transistor(phes, [64] + [74] * 9)["locked"], 0)

    def test_error_that_stays_fails(self):
        self.assertEqual(transistor([2.5 * STEP] * 10, [64] + [54] * 9)["locked"], 0)

    def test_first_error_off_the_planted_fails(self):
        phes = [4.0 * STEP * 0.8 ** k for k in range(10)]
        self.assertEqual(transistor(phes, [64] + [54] * 9)["locked"], 0)

    def test_count_error_fails(self):
        phes = [2.5 * STEP * 0.8 ** k for k in range(10)]
        phes[6] += 1.0
        result = transistor(phes, [64] + [54] * 9)
        self.assertEqual(result["count_errors"], 1)
        self.assertEqual(result["locked"], 0)


def intervals_text(values):
    return "* cycle start_s interval_s\n" + "".join(
        f"{k} {k * 20.8e-9:.6e} {value:.6e}\n" for k, value in enumerate(values))


class RunComparison(unittest.TestCase):
    def setUp(self):
        self.values = [50e-12 + 1e-12 * math.sin(k) for k in range(12)]
        self.rows = figures.read_cycle_log(cycle_log([0.01 * math.sin(k) for k in range(12)], [0] * 12))

    def test_offset_is_removed(self):
        shifted = [value + 2e-12 for value in self.values]
        result = figures.compare_runs((figures.read_intervals(intervals_text(self.values)), self.rows),
                                      (figures.read_intervals(intervals_text(shifted)), self.rows),
                                      STEP, 4, 9)
        self.assertEqual(result["cycles"], 6)
        self.assertAlmostEqual(result["offset_s"], 2e-12, delta=1e-18)
        self.assertLess(result["interval_error_s"], 1e-17)

    def test_one_cycle_off_is_seen_in_either_order(self):
        moved = list(self.values)
        moved[7] += 0.5e-12
        for pair in ((self.values, moved), (moved, self.values)):
            result = figures.compare_runs(*[(figures.read_intervals(intervals_text(v)), self.rows)
                                            for v in pair], STEP, 4, 9)
            self.assertAlmostEqual(result["interval_error_s"], 0.5e-12 * 5 / 6, delta=1e-16)

    def test_missing_cycles_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.compare_runs((figures.read_intervals(intervals_text(self.values[:8])), self.rows),
                                 (figures.read_intervals(intervals_text(self.values)), self.rows),
                                 STEP, 4, 9)

    def test_garbled_intervals_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.read_intervals("1 2e-9\n")
        with self.assertRaises(figures.FigureError):
            figures.read_intervals("1 2e-9 x\n")
        with self.assertRaises(figures.FigureError):
            figures.read_intervals("* header only\n")


class PlantedLateness(unittest.TestCase):
    """Lateness on the logic's PHE scale, from the run's own intervals."""
    STEP_S = 7.4e-12

    def test_known_lateness(self):
        # Acquiring cycle 5 at 50 ps; the loop settles at 33 ps with PHE 0.1 step
        values = [20e-12] * 5 + [50e-12] + [40e-12] * 5 + [33e-12] * 4
        rows = figures.read_cycle_log(cycle_log([0.0] * 11 + [0.1 * STEP] * 4, [0] * 15))
        late = figures.planted_lateness(figures.read_intervals(intervals_text(values)), rows,
                                        5, self.STEP_S, STEP)
        self.assertAlmostEqual(late, 17e-12 / self.STEP_S + 0.1, delta=1e-9)

    def test_missing_interval_fails(self):
        values = [20e-12] * 5 + [-1] + [40e-12] * 9
        rows = figures.read_cycle_log(cycle_log([0.0] * 15, [0] * 15))
        with self.assertRaises(figures.FigureError):
            figures.planted_lateness(figures.read_intervals(intervals_text(values)), rows,
                                     5, self.STEP_S, STEP)

    def test_too_short_fails(self):
        values = [20e-12] * 7
        rows = figures.read_cycle_log(cycle_log([0.0] * 7, [0] * 7))
        with self.assertRaises(figures.FigureError):
            figures.planted_lateness(figures.read_intervals(intervals_text(values)), rows,
                                     5, self.STEP_S, STEP)


if __name__ == "__main__":
    unittest.main()
