# Own-test summary tests

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import check_summary  # noqa: E402

PENDING = 'gear-handover   two cases miss: "tb_gear: step at cycle 20, seed 1" and "tb_gear: step at cycle 28, seed 2"\n'


class SummaryTest(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def part(self, name, passed, fails):
        (self.folder / f"{name}.result").write_text(f"{passed} passed, {len(fails)} failed\n")
        (self.folder / f"{name}.log").write_text(
            "".join(f"pass  case {k}\n" for k in range(passed)) + "".join(f"FAIL  {text}\n" for text in fails))

    def test_listed_misses_do_not_fail(self):
        self.part("tb_gear", 10, ["step at cycle 20, seed 1 settles lock 0", "step at cycle 28, seed 2 peak 1.7"])
        passed, failed, listed, _ = check_summary.summarise(["tb_gear"], self.folder, PENDING)
        self.assertEqual((passed, failed, listed), (10, 0, 2))

    def test_unlisted_failure_fails(self):
        self.part("tb_gear", 10, ["step at cycle 20, seed 1 settles", "step at cycle 28, seed 2 settles",
                                  "step at cycle 36, seed 3 settles"])
        _, failed, listed, _ = check_summary.summarise(["tb_gear"], self.folder, PENDING)
        self.assertEqual((failed, listed), (1, 2))

    def test_listed_case_that_passes_fails(self):
        self.part("tb_gear", 11, ["step at cycle 20, seed 1 settles"])
        _, failed, listed, lines = check_summary.summarise(["tb_gear"], self.folder, PENDING)
        self.assertEqual((failed, listed), (1, 1))
        self.assertTrue(any("no longer fails" in line for line in lines))

    def test_label_of_another_part_is_not_listed(self):
        self.part("tb_slip", 5, ["step at cycle 20, seed 1 settles"])
        _, failed, listed, _ = check_summary.summarise(["tb_slip"], self.folder, PENDING)
        self.assertEqual((failed, listed), (1, 0))

    def test_missing_result_fails(self):
        _, failed, _, _ = check_summary.summarise(["tb_lock"], self.folder, PENDING)
        self.assertEqual(failed, 1)

    def test_garbled_result_fails(self):
        (self.folder / "tb_lock.result").write_text("10 passed,  failed\n")
        _, failed, _, _ = check_summary.summarise(["tb_lock"], self.folder, PENDING)
        self.assertEqual(failed, 1)


if __name__ == "__main__":
    unittest.main()
