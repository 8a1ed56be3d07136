# Closed-loop script tests

import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import closed_loop  # noqa: E402
import model_fit  # noqa: E402

LOGS = {
    "dco": "lock_coarse = 19\nlock_medium = 26\nlock_fine_i = 66\nlock_freq_error_khz = 3\n"
           "fine_i_step_khz_lock = 19.2\nfine_p_step_khz_lock = 2.4\nl_eff_nh = 4.1\nmax_step_ps = 8\n"
           "f_all_off_ghz = 2.74\npushing_mhz_per_v = -52\n"
           + "".join(f"c_coarse{bit}_ff = {14 << bit}\n" for bit in range(5))
           + "".join(f"c_medium{bit}_ff = {1.3 * (1 << bit)}\n" for bit in range(5)),
    "lock_codes": "lock_coarse = 19\nlock_medium = 26\nlock_fine_i = 66\nlock_freq_error_khz = -4.1\n"
                  "fine_i_step_khz_lock = 19.2\nfine_p_step_khz_lock = 2.4\nmax_step_ps = 8\n"
                  "mean_step_ps = 8\nshortened_step_pct = 0\n",
    "divider": "t_ckvd2_ps = 90\nt_cnt_settle_ps = 400\nckvd2_rise_ps = 30\ncnt_rise_ps = 40\nmax_step_ps = 8\n",
    "dtc": "cell_ps = 60\nlsb_ps = 1.6\nmax_step_ps = 8\noffset_ps = 500\nsupply_ps_per_mv = -1.4\n",
    "tdc": "t1_ps = 10\nt2_ps = 20\nt3_ps = 30\nt4_ps = 40\nt5_ps = 50\nt6_ps = 60\nt7_ps = 70\n"
           "t8_ps = 80\nmax_step_ps = 8\n",
    "snapshot_tdc": "snap_offset_ps = -227\nmiss_end_ps = -92\nmax_step_ps = 8\n",
    "model_dtc": "".join(f"delay_ps_n{cells} = {500 + 60 * (cells - 1)}\n" for cells in range(1, 17))
                 + "".join(f"delay_ps_n8_f{1 << bit} = {920 + 1.6 * (1 << bit)}\n" for bit in range(6))
                 + "delay_ps_n8_f63 = 1020.8\ndelay_ps_n8_again = 920\ndelay_ps_n8_f32_up = 960\n"
                   "delay_ps_n8_f32_down = 988\nmax_step_ps = 8\n",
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

    def test_dtc_transfer_for_the_model(self):
        print("the DTC's per-cell transfer for the model's step run", flush=True)
        results, _ = closed_loop.run_benches(["model_dtc"], self.env, 8.0)
        self.assertEqual(results["model_dtc"]["delay_ps_n16"], 1400)
        self.assertEqual(model_fit.fit_dtc(results["model_dtc"])["cells_ps"][0], 60)

    def test_a_second_run_simulates_again(self):
        closed_loop.run_benches(["dtc"], self.env, 8.0)
        closed_loop.run_benches(["dtc"], self.env, 8.0)
        self.assertEqual(len(self.calls), 2)

    def test_snapshot_in_coarse_steps(self):
        print("snapshot bench in the model fit's steps", flush=True)
        texts = []
        closed_loop.deck_text = lambda path, env, step=None: (
            f"{path.stem}\nset run_step = \"2p\"\nset run_cycles = \"84\"\n")
        closed_loop.run_ngspice = lambda folder, text, osdi=None: (texts.append(text), (LOGS["snapshot_tdc"], 1.0))[1]
        results, _ = closed_loop.run_benches(["snapshot_tdc"], self.env, 8.0)
        self.assertIn('set run_step = "4p"\nset run_cycles = "42"', texts[0])
        self.assertEqual(results["snapshot_tdc"]["snap_offset_ps"], -227)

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


FCW = 25.4166679382
PERIOD_V = 1 / (FCW * 48e6)


def step_case(errors, first=5, fcw=FCW, period_v=PERIOD_V):
    """Transfer and reference rows of a run whose DCO phase error at cycle n is errors[n]."""
    transfer, references = [], []
    count = 1000
    for cycle in sorted(errors):
        if cycle > first:
            step = round(fcw * (cycle - first)) - round(fcw * (cycle - 1 - first))
            count += step
        else:
            step = 25
        snapped = (errors[cycle] - errors[first]
                   - period_v * ((cycle - first) * fcw - (count - 1000)) + 1.5e-9)
        delay = 0.5e-9 + 0.3e-9 * (cycle % 3)
        transfer.append({"cycle": cycle, "cells": 1, "fine": 0, "dtc_delay": delay,
                         "interval": snapped - delay, "code": 5, "ckr_delay": 4e-10})
        references.append({"cycle": cycle, "ckr": 1, "ckvd2_s": 1, "between": step, "phv": 0})
    return transfer, references


class StepAgreement(unittest.TestCase):
    def setUp(self):
        self.errors = {cycle: 20e-12 * 0.8 ** (cycle - 5) * (1 if cycle % 2 else 0.9) for cycle in range(5, 40)}

    def test_run_phase_error_known_answer(self):
        print("run phase error from the transfer and CKVD2 counts", flush=True)
        transfer, references = step_case(self.errors)
        found = closed_loop.run_phase_errors(transfer, references, 5, 39, self.errors[5], FCW, PERIOD_V)
        for cycle, error in self.errors.items():
            self.assertAlmostEqual(found[cycle], error, delta=1e-16)

    def test_step_error_both_orders(self):
        print("step error of a model 10% high", flush=True)
        model = {cycle: 1.1 * error for cycle, error in self.errors.items()}
        self.assertAlmostEqual(closed_loop.step_error_pct(model, self.errors, 5, 39), 10.0, places=6)
        self.assertAlmostEqual(closed_loop.step_error_pct(self.errors, model, 5, 39), 100 * 0.1 / 1.1, places=6)

    def test_missing_cycles_fail(self):
        transfer, references = step_case(self.errors)
        with self.assertRaises(closed_loop.figures.FigureError):
            closed_loop.run_phase_errors(transfer[:-3], references, 5, 39, self.errors[5], FCW, PERIOD_V)
        references[10]["between"] = -1
        with self.assertRaises(closed_loop.figures.FigureError):
            closed_loop.run_phase_errors(transfer, references, 5, 39, self.errors[5], FCW, PERIOD_V)
        model = dict(self.errors)
        del model[20]
        with self.assertRaises(closed_loop.figures.FigureError):
            closed_loop.step_error_pct(model, self.errors, 5, 39)

    def test_step_record(self):
        text = "# cycle t_fref_s phe_cycles phase_error_s\n5 1e-7 0.03 2e-11\n6 1.2e-7 0.02 1.5e-11\n"
        self.assertEqual(closed_loop.read_step_record(text), {5: 2e-11, 6: 1.5e-11})
        for garbled in ("5 1e-7 0.03 2e-11\n", "# cycle phase_error_s\n5 x\n", "# cycle phase_error_s\n5 1 2\n",
                        "# cycle phase_error_s\n"):
            with self.assertRaises(closed_loop.figures.FigureError):
                closed_loop.read_step_record(garbled)


class ModelAgreement(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.benches = {name: closed_loop.figures.read_figures(LOGS[name], closed_loop.BENCH_FIGURES[name])
                        for name in ("dco", "divider", "dtc", "tdc", "snapshot_tdc")}
        self.benches["model_dtc"] = closed_loop.figures.read_figures(
            LOGS["model_dtc"], model_fit.FIGURES["model_dtc"])
        self.fitted = closed_loop.fit("settle", self.benches, False, 8.0, "fref")
        self.errors = {cycle: 20e-12 * 0.8 ** (cycle - 5) for cycle in range(5, 40)}
        self.transfer, self.references = step_case(self.errors, fcw=self.fitted["fcw"],
                                                   period_v=self.fitted["period_v"])
        lock = self.fitted["lock_ps"] * 1e-12
        self.intervals = [(cycle, 0.0, self.errors[5] + lock if cycle == 5 else 3e-11) for cycle in range(40)]
        self.rows = [{"cycle": cycle} for cycle in range(39)]
        for name in ("dco", "dtc", "tdc"):
            (self.path / "benches" / name).mkdir(parents=True)
            (self.path / "benches" / name / "run.log").write_text(LOGS[name])
        self.saved = closed_loop.MODEL
        closed_loop.MODEL = self.path / "fake_model"

    def tearDown(self):
        closed_loop.MODEL = self.saved
        self.folder.cleanup()

    def fake_model(self, scale, status=0):
        lines = "".join(f"{cycle} 0 0 {scale * error:.9e}\n" for cycle, error in self.errors.items())
        (self.path / "record.txt").write_text("# cycle t_fref_s phe_cycles phase_error_s\n" + lines)
        script = (f"#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = --record ] && cp {self.path / 'record.txt'} \"$2\"; "
                  f"shift; done\nexit {status}\n")
        closed_loop.MODEL.write_text(script)
        closed_loop.MODEL.chmod(0o755)

    def agree(self):
        closed_loop.model_agreement(self.path / "settle", self.fitted, self.benches, self.rows, self.intervals,
                                    self.transfer, self.references, "tt", 1.2)

    def test_model_ten_percent_high(self):
        print("model agreement through the front end, a model 10% high", flush=True)
        self.fake_model(1.1)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.agree()
        found = closed_loop.figures.read_figures(output.getvalue(), ["step_error_pct", "step_cycles_compared"])
        self.assertAlmostEqual(found["step_error_pct"], 10.0, delta=0.01)
        self.assertEqual(found["step_cycles_compared"], 35)
        text = (self.path / "settle" / "model" / "model.param").read_text()
        self.assertIn("logic.fine_i_init = 69", text)
        self.assertIn("dco.lock_fine_i = 66", text)

    def test_missing_bench_log_fails(self):
        self.fake_model(1.0)
        (self.path / "benches" / "dco" / "run.log").unlink()
        with self.assertRaises(closed_loop.RunError):
            with contextlib.redirect_stdout(io.StringIO()):
                self.agree()

    def test_failing_model_fails(self):
        self.fake_model(1.0, status=1)
        with self.assertRaises(closed_loop.RunError):
            with contextlib.redirect_stdout(io.StringIO()):
                self.agree()

    def test_truncated_record_fails(self):
        full = self.errors
        self.errors = {cycle: error for cycle, error in full.items() if cycle != 30}
        self.fake_model(1.0)
        self.errors = full
        with self.assertRaises(closed_loop.figures.FigureError):
            with contextlib.redirect_stdout(io.StringIO()):
                self.agree()
