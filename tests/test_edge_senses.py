# Divider sense edge test

import os
import pathlib
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import closed_loop  # noqa: E402
import edge_senses  # noqa: E402
import loop_figures as figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOG = (CASES / "divider_events.log").read_text()
FREF_PERIOD = 1 / 48e6
TOLERANCE = 205e-12
BENCH_LOGS = {
    "dco": "lock_coarse = 19\nlock_medium = 26\nlock_fine_i = 66\nlock_freq_error_khz = 3\n"
           "fine_i_step_khz_lock = 19.2\nfine_p_step_khz_lock = 2.4\nl_eff_nh = 4.1\nmax_step_ps = 8\n",
    "divider": "t_ckvd2_ps = 90\nt_cnt_settle_ps = 400\nckvd2_rise_ps = 30\ncnt_rise_ps = 40\nmax_step_ps = 8\n",
    "dtc": "cell_ps = 60\nlsb_ps = 1.6\nmax_step_ps = 8\n",
    "tdc": "".join(f"t{index}_ps = {10 * index}\n" for index in range(1, 9)) + "max_step_ps = 8\n",
}


def windows(shift=0.0):
    return edge_senses.Windows(1.7e-9, 3.3e-9, FREF_PERIOD, 97.75e-9, shift)


def figure(lines, name):
    for line in lines:
        if line.startswith(name + " = "):
            return line.split(" = ")[1]
    raise AssertionError(f"{name} not printed")


class ReadEvents(unittest.TestCase):
    def test_toggles_and_shift(self):
        print("divider events from a log", flush=True)
        edges = edge_senses.read_events(LOG)
        self.assertEqual(len(edges), 15)
        self.assertEqual(edges[0], (5.118265633e-10, 1))
        self.assertEqual(edges[-1], (6.253415150e-09, 1))
        self.assertAlmostEqual(edge_senses.read_shift(LOG), 336.067e-12, delta=1e-18)
        self.assertEqual(edge_senses.read_shift("no placement here\n"), 0.0)

    def test_missing_log_fails(self):
        print("a missing log fails", flush=True)
        with self.assertRaises(figures.FigureError):
            edge_senses.read_events("")

    def test_truncated_log_fails(self):
        print("a truncated log fails", flush=True)
        cut_at_end = LOG.split("end of divider events")[0]
        cut_in_list = LOG.split("3.778420799e-09")[0]
        for text in (cut_at_end, cut_in_list):
            with self.assertRaises(figures.FigureError):
                edge_senses.read_events(text)

    def test_garbled_or_empty_list_fails(self):
        print("a garbled or empty event list fails", flush=True)
        garbled = LOG.replace("2.958785567e-09    1s", "2.958785567e-09    1")
        unknown = LOG.replace("2.958785567e-09    1s", "2.958785567e-09    Us")
        lines = LOG.splitlines()
        first = lines.index("xclocks.half") + 1
        last = lines.index("**** Messages ****")
        empty = "\n".join(lines[:first] + lines[last:])
        for text in (garbled, unknown, empty, LOG.replace("xclocks.half", "xclocks.other")):
            with self.assertRaises(figures.FigureError):
                edge_senses.read_events(text)


class Compare(unittest.TestCase):
    def test_known_largest_difference(self):
        print("largest in-window difference read back", flush=True)
        moved = LOG.replace("3.368603183e-09", "3.368728183e-09").replace("2.139150335e-09", "2.139200335e-09")
        single, differential = edge_senses.read_events(LOG), edge_senses.read_events(moved)
        result = edge_senses.compare(single, differential, windows(), windows(), TOLERANCE)
        lines = edge_senses.figure_lines(result)
        self.assertEqual(figure(lines, "ckvd2_edges_in_window"), "8")
        self.assertEqual(figure(lines, "ckvd2_edge_sense_mismatches"), "0")
        self.assertEqual(figure(lines, "ckvd2_edge_sense_diff_ps"), "0.1250")
        self.assertEqual(figure(lines, "first_ckvd2_rise_diff_ps"), "0.0000")

    def test_first_rise(self):
        print("first rise difference", flush=True)
        moved = LOG.replace("5.118265633e-10", "5.120765633e-10")
        result = edge_senses.compare(edge_senses.read_events(LOG), edge_senses.read_events(moved),
                                     windows(), windows(), TOLERANCE)
        self.assertEqual(figure(edge_senses.figure_lines(result), "first_ckvd2_rise_diff_ps"), "0.2500")

    def test_swapped_direction_is_a_mismatch(self):
        print("a swapped direction counts once", flush=True)
        single = edge_senses.read_events(LOG)
        differential = [(time, 1 - level) if index == 5 else (time, level)
                        for index, (time, level) in enumerate(single)]
        result = edge_senses.compare(single, differential, windows(), windows(), TOLERANCE)
        self.assertEqual(result["mismatches"], 1)
        self.assertEqual(result["edges_in_window"], 8)

    def test_start_phase_off_by_one_toggle(self):
        print("a start phase one toggle off fails every edge", flush=True)
        single = edge_senses.read_events(LOG)
        differential = [(time + 30e-12, 1 - level) for time, level in single]
        result = edge_senses.compare(single, differential, windows(), windows(), TOLERANCE)
        self.assertEqual(result["mismatches"], 8)

    def test_missing_and_extra_edges(self):
        print("edges in one run only", flush=True)
        single = edge_senses.read_events(LOG)
        fewer = [edge for edge in single if edge[0] != 2.548967951e-09]
        extra = sorted(single + [(4.9e-09, 0)])
        for differential in (fewer, extra):
            result = edge_senses.compare(single, differential, windows(), windows(), TOLERANCE)
            self.assertEqual(result["mismatches"], 1)

    def test_edge_outside_windows_ignored(self):
        print("edges outside the windows are ignored", flush=True)
        single = edge_senses.read_events(LOG)
        differential = [(time + 50e-12, level) if time < 1.5e-9 else (time, level)
                        for time, level in single if time != 5.447177152e-09]
        result = edge_senses.compare(single, differential, windows(), windows(), TOLERANCE)
        self.assertEqual(result["mismatches"], 0)
        self.assertEqual(result["diff_ps"], 0.0)
        self.assertEqual(result["edges_in_window"], 8)

    def test_windows_move_after_placement(self):
        print("windows move with the placement", flush=True)
        late = 1.7e-9 + 5 * FREF_PERIOD + 3.4e-9
        self.assertFalse(windows().holds(late))
        self.assertTrue(windows(0.2e-9).holds(late))
        self.assertFalse(windows(0.2e-9).holds(1.7e-9 + 3.4e-9))

    def test_no_edge_in_windows_fails(self):
        print("no in-window edge fails", flush=True)
        outside = [(0.5e-9, 1), (6.0e-9, 0)]
        with self.assertRaises(figures.FigureError):
            edge_senses.compare(outside, outside, windows(), windows(), TOLERANCE)


class WholeBench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = pathlib.Path(self.folder.name)
        self.env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                    "SIGNOFF_DIR": str(root / "run"), "SIGNOFF_VDD": "1.2"}
        for name in ("cosim.so", "dco.osdi"):
            (root / name).write_text("")
        self.saved = (closed_loop.run_ngspice, closed_loop.COSIM_LIB, closed_loop.DCO_OSDI, dict(os.environ))
        closed_loop.COSIM_LIB, closed_loop.DCO_OSDI = root / "cosim.so", root / "dco.osdi"
        os.environ.update(self.env)
        self.decks = []
        self.logs = {}

        def fake_run(folder, text, osdi=None):
            folder = pathlib.Path(folder)
            self.decks.append((folder.name, text))
            if folder.parent.name == "benches":
                return BENCH_LOGS[folder.name], 10.0
            return self.logs[folder.name], 100.0

        closed_loop.run_ngspice = fake_run

    def tearDown(self):
        closed_loop.run_ngspice, closed_loop.COSIM_LIB, closed_loop.DCO_OSDI, environment = self.saved
        os.environ.clear()
        os.environ.update(environment)
        self.folder.cleanup()

    def test_figures_and_decks(self):
        print("whole bench on stored logs", flush=True)
        self.logs = {"single": LOG, "differential": LOG.replace("2.958785567e-09", "2.958786567e-09")}
        edge_senses.main()
        names = [name for name, _ in self.decks]
        self.assertEqual(names, ["dco", "divider", "dtc", "tdc", "single", "differential"])
        single, differential = self.decks[4][1], self.decks[5][1]
        self.assertEqual(single.replace("divider_counter_standin\n", "divider_counter_standin_differential\n"),
                         differential)
        self.assertIn("eprint xclocks.half", single)
        self.assertNotIn("loop_report.ngs", single)
        params = figures.read_params((pathlib.Path(self.env["SIGNOFF_DIR"]) / "single" / "loop.param").read_text())
        self.assertAlmostEqual(params["t_stop"], 100e-9, delta=1e-18)

    def test_truncated_log_fails(self):
        print("whole bench stops on a truncated log", flush=True)
        self.logs = {"single": LOG, "differential": LOG.split("**** Messages ****")[0]}
        with self.assertRaises(figures.FigureError):
            edge_senses.main()

    def test_failed_simulation_fails(self):
        print("whole bench stops on a failed simulation", flush=True)

        def failing_run(folder, text, osdi=None):
            raise closed_loop.RunError(f"ngspice failed in {folder}")

        closed_loop.run_ngspice = failing_run
        with self.assertRaises(closed_loop.RunError):
            edge_senses.main()


if __name__ == "__main__":
    unittest.main()
