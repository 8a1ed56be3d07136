# Run report tests on a deck of ideal waveforms

import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import loop_figures as figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 1.2
FREF_PERIOD = 1 / 48e6
CLOCK_PERIOD = FREF_PERIOD / 25     # 25 CKVD2 rises a reference cycle
T_FREF = 2e-9
T_CKR_EN = T_FREF + FREF_PERIOD / 2
CYCLES = 9
T_STOP = T_FREF + (CYCLES - 1) * FREF_PERIOD + 9e-9
DTC_DELAY = 0.3e-9
SNAP_DELAY = 0.3e-9
INTERVAL = 50e-12
CKR_DELAY = 5e-9
PHV_START = 10


def pulse(node, delay, width, period=FREF_PERIOD, edge=20e-12):
    return (f"V{node} {node} 0 pulse(0 {SUPPLY} {delay!r} {edge!r} {edge!r} {width - edge!r} {period!r})")


def level(node, high):
    return f"V{node} {node} 0 {SUPPLY if high else 0}"


def pwl(node, points):
    values = " ".join(f"{time!r} {value!r}" for time, value in points)
    return f"V{node} {node} 0 pwl({values})"


def deck(extra_ckr_cycle=None, phv_slip_cycle=None):
    """Ideal waveforms of a clean run from FREF edge 0, the first CKR at edge 1."""
    first_clock = 0.2e-9
    snapped = first_clock + 10e-12 + CLOCK_PERIOD * 3     # first CKVD2 rise after FREF_DLY
    snap = snapped + SNAP_DELAY
    lines = ["report test deck",
             pulse("ckvd2", first_clock, CLOCK_PERIOD / 2, CLOCK_PERIOD),
             pulse("fref", T_FREF, FREF_PERIOD / 2, edge=50e-12),
             pulse("fref_dly", T_FREF + DTC_DELAY, FREF_PERIOD / 2, edge=50e-12),
             pulse("start", snap - INTERVAL - 10e-12, 5e-9),
             pulse("ckvd2_s", snap - 10e-12, 2e-9)]
    ckr = [(0, 0)]
    for cycle in range(1, CYCLES):
        rise = T_FREF + cycle * FREF_PERIOD + CKR_DELAY
        ckr += [(rise - 10e-12, 0), (rise + 10e-12, SUPPLY), (rise + 3e-9, SUPPLY), (rise + 3.02e-9, 0)]
        if cycle == extra_ckr_cycle:
            ckr += [(rise + 5e-9, 0), (rise + 5.02e-9, SUPPLY), (rise + 6e-9, SUPPLY), (rise + 6.02e-9, 0)]
    lines.append(pwl("ckr", ckr))
    phv = [(PHV_START + 25 * cycle - (cycle == phv_slip_cycle)) % 64 for cycle in range(CYCLES)]
    for bit in range(6):
        points = [(0, SUPPLY * (phv[0] >> bit & 1))]
        for cycle in range(1, CYCLES):
            change = T_FREF + cycle * FREF_PERIOD + 3.5e-9
            points += [(change - 10e-12, points[-1][1]), (change + 10e-12, SUPPLY * (phv[cycle] >> bit & 1))]
        lines.append(pwl(f"phv{bit}", points))
    lines += [level(f"therm{bit}", bit < 5) for bit in range(8)]
    lines += [level(f"dtc_sel{bit}", bit < 4) for bit in range(16)]
    lines += [level(f"dtc_fine{bit}", bit in (0, 3)) for bit in range(6)]
    lines += [level("lock", False), "Rload lock 0 1k"]
    params = {"supply": SUPPLY, "t_stop": T_STOP, "t_fref": T_FREF, "fref_period": FREF_PERIOD,
              "period_v": CLOCK_PERIOD, "ckr_fall": 9e-9, "acquire_edge": 5, "t_ckr_en": T_CKR_EN,
              "t_place": T_FREF + 4.5 * FREF_PERIOD, "window_start": T_FREF - 0.3e-9,
              "window_length": FREF_PERIOD, "quiet_step": 8e-12, "max_step": 8e-12}
    for name, value in params.items():
        lines += [f".param {name} = {value!r}", f".csparam {name} = {{{name}}}"]
    lines += [".options method=trap", ".control", "set noaskquit", "set num_threads=1",
              "tran 1p $&t_stop 0 $&max_step",
              "let t_fref_new = t_fref", "let window_origin = window_start",
              f"source {ROOT / 'benches' / 'loop_report.ngs'}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is needed for this test")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder)
        (path / "report.sp").write_text(text)
        log = subprocess.run([ngspice, "-b", "report.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=300).stdout
        files = {name: (path / name).read_text() if (path / name).is_file() else ""
                 for name in ("references.txt", "transfer.txt", "intervals.txt")}
    return log, files


class ReportDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("running the report on ideal waveforms", flush=True)
        cls.log, cls.files = run(deck())

    def test_counts_and_edges(self):
        found = figures.read_figures(self.log, ["reference_cycles", "ckr_falls", "start_edges",
                                                "ckvd2_rises_before_ckr_en", "mean_step_ps",
                                                "shortened_step_pct"])
        self.assertEqual(found["reference_cycles"], CYCLES)
        self.assertEqual(found["ckr_falls"], CYCLES - 1)
        self.assertEqual(found["start_edges"], CYCLES)
        self.assertEqual(found["ckvd2_rises_before_ckr_en"], 15)
        self.assertLessEqual(found["mean_step_ps"], 8.0)
        self.assertGreaterEqual(found["shortened_step_pct"], 0.0)

    def test_clean_references(self):
        rows = figures.read_references(self.files["references.txt"])
        self.assertEqual([row["cycle"] for row in rows], list(range(CYCLES)))
        self.assertEqual([row["between"] for row in rows[1:]], [25] * (CYCLES - 1))
        self.assertEqual((rows[0]["ckr"], rows[1]["phv"]), (0, (PHV_START + 25) % 64))
        self.assertEqual(set(figures.reference_figures(rows, 1).values()), {0})

    def test_transfer(self):
        rows = figures.read_transfer(self.files["transfer.txt"])
        self.assertEqual(len(rows), CYCLES - 1)
        for row in rows:
            self.assertEqual((row["cells"], row["fine"], row["code"]), (4, 9, 5))
            self.assertAlmostEqual(row["dtc_delay"] * 1e12, DTC_DELAY * 1e12, delta=0.05)
            self.assertAlmostEqual(row["interval"] * 1e12, INTERVAL * 1e12, delta=0.05)
            self.assertGreater(row["ckr_delay"], 0)
            self.assertLess(row["ckr_delay"], CLOCK_PERIOD)

    def test_extra_ckr_and_phv_slip_are_seen(self):
        log, files = run(deck(extra_ckr_cycle=3, phv_slip_cycle=6))
        result = figures.reference_figures(figures.read_references(files["references.txt"]), 1)
        self.assertEqual(result["extra_ckr"], 1)
        self.assertEqual(result["missing_ckr"], 0)
        self.assertEqual(result["phv_errors"], 2)
