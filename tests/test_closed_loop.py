# Closed-loop script tests

import os
import pathlib
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import closed_loop  # noqa: E402

LOGS = {
    "dco": "lock_coarse = 19\nlock_medium = 26\nlock_fine_i = 66\nlock_freq_error_khz = 3\n"
           "fine_i_step_khz_lock = 19.2\nfine_p_step_khz_lock = 2.4\nl_eff_nh = 4.1\nmax_step_ps = 8\n",
    "lock_codes": "lock_coarse = 19\nlock_medium = 26\nlock_fine_i = 66\nlock_freq_error_khz = -4.1\n"
                  "fine_i_step_khz_lock = 19.2\nfine_p_step_khz_lock = 2.4\nmax_step_ps = 8\n"
                  "mean_step_ps = 8\nshortened_step_pct = 0\n",
    "divider": "t_ckvd2_ps = 90\nt_cnt_settle_ps = 400\nckvd2_rise_ps = 30\ncnt_rise_ps = 40\nmax_step_ps = 8\n",
    "dtc": "cell_ps = 60\nlsb_ps = 1.6\nmax_step_ps = 8\n",
    "tdc": "t1_ps = 10\nt5_ps = 50\nt6_ps = 60\nt8_ps = 80\nmax_step_ps = 8\n",
}


class BlockBenches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name) / "run"
        self.env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                    "SIGNOFF_DIR": str(self.work), "SIGNOFF_VDD": "1.2"}
        self.calls = []
        self.running = 0
        self.most = 0
        self.saved = (closed_loop.run_ngspice, closed_loop.deck_text)
        closed_loop.deck_text = lambda path, env, step=None: path.name

        def fake_run(folder, text, osdi=None):
            self.running += 1
            self.most = max(self.most, self.running)
            self.calls.append(pathlib.Path(folder))
            self.running -= 1
            return LOGS[pathlib.Path(text).stem], 10.0 + len(self.calls)

        closed_loop.run_ngspice = fake_run

    def tearDown(self):
        closed_loop.run_ngspice, closed_loop.deck_text = self.saved
        self.folder.cleanup()

    def test_each_bench_runs_once_in_the_run_folder(self):
        print("block benches of one run", flush=True)
        results, cpu = closed_loop.run_benches(["dco", "divider", "dtc", "tdc"], self.env, 8.0)
        self.assertEqual([call.name for call in self.calls], ["dco", "divider", "dtc", "tdc"])
        for call in self.calls:
            self.assertTrue(call.resolve().is_relative_to(self.work.resolve()))
        self.assertEqual(self.most, 1)
        self.assertEqual(cpu, {"dco": 11.0, "divider": 12.0, "dtc": 13.0, "tdc": 14.0})
        self.assertEqual(results["dco"]["lock_fine_i"], 66)
        self.assertFalse((self.work.parent / "loop_fits").exists())

    def test_a_second_run_simulates_again(self):
        closed_loop.run_benches(["dtc"], self.env, 8.0)
        closed_loop.run_benches(["dtc"], self.env, 8.0)
        self.assertEqual(len(self.calls), 2)

    def test_wrong_step_fails(self):
        with self.assertRaises(closed_loop.RunError):
            closed_loop.run_benches(["dtc"], self.env, 4.0)

    def test_no_shared_cache_in_the_script(self):
        text = pathlib.Path(closed_loop.__file__).read_text()
        for word in ("fcntl", "flock", "loop_fits", "ThreadPoolExecutor"):
            self.assertNotIn(word, text)


class Environment(unittest.TestCase):
    def test_missing_variable_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(closed_loop.RunError):
                closed_loop.environment()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


class RetimerEnable(unittest.TestCase):
    def test_enable_before_the_first_reference_edge(self):
        fitted = closed_loop.fit("transistor", {name: closed_loop.figures.read_figures(
            LOGS[name], closed_loop.BENCH_FIGURES[name]) for name in ("lock_codes", "dtc", "tdc")},
            False, 8.0, "fref")
        t_ckr_en = fitted["params"]["t_ckr_en"]
        t_fref = fitted["params"]["t_fref"]
        self.assertGreater(t_ckr_en, 1e-9)
        self.assertLess(t_ckr_en, t_fref - 0.3e-9)


class FixedInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        fitted = closed_loop.fit("transistor", {name: closed_loop.figures.read_figures(
            LOGS[name], closed_loop.BENCH_FIGURES[name]) for name in ("lock_codes", "dtc", "tdc")},
            False, 8.0, "fref")
        self.fitted = fitted
        self.saved = closed_loop.COSIM_LIB
        closed_loop.COSIM_LIB = self.path / "loop_cosim.so"
        closed_loop.write_inputs(self.path / "eight", fitted, 3e-7, 1.2)

    def tearDown(self):
        closed_loop.COSIM_LIB = self.saved
        self.folder.cleanup()

    def test_only_the_step_changes(self):
        fixed = closed_loop.fixed_inputs(self.path / "eight" / "loop.param", "transistor", 1.0, "fref")
        changed = {name for name, value in fixed["params"].items()
                   if value != self.fitted["params"][name]}
        self.assertEqual(changed, {"max_step", "quiet_step"})
        self.assertAlmostEqual(fixed["params"]["max_step"], 1e-12)
        self.assertEqual(fixed["presets"], self.fitted["presets"])
        self.assertEqual(fixed["params"]["coarse"], 19)

    def test_wrong_mode_or_garbled_fails(self):
        with self.assertRaises(closed_loop.RunError):
            closed_loop.fixed_inputs(self.path / "eight" / "loop.param", "settle", 1.0, "fref")
        param_file = self.path / "eight" / "loop.param"
        param_file.write_text(param_file.read_text().replace(".param coarse = 19", ".param coarse = x9"))
        with self.assertRaises(closed_loop.figures.FigureError):
            closed_loop.fixed_inputs(param_file, "transistor", 1.0, "fref")
        param_file.write_text("* nothing\n")
        with self.assertRaises(closed_loop.figures.FigureError):
            closed_loop.fixed_inputs(param_file, "transistor", 1.0, "fref")
