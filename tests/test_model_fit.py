# Model fit tests

import math
import os
import pathlib
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_fit  # noqa: E402

PERIOD = 1 / 2.44e9
SPACING = (6 + 1 / 24) * PERIOD
FIRST_KICK = 8e-9
CHARGE = 10e-15


def tank_record(steps, step_points=400):
    """A sine tank whose phase jumps by steps[k] (rad) at each kick, sampled unevenly."""
    times, levels = [], []
    time = 0.0
    stop = FIRST_KICK + len(steps) * SPACING + 6 * PERIOD
    index = 0
    while time < stop:
        phase = sum(step for kick, step in enumerate(steps) if time >= FIRST_KICK + kick * SPACING)
        times.append(time)
        levels.append(math.sin(2 * math.pi * time / PERIOD + phase))
        index += 1
        time += PERIOD / step_points * (1.0 + 0.3 * math.sin(index))
    return times, levels


def kick_phase(kick):
    return 2 * math.pi * ((FIRST_KICK + kick * SPACING) / PERIOD % 1.0)


def dco_noise_results(steps, carrier_v, low_v):
    results = {"kicks": len(steps), "kick_first_ns": FIRST_KICK * 1e9, "kick_spacing_ps": SPACING * 1e12,
               "kick_charge_fc": CHARGE * 1e15, "f_tank_ghz": 2.44, "tank": tank_record(steps)}
    for point in range(model_fit.NOISE_POINTS):
        results[f"noise_v_carrier_{point}"] = carrier_v
        results[f"noise_v_100k_{point}"] = low_v
        results[f"noise_v_1meg_{point}"] = low_v
    return results


class TankCrossings(unittest.TestCase):
    def test_crossings_of_a_known_sine(self):
        print("tank crossings of a 2.44 GHz sine", flush=True)
        times, levels = tank_record([])
        crossings = model_fit.rising_crossings(times, levels)
        self.assertGreater(len(crossings), 20)
        for crossing in crossings:
            self.assertAlmostEqual(crossing, round(crossing / PERIOD) * PERIOD, delta=1e-16)

    def test_garbled_or_short_tank_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "dco_tank.txt"
            path.write_text("1e-12 0.1\n2e-12 x\n")
            with self.assertRaises(model_fit.FitError):
                model_fit.read_tank(path)
            path.write_text("1e-12 0.1\n2e-12 0.2\n")
            with self.assertRaises(model_fit.FitError):
                model_fit.read_tank(path)


class ImpulseSensitivity(unittest.TestCase):
    def test_phase_steps_and_their_sign(self):
        print("impulse sensitivity of a known phase-step pattern", flush=True)
        steps = [0.009 * math.cos(kick_phase(kick)) for kick in range(24)]
        times, levels = tank_record(steps)
        crossings = model_fit.rising_crossings(times, levels)
        phases, found, period = model_fit.impulse_sensitivity(crossings, FIRST_KICK, SPACING, 24)
        self.assertAlmostEqual(period, PERIOD, delta=1e-17)
        for kick in range(24):
            # the kick's phase is read on the cycle as the earlier kicks left it
            expected = (kick_phase(kick) + sum(steps[:kick])) % (2 * math.pi)
            self.assertAlmostEqual(phases[kick], expected, delta=1e-6)
            self.assertAlmostEqual(found[kick], steps[kick], delta=2e-5)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.impulse_sensitivity([1e-9, 2e-9], FIRST_KICK, SPACING, 24)


class PhaseNoise(unittest.TestCase):
    def test_white_noise_against_the_formula(self):
        print("phase noise of a known sensitivity and white noise", flush=True)
        amplitude = 0.009
        steps = [amplitude * math.cos(kick_phase(kick)) for kick in range(24)]
        carrier_v = 1e-12
        result = model_fit.phase_noise(dco_noise_results(steps, carrier_v, 0.0))
        current_psd = (carrier_v / (2 * model_fit.HOLD_OHMS)) ** 2
        mean_h2 = (amplitude / CHARGE) ** 2 / 2
        for offset, found in zip(model_fit.NOISE_OFFSETS_HZ, result["dbc_hz"]):
            expected = 10 * math.log10(mean_h2 * current_psd / (2 * math.pi * offset) ** 2 / 2)
            self.assertAlmostEqual(found, expected, delta=0.05)

    def test_low_frequency_noise_enters_by_the_mean(self):
        # A sensitivity with no mean passes no low-frequency noise, one with a mean does
        steps = [0.009 * math.cos(kick_phase(kick)) for kick in range(24)]
        quiet = model_fit.phase_noise(dco_noise_results(steps, 1e-12, 0.0))["dbc_hz"]
        loud = model_fit.phase_noise(dco_noise_results(steps, 1e-12, 1e-11))["dbc_hz"]
        self.assertAlmostEqual(quiet[0], loud[0], delta=0.5)
        biased = [step + 0.003 for step in steps]
        shifted = model_fit.phase_noise(dco_noise_results(biased, 1e-12, 1e-11))["dbc_hz"]
        self.assertGreater(shifted[0], quiet[0] + 10)


def dtc_results():
    results = {f"delay_ps_n{cells}": 500.0 + 75.0 * (cells - 1) + (0.5 if cells == 4 else 0.0)
               for cells in range(1, 17)}
    results["delay_ps_n8_again"] = results["delay_ps_n8"] + 0.2
    for bit in range(6):
        results[f"delay_ps_n8_f{1 << bit}"] = results["delay_ps_n8"] + 0.1 + 1.8 * (1 << bit)
    results["delay_ps_n8_f63"] = results["delay_ps_n8"] + 0.1 + 1.8 * 63 - 0.4
    results["delay_ps_n8_f32_up"] = 1080.0
    results["delay_ps_n8_f32_down"] = 1110.0
    return results


class DtcFit(unittest.TestCase):
    def test_known_tables(self):
        print("DTC tables from a known code sequence", flush=True)
        fit = model_fit.fit_dtc(dtc_results())
        self.assertAlmostEqual(fit["offset_ps"], 500.0)
        self.assertEqual(len(fit["cells_ps"]), 16)
        self.assertAlmostEqual(fit["cells_ps"][2], 75.5)
        self.assertAlmostEqual(fit["cells_ps"][3], 74.5)
        self.assertAlmostEqual(fit["cells_ps"][0], 75.0)
        self.assertAlmostEqual(fit["cells_ps"][15], 75.0)
        self.assertEqual(len(fit["fine_ps"]), 64)
        self.assertEqual(fit["fine_ps"][0], 0.0)
        self.assertAlmostEqual(fit["fine_ps"][1], 1.8)
        self.assertAlmostEqual(fit["fine_ps"][40], 1.8 * 40)
        self.assertAlmostEqual(fit["superposition_ps"], -0.4)
        # a higher supply shortens the delay, so the sensitivity is negative
        self.assertAlmostEqual(fit["supply_ps_per_mv"], -1.5)

    def test_falling_cell_or_missing_delay_fails(self):
        results = dtc_results()
        results["delay_ps_n9"] = results["delay_ps_n8"] - 1
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_dtc(results)
        results = dtc_results()
        del results["delay_ps_n5"]
        with self.assertRaises(KeyError):
            model_fit.fit_dtc(results)


def dco_results():
    results = {"l_eff_nh": 4.0, "f_all_off_ghz": 2.7, "c_fine_i_lsb_af": 17.0, "c_fine_p_lsb_af": 16.0,
               "lock_coarse": 15, "lock_medium": 4, "lock_fine_i": 69, "lock_freq_error_khz": 7.5}
    for bit in range(5):
        results[f"c_coarse{bit}_ff"] = 14.0 * (1 << bit)
        results[f"c_medium{bit}_ff"] = 1.3 * (1 << bit)
    return results


class DcoFit(unittest.TestCase):
    def test_bank_capacitances(self):
        print("DCO bank capacitances", flush=True)
        fit = model_fit.fit_dco(dco_results())
        self.assertAlmostEqual(fit["c_fixed_f"], 1 / ((2 * math.pi * 2.7e9) ** 2 * 4e-9), delta=1e-18)
        self.assertAlmostEqual(fit["c_coarse_f"][3], 112e-15)
        self.assertAlmostEqual(fit["c_fine_i_f"][6], 64 * 17e-18)
        self.assertAlmostEqual(fit["c_fine_p_f"][0], 16e-18)
        self.assertAlmostEqual(fit["lock_freq_hz"], 2.4400075e9)
        self.assertEqual((fit["coarse"], fit["medium"], fit["lock_fine_i"]), (15, 4, 69))

    def test_bit_sum_error_sign(self):
        fit = model_fit.fit_dco(dco_results())
        total = fit["c_fixed_f"] + sum(fit["c_coarse_f"][:4]) + fit["c_medium_f"][2] + 69 * 17e-18 + 64 * 16e-18
        frequency = 1 / (2 * math.pi * math.sqrt(4e-9 * total))
        self.assertAlmostEqual(model_fit.bit_sum_error_khz(fit), (frequency - 2.4400075e9) / 1e3, delta=1e-3)


class Snapshot(unittest.TestCase):
    def test_offset_and_miss_lead(self):
        print("snapshot offset and missed-edge lead", flush=True)
        thresholds = [value * 1e-12 for value in (4, 10, 16, 25, 33, 41, 48, 56)]
        found = model_fit.snapshot_params({"snap_offset_ps": -227.0, "miss_end_ps": -92.0}, thresholds)
        self.assertAlmostEqual(found["offset_s"], -227e-12)
        self.assertAlmostEqual(found["miss_s"], (37 + 227 - 92) * 1e-12)


MODEL_NAMES = [
    "corner", "vdd_v", "fref_hz", "dco.l_eff_h", "dco.c_fixed_f", "dco.c_coarse_f", "dco.c_medium_f",
    "dco.c_fine_i_f", "dco.c_fine_p_f", "dco.lock_fine_i", "dco.lock_freq_hz", "dco.pushing_hz_per_v",
    "dco.tail_code", "dco.phase_noise_dbc_hz", "dco.code_delay_s", "divider.ckvd2_delay_s", "dtc.offset_s",
    "dtc.cell_s", "dtc.fine_s", "dtc.supply_s_per_v", "dtc.noise_s_rms", "snapshot.offset_s", "snapshot.miss_s",
    "tdc.thresholds_s", "tdc.noise_s_rms", "retimer.ckr_periods", "retimer.ckr_delay_s", "logic.fcw",
    "logic.p_gain", "logic.i_gain", "logic.dtc_k", "logic.dtc_r", "logic.tdc_gain", "logic.lock_code",
    "logic.coarse", "logic.medium", "logic.fine_i_init",
]
ARRAY_SIZES = {"dco.c_coarse_f": 5, "dco.c_medium_f": 5, "dco.c_fine_i_f": 7, "dco.c_fine_p_f": 7,
               "dco.phase_noise_dbc_hz": 2, "dtc.cell_s": 16, "dtc.fine_s": 64, "tdc.thresholds_s": 8}


class ParamFile(unittest.TestCase):
    def test_names_syntax_and_sizes(self):
        print("model.param names, syntax and array sizes", flush=True)
        dtc = model_fit.fit_dtc(dtc_results())
        thresholds = [value * 1e-12 for value in (4, 10, 16, 25, 33, 41, 48, 56)]
        presets = model_fit.logic_presets(dtc["cell_ps"], dtc["lsb_ps"], thresholds, 15, 4, 69)
        snapshot = model_fit.snapshot_params({"snap_offset_ps": -227.0, "miss_end_ps": -92.0}, thresholds)
        entries = model_fit.model_entries("tt", 1.2, model_fit.fit_dco(dco_results()), -52e6, [-97.0, -120.0],
                                          0.3e-9, 226e-12, dtc, 150e-15, snapshot, thresholds, 76e-15,
                                          0.4e-9, presets)
        text = model_fit.param_text(entries, "a test")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("# Written by scripts/model_fit.py from "))
        seen = {}
        for line in lines[1:]:
            name, values = (part.strip() for part in line.split("=", 1))
            self.assertNotIn(name, seen)
            seen[name] = values.split()
        self.assertEqual(sorted(seen), sorted(MODEL_NAMES))
        for name, values in seen.items():
            self.assertEqual(len(values), ARRAY_SIZES.get(name, 1), name)
            if name != "corner":
                [float(value) for value in values]
        self.assertEqual(seen["logic.fcw"], [str(round(2440e6 / 96e6 * 2 ** 19))])
        self.assertEqual(seen["logic.dtc_r"], [str(round(75.0 / dtc["lsb_ps"] * 16))])
        self.assertEqual(seen["logic.dtc_k"], [str(round(2 / 2440e6 / (dtc["lsb_ps"] * 1e-12)))])

    def test_presets_out_of_range_fail(self):
        thresholds = [value * 1e-12 for value in (4, 10, 16, 25, 33, 41, 48, 56)]
        with self.assertRaises(model_fit.FitError):
            model_fit.logic_presets(75.0, 1.8, thresholds, 15, 4, 130)
        with self.assertRaises(model_fit.FitError):
            model_fit.logic_presets(75.0, 0.5, thresholds, 15, 4, 69)


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name) / "run"
        self.env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                    "SIGNOFF_DIR": str(self.work), "SIGNOFF_VDD": "1.2"}
        self.texts = {}
        self.saved = (model_fit.closed_loop.run_ngspice, model_fit.closed_loop.deck_text)
        model_fit.closed_loop.deck_text = lambda path, env, step=None: (
            f"{path.stem}\ncompose plan values 2.0 2.9 3.5 2.44\n" + model_fit.DCO_CODES + "\n"
            + model_fit.SNAPSHOT_STEP + "\n" + model_fit.SNAPSHOT_CYCLES + "\n")

        def fake_run(folder, text, osdi=None):
            name = pathlib.Path(folder).name
            self.texts[name] = text
            figures = "max_step_ps = 8\n" + "".join(f"{figure} = 1\n" for figure in model_fit.FIGURES[name])
            if name == "dco":
                figures += "lock_coarse = 15\nlock_medium = 4\nlock_fine_i = 69\n"
            if name == "model_dco_noise":
                times, levels = tank_record([])
                pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
                (pathlib.Path(folder) / "dco_tank.txt").write_text(
                    "".join(f"{t:.12e} {v:.9f}\n" for t, v in zip(times, levels)))
            return figures, 5.0

        model_fit.closed_loop.run_ngspice = fake_run

    def tearDown(self):
        model_fit.closed_loop.run_ngspice, model_fit.closed_loop.deck_text = self.saved
        self.folder.cleanup()

    def test_each_bench_once_with_its_changes(self):
        print("fit benches: order, folders and deck changes", flush=True)
        names = ["dco", "divider", "snapshot_tdc", "model_dco_noise"]
        results, cpu = model_fit.run_benches(self.env, names)
        self.assertEqual(list(self.texts), names)
        self.assertIn("\ncompose plan values 2.0 2.44\n", self.texts["divider"])
        self.assertNotIn("3.5", self.texts["divider"])
        self.assertIn(".param coarse=15 medium=4 fine_i=69", self.texts["model_dco_noise"])
        self.assertIn('set run_step = "4p"\nset run_cycles = "42"', self.texts["snapshot_tdc"])
        self.assertEqual(cpu, {name: 5.0 for name in names})
        self.assertIn("tank", results["model_dco_noise"])

    def test_missing_line_in_a_deck_fails(self):
        model_fit.closed_loop.deck_text = lambda path, env, step=None: "no plan here\n"
        with self.assertRaises(model_fit.FitError):
            model_fit.run_benches(self.env, ["divider"])

    def test_missing_model_fails(self):
        saved = model_fit.MODEL
        model_fit.MODEL = pathlib.Path(self.folder.name) / "no_model"
        try:
            with self.assertRaises(model_fit.FitError):
                model_fit.run_model("noise", self.work / "model.param", self.work / "model")
        finally:
            model_fit.MODEL = saved

    def test_failing_or_garbled_model_fails(self):
        saved = model_fit.MODEL
        script = pathlib.Path(self.folder.name) / "fake_model"
        model_fit.MODEL = script
        try:
            script.write_text("#!/bin/sh\necho 'jitter_ps = 0.5'\nexit 1\n")
            script.chmod(0o755)
            with self.assertRaises(model_fit.FitError):
                model_fit.run_model("noise", self.work / "model.param", self.work / "model")
            script.write_text("#!/bin/sh\necho 'jitter_ps = 0.5x'\n")
            with self.assertRaises(model_fit.FitError):
                model_fit.run_model("noise", self.work / "model.param", self.work / "model")
            script.write_text("#!/bin/sh\necho 'corner = tt'\necho 'jitter_ps = 0.5'\n")
            found, _ = model_fit.run_model("noise", self.work / "model.param", self.work / "model")
            self.assertEqual(found, {"jitter_ps": 0.5})
        finally:
            model_fit.MODEL = saved
