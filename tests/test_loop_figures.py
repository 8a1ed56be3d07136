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

    def test_header_names_further_columns(self):
        text = "# cycle phe_cycles lock fine_i fine_p tdc_ones phv slips\n0 0.5 0 64 64 5 12 0\n1 -0.25 1 63 60 4 7 2\n"
        rows = figures.read_cycle_log(text)
        self.assertEqual((rows[1]["slips"], rows[1]["code"], rows[1]["phv"]), (2, 4, 7))
        self.assertAlmostEqual(rows[1]["phe"], -0.25)
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log(text.replace(" 0\n1 ", "\n1 "))
        with self.assertRaises(figures.FigureError):
            figures.read_cycle_log(text.replace("# cycle phe_cycles", "# cycle lock phe_cycles"))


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


def references_text(rows):
    return "* cycle ckr_rises ckvd2_s_rises ckvd2_rises_between phv\n" + "\n".join(
        " ".join(str(value) for value in row) for row in rows) + "\n"


class References(unittest.TestCase):
    def setUp(self):
        # 61 CKVD2 rises a reference, so PHV steps by 61 modulo 64, and no CKR is due in cycle 0
        self.rows = [[0, 0, 1, -1, -1]] + [[cycle, 1, 1, 61, (10 + 61 * cycle) % 64]
                                           for cycle in range(1, 15)]

    def test_clean_run(self):
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 1)
        self.assertEqual(result, {"extra_ckr": 0, "missing_ckr": 0, "extra_ckvd2_s": 0,
                                  "missing_ckvd2_s": 0, "phv_errors": 0})

    def test_extra_and_missing_edges(self):
        self.rows[3][1] = 2
        self.rows[5][1] = 0
        self.rows[7][2] = 0
        self.rows[9][2] = 3
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 1)
        self.assertEqual((result["extra_ckr"], result["missing_ckr"]), (1, 1))
        self.assertEqual((result["extra_ckvd2_s"], result["missing_ckvd2_s"]), (2, 1))

    def test_ckr_before_it_is_due_is_extra(self):
        self.rows[0][1] = 1
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 1)
        self.assertEqual((result["extra_ckr"], result["missing_ckr"]), (1, 0))
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 0)
        self.assertEqual((result["extra_ckr"], result["missing_ckr"]), (0, 0))
        self.rows[0][1] = 0
        self.rows[1][1] = 0
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 1)
        self.assertEqual((result["extra_ckr"], result["missing_ckr"]), (0, 1))

    def test_phv_slip_counts_twice(self):
        # A PHV one count low breaks the step into it and the step out of it
        self.rows[6][4] = (self.rows[6][4] - 1) % 64
        result = figures.reference_figures(figures.read_references(references_text(self.rows)), 1)
        self.assertEqual(result["phv_errors"], 2)

    def test_swapped_direction_fails(self):
        # PHV counting down instead of up
        rows = [[0, 0, 1, -1, -1]] + [[cycle, 1, 1, 61, (10 - 61 * cycle) % 64] for cycle in range(1, 15)]
        result = figures.reference_figures(figures.read_references(references_text(rows)), 1)
        self.assertEqual(result["phv_errors"], 13)

    def test_garbled_or_missing_fails(self):
        for text in ("", references_text([[0, 1, 1, -1]]), references_text([[0, 1, "x", -1, 3]]),
                     references_text([[0, 1, 1.5, -1, 3]]), references_text([[0, 1, 1, -1, 64]]),
                     references_text([self.rows[0], self.rows[2]])):
            with self.assertRaises(figures.FigureError):
                figures.read_references(text)

    def test_missing_count_fails(self):
        self.rows[4][3] = -1
        with self.assertRaises(figures.FigureError):
            figures.reference_figures(figures.read_references(references_text(self.rows)), 1)


class Placement(unittest.TestCase):
    def test_known_error_and_sign(self):
        intervals = figures.read_intervals("4 1e-7 3.0e-11\n5 1.2e-7 7.8e-11\n6 1.4e-7 5e-11\n")
        result = figures.placement(intervals, 5, 20e-12)
        self.assertAlmostEqual(result["aim_ps"], 20.0)
        self.assertAlmostEqual(result["result_ps"], 78.0)
        self.assertAlmostEqual(result["error_ps"], 58.0)
        result = figures.placement(intervals, 4, 40e-12)
        self.assertAlmostEqual(result["error_ps"], -10.0)

    def test_missing_or_unsnapped_cycle_fails(self):
        intervals = figures.read_intervals("4 1e-7 3.0e-11\n5 1.2e-7 -1\n")
        for cycle in (5, 6):
            with self.assertRaises(figures.FigureError):
                figures.placement(intervals, cycle, 20e-12)


def transfer_text(rows):
    return "* cycle dtc_cells dtc_fine dtc_delay_s interval_s tdc_code ckr_delay_s\n" + "\n".join(
        " ".join(repr(value) for value in row) for row in rows) + "\n"


class Transfer(unittest.TestCase):
    STEP = 10e-12

    def run_rows(self, shift=0.0, code_shift=0, ckr_shift=0.0):
        # DTC 60 ps a cell and 1.6 ps a fine code; TDC code = interval / 10 ps + 1
        rows = []
        for cycle in range(5, 11):
            cells, fine = 4 + cycle % 3, (7 * cycle) % 64
            interval = (7 * cycle - 15) * 1e-12 + shift
            code = min(int(interval / self.STEP) + 1, 8) + code_shift * (cycle == 8)
            rows.append([cycle, cells, fine, cells * 60e-12 + fine * 1.6e-12, interval, code,
                         150e-12 + ckr_shift * (cycle == 9)])
        return rows

    def compare(self, test_rows):
        reference = figures.read_transfer(transfer_text(self.run_rows()))
        test = figures.read_transfer(transfer_text(test_rows))
        return figures.compare_transfer(reference, test, self.STEP, 5, 10)

    def test_same_transfer(self):
        result = self.compare(self.run_rows(shift=3e-12))
        self.assertEqual(result["cycles"], 6)
        self.assertAlmostEqual(result["dtc_error_s"], 0.0)
        self.assertAlmostEqual(result["ckr_error_s"], 0.0)
        self.assertLessEqual(result["tdc_code_error"], 0.31)

    def test_errors_in_either_direction(self):
        for sign in (1, -1):
            rows = self.run_rows(code_shift=2 * sign, ckr_shift=0.5e-12 * sign)
            rows[2][3] += 0.4e-12 * sign
            result = self.compare(rows)
            self.assertAlmostEqual(result["dtc_error_s"] * 1e12, 0.4)
            # one cycle of six off by 0.5 ps, the offset of the mean removed
            self.assertAlmostEqual(result["ckr_error_s"] * 1e12, 0.5 * 5 / 6)
            self.assertGreater(result["tdc_code_error"], 1.0)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(figures.FigureError):
            self.compare(self.run_rows()[:-1])
        for text in ("", transfer_text([[5, 4, 1, 1e-10, 5e-11, 5]]),
                     transfer_text([[5, 4, 1, 1e-10, 5e-11, 9, 1e-10]]),
                     transfer_text([[5, 4.5, 1, 1e-10, 5e-11, 3, 1e-10]]),
                     "5 4 1 1e-10 x 3 1e-10\n"):
            with self.assertRaises(figures.FigureError):
                figures.read_transfer(text)
